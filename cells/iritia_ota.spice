.subckt iritia_ota inp inn outp outn cmc vbn vbp vcn vcp avdd avss

* INPUT PAIR
* gm/ID 21 at 60 uA gives 1.1 to 1.5 mS over corners with a Vgs low enough for the slow-corner tail.
* The 110 um2 area balances flicker noise against gate capacitance on the 4 pF input.
xinp foldn inp tail avss sky130_fd_pr__nfet_01v8 w=150 l=0.75 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64
xinn foldp inn tail avss sky130_fd_pr__nfet_01v8 w=150 l=0.75 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64

* TAIL
* 120 uA in weak inversion, so it stays saturated with 0.1 V at the slow corner
xtail tail vbn avss avss sky130_fd_pr__nfet_01v8 w=288 l=1 nf=24 ad=43.5 as=43.5 pd=307.25 ps=307.25

* FOLDING SOURCES
* Seven 10 uA units a side at gm/ID 6 for low noise. The kit bins on total width, so the units are
* separate instances of the bias reference device to keep the mirror ratio exact.
xsrcn1 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
xsrcn2 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
xsrcn3 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
xsrcn4 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
xsrcn5 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
xsrcn6 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
xsrcn7 foldn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
xsrcp1 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
xsrcp2 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
xsrcp3 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
xsrcp4 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
xsrcp5 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
xsrcp6 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
xsrcp7 foldp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
* common-mode share, one unit a side
xcmcn foldn cmc avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
xcmcp foldp cmc avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07

* CASCODES
* minimum length for a small folding-node capacitance and the lowest Vsg at the slow corner
xcasn outn vcp foldn avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=5 ad=2.088 as=2.088 pd=16.14 ps=16.14
xcasp outp vcp foldp avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=5 ad=2.088 as=2.088 pd=16.14 ps=16.14

* OUTPUT SINKS
* Four 5 uA units a side at gm/ID 4 and 8 um. The low gm keeps their noise small and the long
* channel gives enough output resistance without an NMOS cascode.
xsnkn1 outn vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsnkn2 outn vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsnkn3 outn vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsnkn4 outn vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsnkp1 outp vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsnkp2 outp vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsnkp3 outp vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsnkp4 outp vcn avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78

* ESTIMATED WIRE LOADS
* Estimates until the block is drawn, removed when the layout is extracted.
cwfoldn foldn avss 8f
cwfoldp foldp avss 8f
cwoutn outn avss 15f
cwoutp outp avss 15f
cwinp inp avss 10f
cwinn inn avss 10f
cwtail tail avss 10f
.ends iritia_ota
