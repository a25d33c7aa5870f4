* iritia ac bench: equalized response and mid-band transimpedance after trim
.param iamb = 0
.param fled = 3e6
.param ledgain = 1

vdata data 0 dc 0 ac 1
xdut avdd 0 dvdd 0 vpd inp inn outp outn iref rt0 rt1 ct0 ct1 pd clk rst_n ready iritia_rx
.include $ROOT/cells/iritia_rx.spice
.include $ROOT/cells/iritia_seq.spice
.include $ROOT/cells/iritia_channel.spice
.include $ROOT/cells/iritia_core.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/trim.inc

.control
set num_threads=1
save v(outp) v(outn)

* LED drive through the pole
ac dec 50 10k 1g
write ac_led.raw v(outp) v(outn)

* photocurrent drive, for the transimpedance
alter @vdata[acmag] = 0
alter @ipd[acmag] = 1
ac dec 50 10k 1g
write ac_pd.raw v(outp) v(outn)

* CT code 0, peaking off
alter @vct0[dc] = 0
alter @vct1[dc] = 0
ac dec 50 10k 1g
write ac_ct0.raw v(outp) v(outn)
.endc
.end
