* iritia servo bench: input offset of the servo alone
* The channel around the servo is stood in for by its transimpedance: two
* behavioural sources set outp and outn about the output common mode from the
* difference of the ambient and sink currents on the two inputs, whose voltages
* are held at the input common mode. The integrator then holds the outputs at its
* own offset. ibs is fed by the bias cell's 1 uA servo leg.
.param iamb = 0
.param rt = 40k
.param vin = 1.0

vsupply avdd 0 dc {vdd}
ibs ibs 0 dc 1u
xservo outp outn snkp snkn ibs avdd 0 0 avdd 0 iritia_servo
.include $ROOT/cells/iritia_servo.spice

* INPUTS
vsnkp snkp 0 dc {vin}
vsnkn snkn 0 dc {vin}

* TRANSIMPEDANCE
* The net current into inp raises outp, as in the channel, where the servo's loop
* is negative.
boutp outp 0 v = {0.56 * vdd} + 0.5 * {rt} * ({iamb} + i(vsnkp) - i(vsnkn))
boutn outn 0 v = {0.56 * vdd} - 0.5 * {rt} * ({iamb} + i(vsnkp) - i(vsnkn))

.control
set num_threads=1
save all
op
let offset = (v(outp) - v(outn)) * 1000
let offset_mv = abs(offset)
let sinkp_ua = -i(vsnkp) * 1e6
let sinkn_ua = -i(vsnkn) * 1e6
echo "offset_signed_mv = $&offset"
echo "offset_mv = $&offset_mv"
echo "sinkp_ua = $&sinkp_ua"
echo "sinkn_ua = $&sinkn_ua"
print v(xservo.out) v(xservo.gatep) v(xservo.gaten) v(outp) v(outn)
.endc
.end
