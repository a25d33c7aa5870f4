.subckt iritia_bias iref vbn vbp vcn vcp ibs bias_on avdd avss

* INPUT COMMON-MODE REPLICA
* 1 uA divider at 0.535 avdd, the input common mode 40 mV under the outputs
xrtop avdd vref avss sky130_fd_pr__res_high_po w=0.35 l=856
xrbot vref vrefb avss sky130_fd_pr__res_high_po w=0.35 l=984
* opens the divider in power-down, a few hundred Ohm under 1 MOhm
xswref vrefb bias_on avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS REFERENCE
* tail unit, 5 uA
xnref nref vbn avss avss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* input-pair density at the input common mode, so xnref sees the Vds of the amplifier tail
xnrefc iref vref nref avss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
* no DC current, filters the reference pin into the tail gates
xrfilt iref vbn avss sky130_fd_pr__res_high_po w=0.35 l=20

* VBP REFERENCE
* 5 uA into one folding-source unit
xnbp nbp vbn avss avss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnbpc vbp vref nbp avss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpbp pbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
* cascode unit, so xpbp sees the Vds of the folding sources
xpbpc vbp vcp pbp avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=5 ad=2.088 as=2.088 pd=16.14 ps=16.14

* VCP
* 210 kOhm at 2.6 uA sets about 0.5 V across the folding sources
xrcp avdd pcp avss sky130_fd_pr__res_high_po w=0.35 l=233
* cascode unit at a third of the amplifier cascode density
xpcp vcp vcp pcp avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=5 ad=2.088 as=2.088 pd=16.14 ps=16.14
* half a tail unit; no cascode here because vcp sits near 0.2 V at the slow corner
xncp vcp vbn avss avss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* VCN
* One folding-source unit, 5 uA into one output-sink unit. No cascode, because the
* stack of three does not fit 1.7 V at the hot corners; the CMFB takes up the few
* percent that the unmatched drain voltage costs.
xpcn vcn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xncn vcn vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78

* SERVO BIAS
* 1 uA
xnbs nbs vbn avss avss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xnbsc ibs vref nbs avss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN
* bias_on low pulls vbn to avss and vbp to avdd, which stops every mirror of the
* channel. A reference current still applied then flows through xrfilt and xpdvbn.
xinvp bias_off bias_on avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn bias_off bias_on avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdvbn vbn bias_off avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvbp vbp bias_on avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends iritia_bias
