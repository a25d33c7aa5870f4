* the channel model with RF1 21 kOhm and RF2 19 kOhm, photocurrent into inp
.model rxmodel iritia_rx rf1=21k rf2=19k gm=2.3m fp2=300meg rin=2.4meg cint=20p kfast=3
vsupply avdd 0 dc 1.8
vbias_on bias_on 0 dc @BIAS_ON@
vhold hold 0 dc @HOLD@
vfast fast 0 dc @FAST@
vrt0 rt0 0 dc 0
vrt1 rt1 0 dc 1.8
vct0 ct0 0 dc 1.8
vct1 ct1 0 dc 0
iambient vpd inp dc 20u
ipd vpd inp dc 0 ac 1
cpd vpd inp 4p
n1 avdd 0 vpd inp inn outp outn rt0 rt1 ct0 ct1 bias_on hold fast rxmodel
cloadp outp 0 200f
cloadn outn 0 200f
.control
pre_osdi @OSDI@
set num_threads=1
save all
op
write op.raw v(inp) v(vpd) v(outp) v(outn) i(vsupply)
ac dec 20 10 100meg
write ac.raw v(outp) v(outn)
.endc
.end
