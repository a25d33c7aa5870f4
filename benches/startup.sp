* iritia startup bench: supply ramp and ambient step at 20 uA ambient
.param iamb = 20e-6
.param fled = 3e6
.param ledgain = 1

xdut avdd 0 dvdd 0 vpd inp inn outp outn iref rt0 rt1 ct0 ct1 pd clk rst_n ready iritia_rx
.include $ROOT/cells/iritia_rx.spice
.include $ROOT/cells/iritia_seq.spice
.include $ROOT/cells/iritia_channel.spice
.include $ROOT/cells/iritia_core.spice
vdata data 0 dc 0
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/trim.inc

* KLU solves the channel with the sequencer's standard cells in about 70% of the
* time that SPARSE 1.3 takes.
.option klu

.control
set num_threads=1
save v(outp) v(outn)

* final state at full supply, from its own operating point
op
write startup_op.raw v(outp) v(outn)

* 10 us ramp from the operating point of a dead supply, both supplies together and
* rst_n low
alter @vsupply[pwl] = [ 0 0 10u $trim_vdd ]
alter @vdsupply[pwl] = [ 0 0 10u $trim_vdd ]
tran 0.2u 2m 0 2u
write startup.raw v(outp) v(outn)

* ambient step of 0 to 20 uA in 1 us, from the no-ambient operating point
alter @vsupply[pwl] = [ 0 $trim_vdd 1 $trim_vdd ]
alter @vdsupply[pwl] = [ 0 $trim_vdd 1 $trim_vdd ]
alter @iambient[dc] = 0
alter @iambient[pwl] = [ 0 0 20u 0 21u 20e-6 ]
tran 0.2u 1.5m 0 2u
write step.raw v(outp) v(outn)
.endc
.end
