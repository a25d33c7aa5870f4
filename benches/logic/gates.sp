* iritia_seq gate-level netlist on the kit's standard-cell transistors: reset, first wake, power-down
* The combined models, which signoff uses for the channel
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/iritia_seq.spice
.include seq_counts.inc
.param dvdd = 1.8
.param release = 3u
.param pd_rise = 290.2u
.temp 27
.option method=gear

xseq clk rst_n pd bias_on hold fast ready dvdd 0 iritia_seq

* SUPPLY AND INPUTS
* Real edges through 1 kOhm; clk rises at 0.5 us and every microsecond after.
* The clock's edges carry a breakpoint every 0.1 ns for 5 ns, which keeps the
* time step short while the flip-flops switch. The kit's cells have no diffusion
* capacitance, and with longer steps their flip-flops race through.
vdvdd dvdd 0 {dvdd}
vclk clk_drive 0 pwl(
+ 0.0n 0 500.0n 0 500.1n {0.05 * dvdd} 500.2n {0.10 * dvdd} 500.3n {0.15 * dvdd}
+ 500.4n {0.20 * dvdd} 500.5n {0.25 * dvdd} 500.6n {0.30 * dvdd} 500.7n {0.35 * dvdd}
+ 500.8n {0.40 * dvdd} 500.9n {0.45 * dvdd} 501.0n {0.50 * dvdd} 501.1n {0.55 * dvdd}
+ 501.2n {0.60 * dvdd} 501.3n {0.65 * dvdd} 501.4n {0.70 * dvdd} 501.5n {0.75 * dvdd}
+ 501.6n {0.80 * dvdd} 501.7n {0.85 * dvdd} 501.8n {0.90 * dvdd} 501.9n {0.95 * dvdd}
+ 502.0n {dvdd} 502.1n {dvdd} 502.2n {dvdd} 502.3n {dvdd} 502.4n {dvdd} 502.5n {dvdd} 502.6n {dvdd} 502.7n {dvdd}
+ 502.8n {dvdd} 502.9n {dvdd} 503.0n {dvdd} 503.1n {dvdd} 503.2n {dvdd} 503.3n {dvdd} 503.4n {dvdd} 503.5n {dvdd}
+ 503.6n {dvdd} 503.7n {dvdd} 503.8n {dvdd} 503.9n {dvdd} 504.0n {dvdd} 504.1n {dvdd} 504.2n {dvdd} 504.3n {dvdd}
+ 504.4n {dvdd} 504.5n {dvdd} 504.6n {dvdd} 504.7n {dvdd} 504.8n {dvdd} 504.9n {dvdd} 505.0n {dvdd} 990.0n {dvdd}
+ 990.1n {0.95 * dvdd} 990.2n {0.90 * dvdd} 990.3n {0.85 * dvdd} 990.4n {0.80 * dvdd}
+ 990.5n {0.75 * dvdd} 990.6n {0.70 * dvdd} 990.7n {0.65 * dvdd} 990.8n {0.60 * dvdd}
+ 990.9n {0.55 * dvdd} 991.0n {0.50 * dvdd} 991.1n {0.45 * dvdd} 991.2n {0.40 * dvdd}
+ 991.3n {0.35 * dvdd} 991.4n {0.30 * dvdd} 991.5n {0.25 * dvdd} 991.6n {0.20 * dvdd}
+ 991.7n {0.15 * dvdd} 991.8n {0.10 * dvdd} 991.9n {0.05 * dvdd} 992.0n 0 992.1n 0
+ 992.2n 0 992.3n 0 992.4n 0 992.5n 0 992.6n 0 992.7n 0 992.8n 0 992.9n 0
+ 993.0n 0 993.1n 0 993.2n 0 993.3n 0 993.4n 0 993.5n 0 993.6n 0 993.7n 0
+ 993.8n 0 993.9n 0 994.0n 0 994.1n 0 994.2n 0 994.3n 0 994.4n 0 994.5n 0
+ 994.6n 0 994.7n 0 994.8n 0 994.9n 0 995.0n 0 1000.0n 0
+ ) r=0
vrst rst_drive 0 pwl(0 0 {release} 0 {release + 2n} {dvdd})
vpd pd_drive 0 pwl(0 0 {pd_rise} 0 {pd_rise + 2n} {dvdd})
rclk clk_drive clk 1k
rrst rst_drive rst_n 1k
rpd pd_drive pd 1k

* LOADS
* Switch gates in the channel, estimated
cbias bias_on 0 50f
chold hold 0 20f
cfast fast 0 20f
cready ready 0 20f

.csparam core_cycles = core_cycles
.csparam fast_cycles = fast_cycles
.csparam settle_cycles = settle_cycles
.csparam dvdd = dvdd
.csparam pd_rise = pd_rise

.control
set num_threads=1
save v(bias_on) v(hold) v(fast) v(ready) v(rst_n) v(clk)
tran 100n 296u

* EXPECTED EDGES
* The first clock edge after the release starts the wake; pd rising is seen
* through the two synchroniser stages and acts on the third edge after it.
let start = 3.5u
let fast_start = start + core_cycles * 1u
let settle_start = fast_start + fast_cycles * 1u
let ready_start = settle_start + settle_cycles * 1u
let hold_again = 292.5u
let bias_off = 293.5u
let half = dvdd / 2
let failures = 0

* RESET STATE
let reset_bias = -1
let reset_hold = 2 * dvdd
let reset_fast = 2 * dvdd
let reset_ready = 2 * dvdd
meas tran reset_bias find v(bias_on) at=2u
meas tran reset_hold find v(hold) at=2u
meas tran reset_fast find v(fast) at=2u
meas tran reset_ready find v(ready) at=2u
if reset_bias lt 0.9 * dvdd | reset_hold gt 0.1 * dvdd | reset_fast gt 0.1 * dvdd | reset_ready gt 0.1 * dvdd
  echo "FAIL: outputs not in the reset state"
  let failures = failures + 1
end

* EDGES
* A measure that fails keeps the value set here, which no check accepts.
let hold_rise = -1u
let fast_rise = -1u
let fast_fall = -1u
let ready_rise = -1u
let hold_rise2 = -1u
let bias_fall = -1u
meas tran hold_rise when v(hold)=$&half rise=1
meas tran fast_rise when v(fast)=$&half rise=1
meas tran fast_fall when v(fast)=$&half fall=1
meas tran ready_rise when v(ready)=$&half rise=1
meas tran hold_rise2 when v(hold)=$&half rise=2
meas tran bias_fall when v(bias_on)=$&half fall=1
let hold_rise_us = hold_rise / 1u
let fast_rise_us = fast_rise / 1u
let fast_fall_us = fast_fall / 1u
let ready_rise_us = ready_rise / 1u
let hold_again_us = hold_rise2 / 1u
let bias_fall_us = bias_fall / 1u

* Each edge within 20 ns after its clock edge
if hold_rise lt start | hold_rise gt start + 20n
  echo "FAIL: hold rising at the first edge after the release"
  let failures = failures + 1
end
if fast_rise lt fast_start | fast_rise gt fast_start + 20n
  echo "FAIL: fast rising after the core count"
  let failures = failures + 1
end
if fast_fall lt settle_start | fast_fall gt settle_start + 20n
  echo "FAIL: fast falling after the fast count"
  let failures = failures + 1
end
if ready_rise lt ready_start | ready_rise gt ready_start + 20n
  echo "FAIL: ready rising after the settle count"
  let failures = failures + 1
end
if hold_rise2 lt hold_again | hold_rise2 gt hold_again + 20n
  echo "FAIL: hold rising on the third edge after pd"
  let failures = failures + 1
end
if bias_fall lt bias_off | bias_fall gt bias_off + 20n
  echo "FAIL: bias_on falling one cycle after hold"
  let failures = failures + 1
end

print hold_rise_us fast_rise_us fast_fall_us ready_rise_us hold_again_us bias_fall_us
print failures
.endc
.end
