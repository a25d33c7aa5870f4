# Verification

Every row is judged by `signoff` from the project's own benches, plain ngspice decks in `benches/`, with figures measured by the Python package `measure/` where a deck cannot compute them itself.

## Benches and measurement

Each bench is a plain ngspice deck in `benches/` around the fixture `benches/fixture.inc`: the supply, the 5 uA reference with 10 MOhm, the photodiode (4 pF from vpd and its photocurrents), the LED pole as a noiseless RC at `fled`, the code pins through 1 kOhm, dvdd, pd, clk and rst_n through 1 kOhm with rst_n low, and 200 fF MIM loads. Every deck trims first through `benches/trim.inc`.


| bench | figures |
|---|---|
| ac | zt_mid_dbohm, bw_mhz, peaking_db, ct0_peaking_db |
| noise | in_rms_na (output noise over 10 kHz to 10 MHz divided by the 100 kHz transimpedance), in_ngspice_na, five largest contributors |
| eye | v_open_pct, bit_errors over two PRBS7 periods after one period of settling |
| ambient | zt_spread_db (0 to 20 uA), zt_spread50_db (0 to 50 uA) |
| offset | vod_abs_mv after 50 us from the operating point; when inp or inn ends outside 0.35 to 0.70 of avdd or more than 20 mV from the other, the state of a servo that never took hold, the run prints instead the inputs' distance from the working state in mV, at least 20 mV, which fails the row |
| supply | idd_ua over the last 5 us of 20 us |
| loops | pm_diff_deg, pm_cm_deg, pm_servo_deg, each the worst of all 16 codes (Middlebrook's double injection at the channel's loop-break pins); at the crossings each run takes one CT code and its four RT codes (`ctcode`), so a corner is four runs side by side |
| psrr | psrr_na_per_mv: the differential output per mV of avdd ripple from 10 kHz to 30 MHz, over the mid-band transimpedance, with the photodiode at 3.6 and 4.4 pF |
| startup | settle_us from a 10 us supply ramp at 20 uA ambient, against an operating point at full supply; step_us after a 0 to 20 uA ambient step |
| headroom | headroom_min_mv and every device's margin, schematic only (`make headroom`) |
| core_gain | the OTA's open-loop differential gain inside the core at 1 kHz (`signoff/core.toml`) |
| bias_mirror | mirror_error_max_pct and the error of each unit on vbn, vbp, vcn, vcp and ibs, the bias cell alone (`signoff/bias.toml`) |
| servo_offset | offset_mv, the servo's input offset, and the P and N sink currents, the servo alone (`signoff/servo.toml`) |
| wake | one wake-up a run (`wakecase`): 0 after reset, 1 and 2 after a 250 us power-down in which the ambient rose from 0 to 20 uA or fell from 20 to 0 uA. wake_us from rst_n rising or pd falling until ready is high and the output within 1 mV of its settled value; ready_early, 1 if ready came first; idd_pd_ua, the avdd current over the later half of the power-down with the reference on its own supply |
| model | bw_error_pct at the 3 MHz LED pole and the model's figures against the transistors (command bench) |
| logic | failures and reset_unknowns of the sequencer's benches (command bench, no corners) |
| flow | violations, slack_slow_ns, slack_fast_ns of the OpenROAD flow (command bench, no corners) |

Eye, bandwidth, peaking, noise, settling and loop margins are measured from the raw files by the Python package `measure/`, run as each bench's post step. It reads the raw files with a short numpy reader of its own rather than spicelib. spicelib 1.6.4 reads well-formed files correctly but trusts the header when header and data disagree: a transient whose header declares half its points reads as half the run, a missing variable line shifts the columns, and a short first plot of an appended file goes unnoticed. Our reader checks every data block against its header and stops the post with an error instead.

## Crossings and mid-step cases

`signoff/crossings.toml` runs the ac, eye, loops and noise benches in CI at eight crossings of the specification's ranges, one of them typical transistors and passives at 85 C and 1.9 V, and at six mid-step cases: the sign-off corners at the temperatures where the trim of the drawn T-network puts the zero 1.6 to 2.5% from the LED pole on either side of a code change (tt at -17.5 and -15 C, slow at 37.5 and 40 C, fast at 12.5 and 15 C). Its rows are trim_zero, bw, peaking, eye, function, pm_diff and noise with the specification's limits, and the five margin aims. crossings.md holds its run in the CI run on a clean clone of 2026-12-23 at 17:38 UTC on the extracted core, bias cell and servo. Every row of the specification is met there; the thinnest are the phase margin at ss, -40 C, 1.7 V with low passives (46.11 degrees), the bandwidth at ff, -40 C, 1.7 V with low passives (7.23 MHz) and the noise at tt, 85 C, 1.9 V (14.42 nA).

## Planted faults

| fault | patch | caught by |
|---|---|---|
| servo sense inputs swapped | tests/faults/servo_sense_swapped.patch | row offset_nominal (`signoff/iritia.toml`) |
| a CT switch gate crossed to the other bit | tests/faults/layout_crossed_ct_gate.patch | LVS of the core (`signoff/core.toml`) |
| the gate of the bias cell's servo-leg cascode crossed to vbn | tests/faults/layout_crossed_bias_cascode_gate.patch | LVS of the bias cell (`signoff/bias.toml`) |
| the gates of the servo's N sink replica crossed to gaten | tests/faults/layout_crossed_servo_replica_gate.patch | LVS of the servo (`signoff/servo.toml`) |
| the bias cell's NMOS reference at twice its width | tests/faults/bias_reference_doubled.patch | row eye, 29.6% against 50 at tt (`signoff/iritia.toml`) |
| the P sink's degeneration resistor at a tenth of its length | tests/faults/servo_sink_degeneration_tenth.patch | row model_noise (`signoff/iritia.toml`) |
| the sequencer's state and count registers on a synchronous reset | tests/faults/seq_sync_reset.patch | row logic_reset (`signoff/iritia.toml`) |
