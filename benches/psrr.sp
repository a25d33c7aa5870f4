* iritia psrr bench: differential output per mV of supply ripple, as input current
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
save v(outp) v(outn)

* mid-band transimpedance for the referral
alter @ipd[acmag] = 1
ac lin 1 100k 100k
let zt_mid = abs(v(outp) - v(outn))
set zt_mid = $&zt_mid
destroy
alter @ipd[acmag] = 0

* ripple on avdd, photodiode 10% either side of the dummy
alter @vsupply[acmag] = 1
set worst = 0
foreach photodiode 3.6p 4.4p
  alter cpd c = $photodiode
  ac dec 20 10k 30meg
  let in_na_per_mv = abs(v(outp) - v(outn)) / $zt_mid * 1e6
  let peak = vecmax(in_na_per_mv)
  let index = 0
  let f_peak = 0
  while index < length(in_na_per_mv)
    if in_na_per_mv[index] >= peak
      let f_peak = real(frequency[index])
    end
    let index = index + 1
  end
  echo "photodiode $photodiode: $&peak nA per mV at $&f_peak Hz"
  write psrr_{$photodiode}.raw v(outp) v(outn)
  if peak > $worst
    set worst = $&peak
  end
  destroy
end
echo "psrr_na_per_mv = $worst"
.endc
.end
