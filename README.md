# iritia

iritia is a fully differential optical receive channel for SKY130. A photodiode on `inp` sees the data of a phosphor-white LED through the LED's 3 MHz pole. A folded-cascode OTA with two T-network feedback paths turns the photocurrent into a differential voltage at 92 dBOhm and places a zero on the LED pole, so the equalized channel passes 28 Mb/s NRZ. A slow servo removes ambient photocurrent and output offset through two degenerated NMOS sinks on the inputs. The channel runs from one 1.7 to 1.9 V supply and one 5 uA reference, and draws about 0.5 mW.

```
  avdd
   |                    +--------- iritia_tnet ----------+
  photodiode (4 pF)     |  RF1 - J - RF2, CF             |
   |                    |  J: CT segments, RT string     |
  inp ------------------+---> in+   iritia_ota   out- ---+------> outn (200 fF)
  inn ------------------+---> in-                out+ ---+------> outp (200 fF)
   |                    |                                |
  dummy 4 pF MIM        +--------- iritia_tnet ----------+
   |
  avdd
  iritia_servo   senses outp and outn through 2.4 MOhm, drives the sinks on inp and inn
  iritia_cmfb    holds the output common mode at avdd/2 through the OTA's cmc input
  iritia_bias    mirrors iref to every block
```

## Results

Worst figure of each row at each corner, all from the schematic with estimated wire loads, from `make signoff` (`signoff run signoff/iritia.toml`) on 2026-12-21 at 19:50 UTC, which ended in SIGNOFF OPEN with every row met but model_bw. The whole run took 2 min 50 s of wall time on 8 cores. The table was made by `python3 tools/results_table.py` from that run's spec/values.csv. Corners: tt (1.8 V, 27 C), slow (ss, 1.7 V, -40 C, res and cap high), fast (ff, 1.9 V, 85 C, res and cap low). Rows with two ambient values show the worse, and offset shows the worst of its 30 mismatch samples. Rows from offset_nominal down are the project's own.

| row | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|
| zt_mid | >= 90 | 92.3 | 93.15 | 91.21 | dBohm |
| bw | >= 7 | 8.128 | 10.14 | 7.129 | MHz |
| peaking | <= 1.5 | 0 | 0.8517 | 0 | dB |
| noise | <= 15 | 9.943 | 10.57 | 11.2 | nA |
| noise_stretch (stretch) | <= 10 | 9.943 | 10.57 | 11.2 | nA |
| eye | >= 50 | 60.52 | 50.65 | 56 | % |
| function_tt | <= 0 | 0 | not held here | not held here |  |
| function | <= 0 | 0 | 0 | 0 |  |
| zt_flat | <= 1 | 0.0157 | 0.0191 | 0.0315 | dB |
| zt_flat50 (stretch) | <= 1 | 0.2199 | 5.301 | 5.947 | dB |
| offset | <= 0.6 | 0.2783 | not held here | not held here | mV |
| idd | <= 300 | 277.5 | not held here | not held here | uA |
| pm_diff | >= 45 | 48.48 | 46.78 | 51.68 | deg |
| pm_cm | >= 45 | 79.54 | 76.17 | 88.03 | deg |
| pm_servo | >= 60 | 80.62 | 80.46 | 80.45 | deg |
| startup | <= 1000 | 314.7 | 353.7 | 247.4 | us |
| model_bw | <= 10 | not measured | not measured | not measured | % |
| offset_nominal | <= 0.6 | 0.005318 | 0.07236 | 0.1187 | mV |
| idd_corners | <= 300 | 277.5 | 275 | 278.4 | uA |
| trim_zero | >= -6 and <= 6 | 2.657 | -2.325 | 0.312 | % |
| servo_corner_low | >= 1 | 1.721 | 1.611 | 1.832 | kHz |
| servo_corner_high | <= 8 | 3.834 | 3.273 | 4.581 | kHz |

The thinnest margins are the slow corner's eye (50.7%), the slow corner's differential phase margin (46.8 deg, at CT code 0) and the fast corner's bandwidth (7.13 MHz). The stretch rows are printed and gate nothing. Noise of 10 nA is met at typical only, and the 50 uA ambient spread is met at typical only. At 50 uA the P sink cannot follow, since its 27 kOhm of degeneration would drop 1.4 V at 51 uA, more than the 0.8 V at the input.

![Equalized response and CT code 0](doc/plots/ac_response.png)

![Eye at the typical corner](doc/plots/eye.png)

Both plots are from the same run at the typical corner with 20 uA of ambient light, drawn by `make plots`.

## Pins

| pin | direction | use |
|---|---|---|
| avdd, avss | supply | 1.7 to 1.9 V |
| inp | input | photodiode anode; the cathode returns to avdd |
| inn | input | dummy input with an on-chip 4 pF to avdd, no outside load |
| outp, outn | output | differential output, each into a 200 fF sampling capacitor |
| iref | input | reference current, 5 uA sunk from a source tied to avdd |
| rt1, rt0 | input | RT code, static CMOS levels; higher codes raise the boost |
| ct1, ct0 | input | CT code; code 0 removes CT and turns peaking off |

## Blocks

| cell | file | content |
|---|---|---|
| `iritia_rx` | cells/iritia_rx.spice | top level, dummy 4 pF MIM on `inn` |
| `iritia_ota` | cells/iritia_ota.spice | fully differential folded cascode, NMOS input pair |
| `iritia_cmfb` | cells/iritia_cmfb.spice | differential-difference pair, vcm from an avdd/2 divider |
| `iritia_tnet` | cells/iritia_tnet.spice | RF1, RF2, CF, two binary CT segments, RT base and two binary segments |
| `iritia_servo` | cells/iritia_servo.spice | active-RC integrator, P and N sinks |
| `iritia_bias` | cells/iritia_bias.spice | mirror tree from `iref` |

The ports are those of the plan. The servo's input resistors are 2.4 MOhm rather than about 1 MOhm, because they are also the integrator's input resistors, and a larger value keeps the integrating capacitors at 20 pF.

## Building and checking

Two commands do everything on a fresh machine:

- `make signoff` runs every bench at every corner and prints the specification table.
- `make test` runs the measurement code's tests (pytest), then `signoff run` on each configuration in `signoff/`.

`.ci/run` installs what these need (Python packages into `.pydeps` inside the clone) and calls `make test`.

The project needs `signoff`, the sign-off command of this design flow. It judges every row of the specification from the project's own benches. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed items, all of which are listed in `signoff/pending`.

Other targets:

| target | what it does |
|---|---|
| `make gmid` | gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice sweeps at the three corners (build/gmid/gmid.csv); `python3 tools/gmid.py --lookup nfet tt 0.5 20` reads one point |
| `make sim BENCH=eye CORNER=tt` | one bench at one corner |
| `make crossings` | the benches at the crossings of the specification's ranges, recorded in doc/crossings.md |
| `make prbs` | regenerates benches/prbs7.inc |
| `make plots` | doc/plots/ from the last sign-off run |

## Benches and measurement

Each bench is a plain ngspice deck in `benches/` around the fixture `benches/fixture.inc`: the supply, the 5 uA reference with 10 MOhm, the photodiode (4 pF and its photocurrents), the LED pole as a noiseless RC at `fled`, the code pins through 1 kOhm and 200 fF MIM loads. Every deck trims first through `benches/trim.inc`, which measures RT and CT of each code on a test copy of the T-network and sets the code whose zero is nearest the LED pole in log frequency.

| bench | figures |
|---|---|
| ac | zt_mid_dbohm, bw_mhz, peaking_db, ct0_peaking_db |
| noise | in_rms_na (output noise over 10 kHz to 10 MHz divided by the 100 kHz transimpedance), in_ngspice_na, five largest contributors |
| eye | v_open_pct, bit_errors over two PRBS7 periods after one period of settling |
| ambient | zt_spread_db (0 to 20 uA), zt_spread50_db (0 to 50 uA) |
| offset | vod_abs_mv after 50 us from the operating point |
| supply | idd_ua over the last 5 us of 20 us |
| loops | pm_diff_deg, pm_cm_deg, pm_servo_deg, each the worst of all 16 codes (Middlebrook's double injection) |
| startup | settle_us from a 10 us supply ramp at 20 uA ambient, against an operating point at full supply; step_us after a 0 to 20 uA ambient step |

Eye, bandwidth, peaking, noise, settling and loop margins are measured from the raw files by the Python package `measure/`, run as each bench's post step. It reads the raw files with a short numpy reader of its own rather than spicelib. spicelib 1.6.4 reads well-formed files correctly but trusts the header when header and data disagree: a transient whose header declares half its points reads as half the run, a missing variable line shifts the columns, and a short first plot of an appended file goes unnoticed. Our reader checks every data block against its header and stops the post with an error instead.

## Status

Every figure above comes from the schematic with estimated wire loads. The drawn core, the Verilog-A model and the planted faults are not built yet. `signoff/pending` lists them with every row not yet met.

The crossings of the specification's ranges (slow and hot, fast and cold at 1.7 V, fast and hot at 1.7 V with low and with high passives, fast with high passives, slow and cold with low passives, cold with low passives) were run once with `make crossings` and are recorded in doc/crossings.md. Loops, start-up, noise and the 0 to 20 uA transimpedance spread hold at all of them. The two-bit trim table does not reach their RC spread: at hot crossings with high passives the nearest zero is 8.6 to 9.7% below the LED pole and the eye closes to 22 to 27% (no bit errors), and at cold crossings with low passives it is 6.6 to 8.1% above and the bandwidth falls to 6.83 to 6.90 MHz. These stay open in `signoff/pending`.

Design failures met while building, with their causes and fixes, are in doc/failures.md. The faults found in the plan before design, and the test or run that covers each, are in doc/design_review.rst.

## Changes from the reference design

The T-network equalizer comes from a single-ended TIA in 0.35 um CMOS with a cascoded inverter core and triode MOS control of RT and CT (A Low-Noise Equalizing Transimpedance Amplifier for LED-Limited Visible Light Communication, section 2). For 1.8 V SKY130 devices we changed the following.

- The core is a fully differential folded cascode with NMOS inputs and a continuous-time CMFB, so supply and substrate noise reach the output as common mode.
- The second input carries a 4 pF dummy that matches the photodiode, so noise from neighbouring logic also arrives as common mode.
- RT and CT are binary segments of res_high_po and MIM switched by code pins instead of triode devices. The trim is then repeatable, and the switches sit at 0 V with the full supply on their gates.
- A servo removes up to 20 uA of ambient photocurrent and the output offset of either sign.
- The mid-band gain is RF1 + RF2 = 42 kOhm (92.5 dBOhm) with no main amplifier or CTLE after the TIA.
- The input pair runs at 2.2 mS instead of the plan's 1.0 to 1.5 mS. With the boost, the feedback impedance above the zero is 2.2 to 2.8 times RF, which pulls the closed-loop TIA poles down, and the plan's gm left the 28 Mb/s eye at 33% (`make sim BENCH=eye CORNER=tt` on the first cut). CF is 0.048 pF, and 128 kOhm across the outputs keeps the phase margin at CT code 0.
