* iritia core bench: open-loop differential gain of the amplifier inside the core
* Both loops are closed for DC only: 1 GH from each T-network input to its OTA
* gate, and the CMFB output straight to the OTA's common-mode input. The gates are
* driven differentially through 1 F, so at 1 kHz the T-network inputs float and
* the outputs see only their own loads.

vsupply avdd 0 dc {vdd}
iref avdd iref dc 5u
xbias iref vbn vbp vcn vcp ibs avdd avdd 0 iritia_bias
.include $ROOT/cells/iritia_bias.spice

xcore inp inn gp gn outp outn cmc cmo rt0 rt1 ct0 ct1 vbn vbp vcn vcp avdd avdd 0 iritia_core
vcmloop cmo cmc dc 0

* LOOP BREAK
lbreakp inp gp 1g
lbreakn inn gn 1g
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac -0.5
cdrivep drivep gp 1
cdriven driven gn 1

* CODES
* code 0 on both: every segment switch open
vrt0 rt0 0 dc 0
vrt1 rt1 0 dc 0
vct0 ct0 0 dc 0
vct1 ct1 0 dc 0

.control
set num_threads=1
save v(outp) v(outn) v(gp) v(gn)
op
let vocm = (v(outp) + v(outn)) / 2
echo "vocm_v = $&vocm"
ac dec 10 100 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=1k
echo "gain_db = $&gain_db"
.endc
.end
