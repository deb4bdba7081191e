Design review
=============

The plan was reviewed before design work by reading the requirements and the plan alone, working concrete cases through it. Each finding below is a case that failed, with its fix and the test or run that covers it. Findings 1 to 11 come from the first review of the architecture, and findings 12 to 15 from a second reading of the plan and the specification.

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
     - Not built yet: the model's block runs and its coefficient test, and the datasheet's RC table at 0 and 70 C. Listed in signoff/pending under ``model``. The opamp_ac bench prints rc_fast_us at each corner without the coefficient.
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
     - Not built yet: the logic bench case at the T2 limit, the model test of a clipped integrator, and the -0.5 V transistor run at ff_hot. Listed in signoff/pending.
   * - 5
     - A 32-clock T3 limit was too short for an overshoot of 1.5 counts plus the lag of R_SLOW.
     - serious
     - CMP registered on falling edges, T3 limit 48 clocks.
     - The conv benches print t3_clocks. The logic bench (not built yet) is to cover T3 counts up to 48.
   * - 6
     - Each resistor's distributed capacitance adds a constant to the magnitude of every count, which cancels only when the signal and the zero conversion share a polarity.
     - serious with 0.69 um units, minor with 0.35 um
     - 0.35 um units, C_INT = 100 pF, and the lag carried in the model.
     - The fast_error rows at -0.3 V and +0.35 V. The model's INL sweep is not built yet.
   * - 7
     - DRIVE floated at VIN through the dead time with R_FAST connected, integrating its own capacitance.
     - minor
     - The range switch opens and closes on the same edges as the drive switch.
     - The fast_error rows.
   * - 8
     - A 5 kΩ Ron limit allowed a 4 kΩ difference between the VIN and REFN paths (0.43 count at +0.35 V).
     - minor
     - Ron of at most 2 kΩ, and any two drive paths within 0.9 kΩ, at ss_cold over 0.5 to 1.3 V.
     - benches/switch_ron.sp, run outside CI at the three corners.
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
