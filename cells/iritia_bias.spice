.subckt iritia_bias iref vbn vbp vcn vcp ibs bias_on avdd avss

* INPUT COMMON-MODE REPLICA
* 0.9 uA divider at 0.535 avdd, the input common mode 40 mV under the outputs
xrtop avdd vref avss sky130_fd_pr__res_high_po w=0.35 l=941.6
xrbot vref vrefb avss sky130_fd_pr__res_high_po w=0.35 l=1082.4
* opens the divider in power-down, a few hundred Ohm under 1 MOhm
xswref vrefb bias_on avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS REFERENCE
* tail unit, 5 uA
xnref nref vbn avss avss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* input-pair density at the input common mode, so xnref sees the Vds of the amplifier tail
xnrefc iref vref nref avss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
* no DC current, filters the reference pin into the tail gates
xrfilt iref vbn avss sky130_fd_pr__res_high_po w=0.35 l=20
* vbn filter, 1200 um2 of NMOS gate to avss (10 pF in strong inversion, less at
* the reference's moderate inversion). The reference's own noise on vbn moves
* the OTA tail, the CMFB tails and every bias leg together, and the photodiode and
* dummy capacitances part at the fast corner and turn that common mode into
* differential noise (0.12 nA of the row at fast on the schematic).
xcvbn avss vbn avss avss sky130_fd_pr__nfet_01v8 w=300 l=4 nf=15 ad=43.5 as=43.5 pd=320 ps=320

* VBP REFERENCE
* 5 uA into one folding-source unit
xnbp nbp vbn avss avss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnbpc vbp vref nbp avss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpbp pbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
* cascode unit, so xpbp sees the Vds of the folding sources
xpbpc vbp vcp pbp avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=5 ad=2.088 as=2.088 pd=16.14 ps=16.14

* VCP
* One diode of 36 cascode fingers in series at 2.5 uA. Their short-channel threshold
* follows the amplifier cascodes' over process and temperature, so the folding nodes
* sit 0.37 to 0.52 V under avdd with no resistor corner in it. A 210 kOhm poly drop
* here left the cascodes 49 mV above saturation with high passives and the sources
* 87 mV with low passives, both at 1.7 V.
xpcp1 pcp1 vcp avdd avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp2 pcp2 vcp pcp1 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp3 pcp3 vcp pcp2 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp4 pcp4 vcp pcp3 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp5 pcp5 vcp pcp4 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp6 pcp6 vcp pcp5 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp7 pcp7 vcp pcp6 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp8 pcp8 vcp pcp7 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp9 pcp9 vcp pcp8 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp10 pcp10 vcp pcp9 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp11 pcp11 vcp pcp10 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp12 pcp12 vcp pcp11 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp13 pcp13 vcp pcp12 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp14 pcp14 vcp pcp13 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp15 pcp15 vcp pcp14 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp16 pcp16 vcp pcp15 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp17 pcp17 vcp pcp16 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp18 pcp18 vcp pcp17 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp19 pcp19 vcp pcp18 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp20 pcp20 vcp pcp19 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp21 pcp21 vcp pcp20 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp22 pcp22 vcp pcp21 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp23 pcp23 vcp pcp22 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp24 pcp24 vcp pcp23 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp25 pcp25 vcp pcp24 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp26 pcp26 vcp pcp25 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp27 pcp27 vcp pcp26 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp28 pcp28 vcp pcp27 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp29 pcp29 vcp pcp28 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp30 pcp30 vcp pcp29 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp31 pcp31 vcp pcp30 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp32 pcp32 vcp pcp31 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp33 pcp33 vcp pcp32 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp34 pcp34 vcp pcp33 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp35 pcp35 vcp pcp34 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcp36 vcp vcp pcp35 avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* half a tail unit; no cascode here because vcp sits near 0.27 V at the slow corner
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
