* SUPPLY AND REFERENCE
.param cpd = 4p
* The PWL copies of the DC values let a deck ramp the supply or step the ambient.
vsupply avdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
iref avdd iref dc 5u
rref avdd iref 10meg

* LOGIC SUPPLY AND PINS
* rst_n low through 1 kOhm holds the sequencer in its reset state, which runs the
* channel, so every flip-flop has one operating point.
.param dvdd = {vdd}
vdsupply dvdd 0 dc {dvdd} pwl(0 {dvdd} 1 {dvdd})
vrst_n rst_n_drive 0 dc 0
vpd pd_drive 0 dc 0
vclk clk_drive 0 dc 0
rrst_n rst_n_drive rst_n 1k
rpd pd_drive pd 1k
rclk clk_drive clk 1k
* next-stage input on ready
cready ready 0 5f

* PHOTODIODE
* Cathode on vpd, anode on inp, 4 pF junction. Ambient and data are both
* photocurrents into inp.
cpd vpd inp {cpd}
iambient vpd inp dc {iamb} pwl(0 {iamb} 1 {iamb})
ipd vpd inp dc 0 ac 0

* LED
* First-order pole at fled, unity DC gain from v(data) to v(led); ledgain sets
* the photocurrent per volt. The including deck drives node data and sets iamb,
* fled and ledgain. The pole resistor is noiseless because it models
* the light, not a part.
rled data led 1k noisy=0
cled led 0 {1 / (6.283185307 * 1k * fled)}
gled vpd inp led 0 {ledgain}

* CODE PINS
* Static CMOS levels through 1 kOhm; the trim include alters the DC values.
vrt0 rt0_drive 0 dc 0
vrt1 rt1_drive 0 dc 0
vct0 ct0_drive 0 dc 0
vct1 ct1_drive 0 dc 0
rrt0 rt0_drive rt0 1k
rrt1 rt1_drive rt1 1k
rct0 ct0_drive ct0 1k
rct1 ct1_drive ct1 1k

* SAMPLING LOADS
* 200 fF MIM on each output
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
