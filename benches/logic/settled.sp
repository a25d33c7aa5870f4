* iritia channel model running with the servo free: settled output at no ambient and at 20 uA
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.param iamb = 0
.param fled = 3e6
.param ledgain = 1
.temp 27
.csparam vdd = vdd

* The model's own default parameters, at CT code 1 and RT code 0, as in channel.sp
.model rxmodel iritia_rx
nrx avdd 0 vpd inp inn outp outn rt0 rt1 ct0 ct1 bias_on hold fast rxmodel
vdata data 0 dc 0
.include $ROOT/benches/fixture.inc

* CONTROLS
* The sequencer's reset state, driven through 1 kOhm
vbias_on bias_on_drive 0 dc {vdd}
vhold hold_drive 0 dc 0
vfast fast_drive 0 dc 0
rbias_on bias_on_drive bias_on 1k
rhold hold_drive hold 1k
rfast fast_drive fast 1k
rready ready 0 1meg

.control
pre_osdi iritia_rx.osdi
set num_threads=1
alter vct0 dc = $&vdd
op
let vod_settled_low = v(outp) - v(outn)
print vod_settled_low
alter @iambient[dc] = 20u
op
let vod_settled_high = v(outp) - v(outn)
print vod_settled_high
.endc
.end
