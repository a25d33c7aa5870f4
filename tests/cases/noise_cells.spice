* cells for the noise budget cases: a schematic core, an extracted servo and bias
.subckt iritia_ota inp inn outp outn cmc vbn vbp vcn vcp avdd avss
xinp foldn inp tail avss sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=20
xinn foldp inn tail avss sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=20
xtail tail vbn avss avss sky130_fd_pr__nfet_01v8 w=492 l=1 nf=41
xsrcn1 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1
xcmcn1 foldn cmc avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1
xcasn1 outn vcp foldn avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=5
xsnkn1 outn vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8
xdummy avdd avdd avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1
xrout outp outn avss sky130_fd_pr__res_high_po w=0.35 l=120
.ends iritia_ota
.subckt iritia_tnet in out rt0 rt1 ct0 ct1 avdd avss
xrf1 in j avss sky130_fd_pr__res_high_po w=1.41 l=90
xrf2 j out avss sky130_fd_pr__res_high_po w=1.41 l=90
xswla pla ct0 plm avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xrtb k r1 avss sky130_fd_pr__res_high_po w=1.41 l=23.85
.ends iritia_tnet
.subckt iritia_cmfb outp outn cmc vbn bias_on avdd avss
xdiodec cmc cmc avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1
.ends iritia_cmfb
.subckt iritia_core inp inn gp gn outp outn cmc cmo rt0 rt1 ct0 ct1 vbn vbp vcn vcp bias_on avdd avss
xota gp gn outp outn cmc vbn vbp vcn vcp avdd avss iritia_ota
xcmfb outp outn cmo vbn bias_on avdd avss iritia_cmfb
xtnetp inp outn rt0 rt1 ct0 ct1 avdd avss iritia_tnet
.ends iritia_core
* extracted: the P sink's resistor in two segments joined by an unnamed net
.subckt iritia_servo outp outn snkp snkn ibs bias_on hold fast avdd avss
X0 snkps net_1_2_3_4 avss sky130_fd_pr__res_high_po_1p41 l=23.5
X1 net_1_2_3_4 snkpr avss sky130_fd_pr__res_high_po_1p41 l=23.5
X2 snkn gaten snkns avss sky130_fd_pr__nfet_01v8 w=10 l=1
X3 outp rinp1 avss sky130_fd_pr__res_high_po_0p35 l=573
X4 sumn outn sky130_fd_pr__cap_mim_m3_1 l=29.63 w=29.63
.ends iritia_servo
.subckt iritia_bias iref vbn vbp vcn vcp ibs bias_on avdd avss
X0 avss vbn nbs avss sky130_fd_pr__nfet_01v8 w=2.4 l=1
.ends iritia_bias
