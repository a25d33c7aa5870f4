* iritia ambient bench: mid-band transimpedance from 0 to 50 uA of ambient current
.param iamb = 0
.param fled = 3e6
.param ledgain = 1

vdata data 0 dc 0
xdut avdd 0 dvdd 0 vpd inp inn outp outn iref rt0 rt1 ct0 ct1 pd clk rst_n ready iritia_rx
.include $ROOT/cells/iritia_rx.spice
.include $ROOT/benches/seq_reset.inc
.include $ROOT/cells/iritia_channel.spice
.include $ROOT/cells/iritia_core.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/trim.inc

.control
set num_threads=1
save v(outp) v(outn)
alter @ipd[acmag] = 1

set zt_list = ( )
foreach ambient 0 5e-6 10e-6 20e-6 50e-6
  alter @iambient[dc] = $ambient
  ac lin 1 100k 100k
  let zt = db(abs(v(outp) - v(outn)))
  echo "ambient $ambient A: zt $&zt dBohm"
  set zt_list = ( $zt_list $&zt )
  destroy
end

* spread over 0 to 20 uA, and with 50 uA for the stretch row
let zt = vector(5)
let index = 0
foreach value $zt_list
  let zt[index] = $value
  let index = index + 1
end
let spread = vecmax(zt[0,3]) - vecmin(zt[0,3])
let spread50 = vecmax(zt) - vecmin(zt)
echo "zt_spread_db = $&spread"
echo "zt_spread50_db = $&spread50"
.endc
.end
