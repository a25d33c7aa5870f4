.subckt iritia_tnet in out rt0 rt1 ct0 ct1 avss

* FEEDBACK PATH
* 21 kOhm each, 90 um of 1.41 um poly; the pair sets the 92.5 dBOhm mid-band gain
xrf1 in j avss sky130_fd_pr__res_high_po w=1.41 l=90
xrf2 j out avss sky130_fd_pr__res_high_po w=1.41 l=90
* 0.05 pF damps the plain 42 kOhm loop of CT code 0; bottom plate on the driven output
xcf in out sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

* CT SEGMENTS
* Top plates sit on J so the plate parasitic hangs on the switched node, where an
* on switch shorts it to the RT string.
* CA 2.69 pF: typical and the slow corner, RC 0.97 to 1.25 of nominal
xca j ca sky130_fd_pr__cap_mim_m3_1 w=36.45 l=36.45
* CB 3.48 pF: the fast side, RC 0.75 to 0.95 of nominal
xcb j cb sky130_fd_pr__cap_mim_m3_1 w=41.56 l=41.56
* 10 um switches, about 50 Ohm on, well under the 17 kOhm in series with CT
xswa ca ct0 k avss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xswb cb ct1 k avss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* RT STRING
* Base 5.6 kOhm and the switches give a boost of 2.83 with both segments shorted
xrtb k r1 avss sky130_fd_pr__res_high_po w=1.41 l=23.16
* Segments of 1.2 and 2.05 kOhm, less their switches, take the boost down to 2.2
* at code 0.
* Each step moves the zero by about 6%.
xrts1 r1 r2 avss sky130_fd_pr__res_high_po w=1.41 l=4.0
xrts2 r2 avss avss sky130_fd_pr__res_high_po w=1.41 l=7.7
* 4 um switches, about 200 Ohm on, taken off the segment values
xsw0 r1 rt0 r2 avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw1 r2 rt1 avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ESTIMATED WIRE LOADS
* Estimates until the block is drawn: routing on in, out and J, and the MIM bottom
* plates to substrate at about 0.02 fF/um2.
cw_in in avss 10f
cw_out out avss 10f
cw_j j avss 8f
cw_ca ca avss 27f
cw_cb cb avss 35f
cw_cf out avss 1f
cw_k k avss 3f
.ends iritia_tnet
