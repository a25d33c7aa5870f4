# Design failures

Each entry is a case where a block or bench did not work, with its cause and the fix. The figures come from the design as it stood then. Channel figures are from `signoff sim` runs of the project's benches, some of them on copies of the cells or with a code forced after the trim, and block figures from decks that simulated one block with ideal parts around it, outside the repository. The linear eyes were computed outside the repository from the ac bench's LED response and a periodic PRBS7 pattern.

## Amplifier core

- **CMFB saturated in the first cut, output common mode at 0.70 V.** The bias reference devices were narrower than the OTA devices they set, and ngspice picks the kit's model bin from the total width, so the narrow references fell into another bin and the mirror ratios were 7 to 10% off. Fixed by building the folding sources and output sinks as separate instances of the exact reference unit.
- **OTA noise over budget with 100/0.5 um input devices.** Their flicker noise exceeded their thermal noise at 1 MHz. A 200 um2 pair cut the flicker but its gate capacitance raised the integrated figure, so the pair became 150/0.75 um with 8 um long output sinks.
- **Eye open only 33% at typical with a 1.3 mS input pair and CF of 0.1 pF.** Above the T-network zero the feedback impedance rises by the boost, so the closed-loop TIA poles fall from about 25 MHz to about 16 MHz and the equalized response is 12 dB down at 14 MHz. Bandwidth (7.97 MHz) and peaking passed, which hid the cause. A hand model of the half circuit reproduced both figures. The input pair now carries 97 uA for 2.2 mS at typical (1.9 to 2.6 mS over the corners), and CF is 0.048 pF.
- **43.5 degrees at CT code 0 with 2.3 mS and CF of 0.075 pF.** Parasitic lag in the real T-network and loads took about 9 degrees more than the hand model, and raising the folding-node pole gained only 2. A 128 kOhm res_high_po across the outputs lowers the differential output resistance, moves the output pole up and adds about 10 degrees, which let CF shrink to 0.048 pF.
- **Slow eye at 42 to 49% with any CF that kept 45 degrees at CT code 0.** The slow corner trims to the highest boost and the TIA limited the bandwidth there. The output resistor and the smaller CF fixed it together. More tail current gained almost nothing.
- **Fast bandwidth of 6.95 MHz with a 90 kOhm output resistor.** Its low value at the fast corner over-damped the loop. 128 kOhm holds both the fast bandwidth and the slow phase margin.
- **Channel stuck with the servo off in the slow eye bench, inp at 2.04 V.** With 15 uA output sinks a side, the side that carries the 20 uA ambient through RF could not pull its output down, so the servo saw no error to act on. The output sinks carry 25 uA a side now.
- **Output common mode 57 mV low.** The CMFB had too little gain with tiny sense devices and an unbalanced common-mode share. Four share units a side and 5/0.25 um sense devices brought it to 18 mV low at typical.

- **Eye of 27 to 31% at the hot crossings with high passives, zero within 2% of the pole.** The first cut blamed the trim table for this, but with the new table the eye stayed there whatever code was forced. At 85 C the input pair's gm is 16% below typical and the resistors are 18% high, and the whole CF across the boosted T-network made a pole at 1/(2 pi Zf CF) near 20 MHz. A linear eye computed from the ac response matched the transient eye within 0.3 points, which made each trial a 14 s sweep. CF now sits across RF1 only (0.048 pF) with 0.025 pF across RF2, the tail carries 8% more, and the eye is 50 to 57% there.
- **Phase margin of 32 to 43 degrees at CT code 0 with the lead across RF1 only.** With J floating, RF2 is left without a lead. A lead across RF2 of the size CT code 0 needs loads the output at every other code and cost 10 eye points. It is now switched in at CT code 0 only, through two series PMOS switches whose channel sits at avdd, one gated by each CT bit.
- **Bandwidth of 6.85 to 6.99 MHz at the cold crossings with low passives.** These pick the lowest boost, where the T-network pole is near 6.7 MHz. Tried first: 0.3 pF switched from J to avss at RT code 0 only (7.7 MHz, but it bent the trim table, since it adds to CT at the RT code 0 codes only), then a lower boost window of 1.9 to 2.5 (6.35 MHz). The fix was a shorter second RT segment (lowest boost 2.23, 7.04 to 7.13 MHz with estimated wire loads). With the drawn core extracted the cold crossings reach 7.08 to 7.11 MHz at a lowest boost of 2.17, which the final table uses to keep the hot end's zero near the pole. The 7.5 MHz design target is not reached.
- **Phase margin of 44 to 46 degrees at the highest boost code (RT 3, CT 1).** Tried: the output resistor from 128 to 110 kOhm (1.2 degrees more, 2.6 eye points less at the hot crossings, kept), a boost window topped at 2.7 (the table then spanned 1.63 and missed the cold crossings by 5.6%), and a lead across RF2 switched by rt1 through an NMOS whose channel sits at avss through long NMOS resistors (the operating point failed at the slow corner, where the kit's nfet_01v8 of 0.42/20 um gives no valid result, and with 8 um long resistors the branch loaded J enough to bend the trim table). The 50 degree design target is not reached.
- **Phase margin of 44.99 degrees at the slow corner, highest boost code, after the power-down work.** The sequencer's standard cells in every deck change how ngspice pivots the AC solution, and the loop's phase at its crossing moved by up to 0.27 degree with the pivoting alone: an isolated copy of the sequencer, connected to nothing in the channel, gave the same shift, and with a pivot threshold of 0.1 the channel gave 44.995 degrees with or without the sequencer. The 45.26 degrees of the earlier runs was therefore a figure of the default pivoting, not of the circuit. The lead across RF1 grew from 4.8 to 4.85 um a side (2% more), which gave 45.08 degrees at the slow corner against an eye of 50.05% at ff, 85 C, 1.7 V with high passives (single-code and single-corner runs of `signoff sim`). Both margins are now under a tenth of a degree and a tenth of a point.

- **Thin margins at the highest-boost code (RT 3, CT 1), cause.** On the extracted core at slow with 20 uA, the differential loop of that code crossed unity at 11.5 MHz with 45.2 degrees. Split at the crossing, the OTA's gain had -34.5 degrees: its output pole sits near 17 MHz, where the load is the feedback network in parallel with the output resistor (about 18 kOhm a side) and the capacitance is the 200 fF sampling load, about 40 fF of wiring and the devices. The feedback factor had 86 degrees against the 90 of a pure input capacitance: the T-network's pole, at the zero times the boost (8.7 MHz for a boost of 2.7), sits just under the crossing, so the network still adds lag there. By code at slow the margin was 45.1 to 48.7 degrees at CT 1, 48.7 to 51.4 at CT 2, 51.9 to 53.2 at CT 3 and 47.1 at CT 0: the smallest CT with the highest boost puts the network's pole highest. The extracted core lost 4.0 degrees against the schematic, 2.2 of them to the outputs' wiring. The trim sends ff, 85 C, 1.7 V with high passives to the same code, where the eye was held to 50% by that code's peaking (0.92 dB) and not by its bandwidth (10.4 MHz). A lead cannot serve both cases because they sit at the two ends of the input pair's gm, cold and slow against hot and fast (crossings at 11.5 and 8.8 MHz), and its damping slows the hot case. The figures come from single-code decks cut from `signoff sim` runs, with the sequencer's outputs tied to their reset levels, in ngspice alone.
- **Thin margins at the highest-boost code, attempts.** (1) Less capacitance on the outputs: each 30 fF less a side gave 1.5 degrees and 0.2 points of eye, and turning over the code-0 lead's capacitor, whose bottom plate carries about 12 fF of each output's wiring, 0.7 degree. Too little for a redrawn core, not built. (2) An input pair of 400 um instead of 200 um: its gate capacitance outweighed the higher gm/ID (eye 43.5% on the schematic core). The output resistor at 91 or 128 kOhm traded 1.2 degrees for about 3 eye points either way. (3) About 3 kOhm in series under the RT string, shorted by ct1, so that CT code 1 runs at a boost of 1.9 to 2.1, with C0 taken down and C2 up by the same area so that codes 2 and 3 keep their CT, and code 1's CT 14% smaller so that its zeros stay in the table. With the lead across RF1 grown to 6.5 um as well it gave 50.0 degrees at slow and an eye of 55.4%, but the cold crossing with low passives fell to 6.95 MHz, because the lead also slows the lowest-boost codes of CT 3. Without the larger lead it is the design now: in `signoff sim` runs of 2026-12-22 at 17:40 to 17:47 UTC on the extracted core, pm_diff 46.84 degrees at slow (45.06 before), 48.12 at tt and 49.31 at fast, the eye 58.0% at ff, 85 C, 1.7 V with high passives (50.05%) and 59.7% at ff, 85 C, 1.9 V with high passives (52.3%), and 7.09 MHz at the cold crossing with low passives, as before. The 50 degree aim is not reached: at slow, CT 0 (47.1) and CT 1 (46.8 to 47.3) are now held by the OTA's output pole. A lead across RF1 switched in for codes 0 to 2 would add about 3 degrees at about the same cost in eye points, and was not built. The table's largest step is now 6.0% (CT 2 to CT 1), and its top code sits 2.5% under the pole at ff, 85 C, 1.7 V with high passives. The mid-step cases moved with the table: tt at 5 and 7.5 C, slow at 35 and 37.5 C.
- **Phase margin of 44.9 degrees at slow once the servo was drawn.** The extracted servo put about 45 fF more on each output: the output lane ran from the pin at the block's left edge across the integrator's capacitors, beside the servo's own output (12 fF) and the fast line (7 fF). With the input resistors first in the servo's stack order the lanes are short and those two couplings are gone, which gave 45.9 degrees. The lead across RF1 then went from 4.85 to 5.3 um, for 46.6 degrees at slow against 7.05 MHz at the cold crossing with low passives and an eye of 54.8% at ff, 85 C, 1.7 V with high passives (`signoff sim` runs of 2026-12-22 at 18:50 UTC on the extracted core, bias and servo).

- **Thin margins at the highest-boost codes, attempt 4: a negative capacitance on the outputs.** The output node carries about 410 fF at slow (Output-node margin). A cross-coupled NMOS pair across the outputs (8/0.5 um, 6.4 uA tails from vbn, a 7 um MIM between its sources) shows about -2 CX on each output for differential signals and took about 100 fF off each side, with three output sinks a side so that the supply stayed near 284 uA. In single-code decks cut from a `signoff sim` loops run on the extracted core, with the pair added to the extracted netlist, the highest-boost codes at ss, -40 C, 1.7 V with low passives went from 46.2 to 52.2 degrees and every code of CT 1 to 3 reached 52 degrees or more, but CT 0 stayed at 47.9 degrees (49.2 with its switches at 4 um). The better-damped loop lost bandwidth where the trim picks the lowest boost: at the cold crossing with low passives `signoff sim` on the schematic gave 6.24 MHz against 6.51 MHz without the pair, and the same deck on the extracted core gave 6.62 MHz against 7.05, under the specification's 7 MHz. The eye at ff, 85 C, 1.7 V with high passives fell from 57.33 to 55.89% on the schematic (`signoff sim` runs of 2026-12-23 00:50 to 00:56 UTC). Not kept. The bandwidth at the lowest-boost codes rests on the loop's peaking above the T-network's pole, so raising the output pole alone trades the phase margin aim against the bandwidth aim.
- **Eye of 53.74% at ff, 85 C, 1.7 V with high passives after the output sinks were cut to four a side.** With 22 uA instead of 25.8 uA a side the five-finger cascode units ran at a lower current density, so their drop between source and gate and with it their headroom over the outputs fell, and that corner's eye lost 0.87 points against 54.61% (`signoff sim` of 2026-12-23 01:00 UTC on the extracted core). The eye there also moves with the output common mode: CMFB tails of 2.5 uA with the four sinks held the outputs high and gave 49.9%, and 1.0 uA tails gave 54.9% but left the OTA tail under 100 mV at slow. The cascode units now have four fingers, which keeps the density of the five-finger units at 25.8 uA and gives 54.09% (`signoff sim` of 2026-12-23 01:14 UTC). The 0.5 point that remains against the earlier design comes with the weaker common-mode loop of the 1.5 uA CMFB tails. The four sinks were taken back for the servo's sake (next entry).

- **Servo stuck off in one mismatch sample with four output sinks a side.** To bring the supply to 284 uA at tt the output sinks were cut to four 5.5 uA units a side (22 uA), with CMFB tails of 1.5 uA and cascode units of four fingers. With 20 uA of ambient the sinks then carried only about 6% more than the ambient and the N sink together, and mismatch sample 15 at tt and at slow settled with inp at 1.95 and 2.03 V, the servo off and the outputs near their common mode (offset runs of a `make test` run started 2026-12-23 at 01:51 UTC, which failed their state check). Run on for 3 ms from that operating point, the sample did not move, so it is a second stable state and not a solver's artefact. The sinks are five 5.2 uA units a side again (26 uA), with CMFB tails of 2.5 uA and cascode units of five fingers, and the 60 samples at tt and slow with 20 uA settle in the working state, worst offset 0.345 mV (`signoff sim` of the offset bench, 2026-12-23 at 03:20 UTC, extracted). The supply is 293.9 uA at tt on the schematic, and the 285 uA aim at tt stays open: the sinks' current is bound to the ambient range, and the OTA tail to the noise.

## Trim

- **Zeros up to 9% off after CF moved inside the T-network.** The search took the shunt current as the sum of the currents through RF1 and RF2 from their DC values, so the lead capacitors' current was counted as shunt current. The shunt current is now the difference of the currents measured at both ends of the test copy, at the LED pole.
- **The trim picked its code from the schematic T-network.** The drawn network's zeros sit 0.6 to 0.9% under the schematic's at tt, 27 C and 85 C, from the capacitance that the drawn plates and routes add on J and on the segments, so near a code change the benches ran a code that the part would not take (Noise). The T-network is now drawn alone as well and extracted with the channel's configurations, and the test copies are that extraction. The mid-step cases moved with it to the temperatures where the drawn trim changes code. Attempt: the model bench characterising the drawn copy too. Its bandwidth error against the transistors grew from 2.7 to 5.8% at slow and from 1.1 to 3.7% at tt (`signoff sim` of the model bench, 2026-12-23 at 17:05 to 17:16 UTC), so the model keeps the schematic copy.

## Supply rejection and headroom

- **5.4 nA per mV of supply ripple at 45 kHz with alike sinks and the vpd filter.** The servo's PMOS output stage follows avdd above its unity gain through the Miller capacitor, and the gate filter passed the ripple to the P sink alone. A faster Miller loop (5 uA, 1.5 pF) rang at 400 kHz, where the 16/16 cascodes put the folding-node pole. An NMOS output stage with a PMOS source load rests on avss instead: 0.9 nA per mV at typical, 1.85 to 1.91 at the slow and fast corners, where the rest comes from the 10% photodiode mismatch near 12 to 15 MHz.
- **The vcn reference stack did not fit 1.7 V at the hot corners.** A PMOS source, a PMOS cascode and the long NMOS diode left the cascode 21 mV under saturation at ss, 85 C. The cascode is gone; the CMFB takes up the few percent of sink current that the unmatched drain voltage costs.

## Servo

- **No headroom for a PMOS load stack.** Three strong-inversion PMOS devices needed 1.36 to 1.44 V of gate-source voltage with the kit's 1 V PMOS threshold. The first stage became a folded cascode with resistor loads.
- **Offset sigma of 0.25 to 0.28 mV in the first mismatch run, worst sample 0.67 mV.** The cascode threshold moved the folding node and so the resistor current, about 0.09 mV at the input per mV. Larger cascodes (256 um2), mirror devices (64 um2) and input pair (1200 um2) brought the sigma to about 0.15 mV.
- **Systematic offset of -0.115 mV at the fast corner.** The first stage had too little gain with 1 um cascodes. Longer cascodes brought it to -0.10 mV.
- **N sink channel noise above a few MHz.** The source capacitance shorted the degeneration. The N sink and its replica became 1/16 um devices in strong inversion.

- **Servo loop crossing 11% low after the hold and fast-acquire switches were added.** The transmission gates at the summing nodes (1/0.15 um NMOS, 2/0.15 um PMOS) sit near 0.95 V, where neither device conducts well when cold: 1.3 MOhm at ss, -40 C, 1.7 V, in series with the 2.4 MOhm input resistors. With a 4/0.35 um low-threshold PMOS each gate stays under 15 kOhm from 0.2 to 1.6 V at that corner.
- **Re-acquisition after power-down of 190 to 340 us in the normal servo mode.** With the ambient changed between 0 and 20 uA while the channel slept, the servo slewed at the rate that the saturated outputs drive through 2.4 MOhm, and the tail near the standing current settled slowly in weak inversion. The fast-acquire mode shorts two of the three input segments, which made the worst case settle within 1 mV 238 us after the bias returned (ss, -40 C, 20 to 0 uA, schematic core, controls driven from sources).
- **Folding resistors of 1.1 um that the kit cannot draw.** Magic's generator draws high-resistance poly in five widths only (0.35, 0.69, 1.41, 2.85 and 5.73 um). They are 1.41 by 2310 um now, the same resistance within 0.03% at tt and 3260 um2 instead of 2000.
- **Transimpedance 5.5 dB high at 50 uA of ambient at slow and 3.8 dB low at fast, with 27 kOhm sink degeneration.** The P sink's range was set by its degeneration. At slow (ss, -40 C, 1.7 V, high passives) the servo's output reached avdd at 35 uA, with xmoutsrc 129 mV into triode, and the sink carried 29.5 uA with 0.88 V across its 29.7 kOhm. The rest of the ambient flowed through RF, and at 50 uA inp reached 1.70 V with the OTA's xinp and xcasp1 in triode. At fast (ff, 85 C, 1.9 V, low passives) the source rose into the 1.03 V input common mode instead: the sink kept 71 mV of drain headroom at 35 uA and was 59 mV into triode at 50 uA. At 20 uA every one of these devices kept 184 mV or more, so the 0 to 20 uA row never showed it. Tried first: 11 kOhm (47 um) in the P sink, the N sink and the N sink's replica, which keeps the sink 215 mV and xmoutsrc 144 mV above saturation at 50 uA at slow. It doubled the sinks' transconductance at 20 uA, and the servo crossed at 9.67 kHz at fast (limit 8 kHz) with 68.7 degrees. The fix adds integrating and reference capacitors of 28 pF instead of 20 pF: crossings of 1.71 to 6.99 kHz and 75 degrees or more over the corners. The spread from 0 to 50 uA fell from 0.19, 5.50 and 3.80 dB to 0.017, 0.033 and 0.014 dB at tt, slow and fast. With 35 and 50 uA the eye had been 53.8 to 78.0% with 126 bit errors at tt, at slow with 35 uA and at fast with 50 uA, and at slow with 50 uA the output followed the inverted data. It is now 64.6 to 77.0% with no bit error. The cost is noise: the sinks now lead it at slow, and the noise at 20 uA rose from 11.1, 10.1 and 13.5 nA to 12.5, 11.2 and 14.0 nA. All figures are from `signoff sim` of the ambient, eye, loops and noise benches on the schematic at tt, slow and fast, and from operating points of the ambient bench's decks at 20, 35 and 50 uA.
- **Supply rejection of 3.9 nA per mV at slow once the servo was drawn.** The block's router laid its met4 lanes in alphabetical order, so stage1, which follows avdd through the folding resistors, ran beside the P sink's source (32 fF), and a stage1 column stood in the sinks' channel for its power-down switch (15 fF more). Ripple on the sink's source is input current on inp alone. Removing single couplings from the extracted netlist showed that this one took the figure from 2.3 to 3.9 nA per mV. The lanes now follow an order in which the sinks' nets lie farthest from the amplifier's, with a free lane between groups, and the switch stands with the amplifier: 2.36 nA per mV at slow (`signoff sim` of 2026-12-22 at 18:45 UTC), against 2.5.
- **Supply rejection of 2.56 nA per mV at slow after the input segments were resized.** With the input resistors cut into segments of about 45 um, the new 570 and 910 kOhm segments moved every tap and column of the two input stacks, and the slow corner's figure went from 2.31 to 2.56 nA per mV (CI run of 2026-12-22 at 19:59 UTC). Removing the servo's signal-to-signal couplings from the extracted netlist gave 1.97, but no single coupling or group of the largest accounted for it: they partly cancel between the two sides. With segments of about 40 um the drawing gives 1.92 (`signoff sim` of 2026-12-22 at 20:47 UTC). The figure depends on the servo's routing to a few tenths of a nA per mV, which the row's margin must cover.

- **Acquisition after power-up 240 us slower with the servo's cascode replica at a full quarter of the tail.** Four tail units in series under the replica, for a quarter of the tail, with 1.3 MOhm above it kept the servo's cascodes above saturation at ff, 85 C, 1.7 V with high passives, but the startup bench at slow settled at 621 us on the schematic. The single 2/4 um device (a fifth of the tail) with 1.3 MOhm settles at 382 us, and four in series with 1.6 MOhm at 395 us; the single device with 1.3 MOhm leaves the servo's cascodes 334 and 347 mV above saturation at that crossing (`signoff sim` of the startup and headroom benches on the schematic, 2026-12-23 at 03:15 UTC). The single device stays, with 1.3 MOhm.

- **ready 54 us before the output settled after the first power-up at slow, with the N sink at two thirds of its replica's current.** The noise work stood both sinks at 0.67 uA without ambient (Noise), which lowers the sinks' transconductance and so the servo's loop gain at low ambient. The wake bench's first power-up at slow then settled at 527.9 us on the extracted blocks, against ready at 473.5 us (`signoff sim`, 2026-12-23 at 03:27 UTC). On the schematic at slow it settled at 483 us with that replica and 13 kOhm sinks, 475 us with that replica and 11 kOhm, 341 us with a replica equal to the sink and 13 kOhm, and 335 us with both as before the noise work (03:30 to 03:34 UTC). The replica is the sink again, over the same 13 kOhm, and the first power-up at slow settles at 412.5 us on the extracted blocks (03:41 UTC). The noise at fast rises by about 0.15 nA with it (Noise).

## Power-down

- **CMFB divider left on in power-down.** The vcm divider of the CMFB runs from avdd to avss inside the drawn core and drew about 1.1 uA, most of the power-down current at first. A switch now opens its lower end, with bias_on brought into the core as a pin.
- **ready 92 us before the output settled after the first power-up at the slow corner.** The sequencer's fast phase was 8 cycles (244 us), which covered every wake-up from power-down, but after a power-up the P sink's gate starts at 0 V. With the ambient at 0 the output error is only the N sink's standing current through the feedback (40 mV), so the integrator needed about 200 us to bring the gate up to its threshold before the loop acted. The fast phase is now 11 cycles.
- **The sequencer's testbench failed ready's timing after short pd pulses.** With 12 cycles from wake to ready, random pd pulses shorter than 3 cycles ended before the sequencer reached its power-down state, or were not seen by the synchroniser, so ready rose a cycle late or on the earlier schedule. The reference model agreed with the RTL at every cycle. The timing of ready is now checked after pd pulses of 3 cycles or more, which the datasheet states as the shortest power-down.
- **ready 75 us before the output settled after the first power-up at slow, with the 28 pF integrator.** The larger integrating capacitors that keep the servo's crossing under 8 kHz with 11 kOhm sinks made the fast phase 1.4 times slower, and after reset, when the P sink's gate starts from 0 V, the output reached 1 mV of its settled value at 548 us against ready at 474 us (CI run of 2026-12-22 at 19:01 UTC). Longer counts would have taken the wake-up past 600 us. The input segment at the output is now 570 kOhm and the two that fast acquire shorts 910 kOhm each, so fast acquire is 4.2 times faster and keeps the earlier time constant: settled at 413 us, ready at 474 us (`signoff sim` of the wake bench at slow, 2026-12-22 at 19:52 UTC).

## Noise

- **Noise of 14.13 nA at fast and 14.14 nA at ff, 85 C, 1.7 V with low passives, against the 13.5 nA aim.** The noise budget (doc/noise_budget.md) put a third of the power in the servo's sinks at every corner, and at slow and fast 1.7 to 2.6 nA of the bias cell's vbp noise in the 1 to 10 MHz band, which the photodiode's and the dummy's unequal capacitance at those corners appears to turn differential (at tt, where they match, the same lines give under 0.15 nA). Three changes that add no current went in, of which the N sink's current was taken back later (Servo): 6 pF from vbp to avdd at the folding sources, the N sink at two thirds of its replica's current (0.67 uA), and 13 kOhm instead of 11 kOhm under both sinks. The noise was then 12.73, 9.88 and 13.45 nA at tt, slow and fast and at most 13.46 nA at the crossings (`signoff sim` of the noise bench on the extracted blocks, 2026-12-23 at 00:55 to 00:58 UTC).
- **Attempt: the N sink's replica and 13 kOhm without the vbp filter.** 12.74, 9.97 and 13.60 nA at tt, slow and fast (`signoff sim`, 2026-12-23 at 00:53 UTC), so fast missed the aim by 0.10 nA until the filter went in.
- **Attempt: input devices of 200/0.18 um instead of 200/0.25 um**, with the N sink's replica. The shorter pair has more gm/ID and less gate capacitance, and the noise fell to 12.82, 10.14 and 13.65 nA at tt, slow and fast, but part of that was a slower channel: the bandwidth fell to 9.75, 9.08 and 8.02 MHz and the eye to 64.7% at tt and 69.7% at slow, against 10.24, 9.42 and 8.36 MHz and 70.8 and 73.1% in the CI run of 2026-12-22 at 20:49 UTC. The pair's lower gm/gds lets the folding node take signal current, as the pair's own comment warns. Not kept (`signoff sim` of the noise, ac and eye benches, 2026-12-23 at 00:37 to 00:51 UTC). 200/0.15 um gave 12.13 nA at fast on the schematic with the same kind of loss, and was not drawn.
- **Attempt: a 6.7 pF NMOS capacitor on vbn at the OTA tail.** It took the schematic's noise at fast from 13.05 to 13.00 nA. Too little for a second new row in the core, and a vbn capacitor to avss sits in weak inversion at the slow corner, so it was not built.
- **The 10 nA stretch row is missed at every corner (12.96, 10.03 and 13.65 nA at tt, slow and fast; it was 9.88 nA at slow with the N sink at two thirds of its current).** At tt and fast the budget shows no path within the current budget. In the 1 to 10 MHz band, the equalizer's boost of the amplifier's own white noise is 10.13 nA at tt and 10.51 at fast, so even noiseless sinks, servo and bias would leave 10.35 and 11.07 nA over the whole band. Of that, RF1 and RF2 (6.0 nA at tt) are fixed by the 92 dBOhm transimpedance, and the input pair (7.2 nA) halves its share only with twice its 210 uA tail, which the 300 uA supply row cannot carry. The sinks' floor is about 4kT/R at 20 uA, and their degeneration is held under about 13 kOhm by the 50 uA ambient range, with a switched range ruled out (design review, finding N4). The ambient's own shot noise at 20 uA, referred the same way, is 15.1 nA at tt, so the light's noise would exceed a 10 nA receiver anyway. The changes above are the attempts toward it, with 12.73 nA at tt and 13.45 nA at fast as the best figures, on a design that was not kept.

- **13.60 nA at fast once the noise, headroom and supply changes were joined.** With the weaker common-mode loop of 1.5 uA CMFB tails, the bias cell's share of the 1 to 10 MHz noise at fast rose from 1.51 to 2.08 nA, most of it the vbn reference (xnref). On the schematic at fast a filter on vbn took the noise from 12.85 to 12.73 nA with 1200 um2 of NMOS gate, 12.75 with a 5 pF MIM and 12.78 with 400 um2 of NMOS gate, and a 90 kOhm resistor from iref to vbn in place of 18 kOhm changed nothing (12.85). The 1200 um2 filter is in the bias cell. With it and with five output sinks a side again (Amplifier core), the noise is 13.495 nA at fast and 13.501 nA at ff, 85 C, 1.7 V with low passives on the extracted blocks (`signoff sim` of the noise bench, 2026-12-23 at 03:20 UTC), With the N sink's replica equal to the sink again (Servo), the noise is 13.647 nA at fast and 13.651 nA at that crossing (`signoff sim`, 03:36 UTC), and the 13.5 nA aim is missed by 1.1%.

- **Noise of 15.09 nA at tt, 85 C, 1.9 V and 15.08 nA at 1.8 V, against the specification's 15 nA.** No case ran typical transistors at 85 C, and the trim's test copies were the schematic T-network, whose zeros sit about 1% above the drawn network's. With the drawn network the nearest code there is RT 3, CT 2, the highest boost of the table (2.74), and the boosted feedback impedance raises the noise over the top of the band. RT 2, CT 2 gave 14.35 nA at 1.9 V. Fix: RTY, about 0.7 kOhm under RTX and shorted by ct0, so that CT code 2, which serves typical passives at every temperature, runs at a boost of 2.14 to 2.56, with C0 and C1 resized so that codes 1, 2 and 3 keep their zeros, and the trim reads the drawn network (Trim). The noise at tt, 85 C is then 14.42 nA at 1.9 V and at 1.8 V (RT 3, CT 2, boost 2.55), and 12.42, 10.02 and 13.64 nA at tt, slow and fast; the bandwidth at tt fell from 10.25 to 9.80 MHz, the eye rose from 70.5 to 71.5%, and the phase margin at tt stays at 47.9 degrees, held by CT code 1 (`signoff sim` of the noise, ac, eye and loops benches, extracted, 2026-12-23 at 17:02 to 17:11 UTC). The crossing tt_hot (tt, 85 C, 1.9 V) keeps the case in CI.

## Benches

- **Noise of 11 uA rms.** The bench's LED pole resistor made thermal noise that the LED transconductance turned into photocurrent. It models light, not a part, so it is noiseless now.
- **Differential loop phase starting at -146 degrees.** Below about 10 kHz the servo path through the same OTA inputs dominates the loop seen there. The differential sweep starts at 100 kHz, and the servo loop is measured on its own at the P sink.
- **Start-up run without a sample at t = 0.** ngspice with `uic` writes its first point at 2 ns. The ramp now starts from the operating point of a dead supply, which gives a sample at t = 0. Note that this state is not all zeros: the ambient photocurrent and the bench reference still flow, and leave the outputs at 0.42 and 0.50 V at typical.
- **Wake bench stopped at 65 ns with the kit's pd2nw diode as the photodiode.** ngspice reported a timestep too small on a code-pin source, and the operating point of the channel with that diode landed in a wrong state (inp at 0.09 V). The bench's photodiode is a junction model of its own, 4 pF at its 0.75 V bias, and the run starts from a dead supply.
- **Wake bench of 25 to 30 minutes a corner with a 1 MHz sequencer clock.** Each clock edge cost about 0.7 s of simulation with the sequencer on transistors, and the run needs 1.6 ms. On the node's 32.768 kHz clock the same run takes under 3 minutes.
- **The sequencer's flip-flops miscounted on transistors.** The kit's standard-cell netlists carry no diffusion capacitance, and with time steps of 1 ns a flip-flop toggled twice on one edge. The decks that clock the sequencer put a breakpoint every 0.1 ns for 5 ns after each clock edge.
- **Every bench about 7 times slower with the sequencer in the channel.** The standard cells dominate the device evaluation, and each of the trim's thirteen operating points needed gmin stepping. The trim now reads all codes from one copy of the T-network per code and one AC point, and the transient benches use KLU.
- **Model bench exited at the fast corner in CI.** It treated a failed dynamic gmin stepping as an error unless a transient operating point followed; at fast ngspice recovered by true gmin stepping instead, which is as converged. A failed step now passes only when a later method of the same operating point completes.
- **CI over its 30 minute aim** (37 min 24 s in the CI run of 2026-12-22 at 03:43 UTC, 31 min 53 s and 40 min 0 s in those of 06:24 and 07:05 UTC). The sequencer's standard cells in every bench make each run three to five times slower. A stand-in that tied the sequencer's outputs to their reset levels in every bench but startup and wake brought CI to 21 min 43 s (CI run of 2026-12-22 at 05:28 UTC), with the same eye and offset figures as the gate-level netlist on the same core, but it was taken out again: finding P3 of the design review is covered by every row at every corner with the sequencer's gate-level netlist in the channel, and the stand-in would have left that to the startup, wake and model benches. The gate-level netlist now stays in the benches where the sequencer's state moves, in the ac bench at every corner of both configurations and in psrr, and the others take the stand-in again (next entry).
- **Where the CI time went, bench by bench.** Each bench was run alone at tt with `signoff sim signoff/iritia.toml BENCH --corner tt -j 1` on 2026-12-22 between 16:45 and 17:10 UTC, on the drawn core of commit 0912b44, once with the gate-level netlist and once with the reset-state stand-in, one or two runs at a time on a machine shared with other simulations (load 6 to 14 on 8 cores). The seconds are per run, post script included, from `tools/ci_times.py` on those runs' folders. The counts are the runs of one CI run, at every corner, ambient value and mismatch sample, with those of the crossings and of the planted faults after the plus sign.

  | bench | runs | gate-level (s) | stand-in (s) | figures at tt, gate-level | stand-in |
  |---|---|---|---|---|---|
  | loops | 6 | 557 | 77 | pm_diff 45.102, pm_cm 86.979, pm_servo 85.446 deg, servo corner 1.7845 kHz (0 uA) | 45.105, 86.978, 85.446, 1.7845 |
  | offset | 186 + 6 | 16 | 3 | 0.032004 and 0.033136 mV (0 and 20 uA, no mismatch) | 0.032006, 0.033136 |
  | eye | 3 + 13 | 160 | 34 | 72.471%, 0 bit errors | 72.471%, 0 |
  | noise | 3 | 32 | 6 | 11.587 nA | 11.587 |
  | ambient | 3 | 34 | 6 | spread 0.0049 and 0.184 dB | 0.0049, 0.184 |
  | supply | 3 | 17 | 3 | 294.22 uA | 294.22 |
  | psrr | 3 | 29 | 5 | 1.2021 nA/mV | 1.1001, so it stays gate-level |
  | ac | 6 + 26 | 33 | not run | gate-level | |
  | startup | 3 | 49 | not run | gate-level | |
  | wake | 3 | 650 | not run | gate-level | |
  | model | 3 + 3 | 60 | not run | its own decks | |

  The stand-in's figures agree with the gate-level ones within the spread that the trim printout shows from run to run (its zero error read 0.953, 1.007 or 1.0083% at tt with either netlist), except psrr. That figure is the peak of a small differential residue at 13.3 MHz and moves with the path by which ngspice reaches the operating point: the gate-level deck of that run, run again in ngspice with reltol 1e-6, gave 1.2858 nA/mV, and a stand-in with the netlist's own output buffers gave 1.0995 at the default tolerance and 1.2021 at the tight one. It is known to about 0.2 nA/mV against its 2.5 nA/mV limit, and its bench keeps the gate-level netlist, which costs about 90 s of CPU a CI run. The mismatch samples of the offset row were run with the stand-in only (3 s each).

  Each configuration runs on all 8 cores, so the three side by side held up to 24 simulations on 8 cores. Over the whole CI run these benches came to about 9,700 s of CPU in signoff/iritia.toml and 2,900 s in the crossings, and come to about 3,800 and 1,300 s with the stand-in; the flow, the logic bench, the extractions and LVS are not counted. The wake runs stay the longest (650 s at tt) and signoff queues them after every other row of signoff/iritia.toml, and the planted faults run after all rows. `make test` now starts the core and crossing configurations at a lower priority, so that they take the cores that signoff/iritia.toml leaves idle. The CI time is estimated at 19 to 23 minutes from these figures: about 4 minutes for the 1,700 s of CPU queued ahead of the wake runs on 8 cores, 11 to 13 minutes for the wake runs themselves, 3 to 4 minutes for the faults (two rounds of the model bench on 2 cores and a fresh extraction), and 1 to 2 minutes of unit tests and drawing first. Counted the same way, the gate-level benches came to about 13,000 s of CPU, 27 minutes on 8 cores, against the 32 and 40 minutes that CI took, so the estimate may run a few minutes short. No whole CI run was made to check it.
- **Loops runs that timed out on a slower, busier machine.** A clean-clone CI run on another 8-core machine left 4 of the 13 crossing loops runs unfinished after signoff's 30 minutes. Each run solves 96 operating points, because ngspice solves the operating point again for every ac command (six a code), and each of those failed its direct Newton iteration before dynamic gmin stepping converged. The bench now skips the direct iteration and solves with KLU (`.option klu noopiter`): the sixteen codes at fast_cold took 3 min 30 s against 6 min 38 s, with pm_diff 47.91 against 47.87 degrees, the difference of the solver's pivoting (`signoff sim signoff/crossings.toml loops --corner fast_cold -j 1`, 2026-12-23 00:16 and 00:26 UTC, load 3 to 6 on 8 cores, extraction included). The crossing rows run the bench once for each CT code and its four RT codes (`ctcode`), about 1 min a run, and the locked rows of signoff/iritia.toml keep the sixteen codes in one run.
- **Wake runs of 11 minutes and more a corner.** The bench held three wake-ups in one transient of 2330 us, most of its steps at the clock edges, where the flip-flops need 0.1 ns breakpoints. It now holds one wake-up a run (`wakecase`), so the three run side by side: the first power-up from a dead supply, and the two power-downs from the operating point under reset, which is the settled channel. pd falls at the same phase of the clock as before, which the wake-up time depends on by up to a period: the ambient-rise case gave 538.55 us at tt against 538.5 us in the single run, and the power-down current 0.0385 uA against 0.0389 uA. With pd falling 20.1 us after a rising edge instead, the ambient-fall case gave 529.2 us at tt. Run times at tt were 4 min 25 s, 7 min 16 s and 6 min 50 s for the three cases, and 7 min 14 s for the ambient-rise case at slow (`signoff sim signoff/iritia.toml wake --at wakecase=N -j 1`, 2026-12-23 00:23 to 00:47 UTC, load 4 to 6).
- **Offset runs spend most of their time reading the netlist.** One mismatch sample took about 15 s, of which the two trim operating points, the trim's AC point and the 50 us transient were 6 s (ngspice's own timers, tt, 2026-12-23 00:50 UTC); the rest is reading the kit's models and the extracted blocks, which every run does. Skipping the direct Newton iteration saves about 3 s a run. The 186 runs are the locked row's 30 samples at three corners and two ambient values.
- **The lead across RF1 drawn at 4.8 um after it was set to 4.85 um.** A `signoff sim` run took the core's extraction from a drawing made before the change, because `make layout` had not been run since. CI draws the core from the sources and was not affected. `make sim` now draws the core first.
- **No lead size gives both thin margins room.** At the highest-boost code (RT 3, CT 1) the differential loop has its least phase margin, and the trim chooses the same code at ff, 85 C, 1.7 V with high passives, where the eye is thinnest. On the extracted core with the lead across RF1 at 4.8 um (decks from `signoff sim` with the sequencer's outputs tied to their reset levels, the leads' sizes changed in the extracted netlist, run in ngspice), the phase margin at slow with 20 uA and the eye at that crossing were: CF 4.8 um 44.99 degrees and 50.15%; 5.0 um 45.32 and 49.75%; 5.2 um 45.67 and 49.34%; 5.5 um 46.22 and 48.72%; with CF at 4.8 um and the lead across RF2 at 3.2 um 45.23 and 49.73%, at 3.6 um 45.50 and 49.26%. Each tenth of a degree costs about a tenth of a point of eye, since the extra damping slows the same code that sets the eye. The leads stay at 4.85 and 2.8 um, which gave 45.06 degrees at slow (45.10 at tt) and 50.05% in the CI run of 2026-12-22 at 06:24 UTC. More margin on both would need a change to that code's boost, not to the leads; that was not tried.
- **Operating-point raw file rejected for a repeated name.** ngspice writes the first vector of a plot without a scale twice. The reader now accepts exactly that copy and still rejects any other repeat.
- **Offset samples stuck with the servo off, 0.28 to 0.48 V at 20 uA ambient, after the bias cell was drawn.** With only the bias extracted, the offset bench's operating point failed gmin and source stepping in 3 of 30 samples at tt (2 of 30 with seed 2), ngspice fell back to a transient operating point, and the channel settled with the P sink's gate near 0.2 V and inp near vpd. The schematic bias gave no such sample in 60 (the default seed and seed 2). The extracted netlist changes every sample's draws and the solver's path; with the servo drawn as well, none of the 60 samples at tt fell back. `.option rshunt=1e12` let the one sample that was tried converge in true gmin stepping. The offset bench now writes its inputs and outputs, and for a run whose inputs sit outside 0.35 to 0.70 of avdd or more than 20 mV apart, which is where such a sample lands, its post step prints the inputs' distance from the working state in mV in place of the offset, so a wrong state fails the row instead of being read as an offset.
- **The bias fault no longer caught by the model's bandwidth.** With the bias cell and the servo drawn and the servo's sinks at 11 kOhm, the channel with the doubled NMOS reference kept the model's own bandwidth above 7 MHz at tt and slow, and at fast the model bench stopped on a transistor response that never fell 3 dB (CI run of 2026-12-22 at 19:01 UTC). The transistor channel's noise shows the fault plainly, 143 to 348 nA against 15 over the three corners (the fault's noise runs of 2026-12-22 at 19:58 UTC), so the fault is now judged on the noise row.
- **CI under its aim with the stand-in back.** In the CI run of 2026-12-22 at 20:49 UTC (commit 2caab7d) the whole of `.ci/run` took 26 min 13 s on 8 cores, with the core, bias cell and servo drawn and the loops bench added at the crossings. `python3 tools/ci_times.py` on that run's folders gives 21 min 48 s for `signoff/iritia.toml` from start to report; its longest benches were wake (3 runs, 2,203 s of run time, 763 s the longest), offset (186 runs, 1,282 s) and loops (6 runs, 1,259 s).
- **The bias fault no longer caught by the noise row.** With vcp from a diode stack of cascode fingers, the channel with the doubled NMOS reference runs at half its currents (151 uA at tt) without a bias collapsing, and its noise stayed at 12.89 nA at tt (fault run of the `make test` run started 2026-12-23 at 01:51 UTC) and 13.12 nA on the design as it stands, while its eye closed to 29.6% with no bit errors and its bandwidth fell to 8.19 MHz (`signoff sim` of the supply, noise, ac and eye benches with the patch, 2026-12-23 at 03:50 UTC). The fault is judged on the eye row now.
- **The model's noise 81% off at fast.** The model bench's transistor channel gave 63.3 nA at ff, 85 C, 1.9 V against 13.6 nA in the noise bench (`make test` run started 2026-12-23 at 01:51 UTC). The same deck with the sequencer's reset-state stand-in gave 13.4 nA, and so did the gate-level deck with `.option rshunt=1e12`; tying hold, fast or bias_on to the rails, with the sequencer's cells still in the deck, left 63 nA. Nodes in the standard cells that only leakage holds made the noise analysis ill-conditioned at that corner. The bench's transistor deck carries the 1 TOhm shunt, and the model bench at fast gives a noise error of 10.71% (`signoff sim`, 2026-12-23 at 03:22 UTC).
- **CI of 85 minutes against 30, and runs of 15 to 18 minutes against 10.** The clean-clone CI run of 2026-12-23 at 04:06 UTC (commit 4eed08a) took 85 min on 8 cores: signoff/iritia.toml 69 min 22 s and signoff/crossings.toml 83 min 23 s from start to report, core 2 min 27 s, bias 1 min 18 s and servo 4 min 39 s (`python3 tools/ci_times.py` on that run's folders). The model's PRBS15 record (two ngspice runs at a time) ran beside it for its first 41 minutes and the trim sweep's transistor check (one) for all of it. Every run took three to five times its time in the CI run of 2026-12-22 at 20:49 UTC: an offset sample 33 s on average against 7 s, a loops run of sixteen codes 756 s against 210 s. The five configurations start together and each runs 8 simulations, so up to 40 ran on 8 cores, and the crossings' 104 runs, at nice 5, waited behind iritia's. The slowest run of each bench in that run: in iritia, loops 15 min 53 s (slow, sixteen codes, as the locked phase-margin rows need), wake 15 min 13 s, model 9 min 33 s, eye 7 min 8 s, ac 4 min 49 s, startup 3 min 46 s, psrr 3 min 13 s, ambient 2 min 14 s, noise 1 min 38 s, offset 63 s, supply 44 s; in the crossings, eye 17 min 52 s (slow_hot), ac 14 min 57 s, loops 7 min 25 s (one CT code), noise 69 s; in core, bias and servo, 18, 3 and 18 s. Run alone on the same machine, `signoff run signoff/crossings.toml` on a clean clone of commit 86df16b took 36 min with drawing, against its 83 min inside CI. The CI time stands in `signoff/pending`. Ways to bring it down that were not built: fewer simulations at once than cores across the five configurations, and the crossings' ac bench on the reset-state stand-in, which finding P3 of the design review keeps gate-level.
- **CI of 37 minutes against 30, with nothing beside it.** The clean-clone CI run of 2026-12-23 at 17:38 UTC (commit 468ef4d), with the crossing tt_hot added, took 36 min 54 s on 8 cores: signoff/iritia.toml 31 min 18 s and signoff/crossings.toml 36 min 1 s from start to report, core 34 s, bias 16 s and servo 1 min 17 s. The slowest run of each bench: in iritia, wake 9 min 6 s, loops 5 min 20 s (sixteen codes in one run), model 3 min 5 s, eye 2 min 57 s, startup 1 min 53 s, flow 1 min 49 s, ac 1 min 35 s, psrr 85 s, ambient 57 s, noise 32 s, offset 27 s, logic 17 s, supply 14 s; in the crossings, eye 8 min 43 s (slow_hot), ac 6 min 46 s, loops 2 min 33 s (one CT code), noise 21 s; in core, bias and servo, 2, 1 and 5 s (`python3 tools/ci_times.py` on that run's folders). The next clean-clone run, of 18:37 UTC (commit 303a30d, records only), took 42 min 26 s with the same figures, its slowest runs wake 9 min 21 s and the crossings' eye 9 min 18 s. A third, of 19:26 UTC (commit 232780a, records only), took 50 min with the same figures, and there two runs passed 10 min: wake after reset at tt, 11 min 5 s, and the crossings' ac at ff, -40 C, 1.7 V with low passives, 10 min 32 s. The same simulations took a third longer from one run to the next on this machine, so the wake bench, one wake-up a run, and the gate-level ac bench at the crossings are the runs to split or shorten first. A fourth, of 21:26 UTC (commit 988d89f, documents only), took 47 min with the same figures, and the same two runs passed 10 min: wake at tt after a power-down with rising ambient, 10 min 52 s, and the crossings' ac at ff, -40 C, 1.7 V with low passives and 20 uA, 10 min 10 s. In that run `make test` had both long configurations running side by side, sixteen ngspice processes on eight cores, and the crossings' processes at nice 5 took about a quarter of a core each; the same ac deck with 4.4 pF, two at a time on the otherwise idle machine at 21:20 UTC, took about 2 min. The whole run stays over its 30 minute aim and in `signoff/pending`.
