Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had no part in it. They
worked through concrete cases (headroom, range, stability and start-up at
the worst corner, the budgets) and reported only faults they could show. The plan
carries every fix below. A second reading of the plan against the specification
added cases 8 to 10.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At CT code 0 the plain 42 kOhm loop with gm 1.2 mS, 4.6 pF at the input and
       0.35 pF at the output has Q 1.8 (31 degrees, 5 dB of transimpedance peaking
       near 20 MHz that the LED pole hides from the ac bench). The trimmed code has
       42 degrees.
     - serious
     - CF from each output to its own input, input-pair gm held in a window. The
       plan set 0.1 pF and 1.0 to 1.5 mS, which left the 28 Mb/s eye at 33% in the
       first cut's eye bench at typical. As built the pair gives 1.9 to 2.6 mS,
       CF is 0.048 pF, and 128 kOhm across the outputs restores the margin at CT
       code 0 (46.8 degrees worst, slow, in the sign-off run of 2026-12-21 19:50
       UTC).
     - ``loops`` bench, row pm_diff, worst of all 16 codes at every corner and at 0
       and 20 uA; ``ac`` bench figure ct0_peaking_db.
   * - 2
     - A transconductor into a capacitor has a DC gain near 300, so with the P sink
       gate moving 0.7 V for 20 uA of ambient the output settles 2.3 mV off zero,
       more than half the 86.4 nA eye, and the 0 V decision misreads one polarity.
     - serious
     - A Miller integrator after the transconductor, at least 80 dB from the output
       to the sink gates, output span 0.4 to 1.3 V.
     - ``offset`` bench, row offset with 30 mismatch samples at 0 and 20 uA; ``eye``
       bench, rows eye, function_tt and function at 20 uA.
   * - 3
     - Servo input devices sized for 0.2 mV sigma (560 um2) put over 1 pF on each
       output, against 0.35 pF for everything there, leaving 13 to 16 degrees of
       margin and 9 to 11 dB of peaking.
     - serious
     - Each servo input fed through about 1 MOhm of res_high_po, 0.17 mV sigma
       budgeted for the whole servo.
     - ``loops`` bench with the servo attached (row pm_diff), ``offset`` bench (row
       offset).
   * - 4
     - At start-up the sink gates rise about 1.1 V from avss. A weak-inversion pair
       gives at most Gm times 70 mV, so slewing alone takes 1.5 to 3 ms against
       1000 us.
     - serious
     - A transconductor with a linear range of at least 0.3 V, about 20 pF of
       integrating capacitance, start-up budgeted as slew plus five time constants.
     - ``startup`` bench, row startup at every corner, and the printed step_us of a
       0 to 20 uA ambient step.
   * - 5
     - Referred to the 100 kHz gain, the boosted noise of resistors, OTA and both
       sinks adds to 13.0 nA at typical and 15.2 nA at fast.
     - serious
     - CF of case 1 brings fast to 13.3 nA. The budget counts both sinks, and the N
       sink, which never carries ambient, takes more degeneration.
     - ``noise`` bench, row noise at every corner, with the five largest
       contributors printed.
   * - 6
     - With boost 3.0 and the zero 8% below the LED pole peaking reaches 1.55 dB
       at typical and 1.79 dB at slow. Binary CT steps miss the zero by 9.4% over
       corners and by 14 to 20% over LED poles of 1.6 to 4.4 MHz.
     - moderate
     - Every RT code keeps the boost between 2.2 and 2.85, the table holds a zero
       within 6% of 3 MHz at every corner, and the 1.6 to 4.4 MHz reach is stated.
     - Every bench prints the trimmed code, its zero error and boost; rows bw,
       peaking and trim_zero at every corner; ``signoff/crossings.toml``, where the
       first cut's table missed by 6.6 to 9.7% and the revised one of case R1
       meets every row; the model's trim sweep over LED poles of 1.6 to 4.4 MHz
       (``make trim-sweep``, doc/trim_sweep.md).
   * - 7
     - With RF1 + RF2 = 40 kOhm, low resistors at -40 C and the OTA's 1/gm leave
       90.2 dBOhm against 90.
     - moderate
     - RF1 = RF2 = 21 kOhm, 90.6 dBOhm at that crossing.
     - ``ac`` bench, row zt_mid at every corner. The crossing configuration
       carries no zt_mid row; its ac runs print the figure, and res low and cold
       give 90.63 dBOhm at slow_rclow, 90.72 at cold_rlow and 90.79 at fast_cold
       in the CI run of 2026-12-21 23:10 UTC.
   * - 8
     - The start-up figure took the last sample as the final value, so a servo
       stuck at a rail, or one still slewing when the run ends, passed.
     - serious
     - The final value comes from an operating point at full supply and the same
       ambient, the run lasts 2 ms, and the measurement fails when the output ends
       outside either band.
     - ``startup`` bench and its measurement tests (settled, ends outside, still
       moving).
   * - 9
     - A model with one fixed pair of TIA poles matches at the 3 MHz code but is
       over 50% wrong at the smallest CT code with a 4.4 MHz LED, because the T-
       network is inside the loop and moves the closed-loop poles.
     - moderate
     - The model is written as the loop itself (gm, input and output capacitance,
       CF and the T-network), and is compared with the transistors at LED poles of
       1.6 and 4.4 MHz as well as 3 MHz.
     - Model bench, rows model_bw, model_bw_1p6 and model_bw_4p4 at every corner.
   * - 10
     - The crossings left out fast transistors at 85 C and 1.7 V, and fast
       transistors with high passives, where an 18% high sink resistor leaves the
       P sink 0.11 V.
     - moderate
     - The crossings include ff at 85 C and 1.7 V with passives low and high, and
       ss with low passives.
     - The crossing configuration ``signoff/crossings.toml`` in CI (ac and eye
       rows). At ff, 85 C, 1.7 V with high passives the P sink carried 21 uA and the
       transimpedance spread from 0 to 20 uA was 0.20 dB in the first cut's
       crossing runs.


Review of the first cut and of the revised plan
===============================================

The first cut was read as a netlist with its benches and sign-off table and run
again, and the revised plan was read against it. The cases below came out
of that. Figures in the last column name the run that gave them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - R1
     - The two-bit trim table reached RC of 0.75 to 1.25 of nominal while the
       crossings need about 0.69 to 1.37, so the nearest zero was 8.6% low at
       ss, 85 C, 1.7 V with high passives and 7.4% high at tt, -40 C with low
       passives.
     - serious
     - A base segment C0 switched in by either CT bit through two parallel
       switches, with C1 on ct0 and C2 on ct1, gives CT ratios of 1 : 1.24 : 1.54,
       so every CT step equals four RT steps. Eleven steps of 3.8 to 6.0% cover a
       nominal zero span of 1.72.
     - ``signoff/crossings.toml`` in CI, rows trim_zero, bw, peaking, eye and
       function at the seven crossings; row trim_zero at the sign-off corners.
   * - R2
     - Margins of 1 to 4% before extraction (slow eye 50.65%, slow phase margin
       46.8 degrees, fast bandwidth 7.13 MHz).
     - serious
     - The whole CF across the boosted T-network became a 0.048 pF lead across
       RF1 and 0.025 pF across RF2, a lead switched in at CT code 0 only, and 8%
       more tail current. The design targets (eye 55%, 7.5 MHz, 1.2 dB, 50
       degrees) are not all reached; the attempts are in the design failures.
     - README table of every row on the schematic and on the extracted core.
   * - R3
     - No loop can be opened inside a drawn core, and the loops testbench rebuilt
       the top level by hand.
     - serious
     - ``iritia_core`` carries the loop-break pins inp/gp, inn/gn and cmo/cmc,
       ``iritia_channel`` carries them and the servo's sink outputs out, and
       ``iritia_rx`` joins each pair. The loops testbench opens the same channel
       subcircuit at its pins.
     - ``loops`` bench, rows pm_diff, pm_cm and pm_servo on the extracted core.
   * - R4
     - The offset samples ran at the typical corner only.
     - moderate
     - The samples run at every corner.
     - Row offset, 30 samples at 0 and 20 uA at each sign-off corner.
   * - R5
     - Supply ripple reached the output as 5 to 24 nA of input current per mV:
       unlike sinks on the two inputs, a single-ended servo, and the photodiode
       and dummy returned to avdd itself.
     - serious
     - Alike sinks (100/1 um, 27 kOhm, 11 kOhm since M5, 13 kOhm since S2) on both inputs, the N sink's gate from a
       replica through the same filter, the servo's output stage made NMOS so its
       output rests on avss, and the photodiode's cathode and the dummy returned
       to ``vpd``, 5 kOhm and 40 pF from avdd.
     - ``psrr`` bench and project row psrr (2 nA per mV) at every corner, with the
       photodiode at 3.6 and 4.4 pF.
   * - R6
     - The OTA's tail had 29 mV above saturation at the slow corner, and the
       servo's cascode-bias sink 19 mV.
     - moderate
     - The output common mode is 0.56 avdd, which lifts the input common mode and
       the tail; the servo's cascodes are low-threshold devices; the vcn
       reference lost its cascode.
     - ``make headroom`` (doc/headroom.md), an operating point at every corner,
       crossing and mid-step case.
   * - P1
     - Across a CT step the two nearest codes are the lowest boost of one CT and
       the highest boost of the next, so a zero half a step off sits at a boost
       extreme.
     - serious
     - Equal steps over the table; the lowest boost raised to 2.17 with the leads lifting the bandwidth; the mid-step
       cases kept as corners of the crossing configuration.
     - ``signoff/crossings.toml``: corners tt at 5 and 7.5 C, slow at 35 and
       37.5 C, fast at 25 and 27.5 C, where the trim printout puts the zero 1.8 to
       2.6% off on either side of a code change.
   * - P2
     - A held servo state need not fit on waking.
     - serious
     - In power-down the sinks' sources open and both inputs tie to ``vpd``. On
       waking the sequencer holds the servo while the core starts, runs it 4.2
       times faster for 11 clock cycles and at its normal speed for 2 more, then
       raises ``ready``. The counts cover an ambient change of 0 to 20 uA or 20 to
       0 uA during power-down at every corner.
     - ``wake`` bench and rows wake, wake_ready and idd_pd at every corner, with
       the photodiode as a junction, a first power-up after reset and a 250 us
       power-down.
   * - P3
     - A sequencer inside the channel leaves operating-point benches undefined.
     - serious
     - Every flip-flop of ``iritia_seq`` has an asynchronous set or reset, and the
       reset state runs the channel. Every bench that starts from an operating
       point holds ``rst_n`` low through 1 kOhm in ``benches/fixture.inc``.
     - The reset test in Icarus (row logic_reset); the ac bench (rows trim_zero,
       bw and peaking) at every corner of ``signoff/iritia.toml`` and
       ``signoff/crossings.toml``, and the psrr, startup and wake benches, with the
       sequencer's gate-level netlist on transistors in the channel. The other
       benches tie its outputs to the reset levels, with the reason beside each.

Findings on the signed-off channel
----------------------------------

The rows below were raised against the channel as first signed off, whose two
thinnest margins were 0.06 degree and 0.05 eye point, and are carried by the
design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The highest-boost code (RT 3, CT 1) had 45.06 degrees at slow and set
       the thinnest eye, 50.05% at ff, 85 C, 1.7 V with high passives. Its
       T-network pole sat just under the loop's crossing, and its peaking held
       the eye; a larger lead traded one margin for the other.
     - serious
     - About 3 kOhm under the RT string, shorted by ct1, lowers CT code 1's
       boost to 1.9 to 2.1, with C0 and C2 resized so that codes 2 and 3 keep
       their CT (failure notes, Amplifier core).
     - ``loops`` bench, rows pm_diff and pm_diff_aim (50 degrees) at every
       corner and crossing; rows eye_aim (55%), bw_aim (7.5 MHz) and
       peaking_aim (1.2 dB) in ``signoff/iritia.toml`` and
       ``signoff/crossings.toml``. The aims not met are in ``signoff/pending``.
   * - M2
     - CI took 32 to 40 minutes against its 30 minute aim, most of it in the
       sequencer's standard cells inside benches where the sequencer never moves.
     - moderate
     - Benches that hold the sequencer in reset tie its outputs to the reset
       levels, each with its reason beside the bench; the ac bench keeps the
       gate-level netlist at every corner, with psrr, startup and wake.
     - The CI run's time, per configuration, bench and corner from
       ``tools/ci_times.py``; row P3 above.
   * - M3
     - The bias cell and the servo ran as schematics with estimated wire loads,
       so the offset samples never saw a drawn servo.
     - serious
     - Both are drawn from their schematics' sizes (``layout/bias.py``,
       ``layout/servo.py``), extracted and matched, and every bench runs them
       extracted with the core.
     - ``signoff/bias.toml`` and ``signoff/servo.toml`` (DRC, LVS, rows
       bias_mirror and servo_offset), a layout fault for each caught by LVS, and
       every row of ``signoff/iritia.toml`` with the three blocks extracted.
   * - M4
     - With the servo drawn, supply rejection at slow read 3.9 nA per mV against
       2.5: the router had put stage1's lane, which follows avdd, beside the P
       sink's source.
     - serious
     - The servo's met4 lanes are ordered so that the sinks' nets lie farthest
       from the amplifier's, with free lanes between groups, and stage1's
       power-down switch stands with the amplifier.
     - Row psrr at every corner on the extracted servo.
   * - M5
     - At 50 uA of ambient the P sink's 27 kOhm degeneration ran it out of range:
       the transimpedance moved 5.6 dB at slow and eyes at 35 and 50 uA had bit
       errors.
     - moderate
     - 11 kOhm degeneration (13 kOhm since S2), with the integrator's
       capacitors at 28 pF to keep the servo's crossing under 8 kHz.
     - Stretch row zt_flat50, project row eye_ambient50 (35 and 50 uA) at every
       corner.
   * - M6
     - The headroom record predated the power-down switches.
     - moderate
     - ``make headroom`` run again on the present design.
     - doc/headroom.md; the devices under 100 mV are in ``signoff/pending``.

Findings on margin, noise and the CI time
-----------------------------------------

The rows below were raised against the channel whose every row was met with the
core, bias cell and servo extracted, but with several margins of a few percent,
and against a CI run on another 8-core machine that ran past signoff's time-out.
Figures name the run that gave them; where a row names none, it is the CI run
of 2026-12-23 at 04:06 UTC (commit 4eed08a), before CT code 2 took RTY (S9).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Four crossing loops runs had not finished after signoff's 30 minutes on a
       slower, busier machine: each run solved 96 operating points with gmin
       stepping, and the wake and offset benches were long as well.
     - serious
     - The loops bench solves with KLU without the direct Newton iteration and
       the crossings run it once per CT code; the wake bench holds one wake-up a
       run; the offset runs skip the direct iteration (failure notes, Benches).
     - ``tools/ci_times.py`` prints each configuration's time and its slowest
       run at the end of ``make test``; its test, ``tests/test_ci_times.py``.
       The slowest runs of the CI run of 2026-12-23 at 04:06 UTC are in
       the failure notes, and the CI time stands in ``signoff/pending``.
   * - S2
     - The noise stood at 13.2, 10.33 and 14.13 nA at tt, slow and fast, 6% under
       its limit at fast, with no budget to say where it came from.
     - serious
     - A budget by device and block in two bands from the noise bench's own
       ``.noise`` run (doc/noise_budget.md); a 6 pF filter on vbp at the folding
       sources, a filter on vbn in the bias cell and 13 kOhm under both sinks.
       The 13.5 nA aim is missed by about 1% at fast and at ff, 85 C, 1.7 V
       with low passives: the N sink at two thirds of its replica's current
       reached it but made ready rise early after the first power-up at slow.
     - The noise bench's post step prints the budget and the ambient's shot
       noise at every corner and crossing (``tests/test_noise.py`` checks the
       split on a small netlist); rows noise and noise_aim (13.5 nA) in both
       channel configurations.
   * - S3
     - The differential phase margin and the bandwidth at the crossings had 2.5%
       and 0.7% over their limits, held by the OTA's output pole.
     - serious
     - The output node's capacitance budget and pole at each corner
       (doc/margin.md); a negative capacitance across the outputs raised the
       margin but lost the bandwidth at the cold crossing and was not kept. The
       aims stay open with their best figures in ``signoff/pending``.
     - Rows pm_diff and pm_diff_aim (50 degrees) at every corner and at every
       crossing for each CT code, bw and bw_aim (7.7 MHz), peaking_aim and
       eye_aim in both channel configurations.
   * - S4
     - The supply drew 296.3 uA at fast against 300, with no budget for the
       next servo change.
     - moderate
     - A current budget by block in the datasheet's architecture section. Four
       output sinks a side (284 uA at tt) left one mismatch sample with the
       servo stuck off and were taken back, so the 285 uA aim at tt is open.
     - Rows idd, idd_corners and idd_aim (285 uA at tt); row offset's 30
       samples at every corner, whose state check fails a run with the servo
       off.
   * - S5
     - A 210 kOhm poly resistor set the folding sources' drop, so the cascodes
       had 35 to 50 mV above saturation at ff, 85 C, 1.7 V with high passives
       and the sources 87 mV at ss, -40 C, 1.7 V with low passives.
     - serious
     - vcp from a diode of 36 cascode fingers in series, whose threshold tracks
       the cascodes'; the servo's cascode replica through 1.3 MOhm instead of
       1.6 MOhm.
     - ``make headroom`` (doc/headroom.md) at every corner, crossing and
       mid-step case, on the schematic; the bias and servo configurations'
       DRC and LVS on the drawn cells.
   * - S6
     - No circuit fault moved a row of the model; the bias fault is judged on
       the noise row.
     - moderate
     - A planted fault draws the P sink's degeneration at a tenth of its
       length, a slip of one digit.
     - ``tests/faults/servo_sink_degeneration_tenth.patch`` in
       ``signoff/common/model.toml``, caught by row model_noise.
   * - S7
     - The offset bench read samples whose operating point fell back to a
       transient one and landed with the servo off.
     - serious
     - The bench writes its inputs and outputs, and its post step fails a run
       whose inputs sit outside 0.35 to 0.70 of avdd or more than 20 mV apart.
     - ``tests/test_offset.py`` with a wrong-state raw file that must fail; row
       offset at every corner and sample.
   * - S8
     - The trim sweep and PRBS15 records predated the T-network change, and the
       PRBS15 record left out the light's own shot noise.
     - moderate
     - The PRBS15 record is rerun on the design as it stands, adds 2qI of the
       20 uA ambient and states the sensitivity in both bands. The trim sweep
       was started on the design as it stands at 03:42 UTC and its transistor
       check had not ended at 06:20 UTC, so doc/trim_sweep.md is still the
       record of 2026-12-22, before the T-network change.
     - ``make trim-sweep`` (doc/trim_sweep.md) and ``make prbs15``
       (doc/prbs15.md), records too long for CI, each naming its run;
       ``tests/test_model_tools.py`` checks the shot-noise density.
   * - S9
     - 15.09 nA of noise at tt, 85 C, 1.9 V, where the drawn network trims to
       RT 3, CT 2 (boost 2.74).
     - serious
     - RTY caps CT code 2's boost at 2.56; the trim reads the drawn network.
     - Crossing tt_hot, row noise.
   * - S10
     - Datasheet ranges (LED pole 1.6 to 4.4 MHz, photodiode 3.6 to 4.4 pF)
       beyond the runs; start-up, eye rows lacked conditions.
     - moderate
     - Narrowed to 3 MHz, 4 pF; conditions added.
     - Model bench at 1.6 MHz; fast_cold ac at 4.4 pF.
   * - N3
     - The noise stretch row (10 nA) is not reachable by the sinks alone
       (design review of the plan, section on noise, margin, flicker and the
       macro).
     - serious
     - The budget confirms that two thirds of the 1 to 10 MHz noise is the
       equalizer's boost of RF and the input pair, and that noiseless sinks,
       servo and bias would leave 10.35 nA at tt and 11.07 at fast. The stretch
       row stays printed as missed, with its analysis and attempts in the
       failure notes (Noise).
     - Row noise_stretch (stretch) at every corner; doc/noise_budget.md.
   * - N4
     - A switched low-noise ambient range at 20 uA would break reception under
       flicker (same section).
     - serious
     - No switched range: one sink degeneration for the whole ambient range,
       13 kOhm, held under the value at which the servo lets go at 50 uA.
     - Stretch row zt_flat50 and project row eye_ambient50 (35 and 50 uA) at
       every corner.
   * - N1
     - A type-2 servo could miss the wake and start-up rows (design review of
       the plan, section on noise, margin, flicker and the macro).
     - serious
     - Not built: the servo is still first-order.
     - None yet; listed in ``signoff/pending``.
   * - N2
     - A flicker row in nA per uA that does not protect the eye (same
       section).
     - serious
     - Not built: no flicker bench or row yet.
     - None yet; listed in ``signoff/pending``.
   * - N5
     - A drawn macro either closes the loop-break pins or leaves the inputs
       ideal (same section).
     - serious
     - Not built: ``iritia_channel`` joins the drawn blocks as a schematic.
     - None yet; listed in ``signoff/pending``.
