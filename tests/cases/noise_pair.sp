* resistor pair with equal time constants, differential noise
.include params.inc
i1 outn outp dc 0 ac 1
rp outp 0 {rp}
cp outp 0 {tau/rp}
rn outn 0 {rn}
cn outn 0 {tau/rn}
.control
set num_threads=1
save v(outp) v(outn)
ac dec 20 10k 100meg
let ambient_a = 0 * v(outp) + 1e-6
write noise_zt.raw
save all
noise v(outp,outn) i1 dec 20 1k 100meg 1
setplot noise1
write noise_spectrum.raw all
setplot noise2
write noise_total.raw all
.endc
.end
