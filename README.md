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

Worst figure of each row at each corner, with the drawn core, bias cell and servo extracted and the sequencer as its gate-level netlist, from `signoff run signoff/iritia.toml` in the CI run of 2026-12-22 at 20:49 UTC (commit 2caab7d), which ended in SIGNOFF OPEN: every row of the specification and every project row is met, and the open items are the margin aims in `signoff/pending`. The table was made by `python3 tools/results_table.py signoff/iritia.toml build/signoff/iritia/spec/values.csv`. Corners: tt (1.8 V, 27 C), slow (ss, 1.7 V, -40 C, res and cap high), fast (ff, 1.9 V, 85 C, res and cap low). Rows with two ambient values show the worse, and offset shows the worst of its 30 mismatch samples.

| row | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|
| zt_mid | >= 90 | 92.32 | 93.19 | 91.19 | dBohm |
| bw | >= 7 | 10.24 | 9.417 | 8.363 | MHz |
| peaking | <= 1.5 | 0.0525 | 0.2746 | 0 | dB |
| noise | <= 15 | 13.2 | 10.33 | 14.13 | nA |
| noise_stretch (stretch) | <= 10 | 13.2 | 10.33 | 14.13 | nA |
| eye | >= 50 | 70.75 | 73.09 | 66.64 | % |
| function_tt | <= 0 | 0 | not held here | not held here |  |
| function | <= 0 | 0 | 0 | 0 |  |
| zt_flat | <= 1 | 0.0048 | 0.009 | 0.023 | dB |
| zt_flat50 (stretch) | <= 1 | 0.0234 | 0.0412 | 0.0369 | dB |
| offset | <= 0.6 | 0.2823 | 0.2875 | 0.3818 | mV |
| idd | <= 300 | 294.1 | not held here | not held here | uA |
| pm_diff | >= 45 | 47.65 | 46.72 | 48.55 | deg |
| pm_cm | >= 45 | 87.78 | 83.18 | 96.6 | deg |
| pm_servo | >= 60 | 75.16 | 75.13 | 74.94 | deg |
| startup | <= 1000 | 379.5 | 506.6 | 163.4 | us |
| model_bw | <= 10 | 2.489 | 1.094 | 0.644 | % |
| logic_bench | <= 0 | 0 | not held here | not held here |  |
| logic_reset | <= 0 | 0 | not held here | not held here |  |
| flow_violations | <= 0 | 0 | not held here | not held here |  |
| flow_slack_slow | >= 0 | 0.6634 | not held here | not held here | ns |
| flow_slack_fast | >= 0 | 0.1652 | not held here | not held here | ns |
| model_bw_own | >= 7 | 10.5 | 9.327 | 8.413 | MHz |
| model_bw_1p6 | <= 10 | 0.3855 | 0.357 | 1.068 | % |
| model_bw_4p4 | <= 10 | 0.656 | 2.261 | 3.878 | % |
| model_noise | <= 15 | 8.679 | 8.555 | 9.023 | % |
| model_servo | <= 25 | 3.5 | 4.024 | 2.006 | % |
| offset_nominal | <= 0.6 | 0.04104 | 0.001809 | 0.08065 | mV |
| pm_diff_aim | >= 50 | 47.65 | 46.72 | 48.55 | deg |
| eye_aim | >= 55 | 70.75 | 73.09 | 66.64 | % |
| bw_aim | >= 7.5 | 10.24 | 9.417 | 8.363 | MHz |
| peaking_aim | <= 1.2 | 0.0525 | 0.2746 | 0 | dB |
| idd_corners | <= 300 | 294.1 | 291.5 | 296.3 | uA |
| trim_zero | >= -6 and <= 6 | 1.039 | 0.4288 | -0.3916 | % |
| servo_corner_low | >= 1 | 1.693 | 1.635 | 1.746 | kHz |
| servo_corner_high | <= 8 | 5.69 | 4.912 | 6.719 | kHz |
| psrr | <= 2.5 | 1.175 | 1.919 | 1.939 | nA/mV |
| eye_ambient50 | >= 50 | 70.66 | 73.1 | 66.65 | % |
| wake | <= 600 | 538.5 | 538.6 | 538.5 | us |
| wake_ready | <= 0 | 0 | 0 | 0 |  |
| idd_pd | <= 0.5 | 0.03894 | 0.02431 | 0.2267 | uA |

The thinnest margins in that run are the differential phase margin at slow (46.72 degrees, CT code 1), the bandwidth at the cold crossing with low passives (7.05 MHz, doc/crossings.md), the noise at fast (14.13 nA) and the eye at ff, 85 C, 1.7 V with high passives (54.61%). The phase margin and that eye were 45.06 degrees and 50.05% before CT code 1 took a lower boost (doc/failures.md).

The design aims for margin (50 degrees, an eye of 55%, 7.5 MHz and 1.2 dB at every corner and crossing) are rows of both configurations. Peaking is met everywhere, the eye everywhere but at ff, 85 C, 1.7 V with high passives; the phase margin and the bandwidth aims are not, and stand in `signoff/pending` with their best figures. The attempts are in doc/failures.md.

![Equalized response and CT code 0](doc/plots/ac_response.png)

![Eye at the typical corner](doc/plots/eye.png)

Both plots are from the run above, at the typical corner with 20 uA of ambient light, drawn by `python3 tools/plots.py`.

## Crossings and mid-step cases

`signoff/crossings.toml` runs the ac, eye and loops benches in CI at the seven crossings of the specification's ranges and at six mid-step cases: the sign-off corners at the temperatures where the trim puts the zero 1.8 to 2.6% from the LED pole on either side of a code change (tt at 5 and 7.5 C, slow at 35 and 37.5 C, fast at 25 and 27.5 C). Its rows are trim_zero, bw, peaking, eye, function and pm_diff with the specification's limits, and the four margin aims. doc/crossings.md holds its run in the CI run of 2026-12-22 at 20:49 UTC on the extracted core, bias cell and servo. Every row of the specification is met there; the thinnest are the bandwidth at the cold crossings with low passives (7.05 to 7.14 MHz), the phase margin at ss, -40 C, 1.7 V with low passives (46.13 degrees) and the eye at ff, 85 C, 1.7 V with high passives (54.61%).

## Headroom

`make headroom` takes an operating point at every corner, crossing and mid-step case on the schematic and prints the margin of every current source, cascode and amplifying device above its saturation voltage (doc/headroom.md, made on 2026-12-22 at 18:58 UTC with the power-down switches, the sequencer and the present servo). Every device keeps 100 mV or more except at two crossings, which stand in `signoff/pending`:

- ff, 85 C, 1.7 V with high passives: the servo's cascode 35 mV and the OTA's cascodes 49 and 50 mV, because the 210 kOhm that sets the folding sources' drop is high there.
- ss, -40 C, 1.7 V with low passives: the OTA's folding sources 87 mV, because the same resistor is low there.

A larger drop for the folding sources trades the one against the other; the OTA tail, the reason for the review's finding, keeps 108 mV at the slow corner.

## Layout

The core is drawn by `layout/iritia_core.py` with gdstk, from kit devices made by Magic's generators (`layout/kit.py`), and placed and wired by the scripts of each block (`layout/ota.py`, `layout/cmfb.py`, `layout/tnet.py`). The input pair is common-centroid (ABBA fingers with dummies), the CMFB's sense pairs share one row mirrored about its centre, the switch that opens the CMFB's divider in power-down sits beside the divider's lower half, and the two T-networks are mirrored about the centre line, with RTX below the RT string and its switch beside it, gated from the ct1 bus, with each MIM's bottom plate on the node the schematic puts second. The MIMs' top-plate vias cover a fifth of the plate along the edge where their wiring arrives, because Magic counts the met4 over met3 inside a MIM as capacitance on top of the model and full coverage overstated each capacitor by about 4%.

The core is 233.0 by 134.5 um (31,338 um2, `signoff run signoff/core.toml` in the CI run of 2026-12-22 at 06:24 UTC, which also gave the figures below). `signoff/core.toml` checks it alone: zero DRC errors in KLayout's deck and Magic's rules, an LVS match, and the core's open-loop differential gain at 1 kHz (37.8 dB worst, fast, against a 32 dB row). `make layout` writes build/gds/iritia_core.gds; no GDS or extraction output is committed.

![Core layout](doc/plots/core_layout.png)

The bias cell is drawn by `layout/bias.py` from the sizes in its schematic, so a size changed there is drawn on the next `make layout`. Its rows stand in stacks (`layout/stacks.py`): each net leaves a row on met2 to a met3 column in the channel beside its stack, the columns of one net are joined by a met4 lane above the avdd rail, and each port has its pin on its lane at the left edge. The tail-unit reference and its vbp copy share one source in one row, with the vcp and servo legs in the rows either side, and the vbp diode shares its source with its vcn copy. Every device keeps the schematic's finger width, because the kit's models bin on it: a 12/1 um NMOS drawn as two 6 um fingers carries 17% less current at the same bias (ngspice operating point at tt, 0.5 V gate, 0.4 V drain), which would break its match to the OTA's 12 um tail fingers.

The bias cell is 94.6 by 77.3 um (7,317 um2, `signoff run signoff/bias.toml` in the CI run of 2026-12-22 at 20:49 UTC). `signoff/bias.toml` checks it alone: zero DRC errors in KLayout's deck and Magic's rules, an LVS match, and the bias_mirror row, the worst error of one core unit on each of vbn, vbp, vcn and vcp (the last a folding source under a cascode unit) against the 5 uA reference, with the unit drains held at the channel's operating point of each corner. The worst is 1.40% at fast against a 3% row, in the same CI run. The servo's 1 uA leg on ibs reads 8% low at tt and 17% low at slow on the schematic too, because its 2.4 um mirror device is narrower than the 12 um reference and the models bin on width.

![Bias layout](doc/plots/bias_layout.png)

The servo is drawn by `layout/servo.py` in the same way, from its schematic's sizes. The input pair's 24 drain pairs of 10/10 um fingers stand in four rows of six, patterned ABBAAB, BAABBA, BAABBA, ABBAAB, so that both devices share one centroid across and along the rows, with a dummy at each end of every row. The dummies' gates reach the tail on a track of their own, because a gate joined to the tail strip beside it would come within 0.05 um of the next 10 um gate contact. The degenerated mirror and the cascodes are drawn as twins, the two devices of each side by side in equal rings. Each mirror device is one 4/16 um finger over its own degeneration resistor, so the two share no strip and cannot be interdigitated. The N sink's replica stands between the two sinks it copies. The MIMs are arrays of equal units no larger than 30 um, the largest that the kit's generator draws: four by four units of 29.6 um for each 28 pF capacitor and three by three of 23.5 um for the 10 pF one. Their top-plate vias cover a fifth of each unit, as in the core; at full coverage Magic added 905 fF across a 20 pF array, against 225 fF at a fifth (extractions of one array alone). The input resistors stand first, so that the output lanes from the pins at the left edge stay short, and the met4 lanes that join each net's columns follow a fixed order in which the sinks' nets lie farthest from the amplifier's, with a free lane between groups; in alphabetical order stage1 ran beside the P sink's source and the supply rejection at slow read 3.9 nA per mV (doc/failures.md). The folding resistors are 1.41 by 2310 um, because the kit draws high-resistance poly in five widths only (0.35, 0.69, 1.41, 2.85 and 5.73 um); the 1.1 by 1802 um of the first cut has the same resistance within 0.03% (ngspice operating point at tt) and a smaller area.

The servo is 661.6 by 313.4 um (207,330 um2, `signoff run signoff/servo.toml` in the CI run of 2026-12-22 at 20:49 UTC), most of it the five MIMs. `signoff/servo.toml` checks it alone: zero DRC errors in KLayout's deck and Magic's rules, an LVS match, and the servo_offset row, the servo's input offset with the channel stood in for by its transimpedance, worst of 30 mismatch samples at tt: 0.397 mV against a 0.5 mV row, in the same CI run.

![Servo layout](doc/plots/servo_layout.png)

## Power-down and wake-up

`pd` goes through a two-stage synchroniser in `iritia_seq`, which drives three controls of the channel from flip-flops:

| control | high | low |
|---|---|---|
| bias_on | bias running, sinks' sources closed, CMFB divider closed, input ties open | vbn to avss, vbp to avdd, the vref and vcm dividers and both sinks' sources open, inp and inn tied to vpd |
| hold | servo held: both integrator inputs and both sink-gate filters isolated by transmission gates | servo free |
| fast | servo fast acquire: the two input segments nearer the summing node shorted, 4.2 times faster | normal servo |

| state | bias_on | hold | fast | ready | next |
|---|---|---|---|---|---|
| START (reset) | 1 | 0 | 0 | 0 | CORE on the first clock edge |
| CORE | 1 | 1 | 0 | 0 | FAST after 2 cycles |
| FAST | 1 | 0 | 1 | 0 | SETTLE after 11 cycles |
| SETTLE | 1 | 0 | 0 | 0 | READY after 2 cycles |
| READY | 1 | 0 | 0 | 1 | |
| HOLD | 1 | 1 | 0 | 0 | OFF on the next edge |
| OFF | 0 | 1 | 0 | 0 | CORE when the synchronised pd is low |

A synchronised pd high takes any state but OFF to HOLD, so the servo is held a cycle before the bias stops. Every flip-flop has an asynchronous reset or set from `rst_n`, and the reset state runs the channel, so every bench that starts from an operating point holds `rst_n` low through 1 kOhm (`benches/fixture.inc`) and no latch is left undefined. The counts cover the worst re-acquisition: an ambient change of 0 to 20 uA or 20 to 0 uA during power-down, and the first power-up after reset, when the P sink's gate starts at 0 V. The transmission gates of the hold and fast-acquire switches use 4/0.35 um low-threshold PMOS devices, because at 0.95 V a standard pair conducts poorly at -40 C.

The wake bench runs the whole channel on transistors with the sequencer as the flow's gate-level netlist on the kit's standard-cell transistors from dvdd, and the photodiode as a junction with 4 pF at its bias. It releases reset 30 us after a 10 us supply ramp, then holds pd high twice for 250 us while the ambient moves from 0 to 20 uA and back. Its clock carries a breakpoint every 0.1 ns for 5 ns from each edge: the kit's standard cells have no diffusion capacitance, and with longer time steps their flip-flops race through.

## Sequencer and flow

`rtl/iritia_seq.sv` is checked by the logic bench (`benches/logic/run.py`, a command bench with no corners): a cycle-level testbench in Icarus against a reference model (`seq_tb.sv`), a reset test in Icarus that counts every x or z output after reset with pd and the clock in any state (`reset_tb.sv`), and the RTL in ngspice through d_cosim around the compiled Verilog-A model of the channel (`channel.sp`), which checks the output against its settled value whenever ready is high. The flow bench (`flow/run.sh`) takes the RTL through the kit's stock OpenROAD flow for sky130hd with CORNERS = slow fast (ss, -40 C, 1.60 V and ff, -40 C, 1.95 V), a 5% derate on cells and nets and a hold margin of 0.1 ns, and reads violations and the worst setup and hold slack at each corner from its final reports. The clock is constrained at 100 ns, well beyond the 30.5 us it runs at. `make seq-netlist` reruns the flow and regenerates `cells/iritia_seq.spice` from its final netlist (`tools/seq_spice.py`), leaving out taps, fills and decaps and adding 1 fF of wire load to each net.

## Model

`model/iritia_rx.va` is the channel written as its loop, compiled by OpenVAF (`make model`). Each side has the OTA's transconductance with a second pole, gate and output capacitance, output conductance and input noise (white and flicker), the T-network with RF1 and RF2, their leads and the code-0 lead, and RT and CT for each of the twelve peaking codes, with 128 kOhm across the outputs. The servo is its integrator (input resistance, integrating and reference capacitors, fast-acquire ratio), the gate filter and two degenerated sinks with an EKV law. bias_on, hold and fast act as in the transistor channel, and a first-order core start-up follows bias_on.

The model bench (`python3 -m model.bench`, a command bench on iritia_core, iritia_bias and iritia_servo) characterises the blocks at each corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the extracted core is what it reads: the differential admittances of the core between its three port pairs with the loops closed for DC only, the T-network's copy at all sixteen codes, `.noise` of the core's short-circuit output current, the servo's sink law, integrator and filters, and the core's start-up. It fits the model's parameters from those runs (`model/fit.py`, `model/characterise.py`), trims as `benches/trim.inc` does, and compares the model with the transistor channel at LED poles of 1.6, 3 and 4.4 MHz, on noise and on the servo's corner. `make prbs15` and `make trim-sweep` run the model for the records too long for CI (doc/prbs15.md, doc/trim_sweep.md).

## Pins

| pin | direction | use |
|---|---|---|
| avdd, avss | supply | 1.7 to 1.9 V |
| dvdd, dvss | supply | the sequencer's supply, equal to avdd |
| vpd | output | filtered supply for the photodiode's cathode, 5 kOhm and 40 pF from avdd |
| inp | input | photodiode anode; the cathode returns to vpd |
| inn | input | dummy input with an on-chip 4 pF to vpd, no outside load |
| outp, outn | output | differential output, each into a 200 fF sampling capacitor |
| iref | input | reference current, 5 uA sunk from a source tied to avdd |
| rt1, rt0 | input | RT code, static CMOS levels; higher codes raise the boost |
| ct1, ct0 | input | CT code; code 0 removes CT and turns peaking off |
| pd | input | power-down, high for 3 clk cycles or more |
| clk | input | 32.768 kHz sequencer clock |
| rst_n | input | asynchronous reset, low active; the reset state runs the channel |
| ready | output | high once the output has settled after reset or power-down |

## Blocks

| cell | file | content |
|---|---|---|
| `iritia_rx` | cells/iritia_rx.spice | top level, joins the loop-break pins, holds the sequencer |
| `iritia_channel` | cells/iritia_channel.spice | core, servo, bias, dummy 4 pF MIM on `inn`, input ties to vpd, vpd filter |
| `iritia_core` | cells/iritia_core.spice | the drawn core: OTA, CMFB and both T-networks |
| `iritia_ota` | cells/iritia_ota.spice | fully differential folded cascode, NMOS input pair |
| `iritia_cmfb` | cells/iritia_cmfb.spice | differential-difference pair, vcm from a 0.56 avdd divider that power-down opens |
| `iritia_tnet` | cells/iritia_tnet.spice | RF1, RF2, leads across each, CT code 0 lead, three CT segments, RT base and two binary segments, and RTX under them for CT code 1 |
| `iritia_servo` | cells/iritia_servo.spice | active-RC integrator with an NMOS output stage, alike P and N sinks, hold and fast-acquire switches |
| `iritia_bias` | cells/iritia_bias.spice | mirror tree from `iref`, stopped by bias_on |
| `iritia_seq` | rtl/iritia_seq.sv, cells/iritia_seq.spice | the wake-up sequencer; the SPICE netlist is generated from the flow's gate-level netlist by `make seq-netlist` |
| `iritia_rx` model | model/iritia_rx.va | Verilog-A model of the channel, compiled by OpenVAF (`make model`) |

## T-network and trim

Codes 1, 2 and 3 give C0 + C1, C0 + C2 and C0 + C1 + C2, with C0 switched in by either CT bit through two parallel switches, so code 0 alone opens every segment. Codes 2 and 3 stand in a ratio of 1.23, so that each of their CT steps equals four RT steps, at boosts of 2.19 to 2.70. Code 1 serves the high-RC end (hot, high passives). There a boost of 2.7 left the loop 45 degrees and its peaking held the eye to 50%, so about 3 kOhm under the RT string, shorted by ct1, runs code 1 at a boost of 1.87 to 2.11, and its CT is 30% under that of code 2 so that its zeros continue the table. At typical the twelve peaking codes put their zeros 3.2 to 6.1% apart over a span of 1.68 (trim printout of the ac bench at tt in the CI run of 2026-12-22 at 20:49 UTC), so the nearest zero is within 3.1% of the LED pole over the whole table.

The trim searches a test copy of `iritia_tnet` (`benches/trim.inc`). It takes the shunt current as the difference of the currents at both ends of the copy, because the leads across RF1 and RF2 carry part of them. With the drawn core the copy stays the schematic; the extracted core's MIMs are within about 1% of it after the via change above.

## Building and checking

Two commands do everything on a fresh machine:

- `make signoff` runs every bench at every corner and prints the specification table.
- `make test` compiles the Verilog-A model, runs the Python tests (pytest), draws the core, the bias cell and the servo, then runs `signoff run` on each configuration in `signoff/`: `iritia.toml` (every row of the specification and the project's rows, with the extracted core, bias cell and servo, the model, the sequencer's benches and its flow), `crossings.toml` (the crossings and mid-step cases), `core.toml`, `bias.toml` and `servo.toml` (each drawn block alone, kind analog).

`.ci/run` installs what these need (Python packages into `.pydeps` inside the clone; ngspice, Magic, netgen and KLayout from Debian where missing) and calls `make test`. The last CI run on a clean clone (2026-12-22, 20:49 UTC, commit 2caab7d) took 26 min 13 s of wall time on 8 cores and ended in SIGNOFF PASS for core, bias and servo and SIGNOFF OPEN for iritia and crossings, whose only failed items are the margin aims in `signoff/pending`. The sequencer's gate-level netlist runs where its state moves (startup, wake), in psrr and in the ac bench at every corner of both configurations; the other benches tie its outputs to the reset levels, with the reason beside each bench in `signoff/`. `python3 tools/ci_times.py build/signoff/NAME` prints where a run's time went.

The project needs `signoff`, the sign-off command of this design flow. It judges every row of the specification from the project's own benches. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed items, all of which are listed in `signoff/pending`.

Other targets:

| target | what it does |
|---|---|
| `make gmid` | gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice sweeps at the three corners (build/gmid/gmid.csv); `python3 tools/gmid.py --lookup nfet tt 0.5 20` reads one point |
| `make sim BENCH=eye CORNER=tt` | one bench at one corner |
| `make layout` | build/gds/iritia_core.gds, build/gds/iritia_bias.gds and build/gds/iritia_servo.gds |
| `make crossings` | one run of `signoff/crossings.toml`, recorded in doc/crossings.md |
| `make headroom` | the saturation margins of doc/headroom.md |
| `make prbs` | regenerates benches/prbs7.inc |
| `make plots` | doc/plots/ from the last sign-off run, and a picture of each drawn block |
| `make model` | build/model/iritia_rx.osdi from model/iritia_rx.va with OpenVAF |
| `make prbs15` | PRBS15 eyes on the model at every corner, recorded in doc/prbs15.md |
| `make trim-sweep` | the trim over LED poles of 1.6 to 4.4 MHz on the model, with a transistor check, recorded in doc/trim_sweep.md |
| `make seq-netlist` | the sequencer through the OpenROAD flow, then cells/iritia_seq.spice from its final netlist and a check of that netlist on transistors |
| `make datasheet` | the electrical characteristics of doc/datasheet.md from the last runs of `iritia.toml` and `crossings.toml` |

## Benches and measurement

Each bench is a plain ngspice deck in `benches/` around the fixture `benches/fixture.inc`: the supply, the 5 uA reference with 10 MOhm, the photodiode (4 pF from vpd and its photocurrents), the LED pole as a noiseless RC at `fled`, the code pins through 1 kOhm, dvdd, pd, clk and rst_n through 1 kOhm with rst_n low, and 200 fF MIM loads. Every deck trims first through `benches/trim.inc`.


| bench | figures |
|---|---|
| ac | zt_mid_dbohm, bw_mhz, peaking_db, ct0_peaking_db |
| noise | in_rms_na (output noise over 10 kHz to 10 MHz divided by the 100 kHz transimpedance), in_ngspice_na, five largest contributors |
| eye | v_open_pct, bit_errors over two PRBS7 periods after one period of settling |
| ambient | zt_spread_db (0 to 20 uA), zt_spread50_db (0 to 50 uA) |
| offset | vod_abs_mv after 50 us from the operating point |
| supply | idd_ua over the last 5 us of 20 us |
| loops | pm_diff_deg, pm_cm_deg, pm_servo_deg, each the worst of all 16 codes (Middlebrook's double injection at the channel's loop-break pins); also run at the crossings |
| psrr | psrr_na_per_mv: the differential output per mV of avdd ripple from 10 kHz to 30 MHz, over the mid-band transimpedance, with the photodiode at 3.6 and 4.4 pF |
| startup | settle_us from a 10 us supply ramp at 20 uA ambient, against an operating point at full supply; step_us after a 0 to 20 uA ambient step |
| headroom | headroom_min_mv and every device's margin, schematic only (`make headroom`) |
| core_gain | the OTA's open-loop differential gain inside the core at 1 kHz (`signoff/core.toml`) |
| bias_mirror | mirror_error_max_pct and the error of each unit on vbn, vbp, vcn, vcp and ibs, the bias cell alone (`signoff/bias.toml`) |
| servo_offset | offset_mv, the servo's input offset, and the P and N sink currents, the servo alone (`signoff/servo.toml`) |
| wake | wake_us, the worst of three wake-ups from pd falling (or rst_n rising) until ready is high and the output within 1 mV of its settled value; ready_early, the wake-ups where ready came first; idd_pd_ua, the avdd current in power-down with the reference on its own supply |
| model | bw_error_pct at the 3 MHz LED pole and the model's figures against the transistors (command bench) |
| logic | failures and reset_unknowns of the sequencer's benches (command bench, no corners) |
| flow | violations, slack_slow_ns, slack_fast_ns of the OpenROAD flow (command bench, no corners) |

Eye, bandwidth, peaking, noise, settling and loop margins are measured from the raw files by the Python package `measure/`, run as each bench's post step. It reads the raw files with a short numpy reader of its own rather than spicelib. spicelib 1.6.4 reads well-formed files correctly but trusts the header when header and data disagree: a transient whose header declares half its points reads as half the run, a missing variable line shifts the columns, and a short first plot of an appended file goes unnoticed. Our reader checks every data block against its header and stops the post with an error instead.

## Planted faults

| fault | patch | caught by |
|---|---|---|
| servo sense inputs swapped | tests/faults/servo_sense_swapped.patch | row offset_nominal (`signoff/iritia.toml`) |
| a CT switch gate crossed to the other bit | tests/faults/layout_crossed_ct_gate.patch | LVS of the core (`signoff/core.toml`) |
| the gate of the bias cell's servo-leg cascode crossed to vbn | tests/faults/layout_crossed_bias_cascode_gate.patch | LVS of the bias cell (`signoff/bias.toml`) |
| the gates of the servo's N sink replica crossed to gaten | tests/faults/layout_crossed_servo_replica_gate.patch | LVS of the servo (`signoff/servo.toml`) |
| the bias cell's NMOS reference at twice its width | tests/faults/bias_reference_doubled.patch | row noise, 143 to 348 nA against 15 (`signoff/iritia.toml`) |
| the sequencer's state and count registers on a synchronous reset | tests/faults/seq_sync_reset.patch | row logic_reset (`signoff/iritia.toml`) |

## Status

Every part of the specification is built. In the last CI run (2026-12-22, 20:49 UTC) every row of the specification and every project row is met with the core, bias cell and servo extracted, every planted fault is caught, and the core, bias and servo configurations pass. `signoff/pending` holds the margin aims not reached (phase margin, bandwidth and the one eye named above) and the headroom under 100 mV at two crossings. The stretch row zt_flat50 is met; noise_stretch is missed and gates nothing.

Design failures met while building, with their causes and fixes, are in doc/failures.md. The faults found in the plan and in the first cut, and the test or run that covers each, are in doc/design_review.rst.

## Changes from the reference design

The datasheet (doc/datasheet.md) lists what changed from the 0.35 um single-ended reference design and why.

## Departures from the specification's architecture

- The servo's transconductor is its 2.4 MOhm input resistors into an active-RC integrator, not a subthreshold transconductor. They isolate the outputs and make the integrator linear over the whole swing, so start-up slews in well under 1 ms.
- The servo steers the P sink only. The N sink is alike to it (100/1 um with 11 kOhm) and its gate sits at the standing current of a replica through the same 270 kOhm and 20 pF filter. The servo's NMOS output stage rests on avss, so neither gate carries supply ripple, and steering the N sink as well would need a second output of the opposite sign for no gain in rejection. Offset of either sign is nulled by the P sink moving about its 1 uA standing current.
- The lead capacitance is split: 0.06 pF across RF1, 0.025 pF across RF2, and a lead across RF2 that two series PMOS switches connect at CT code 0 only. A single CF across the whole T-network meets the boosted feedback impedance and closed the eye at the hot corners.
- `iritia_tnet` has an avdd port for the code-0 lead's switches, and `iritia_rx` a vpd pin.
- The vcn reference has no cascode, because three devices in series do not fit 1.7 V at the hot corners.
