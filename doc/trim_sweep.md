# Trim sweep on the model

The sweep runs the channel model at the typical corner over LED poles from 1.6 to 4.4 MHz in steps of 0.2 MHz. At each pole it takes two codes: the one whose zero is nearest the pole, by the rule of `benches/trim.inc` applied to the characterised RT and CT of each code, and the one of all sixteen codes with the widest bandwidth while its peaking stays under 1.5 dB. The model's parameters come from the model bench's characterisation of the extracted core, the bias and the servo at the typical corner. The tables were made by `make trim-sweep` on 2026-12-22 at 01:21 UTC.

Bandwidth and peaking are those of the ac bench (LED drive to the differential output, no ambient light, against the 100 kHz value). The eye is that of the eye bench: 28 Mb/s PRBS7 of 86.4 nApp over 20 uA of ambient light, no noise, the worst inner opening over two periods after one of settling.

| LED pole | nearest-zero code | bandwidth | peaking | eye | widest code under 1.5 dB | bandwidth | peaking | eye |
|---|---|---|---|---|---|---|---|---|
| 1.6 MHz | rt 0 ct 3 | 3.00 MHz | 0.00 dB | 15.8% | rt 2 ct 3 | 3.02 MHz | 0.00 dB | 25.5% |
| 1.8 MHz | rt 0 ct 3 | 3.90 MHz | 0.00 dB | 27.5% | rt 3 ct 3 | 4.47 MHz | 0.00 dB | 42.3% |
| 2.0 MHz | rt 0 ct 3 | 4.84 MHz | 0.00 dB | 38.0% | rt 3 ct 3 | 6.15 MHz | 0.00 dB | 51.9% |
| 2.2 MHz | rt 0 ct 3 | 5.75 MHz | 0.00 dB | 47.3% | rt 3 ct 3 | 7.54 MHz | 0.00 dB | 60.5% |
| 2.4 MHz | rt 2 ct 3 | 7.70 MHz | 0.00 dB | 63.3% | rt 3 ct 3 | 8.62 MHz | 0.00 dB | 67.4% |
| 2.6 MHz | rt 3 ct 3 | 9.49 MHz | 0.00 dB | 68.4% | rt 3 ct 3 | 9.49 MHz | 0.00 dB | 68.4% |
| 2.8 MHz | rt 0 ct 2 | 8.01 MHz | 0.00 dB | 67.6% | rt 3 ct 3 | 10.23 MHz | 0.23 dB | 67.6% |
| 3.0 MHz | rt 2 ct 2 | 10.11 MHz | 0.00 dB | 75.5% | rt 3 ct 2 | 10.97 MHz | 0.00 dB | 77.4% |
| 3.2 MHz | rt 3 ct 2 | 11.60 MHz | 0.08 dB | 78.7% | rt 3 ct 2 | 11.60 MHz | 0.08 dB | 78.7% |
| 3.4 MHz | rt 0 ct 1 | 10.12 MHz | 0.00 dB | 79.5% | rt 3 ct 1 | 12.22 MHz | 0.00 dB | 85.6% |
| 3.6 MHz | rt 1 ct 1 | 11.58 MHz | 0.02 dB | 82.6% | rt 3 ct 1 | 12.78 MHz | 0.00 dB | 87.4% |
| 3.8 MHz | rt 2 ct 1 | 12.66 MHz | 0.16 dB | 85.5% | rt 3 ct 1 | 13.28 MHz | 0.15 dB | 88.7% |
| 4.0 MHz | rt 3 ct 1 | 13.72 MHz | 0.44 dB | 89.9% | rt 3 ct 1 | 13.72 MHz | 0.44 dB | 89.9% |
| 4.2 MHz | rt 3 ct 1 | 14.12 MHz | 0.72 dB | 90.4% | rt 3 ct 1 | 14.12 MHz | 0.72 dB | 90.4% |
| 4.4 MHz | rt 3 ct 1 | 14.50 MHz | 1.00 dB | 90.2% | rt 3 ct 1 | 14.50 MHz | 1.00 dB | 90.2% |

## Transistor check

The transistor channel, with the extracted core, at the two ends of the sweep and the same codes.

| LED pole | code | model bandwidth | transistor bandwidth | model peaking | transistor peaking | model eye | transistor eye |
|---|---|---|---|---|---|---|---|
| 1.6 MHz | rt 0 ct 3 (nearest) | 3.00 MHz | 3.03 MHz | 0.00 dB | 0.00 dB | 15.8% | 13.4% |
| 1.6 MHz | rt 2 ct 3 (widest) | 3.02 MHz | 3.09 MHz | 0.00 dB | 0.00 dB | 25.5% | 22.7% |
| 4.4 MHz | rt 3 ct 1 (nearest) | 14.50 MHz | 14.19 MHz | 1.00 dB | 1.36 dB | 90.2% | 85.7% |

![Bandwidth and eye over the LED pole](plots/trim_sweep.png)
