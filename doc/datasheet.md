# iritia: equalizing optical receive channel for SKY130

iritia is a fully differential transimpedance amplifier for visible-light links from phosphor-white LED luminaires. It turns the current of a 4 pF photodiode into a differential voltage at 92 dBOhm and places a zero of its feedback on the LED's 3 MHz pole, so the channel behind a slow LED passes 28 Mb/s NRZ without a separate equalizer. A slow servo removes ambient photocurrent and output offset. A power-down pin stops the channel, and a small sequencer on the node's 32.768 kHz clock brings it back in a stated time.

## Features

- Mid-band transimpedance of 91 to 93 dBOhm, trimmed zero within 3.3% of a 3 MHz LED pole at the sign-off corners and crossings
- Equalized bandwidth of 8.3 MHz or more behind the LED pole and 28 Mb/s PRBS7 eye open 66% or more at the sign-off corners (7.23 MHz and 56.5% at the worst crossings)
- Two-bit RT and two-bit CT trim of both T-networks, twelve peaking codes 3.0 to 7.3% apart over a zero span of 1.68
- 10.0 to 14.4 nA rms input-referred noise from 10 kHz to 10 MHz, 12.4 nA at typical
- Sensitivity of 443 to 578 nApp for a bit-error ratio of 1e-12 with the photodiode's shot noise at 20 uA of ambient, noise of 10 kHz to 10 MHz, and 1010 to 1264 nApp with the whole output band (model, PRBS15 record)
- Ambient light up to 20 uA removed by two alike degenerated sinks, transimpedance flat within 0.06 dB
- 294 uA from 1.8 V at typical, under 0.5 uA in power-down with the ambient light on
- Dummy input, photodiode return on a filtered supply, 2.1 nA or less of input current per mV of supply ripple
- Drawn core of 233 x 160 um (OTA with its vbp filter, CMFB and both T-networks)

The figures in this list come from the runs named under Electrical characteristics.

## Block diagram

```
  avdd -- 5 kOhm -- vpd (40 pF)       +------------- iritia_core (drawn) --------------+
                     |                |  tnet P: RF1 - J - RF2, leads, CT and RT at J   |
              photodiode (4 pF)       |                                                 |
                     |                |  iritia_ota (folded cascode)  ----------------- +--> outn
  inp ---------------+----------------+  iritia_cmfb (differential-difference pair)     +--> outp
  inn ---------------+----------------+  tnet N                                          |
                     |                +-------------------------------------------------+
              dummy 4 pF MIM
                     |                iritia_servo  integrator on outp and outn, sinks on inp and inn
                    vpd               iritia_bias   mirrors iref, stopped by bias_on
                                      iritia_seq    pd, clk, rst_n in; bias_on, hold, fast, ready out
```

## Architecture

The OTA is a folded cascode. Its 48 folding-source units and 8 common-mode share units carry the whole of its supply current, which returns through the input pair's tail and, through the cascodes, through the output sinks. The CMFB sets the share units so that the outputs sit at vcm, and its own tails are sized so that the share balances at the CMFB's reference current. The output sinks carry 26 uA a side, more than the 20 uA ambient and the servo's N sink together with room for mismatch: with 22 uA a side one mismatch sample settled with the servo off (design failure notes, Amplifier core). The servo, the bias cell and the dividers draw the rest.

The current budget below is taken from an operating point of the supply bench's deck on the schematic at tt (1.8 V, 27 C, no ambient light), with a 0 V source in the supply of each block and the drain currents of the OTA's devices (`signoff sim signoff/iritia.toml supply --schematic --corner tt`, 2026-12-23 at 03:18 UTC; the run gave 293.85 uA).

| block | path | current at tt (uA) |
|---|---|---|
| reference | iref pin into the bias cell, with the bench's 10 MOhm across it | 5.1 |
| bias cell | mirrors, cascode references and the 0.9 uA vref divider | 13.8 |
| OTA tail | folding sources, input pair, tail | 210.7 |
| output sinks | folding sources, cascodes, five sinks a side | 51.7 |
| output loads | folding sources, cascodes, feedback networks and servo input resistors to the servo's sinks | 1.4 |
| CMFB | load diodes, sense pairs, two 2.5 uA tails, the 1 uA vcm divider | 6.0 |
| servo | stages, cascode replica and sink bias | 5.2 |
| total | | 293.9 |

The folding sources carry 244.0 uA and the common-mode share units 19.8 uA, which is the sum of the OTA tail, the output sinks and the output loads. The specification's supply row allows 300 uA at every corner; the design's aim of 285 uA at tt is not reached (README, Status).

## Pins

| pin | direction | description |
|---|---|---|
| avdd, avss | supply | analog supply, 1.7 to 1.9 V |
| dvdd, dvss | supply | sequencer supply, equal to avdd |
| vpd | output | filtered supply for the photodiode's cathode (5 kOhm from avdd) |
| inp | input | photodiode anode |
| inn | input | dummy input, left open or tied to a matching dummy photodiode |
| outp, outn | output | differential output, common mode 0.56 avdd, drives 200 fF each |
| iref | input | 5 uA reference current into the pin |
| rt0, rt1, ct0, ct1 | input | trim code, CMOS levels; CT code 0 turns the peaking off |
| pd | input | power-down, synchronised inside; hold it high for 3 clk cycles or more |
| clk | input | 32.768 kHz clock for the sequencer |
| rst_n | input | asynchronous reset, active low; the reset state runs the channel |
| ready | output | high when the channel has settled after reset or power-down |

## Absolute maximum ratings

| parameter | min | max | unit |
|---|---|---|---|
| avdd, dvdd to avss | -0.3 | 1.98 | V |
| any pin | avss - 0.3 | avdd + 0.3 | V |
| current into inp or inn | | 60 | uA |
| junction temperature | -40 | 125 | C |

These are the kit's 1.8 V device limits and have not been characterised for this IP.

## Recommended operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| avdd, dvdd | 1.7 | 1.8 | 1.9 | V |
| temperature | -40 | 27 | 85 | C |
| iref | | 5 | | uA |
| photodiode capacitance | | 4 | | pF |
| ambient photocurrent | 0 | | 20 | uA |
| LED pole | | 3 | | MHz |
| clk | | 32.768 | | kHz |
| load on each output | | 200 | | fF |

The electrical characteristics are taken with a 4 pF photodiode and a 3 MHz LED pole. With 4.4 pF the equalized bandwidth falls to 6.64 MHz at ff, -40 C, 1.7 V with low passives and 20 uA ambient, under its 7 MHz row (the crossings' ac deck of the CI run of 2026-12-23 at 19:26 UTC, run again with 4.4 pF at 21:20 UTC). A 1.6 MHz LED pole fails at the sign-off corners (Choosing the trim code).

## Electrical characteristics

<!-- characteristics: generated by tools/datasheet_table.py, do not edit by hand -->

From the CI run on a clean clone of 2026-12-23 at 17:38 UTC (commit 468ef4d). Min and max are taken over the sign-off corners and the crossings, typ at the typical corner.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | From |
|---|---|---|---|---|---|---|---|
| Mid-band transimpedance | 100 kHz, differential, 0 and 20 uA ambient | 91.15 | 92.28 to 92.31 | 93.17 | >= 90 | dBohm | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Equalized bandwidth | -3 dB from LED drive, 3 MHz LED pole, trimmed | 7.225 | 9.753 to 9.795 | 10.18 | >= 7 | MHz | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Peaking | equalized response above its 100 kHz value | 0 | 0.06053 to 0.07362 | 0.4526 | <= 1.5 | dB | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Input-referred noise | 10 kHz to 10 MHz, 20 uA ambient | 10.02 | 12.42 | 14.42 | <= 15 | nA | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Vertical eye opening | 28 Mb/s PRBS7, 86.4 nApp over 20 uA; worst inner opening at the best phase over the distance between the mean one and zero levels | 56.5 | 71.45 | 76.12 | >= 50 | % | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Bit errors | two PRBS7 periods | 0 | 0 | 0 | <= 0 |  | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Transimpedance spread | 0 to 20 uA ambient | 0.0342 | 0.0342 | 0.0511 | <= 1 | dB | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Transimpedance spread | 0 to 50 uA ambient | 0.0762 | 0.0768 | 0.1598 | <= 1 (stretch) | dB | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Output offset | 30 mismatch samples, servo settled | 0.003317 | 0.003317 to 0.3276 | 0.413 | <= 0.6 | mV | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Supply current | avdd, no ambient, reference included | 291.8 | 294.1 | 296 | <= 300 | uA | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Supply rejection | 10 kHz to 30 MHz, as input current | 1.108 | 1.108 | 2.049 | <= 2.5 | nA/mV | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Differential loop phase margin | worst of 16 codes | 46.11 | 47.94 to 47.97 | 54.25 | >= 45 | deg | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Common-mode loop phase margin | worst of 16 codes | 76.51 | 79.87 | 85.83 | >= 45 | deg | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Servo loop phase margin | worst of 16 codes | 76.07 | 76.45 to 85.58 | 86.06 | >= 60 | deg | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Servo loop crossing, lowest | over all codes | 1.543 | 1.612 to 4.967 | 5.89 | >= 1 | kHz | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Servo loop crossing, highest | over all codes | 1.543 | 1.612 to 4.967 | 5.89 | <= 8 | kHz | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Start-up time | 10 us supply ramp, rst_n held low, 20 uA ambient, to 1 mV; with reset released see wake-up time | 196.7 | 240.8 | 282.4 | <= 1000 | us | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Wake-up time | pd falling, or rst_n rising after power-up, to ready and 1 mV, 32.768 kHz clock | 473.5 | 473.5 to 538.5 | 538.5 | <= 600 | us | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Power-down current | avdd, 20 uA ambient, reference excluded | 0.01395 | 0.02482 to 0.03494 | 0.2249 | <= 0.5 | uA | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Trimmed zero against LED pole | 3 MHz pole | -3.264 | 0.1218 to 0.1219 | 2.421 | -6 to 6 | % | extracted iritia_core, iritia_bias, iritia_servo, iritia_tnet |
| Model bandwidth error | against the transistors, 3 MHz pole | 0.7533 | 1.076 | 2.682 | <= 10 | % | model |

<!-- end of characteristics -->

The figures marked extracted were simulated with the drawn core, bias cell and servo extracted by Magic (capacitance only), the trim's copies of the T-network extracted from it drawn alone, the sequencer as the flow's gate-level netlist on the kit's standard-cell transistors in wake-up, where its state moves, in start-up, where it is held in reset, and in the ac and supply-rejection benches, and the wiring between the blocks ideal. Model figures come from the Verilog-A model with parameters taken from block runs at the same corner.

## Typical curves

The curves come from the same runs as the table above, the PRBS15 eyes and the trim sweep from the model (doc/prbs15.md, doc/trim_sweep.md). The trim sweep is the record of 2026-12-22, made before the T-network changes; its rerun on the design as it stands had not finished when this sheet was made.

![Equalized response at typical, and CT code 0](plots/ac_response.png)

![Equalized response at each corner at its trimmed code](plots/ac_corners.png)

![Output noise over the mid-band transimpedance at 20 uA ambient](plots/noise_density.png)

![28 Mb/s PRBS7 eye at typical](plots/eye.png)

![28 Mb/s PRBS15 eye of the model at typical, with the channel's noise](plots/prbs15_tt.png)

![Bandwidth and eye of the model over the LED pole](plots/trim_sweep.png)

![Wake-up at typical after a power-down in which the ambient rose from 0 to 20 uA](plots/wake.png)

![Drawn core](plots/core_layout.png)

## Application notes

### Choosing the trim code

The zero of each code is at 1/(2 pi (RT + RF1||RF2) CT), and the trim picks the code whose zero is nearest the LED pole. RT sets the boost (1.9 to 2.75) and CT places the zero. Because the poly resistors and MIM capacitors move with process and temperature, the code should be chosen at the part's own conditions, for example from a measured response to a known LED or from a copy of the T-network on the same die. Neighbouring codes are 3.0 to 7.3% apart at typical (trim printout of the ac bench at tt in the run named under Electrical characteristics), so the nearest code is within 3.6% of the pole. A 1.6 MHz pole fails: its nearest code leaves 2.2 to 4.1 MHz of equalized bandwidth at the sign-off corners, under the 7 MHz that 28 Mb/s needs (the model bench's transistor check in the CI run on a clean clone of 2026-12-23 at 19:26 UTC, commit 232780a). A 4.4 MHz pole gave 10.6 to 14.4 MHz there and was not run at the crossings.

### Reference current

iref takes 5 uA into the pin, from a source of 10 MOhm or more. The OTA's tail and every mirror scale with it, so the bandwidth, the phase margin and the supply current follow an error in iref. The reference should be stopped with pd, because a reference left running in power-down flows through the IP to avss.

### Dummy input

inn carries a 4 pF MIM to vpd inside the IP, so supply and substrate noise reach both inputs alike. A matching dummy photodiode, covered from light, may be tied to inn to match the real photodiode's junction more closely. The photodiode's cathode should return to vpd, not to avdd, since vpd carries the same filtered supply as the dummy.

### Power-down

pd high stops the bias, opens the sinks' sources and ties inp and inn to vpd, so the photocurrent circulates in the photodiode and the supply carries none of it. The servo's state is held, but the light may change while the node sleeps, so on pd falling the sequencer turns the bias on, holds the servo while the core settles, runs the servo 4.2 times faster, returns it to its normal speed and then raises ready. The counts (2, 11 and 2 cycles of a 32.768 kHz clk) cover an ambient change over the whole 0 to 20 uA range in either direction, whatever the hold time, and the first power-up after reset, where the sink's gate starts from 0 V. ready must be waited for before the output is sampled. A pd pulse of under 3 cycles may be missed or may lengthen the wake-up by a cycle. During power-down the bias, the CMFB's divider and the sinks are off, and the supply current is leakage.

## Changes from the 0.35 um reference design

The T-network shunt-feedback equalizer comes from A Low-Noise Equalizing Transimpedance Amplifier for LED-Limited Visible Light Communication (sections 2.1 and 3), a single-ended TIA in 0.35 um CMOS with a cascoded inverter core, whose RT and CT were triode MOS devices tuned by control voltages. We carried it to 1.8 V SKY130 devices with these changes:

- The core is a fully differential folded cascode with NMOS inputs and a continuous-time CMFB. A single-ended amplifier at 1.8 V would take supply and substrate noise straight to its output.
- The second input carries a 4 pF dummy that matches the photodiode, and both return to vpd, a filtered avdd, so supply ripple and noise from neighbouring logic arrive as common mode.
- RT and CT are segments of res_high_po and cap_mim_m3_1 switched by two RT and two CT bits instead of triode devices. The zero then moves in repeatable steps, the switches sit at 0 V with the full supply on their gates, and a base CT segment switched in by either bit gives equal steps over the RC spread of the whole temperature range.
- Small lead capacitors across RF1 and RF2 and 128 kOhm across the outputs. Above the zero the boosted feedback impedance, 1.9 to 2.7 times RF, pulls the closed-loop poles down, so the input pair runs at 2.3 mS and the loop needs damping that a plain CF across the whole T-network would not give.
- A servo with two alike degenerated NMOS sinks removes up to 20 uA of ambient photocurrent and the output offset of either sign. The reference design had no ambient path.
- No main amplifier, CTLE or buffer. The mid-band gain is RF1 + RF2 = 42 kOhm, and the channel drives a 200 fF sampling load directly, at 0.53 mW against 2.48 mW and 92 against 110 dBOhm.
- Power-down with a held servo state and a sequencer that defines the wake-up.
