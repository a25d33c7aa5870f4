# Layout

The core is drawn by `layout/iritia_core.py` with gdstk, from kit devices made by Magic's generators (`layout/kit.py`), and placed and wired by the scripts of each block (`layout/ota.py`, `layout/cmfb.py`, `layout/tnet.py`). The input pair is common-centroid (ABBA fingers with dummies), the CMFB's sense pairs share one row mirrored about its centre, the switch that opens the CMFB's divider in power-down sits beside the divider's lower half, and the two T-networks are mirrored about the centre line, with RTX and RTY below the RT string and their switches beside them, gated from the ct1 and ct0 buses, with each MIM's bottom plate on the node the schematic puts second. The MIMs' top-plate vias cover a fifth of the plate along the edge where their wiring arrives, because Magic counts the met4 over met3 inside a MIM as capacitance on top of the model and full coverage overstated each capacitor by about 4%. `layout/tnet.py` also writes the T-network alone (build/gds/iritia_tnet.gds), which the channel's configurations extract for the trim's test copies.

The core is 233.0 by 134.5 um (31,338 um2, `signoff run signoff/core.toml` in the CI run of 2026-12-22 at 06:24 UTC, which also gave the figures below). `signoff/core.toml` checks it alone: zero DRC errors in KLayout's deck and Magic's rules, an LVS match, and the core's open-loop differential gain at 1 kHz (37.8 dB worst, fast, against a 32 dB row). `make layout` writes build/gds/iritia_core.gds; no GDS or extraction output is committed.

![Core layout](plots/core_layout.png)

The bias cell is drawn by `layout/bias.py` from the sizes in its schematic, so a size changed there is drawn on the next `make layout`. Its rows stand in stacks (`layout/stacks.py`): each net leaves a row on met2 to a met3 column in the channel beside its stack, the columns of one net are joined by a met4 lane above the avdd rail, and each port has its pin on its lane at the left edge. The tail-unit reference and its vbp copy share one source in one row, with the vcp and servo legs in the rows either side, and the vbp diode shares its source with its vcn copy. Every device keeps the schematic's finger width, because the kit's models bin on it: a 12/1 um NMOS drawn as two 6 um fingers carries 17% less current at the same bias (ngspice operating point at tt, 0.5 V gate, 0.4 V drain), which would break its match to the OTA's 12 um tail fingers.

The bias cell is 94.6 by 77.3 um (7,317 um2, `signoff run signoff/bias.toml` in the CI run of 2026-12-22 at 20:49 UTC). `signoff/bias.toml` checks it alone: zero DRC errors in KLayout's deck and Magic's rules, an LVS match, and the bias_mirror row, the worst error of one core unit on each of vbn, vbp, vcn and vcp (the last a folding source under a cascode unit) against the 5 uA reference, with the unit drains held at the channel's operating point of each corner. The worst is 1.40% at fast against a 3% row, in the same CI run. The servo's 1 uA leg on ibs reads 8% low at tt and 17% low at slow on the schematic too, because its 2.4 um mirror device is narrower than the 12 um reference and the models bin on width.

![Bias layout](plots/bias_layout.png)

The servo is drawn by `layout/servo.py` in the same way, from its schematic's sizes. The input pair's 24 drain pairs of 10/10 um fingers stand in four rows of six, patterned ABBAAB, BAABBA, BAABBA, ABBAAB, so that both devices share one centroid across and along the rows, with a dummy at each end of every row. The dummies' gates reach the tail on a track of their own, because a gate joined to the tail strip beside it would come within 0.05 um of the next 10 um gate contact. The degenerated mirror and the cascodes are drawn as twins, the two devices of each side by side in equal rings. Each mirror device is one 4/16 um finger over its own degeneration resistor, so the two share no strip and cannot be interdigitated. The N sink's replica stands between the two sinks it copies. The MIMs are arrays of equal units no larger than 30 um, the largest that the kit's generator draws: four by four units of 29.6 um for each 28 pF capacitor and three by three of 23.5 um for the 10 pF one. Their top-plate vias cover a fifth of each unit, as in the core; at full coverage Magic added 905 fF across a 20 pF array, against 225 fF at a fifth (extractions of one array alone). The input resistors stand first, so that the output lanes from the pins at the left edge stay short, and the met4 lanes that join each net's columns follow a fixed order in which the sinks' nets lie farthest from the amplifier's, with a free lane between groups; in alphabetical order stage1 ran beside the P sink's source and the supply rejection at slow read 3.9 nA per mV (failures.md). The folding resistors are 1.41 by 2310 um, because the kit draws high-resistance poly in five widths only (0.35, 0.69, 1.41, 2.85 and 5.73 um); the 1.1 by 1802 um of the first cut has the same resistance within 0.03% (ngspice operating point at tt) and a smaller area.

The servo is 661.6 by 313.4 um (207,330 um2, `signoff run signoff/servo.toml` in the CI run of 2026-12-22 at 20:49 UTC), most of it the five MIMs. `signoff/servo.toml` checks it alone: zero DRC errors in KLayout's deck and Magic's rules, an LVS match, and the servo_offset row, the servo's input offset with the channel stood in for by its transimpedance, worst of 30 mismatch samples at tt: 0.397 mV against a 0.5 mV row, in the same CI run.

![Servo layout](plots/servo_layout.png)
