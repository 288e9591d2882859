..
   ==================================================================
   design_review.rst  Review findings and where each is covered
   ==================================================================

==============================
Column Amplifier Design Review
==============================

1 Findings
==========

The design review of the plan, held before any design work, found the faults below, and each led to a change in the plan. The table keeps, for each finding, the failing case, its severity, the fix, and the test or run that covers it. Where the covering part is not built yet, the issue that adds it is named and the item stands in ``signoff/pending``. The figures in the failing cases are those of the design review itself, not of this project's runs.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - settle_ns read against out at the end of a 490 ns phi2 cannot exceed the phase, so a 120 ns time constant (553 ns to 1 %) printed 434 ns and passed.
     - serious
     - The settled value comes from a repeat of the period with phi2 held for 5 us.
     - ``tests/test_measure.py`` (synthetic 120 ns exponential must report more than 500 ns); step bench at every corner.
   * - R2
     - A sigma taken over offset magnitudes reads 0.6 of the true sigma, so most 40-sample draws of a 4.5 mV design pass.
     - serious
     - vos_mv and the column offsets keep their sign.
     - Offset bench (``benches/offset.sp``) over signoff's 40 samples at tt, row offset with statistic sigma; ``tests/test_offset_bench.py`` keeps both signs, and one sample's figure is held against its wave file read by hand.
   * - R3
     - A 3T pixel on the 1.2 V supply leaves the SKY130 column at 0.02 to 0.12 V with the current source in triode.
     - serious
     - The pixel runs from 1.8 V with its gates driven to 1.8 V. Every bench prints the dark level and dVcol and forms no figure when dVcol is more than 2 % off 150 mV.
     - Step bench prints col_dark_v and dvcol_mv at every corner; ``tests/test_measure.py`` voids the figures for a step just outside 2 %.
   * - R4
     - The trnoise sources left out the kT/C of the switches that conduct in phi1, so the bench read about 100 uV against a hand estimate of about 370 uV.
     - serious
     - Every switch gets a source sized from its on-resistance in its conducting phase, and a sampled static case checks the method.
     - Noise bench (``python -m bedcol.noise bench``) at every corner, with a source in series with every switch finger sized from its gds in its conducting phase (``doc/noise.md``); the sampled static case of the x, az, vbp and rst switches and the held case in ``python -m bedcol.noise_method`` at tt, rows noise_method_* between 0.85 and 1.15; ``tests/test_noise_method.py`` plants a factor of 2 in power in both cases, and the fault noise_power_doubled plants it in the sources.
   * - R5
     - A cascoded inverter may keep the gain error under 5 % with its L halved, so the fault would not be caught.
     - serious
     - The sizing predicts the halved-L gain error, and a fault that stays under 5 % is a listed miss. The design is not weakened.
     - Fault inverter_l_halved in ``signoff/colamp_sky130.toml``: the step bench in a patched copy measured 1.196, 1.293 and 1.254 % at tt, ss_hot and ff_cold against 1.250, 1.354 and 1.298 % clean, so it stands in ``signoff/pending`` as a listed miss; the SG13G2 entry waits for its slice, with a predicted 3.65 %.
   * - R6
     - The first gain-error formula printed 195.5 % for a correct stage and 4.5 % for a stage of the wrong sign.
     - serious
     - abs(1 + dVout/(2*dVcol)) from a full-scale period against a dark period, with no figure when both share a sign.
     - ``tests/test_measure.py`` with both signs and a wrong-sign stage.
   * - R7
     - A plain inverter gave 6.8 % gain error at tt and 8.3 % at ss_hot before layout, mostly from output-to-gate coupling.
     - serious
     - Cascoded input devices and a coupling term in the sizing equations.
     - The slice is cascoded; the step bench after extraction at every corner. The sizing's charge network carries the gate-to-output couplings, with an allowance per auto-zero switch finger from extraction (Section 5, Z2), and the sizing rejects the plain inverter on SKY130 at up to 7.30 % predicted gain error.
   * - R8
     - A 0.5 uA column-line source on a 1 pF line settles to 1 % in 744 ns, and more current broke the 3 uA budget with 4:1 mirrors.
     - serious
     - Column-line load of 500 fF, column current sized at ss_hot, 8:1 reference mirrors, pixel supply current counted in idd_ua.
     - Step bench (idd_ua counts the sink's drain current, finding C2); the sizing's two-pole settling with the column pole, held against the measured settle_full_ns by ``bedcol compare`` in CI.
   * - R9
     - array_noise at 200 samples with a fine trnoise step cannot end inside 60 minutes on 2 cores.
     - serious
     - 100 samples with per-source trnoise steps, kits side by side, measured times in ``doc/ci-budget.md``.
     - ``doc/ci-budget.md`` from this issue on; array benches, issue 5.
   * - R10
     - With a loop gain of 21 the ideal z-domain form misses sample 16 by 72.5 mV against an 18.3 mV tolerance.
     - serious
     - Compare with the finite-gain form, with g and r from extracted capacitances and a separately measured gain.
     - z-domain check (``python -m bedcol.zdomain``, row zdomain_error) on the extracted slice at every corner, with g from the inverter gain of a separate zero-step run and r from the netlist's capacitors and the simulator's device capacitances (``doc/zdomain.md``); ``tests/test_zdomain.py`` plants a one-sample delay and a sign error, which fail.
   * - M1
     - A Cf patch in the sizing also doubles Cs and leaves the gain at 2.
     - minor
     - cf_doubled acts in the netlister after Cs is fixed.
     - Fault cf_doubled in ``signoff/colamp_sky130.toml``, a patch of the device list that both the netlist and the layout read; the step bench in a patched copy measured 50.1, 50.1 and 48.6 % gain error at tt, ss_hot and ff_cold.
   * - M2
     - A minimum transmission gate at 0.48 V measured 17 Mohm at ss, -40 C, 1.08 V.
     - minor
     - vref sits high with a PMOS switch, and switch resistance at the worst crossing enters the sizing.
     - x and rst switches are PMOS to vref; the sizing reads each switch's resistance from the gm/ID tables at every case of every row, the worst crossings among them, and sizes each switch to 80 % of its criterion; crossings study outside CI.
   * - M3
     - With the auto-zero switch dropped, a measured gain near zero voids the offset figure.
     - minor
     - vos_mv divides by the nominal gain of 2.
     - Offset bench: vos_mv is -(out - vref)/2 (``tests/test_offset_bench.py``). With the auto-zero switch dropped, the output moved about 20 mV a period and the bench forms no figure from an output that moves more than 50 uV over the last period, so the fault az_switch_dropped fails spec:offset.
   * - M4
     - A slice shifted by more than the edge spacing fails LVS but may pass DRC, and nothing confirms the other arrays pass.
     - minor
     - The shift is smaller than the metal spacing, and a test shows the 8- and 32-column arrays unchanged.
     - Fault slice_off_pitch and its pytest case, issue 5.
   * - M5
     - The tool says sg13g2 and signoff says ihp-sg13g2.
     - minor
     - One mapping table, tested with the made-up name nokit.
     - ``tests/test_cli.py``.
   * - M6
     - A configuration's pitch could differ from the slice's drawn width.
     - minor
     - The slice is drawn at the pitch, and a pitch too small is refused.
     - ``tests/test_layout.py`` and ``tests/test_cli.py``; the width row in signoff.
   * - M7
     - The phase table added up to 970 ns.
     - minor
     - Phases are given as times in the 1000 ns period.
     - Step bench phase sources.
   * - M8
     - idd_ua added ibias, which is already in the vdd current.
     - minor
     - ibias is not added again.
     - ``tests/test_measure.py``; step bench.
   * - M9
     - In integrator mode the lift-off switch builds about 1 mV per period on Cf.
     - minor
     - A per-sample offset from a zero-step run enters the z-domain form.
     - The z-domain check takes delta from its zero-step run (``doc/zdomain.md``, Section 2).
   * - M10
     - A 1:1 bias edge costs 1.3 uA in the single-slice bench.
     - minor
     - 8:1 reference mirrors.
     - Bench mirror at 8:1 in the step bench; bias edge, issue 5.

2 Second Review
===============

A second reading of the plan raised the cases below. Each was checked against the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - settle_ns timed only the full-scale period, where the output moves least. A dark output must rise from the auto-zero level to vref, and could miss 1 % while every row passed.
     - serious
     - settle_ns is read in long-phi2 repeats of both the dark and the full-scale period, each against its own settled value, and the greater is printed.
     - Step bench at every corner, with the project's own rows settling_dark and settling_full beside settling in ``signoff/colamp_sky130.toml``; ``tests/test_measure.py`` picks the worse period in both orders. On the extracted first-cut slice the full-scale period was the slower one at every corner (432, 444 and 389 ns against 358, 383 and 346 ns dark at tt, ss_hot and ff_cold, signoff run of ``make signoff``).
   * - S2
     - The predicted-to-measured window of 0.7 to 1.4 cannot see a missing noise source, because the x switch term alone moves the total by a ratio of 1.19.
     - serious
     - At tt the noise bench runs once per noise source with only that source on, and each result is held to its own predicted term within 0.7 to 1.4. A zero result fails.
     - The noise_* benches of ``signoff/colamp_sky130.toml`` run the noise bench at tt with one term on, and the rows noise_term_* hold each result between 0.7 and 1.4 of the sizing's term; a term under 1 uV gives no ratio and fails (``tests/test_noise.py``). The first runs found the sizing's x switch term 2.5 times high, because gn samples x's noise 5 ns before the x switch opens, and its inverter term 1.8 times low, because the auto-zero loop samples the inverter's own noise onto gn; the sizing now models both (``doc/noise.md``, Section 4).

3 Review of the First SKY130 Slice
==================================

The first slice was reviewed after it passed DRC, LVS and its step rows at the three locked corners. The review recomputed its figures from the waveforms, ran the extracted slice at the corner crossings and probed its margins. The figures in the failing cases are the review's own; the six crossing cases were reproduced on that slice (README, Section 6.1).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The auto-zero had not finished at the end of phi1 when cold at 1.08 V. Gain error 8.8 % at ss, -40 C, 17.1 % at ss, -20 C, 18.2 % at ss, 0 C and 14.4 % at tt, -40 C; out clipped near the top while gn sat at 0.54 V.
     - serious
     - The auto-zero switch is a transmission gate of 2 x 2 um per type, the x switch two 1 um PMOS fingers, and the inverter 4/1 um NMOS and 12 x 0.84/2 um PMOS (README, Section 6.2).
     - ``make crossings`` with the temperature sweep at 1.08 V (``doc/crossings.md``); rows gain_error, settling and supply_current at ss_hot with temp -40, -20 and 0 C and at tt with temp -40 C and vdd 1.08 V in ``signoff/colamp_sky130.toml``.
   * - F2
     - The dark period settled in 507.5 ns at ff, 85 C, 1.08 V with passives low, where the auto-zero level is lowest and the dark transfer travels farthest.
     - serious
     - The inverter of F1, whose gm over its load is higher at the same current.
     - Rows at ff_cold with temp 85 C and vdd 1.08 V; ``make crossings`` at 1.08 and 1.32 V with both passive corners.
   * - F3
     - The gain error read at the end of phi2 hid a static error that an unsettled tail cancelled (0.93, 1.05 and 0.92 % settled against 0.31, 0.24 and 0.52 % printed).
     - serious
     - gain_error_pct is the greater of the end-of-phi2 and the settled value, and both are printed.
     - ``tests/test_measure.py`` (a settled error that the tail cancels, and the greater picked in both orders); step bench at every corner.
   * - F4
     - The step measurement had untested paths: 0 ns for an output that never leaves the band, a bench-time test that passed with a swapped edge, a synthetic run whose zero dark step let a dropped dark subtraction pass, and mirror ratios not tied to the configuration.
     - minor
     - An output that never leaves the band gives no figure; each path has a test.
     - ``tests/test_measure.py`` (never-leaving output, stuck full-scale output, nonzero dark step); ``tests/test_step_bench.py`` (times on the wrong phase edge, reference units and ratios against ``configs/sky130.toml``).
   * - F7
     - In 30 mismatch samples at tt with a seed the project never used, one sample settled in 516.6 ns and the supply current reached 2.974 uA.
     - serious
     - Reference devices of four units in the bench mirror, the 0.84/2 um inverter PMOS, quarter-current cascode branches and decoupled bias lines (README, Sections 5.2 and 6.4).
     - Rows settling_mismatch and supply_current_mismatch over 20 fixed-seed samples at tt; on the sized slice, 30 samples with the new seed 303 settled in at most 412.3 ns and drew at most 2.763 uA (README, Section 6.4), so the review case left ``signoff/pending``.

4 Review of the Changed Plan
============================

The plan's changed parts (Table 6, Sections 2.1, 3.4, 3.5 and 6.4) were read against the rest. The rows below are those that this slice's bench covers. The figures in the failing cases are the review's own.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Photodiode leakage read as unsettled output: a column drifting 0.3 mV/us moves out 2.7 mV between 500 ns and the end of the 5 us phi2, so a slice that settles in 350 ns prints 522 ns.
     - serious
     - The bench pixel's photodiode node is a linear capacitor of the junction's capacitance at its dark level; the bench prints the dark drift; a pixel on the kit's junction runs beside it.
     - Row dark_drift (at most 0.03 mV/us) at every corner; ``make crossings`` prints both pixels at every case; ``tests/test_measure.py`` (drift just under and over the limit, in both senses).
   * - C2
     - The pixel's reset charge counted as column current, a quarter of the current margin for a large storage node.
     - serious
     - idd_ua counts vdd, the sink's drain current through a 0 V source between pixel and column line, and vref's net charge, and not the pixel supplies.
     - ``tests/test_measure.py`` (a pixel-supply spike leaves idd_ua unchanged, a sink-current burst is counted); supply_current rows.
   * - C3
     - Keeping each failing crossing as a full corner breaks the CI budget.
     - serious
     - Each failing crossing is kept as rows of the bench that failed there, with ``at`` at the corner of its process.
     - The kept rows in ``signoff/colamp_sky130.toml``; their run times in ``doc/ci-budget.md``.

5 Sizing of the SKY130 Slice
============================

The slice was resized by ``bedcol size configs/sky130.toml`` and signed off after extraction. The cases below were found while the sizing was built, each on an extracted sized slice with ``signoff sim`` or ``make crossings``. Each led to a term or a criterion of the sizing.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - A sized slice with a 2 x 0.84 um auto-zero transmission gate printed 3.2 % gain error at ss, -40 C, 1.08 V (1.11 % at -30 C, 0.17 % at -35 C): the auto-zero loop, the inverter into its load and the switch into the gate, rang and had not decayed when it opened.
     - serious
     - A ringing criterion in the sizing, exp(-AZ/(2 R_az C_gn)) at most 0.20, which widened the gate to 3 x 2 um per type.
     - The sizing's auto-zero ringing criterion at every case; rows gain_error_ss_cold; ``make crossings`` at ss with -40 to 27 C.
   * - Z2
     - The gn-to-out coupling grew with the auto-zero switch's fingers, whose gn and out straps run side by side: 0.91 fF with an 8 um gate gave 1.65 % gain error where the sizing had predicted under 1 %.
     - serious
     - A wiring allowance of 0.26 fF per auto-zero finger, read from the extracted slice, in the charge network of the sizing.
     - ``bedcol compare`` on every gain error row in CI.
   * - Z3
     - With 2 x 2 unit reference devices the supply current of the sized slice reached 2.969 uA in 20 mismatch samples at tt.
     - serious
     - Reference devices of 4 x 4 units in the bench mirror, and the mirrors' mismatch spread in the sizing, held at the expected largest of the row's samples.
     - Row supply_current_mismatch over 20 fixed-seed samples at tt (2.758 uA at most on the present slice, ``make signoff``).
   * - Z4
     - At ff, 85 C, 1.32 V the dark period of the sized slice settled in 648.7 ns (passives low) and 507.0 ns (passives high), between the corners (``make crossings``). The PMOS half of the bias switch, 3 x 1/0.35 um lvt, has its gate only vdd - vbp, about 0.3 V, past its source when open; there it leaked about 10 pA a finger from gp to vbp, and the output drifted 0.55 mV/us over the 5 us hold that gives the settled value.
     - serious
     - Off-state tables of each device (``tables/KIT/*_off.tsv``), the leakage of the open auto-zero and bias switches and the output drift it gives in the sizing, a criterion that each gate's leakage move the output by at most a tenth of the 3 mV band over the hold, and lengths of 0.35 to 1 um open to those two switches. The bias switch became 3 x 1/0.5 um, and the case settled in 465.2 ns and drifted 0.10 mV/us.
     - Rows gain_error_ff_hot, settling_ff_hot and supply_current_ff_hot at ff_cold with 85 C and 1.08 and 1.32 V; the off-state entries of the table check; ``tests/test_sizing.py`` (an off current just past the criterion changes the bias switch); ``make crossings``.
   * - Z5
     - The first predicted gain error was the settled one, and the measured figure, the greater of the end-of-phi2 and settled values, was up to 1.7 times larger.
     - minor
     - The prediction is the greater of the static error and the share of the step left at the end of phi2 from the two-pole step, plus the error left by x's recovery between the openings of the auto-zero and x switches.
     - ``bedcol compare`` on every gain error row in CI.
   * - Z6
     - The reset switch's resistance when cold matters only where a full-scale period follows a full-scale period; the step bench always follows a full-scale period with a dark one.
     - minor
     - None yet; the sizing holds sw_rst to its settling criterion in phi1 at every case.
     - Nothing yet: no bench runs a full-scale period after a full-scale one.
   * - Z7
     - In 20 mismatch samples with seed 404 at ff, 85 C, 1.32 V, one sample of the sized slice settled in 505.0 ns and one printed 6.22 % gain error at the end of phi2, whose full-scale period ended about 10 mV above its long repeat.
     - serious
     - Rows of mismatch at that case. The 10 mV was the Newton error that the floating gates keep at the default reltol, and the step, offset and PSRR benches now run at reltol 1e-6 (noise at 1e-5). With the signoff draws that a change of the bench's device order gave, the 13-unit slice settled in up to 532.4 ns, so ``configs/sky130.toml`` holds the inverter at 14 units.
     - Rows settling_mismatch_ff_hot, supply_current_mismatch_ff_hot and gain_error_mismatch_ff_hot over signoff's 20 fixed-seed samples at ff_cold with 85 C and 1.32 V (at most 499.2 ns, 2.966 uA and 2.504 %, ``signoff run signoff/colamp_sky130.toml``); with seed 404 the present slice met them with 491.0 ns, 2.929 uA and 2.340 % (README, Section 7.5).

6 Review of the Sized SKY130 Slice
==================================

The Design Review of the Column Amplifier Plan, Section 5, gives the findings on the sized slice, its noise, offset, PSRR and z-domain benches and its faults. The figures in the failing cases are that review's own. The figures under "Covered by" name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Supplies ramped from 0 V in 1 us with every node at 0 V, dark and full-scale periods alternating at tt: every gain error up to 34 us is over 5 %, because the cascode bias lines charge their 1 pF from 25 nA branches after vbn and vbp.
     - serious
     - A start-up bench and a row of the project's own, startup_periods, at most 10 at the three corners. The bench bias edge is not changed; the arrays' bias edge (col_bias) must bring the lines up.
     - ``benches/startup.sp`` with ``bedcol/startup.py`` at tt, ss_hot and ff_cold, which counted 81, 97 and 66 periods on the bench bias edge (``signoff run signoff/colamp_sky130.toml`` at commit a2740d5), the last line to settle being vcp; ``tests/test_startup.py`` (each condition just inside and past its limit, a period that holds by chance before a failing one, a run whose last periods are not steady). The row stands in ``signoff/pending`` until col_bias (the bias edge issue).
   * - V2
     - A pixel lit through whole periods at tt reads 45 % of full scale at 124 nA and 19 % below black at 1.12 uA, because the reset sample follows the discharging photodiode.
     - serious
     - No row of the specification names it. The case is a bench of the project's own with stretch rows at tt, and a reset-level clamp is a later design choice.
     - ``benches/bright.sp`` with ``bedcol/bright.py``, stretch rows bright_pixel_124n and bright_pixel_1u12 at tt, which read 44.05 % at 124 nA and -18.98 % at 1.12 uA (``signoff run signoff/colamp_sky130.toml`` at commit a2740d5); ``tests/test_bright_bench.py``; listed as ``bedcol:miss:bright_pixel``.
   * - V3
     - eps was read from .noise at 1 GHz, above the fT of long devices; the SG13G2 noise prediction read 499.8 uV where eps at 10 MHz gives 301.4 uV.
     - serious
     - eps is read inside 0.1 to 10 MHz and at most a tenth of each point's fT, with the flicker part taken out; a point with no such frequency has no eps; both kits' tables were rebuilt.
     - ``bedcol tables KIT --check`` in CI holds eps at the table's frequency against a fresh .noise run; ``tests/test_tables.py`` refuses a table whose eps was read above fT/10 or outside the band, and a look-up where fT/10 lies below the band. The kept SG13G2 design of commit 7e0a731 now predicts 300.1 uV at ss_hot (README, Section 7.4).
   * - V4
     - SG13G2's passive corners wcs and bcs were not read, so every SG13G2 corner used the typical MIM unit.
     - serious
     - Each kit table keys its capacitor values by its own corner names; an unknown name is refused.
     - ``tests/test_sizing.py`` on both kits' corner names, with names of the other kit, a wrong case and a trailing space refused. The kept SG13G2 design of commit 7e0a731 now predicts 580.7 ns and 4.15 % at ss_hot (README, Section 7.4).
   * - V5
     - Pending reasons and README figures came from an older commit (bedcol:sizing:sg13g2 gave 501 ns and 2805 um2 from commit 76725f6).
     - minor
     - Every pending reason and README figure is regenerated from the present code and names its run. The figures of earlier slices moved to ``doc/history.md``.
     - ``signoff run signoff/colamp_sky130.toml`` at commit a2740d5, ``bedcol compare configs/sky130.toml`` and ``bedcol size`` of both configurations at the same commit.
   * - V6
     - The inverter_l_halved patch halved the inverter NMOS alone, one device of four.
     - serious
     - The patch halves L of every amplifier device (the NMOS, the PMOS units and both cascodes), each held at its kit's shortest length, and so does the sizing's prediction.
     - ``tests/test_faults.py`` (every patch applies to a copy; the halving of each device and the kit minimum on both kits). In ``signoff run signoff/colamp_sky130.toml`` at commit a2740d5 the faults check measured 1.176, 1.115 and 1.363 % gain error at tt, ss_hot and ff_cold, under 5 %, so inverter_l_halved stays a listed miss in ``signoff/pending``; the same patch held against spec:supply_current (entry inverter_l_halved_current) is caught at 4.82 to 5.00 uA. The sizing predicts 1.41, 1.70 and 1.27 % on SKY130 and at most 1.28 % on SG13G2 (README, Section 7.5).
   * - V7
     - 16 extracted slices on the bench's bias edge read 0.55 points more gain error, settled 20 to 28 ns later, and a dark column moved 4.2 mV when half its neighbours went full scale.
     - serious
     - A bias edge that holds every line against the kickback of 32 columns, sized by the sizing, and crosstalk through the bias lines counted in crosstalk_pct.
     - Not built yet: the bias edge issue (col_bias) and the arrays issues; ``bedcol:design_review:V7`` in ``signoff/pending``.
   * - V8
     - The array benches do not fit the CI hour: about 12,000 CPU s for both kits with arrays against 7,200 on 2 cores.
     - serious
     - A budget in CPU seconds per bench and cheaper forms of the slice benches.
     - ``doc/ci-budget.md``: every bench and fault in CPU seconds before and after, the tolerances by record, and the plan for SG13G2 and the arrays. The photocurrent trim runs in a cheap form and the step, offset and start-up benches at reltol 1e-5, which took the SKY130 spec and faults from 5617 CPU s (commit a2740d5) to about 3,460 (doc/ci-budget.md, Section 2); the 2,000 of the budget is missed and stands as ``bedcol:ci:slice_cpu_sky130``, and the 2-core hour as ``bedcol:ci:two_core_hour``. Not built yet: array_noise with every column in one run per corner (the array bench issue); ``bedcol:design_review:V8`` in ``signoff/pending``.

7 Review of the Plan Changed After Section 5
============================================

The plan was changed for the findings of Section 6, and one more reading of it found the cases below (Design Review of the Column Amplifier Plan, Section 6). The figures in the failing cases are the review's own.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A noise step that keeps 0.85 of a source's variance reads its rms at 0.92, and the landed sources, which keep 0.90, are not corrected either.
     - serious
     - Each source's rms is divided by the square root of the share its step passes, and the sampled case is held within 6 % at every corner.
     - ``bedcol/noise.py`` corrects every source; the sampled case is the bench noise_sampled at the three corners with 1000 openings, rows noise_method_x, _az, _vbp and _rst within 0.94 to 1.06. ``tests/test_noise_method.py`` solves the sampled case a second time in numpy, where the corrected source reads within 3 % of 1.00 and a planted uncorrected step at 0.75 of the variance fails. The steps stay at 0.90: at 0.75 the sampled case passed but the bench's figures moved by about three standard errors (``doc/ci-budget.md``, Section 3.5). The auto-zero switch reads 0.918 at ff_cold, a listed miss (``colamp_sky130:spec:noise_method_az``), so D1 stays in ``signoff/pending`` in part. The noise rows rose by about 5 % (``doc/noise.md``, Section 4).
   * - D2
     - The CPU budget does not add up: 100 samples of 16 columns cost 8,160 to 13,440 CPU s a kit.
     - serious
     - array_noise in parallel runs of at most 15 minutes per corner, its sample count set from both error rates, and the 2-core hour listed with its figure while missed.
     - ``doc/ci-budget.md``, Section 5: the CPU seconds of both kits' slices and arrays, array_noise's sample count from both error rates of ``bedcol/samples.py`` (``tests/test_samples.py``), and ``bedcol:ci:two_core_hour`` in ``signoff/pending``. Not built yet: array_noise's parallel runs (the array bench issue); ``bedcol:design_review:D2`` in ``signoff/pending``.
   * - D3
     - The bias edge cannot meet kickback, start-up and the current row as the slice bench counts it.
     - serious
     - The edge's current counted divided by 8 in the slice benches and whole, divided by 16, in supply_current_array; a power-on path that draws nothing after start-up.
     - Not built yet: the bias edge issue; ``bedcol:design_review:D3`` in ``signoff/pending``.
   * - D4
     - A timed power-on sized on one column misses the charge of 31 more cascode gates, and a single early period can hold while the next fails.
     - serious
     - The count is one plus the last failing period of a run of at least 30, with the four conditions of the plan, on the largest array's line loads.
     - The count and its conditions: ``bedcol/startup.py`` and ``tests/test_startup.py``, whose case of a period that holds before a failing one counts past it. Not built yet: the lumped loads of 32 columns on col_bias and the confirming run on the extracted 32-column array; ``bedcol:design_review:D4`` in ``signoff/pending``.
   * - D5
     - array_step never repeats the all-dark period at length, where the outputs kick the shared lines hardest.
     - serious
     - An all-dark period with its long repeat in array_step.
     - Not built yet: the array bench issue; ``bedcol:design_review:D5`` in ``signoff/pending``.

8 Findings on the Documents
===========================

The finding below was filed against the README after Section 7.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - README Table 2 named four reference units in series as the cascode bias, not the devices of ``benches/bias.spice`` that set vcp and vcn, on which settling depends.
     - minor
     - Table 2 names those devices.
     - README, Section 5.2.
