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

* KLU, as in the eye bench. The direct Newton iteration never converges here
* before gmin stepping does, so it is skipped.
.option klu noopiter

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(avdd)
tran 0.1u 50u 0 1u
write offset.raw v(outp) v(outn) v(inp) v(inn) v(avdd)
.endc
.end
