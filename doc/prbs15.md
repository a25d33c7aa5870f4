# PRBS15 eyes on the model

The channel model runs a 28 Mb/s PRBS15 pattern (x^15 + x^14 + 1, 32767 bits) of 86.4 nApp over 20 uA of ambient light, at the code that the trim picks for the 3 MHz LED pole at each corner. Its parameters come from the model bench's characterisation of the extracted core, the bias and the servo at that corner. Each corner runs with the channel's noise limited to the specification's band, 10 kHz to 10 MHz, and again with the whole band that the output carries, 1 kHz to 100 MHz. The table was made by `make prbs15` on 2026-12-23 at 03:41 UTC.

| corner | noise band | code (rt, ct) | opening | bit errors | Q | BER from Q | noise sigma | input noise | clean opening | amplitude for 1e-12 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10 kHz to 10 MHz | 2, 2 | -127.0% | 1226 | 1.79 | 3.7e-02 | 0.791 mV | 11.1 nA rms | 67.1% | 481.7 nApp |
| tt | 1 kHz to 100 MHz | 2, 2 | -376.5% | 6470 | 0.84 | 2.0e-01 | 1.670 mV | 212.0 nA rms | 67.1% | 1017.0 nApp |
| slow | 10 kHz to 10 MHz | 2, 1 | -103.2% | 836 | 1.96 | 2.5e-02 | 0.768 mV | 10.5 nA rms | 65.4% | 442.7 nApp |
| slow | 1 kHz to 100 MHz | 2, 1 | -377.7% | 6216 | 0.86 | 1.9e-01 | 1.753 mV | 181.3 nA rms | 65.4% | 1009.9 nApp |
| fast | 10 kHz to 10 MHz | 1, 3 | -142.4% | 1607 | 1.65 | 4.9e-02 | 0.663 mV | 11.7 nA rms | 58.7% | 578.5 nApp |
| fast | 1 kHz to 100 MHz | 1, 3 | -438.9% | 7339 | 0.75 | 2.3e-01 | 1.452 mV | 241.3 nA rms | 58.8% | 1264.1 nApp |

With the specification's noise band the model makes bit errors at tt, slow and fast. The channel's sensitivity, the input amplitude for a bit error ratio of 1e-12 with the photodiode's shot noise at 20 uA of ambient, is 443 to 578 nApp over the corners with the noise of the specification's band, and 1010 to 1264 nApp with the noise of the whole output band, against the 86.4 nApp of the specification. Without noise the eye is 59 to 67% open. Above 10 MHz the output noise of the boosted loop is larger than inside the specification's band, in the transistors as in the model, so the output sampled without a filter sees about three times the noise that the noise row counts.

## Method

- The pattern follows 600 bits of its own end, so the servo has settled, and the eye is taken over one whole period. The opening and the bit errors are those of the eye bench's measurement (`measure/eye.py`): the worst inner opening over the period at the best latency and phase, as a share of the distance between the mean levels. A negative opening means the eye is closed.
- The noise is the model's own input-referred noise from `.noise` at 20 uA of ambient light, referred to the photocurrent, plus the shot noise of that ambient current (2qI, 2.53 pA per root hertz), which the noise row leaves out because it belongs to the light. A seeded inverse FFT (seed 15) turns it into a Gaussian current with that density inside the band, which a PWL source of 5 ns steps injects beside the photocurrent. The input noise column is its rms value.
- Each corner also runs without noise. The noise sigma is the difference of the noisy and clean runs at the sampling instants.
- Q is the distance of the mean levels over the sum of their standard deviations in the noisy run, and the bit error ratio beside it is erfc(Q / sqrt 2) / 2.
- The amplitude for a bit error ratio of 1e-12 is the input amplitude at which the clean eye's worst-case half opening equals 7.03 noise sigmas. It takes the worst pattern of the period for every bit, so it is a little above the amplitude that a Gaussian count of errors would give.

The plots show the eye with the specification's noise band.

![PRBS15 eye of the model at tt](plots/prbs15_tt.png)

![PRBS15 eye of the model at slow](plots/prbs15_slow.png)

![PRBS15 eye of the model at fast](plots/prbs15_fast.png)
