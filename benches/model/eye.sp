* iritia model eye: the Verilog-A model in the channel's fixture, 86.4 nApp over
* 20 uA ambient, with a seeded noise current beside the photocurrent
.include @HEADER@
.param iamb = 20e-6
.param fled = @FLED@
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

* NOISE
* The channel's input-referred noise as a current, 1 A per volt of the PWL source
@NOISE@
gnoise vpd inp noise_level 0 1

.control
pre_osdi @OSDI@
set num_threads=1
@CODES@
save v(outp) v(outn)
tran @STEP@ @STOP@ 0 @STEP@
write @RAW@ v(outp) v(outn)
.endc
.end
