* iritia model characterisation: three-port admittances and input noise of the core
.include @HEADER@
.include @NETLIST@

vsupply avdd 0 dc {vdd}
vbias_on bias_on 0 dc {vdd}
iref avdd iref dc 5u
rref avdd iref 10meg
vmbias avdd avdd_bias dc 0
xbias iref vbn vbp vcn vcp ibs bias_on avdd_bias 0 iritia_bias
* stands in for the servo's 1 uA diode on ibs
rbs avdd ibs 100k

vmcore avdd avdd_core dc 0
xcore inp inn gp gn outp outn cmc cmo rt0 rt1 ct0 ct1 vbn vbp vcn vcp avdd_core avdd_core 0 iritia_core
vrt0 rt0 0 dc 0
vrt1 rt1 0 dc 0
vct0 ct0 0 dc 0
vct1 ct1 0 dc 0

* DC LOOPS
* 1 GH closes every loop for the operating point and opens it above 1 Hz.
lgp inp gp 1e9
lgn inn gn 1e9
lcm cmo cmc 1e9

* PORT DRIVES
* Each terminal is held through 1 F by a controlled source, which sets its AC
* voltage and none of its DC. The drives are vi, vg and vo differential, vc
* common mode on the outputs; vm* sense the currents.
vi drive_i 0 dc 0 ac 0
vg drive_g 0 dc 0 ac 0
vo drive_o 0 dc 0 ac 0
vc drive_c 0 dc 0 ac 0
cinp inp minp 1
vminp minp einp dc 0
einp einp 0 drive_i 0 0.5
cinn inn minn 1
vminn minn einn dc 0
einn einn 0 drive_i 0 -0.5
cgp gp mgp 1
vmgp mgp egp dc 0
egp egp 0 drive_g 0 0.5
cgn gn mgn 1
vmgn mgn egn dc 0
egn egn 0 drive_g 0 -0.5
coutp outp moutp 1
vmoutp moutp eoutp dc 0
eoutp eoutp coutp_cm drive_o 0 0.5
ecoutp coutp_cm 0 drive_c 0 1
coutn outn moutn 1
vmoutn moutn eoutn dc 0
eoutn eoutn coutn_cm drive_o 0 -0.5
ecoutn coutn_cm 0 drive_c 0 1
ccmc cmc mcmc 1
vmcmc mcmc 0 dc 0

* differential short-circuit output current, for the noise analysis
hsensep senseh 0 vmoutp -0.5
hsensen sense senseh vmoutn 0.5

.control
set num_threads=1
save all
op
write core_op.raw v(inp) v(inn) v(outp) v(outn) i(vmcore) i(vmbias) i(vsupply)

save i(vminp) i(vminn) i(vmgp) i(vmgn) i(vmoutp) i(vmoutn)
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

* input noise against the gate drive
alter @vg[acmag] = 1
noise v(sense) vg dec 20 10k 10meg 1
setplot previous
write core_noise.raw onoise_spectrum inoise_spectrum
.endc
.end
