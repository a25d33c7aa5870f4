* iritia_seq RTL through d_cosim around the channel model: reset, power-down with ambient changes, wake-ups
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.param iamb = 0
.param fled = 3e6
.param ledgain = 1
.temp 27
* Gear integration, because with the trapezoidal rule the model's input stalled
* in power-down with 20 uA of ambient (timestep too small).
.option method=gear
.include settled.inc
.include schedule.inc

* CHANNEL MODEL
* The model's own default parameters, at CT code 1 and RT code 0
.model rxmodel iritia_rx
nrx avdd 0 vpd inp inn outp outn rt0 rt1 ct0 ct1 bias_on hold fast rxmodel
vdata data 0 dc 0
.include $ROOT/benches/fixture.inc

* SEQUENCER
* The RTL runs in Icarus. Its inputs are driven through 1 kOhm with real edges and
* its outputs drive the model's control pins. The input bridges switch at exactly
* half the supply, because a band between in_low and in_high passes x to Icarus,
* where 0 to x and x to 1 count as two rising clock edges. The outputs are low at
* the operating point, so the channel starts powered down and the first wake after
* reset is a power-up.
.model sequencer d_cosim simulation="ivlng" sim_args=["iritia_seq.vvp"]
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2}
.model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=2n t_fall=2n
aseq [clk_logic rst_logic pd_logic] [bias_logic hold_logic fast_logic ready_logic] sequencer
ain [seq_clk seq_rst_n seq_pd] [clk_logic rst_logic pd_logic] to_logic
aout [bias_logic hold_logic fast_logic ready_logic] [bias_on hold fast ready] to_pins
cbias_on bias_on 0 50f
chold hold 0 20f
cfast fast 0 20f

vseq_clk seq_clk_drive 0 pulse(0 {vdd} {period / 2} 2n 2n {period / 2 - 2n} {period})
* rst_n falls at 0.2 us, so Icarus sees the reset asserted from power-up.
vseq_rst_n seq_rst_n_drive 0 pwl(0 {vdd} 0.2u {vdd} {0.2u + 2n} 0 {t_release} 0 {t_release + 2n} {vdd})
vseq_pd seq_pd_drive 0 pwl(0 0
+ {t_down1} 0 {t_down1 + 2n} {vdd} {t_up1} {vdd} {t_up1 + 2n} 0
+ {t_down2} 0 {t_down2 + 2n} {vdd} {t_up2} {vdd} {t_up2 + 2n} 0
+ {t_down3} 0 {t_down3 + 2n} {vdd} {t_up3} {vdd} {t_up3 + 2n} 0)
rseq_clk seq_clk_drive seq_clk 1k
rseq_rst_n seq_rst_n_drive seq_rst_n 1k
rseq_pd seq_pd_drive seq_pd 1k
cseq_clk seq_clk 0 5f
cseq_rst_n seq_rst_n 0 5f
cseq_pd seq_pd 0 5f

.csparam vdd = vdd
.csparam period = period
.csparam t_release = t_release
.csparam t_down1 = t_down1
.csparam t_up1 = t_up1
.csparam t_down2 = t_down2
.csparam t_up2 = t_up2
.csparam t_down3 = t_down3
.csparam t_up3 = t_up3
.csparam t_end = t_end
.csparam t_amb_up = t_amb_up
.csparam t_amb_down = t_amb_down
.csparam iamb_high = iamb_high
.csparam vod_settled_low = vod_settled_low
.csparam vod_settled_high = vod_settled_high
.csparam wake_cycles = wake_cycles
.csparam core_cycles = core_cycles
.csparam fast_cycles = fast_cycles

.control
pre_osdi iritia_rx.osdi
set num_threads=1
save v(outp) v(outn) v(bias_on) v(hold) v(fast) v(ready)

* CODE AND AMBIENT
* CT code 1. Ambient goes from 0 to 20 uA in the first power-down and back in the
* second, each in 1 us.
alter vct0 dc = $&vdd
let amb_up_end = t_amb_up + 1u
let amb_down_end = t_amb_down + 1u
alter @iambient[pwl] = [ 0 0 $&t_amb_up 0 $&amb_up_end $&iamb_high $&t_amb_down $&iamb_high $&amb_down_end 0 ]
tran 10n $&t_end 0 100n

let failures = 0
let half = vdd / 2
let low = 0.1 * vdd
let high = 0.9 * vdd
let cycle = period
let slack = 50n

* OUTPUT WHILE READY
let vod = v(outp) - v(outn)
let ambient_high = (time gt t_amb_up) * (time lt amb_down_end)
let vod_settled = vod_settled_low + (vod_settled_high - vod_settled_low) * ambient_high
let ready_error = (v(ready) gt half) * abs(vod - vod_settled)
let worst_error = -1
meas tran worst_error max ready_error
let ready_error_mv = worst_error / 1m
if worst_error lt 0 | worst_error gt 1m
  echo "FAIL: output $&ready_error_mv mV from its settled value while ready is high"
  let failures = failures + 1
end

* OUTPUT COMBINATIONS
* From the first reset on
let together = (v(hold) gt half) * (v(fast) gt half)
let ready_odd = (v(ready) gt half) * ((v(hold) gt half) + (v(fast) gt half) + (v(bias_on) lt half))
let bias_free = (v(bias_on) lt half) * (v(hold) lt half)
let worst_together = -1
let worst_ready_odd = -1
let worst_bias_free = -1
meas tran worst_together max together from=0.25u
meas tran worst_ready_odd max ready_odd from=0.25u
meas tran worst_bias_free max bias_free from=0.25u
if worst_together lt 0 | worst_together gt 0
  echo "FAIL: hold and fast high together"
  let failures = failures + 1
end
if worst_ready_odd lt 0 | worst_ready_odd gt 0
  echo "FAIL: ready high outside normal operation"
  let failures = failures + 1
end
if worst_bias_free lt 0 | worst_bias_free gt 0
  echo "FAIL: bias off with the servo free"
  let failures = failures + 1
end

* FIRST WAKE AFTER RESET
let ready_up = -1
meas tran ready_up when v(ready)=$&half rise=1 td=$&t_release
let wake_us = (ready_up - t_release) / 1u
print wake_us
if ready_up lt t_release + wake_cycles * cycle | ready_up gt t_release + (wake_cycles + 1) * cycle + slack
  echo "FAIL: first ready $&wake_us us after rst_n rose"
  let failures = failures + 1
end

* POWER-DOWNS AND WAKES
* The third power-down interrupts the second wake, so only the first and third
* wakes end with ready.
foreach k 1 2 3
  let down = t_down$k
  let up = t_up$k

  let hold_up = -1
  let bias_down = -1
  meas tran hold_up when v(hold)=$&half rise=1 td=$&down
  meas tran bias_down when v(bias_on)=$&half fall=1 td=$&down
  if hold_up lt down | hold_up gt down + 3 * cycle + slack
    echo "FAIL: power-down $k, hold not high within 3 cycles of pd"
    let failures = failures + 1
  end
  if bias_down lt hold_up + cycle - slack | bias_down gt hold_up + cycle + slack
    echo "FAIL: power-down $k, bias_on not low one cycle after hold rose"
    let failures = failures + 1
  end
  if $k lt 3
    let ready_down = -1
    meas tran ready_down when v(ready)=$&half fall=1 td=$&down
    if ready_down lt down | ready_down gt down + 3 * cycle + slack
      echo "FAIL: power-down $k, ready not low within 3 cycles of pd"
      let failures = failures + 1
    end
  end

  let off_from = bias_down + slack
  let off_bias = -1
  let off_hold = 2 * vdd
  let off_fast = -1
  let off_ready = -1
  meas tran off_bias max v(bias_on) from=$&off_from to=$&up
  meas tran off_hold min v(hold) from=$&off_from to=$&up
  meas tran off_fast max v(fast) from=$&off_from to=$&up
  meas tran off_ready max v(ready) from=$&off_from to=$&up
  if off_bias lt 0 | off_bias gt low | off_hold lt high | off_fast lt 0 | off_fast gt low | off_ready lt 0 | off_ready gt low
    echo "FAIL: power-down $k, outputs not bias_on low, hold high, fast and ready low"
    let failures = failures + 1
  end

  let bias_up = -1
  let fast_up = -1
  let fast_down = -1
  meas tran bias_up when v(bias_on)=$&half rise=1 td=$&up
  meas tran fast_up when v(fast)=$&half rise=1 td=$&up
  meas tran fast_down when v(fast)=$&half fall=1 td=$&up
  if bias_up lt up + 2 * cycle | bias_up gt up + 3 * cycle + slack
    echo "FAIL: wake $k, bias_on not high 3 cycles after pd fell"
    let failures = failures + 1
  end
  if $k lt 3
    let held_from = bias_up + slack
    let held_to = bias_up + core_cycles * cycle - slack
    let held = -1
    meas tran held min v(hold) from=$&held_from to=$&held_to
    if held lt high
      echo "FAIL: wake $k, servo not held while the core starts"
      let failures = failures + 1
    end
  end
  if $k eq 1 | $k eq 3
    if fast_up lt bias_up + core_cycles * cycle - slack | fast_up gt bias_up + core_cycles * cycle + slack
      echo "FAIL: wake $k, fast acquire not after $&core_cycles cycles"
      let failures = failures + 1
    end
    if fast_down lt fast_up + fast_cycles * cycle - slack | fast_down gt fast_up + fast_cycles * cycle + slack
      echo "FAIL: wake $k, fast acquire not $&fast_cycles cycles long"
      let failures = failures + 1
    end
    let ready_up = -1
    meas tran ready_up when v(ready)=$&half rise=1 td=$&up
    let wake_us = (ready_up - up) / 1u
    print wake_us
    if ready_up lt up + (wake_cycles + 2) * cycle | ready_up gt up + (wake_cycles + 3) * cycle + slack
      echo "FAIL: wake $k, ready $&wake_us us after pd fell"
      let failures = failures + 1
    end
  else
    let early_ready = -1
    meas tran early_ready max v(ready) from=$&up to=$&t_down3
    if early_ready lt 0 | early_ready gt low
      echo "FAIL: wake $k, ready rose in an interrupted wake"
      let failures = failures + 1
    end
  end
end

print ready_error_mv
print failures
.endc
.end
