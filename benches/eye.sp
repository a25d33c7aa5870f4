* iritia eye bench: 28 Mb/s PRBS7, 86.4 nApp over 20 uA ambient
.param iamb = 20e-6
.param fled = 3e6
.param ledgain = 86.4e-9

.include $ROOT/benches/prbs7.inc
xdut avdd 0 dvdd 0 vpd inp inn outp outn iref rt0 rt1 ct0 ct1 pd clk rst_n ready iritia_rx
.include $ROOT/cells/iritia_rx.spice
.include $ROOT/benches/seq_reset.inc
.include $ROOT/cells/iritia_channel.spice
.include $ROOT/cells/iritia_core.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/trim.inc

* KLU solves this deck in about 80% of the time that SPARSE 1.3 takes (at tt).
.option klu

.control
set num_threads=1
save v(outp) v(outn)

* one PRBS7 period to settle, two to measure (381 bits of 35.714 ns), and a
* margin for the latency and phase search past the last bit. Steps of 1 ns read
* the opening within 0.05 points of steps of 0.2 ns.
tran 0.1n 13.8u 0 1n
write eye.raw v(outp) v(outn)
.endc
.end
