.subckt iritia_cmfb outp outn cmc vbn bias_on avdd avss

* VCM DIVIDER
* 1 uA, 0.56 avdd, so the OTA tail keeps 100 mV above saturation at the slow corner
xrtop avdd vcm avss sky130_fd_pr__res_high_po w=0.35 l=792
xrbot vcm vcmb avss sky130_fd_pr__res_high_po w=0.35 l=1008
* opens the divider in power-down
xswdiv vcmb bias_on avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SENSE PAIRS
* 2.5 uA a pair at about half the input-pair density, so the tails keep their slow-corner headroom
xsensep sense outp taila avss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefa cmc vcm taila avss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsensen sense outn tailb avss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefb cmc vcm tailb avss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

* TAILS
* half a tail unit each, 2.5 uA
xtaila taila vbn avss avss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailb tailb vbn avss avss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LOADS
* folding-source units; xdiodec drives the four common-mode units a side 1:1
xdiodes sense sense avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdiodec cmc cmc avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
.ends iritia_cmfb
