* iritia model characterisation: vpd filter, dummy input and input ties
.include @HEADER@
@PARTS@
xparts avdd 0 vpd inp inn bias_on channel_parts
vsupply avdd 0 dc {vdd}
vbias_on bias_on 0 dc 0
vvpd vpd 0 dc {vdd - 0.1} ac 0
vinp inp 0 dc {vdd - 0.15}
vinn inn 0 dc {vdd - 0.1} ac 0

.control
set num_threads=1
save i(vvpd) i(vinp) i(vinn)
op
write parts_op.raw i(vvpd) i(vinp)
alter @vvpd[acmag] = 1
ac dec 10 10k 10meg
write parts_vpd.raw i(vvpd)
alter @vvpd[acmag] = 0
alter @vinn[acmag] = 1
ac dec 10 10k 10meg
write parts_inn.raw i(vinn)
.endc
.end
