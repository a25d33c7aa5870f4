* iritia model bench: the transistor channel at the trimmed codes
.include @HEADER@
.include @NETLIST@
.param iamb = 0
.param fled = 3e6
.param ledgain = 1

vdata data 0 dc 0 ac 1
xdut avdd 0 dvdd 0 vpd inp inn outp outn iref rt0 rt1 ct0 ct1 pd clk rst_n ready iritia_rx
.include @ROOT@/cells/iritia_rx.spice
@SEQUENCER@
.include @ROOT@/cells/iritia_channel.spice
.include @ROOT@/benches/fixture.inc

* A 1 TOhm shunt on every node. The sequencer's standard cells leave nodes held by
* leakage alone, and at ff, 85 C, 1.9 V the noise analysis of the gate-level
* channel then gave 63 nA where the same deck with the reset-state stand-in, or
* with this shunt, gives 13.4 nA (design failure notes, Benches).
.option rshunt=1e12

.control
set num_threads=1
@RUNS@
.endc
.end
