* iritia headroom bench: saturation margin of every current source at the operating point
.param iamb = 20e-6
.param fled = 3e6
.param ledgain = 1

vdata data 0 dc 0
xdut avdd 0 dvdd 0 vpd inp inn outp outn iref rt0 rt1 ct0 ct1 pd clk rst_n ready iritia_rx
.include $ROOT/cells/iritia_rx.spice
.include $ROOT/cells/iritia_seq.spice
.include $ROOT/cells/iritia_channel.spice
.include $ROOT/cells/iritia_core.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/trim.inc

.control
set num_threads=1
op

* margin |vds| - |vdsat| of every current source, cascode and amplifying device
set nmos = ( xcore.xota.xtail xcore.xota.xinp xcore.xota.xinn xcore.xota.xsnkn1 xcore.xota.xsnkp1 )
set nmos = ( $nmos xcore.xcmfb.xtaila xcore.xcmfb.xtailb xcore.xcmfb.xsensep xcore.xcmfb.xsensen xcore.xcmfb.xrefa xcore.xcmfb.xrefb )
set nmos = ( $nmos xbias.xnref xbias.xnrefc xbias.xnbp xbias.xnbpc xbias.xncp xbias.xnbs xbias.xnbsc )
set nmos = ( $nmos xservo.xmtail xservo.xmpairn xservo.xmpairp xservo.xmmiro xservo.xmrepsink xservo.xmout xservo.xmsnkp xservo.xmsnkn )
set pmos = ( xcore.xota.xsrcn1 xcore.xota.xsrcp1 xcore.xota.xcmcn1 xcore.xota.xcmcp1 xcore.xota.xcasn1 xcore.xota.xcasp1 )
set pmos = ( $pmos xbias.xpbp xbias.xpbpc xbias.xpcn )
set pmos = ( $pmos xservo.xmoutsrc xservo.xmbiasn xservo.xmbiasr )

set worst = 1e9
set worst_device = none
foreach device $nmos
  let margin = 1000 * (abs(@m.xdut.xchannel.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xchannel.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo "margin $device $&margin mV"
  if margin < $worst
    set worst = $&margin
    set worst_device = $device
  end
end
foreach device $pmos
  let margin = 1000 * (abs(@m.xdut.xchannel.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xchannel.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin $device $&margin mV"
  if margin < $worst
    set worst = $&margin
    set worst_device = $device
  end
end
foreach device xservo.xmcasn xservo.xmcasp
  let margin = 1000 * (abs(@m.xdut.xchannel.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xchannel.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "margin $device $&margin mV"
  if margin < $worst
    set worst = $&margin
    set worst_device = $device
  end
end
echo "worst margin at $worst_device"
echo "headroom_min_mv = $worst"
.endc
.end
