# Output-node margin

The differential loop closes through the OTA's outputs. Above the T-network's zero, each output is loaded by RF2 in series with RF1 and RT in parallel, and by half of the output resistor to the virtual ground between the outputs. That resistance, with every capacitance on the output, sets the output pole, which is the largest single lag at the loop's crossing. The phase margin at the highest-boost codes of CT 1 and CT 2 is held by it (Design failures, Amplifier core).

## Capacitance budget

The budget is per output, in fF, to AC ground. It was taken for a variant with four output sinks a side and four-finger cascode units, which was not kept (Design failures, Amplifier core); the design as it stands has five of each, whose figures at slow close this section. Each coupled net is counted as AC ground.

| corner | sampling load | core wiring | servo wiring | servo input resistors | top-level wiring | cascodes | output sinks | CMFB sense | RF2 end | lead across RF2 | output resistor end | code-0 lead (off) | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 200.0 | 71.8 | 32.5 | 6.9 | 15.0 | 9.3 | 4.8 | 5.1 | 6.9 | 17.4 | 2.1 | 4.6 | 376 |
| slow | 227.3 | 71.8 | 32.5 | 8.5 | 15.0 | 9.7 | 5.2 | 5.1 | 8.2 | 20.7 | 2.6 | 4.6 | 411 |
| fast | 174.6 | 71.8 | 32.5 | 5.4 | 15.0 | 8.9 | 4.4 | 5.1 | 5.5 | 14.5 | 1.7 | 4.6 | 344 |
| cold_rlow | 174.6 | 71.8 | 32.5 | 5.6 | 15.0 | 9.2 | 4.7 | 5.2 | 5.6 | 14.5 | 1.7 | 4.6 | 345 |
| slow_rclow | 174.6 | 71.8 | 32.5 | 5.8 | 15.0 | 9.7 | 5.2 | 5.1 | 5.6 | 14.5 | 1.8 | 4.6 | 346 |
| fast_hot_low_rchigh | 227.3 | 71.8 | 32.5 | 7.9 | 15.0 | 9.2 | 4.7 | 5.2 | 8.1 | 20.7 | 2.4 | 4.6 | 409 |

The items were taken as follows:

- The sampling load is the testbench's MIM, 200 fF at nominal, and it follows the capacitor corner like every MIM of the core.
- The wiring is the sum of every coupling capacitance on outp in the extracted core and servo (Magic, capacitance only) of `signoff sim` supply at tt, 2026-12-23 01:20 UTC. In the core the largest are to avss (34.6), vbn (8.4), foldp (7.7) and avdd (4.7). The 8.5 fF to the code-0 lead's bottom plate is counted under that lead. In the servo they are to the node after its first input-resistor segment (16.2) and to avss (15.3).
- The servo's input resistor (573 um of 0.35 um poly to its summing node) is the capacitive part of its admittance at 12 MHz, simulated as the kit's model in 15 segments.
- The top-level wiring is the 15 fF that iritia_channel carries on each output. A drawn channel will route each output about 150 um in met3, from the core's output column to the servo's input and the macro's pin, at about 0.1 fF/um with fringe and neighbours.
- Device capacitances come from operating points of the supply bench's schematic deck at each corner: drain junction, gate-drain overlap and intrinsic drain capacitance for the cascodes and sinks, and for the CMFB sense device its gate-drain and gate-bulk parts with half of its gate-source part, since its source follows by half.
- The RF2 and output-resistor ends are the halves of their poly-to-substrate capacitance that the kit's model puts on the output.
- The lead across RF2 (2.8 um MIM) is counted whole, because J is held within about 5 kOhm of ground by RF1 and RT at the crossing. The code-0 lead, off at codes 1 to 3, is its 18 um MIM in series with its bottom plate's 3.7 fF.

In the design as it stands, with five-finger cascode units and five sinks a side, the cascodes and sinks put 13.4 and 6.5 fF on each output at slow and the core's wiring is 77.6 fF, so the total at slow is 422 fF, 2.7% more than the variant's 411 fF. The vbp filter added with the noise work lies beside the folding sources, away from the outputs, and the wiring figure was taken before it was drawn.

## Pole by corner

The load and pole are computed for the variant's capacitance above, for the highest-boost code of CT 1 (RT 3), where the phase margin is least, and for the code that the trim picks. The margin is the worst of the sixteen codes in the loops bench in the CI run of 2026-12-23 at 04:06 UTC, before CT code 2 took RTY, over 0 and 20 uA of ambient at the sign-off corners and at 20 uA at the crossings. In the CI run of 17:38 UTC on the design as it stands the worst margins at these corners were 47.94, 47.10, 48.89, 46.89, 46.11 and 50.42 degrees.

| corner | load, RT 3 CT 1 (kOhm) | pole (MHz) | trimmed code | pole at trimmed code (MHz) | worst pm_diff (deg) | at code |
|---|---|---|---|---|---|---|
| tt | 18.9 | 22.3 | RT 2 CT 2 | 23.0 | 48.00 | RT 3 CT 1 |
| slow | 21.1 | 18.4 | RT 2 CT 1 | 18.2 | 47.01 | RT 3 CT 1 |
| fast | 16.5 | 28.0 | RT 1 CT 3 | 28.7 | 48.52 | RT 3 CT 2 |
| cold_rlow | 16.2 | 28.5 | RT 0 CT 3 | 28.9 | 46.90 | RT 3 CT 1 |
| slow_rclow | 15.9 | 28.9 | RT 0 CT 3 | 29.2 | 45.96 | RT 3 CT 1 |
| fast_hot_low_rchigh | 21.9 | 17.8 | RT 3 CT 1 | 17.8 | 50.43 | RT 3 CT 1 |

At slow the pole alone takes about 35 degrees at the crossing. With low passives the pole sits near 29 MHz, but the loop crosses near 16 MHz, since RF and RT are 18% lower and the cold input pair has its highest gm, so the pole still takes about 29 degrees and the T-network's pole and the folding node take the rest. Each 10 fF less on the outputs raises the pole by about 2.5%, worth about 0.5 degree at slow.

## Raising the pole

A cross-coupled NMOS pair across the outputs, with 6.4 uA tails and a 7 um MIM between its sources, shows about -2 CX on each output for differential signals and took about 100 fF off each output. It raised the worst margin at ss, -40 C, 1.7 V with low passives from 46.2 to 52.2 degrees, but the better-damped loop cost the bandwidth at the cold crossing with low passives (7.05 to 6.62 MHz, under the specification's 7 MHz) and 1.4 points of eye at ff, 85 C, 1.7 V with high passives. It was not kept (Design failures, Amplifier core). The bandwidth at the lowest-boost codes rests on the loop's peaking above the T-network's pole, and the eye at the hot corner with high passives loses points whenever the loop is damped, so any change that raises the output pole alone trades the phase margin aim against the bandwidth and eye aims.

## Supply

A variant with four output sinks a side of 5.5 uA, CMFB tails of 1.5 uA and four-finger cascode units drew 284.28 uA at tt, against 294.1 uA before, but left the sinks too little above the 20 uA ambient and one mismatch sample settled with the servo off. It was taken back (Design failures, Amplifier core). The budget by block is in the datasheet's architecture section.
