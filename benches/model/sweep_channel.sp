* iritia model trim sweep: the transistor channel at chosen LED poles and codes
.include @HEADER@
.include @NETLIST@
.param iamb = 0
.param fled = 3e6
.param ledgain = 86.4e-9

.include @DATA@
xdut avdd 0 dvdd 0 vpd inp inn outp outn iref rt0 rt1 ct0 ct1 pd clk rst_n ready iritia_rx
.include @ROOT@/cells/iritia_rx.spice
@SEQUENCER@
.include @ROOT@/cells/iritia_channel.spice
.include @ROOT@/benches/fixture.inc

.control
set num_threads=1
save v(outp) v(outn)
@RUNS@
.endc
.end
