* iritia offset bench: differential output after 50 us from the operating point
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

* KLU, as in the eye bench.
.option klu

.control
set num_threads=1
save v(outp) v(outn)
tran 0.1u 50u 0 1u
let vod = v(outp) - v(outn)
let vod_end = vod[length(vod) - 1]
let vod_abs_mv = abs(vod_end) * 1000
echo "vod_abs_mv = $&vod_abs_mv"
.endc
.end
