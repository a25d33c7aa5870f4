* iritia wake bench: wake-up after reset, or after an ambient change in power-down
.param iamb = 0
.param fled = 3e6
.param ledgain = 1
.param dvdd = {vdd}

* CASES
* 0: first power-up, reset released 30 us after the supplies ramp from 0.
* 1, 2: from the settled channel at 0 or 20 uA of ambient, with reset held until
* 30 us; pd is high for 250 us, and the ambient moves 0 to 20 uA (1) or 20 to
* 0 uA (2) 150 us after pd rises, once the bias is off. Each run ends 610 us
* after its wake-up starts.
* The sequencer counts from the first clock edge after pd falls, so the phase of
* that fall moves the wake-up by up to a clock period. pd falls 10.8 us (1) and
* 16.3 us (2) after a rising edge.
.param wakecase = 0
.param trelease = 30u
.param tpd = {wakecase == 2 ? 86.708984e-6 : 81.201172e-6}
.param thold = 250u
.param powered = {wakecase == 0 ? 0 : 1}
.param iambstart = {wakecase == 2 ? 20e-6 : 0}
.param iambend = {wakecase == 1 ? 20e-6 : 0}
.param pdhigh = {wakecase == 0 ? 0 : dvdd}
.csparam wake_stop = {wakecase == 0 ? 600e-6 : tpd + thold + 610e-6}

xdut avdd 0 dvdd 0 vpd inp inn outp outn iref rt0 rt1 ct0 ct1 pd clk rst_n ready iritia_rx
.include $ROOT/cells/iritia_rx.spice
.include $ROOT/cells/iritia_seq.spice
.include $ROOT/cells/iritia_channel.spice
.include $ROOT/cells/iritia_core.spice

* SUPPLIES
* The reference has a supply of its own, so vsupply carries the channel's current alone.
vsupply avdd 0 dc {vdd} pwl(0 {powered * vdd} 10u {vdd})
vdsupply dvdd 0 dc {dvdd} pwl(0 {powered * dvdd} 10u {dvdd})
vrefsupply refsupply 0 dc {vdd} pwl(0 {powered * vdd} 10u {vdd})
iref refsupply iref dc 5u
rref refsupply iref 10meg

* PHOTODIODE
* A junction of 4 pF at its 0.75 V reverse bias, so rising light clamps inp as the
* real diode would.
dpd inp vpd pdjunction
.model pdjunction d (is=1e-15 n=1 cjo=5.35p vj=0.7 m=0.4)
iambient vpd inp dc 0 pwl(0 {iambstart} {tpd+150u} {iambstart} {tpd+151u} {iambend})

* LOGIC PINS
* 32.768 kHz clock, rising at 15.26 us and every period after, with 2 ns edges and
* a breakpoint every 0.1 ns for 5 ns from each edge. The kit's standard cells have
* no diffusion capacitance, and with longer time steps their flip-flops race through.
vclk clk_drive 0 pwl(
+ 0.0n 0 15258.8n 0 15258.9n {0.05 * dvdd} 15259.0n {0.10 * dvdd} 15259.1n {0.15 * dvdd}
+ 15259.2n {0.20 * dvdd} 15259.3n {0.25 * dvdd} 15259.4n {0.30 * dvdd} 15259.5n {0.35 * dvdd}
+ 15259.6n {0.40 * dvdd} 15259.7n {0.45 * dvdd} 15259.8n {0.50 * dvdd} 15259.9n {0.55 * dvdd}
+ 15260.0n {0.60 * dvdd} 15260.1n {0.65 * dvdd} 15260.2n {0.70 * dvdd} 15260.3n {0.75 * dvdd}
+ 15260.4n {0.80 * dvdd} 15260.5n {0.85 * dvdd} 15260.6n {0.90 * dvdd} 15260.7n {0.95 * dvdd}
+ 15260.8n {dvdd} 15260.9n {dvdd} 15261.0n {dvdd} 15261.1n {dvdd} 15261.2n {dvdd} 15261.3n {dvdd}
+ 15261.4n {dvdd} 15261.5n {dvdd} 15261.6n {dvdd} 15261.7n {dvdd} 15261.8n {dvdd} 15261.9n {dvdd}
+ 15262.0n {dvdd} 15262.1n {dvdd} 15262.2n {dvdd} 15262.3n {dvdd} 15262.4n {dvdd} 15262.5n {dvdd}
+ 15262.6n {dvdd} 15262.7n {dvdd} 15262.8n {dvdd} 15262.9n {dvdd} 15263.0n {dvdd} 15263.1n {dvdd}
+ 15263.2n {dvdd} 15263.3n {dvdd} 15263.4n {dvdd} 15263.5n {dvdd} 15263.6n {dvdd} 15263.7n {dvdd}
+ 15263.8n {dvdd} 30507.6n {dvdd} 30507.7n {0.95 * dvdd} 30507.8n {0.90 * dvdd}
+ 30507.9n {0.85 * dvdd} 30508.0n {0.80 * dvdd} 30508.1n {0.75 * dvdd} 30508.2n {0.70 * dvdd}
+ 30508.3n {0.65 * dvdd} 30508.4n {0.60 * dvdd} 30508.5n {0.55 * dvdd} 30508.6n {0.50 * dvdd}
+ 30508.7n {0.45 * dvdd} 30508.8n {0.40 * dvdd} 30508.9n {0.35 * dvdd} 30509.0n {0.30 * dvdd}
+ 30509.1n {0.25 * dvdd} 30509.2n {0.20 * dvdd} 30509.3n {0.15 * dvdd} 30509.4n {0.10 * dvdd}
+ 30509.5n {0.05 * dvdd} 30509.6n 0 30509.7n 0 30509.8n 0 30509.9n 0 30510.0n 0 30510.1n 0
+ 30510.2n 0 30510.3n 0 30510.4n 0 30510.5n 0 30510.6n 0 30510.7n 0 30510.8n 0 30510.9n 0 30511.0n 0
+ 30511.1n 0 30511.2n 0 30511.3n 0 30511.4n 0 30511.5n 0 30511.6n 0 30511.7n 0 30511.8n 0 30511.9n 0
+ 30512.0n 0 30512.1n 0 30512.2n 0 30512.3n 0 30512.4n 0 30512.5n 0 30512.6n 0 30517.6n 0
+ ) r=0
vrst_n rst_n_drive 0 dc 0 pwl(0 0 {trelease} 0 {trelease+5n} {dvdd})
vpd pd_drive 0 dc 0 pwl(0 0 {tpd} 0 {tpd+5n} {pdhigh} {tpd+thold} {pdhigh} {tpd+thold+5n} 0)
rclk clk_drive clk 1k
rrst_n rst_n_drive rst_n 1k
rpd pd_drive pd 1k
cready ready 0 5f

* CODE PINS
vrt0 rt0_drive 0 dc 0
vrt1 rt1_drive 0 dc 0
vct0 ct0_drive 0 dc 0
vct1 ct1_drive 0 dc 0
rrt0 rt0_drive rt0 1k
rrt1 rt1_drive rt1 1k
rct0 ct0_drive ct0 1k
rct1 ct1_drive ct1 1k

* SAMPLING LOADS
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.include $ROOT/benches/trim.inc

* KLU solves the channel with the sequencer's standard cells in about 70% of the
* time that SPARSE 1.3 takes.
.option klu

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(pd) v(rst_n) v(dvdd) i(vsupply) i(vdsupply)
tran 0.2u $&wake_stop 0 1u
write wake.raw v(outp) v(outn) v(ready) v(pd) v(rst_n) v(dvdd) i(vsupply) i(vdsupply)
.endc
.end
