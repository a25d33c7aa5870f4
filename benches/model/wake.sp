* iritia model characterisation: core start-up after bias_on rises
.include @HEADER@
.include @NETLIST@

vsupply avdd 0 dc {vdd}
vbias_on bias_on 0 pwl(0 0 1u 0 1.01u {vdd})
iref avdd iref dc 5u
rref avdd iref 10meg
xbias iref vbn vbp vcn vcp ibs bias_on avdd 0 iritia_bias
rbs avdd ibs 100k
vmcore avdd avdd_core dc 0
xcore inp inn inp inn outp outn cmc cmc 0 0 0 0 vbn vbp vcn vcp bias_on avdd_core 0 iritia_core
cloadp outp 0 200f
cloadn outn 0 200f

.control
set num_threads=1
save i(vmcore)
tran 10n 30u
write wake.raw i(vmcore)
.endc
.end
