* core of known parts in the layout of the model's core runs: gm 2 mS a side with a
* pole at 300 MHz, 0.6 pF gates behind 20 Ohm, 0.12 pF and 500 kOhm on each output,
* 100 kOhm across the outputs, and a 21 + 19 kOhm T-network from each output back
* to the opposite input
.subckt tee in out
r1 in j 21k
r2 j out 19k
csh j 0 0.15p
.ends tee
.subckt core inp inn gp gn outp outn
rgp gp gpi 20
rgn gn gni 20
cgp gpi 0 0.6p
cgn gni 0 0.6p
gpole 0 x gpi gni 1
rpole x 0 1
cpole x 0 {1 / (6.283185307 * 300e6)}
gop 0 outp x 0 1m
gon outn 0 x 0 1m
coutp outp 0 0.12p
coutn outn 0 0.12p
rgoutp outp 0 500k
rgoutn outn 0 500k
rout outp outn 100k
xtp inp outn tee
xtn inn outp tee
.ends core
xcore inp inn gp gn outp outn core

vi drive_i 0 dc 0 ac 0
vg drive_g 0 dc 0 ac 0
vo drive_o 0 dc 0 ac 0
vc drive_c 0 dc 0 ac 0
vminp inp einp dc 0
einp einp 0 drive_i 0 0.5
vminn inn einn dc 0
einn einn 0 drive_i 0 -0.5
vmgp gp egp dc 0
egp egp 0 drive_g 0 0.5
vmgn gn egn dc 0
egn egn 0 drive_g 0 -0.5
vmoutp outp eoutp dc 0
eoutp eoutp coutp_cm drive_o 0 0.5
ecoutp coutp_cm 0 drive_c 0 1
vmoutn outn eoutn dc 0
eoutn eoutn coutn_cm drive_o 0 -0.5
ecoutn coutn_cm 0 drive_c 0 1
hsensep senseh 0 vmoutp -0.5
hsensen sense senseh vmoutn 0.5

* the T-network alone, for the subtraction
xtnet tin tout tee
vtin tin 0 dc 0 ac 0
vtout tout 0 dc 0 ac 0

.control
set num_threads=1
save all
alter @vi[acmag] = 1
ac dec 20 10k 1g
write core_i.raw i(vminp) i(vminn) i(vmgp) i(vmgn) i(vmoutp) i(vmoutn)
alter @vi[acmag] = 0
alter @vg[acmag] = 1
ac dec 20 10k 1g
write core_g.raw i(vminp) i(vminn) i(vmgp) i(vmgn) i(vmoutp) i(vmoutn)
alter @vg[acmag] = 0
alter @vo[acmag] = 1
ac dec 20 10k 1g
write core_o.raw i(vminp) i(vminn) i(vmgp) i(vmgn) i(vmoutp) i(vmoutn)
alter @vo[acmag] = 0
alter @vc[acmag] = 1
ac dec 20 10k 1g
write core_c.raw i(vminp) i(vminn) i(vmgp) i(vmgn) i(vmoutp) i(vmoutn)
alter @vc[acmag] = 0
alter @vtin[acmag] = 1
ac dec 20 10k 1g
write tnet_r0_c0_in.raw i(vtin) i(vtout) v(xtnet.j)
alter @vtin[acmag] = 0
alter @vtout[acmag] = 1
ac dec 20 10k 1g
write tnet_r0_c0_out.raw i(vtin) i(vtout)
alter @vtout[acmag] = 0
alter @vg[acmag] = 1
noise v(sense) vg dec 20 10k 10meg 1
setplot previous
write core_noise.raw onoise_spectrum inoise_spectrum
.endc
.end
