* PRBS7 through two buffered real poles
.include prbs7.inc
r1 data a 20k
c1 a 0 1p
ebuf b 0 a 0 1
r2 b c 6k
c2 c 0 1p
ep outp 0 c 0 0.1
en outn 0 c 0 -0.1
.control
set num_threads=1
save v(outp) v(outn)
tran 0.1n 13.8u 0 0.1n
write eye.raw
.endc
.end
