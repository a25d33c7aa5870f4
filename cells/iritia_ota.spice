.subckt iritia_ota inp inn outp outn cmc vbn vbp vcn vcp avdd avss

* INPUT PAIR
* About 105 uA each at gm/ID 22, 2.3 mS at tt and 2.0 to 2.8 mS over the corners.
* L=0.25 keeps gm/gds near 70, so the folding node does not steal the signal
* current from the cascodes, at a gate load of about 0.2 pF on the 4.8 pF input.
xinp foldn inp tail avss sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=20 ad=30.45 as=30.45 pd=216.1 ps=216.1
xinn foldp inn tail avss sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=20 ad=30.45 as=30.45 pd=216.1 ps=216.1

* TAIL
* 41 fingers of the bias reference device, 210 uA in weak inversion
xtail tail vbn avss avss sky130_fd_pr__nfet_01v8 w=492 l=1 nf=41 ad=73.2 as=73.2 pd=517 ps=517

* FOLDING SOURCES
* 24 units a side of the 5 uA reference device at gm/ID 6. The kit bins on total
* width, so the mirror is built from separate instances of that device.
xsrcn1 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn2 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn3 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn4 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn5 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn6 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn7 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn8 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn9 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn10 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn11 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn12 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn13 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn14 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn15 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn16 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn17 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn18 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn19 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn20 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn21 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn22 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn23 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcn24 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp1 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp2 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp3 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp4 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp5 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp6 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp7 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp8 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp9 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp10 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp11 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp12 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp13 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp14 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp15 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp16 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp17 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp18 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp19 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp20 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp21 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp22 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp23 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsrcp24 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
* vbp filter, about 6 pF of gate to avdd. The bias cell's noise on vbp moves
* all 48 units together, and the photodiode and dummy capacitances part at the slow
* and fast corners turn that common mode into differential noise.
xcvbp avdd vbp avdd avdd sky130_fd_pr__pfet_01v8 w=180 l=4 nf=18 ad=26.1 as=26.1 pd=198 ps=198
* common-mode share, about 2.5 uA per unit at balance
xcmcn1 foldn cmc avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xcmcn2 foldn cmc avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xcmcn3 foldn cmc avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xcmcn4 foldn cmc avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xcmcp1 foldp cmc avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xcmcp2 foldp cmc avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xcmcp3 foldp cmc avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xcmcp4 foldp cmc avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* CASCODES
* 25 uA a side in three units of the bias cascode device. Minimum length and a low
* density give gm/ID near 16, which puts the folding-node pole near 0.5 GHz.
xcasn1 outn vcp foldn avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=5 ad=2.088 as=2.088 pd=16.14 ps=16.14
xcasn2 outn vcp foldn avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=5 ad=2.088 as=2.088 pd=16.14 ps=16.14
xcasn3 outn vcp foldn avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=5 ad=2.088 as=2.088 pd=16.14 ps=16.14
xcasp1 outp vcp foldp avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=5 ad=2.088 as=2.088 pd=16.14 ps=16.14
xcasp2 outp vcp foldp avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=5 ad=2.088 as=2.088 pd=16.14 ps=16.14
xcasp3 outp vcp foldp avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=5 ad=2.088 as=2.088 pd=16.14 ps=16.14

* OUTPUT SINKS
* Five 5 uA units a side. The sink current must exceed the 20 uA ambient plus the
* servo N sink, otherwise a saturated input cannot pull its output down and the
* channel can settle with the servo stuck off.
xsnkn1 outn vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsnkn2 outn vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsnkn3 outn vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsnkn4 outn vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsnkn5 outn vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsnkp1 outp vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsnkp2 outp vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsnkp3 outp vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsnkp4 outp vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsnkp5 outp vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78

* OUTPUT LOAD
* About 110 kOhm across the outputs lowers the differential output resistance, so
* the output pole moves up and the highest-boost codes gain phase margin. The
* common mode is not loaded.
xrout outp outn avss sky130_fd_pr__res_high_po w=0.35 l=120
.ends iritia_ota
