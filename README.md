# iritia

iritia is a fully differential optical receive channel for SKY130. A photodiode on `inp` sees the data of a phosphor-white LED through the LED's 3 MHz pole. A folded-cascode OTA with two T-network feedback paths turns the photocurrent into a differential voltage at 92 dBOhm and places a zero on the LED pole, so the equalized channel passes 28 Mb/s NRZ. A slow servo removes ambient photocurrent and output offset through two alike degenerated NMOS sinks on the inputs. The channel runs from one 1.7 to 1.9 V supply and one 5 uA reference, and draws about 0.53 mW. A power-down pin stops it, and a small sequencer on the node's 32.768 kHz clock brings it back and raises `ready` once the output has settled. The datasheet is doc/datasheet.md.

```
  avdd -- 5 kOhm -- vpd (40 pF)        +------------- iritia_core (drawn) --------------+
                     |                 |   tnet P: RF1 - J - RF2, leads, CT and RT at J   |
              photodiode (4 pF)        |                                                  |
                     |                 |   gp -> in+   iritia_ota   out- --------------+--+--> outn (200 fF)
  inp ---------------+--- inp, gp -----+   gn -> in-                out+ --------------+--+--> outp (200 fF)
  inn ---------------+--- inn, gn -----+   iritia_cmfb: outp, outn against vcm -> cmo  |  |
                     |                 |   tnet N                                       |  |
              dummy 4 pF MIM           +------------------------------------------------+
                     |
                    vpd                iritia_servo  senses outp and outn through 2.4 MOhm, sinks on inp and inn
                                       iritia_bias   mirrors iref to every block
                                       iritia_seq    pd, clk, rst_n in; bias_on, hold, fast to the channel; ready out
```

`iritia_channel` holds the core, the servo, the bias, the dummy, the input ties and the vpd filter, and carries the core's loop-break pins (inp and gp, inn and gn, cmo and cmc) and the servo's sink outputs out as separate pins. `iritia_rx` joins each pair and adds the sequencer.

## Results

Worst figure of each row at each corner, with the drawn core, bias cell and servo extracted and the sequencer as its gate-level netlist, from `signoff run signoff/iritia.toml` in the CI run on a clean clone of 2026-12-23 at 17:38 UTC (commit 468ef4d), which ended in SIGNOFF OPEN: every row of the specification and every project row is met, and the open items are the margin aims in `signoff/pending`. The table was made by `python3 tools/results_table.py signoff/iritia.toml build/signoff/iritia/spec/values.csv`. Corners: tt (1.8 V, 27 C), slow (ss, 1.7 V, -40 C, res and cap high), fast (ff, 1.9 V, 85 C, res and cap low). Rows with two ambient values show the worse, and offset shows the worst of its 30 mismatch samples.

| row | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|
| zt_mid | >= 90 | 92.28 | 93.14 | 91.15 | dBohm |
| bw | >= 7 | 9.753 | 9.469 | 8.356 | MHz |
| peaking | <= 1.5 | 0.07362 | 0.3116 | 0 | dB |
| noise | <= 15 | 12.42 | 10.02 | 13.64 | nA |
| noise_stretch (stretch) | <= 10 | 12.42 | 10.02 | 13.64 | nA |
| eye | >= 50 | 71.45 | 72.98 | 66.84 | % |
| function_tt | <= 0 | 0 | not held here | not held here |  |
| function | <= 0 | 0 | 0 | 0 |  |
| zt_flat | <= 1 | 0.0342 | 0.0384 | 0.0511 | dB |
| zt_flat50 (stretch) | <= 1 | 0.0768 | 0.1598 | 0.0762 | dB |
| offset | <= 0.6 | 0.3276 | 0.3139 | 0.413 | mV |
| idd | <= 300 | 294.1 | not held here | not held here | uA |
| pm_diff | >= 45 | 47.94 | 47.1 | 48.89 | deg |
| pm_cm | >= 45 | 79.87 | 76.51 | 85.82 | deg |
| pm_servo | >= 60 | 76.45 | 76.07 | 76.29 | deg |
| startup | <= 1000 | 240.8 | 282.4 | 196.7 | us |
| model_bw | <= 10 | 1.076 | 2.682 | 0.7533 | % |
| logic_bench | <= 0 | 0 | not held here | not held here |  |
| logic_reset | <= 0 | 0 | not held here | not held here |  |
| flow_violations | <= 0 | 0 | not held here | not held here |  |
| flow_slack_slow | >= 0 | 0.6634 | not held here | not held here | ns |
| flow_slack_fast | >= 0 | 0.1652 | not held here | not held here | ns |
| model_bw_own | >= 7 | 9.858 | 9.279 | 8.448 | MHz |
| model_bw_1p6 | <= 10 | 0.814 | 0.3666 | 1.987 | % |
| model_bw_4p4 | <= 10 | 0.5101 | 1.719 | 3.714 | % |
| model_noise | <= 15 | 8.489 | 7.815 | 10.77 | % |
| model_servo | <= 25 | 2.753 | 2.688 | 1.464 | % |
| offset_nominal | <= 0.6 | 0.02587 | 0.05537 | 0.002046 | mV |
| pm_diff_aim | >= 50 | 47.94 | 47.1 | 48.89 | deg |
| eye_aim | >= 55 | 71.45 | 72.98 | 66.84 | % |
| bw_aim | >= 7.7 | 9.753 | 9.469 | 8.356 | MHz |
| noise_aim | <= 13.5 | 12.42 | 10.02 | 13.64 | nA |
| peaking_aim | <= 1.2 | 0.07362 | 0.3116 | 0 | dB |
| idd_corners | <= 300 | 294.1 | 291.8 | 296 | uA |
| idd_aim | <= 285 | 294.1 | not held here | not held here | uA |
| trim_zero | >= -6 and <= 6 | 0.1219 | 0.5367 | -1.136 | % |
| servo_corner_low | >= 1 | 1.612 | 1.543 | 1.676 | kHz |
| servo_corner_high | <= 8 | 4.967 | 4.269 | 5.89 | kHz |
| psrr | <= 2.5 | 1.108 | 2.049 | 1.272 | nA/mV |
| eye_ambient50 | >= 50 | 71.27 | 72.97 | 66.85 | % |
| wake | <= 600 | 538.5 | 538.5 | 538.5 | us |
| wake_ready | <= 0 | 0 | 0 | 0 |  |
| idd_pd | <= 0.5 | 0.03494 | 0.02108 | 0.2249 | uA |

The thinnest margins in that run are the differential phase margin at ss, -40 C, 1.7 V with low passives (46.11 degrees, CT code 1, doc/crossings.md) and at slow (47.10 degrees), the bandwidth at ff, -40 C, 1.7 V with low passives (7.23 MHz), the noise at tt, 85 C, 1.9 V (14.42 nA against 15) and the supply current at fast (296.0 uA against 300).

The design aims for margin (50 degrees, an eye of 55%, 7.7 MHz, 1.2 dB and 13.5 nA at every corner and crossing, and 285 uA at tt) are rows of both configurations. Peaking and the eye are met everywhere; the phase margin, bandwidth, noise and supply aims are not, and stand in `signoff/pending` with their best figures. The attempts are in doc/failures.md; the noise budget (doc/noise_budget.md) and the output node's capacitance budget (doc/margin.md) say where the noise and the phase margin go.

![Equalized response and CT code 0](doc/plots/ac_response.png)

![Eye at the typical corner](doc/plots/eye.png)

Both plots are from the run above, at the typical corner with 20 uA of ambient light, drawn by `python3 tools/plots.py`.

## Layout

Each drawn block is placed and wired by a gdstk script from kit devices made by Magic's generators, and the bias cell and the servo are drawn from their schematics' sizes (doc/layout.md). `make layout` writes the GDS of all three under build/gds, and of the T-network alone, whose extraction the trim's test copies use; no GDS or extraction output is committed. The areas are signoff's figures in the CI run of 2026-12-23 at 17:38 UTC.

| block | size | area | its own configuration |
|---|---|---|---|
| core (OTA with its vbp filter, CMFB, both T-networks) | 233.0 x 160.4 um | 37,368 um2 | `signoff/core.toml`: DRC, LVS, open-loop gain at 1 kHz |
| bias cell (with its vbn filter) | 159.3 x 78.2 um | 12,449 um2 | `signoff/bias.toml`: DRC, LVS, mirror error |
| servo | 653.3 x 317.8 um | 207,580 um2 | `signoff/servo.toml`: DRC, LVS, input offset over 30 samples |

![Core layout](doc/plots/core_layout.png)

![Bias layout](doc/plots/bias_layout.png)

![Servo layout](doc/plots/servo_layout.png)

## Building and checking

Two commands do everything on a fresh machine:

- `make signoff` runs every bench at every corner and prints the specification table.
- `make test` compiles the Verilog-A model, runs the Python tests (pytest), draws the core, the bias cell, the servo and the T-network alone, then runs `signoff run` on each configuration in `signoff/`: `iritia.toml` (every row of the specification and the project's rows, with the extracted core, bias cell and servo, the model, the sequencer's benches and its flow), `crossings.toml` (the crossings and mid-step cases), `core.toml`, `bias.toml` and `servo.toml` (each drawn block alone, kind analog).

`.ci/run` installs what these need (Python packages into `.pydeps` inside the clone; ngspice, Magic, netgen and KLayout from Debian where missing) and calls `make test`. The CI run on a clean clone of 2026-12-23 at 17:38 UTC (commit 468ef4d) took 37 min of wall time on 8 cores and ended in SIGNOFF PASS for core, bias and servo and SIGNOFF OPEN for iritia and crossings, whose open items are those of the pending list. The CI time is over its 30 minute aim and stands in `signoff/pending`. The sequencer's gate-level netlist runs where its state moves (wake), in startup, where it is held in reset through the supply ramp, in psrr and in the ac bench at every corner of both configurations; the other benches tie its outputs to the reset levels, with the reason beside each bench in `signoff/`. `python3 tools/ci_times.py build/signoff/NAME` prints where a run's time went.

The project needs `signoff`, the sign-off command of this design flow. It judges every row of the specification from the project's own benches. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed items, all of which are listed in `signoff/pending`.

Other targets:

| target | what it does |
|---|---|
| `make gmid` | gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice sweeps at the three corners (build/gmid/gmid.csv); `python3 tools/gmid.py --lookup nfet tt 0.5 20` reads one point |
| `make sim BENCH=eye CORNER=tt` | one bench at one corner |
| `make layout` | build/gds/iritia_core.gds, build/gds/iritia_bias.gds, build/gds/iritia_servo.gds and build/gds/iritia_tnet.gds |
| `make crossings` | one run of `signoff/crossings.toml`, recorded in doc/crossings.md |
| `make headroom` | the saturation margins of doc/headroom.md |
| `make prbs` | regenerates benches/prbs7.inc |
| `make plots` | doc/plots/ from the last sign-off run, and a picture of each drawn block |
| `make model` | build/model/iritia_rx.osdi from model/iritia_rx.va with OpenVAF |
| `make prbs15` | PRBS15 eyes on the model at every corner, recorded in doc/prbs15.md |
| `make trim-sweep` | the trim over LED poles of 1.6 to 4.4 MHz on the model, with a transistor check, recorded in doc/trim_sweep.md |
| `make seq-netlist` | the sequencer through the OpenROAD flow, then cells/iritia_seq.spice from its final netlist and a check of that netlist on transistors |
| `make datasheet` | the electrical characteristics of doc/datasheet.md from the last runs of `iritia.toml` and `crossings.toml` |

## Documents

| document | content |
|---|---|
| doc/datasheet.md | pins, operating conditions, electrical characteristics, application notes, changes from the reference design |
| doc/design.md | blocks, T-network and trim, power-down and wake-up, sequencer and flow, model, headroom, departures from the specification's architecture |
| doc/layout.md | how each block is drawn, and why |
| doc/verification.md | benches, measurement, crossings and planted faults |
| doc/crossings.md, doc/headroom.md | the crossing configuration's table and the saturation margins |
| doc/noise_budget.md, doc/margin.md | the noise budget by device and block, and the output node's capacitance budget and pole |
| doc/prbs15.md, doc/trim_sweep.md | records of the model too long for CI |
| doc/failures.md | design failures with their causes and fixes |
| doc/design_review.rst | the faults found in the plan and in the first cut, and the test or run that covers each |

## Status

Every part of the specification is built. In the CI run of 2026-12-23 at 17:38 UTC every row of the specification and every project row is met with the core, bias cell and servo extracted, every planted fault is caught, and the core, bias and servo configurations pass. Every current source, cascode and amplifying device keeps 100 mV or more above saturation at every corner, crossing and mid-step case (doc/headroom.md). `signoff/pending` holds the margin aims not reached (phase margin, bandwidth at the cold crossings, noise and the supply at tt) and the CI time. The stretch row zt_flat50 is met; noise_stretch is missed at every corner and gates nothing.
