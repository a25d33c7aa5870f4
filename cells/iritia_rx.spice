.subckt iritia_rx avdd avss inp inn outp outn iref rt0 rt1 ct0 ct1

xbias iref vbn vbp vcn vcp ibs avdd avss iritia_bias
xota inp inn outp outn cmc vbn vbp vcn vcp avdd avss iritia_ota
xcmfb outp outn cmc vbn avdd avss iritia_cmfb

* FEEDBACK
* Each input is fed back from the opposite output, so the loop is negative on both sides.
xtnetp inp outn rt0 rt1 ct0 ct1 avss iritia_tnet
xtnetn inn outp rt0 rt1 ct0 ct1 avss iritia_tnet

xservo outp outn inp inn ibs avdd avss iritia_servo

* DUMMY INPUT
* 4 pF matches the photodiode, so supply noise reaches both inputs as common mode
xcdummy inn avdd sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* ESTIMATED WIRE LOADS
* Estimates until the channel is drawn: the top-level routing of each net, and the
* dummy's bottom plate to substrate at about 0.02 fF/um2.
cw_inp inp avss 15f
cw_inn inn avss 15f
cw_outp outp avss 15f
cw_outn outn avss 15f
cw_dummy avdd avss 40f
.ends iritia_rx
