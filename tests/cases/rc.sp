* rc transimpedance for the raw reader
i1 outn outp dc 0 ac 1
rp outp 0 5k
cp outp 0 31.830989p
rn outn 0 5k
cn outn 0 31.830989p
vstep drive 0 dc 0 pulse(0 1 1u 1n 1n 10u 20u)
rt drive slow 1k
ct slow 0 1n
vbias bias 0 dc 0.7
rbias bias 0 1k
.control
set num_threads=1
save v(outp) v(outn) v(slow) v(bias)
op
write op.raw
write op_pair.raw v(bias) v(slow)
ac dec 20 10k 1g
write ac.raw v(outp) v(outn) v(slow)
tran 10n 8u
write tran.raw
set appendwrite
setplot ac1
write multi.raw
setplot tran1
write multi.raw
unset appendwrite
set filetype=ascii
setplot ac1
write ac_ascii.raw v(outp) v(outn) v(slow)
.endc
.end
