* The wake-up sequencer in its reset state, for benches that hold rst_n low.
* Every bench that starts from an operating point holds rst_n low through 1 kOhm
* (fixture.inc), so the sequencer's flip-flops stay in START and its outputs never
* move: bias_on high, hold, fast and ready low (state START in rtl/iritia_seq.sv).
* The gate-level netlist on the kit's standard-cell transistors makes those runs
* three to five times slower while it does nothing, so these benches tie its outputs
* to the rails instead; the outputs drive only gates. The startup and wake benches,
* where the sequencer acts, run the gate-level netlist.
.subckt iritia_seq clk rst_n pd bias_on hold fast ready dvdd dvss
rbias_on bias_on dvdd 1
rhold hold dvss 1
rfast fast dvss 1
rready ready dvss 1
.ends iritia_seq
