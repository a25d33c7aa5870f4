.subckt iritia_bias iref vbn vbp vcn vcp ibs avdd avss

* INPUT COMMON-MODE REPLICA
* 2 uA divider at 0.478 avdd, the input common mode 40 mV under avdd/2
xrtop avdd vref avss sky130_fd_pr__res_high_po w=0.35 l=480
xrbot vref avss avss sky130_fd_pr__res_high_po w=0.35 l=440

* NMOS REFERENCE
* tail density, 5 uA
xnref nref vbn avss avss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* input-pair density at the input common mode, so xnref sees the Vds of the amplifier tail
xnrefc iref vref nref avss sky130_fd_pr__nfet_01v8 w=12.5 l=0.75 ad=3.625 as=3.625 pd=25.58 ps=25.58
* no DC current, filters the reference pin into the tail gates
xrfilt iref vbn avss sky130_fd_pr__res_high_po w=0.35 l=20

* VBP REFERENCE
* 10 uA
xnbp nbp vbn avss avss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xnbpc vbp vref nbp avss sky130_fd_pr__nfet_01v8 w=25 l=0.75 nf=2 ad=5.437 as=5.437 pd=38.37 ps=38.37
* one folding-source unit
xpbp pbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
* cascode density, so xpbp sees the Vds of the folding sources
xpbpc vbp vcp pbp avdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=5 ad=1.044 as=1.044 pd=10.74 ps=10.74

* VCP
* 90 kOhm at 5 uA sets 0.45 V across the folding sources
xrcp avdd pcp avss sky130_fd_pr__res_high_po w=0.35 l=90
* cascode density
xpcp vcp vcp pcp avdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=5 ad=0.522 as=0.522 pd=3.66 ps=3.66
* no cascode here because vcp sits near 0.25 V at the slow corner
xncp vcp vbn avss avss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* VCN
* one folding-source unit, 10 uA into two output-sink units
xpcn pcn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
xpcnc vcn vcp pcn avdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=5 ad=1.044 as=1.044 pd=10.74 ps=10.74
xncn1 vcn vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xncn2 vcn vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78

* SERVO BIAS
* 1 uA
xnbs nbs vbn avss avss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xnbsc ibs vref nbs avss sky130_fd_pr__nfet_01v8 w=2.5 l=0.75 ad=0.725 as=0.725 pd=5.58 ps=5.58

* ESTIMATED WIRE LOADS
* Estimates until the block is drawn, removed when the layout is extracted.
cwvbn vbn avss 20f
cwvbp vbp avss 20f
cwvcn vcn avss 20f
cwvcp vcp avss 20f
cwvref vref avss 5f
.ends iritia_bias
