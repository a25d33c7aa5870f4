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

.control
set num_threads=1
@RUNS@
.endc
.end
