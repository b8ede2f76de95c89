.. =============================================================================
.. design_review.rst -- findings of the design reviews and their answers
.. =============================================================================

========================
Design-review findings
========================

This table holds every finding of Snitra's design reviews: R1 to R9 on the first plan, P1 to P4 from
the second review of the plan, F1 to F8 on the first cut, G1 to G5 on the revised plan, C1 to C10 from
closing the corners, drawing and the model, H1 to H7 on the drawn core, J1 to J5 from the third review of the plan
and K1 beyond the specification. Each row gives
the failing case, a severity, what the plan or the circuit does about it, and the bench or row that
covers it. The cases and fixes come from the design review and the architecture. The status comes from
the whole ``signoff run signoff/snitra.toml`` named in ``README.md`` (the buffer and the
discriminator extracted from their layouts, the other blocks schematics) and from
``signoff/pending``. Rows are named as in ``signoff/snitra.limits.toml`` and ``signoff/snitra.toml``.

R1 to R9: review of the first plan
==================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 24 8

   * - id
     - finding
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - R1
     - func at tt, 1 PE, code 21: the photoelectron lowered the current that the mirror sends into
       ``isum``, the same direction as the DAC's current, so the net current never changed sign and
       the channel never fired.
     - high
     - The DAC became PMOS sources into ``isum``. The comparator fires while net current leaves
       ``isum``, and the plan states the sign chain once.
     - ``func`` row ``function_tt``, both ranges.
     - answered: ``function_tt`` fires in both ranges at tt; the range fault fails it.
   * - R2
     - At ss_hot, I_pe fell to about 0.8 of tt while the DAC stayed fixed. That put code 21 at 0.81 to
       0.88 PE (``fire_1pe`` fails with odds up to 40%). At ff_cold it fell to 0.52 PE.
     - high
     - I_pe is budgeted within 12% of tt at every corner, with Rin <= 13.5 ohm at ss_hot. The shaping
       pole is made of rsil and cap_cmim, and the reference's shunt is now 100 Mohm.
     - ``func`` ``ipe_ua`` at every corner (row ``function``); ``mc`` rows ``fire_1pe`` and
       ``quiet_0p3pe`` at ss_hot and ff_cold.
     - answered: ``fire_1pe`` and ``quiet_0p3pe`` met on all 240 samples; ``delay`` and ``walk``
       met (2.92 ns, 0.84 ns at ss_hot, whole CI run of c34488b); the mc threshold at code 21 reads 0.63 PE at tt
       and 0.66 PE at ss_cold (range A means); the channel fires at every corner (row
       ``function``).
   * - R3
     - A separate PMOS that cancels M1's 0.2 to 0.5 mA of bias matches to about 0.5%. That gives
       0.16 PE (A) and 0.47 PE (B) of threshold spread, against the 0.1 PE row.
     - high
     - A slow baseline servo (>= 10 us) trims the subtraction so that the buffer's DC output equals a
       copied reference. The spread target is <= 0.05 PE sigma.
     - ``mc`` row ``spread`` (``thr_pe`` sigma); ``servo`` row ``pm_servo``.
     - open (signoff/pending ``spread``): 0.108 and 0.103 PE sigma at tt, 0.133 at ss_cold. Runs
       with the kit's per-device mismatch switch put it in the discriminator (0.13 PE) and not in
       the buffer (0.03 PE): the servo answers R3 (doc/failures.rst).
   * - R4
     - In range B the inner nodes of the string had no DC path. ngspice's transient operating-point
       fallback hid the failed operating point, and the sensor reads 294.8 pF where 320 pF was
       expected.
     - high
     - ``sensor.inc`` puts 1 Gohm across each device, ``lib/setup.inc`` turns optran off, and
       ``lib/sensor_check.inc`` fails a deck whose capacitance at 1 MHz is more than 1% off 294.8 or
       147.4 pF.
     - ``csensor_pf`` in every deck with a sensor; a failed operating point fails the run. Range B at
       code 21 now converges at every corner.
     - answered: every deck converges at every corner with optran off; ``csensor_pf`` passes.
   * - R5
     - At the comparator's trip the loop gain of its hysteresis is one. The .noise point either blows
       up (a false fail) or sits on the clamped branch (a false pass), and which one happens can change
       with the corner.
     - medium
     - Hysteresis goes after the input stage. The noise point is the resting code whose trip is 0.1
       to 0.2 PE away, found in the deck with ``dout`` checked low there; the slope is that of the
       code-21 1-PE waveform where it crosses the trip (H4: code 5, used before, rested fired).
     - ``jitter`` row ``jitter`` (``fwhm_ps``), with ``noise_ratio`` printed beside it.
     - answered: codes 12 and 13 rest low at every corner, ``noise_ratio`` 1.04 to 1.08 (run named
       in README.md); the hysteresis acts at n3, after the input stage (F8).
   * - R6
     - A crossing measure that failed kept the value from the previous step, so the bisection in mc,
       func and delay could pass on stale or misread figures.
     - high
     - In ``benches/lib/``, "fired" comes from window maxima that always measure, with ``unlet``
       between steps and the bracket's ends run first. Delay uses ``td = t0``, ``rise = 1``, and is
       printed only when the channel fired.
     - ``tests/run_tests.py`` on ``tests/cases/`` (synthetic waveforms with known answers, missing
       edges and swapped signs); ``tests/misses.txt`` lists no miss.
     - answered
   * - R7
     - In range B the 1-PE spike stays above code 21 for about 1 ns and carries 0.3 to 1.9 fC of
       overdrive. The comparator's first node needs 1 to 4 fC, but its budget assumed a held step.
     - high
     - I_pe is ~21 uA in both ranges with the mirror's own wide band in both (range B's two poles at
       200 and 300 MHz cost slope and noise). The discriminator's first node is a low-impedance diode
       within ~30 mV of its trip, compared against a replica copy; it takes 1.2 to 1.9 ns on the 1-PE
       waveform, over its 0.8 ns budget.
     - ``delay`` row ``delay`` on the 1-PE waveform; ``mc`` row ``fire_1pe`` at ss_hot.
     - partly answered: with the discriminator extracted alone (``sn_disc.toml``, row
       ``delay_drawn``) the channel's delay on the 1-PE waveform is at most 2.56 ns at every corner;
       the channel with both blocks extracted reads 2.40 ns at tt and up to 2.92 ns at ss_hot
       (row ``delay`` met, whole CI run of c34488b).
   * - R8
     - mc as planned (4 corners x 2 ranges x 30 samples x 8 whole-channel transients) needed 40 to
       120 minutes on its own.
     - medium
     - Each sample runs 7 transients of <= 15 ns, each DAC bit is one instance with m = 2^i, and mc
       gets 12 minutes. The 300-sample run is ``make mc-long``.
     - ``tools/bench_times.py`` after each CI run (``make bench-times``); the times are in
       ``README.md``.
     - answered on the last run: ``make test`` took 1234 s on a clean clone of fa5c8e1
       (``README.md``, CI time; 1410 s on a7e3b0f), inside 30 minutes with the model bench, the
       logic bench and the register's flow in it; mc took 567 s of it, inside its 12-minute
       budget (817 s on an earlier clone, so the margin is thin). Each sample parses the channel once and starts its operating points from guesses
       (C7).
   * - R9
     - The buffer's stack at ss_cold and 1.14 V (V(in), M1's gate with body effect, the amplifier's
       swing, each Vdsat) was not shown to fit.
     - medium
     - Each device's headroom at ss_cold is written in ``sn_buffer.spice`` from the channel's operating
       point. The amplifier load has 10 mV and the PMOS units -41 mV (equal in all, inside the servo
       loop), short of 50 mV.
     - Every row at ss_cold; the headroom comments in ``circuits/sn_buffer.spice``.
     - open: written (schematic op at ss_cold); the amplifier load has 21 mV (M2 1000u lowered
       V(in)), the PMOS units -41 mV inside the servo loop: short of 50 mV.

P1 to P4: second review of the plan
===================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 24 8

   * - id
     - finding
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - P1
     - With 1.6 nV/rtHz, 16 pF and poles near 600 and 300 MHz, range B's noise at ``isum`` is about
       0.25 PE rms, so the channel fires on noise at code 21. Transients carry no noise, so func and
       ``quiet_0p3pe`` pass anyway.
     - high
     - e_n <= 0.6 nV/rtHz, with two shaping poles in B near 200 and 300 MHz. Every white source has a
       budget, and the buffer keeps a noise table per source at ss_hot.
     - ``jitter`` prints ``noise_pe``; project row ``noise_pe`` (<= 0.07 PE, both ranges) in
       ``signoff/snitra.toml``.
     - open (signoff/pending ``noise_pe``): 0.107 PE in range B at tt (extracted) after three
       attempts; 0.041 in A.
   * - P2
     - The extracted layout was checked only for Rin and the discriminator's delay. A layout that adds
       30% at M1's gate would take range B's margin from 60 to 53 degrees unseen.
     - medium
     - Each drawn block gets its layout key in ``signoff/snitra.toml``, so that every row runs on the
       channel with the extracted buffer and discriminator, at the same corners and ranges.
     - Every row of ``signoff/snitra.toml`` on the extracted blocks; ``rin_drawn``
       (``sn_buffer.limits.toml``), ``delay_drawn`` (``sn_disc.limits.toml``); fault 3 (lvs).
     - answered: both blocks drawn and extracted; every row runs on them. The wiring cost range B
       9 degrees of pm on the first floorplan (58 to 48 at tt); after the second floorplan and
       RL 1.0 kohm it reads 62.9 deg at tt and 63.4 at ff_cold (whole run). The layout fault is
       caught by lvs.
   * - P3
     - If the mirror rests at 2 PE, the output clips there, only just above code 63 (63 x 0.625 uA =
       39.4 uA). The top threshold codes could then never fire.
     - medium
     - The signal raises the mirror's current (I_rest + i_sig), so the rest current does not bound a
       large pulse. I_rest is sized for the impedance at ``d`` (G3).
     - Project row ``fire_4pe_code63``: ``func`` fires on 4 PE at code 63, both ranges.
     - answered: ``fire_4pe_code63`` fires at every corner in both ranges.
   * - P4
     - "Load on a whole 8-bit frame only" rejects the 16-bit frame that two chained registers need.
     - medium
     - At csb's rise the register loads its last 8 bits when the count of sclk rises is a non-zero
       multiple of 8, and keeps its old value otherwise.
     - ``logic`` row ``logic_bench``, with two chained registers loaded by one 16-bit frame
       (checks ``frame16``, ``frame24``, ``short0``, ``short7``, ``short12``).
     - answered: ``logic_bench`` met (0 failures of 14 checks) in the whole run of fa5c8e1.

F1 to F8: review of the first cut
=================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 24 8

   * - id
     - finding
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - F1
     - Whole run at tt, range A: Rin 25.9 ohm, crossover 73 MHz, delay 4.5 ns and walk 1.6 ns, at
       2.6 mW of the 6 mW allowed. The buffer was starved.
     - high
     - The buffer gets 2.2 mA: crossover >= 300 MHz in A, the amplifier's pole >= 2.5 times above it,
       and Rin <= 12 ohm at tt in both ranges.
     - Rows ``rin``, ``pm`` (``fc_mhz`` printed), ``delay`` and ``walk`` at every corner.
     - answered at tt (extracted): Rin 12.0 ohm, crossover 253 MHz in A and 416 MHz in B, 4.4 mW;
       delay 2.77 ns and walk 0.91 ns at tt, both open at the slow corners.
   * - F2
     - Range B switched the mirror's input diode, which left ``d`` at a high impedance: Rin 78 ohm,
       crossover 16 MHz, and the 1-PE peak 7.8 ns after the charge.
     - high
     - M1, the subtraction and the mirror's input are the same in both ranges. ``range_b`` switches
       the output fingers (a finger that is off leaves the gate line) and their cancel sources; the servo
       reads the summed output. No shaping capacitor is switched: both ranges keep the mirror's band.
     - Rows ``rin``, ``pm`` and ``function`` at ``range_b = 1``; fault
       ``tests/faults/range_inverted.patch`` fails ``function_tt``.
     - answered: Rin 12.0 ohm and pm 63 degrees in B at tt (extracted); the range fault, drawn in
       the schematic and the layout script, is caught by ``function_tt``.
   * - F3
     - Rin 10 ohm, a 400 MHz pole and 1.6 nV/rtHz give 0.21 PE rms in range B, so 0.3 PE pulses fire.
       No transient shows this (the same failure as P1).
     - high
     - M2 at 1.6 mA (gm/Id ~20 by the kit's device data; e_n was not simulated on its own), quiet
       gate lines, the mirror's own band; two
       poles in B were tried and were worse (doc/failures.rst).
     - ``jitter`` ``noise_pe``, row ``noise_pe``, both ranges.
     - open (signoff/pending ``noise_pe``), as P1.
   * - F4
     - func printed I_pe 9.3 uA from a half-biased copy. At full bias the copy gives 13.2 uA (A) and
       14.3 uA (B): code 21 sits at 0.69 and 0.63 PE, and 20 uA is not reached.
     - medium
     - I_pe = 32 LSB within 3% at tt in both ranges (20 uA).
     - ``func`` ``ipe_ua``; ``mc`` rows ``spread``, ``fire_1pe``, ``quiet_0p3pe``. ``func`` prints
       ``thr21_pe``.
     - changed: the extracted buffer gives I_pe 16.4 and 16.0 uA at tt; the DAC unit (1.67u) is
       sized so that the channel's threshold at code 21 (mc, 30 seeds) is 0.67 and 0.63 PE, not for
       32 LSB per I_pe, because the discriminator trips about 8 uA under the DAC current.
   * - F5
     - jitter printed nothing (its op failed, and its .noise input named ``vdd``). delay and walk
       printed nothing at ss_hot and ss_cold in A, mc lost 133 of 240 figures, and func's range-B op
       failed.
     - high
     - Causes found and mended: the servo trim at its rail at ss_cold, pseudo-resistors barely on at
       ss_cold, and the driver's common mode defined by its loop alone (doc/failures.rst). The servo
       bench's supply ramp returns to the same operating point at every corner (no second state found).
     - Every row at every corner and sample in the whole ``signoff run``; a figure that is missing
       fails its row.
     - answered: every bench prints its figure at every corner in both ranges and mc on all 240 samples in the whole run.
   * - F6
     - The README gave Rin 10.3 and 48.4 ohm, from an earlier discriminator stand-in, while the whole
       run printed 25.9 and 78.3 ohm.
     - low
     - The README's table is read from the last whole run, and each figure names that run.
     - The ``README.md`` results table, generated by ``tools/results_table.py`` from the last whole
       run.
     - answered.
   * - F7
     - func's second front end hangs on the same ``iref`` as the channel, so the channel ran near half
       its bias: a swing of +-56 mV instead of +-100 mV, and an ``ipe_ua`` from a half-biased copy.
     - medium
     - One channel a deck. I_pe is read through a 0 V source inside the deck's own copy of the top
       level, and the driver's 1 mA through the load is printed.
     - ``func`` ``ipe_ua`` (a 0 V source inside the deck's own top level) and ``iout_ma``.
     - answered: one channel a deck; ``iout_ma`` 0.999 mA at tt, 0.94 to 1.06 over the corners.
   * - F8
     - Without hysteresis, a 1-PE tail that falls through code 21 at 1 uA/ns with 0.05 PE of noise
       can cross several times and give several output pulses.
     - medium
     - Hysteresis after the input stage: a small PMOS source (XMh, switched by doutb through XMhs)
       pushes into the comparing node n3 while fired.
     - ``tail`` bench (``benches/tail.sp``): rows ``hysteresis`` (``hyst_pe`` <= 0.05 PE, a slow
       triangle at ``isum``) and ``tail_one_pulse`` (``pulses`` = 1: one photoelectron at code 21
       with seeded noise at ``isum`` sized from the jitter bench's .noise at ss_hot), both ranges,
       every corner. A copy without the hysteresis also gave one pulse at tt in range B with this
       seed (hand-run), so the row shows one pulse but does not by itself show chatter.
     - answered in range A: hysteresis 0.034 to 0.048 PE and one pulse at every corner (tail
       bench, extracted). Range B reads 0.012 PE at tt and -0.005 PE at ff_cold on the same
       triangle: in B the measured release sits at the trip; why was not found (the row's bound
       is a maximum and passes). One pulse in B at every corner.

G1 to G5: review of the revised plan
====================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 24 8

   * - id
     - finding
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - G1
     - At ss_hot with wcs passives, the shaping RC (x1.25) and Rin's pole together put range A's I_pe
       at 0.78 of tt and code 21 at 0.84 PE. A +2.1 sigma sample is left 0.12 fC of overdrive.
     - high
     - I_pe stays within 12% counted with the locked passive extremes, and Rin within 12% of tt over
       the corners. The DAC's unit follows rsil where that still falls short.
     - ``func`` ``ipe_ua`` at every corner (row ``function``); ``mc`` row ``fire_1pe`` at ss_hot.
     - answered in part: ``fire_1pe`` and ``delay`` met (whole CI run of c34488b); the DAC's unit does not
       follow rsil (not built).
   * - G2
     - With e_n 0.7 nV/rtHz, one pole, and the subtraction, sink, shaping resistor, mirror diode and
       servo all adding noise, range B totals 0.08 to 0.11 PE rms against 0.07.
     - high
     - M2 at 1.6 mA (e_n not simulated on its own), M1 at 0.23 mA, sink and subtraction at low gm
       behind quiet gate lines. The
       noise table per source at ss_hot is in ``sn_buffer.spice`` (replacement runs).
     - ``jitter`` ``noise_pe`` in B at every corner (row ``noise_pe``).
     - open (signoff/pending ``noise_pe``): range B 0.102 to 0.114 PE (extracted).
   * - G3
     - A 3 PE rest in A times k_B = 6 puts 336 uA at ``isum`` in B. At 0.5% matching, the servo's
       sensing error is 0.084 PE against the 0.03 PE allotted.
     - high
     - I_rest is sized for the impedance at ``d`` (M1's gm·ro >= 20) and kept low. The servo's
       sensing error is budgeted per range (0.03 PE sigma in B).
     - ``mc`` row ``spread``, per range.
     - partly answered: the mirror rests at 16 uA and the servo reads the net output; range B's
       spread (0.103 at tt) is no larger than A's (0.108): the rest current does not enter it
       (signoff/pending ``spread``).
   * - G4
     - Range-B fingers switched only at their cascodes leave about 0.2 pF on the gate line, so three
       quarters of A's 400 MHz pole becomes gm/C: +-15% of gm_d moves I_pe by +-5%.
     - medium
     - A finger that is off leaves the gate line (a pass device in B, a pull-down in A), or
       R_sh >= 3/gm_d with the gates counted.
     - ``func`` ``ipe_ua`` in A at every corner (row ``function``).
     - answered: B's fingers leave the gate line through a pass gate and sit at vss when off.
   * - G5
     - A falling-edge eighth stage makes each register 7.5 stages, so a 16-bit frame meant to load
       10110001 into the second register loads 11100010.
     - medium
     - Eight rising-edge stages loaded at csb's rise, and a separate falling-edge sdo flop that copies
       the eighth.
     - ``logic`` row ``logic_bench``: two chained registers, a 16-bit frame loading 10110001 into
       the far one (check ``frame16``), the same with csb rising before sclk's last fall
       (``early_csb``), short frames of 0, 7 and 12 clocks, a 24-clock frame, and the channel
       model's delay following each loaded word (``benches/logic.py``).
     - answered: logic/sn_cfg.sv has eight rising-edge stages, a falling-edge sdo flop and a load
       at csb's rise; all 14 checks pass in the whole run of fa5c8e1 (row ``logic_bench`` met), and
       the routed register meets timing at both Liberty corners (``slack_slow`` 0.308 ns,
       ``slack_fast`` 0.0947 ns, the clear race at csb's rise timed as hold).

C1 to C10: corners, crossings, layout and model
===============================================

Found while closing the corners and drawing the buffer and the discriminator; each is recorded
with its cause and fix in ``doc/failures.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 24 8

   * - id
     - finding
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - C1
     - The amplifier's PMOS load sat at its edge at ss_cold: loop gain 34 -> 19, Rin 15.2 ohm.
     - medium
     - M2 1000u lowers V(in) (load +21 mV at ss_cold); RL 1.0 kohm.
     - ``rin`` at every corner; headroom comments in ``sn_buffer.spice``.
     - partly answered: Rin 15.2 ohm at ss_cold, 12.0 at tt (extracted); R9 still short.
   * - C2
     - The first floorplan put 100 to 200 fF on each signal node: delay 3.4 and 4.1 ns at tt with
       the buffer extracted; range B's pm 48 degrees.
     - high
     - A second floorplan with the signal path's rows side by side and local wiring on fast nets.
     - Every row with the extracted buffer; ``pm`` at every corner.
     - answered: pm 62.8 deg at tt in B, delay 2.92 ns at ss_hot (whole CI run of c34488b).
   * - C3
     - The pm bench's twin of the gate stopper was one rsil, the drawn one two: Tian's combination
       lost its sign at 1 MHz and printed no pm.
     - medium
     - The loop-break resistors are two series rsil in the schematic, the layout and the twins.
     - ``pm`` and ``servo`` on the extracted buffer.
     - answered.
   * - C4
     - The threshold spread comes from the discriminator (0.13 PE) and not from the buffer.
     - high
     - Longer copies and local sink, a 5:4 reference pair set by matched PMOS; two other
       topologies tried and dropped.
     - ``mc`` row ``spread``; per-device mismatch runs (doc/failures.rst).
     - open (signoff/pending ``spread``).
   * - C5
     - The extracted channel's operating point failed at ss_cold in range A (servo, one mc sample).
     - high
     - rshunt 1 Tohm in [spice]; a failed operating point still fails its run (optran off).
     - ``servo`` and ``mc`` at ss_cold.
     - answered: every run at every corner and every mc sample gave its figures in the run
       named in README.md (servo settle_us 33.8 us at ss_cold, range A).
   * - C6
     - The crossings: ff MOS with wcs passives at 1.26 V, 0 C reads range B's pm lowest.
     - medium
     - Recorded in ``doc/corners.rst``; missed rows there are listed in ``signoff/pending``.
     - ``make crossings`` (outside CI), extracted blocks.
     - answered: every judged point met at the five crossings, range B's pm 56.0 deg there
       (``doc/corners.rst``, run at 2c79ee7, extracted).
   * - C7
     - The mismatch run on extracted blocks takes about four times as long (470 MOS in the drawn
       buffer against 60): CI past its 30-minute aim.
     - medium
     - mc's largest step 50 ps (the same thresholds on three samples, hand-run); the pulse scaled
       with alter, so each sample parses the deck once; operating-point guesses from
       ``tools/mk_nodeset.py`` (32 Newton iterations for a sample's eight operating points at tt, against ~730 of gmin stepping for each).
     - ``tools/bench_times.py`` after each CI run (README.md, CI time); the same thresholds on 16
       runs before and after (doc/failures.rst); ``tests/nodeset_tests.py``, mc's test cases.
     - answered: ``make test`` took 1234 s on a clean clone of fa5c8e1 (1410 s on a7e3b0f, 1973 s
       before the guesses); mc 567 s of wall time on that run, inside its own 12-minute budget
       (817 s on the clone of 9b1b7f6, R8).

   * - C8
     - At ff, 1.26 V, 70 C the servo's trim sat at its floor: 9 uA of rest current in range B, 0.3 PE
       fired.
     - high
     - A degenerated pair steering 50 uA against a replica of the sense mirror; MIM integrator.
     - ``runs/crossings.toml`` ``quiet_0p3pe``, ``jitter`` at x_ff_hv_hot_bcs.
     - answered: quiet, rest 0.61 uA; jitter 89 / 199 ps (``doc/corners.rst``).
   * - C9
     - The committed model parameters described an earlier discriminator: 389 ps off the
       transistors at tt.
     - medium
     - Regenerated (``make model-params``).
     - row ``model_committed`` (model bench, tt).
     - answered: 48.2 / 27.1 ps (whole CI run of c34488b).
   * - C10
     - 1 PE missed one ss_cold sample (1.016 PE); the 0.13u clamp and trip device set its tail.
     - medium
     - Both 0.26u, same area; clamp 1.3u.
     - ``mc`` ``fire_1pe``, ``quiet_0p3pe``, ``spread``.
     - answered: 240 of 240 fire, none at 0.3 PE (whole CI run of c34488b).

H1 to H7: review of the drawn core
==================================

Held on the channel with the buffer and the discriminator extracted. H4, H5 and H6 are bench
repairs answered here; H1 to H3 and H7 ask for circuit and layout work on the discriminator and
the buffer that follows, and stay open until it lands (signoff/pending names the rows).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 24 8

   * - id
     - finding
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - H1
     - The discriminator takes 1.9 of the 3.35 ns delay at ss_hot (range A, extracted) and most of
       the walk: n3 is a high-impedance node that must swing ~0.3 V on a few uA of overdrive.
     - high
     - Three recorded attempts at a faster discriminator (doc/failures.rst: a resistor-and-pair
       comparator on a replica, a replica-referenced clamp, the drawn topology with its ratio reset):
       none beat 1.6 ns at ss_hot with the trip at zero net current. Kept: a regulated common gate at
       ``isum`` (I_pe +16%, ~0.25 ns) and a 2.5u clamp; ``delay_drawn`` met again.
     - ``delay`` (``t_thr_ns``, ``t_dout_ns``), ``walk``, ``delay_drawn``; ``model`` (``qd_fc``).
     - answered: ``delay`` 2.92 ns and ``walk`` 0.84 ns at worst (ss_hot), whole CI run of c34488b.
   * - H2
     - The code-21 threshold is held by the discriminator's lag: its static trip sits ~8 uA under
       the DAC, codes 5 and 8 rest fired, and the threshold moves with the pulse's shape and corner.
     - high
     - Built and run whole: a trip at zero net current (0.2 uA under the DAC at tt) with the LSB at
       I_pe/32; the channel's threshold then read 0.84 PE at code 21 (mc mean) and 0.05 to 0.39 PE
       above code/32 (``thr``), and delay, walk, fire_1pe and quiet_0p3pe regressed (doc/failures.rst,
       commit 2fcc198). Not kept: the trip is ~8 uA under the DAC again. The ``thr`` bench
       (bisection on the charge, codes 6, 21, 42, 63, both ranges, every corner) prints the transfer.
     - ``thr`` (rows ``thr_transfer`` at tt, ``thr_transfer_corners`` printed); ``model`` ``ioff_ua``.
     - open (signoff/pending ``thr_transfer``, ``spread``).
   * - H3
     - Range B's noise at ``isum`` comes largely from the amplifier's PMOS load, the subtraction
       source and the cascode bias (36% of the power besides M2 and the sensor).
     - high
     - Later work on sn_buffer: the per-device noise table at ss_hot in range B in the buffer's
       header, those sources brought down.
     - ``jitter`` ``noise_pe`` and ``fwhm_ps`` in range B at every corner.
     - open (signoff/pending ``noise_pe``).
   * - H4
     - The jitter deck took its noise at code 5, which rests fired, and its slope at a fixed 0.656
       of a 0.05 PE response, not where the code-21 1-PE waveform crosses the channel's trip.
     - medium
     - The deck finds the static trip by a DC sweep of a bench sink at ``isum``, takes its noise at
       the resting code whose trip is 0.1 to 0.2 PE away with ``dout`` checked low there (no figure
       otherwise), and the slope of the code-21 1-PE waveform where it crosses the trip; it prints
       ``tx_ns``, ``vpeak_mv``, ``noise_code``, ``trip_gap_pe`` and ``dout_mv`` beside ``fwhm_ps``.
       Old and new figures at every corner are in doc/failures.rst.
     - ``jitter`` at every corner, both ranges; test cases ``jitter_trip_*``, ``jitter_cross_*``.
     - answered: the noise point rests low at every corner (codes 15 and 16, gap 0.15 to 0.17 PE,
       whole CI run of c34488b; the trip is where ``dout`` leaves its rest, case jitter_trip_middle).
   * - H5
     - mc's 0.3 PE step used the firing test, so a sample that rests high or crosses zero under
       +50 mV counted as quiet; the case mc_badrest expected exactly that.
     - medium
     - Quiet means a rest below -50 mV and no zero crossing in the window (window maximum under 0);
       anything else prints ``fires_0p3pe = 1``. mc_badrest expects 1; mc_cross30 (a pulse peaking
       near +30 mV) is added and reads 1.
     - ``mc`` row ``quiet_0p3pe`` at every corner, both ranges; mc's test cases.
     - answered: ``quiet_0p3pe`` reads 0 on all 240 samples (highest 0.3 PE window maximum
       -86 mV, ss_cold), run named in README.md.
   * - H6
     - ipe.inc took the buffer current's maximum over 10 ns: in range B the ~14 ns tail could be
       read as the spike.
     - low
     - I_pe is the first local maximum after t0 (at least a quarter of the window's excursion, ended
       by a 2% fall), printed with its time ``tpk_ns``; README.md says which part of the pulse it is.
     - ``func`` ``ipe_ua`` and ``tpk_ns``; test cases ``ipe_tail_high``, ``ipe_tail_low``,
       ``ipe_ripple``.
     - answered: range B's I_pe is the spike (16.0 uA at 1.53 ns at tt, extracted); the tail stands
       lower (~13.7 uA at 3.3 ns), so the earlier figure was the spike too.
   * - H7
     - The drawn buffer's signal nets run the height of a 263 x 482 um cell: ``bo`` and ``isum``
       carry 96 and 90 fF of wiring, ``d``, ``go`` and ``goB`` 42, 22 and 32 fF.
     - high
     - Later work on layout/sn_buffer.py: the signal path packed beside ``isum``, the layout step
       printing each signal net's extracted capacitance against the plan's 15 and 50 fF.
     - ``make layout`` (to come); ``delay``, ``walk``, ``jitter`` extracted.
     - partly answered: ``delay``, ``walk`` and ``jitter`` met (whole CI run of c34488b); the
       per-net capacitance print is not built.

J1 to J5: third review of the plan
==================================

Answered in the plan (architecture.md); the circuits that meet them are the later work on the
discriminator, the DAC and the buffer. Each stays open until its bench shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 24 8

   * - id
     - finding
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - J1
     - 1 PE misses at ss_cold on a +2 sigma sample: the margin was checked at ss_hot with too small a
       z (30 samples need 2.93 sigma for 95% that all fire).
     - high
     - The early trip is now deepest at ss_cold (-9 uA, where I_pe is lowest; -7.8 uA at tt and
       ff_cold); the regulated common gate raises I_pe. The 0.5 fC trip charge is not met
       (``qd_fc`` ~3 fC) and the spread is not 0.05 PE.
     - ``mc`` ``fire_1pe`` at ss_cold, both ranges (all 60 fire in the hand-run check).
     - answered for ``fire_1pe`` (240 of 240, highest threshold 0.967 PE at ss_cold, A, whole CI run of c34488b);
       open (signoff/pending ``spread``: 0.124 PE there).
   * - J2
     - Nothing makes the DAC's LSB follow I_pe: DAC over I_pe moved +12.6% at ss_cold.
     - medium
     - ``func`` prints ``lsb_ipe32`` (the LSB over I_pe/32) at every corner; no tracking circuit is
       built, and with the regulated common gate I_pe moves more (0.79 of tt at ss_cold), so the
       corner error is outside 10%; the discriminator's corner-dependent early trip offsets part of it.
     - ``func`` ``lsb_ipe32``, ``thr21_pe`` at every corner; ``thr_transfer_corners``.
     - open: corner error printed (run named in README.md).
   * - J3
     - The output mirror's gain mismatch sits outside the servo's loop and outside the spread
       budget (hand estimate 0.054 PE in A).
     - high
     - A mirror-gain term <= 0.02 PE; a per-device split on 30 seeds naming it (later work on
       sn_buffer).
     - ``mc`` ``spread``; the per-device split (to come).
     - open (signoff/pending ``spread``).
   * - J4
     - A fast discriminator chatters on range B's noisy tail with 0.05 PE of hysteresis.
     - medium
     - A re-arm hold-off in sn_disc: after each release one NMOS unit pulls n3 down (~5 uA at isum)
       for ~10 ns; the hysteresis row (slow triangle) reads the release before it acts.
     - ``tail`` ``pulses`` on noise seeds 1 to 8 in range B at ss_hot (row ``tail_seeds_b``);
       ``make tail-seeds`` on seeds 1 to 60 (``runs/tail-seeds.txt``, recorded before the hold-off).
     - see the run named in README.md (every seed one pulse on the schematic, hand-run).
   * - J5
     - Range B's noise floor (the sensor and M2) sits at 0.072 to 0.078 PE against the project's
       0.07 PE row.
     - medium
     - Range B's noise budgeted from the per-device table; the discriminator's and M2's currents
       traded within 5.6 mW at tt (later work on sn_buffer).
     - ``jitter`` ``noise_pe`` and ``fwhm_ps`` in range B.
     - open (signoff/pending ``noise_pe``).

K1: beyond the specification
============================

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 24 8

   * - id
     - finding
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - K1
     - After a 511 keV-like event (3000 PE) the channel is blind for ~2.2 us and ``in`` rises to
       2.1 V.
     - medium
     - An input clamp, the servo held while fired, and a large-event bench; recorded for the work
       that follows the specification, not a row yet.
     - none yet (no bench).
     - not started: after the specification is built.
