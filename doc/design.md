# Design notes

The channel is built from the blocks below, one hand-written subcircuit each. The datasheet gives the pins, the operating conditions and the electrical characteristics; these notes give the reasons for the parts that a user of the IP does not see.

## Blocks

| cell | file | content |
|---|---|---|
| `iritia_rx` | cells/iritia_rx.spice | top level, joins the loop-break pins, holds the sequencer |
| `iritia_channel` | cells/iritia_channel.spice | core, servo, bias, dummy 4 pF MIM on `inn`, input ties to vpd, vpd filter |
| `iritia_core` | cells/iritia_core.spice | the drawn core: OTA, CMFB and both T-networks |
| `iritia_ota` | cells/iritia_ota.spice | fully differential folded cascode, NMOS input pair |
| `iritia_cmfb` | cells/iritia_cmfb.spice | differential-difference pair, vcm from a 0.56 avdd divider that power-down opens |
| `iritia_tnet` | cells/iritia_tnet.spice | RF1, RF2, leads across each, CT code 0 lead, three CT segments, RT base and two binary segments, and RTX and RTY under them for CT codes 1 and 2 |
| `iritia_servo` | cells/iritia_servo.spice | active-RC integrator with an NMOS output stage, alike P and N sinks, hold and fast-acquire switches |
| `iritia_bias` | cells/iritia_bias.spice | mirror tree from `iref`, stopped by bias_on |
| `iritia_seq` | rtl/iritia_seq.sv, cells/iritia_seq.spice | the wake-up sequencer; the SPICE netlist is generated from the flow's gate-level netlist by `make seq-netlist` |
| `iritia_rx` model | model/iritia_rx.va | Verilog-A model of the channel, compiled by OpenVAF (`make model`) |

## T-network and trim

Codes 1, 2 and 3 give C0 + C1, C0 + C2 and C0 + C1 + C2, with C0 switched in by either CT bit through two parallel switches, so code 0 alone opens every segment. The four RT codes of each CT code span 12 to 15% of zero, and each CT is sized so that its zeros continue the table. Code 3 serves low passives, at boosts of 2.22 to 2.74. Code 1 serves the high-RC end (hot, high passives). There a boost of 2.7 left the loop 45 degrees and its peaking held the eye to 50%, so RTX, about 3 kOhm under the RT string and shorted by ct1, runs code 1 at a boost of 1.92 to 2.17. Code 2 serves typical passives at every temperature. At 85 C the trim takes its highest RT code, where a boost of 2.74 raised the noise to 15.1 nA, so RTY, about 0.7 kOhm under RTX and shorted by ct0, runs code 2 at a boost of 2.14 to 2.56. At typical the twelve peaking codes of the drawn network put their zeros 3.0 to 7.3% apart over a span of 1.68, the widest step between the top of code 2 and the bottom of code 1, so the nearest zero is within 3.6% of the LED pole over the whole table (trim printout of the ac bench at tt in the CI run on a clean clone of 2026-12-23 at 17:38 UTC, commit 468ef4d, extracted).

The trim searches a test copy of `iritia_tnet` (`benches/trim.inc`). It takes the shunt current as the difference of the currents at both ends of the copy, because the leads across RF1 and RF2 carry part of them. The copy is the T-network as drawn in the core, drawn alone as a cell of the channel's configurations and extracted with them, because the drawn network's zeros sit 0.6 to 0.9% under the schematic's (the capacitance that the drawn plates and routes add on J and on the segments), and at tt, 85 C the schematic picked a different code from the one nearest the pole. The model bench characterises the schematic copy; with the drawn copy the model's bandwidth error against the transistors grew from 2.7 to 5.8% at slow.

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

The wake bench runs the whole channel on transistors with the sequencer as the flow's gate-level netlist on the kit's standard-cell transistors from dvdd, and the photodiode as a junction with 4 pF at its bias. Each run holds one wake-up. The first power-up releases reset 30 us after a 10 us supply ramp. The two wake-ups from power-down start from the settled channel at 0 or 20 uA of ambient, release reset at 30 us, hold pd high for 250 us from 81 or 87 us and move the ambient to 20 or 0 uA 150 us after pd rises, once the bias is off. The operating point under reset is the settled channel, so the servo enters power-down settled, as it would from READY. pd falls 10.8 us (ambient rising) and 16.3 us (ambient falling) after a rising clock edge, because the phase of that fall moves the wake-up by up to a clock period. Its clock carries a breakpoint every 0.1 ns for 5 ns from each edge: the kit's standard cells have no diffusion capacitance, and with longer time steps their flip-flops race through.

## Sequencer and flow

`rtl/iritia_seq.sv` is checked by the logic bench (`benches/logic/run.py`, a command bench with no corners): a cycle-level testbench in Icarus against a reference model (`seq_tb.sv`), a reset test in Icarus that counts every x or z output after reset with pd and the clock in any state (`reset_tb.sv`), and the RTL in ngspice through d_cosim around the compiled Verilog-A model of the channel (`channel.sp`), which checks the output against its settled value whenever ready is high. The flow bench (`flow/run.sh`) takes the RTL through the kit's stock OpenROAD flow for sky130hd with CORNERS = slow fast (ss, -40 C, 1.60 V and ff, -40 C, 1.95 V), a 5% derate on cells and nets and a hold margin of 0.1 ns, and reads violations and the worst setup and hold slack at each corner from its final reports. The clock is constrained at 100 ns, well beyond the 30.5 us it runs at. `make seq-netlist` reruns the flow and regenerates `cells/iritia_seq.spice` from its final netlist (`tools/seq_spice.py`), leaving out taps, fills and decaps and adding 1 fF of wire load to each net.

## Model

`model/iritia_rx.va` is the channel written as its loop, compiled by OpenVAF (`make model`). Each side has the OTA's transconductance with a second pole, gate and output capacitance, output conductance and input noise (white and flicker), the T-network with RF1 and RF2, their leads and the code-0 lead, and RT and CT for each of the twelve peaking codes, with 128 kOhm across the outputs. The servo is its integrator (input resistance, integrating and reference capacitors, fast-acquire ratio), the gate filter and two degenerated sinks with an EKV law. bias_on, hold and fast act as in the transistor channel, and a first-order core start-up follows bias_on.

The model bench (`python3 -m model.bench`, a command bench on iritia_core, iritia_bias and iritia_servo) characterises the blocks at each corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the extracted core is what it reads: the differential admittances of the core between its three port pairs with the loops closed for DC only, the T-network's copy at all sixteen codes, `.noise` of the core's short-circuit output current, the servo's sink law, integrator and filters, and the core's start-up. It fits the model's parameters from those runs (`model/fit.py`, `model/characterise.py`), trims as `benches/trim.inc` does, and compares the model with the transistor channel at LED poles of 1.6, 3 and 4.4 MHz, on noise and on the servo's corner. `make prbs15` and `make trim-sweep` run the model for the records too long for CI (prbs15.md, trim_sweep.md).

## Headroom

`make headroom` takes an operating point at every corner, crossing and mid-step case on the schematic and prints the margin of every current source, cascode and amplifying device above its saturation voltage (headroom.md, made on 2026-12-23 at 18:35 UTC on the design as it stands). Every device keeps 100 mV or more; the least is 108 mV, the bias cell's vbp reference at slow and at ss, -40 C, 1.7 V with low passives.

The folding nodes' drop below avdd is set by devices, not by a resistor. In the bias cell vcp comes from a diode of 36 cascode fingers in series at 2.5 uA, whose short-channel threshold follows the OTA's cascodes over process and temperature, so the folding nodes sit 0.37 to 0.52 V under avdd. A 210 kOhm poly resistor did this before and left the cascodes 49 mV above saturation at ff, 85 C, 1.7 V with high passives and the folding sources 87 mV at ss, -40 C, 1.7 V with low passives. In the servo the cascode replica runs through 1.3 MOhm instead of 1.6 MOhm, which gives its cascodes 334 mV at the hot crossing with high passives, where they had 35 mV.

## Departures from the specification's architecture

- The servo's transconductor is its 2.4 MOhm input resistors into an active-RC integrator, not a subthreshold transconductor. They isolate the outputs and make the integrator linear over the whole swing, so start-up slews in well under 1 ms.
- The servo steers the P sink only. The N sink is alike to it (100/1 um with 11 kOhm) and its gate sits at the standing current of a replica through the same 270 kOhm and 20 pF filter. The servo's NMOS output stage rests on avss, so neither gate carries supply ripple, and steering the N sink as well would need a second output of the opposite sign for no gain in rejection. Offset of either sign is nulled by the P sink moving about its 1 uA standing current.
- The lead capacitance is split: 0.06 pF across RF1, 0.025 pF across RF2, and a lead across RF2 that two series PMOS switches connect at CT code 0 only. A single CF across the whole T-network meets the boosted feedback impedance and closed the eye at the hot corners.
- `iritia_tnet` has an avdd port for the code-0 lead's switches, and `iritia_rx` a vpd pin.
- The vcn reference has no cascode, because three devices in series do not fit 1.7 V at the hot corners.
