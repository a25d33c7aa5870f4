.subckt iritia_tnet in out rt0 rt1 ct0 ct1 avdd avss

* FEEDBACK PATH
* 21 kOhm each, 90 um of 1.41 um poly; the pair sets the 92.5 dBOhm mid-band gain
xrf1 in j avss sky130_fd_pr__res_high_po w=1.41 l=90
xrf2 j out avss sky130_fd_pr__res_high_po w=1.41 l=90
* LEADS
* 0.06 pF across RF1 and 0.025 pF across RF2. A lead across the whole network
* would meet the boosted impedance and put a pole near 20 MHz, which closed the
* eye at the hot corners.
xcf in j sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcfo j out sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8

* CODE 0 LEAD
* With CT open the plain loop needs a lead across RF2 as well, which as a load on
* the output would slow every other code. Two series PMOS switches, one gated by
* each CT bit, connect it at code 0 only. Their channel sits at avdd through the
* long PMOS resistors, so they turn fully on with the bits at 0 V.
xcla pla j sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xclb plb out sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xswla pla ct0 plm avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswlb plm ct1 plb avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 1 MOhm each
xrla pla avss avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrlb plb avss avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CT SEGMENTS
* Codes 1, 2 and 3 give C0 + C1, C0 + C2 and C0 + C1 + C2, each sized so that its
* four zeros continue the table of the code below it, with RTX (code 1) or RTY
* (code 2) in the string. C0 is switched in by either bit through two parallel
* switches, so code 0 alone opens every segment.
* Top plates sit on J so the plate parasitic hangs on the switched node, where an
* on switch shorts it to the RT string.
xc0 j c0 sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
xc1 j c1 sky130_fd_pr__cap_mim_m3_1 w=19.92 l=19.92
xc2 j c2 sky130_fd_pr__cap_mim_m3_1 w=27.84 l=27.84
* 10 um switches, about 50 Ohm on, well under the 16 kOhm in series with CT
xsw0a c0 ct0 k avss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xsw0b c0 ct1 k avss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xsw1 c1 ct0 k avss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xsw2 c2 ct1 k avss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* RT STRING
* Base 5.5 kOhm and the switches give a boost of 2.75 with both segments shorted
xrtb k r1 avss sky130_fd_pr__res_high_po w=1.41 l=23.55
* Segments of about 1.0 and 1.7 kOhm, less their switches, take the boost down to
* 2.2 at code 0.
xrts1 r1 r2 avss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrts2 r2 b avss sky130_fd_pr__res_high_po w=1.41 l=7.2
* 4 um switches, about 200 Ohm on, taken off the segment values
xswr0 r1 rt0 r2 avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswr1 r2 rt1 b avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CODE 1 AND CODE 2 BOOST
* About 3 kOhm under the string, shorted by ct1, so CT code 1 runs at a boost of
* 1.9 to 2.1. Code 1 serves the high-RC end, hot with high passives, where a
* boost of 2.7 gave 45 degrees at the slow corner and an eye of 50% from its
* peaking.
xrtx b y avss sky130_fd_pr__res_high_po w=1.41 l=13
xswx b ct1 y avss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* About 0.7 kOhm under RTX, shorted by ct0, so CT code 2 runs at a boost of 2.1 to
* 2.5. Code 2 serves typical passives at every temperature, and at 85 C its
* highest boost of 2.7 raised the noise over 10 MHz past its limit. Both switches'
* 80 Ohm are taken off RTB for code 3.
xrty y avss avss sky130_fd_pr__res_high_po w=1.41 l=2.6
xswy y ct0 avss avss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends iritia_tnet
