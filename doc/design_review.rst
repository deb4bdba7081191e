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
     - The -0.5 V transistor run at ff_hot, outside CI (conv_m500): OVER set, T2 at its 288-count limit, INT 525 mV from VCM at the end of T1 and CODE saturated. The logic bench case at the T2 limit and the model test of a clipped integrator are not built yet (signoff/pending).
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
   * - 12
     - Op-amp offset moves SUM to VCM + Vos, so T2 sees 0.4 V + Vos for one polarity and 0.4 V - Vos for the other. Zero subtraction removes the offset but not this gain difference. At +0.35 V a 2 mV offset costs about 1.1 fast counts, and in the slow range it bends the transfer by about 20 counts at zero. The mismatch row converts only +0.02 V, where the term is tiny.
     - serious
     - Still open. The op-amp offset read -0.85 to +2.05 mV over ten mismatch samples of opamp_ac (sigma 0.91 mV). A project row, fast_error_mismatch_p350, converts +0.35 V on the same five samples. Auto-zeroing the op-amp, or a separate offset measurement, is left for the model work, which must also carry mismatch offsets into its slow-range INL.
     - fast_error_mismatch_p350 in signoff/taper_slope.toml. The model's INL with op-amp offsets is not built yet (signoff/pending, ``model``).
   * - 13
     - The slow T2 limit of 4608 counts left 512 counts for all offsets. A 3 mV op-amp offset with VIN = VCM - 25 mV needs 4622 counts, so a legal input reported OVER.
     - serious
     - The slow T2 limit is 4800 counts, which leaves 704 counts (4.3 mV at the input) above full scale. At the smallest RC (ff, 70 C, 113 uV a count) 4800 counts keep the integrator within 0.54 V of VCM, inside the op-amp's 0.35 to 1.45 V, so an input that clips during T1 still reaches the limit.
     - The controller's limit. The model's test of both full-scale ends with the worst offsets is not built yet (signoff/pending, ``model``).
   * - 14
     - No planned bench loads the extracted core, so a layout that adds capacitance at SUM or couples INT to SUM would pass every locked row on the schematic.
     - serious
     - The layout, when drawn, is listed under the integrator's ``layout`` key so that conv_*, opamp_ac, noise and the model's block runs simulate the netlist extracted in the same run, and fail when it is missing.
     - Not built yet (signoff/pending, ``layout``).
   * - 15
     - A 16-clock reset can leave charge after an over-range, and START may follow DONE at once. With a reset switch of 7 kOhm, 0.6 V on C_INT decays only 6.3 time constants and leaves about 21 slow counts in the next zero conversion.
     - serious
     - The controller holds RESET closed while idle, and the reset T-switch is sized for at most 1.1 kOhm end to end at ss_cold.
     - reset_residue in signoff/taper_slope.toml: the reset_settling bench closes the reset on 0.6 V and reads 0.095 uV left after 16 clocks at ss_cold (0.02 uV at tt, 0.001 uV at ff_hot).
