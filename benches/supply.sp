* iritia supply bench: supply current with no ambient light
.param iamb = 0
.param fled = 3e6
.param ledgain = 1

vdata data 0 dc 0
xdut avdd 0 dvdd 0 vpd inp inn outp outn iref rt0 rt1 ct0 ct1 pd clk rst_n ready iritia_rx
.include $ROOT/cells/iritia_rx.spice
.include $ROOT/benches/seq_reset.inc
.include $ROOT/cells/iritia_channel.spice
.include $ROOT/cells/iritia_core.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/trim.inc

* KLU, as in the eye bench.
.option klu

.control
set num_threads=1
save i(vsupply)
tran 0.1u 20u 0 0.1u
meas tran idd avg i(vsupply) from=15u to=20u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
