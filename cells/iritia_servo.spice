.subckt iritia_servo outp outn snkp snkn ibs bias_on hold fast avdd avss

* INPUT RESISTORS
* The 2.4 MOhm resistors isolate the outputs and are the integrator's linear
* transconductance. They carry no DC current, so their mismatch adds no offset.
* Three segments each keep the poly plate capacitance off the outputs.
* 0.35 um wide for the least plate capacitance; 570 kOhm at the output, 910 kOhm
* for each of the other two
xrinp1 outp rinp1 avss sky130_fd_pr__res_high_po w=0.35 l=573
xrinp2 rinp1 rinp2 avss sky130_fd_pr__res_high_po w=0.35 l=916.5
xrinp3 rinp2 rinp3 avss sky130_fd_pr__res_high_po w=0.35 l=916.5
xrinn1 outn rinn1 avss sky130_fd_pr__res_high_po w=0.35 l=573
xrinn2 rinn1 rinn2 avss sky130_fd_pr__res_high_po w=0.35 l=916.5
xrinn3 rinn2 rinn3 avss sky130_fd_pr__res_high_po w=0.35 l=916.5

* FAST ACQUIRE
* Shorting the two segments nearer the summing node makes the integrator 4.2
* times faster, which with 28 pF keeps the time constant of the earlier 20 pF
* integrator at three times. There the outputs do not see the switches'
* capacitance.
xfastpn rinp1 fast rinp3 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfastpp rinp1 fast_n rinp3 avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfastnn rinn1 fast rinn3 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfastnp rinn1 fast_n rinn3 avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT HOLD
* Opening both inputs freezes the charge on both integrating capacitors, with the
* amplifier biased or not. The summing nodes sit near 0.95 V, where a standard
* 1.8 V pair conducts poorly when cold: the low-threshold PMOS keeps every
* transmission gate here under 15 kOhm at ss, -40 C, 1.7 V.
xholdpn rinp3 hold_n sump avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdpp rinp3 hold sump avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdnn rinn3 hold_n sumn avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdnp rinn3 hold sumn avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INTEGRATING CAPACITORS
* 28 pF with 2.4 MOhm puts the loop crossing near 2 kHz without ambient and
* under 7 kHz at 20 uA, where the sinks' transconductance is highest
xcint sumn out sky130_fd_pr__cap_mim_m3_1 w=118.5 l=118.5
* 28 pF matches the integrating side, so the output common mode cancels
xcref sump avss sky130_fd_pr__cap_mim_m3_1 w=118.5 l=118.5

* INPUT PAIR
* 2400 um2 each for 0.1 mV sigma of the pair, weak inversion at 0.5 uA
xmpairn foldn sumn tail avss sky130_fd_pr__nfet_01v8 w=240 l=10 nf=24 ad=34.8 as=34.8 pd=268 ps=268
xmpairp foldp sump tail avss sky130_fd_pr__nfet_01v8 w=240 l=10 nf=24 ad=34.8 as=34.8 pd=268 ps=268
* 1 uA tail, gm/ID near 17 so that 0.15 V is enough at slow
xmtail tail vbn avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* FOLDING RESISTORS
* Resistor loads instead of PMOS sources, because a PMOS at 1 V threshold has no
* headroom for strong inversion here. A mismatch dR/R refers to the input as
* 1.5 x dR/R x ID/gm, so each is at least 2000 um2 (0.05% sigma, 0.04 mV at the
* input). The kit draws this resistor at 1.41 um, so 3260 um2, 0.03 mV.
xrtopn avdd foldn avss sky130_fd_pr__res_high_po w=1.41 l=2310
xrtopp avdd foldp avss sky130_fd_pr__res_high_po w=1.41 l=2310

* CASCODES
* A cascode threshold shift moves its folding node and so the resistor current,
* 0.09 mV at the input per mV. 256 um2 each keeps that to 0.05 mV sigma.
* Low-threshold devices keep vcp, and the sink under it, above saturation at slow.
xmcasn mirror vcp foldn avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=2 ad=2.32 as=4.64 pd=18.3 ps=36.6
xmcasp stage1 vcp foldp avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=2 ad=2.32 as=4.64 pd=18.3 ps=36.6

* DEGENERATED MIRROR
* 1.2 MOhm sources divide the NMOS threshold mismatch by gm x R of about 7
* 64 um2 each, 0.033 mV sigma at the input
xmmird mirror mirror mirsd avss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmiro stage1 mirror mirso avss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.2 MOhm in 420 um2 for 0.1% sigma
xrmird mirsd avss avss sky130_fd_pr__res_high_po w=0.35 l=1204
xrmiro mirso avss avss sky130_fd_pr__res_high_po w=0.35 l=1204

* CASCODE BIAS
* Replica of the folding branch: about a fifth of the tail through 1.3 MOhm sets the
* folding nodes under avdd so that the cascodes keep over 100 mV above saturation at
* ff, 85 C, 1.7 V with high passives, where 1.6 MOhm left them 35 mV.
xrrep avdd rep avss sky130_fd_pr__res_high_po w=0.35 l=1300
* same size as the cascodes
xmrep vcp vcp rep avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=2 ad=2.32 as=4.64 pd=18.3 ps=36.6
* A quarter of the tail unit's width at its length. It sits in another model bin
* and carries 19 to 22% of the tail rather than 25%. Four tail units in series for
* a full quarter slowed the servo's acquisition after power-up at slow by about
* 240 us with 1.3 MOhm (design failure notes, Servo).
xmrepsink vcp vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT STAGE
* NMOS common source with a PMOS source load. Above the amplifier's unity gain the
* Miller capacitor ties the output to the NMOS gate, so the output rests on avss
* rather than following avdd, and the sink gates carry no supply ripple.
* 1 uA in moderate inversion
xmout out stage1 avss avss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA from ibs
xmoutsrc out ibs avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPENSATION
* 150 kOhm moves the right half plane zero past the second pole
xrzero stage1 zero avss sky130_fd_pr__res_high_po w=0.35 l=150
* 10 pF for about 200 kHz unity gain with gm of 12 uS
xccomp zero out sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5

* BIAS
* 1 uA from ibs, moderate inversion keeps ibs above 0.5 V
xmbias ibs ibs avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.5 uA leg for the NMOS bias
xmbiasn vbn ibs avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5 uA, gm/ID near 17
xmnbias vbn vbn avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 uA leg for the N sink reference
xmbiasr nref ibs avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* N SINK
* Alike to the P sink, device and degeneration, so the two inputs present the same
* impedance and the same supply path. Its gate sits at the standing-current level
* of a replica of the sink, through the same filter as the P sink's gate.
* The replica is the sink itself over the same degeneration, so both sinks stand at
* the 1 uA of the leg. At two thirds of it (a replica of 1.5 sinks over two thirds of
* the degeneration) the noise at fast fell by 0.14 nA, but the servo acquired so much
* more slowly at low ambient that ready rose 10 to 54 us before the output settled
* after the first power-up at slow (design failure notes, Servo).
xmnref nref nref nrefs avss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=14.5 as=14.5 pd=112 ps=112
xrnref nrefs nrefr avss sky130_fd_pr__res_high_po w=1.41 l=55.55
* replica of the sinks' source switches
xswnref nrefr bias_on avss avss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9
* gate filter held with the P sink's
xholdrn nref hold_n nrefh avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdrp nref hold nrefh avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrgaten nrefh gaten avss sky130_fd_pr__res_high_po w=0.35 l=270
xcgaten gaten avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xmsnkn snkn gaten snkns avss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=14.5 as=14.5 pd=112 ps=112
xrsnkn snkns snknr avss sky130_fd_pr__res_high_po w=1.41 l=55.55
xswsnkn snknr bias_on avss avss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9

* P SINK
* gate filter held apart from the integrator output
xholdgn out hold_n outh avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdgp out hold outh avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 270 kOhm and 20 pF filter the integrator noise above 30 kHz
xrgatep outh gatep avss sky130_fd_pr__res_high_po w=0.35 l=270
xcgatep gatep avss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* moderate inversion keeps drain headroom at 50 uA at slow
xmsnkp snkp gatep snkps avss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=14.5 as=14.5 pd=112 ps=112
* 13 kOhm sets the sinks' noise floor at 20 uA, about 4kT/R. With much more the
* gate runs into avdd at 50 uA at slow and the source into the input common mode
* at fast, and the servo lets go (27 kOhm did).
xrsnkp snkps snkpr avss sky130_fd_pr__res_high_po w=1.41 l=55.55
* opens the sink in power-down, so the ambient current stays in the photodiode
xswsnkp snkpr bias_on avss avss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9

* CONTROL INVERTERS
xinvholdp hold_n hold avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvholdn hold_n hold avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvfastp fast_n fast avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvfastn fast_n fast avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvbiasp bias_off bias_on avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvbiasn bias_off bias_on avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT STAGE OFF
* Without bias the cascodes can lift stage1 and let xmout pull the integrator
* output to avss, so stage1 is held low in power-down.
xpdstage1 stage1 bias_off avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends iritia_servo
