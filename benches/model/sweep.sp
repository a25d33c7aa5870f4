* iritia model trim sweep: the Verilog-A model in the channel's fixture over LED poles and codes
.include @HEADER@
.param iamb = 0
.param fled = 3e6
.param ledgain = 86.4e-9

.include @DATA@
.model rxmodel iritia_rx
@PARAMETERS@
nrx avdd 0 vpd inp inn outp outn rt0 rt1 ct0 ct1 bias_on hold fast rxmodel
vbias_on bias_on 0 dc {vdd}
vhold hold 0 dc 0
vfast fast 0 dc 0
* no sequencer here, so ready is held low
rready ready 0 1meg
.include @ROOT@/benches/fixture.inc

.control
pre_osdi @OSDI@
set num_threads=1
save v(outp) v(outn)
@RUNS@
.endc
.end
