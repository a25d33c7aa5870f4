* iritia bias bench: mirror outputs against the reference current
* The bias cell alone from the channel's 5 uA reference, each output driving one
* unit of the device it biases in the core or the servo. The unit drains are held
* at the channel's operating point of the same corner, which the corners of the
* configuration set; the defaults are those at tt.
.param vtail = 0.28
.param vfold = 1.32
.param vout = 1.01
.param vibs = 0.62

vsupply avdd 0 dc {vdd}
iref avdd iref dc 5u
xbias iref vbn vbp vcn vcp ibs avdd avdd 0 iritia_bias
.include $ROOT/cells/iritia_bias.spice

* UNIT LOADS
* tail unit of the OTA on vbn, folding source on vbp, output sink on vcn, all 5 uA
vtail tail 0 dc {vtail}
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
vfold fold 0 dc {vfold}
xsource fold vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
vout out 0 dc {vout}
xsink out vcn 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78

* a folding source under an OTA cascode unit on vcp, 5 uA into the output
vcascode cascout 0 dc {vout}
xcsource cfold vbp avdd avdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xcascode cascout vcp cfold avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=5 ad=2.088 as=2.088 pd=16.14 ps=16.14

* the servo's bias diode on ibs, 1 uA
vibs ibs 0 dc {vibs}

.control
set num_threads=1
save all
op
let tail_pct = 100 * (-i(vtail) / 5u - 1)
let source_pct = 100 * (i(vfold) / 5u - 1)
let sink_pct = 100 * (-i(vout) / 5u - 1)
let cascode_pct = 100 * (i(vcascode) / 5u - 1)
let ibs_pct = 100 * (-i(vibs) / 1u - 1)
let vcp_fold_v = v(avdd) - v(cfold)
let worst = max(abs(tail_pct), abs(source_pct))
let worst = max(worst, abs(sink_pct))
let worst = max(worst, abs(cascode_pct))
echo "vbn_tail_error_pct = $&tail_pct"
echo "vbp_source_error_pct = $&source_pct"
echo "vcn_sink_error_pct = $&sink_pct"
echo "vcp_cascode_error_pct = $&cascode_pct"
echo "ibs_error_pct = $&ibs_pct"
echo "vcp_fold_drop_v = $&vcp_fold_v"
echo "mirror_error_max_pct = $&worst"
.endc
.end
