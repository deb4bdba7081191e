Design review
=============

The plan was reviewed before design work by reading the requirements and the plan alone, working concrete cases through it. Each finding below is a case that failed, with its fix and the test or run that covers it. Findings 1 to 11 come from the first review of the architecture, findings 12 to 15 from a second reading of the plan and the specification, and findings 16 to 22 from a reading of the first transistor build (its netlists, a fresh-clone CI run and the waveform of one conversion) and a review of the plan's changes that followed it. Findings 23 to 30, 33 and 34 come from a reading of the signed-off build of commit 9f2cd81 beside a fresh-clone CI run of it, a profile of one conversion bench and four fast-range inputs that no bench uses, and finding 37 from a review of the plan's second phase. The other findings of those two readings (31, 32, 35, 36, 38 and 39) concern the long range, the macro and the stretch margin, and join the table with that work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The res_xhigh_po temperature coefficient is -1470 - 0.5·rs ppm/K, not -1470. At ff_hot the old RC fell below the floors of 62.5 us (fast) and 1 ms (slow), and ngspice drops the coefficient.
     - serious
     - C_INT = 100 pF and R_FAST = 1.0 MΩ (nominal RC 100 us, 67.7 us at ff_hot with the coefficient applied by hand).
     - The model bench prints rc_fast_us and rc_slow_ms at every corner from its block runs on the extracted core, with the coefficient applied by hand; tests/test_model.py checks the coefficient against known values (-2320 ppm/K at rs = 1700 Ω/sq) and its use in RC; the datasheet tabulates RC and swing at 0 and 70 C from the model bench. The opamp_ac bench prints rc_fast_us without the coefficient.
   * - 2
     - With RESET open, C_INT is open at DC, so opamp_ac and noise had no operating point and the op-amp sat on a rail.
     - serious
     - A bench-only 1e12 H inductor from INT to SUM, sweeps from 1 Hz, and the operating-point offset printed.
     - opamp_ac and noise print int_offset_mv and void their run when it exceeds 5 mV.
   * - 3
     - The noise estimate left out R_SLOW's thermal noise, because the kit's resistor body is silent in .noise.
     - serious
     - The noise post script adds 4kT·R_SLOW from the run's own operating point and says so.
     - tests/test_noise_estimate.py, and the recorded .noise run of a lone kit resistor (resistor_noise bench: 1.93 nV/√Hz simulated against 128 nV/√Hz for 4kTR of a 0.996 MΩ unit at tt).
   * - 4
     - A slow -35 mV input at ff_hot clipped the op-amp during T1 and was read as in range under the old 5120 limit.
     - serious
     - T2 limits of 288 and 4608 counts, inside the linear swing at the smallest RC.
     - The rows over_range_flagged and over_range_saturated on the -0.5 V transistor bench conv_m500 at ff_hot (finding 28). The logic bench's cases at both T2 limits (288 and 4800, and one count below), and tests/test_model.py::test_clipped_integrator_reaches_the_limit, where slow inputs from -60 to +45 mV that clip the op-amp at a 1.1 ms RC all read OVER.
   * - 5
     - A 32-clock T3 limit was too short for an overshoot of 1.5 counts plus the lag of R_SLOW.
     - serious
     - CMP registered on falling edges, T3 limit 48 clocks.
     - The conv benches print t3_clocks. The logic bench runs T3 counts of 46 and 48, T3 at its limit of 48 at both ends, and the forced calibration steps' limit of 112.
   * - 6
     - Each resistor's distributed capacitance adds a constant to the magnitude of every count, which cancels only when the signal and the zero conversion share a polarity.
     - serious with 0.69 um units, minor with 0.35 um
     - 0.35 um units, C_INT = 100 pF, and the lag carried in the model.
     - The fast_error rows at -0.3 V and +0.35 V, and the model's INL sweeps (fast_inl and slow_inl), whose edge charges come from the drive_step block run of each range resistor on the extracted core.
   * - 7
     - DRIVE floated at VIN through the dead time with R_FAST connected, integrating its own capacitance.
     - minor
     - The range switch opens and closes on the same edges as the drive switch.
     - The fast_error rows.
   * - 8
     - A 5 kΩ Ron limit allowed a 4 kΩ difference between the VIN and REFN paths (0.43 count at +0.35 V).
     - minor
     - Ron of at most 2 kΩ, and any two drive paths within 0.9 kΩ, at ss_cold over 0.5 to 1.3 V.
     - The rows switch_ron, switch_ron_spread and switch_ref_match, from the switch_ron bench at the three corners in CI.
   * - 9
     - Comparator noise was referred through the typical slow-count step instead of the smaller one at ss_cold.
     - minor
     - Referred at ss_cold.
     - The noise bench at ss_cold.
   * - 10
     - A planted fault on a block used by every bench would rerun the long conversion rows.
     - serious as reported, partly not confirmed
     - Each planted fault is aimed at a short row, and the T1 fault at the logic bench.
     - The Miller-capacitor fault fails opamp_phase_margin, a short AC row.
   * - 11
     - Contradictory wording on resistors tied to VCM, and budgets written as strings of facts.
     - style
     - Rewritten.
     - None needed.
   * - 12
     - Op-amp offset moves SUM to VCM + Vos, so T2 sees 0.4 V + Vos for one polarity and 0.4 V - Vos for the other. Zero subtraction removes the offset but not this gain difference. At +0.35 V a 2 mV offset costs about 1.1 fast counts, and in the slow range it bends the transfer by about 20 counts at zero. The mismatch row converts only +0.02 V, where the term is tiny.
     - serious
     - The op-amp offset read -0.85 to +2.05 mV over ten mismatch samples of opamp_ac (sigma 0.91 mV). The calibration of finding 17 now measures the slope ratio and the controller corrects it. A project row, fast_error_mismatch_p350, converts +0.35 V on five mismatch samples without a calibration.
     - calibration_symmetry and fast_error_mismatch_p350 in signoff/taper_slope.toml, and slow_inl_mismatch, the model's slow-range INL with the offsets of five mismatch samples.
   * - 13
     - The slow T2 limit of 4608 counts left 512 counts for all offsets. A 3 mV op-amp offset with VIN = VCM - 25 mV needs 4622 counts, so a legal input reported OVER.
     - serious
     - The slow T2 limit is 4800 counts, which leaves 704 counts (4.3 mV at the input) above full scale. At the smallest RC (ff, 70 C, 113 uV a count) 4800 counts keep the integrator within 0.54 V of VCM, inside the op-amp's 0.35 to 1.45 V, so an input that clips during T1 still reaches the limit.
     - The controller's limit, and the rows slow_full_scale_not_over (every corner) and slow_full_scale_not_over_mismatch (five mismatch samples), in which the model converts +25 mV and -25 mV with the run's own op-amp and comparator offsets and counts the results that read OVER.
   * - 14
     - No planned bench loads the extracted core, so a layout that adds capacitance at SUM or couples INT to SUM would pass every locked row on the schematic.
     - serious
     - The layout, when drawn, is listed under the integrator's ``layout`` key so that conv_*, opamp_ac, noise and the model's block runs simulate the netlist extracted in the same run, and fail when it is missing.
     - The integrator's ``layout`` key in signoff/taper_slope.toml, so every conversion, calibration, opamp_ac, noise and supply run and the model's and agreement's block runs simulate the core extracted in the same CI run.
   * - 15
     - A 16-clock reset can leave charge after an over-range, and START may follow DONE at once. With a reset switch of 7 kOhm, 0.6 V on C_INT decays only 6.3 time constants and leaves about 21 slow counts in the next zero conversion.
     - serious
     - The controller holds RESET closed while idle, and the reset T-switch is sized for at most 1.1 kOhm end to end at ss_cold.
     - reset_residue in signoff/taper_slope.toml: the reset_settling bench closes the reset on 0.6 V and reads 0.24 uV left after 16 clocks at ss_cold, 0.11 uV at tt and 0.05 uV at ff_hot on the extracted core, in the fresh-clone CI run of bda1986 and again in a ``signoff sim`` run of commit 7a0f2dd outside CI.
   * - 16
     - Every fast conversion's magnitude was about half a count too large. When a reference path opened, DRIVE was kicked to 1.77 V (REFP) or 0.08 V (REFN), the floating outer end of R_FAST followed, and its charge drained into SUM after the count had stopped (INT moved 0.55 mV and 0.85 mV beyond its ramp in a +0.02 V run at tt). Positive inputs, whose polarity differs from the zero conversion's, read about -0.9 count.
     - serious
     - DRIVE returns to VCM through the matrix between drive phases, the selected range resistor stays connected to SUM from the end of reset to the end of the conversion, and the fast range changes from R_FAST to R_SLOW only in a two-clock settle phase with DRIVE at VCM. Supersedes finding 7.
     - The drive_release rows (charge after a REFP and a REFN phase, in counts) and the fast_error rows.
   * - 17
     - The op-amp offset (0.41 to 0.71 mV over the corners, sigma about 0.9 mV) makes the REFP and REFN slopes unequal, which bends the slow range at zero by Vos/0.4 V of full scale (44 uV at ff_hot before mismatch). Supersedes the open part of finding 12.
     - serious
     - A calibration on the CAL pin measures the slope ratio, and the controller scales every magnitude deintegrated through REFP, to 1/4096.
     - calibration_symmetry (the calibration bench, five mismatch samples at tt), and slow_inl_mismatch, the model's slow-range INL after its own calibration with the offsets of five mismatch samples.
   * - 18
     - A slope ratio taken as one REFN-against-REFP conversion less a zero conversion loses half of the offset term (1772 ppm low at Vos = 0.71 mV, about 22 uV of slow INL).
     - serious
     - Two REFN-against-REFP conversions with T1 of 256 and 128 clocks, whose difference cancels every fixed term and keeps Vos.
     - The calibration bench, and the logic bench's calibration cases on a known slope ratio of 1.01 and known comparator lags, which compare the stored slope error and lag with the bench's own arithmetic.
   * - 19
     - The same ratio also holds the difference of the REFP and REFN path resistances over R_FAST (up to 900 ppm under the 0.9 kOhm rule), which the slow range sees sixteen times less, so a bench that compares the ratio with the op-amp offset alone could not tell a good calibration from a bad one.
     - serious
     - The calibration is judged on code(+0.35 V) + code(-0.35 V), and the REFP and REFN paths are matched to 0.2 kOhm.
     - calibration_symmetry, and switch_ref_match from the switch_ron bench at every corner.
   * - 20
     - R_SLOW's output lags its drive through the resistor's distributed capacitance. Each magnitude gains a constant k, which doubles when the zero and signal conversions differ in polarity, a step of 2k at zero in the slow range. The review estimated 3.5 clocks at tt from a ladder of 0.4 pF (0.44 fast count, a step of 42 to 60 uV). The kit's model in fact carries about 5 fF a unit, which predicts 0.7 clock, and the model bench's drive_step block runs read -0.32 to -0.17 clocks on the extracted core over the three corners and +0.60 clock on the schematic at tt (commit 9f2cd81, outside CI).
     - serious
     - Two zero conversions with their polarity forced each way give 2k, and the controller subtracts k from every magnitude.
     - The calibration bench and the fast_error rows, and the model, whose edge charges and lag come from the drive_step block run of each range resistor's pulse response on the extracted core.
   * - 21
     - A calibration at reset would run first in every whole-circuit bench, about 850 clocks more, and take each past the 5-minute budget and CI past 30 minutes.
     - serious
     - The calibration runs only when CAL is asserted with START. RST_N restores typical defaults.
     - CI time recorded in the README at each landing.
   * - 22
     - A START soon after reset would be lost while a calibration runs, or answered with the calibration's own code (about +4100 sixteenths), which reads as a full-scale result.
     - serious
     - DONE rises only for a result, and a START that arrives during the calibration is served after it.
     - The calibration bench asserts its second START during the calibration and reads both results. The logic bench checks a START during a result and during a calibration, and that DONE rises only for results.
   * - 23
     - In a fresh clone ``make typ`` stopped with "there is no file build/gds/integrator.gds", because typ and corners depended only on the controller build, and ``make test``, ``make model`` and ``make nmrr`` stopped on missing pytest, scipy and matplotlib, which only ``.ci/run`` installed.
     - serious
     - Each target depends on what it needs: the controller build, the GDS, and a venv in build/venv with the pinned packages. The README's Use section opens with ``make typ`` and ``make test``.
     - ``make typ`` and ``make test`` in a fresh clone of commit 71f3f7a, outside CI, with nothing built beforehand. ``make typ`` drew the core, built the controller and converted +0.35 V to 223.9375 counts (error -0.0625) in 340 s, and ``make test`` built the venv and passed 213 tests in 133 s.
   * - 24
     - START 0.5 ns before a falling edge and RANGE 0.5 ns after it ran a fast result for a slow request, and CAL moved the same way gave a zero conversion in place of a calibration (Icarus), because the mode was read in the same stage as the START edge.
     - serious
     - RANGE and CAL are read one full clock after the synchronised START edge.
     - The controller testbench's cases with RANGE or CAL rising or falling 0.5 ns before and after the edge that samples START, and one clock after START.
   * - 25
     - The model's block decks placed fewer blocks, or placed them in another order, than the conversion benches, so a shared seed drew the mismatch onto different devices. At seed 1 core_loop read an op-amp offset of -0.166 mV, and the same deck with the switch matrix ahead of the core -0.486 mV. Over the five samples the model's calibration read -3, 2, -9, 12 and 16 against the transistor calibration bench's -7, 10, 25, -8 and -11, and the worst slow INL would be 17.2 uV, not 13.0.
     - serious
     - Every block deck draws each device as the top does, and the model bench fails when two block runs disagree on the op-amp offset by more than 50 uV.
     - The model bench's offset consistency check, tests/test_blocks.py on the decks' draw order, and the mismatch samples of slow_inl_mismatch and slow_full_scale_not_over_mismatch in the fresh-clone CI run of commit 855c515, whose block runs agree on the op-amp offset within 2 uV in every sample and read slope errors within one unit of the transistor calibration's.
   * - 26
     - The model's tests built an ideal converter. Seven changes (the sign of each edge charge, the comparator offset, the preamp lag and the leakage, finite gain removed, and the T2 read moved to falling edges) each passed all 109 tests while moving the slow INL at tt between 7.5 and 13.6 uV.
     - serious
     - A known-answer test for each non-ideal parameter of the model.
     - The known-answer tests in tests/test_model.py, and tests/test_model_mutations.py, which applies each of the seven changes (tests/mutations/model) to a copy of the model and requires its known-answer test to fail.
   * - 27
     - The converter's sign-off ran about 260 minutes of simulation and each calibration run 21 to 28 minutes, against signoff's 30-minute time-out for one run, and CI may have to run on 2 cores within 120 minutes. A profile of 150 clocks of conv_p350 gave 165 time points a clock, 4.0 Newton iterations a point and a quarter of the steps rejected, with 73 % of the time in device loading and 3 % in the matrix solve.
     - serious
     - The simulation budget of the plan's second phase: 180 minutes summed, 15 minutes a run, and 30 minutes of wall time on 8 cores and 110 on 2, with every code unchanged and no row, sample or corner dropped.
     - The fresh-clone CI runs on 8 cores and on 2 cores (taskset), whose summed simulation, longest run and wall times the README's Run times table records at each landing. KLU and a calibration with a forced T1 of 16 clocks were taken. The fresh-clone CI run of commit 855c515 on 2 cores took 107.0 minutes and summed 207 minutes, with calibration runs of up to 15.5 minutes, and that of commit 26ca08d on 8 cores took 29.9 minutes, so both wall-time aims are met and the summed budget and the 15-minute run stay in the pending list (design notes, Conversion bench CPU time and Calibration bench length).
   * - 28
     - conv_m500 never ran in CI ("not run, as no row uses them"), while this table cited it as the over-range check of finding 4.
     - minor
     - Two project rows on conv_m500 at ff_hot.
     - over_range_flagged (OVER set) and over_range_saturated (CODE saturated) in signoff/taper_slope.toml.
   * - 29
     - A calibration that failed kept its old values with no output to show it, and the forced T3 limit of 112 clocks refused a comparator offset of about 9.7 mV, twice the worst sample.
     - minor
     - The outputs CALFAIL and BUSY, and a forced T3 limit of 240 clocks with a forced T1 of 16 clocks.
     - The controller testbench's cases for a calibration that fails and one that succeeds after it (CALFAIL), for BUSY through a result, a calibration and a START queued behind it, and its calibrations with a forced T3 beyond 112 clocks, near 240 and at the 240-clock limit.
   * - 30
     - The datasheet had no operating conditions, no min, typ and max table, no input loading (a 1 kOhm source costs about 0.22 count at +0.35 V), no START-to-DONE latency and no statement of the deliverables and how they connect.
     - serious
     - Those sections in the datasheet.
     - The datasheet, Recommended operating conditions, Electrical characteristics, Input loading, Timing and Deliverables.
   * - 33
     - The NMRR was the worst of eight phases, which read 0.43 dB optimistic at 55 Hz (21.40 against 20.98 dB).
     - minor
     - The worst phase from two responses in quadrature.
     - tests/test_model.py::test_rejection_at_the_worst_phase_matches_the_sinc, which finds the sinc's 20.98 dB at 55 Hz, and test_nmrr_by_hand_takes_the_worst_phase.
   * - 34
     - Figures without a run or out of date (the design notes' default 2k of -2 against the controller's -1, the reset residue of finding 15, R_SLOW's lag of 3.5 clocks in finding 20 and the design notes, and two schematic noise figures), and two reasons beside devices that did not hold (R_FAST's substrate end, and the driver's weak inversion at a gm/Id of 9.9).
     - minor
     - Each figure corrected with its run. The controller's LAG_DEFAULT is -1, which is 2k in sixteenths. The kit's body resistance moves with the voltage on its second terminal, r1, which is SUM in the schematic and fast_end in the drawn core (a DC run of a lone unit, and the extracted integrator of a reset_settling run at tt, commit 7a0f2dd). The driver runs in moderate inversion at gm/Id 9.8, vsg - vth of 0.17 V and 16.4 uA a device, and the input pair in weak inversion at 2.4 uA a device (an operating point of opamp_ac's netlist at tt on the schematic, commit 71f3f7a).
     - The comments in design/integrator.spice and design/opamp.spice, the design notes (A constant half count in every fast conversion, Voltage term of the range resistors, Op-amp gain with the integrator load), and findings 15 and 20 above.
   * - 37
     - The simulation budget first asked for 150 minutes in all and 10 minutes a run, which needed clocks about 1.7 times cheaper and calibration runs 2.5 times shorter, with only KLU's 7 % shown.
     - serious
     - The budget is 180 minutes and 15 minutes a run, with the levers named. Gating the comparator's clock outside the polarity sample, T2 and T3 is not taken, because the specification's comparator samples on every clock.
     - The fresh-clone CI runs on 8 and on 2 cores, recorded in the README at each landing, and the pending list with its attempts for any budget that is missed. A diagnostic run with the comparator's clock held low put the comparator's clocking at about 85 % of a conversion bench's time (design notes, Conversion bench CPU time).
