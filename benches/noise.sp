* iritia noise bench: output noise over 10 kHz to 10 MHz at 20 uA ambient
.param iamb = 20e-6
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

.control
set num_threads=1
alter @ipd[acmag] = 1

* noise referred to the photocurrent source
noise v(outp, outn) ipd dec 20 10k 10meg 1
setplot noise1
write noise_spectrum.raw all
setplot noise2
write noise_total.raw all

* transimpedance for the referral at 100 kHz
save v(outp) v(outn)
ac dec 20 10k 10meg
* ambient current beside the sweep, for its shot noise referred the same way
let ambient_a = 0 * v(outp) + @iambient[dc]
write noise_zt.raw v(outp) v(outn) ambient_a
.endc
.end
