# Noise budget

The noise row is the rms differential output noise of the noise bench over 10 kHz to 10 MHz, at 20 uA of ambient, divided by the transimpedance at 100 kHz. The bench's post step splits the same `.noise` run by device and by block in two bands, 10 kHz to 1 MHz and 1 to 10 MHz, and refers every part exactly as the row does: its output noise power in the band, square-rooted and divided by the 100 kHz transimpedance. Parts add in power, so a block's figure is the root of the sum of its devices' squares, and the blocks of a band add up to the band's total (the post stops with an error if they differ by more than 1%). Beside them it prints the shot noise of the ambient current through the same transimpedance, which is not part of the sum.

On the extracted core the devices are Magic's fingers and segments. The post reads the bench's netlist (`cells.spice` of the run), follows each noise source to its device, describes the device by the named nets it reaches through unnamed segment nets, and merges fingers and segments with the same nets into one device. A device is put in its block from those nets:

| block | devices |
|---|---|
| OTA input pair | on the OTA tail and a gate pin (gp, gn) |
| OTA tail | on the OTA tail, or on vbn and avss only |
| folding sources | on vbp (the sources and the vbp filter), or on a folding node with cmc (the common-mode share units) |
| cascodes | on a folding node with vcp |
| output sinks | on vcn |
| CMFB | on cmo or a CMFB net |
| RF1 and RF2 | resistors on a T-network's J and an input or output |
| RT string and switches | on a T-network's k, r1, r2, b, y, c0, c1 or c2 |
| leads | on the code-0 lead's switch nets |
| output resistor | the resistor between outp and outn |
| servo input resistors and amplifier | every servo device not in a sink |
| P sink | on snkp, snkps, snkpr, gatep or outh (sink, degeneration, switch, gate filter) |
| N sink | on snkn, snkns, snknr, gaten, nref, nrefs, nrefr or nrefh (sink, replica, its leg, gate filter) |
| bias | every device of the bias cell |
| input ties and vpd filter | the channel's own devices |
| bench | the fixture, the trim's test copies and the sequencer's stand-in |

A device that fits no block stops the post, so a renamed net shows up as an error rather than as a silent gap.

## Budget of the present design

Input-referred nA rms from `signoff sim` of the noise bench on the extracted core, bias cell and servo, 2026-12-23 at 00:55 UTC (commit 5294c16). Blocks under 0.1 nA in both bands at every corner (dummy devices, bench) are left out.

| block | tt, 10 kHz to 1 MHz | tt, 1 to 10 MHz | slow, 10 kHz to 1 MHz | slow, 1 to 10 MHz | fast, 10 kHz to 1 MHz | fast, 1 to 10 MHz |
|---|---|---|---|---|---|---|
| OTA input pair | 0.47 | 7.18 | 0.41 | 5.68 | 0.55 | 7.15 |
| OTA tail | 0.05 | 0.01 | 0.07 | 0.24 | 0.10 | 0.38 |
| folding sources | 0.10 | 2.79 | 0.08 | 2.03 | 0.13 | 2.97 |
| cascodes | 0.01 | 0.25 | 0.01 | 0.17 | 0.01 | 0.29 |
| output sinks | 0.05 | 1.57 | 0.04 | 1.17 | 0.06 | 1.65 |
| CMFB | 0.06 | 0.02 | 0.10 | 0.37 | 0.14 | 0.54 |
| RF1 and RF2 | 0.93 | 5.97 | 0.77 | 4.35 | 1.08 | 6.43 |
| RT string and switches | 0.08 | 2.15 | 0.07 | 1.64 | 0.10 | 2.35 |
| leads | 0.07 | 0.35 | 0.07 | 0.28 | 0.08 | 0.39 |
| output resistor | 0.01 | 0.44 | 0.01 | 0.29 | 0.02 | 0.51 |
| servo input resistors and amplifier | 1.12 | 0.14 | 0.71 | 0.09 | 1.77 | 0.15 |
| P sink | 1.41 | 6.44 | 1.18 | 5.09 | 1.66 | 6.58 |
| N sink | 0.61 | 3.32 | 0.54 | 2.56 | 0.67 | 3.44 |
| bias | 1.49 | 0.07 | 1.07 | 1.06 | 2.25 | 1.51 |
| input ties and vpd filter | 0.00 | 0.00 | 0.01 | 0.03 | 0.03 | 0.15 |
| all devices | 2.63 | 12.45 | 2.03 | 9.66 | 3.60 | 12.96 |
| ambient shot noise (not in the sum) | 2.58 | 14.91 | 2.62 | 13.96 | 2.55 | 13.26 |

The whole band gives 12.73, 9.88 and 13.45 nA. The largest single devices are the same at every corner:

- 10 kHz to 1 MHz: the bias cell's leg for the servo (ibs, 1.34 nA at tt and 1.98 at fast), then the P sink's degeneration (1.00 and 1.11), its gate filter resistor and the sink itself. This band is the servo's path: noise of the integrator, of the ibs leg that biases its output stage and the N sink's replica, and of both gate filters reaches the sinks below the 30 kHz gate filter corner.
- 1 to 10 MHz: the P sink's degeneration (5.78 nA at tt), each input device (5.08), each RF1 (3.96 on the dummy side), then the N sink device.

The 1 to 10 MHz band holds 96% of the noise power at tt and 93% at fast. Above the T-network zero every current noise at the input is boosted with the signal, so a white density there dominates the row. The table splits that band into the equalizer's boost of the amplifier's own white noise (RF1 and RF2, the RT string, and the OTA's input noise on the input capacitance: pair, tail, folding sources, cascodes, output sinks, CMFB, leads and the output resistor) and the noise the servo puts on the inputs (the two sinks and the servo amplifier):

| 1 to 10 MHz | tt | slow | fast |
|---|---|---|---|
| equalizer boost of white noise | 10.13 nA (102.5 nA2) | 7.73 (59.8) | 10.51 (110.5) |
| sinks and servo | 7.24 (52.5) | 5.70 (32.5) | 7.42 (55.1) |
| bias cell | 0.07 | 1.06 | 1.51 |
| band total | 12.45 | 9.66 | 12.96 |

So two thirds of the high band is the equalizer's boost of the amplifier's white noise and one third the sinks. Within the first group the input pair and RF1 and RF2 are 85% at tt. The bias cell reaches the high band only at slow and fast. There the dummy MIM follows the capacitance corner and the photodiode's 4 pF does not, and that mismatch appears to turn the bias lines' common-mode noise differential, since at tt, where the two match, the bias block stays under 0.15 nA in that band.

## The review's estimates

Finding N3 of the design review estimated the budget before any noise work. The budget of that design (commit 32a548a, `signoff sim` of the noise bench at tt, slow and fast, 2026-12-23 at 00:30 UTC, extracted) against each estimate:

| estimate | budget | verdict |
|---|---|---|
| 12.8 nA at tt, 3.4 nA of it below 1 MHz | 13.20 nA, 2.96 below 1 MHz (12.86 above) | the band split holds, the low band is smaller |
| sinks about a third of the power at tt (56 of 174 nA2) | 65.8 of 174.2 nA2 (38%) | confirmed, a little more |
| sinks about an eighth at fast (23 of 200 nA2) | 70.0 of 199.5 nA2 (35%) | corrected: a third at fast too, since the 11 kOhm degeneration |
| noiseless sinks would leave 10.9 and 13.3 nA | 10.4 and 11.4 nA | corrected at fast |
| the rest mostly the input pair at gm/ID 22 | input pair 51.8, RF1 and RF2 36.5, folding sources 7.8, RT 4.6 nA2 at tt | the input pair and RF share the rest, 30% and 21% of the total |
| ambient shot noise at 20 uA referred the same way about 15 nA | 15.12 nA at tt, 14.22 at slow, 13.46 at fast | confirmed at tt |

The old design also carried 2.59 nA of bias noise in the high band at fast and 1.66 at slow, mostly from the vbp leg (xnbp, 2.28 nA at fast). vbp drives all 48 folding sources together, so its noise is common mode until that mismatch converts it.

## Changes for the 13.5 nA aim

The aim is 13.5 nA at every corner and crossing, with no added current (the channel draws 294.1 uA at tt against 300). The budget pointed at the P sink, the input pair, RF, the N sink and, at fast, the bias lines. RF is set by the transimpedance, and the input pair's share halves only with twice its current. Three changes went in:

- A 6 pF PMOS capacitor from vbp to avdd beside the folding sources (180/4 um in two rows of nine 10 um fingers). With the vbp node's 1/gm it filters the bias cell's noise above about 1 MHz, which took the bias block at fast from 2.59 to 1.51 nA in the high band.
- The N sink at two thirds of its replica's current: the replica is 15 fingers of the sink's 10 um finger over two thirds of the sink's degeneration, so the N sink and the P sink at zero ambient stand at 0.67 uA instead of 1 uA. The N sink is nearly undegenerated at that current, so its noise goes with its current.
- 13 kOhm instead of 11 kOhm under both sinks (and 8.7 kOhm under the replica), which lowers the P sink's noise at 20 uA by about 13% in power.

| corner | before (nA) | after (nA) |
|---|---|---|
| tt | 13.20 | 12.73 |
| slow | 10.33 | 9.88 |
| fast | 14.13 | 13.45 |
| ss, 85 C, 1.7 V, high passives | 13.78 | 13.22 |
| ff, -40 C, 1.7 V, low passives | 10.58 | 10.07 |
| ff, 85 C, 1.7 V, low passives | 14.14 | 13.46 |
| ff, 85 C, 1.7 V, high passives | 13.50 | 12.94 |
| ss, -40 C, 1.7 V, low passives | 10.76 | 10.20 |
| ff, 85 C, 1.9 V, high passives | 13.54 | 13.00 |
| tt, -40 C, 1.8 V, low passives | 10.64 | 10.12 |

Before: `signoff sim` of the noise bench at commit 32a548a, 2026-12-23 at 00:29 to 00:30 UTC. After: the same at commit 5294c16, 00:55 to 00:58 UTC. Both on the extracted core, bias cell and servo, the crossings with the corners of `signoff/crossings.toml`. The six mid-step cases of that file give 11.61 to 12.23 nA after the change (01:22 to 01:24 UTC). The aim is met with 0.04 nA to spare at ff, 85 C, 1.7 V with low passives and at fast.

The other rows moved by little, and where they moved the wrong way they keep their margin. Figures from `signoff sim` after the change (2026-12-23, 00:59 to 01:30 UTC, extracted) against the CI run of 2026-12-22 at 20:49 UTC:

| figure | tt | slow | fast | before (tt, slow, fast) |
|---|---|---|---|---|
| bw (MHz, worse ambient) | 10.26 | 9.413 | 8.369 | 10.24, 9.417, 8.363 |
| peaking (dB) | 0.060 | 0.284 | 0 | 0.0525, 0.2746, 0 |
| zt_mid (dBOhm) | 92.31 | 93.18 | 91.19 | 92.32, 93.19, 91.19 |
| eye (%, 20 uA) | 70.83 | 73.07 | 66.62 | 70.75, 73.09, 66.64 |
| eye (%, 35 and 50 uA, worse) | 70.70 | 73.09 | 66.63 | |
| idd (uA) | 293.9 | 291.6 | 296.0 | 294.1, 291.5, 296.3 |
| psrr (nA/mV) | 1.079 | 2.079 | 1.289 | 1.175, 1.919, 1.939 |
| zt_spread50 (dB) | 0.0375 | 0.1012 | 0.0403 | 0.0234, 0.0412, 0.0369 |
| pm_diff (deg) | not run | 46.82 | 48.49 | 47.65, 46.72, 48.55 |
| servo crossing, lowest (kHz) | not run | 1.191 | 1.244 | 1.693, 1.635, 1.746 |

The servo crosses lower at zero ambient because the P sink stands at 0.67 uA there, and the slow corner's supply rejection depends on the servo's routing by a few tenths of a nA per mV (design failure notes), which the longer sink resistors and the wider replica moved. The core grew from 31,338 to 37,368 um2 with the filter, and the servo from 207,330 to 209,350 um2; both pass their own configurations (`signoff run signoff/core.toml` and `signoff/servo.toml`, 2026-12-23 at 00:59 UTC, with core gain 37.79 dB at fast and a servo offset of 0.358 mV worst).

## The design as it stands

Two of the changes above did not stay as they were. The N sink at two thirds of its replica's current slowed the servo at low ambient so much that ready rose before the output settled after the first power-up at slow, and its replica is the sink again; and the output sinks, cut to four a side for the supply in the same round, are five a side again, because one mismatch sample settled with the servo off (design failure notes, Servo and Amplifier core). A filter of 1200 um2 of NMOS gate on vbn in the bias cell was added. RTY then took CT code 2's highest boost from 2.74 to 2.56, because at tt, 85 C, 1.9 V the trim lands on that code and the noise was 15.09 nA (design failure notes, Noise). The budget of the design as it stands, from the noise bench in the CI run on a clean clone of 2026-12-23 at 17:38 UTC (commit 468ef4d), extracted, in nA rms input-referred, at the sign-off corners and at that crossing:

| block | tt, 10 kHz to 1 MHz | tt, 1 to 10 MHz | slow, 10 kHz to 1 MHz | slow, 1 to 10 MHz | fast, 10 kHz to 1 MHz | fast, 1 to 10 MHz | tt, 85 C, 1.9 V, 10 kHz to 1 MHz | tt, 85 C, 1.9 V, 1 to 10 MHz |
|---|---|---|---|---|---|---|---|---|
| OTA input pair | 0.47 | 6.89 | 0.41 | 5.71 | 0.55 | 7.19 | 0.49 | 8.28 |
| OTA tail | 0.05 | 0.02 | 0.07 | 0.25 | 0.10 | 0.40 | 0.06 | 0.03 |
| folding sources | 0.10 | 2.67 | 0.08 | 2.03 | 0.13 | 3.00 | 0.11 | 3.43 |
| cascodes | 0.01 | 0.25 | 0.01 | 0.19 | 0.01 | 0.28 | 0.01 | 0.31 |
| output sinks | 0.05 | 1.51 | 0.04 | 1.19 | 0.06 | 1.65 | 0.06 | 1.88 |
| CMFB | 0.06 | 0.02 | 0.10 | 0.38 | 0.14 | 0.57 | 0.07 | 0.03 |
| RF1 and RF2 | 0.93 | 5.72 | 0.78 | 4.38 | 1.09 | 6.46 | 1.00 | 6.57 |
| RT string and switches | 0.08 | 2.09 | 0.07 | 1.64 | 0.10 | 2.36 | 0.09 | 2.34 |
| leads | 0.07 | 0.35 | 0.07 | 0.29 | 0.08 | 0.39 | 0.08 | 0.40 |
| output resistor | 0.01 | 0.42 | 0.01 | 0.29 | 0.02 | 0.51 | 0.01 | 0.55 |
| servo input resistors and amplifier | 1.16 | 0.13 | 0.77 | 0.10 | 1.81 | 0.15 | 1.32 | 0.17 |
| P sink | 1.42 | 6.22 | 1.19 | 5.12 | 1.68 | 6.60 | 1.50 | 7.04 |
| N sink | 0.72 | 3.67 | 0.63 | 2.90 | 0.80 | 3.98 | 0.74 | 4.01 |
| bias | 1.67 | 0.05 | 1.32 | 0.62 | 2.41 | 0.88 | 1.83 | 0.05 |
| input ties and vpd filter | 0.00 | 0.00 | 0.01 | 0.03 | 0.03 | 0.15 | 0.01 | 0.05 |
| all devices | 2.79 | 12.10 | 2.22 | 9.77 | 3.75 | 13.11 | 3.03 | 14.10 |
| ambient shot noise (not in the sum) | 2.59 | 14.39 | 2.63 | 14.04 | 2.56 | 13.29 | 2.60 | 15.19 |

The whole band gives 12.42, 10.02 and 13.64 nA at tt, slow and fast, and 14.42 nA at tt, 85 C, 1.9 V. Against the budget above the N sink's 1 to 10 MHz share rose from 3.32 to 3.67 nA at tt with its current, and the bias block's fell from 1.51 to 0.88 nA at fast with the vbn filter. At tt, 85 C, 1.9 V every block of the high band is boosted more than at tt, since CT code 2's highest boost still stands there, and the input pair, RF1 and RF2 and the P sink hold 81% of the 1 to 10 MHz power. The 13.5 nA aim is missed by about 1% at fast and at ff, 85 C, 1.7 V with low passives and by 7% at tt, 85 C, 1.9 V, and stands in the pending list with those figures.

## The 10 nA stretch row

The stretch row was met at slow (9.88 nA) with the N sink at two thirds of its current, and is missed at every corner as the design stands (10.03 nA at slow). With noiseless sinks, servo and bias the whole band would still hold 10.35 nA at tt and 11.07 at fast, most of it RF1 and RF2, which the transimpedance fixes, and the input pair, which needs twice its current to halve its share. The analysis and the attempts are in the design failure notes.
