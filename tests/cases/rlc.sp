* series RLC low-pass with a differential output
.include params.inc
vin in 0 dc 0 ac 1
r1 in a {res}
l1 a b {ind}
c1 b 0 {cap}
ep outp 0 b 0 {gain/2}
en outn 0 b 0 {-gain/2}
.control
set num_threads=1
save v(outp) v(outn)
ac dec 40 10k 1g
write response.raw
.endc
.end
