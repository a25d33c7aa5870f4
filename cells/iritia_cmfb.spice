.subckt iritia_cmfb outp outn cmc vbn avdd avss

* VCM DIVIDER
* 2 uA, avdd/2
xrtop avdd vcm avss sky130_fd_pr__res_high_po w=0.35 l=450
xrbot vcm avss avss sky130_fd_pr__res_high_po w=0.35 l=450

* SENSE PAIRS
* 5 uA each at the input-pair density, so the tails keep the same slow-corner headroom
xsensep sense outp taila avss sky130_fd_pr__nfet_01v8 w=12.5 l=0.75 ad=3.625 as=3.625 pd=25.58 ps=25.58
xrefa cmc vcm taila avss sky130_fd_pr__nfet_01v8 w=12.5 l=0.75 ad=3.625 as=3.625 pd=25.58 ps=25.58
xsensen sense outn tailb avss sky130_fd_pr__nfet_01v8 w=12.5 l=0.75 ad=3.625 as=3.625 pd=25.58 ps=25.58
xrefb cmc vcm tailb avss sky130_fd_pr__nfet_01v8 w=12.5 l=0.75 ad=3.625 as=3.625 pd=25.58 ps=25.58

* TAILS
* 10 uA each, tail density of the amplifier
xtaila taila vbn avss avss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xtailb tailb vbn avss avss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87

* LOADS
* xdiodec drives the 10 uA common-mode share of the folding sources 1:1
xdiodes sense sense avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07
xdiodec cmc cmc avdd avdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07

* ESTIMATED WIRE LOADS
* Estimates until the block is drawn, removed when the layout is extracted.
cwcmc cmc avss 10f
cwsense sense avss 5f
cwvcm vcm avss 5f
.ends iritia_cmfb
