.subckt iritia_channel avdd avss vpd inp inn gp gn snkp snkn outp outn cmc cmo iref rt0 rt1 ct0 ct1 bias_on hold fast

* The loop-break pins of the core (gp, gn, cmc, cmo) and the servo's sink outputs
* (snkp, snkn) are carried out, so that the loops testbench opens every loop on this
* same subcircuit. iritia_rx joins them.
xbias iref vbn vbp vcn vcp ibs bias_on avdd avss iritia_bias
xcore inp inn gp gn outp outn cmc cmo rt0 rt1 ct0 ct1 vbn vbp vcn vcp bias_on avdd avss iritia_core
xservo outp outn snkp snkn ibs bias_on hold fast avdd avss iritia_servo

* PHOTODIODE RETURN
* The photodiode's cathode and the dummy return to vpd, so supply ripple reaches
* both inputs through the same filter and arrives as common mode.
* 5 kOhm drops 0.1 V at 20 uA of ambient. With 40 pF of gate capacitance the
* corner is near 0.8 MHz, and above it the ripple left on vpd is under a tenth.
xrvpd avdd vpd avss sky130_fd_pr__res_high_po w=1.41 l=21
xcvpd1 avss vpd avss avss sky130_fd_pr__nfet_01v8 w=250 l=10 nf=10 ad=36.25 as=36.25 pd=275 ps=275
xcvpd2 avss vpd avss avss sky130_fd_pr__nfet_01v8 w=250 l=10 nf=10 ad=36.25 as=36.25 pd=275 ps=275

* INPUT TIES
* In power-down both inputs are tied to vpd, so the photocurrent circulates in the
* photodiode and none comes from the supply.
xtiep inp bias_on vpd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtien inn bias_on vpd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DUMMY INPUT
* 4 pF matches the photodiode
xcdummy inn vpd sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* ESTIMATED WIRE LOADS
* Estimates until the channel is drawn: the top-level routing of each net, and the
* bottom plate of the dummy to substrate at about 0.02 fF/um2.
cw_inp inp avss 15f
cw_inn inn avss 15f
cw_outp outp avss 15f
cw_outn outn avss 15f
cw_dummy vpd avss 40f
cw_bias_on bias_on avss 10f
cw_hold hold avss 10f
cw_fast fast avss 10f
.ends iritia_channel
