* iritia model characterisation: servo integrator, gate filter and sinks
.include @HEADER@
.include @NETLIST@

vsupply avdd 0 dc {vdd}
vbias_on bias_on 0 dc {vdd}
vhold hold 0 dc 0
vfast fast 0 dc 0
iref avdd iref dc 5u
rref avdd iref 10meg
xbias iref vbn vbp vcn vcp ibs bias_on avdd 0 iritia_bias
vmservo avdd avdd_servo dc 0
xservo outp outn snkp snkn ibs bias_on hold fast avdd_servo 0 iritia_servo

* outputs and inputs at the core's operating point
voutp outp 0 dc @VOUT@ ac 0
voutn outn 0 dc @VOUT@ ac 0
vsnkp snkp 0 dc @VIN@ ac 0
vsnkn snkn 0 dc @VIN@ ac 0

* 1 GH across the integrating capacitor gives the integrator a DC operating point
* and leaves it an integrator above 1 Hz
lint xservo.sumn xservo.out 1e9

* the P sink's gate, forced for the sweep and released for the AC runs
vgate gate_force 0 dc 0.6
rgate gate_force xservo.gatep 1e-3

.control
set num_threads=1
save all
op
write servo_op.raw v(xservo.gaten) i(vsnkn) i(vsnkp) i(vmservo)

* sink law
save i(vsnkp)
dc vgate 0.2 1.4 0.01
write servo_sink.raw i(vsnkp)

* integrator, gate filter and loads
alter rgate resistance = 1e12
save i(voutn) i(vsnkp) v(xservo.out) v(xservo.gatep) v(xservo.sump)
alter @voutp[acmag] = 1
ac dec 20 100 100meg
write servo_outp.raw v(xservo.sump)
alter @voutp[acmag] = 0
alter @voutn[acmag] = 1
ac dec 20 100 100meg
write servo_outn.raw i(voutn) v(xservo.out) v(xservo.gatep)
alter @voutn[acmag] = 0
alter @vsnkp[acmag] = 1
ac dec 20 100 100meg
write servo_snkp.raw i(vsnkp)
alter @vsnkp[acmag] = 0

* fast acquire
alter @vfast[dc] = @VDD@
alter @voutn[acmag] = 1
ac dec 20 100 100meg
write servo_fast.raw i(voutn) v(xservo.out)
.endc
.end
