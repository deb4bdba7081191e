# Crossings

The locked corners move every parameter the same way. ss_cold has slow transistors, 0 C, a 1.7 V supply and high resistor and capacitor values, and ff_hot has fast transistors, 70 C, 1.9 V and low passives. The specification's ranges also allow the mixed cases, which can be worse for one block than either locked corner. Before the corners count as closed, the shortest bench of each block therefore runs once, outside CI, at each of these crossings. `make crossings` runs them from `benches/crossings.toml`, which includes the sign-off configuration and adds the crossing corners.

## Corners

VDDA and VDDD are equal at every corner.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.7 | 0 | high |
| ff_hot_low_supply | ff | 1.7 | 70 | low |
| ss_cold_passives_low | ss | 1.7 | 0 | low |
| ff_hot_passives_high | ff | 1.7 | 70 | high |
| ff_hot_passives_high_1v9 | ff | 1.9 | 70 | high |

ss_cold is the locked corner itself, which is already the slow and cold crossing. The smallest RC, and so the largest integrator swing, falls at ff_hot_low_supply and ss_cold_passives_low, where the op-amp has the least supply headroom.

## Benches

| Bench | Block | Rows |
|---|---|---|
| opamp_ac | op-amp with its integrator load | opamp_gain, opamp_phase_margin |
| noise | integrator core and comparator preamp | slow_noise |
| reset_settling | reset T-switch | reset_residue |
| comparator_decision | comparator | comparator_decision_rising, comparator_decision_falling, comparator_wrong_decisions |
| switch_ron | switch matrix | switch_ron, switch_ron_spread, switch_ref_match |
| drive_release | analog top (matrix, range switch and core) | drive_release_refp, drive_release_refn |

The bias block has no bench of its own. It feeds the op-amp and the comparator in every bench above except switch_ron.

## Results

Every figure below is from the one `make crossings` run of 2026-12-25 (see Run). Columns are the crossings, in the order of the corner table.

| Figure | Limit | ss_cold | ff_hot_low_supply | ss_cold_passives_low | ff_hot_passives_high | ff_hot_passives_high_1v9 | Status |
|---|---|---|---|---|---|---|---|
| op-amp gain with its integrator load (dB) | ≥ 70 | 77.77 | 76.92 | 77.77 | 76.92 | 77.38 | met |
| op-amp phase margin with its integrator load (degrees) | ≥ 60 | 88.60 | 77.40 | 80.72 | 85.39 | 85.49 | met |
| op-amp unity-gain frequency (MHz) | 2 to 4 (budget) | 2.60 | 2.80 | 3.20 | 2.28 | 2.29 | met |
| fast RC at the kit's nominal temperature (us), from opamp_ac | | 134.35 | 79.01 | 79.02 | 134.34 | 134.33 | |
| slow RC at the kit's nominal temperature (ms), from noise | | 2.148 | 1.263 | 1.263 | 2.148 | 2.148 | |
| comparator decision for +50 uV (ns) | ≤ 20 | 3.385 | 2.136 | 3.368 | 2.145 | 1.762 | met |
| comparator decision for −50 uV (ns) | ≤ 20 | 3.352 | 2.118 | 3.335 | 2.124 | 1.745 | met |
| comparator wrong decisions | 0 | 0 | 0 | 0 | 0 | 0 | met |
| largest drive-path on-resistance (Ohm) | ≤ 2000 | 683.8 | 401.8 | 683.8 | 401.8 | 323.8 | met |
| largest difference between two drive paths (Ohm) | ≤ 900 | 347.8 | 109.6 | 347.8 | 109.6 | 32.3 | met |
| REFP path at 1.3 V less REFN path at 0.5 V (Ohm) | ±200 | −48.5 | −94.3 | −48.5 | −94.3 | −32.3 | met |
| charge left on C_INT 16 clocks after a reset from 0.6 V (uV) | ≤ 5 | 0.243 | 0.041 | 0.108 | 0.104 | 0.116 | met |
| slow-range input noise, the .noise estimate (uV rms) | ≤ 20 | 11.55 | 9.24 | 8.13 | 13.17 | 13.11 | met |
| charge reaching C_INT after a REFP phase (counts) | ±0.05 | −0.0161 | −0.0152 | −0.0145 | −0.0169 | −0.0173 | met |
| charge reaching C_INT after a REFN phase (counts) | ±0.05 | −0.0160 | −0.0150 | −0.0146 | −0.0165 | −0.0170 | met |

The switch matrix has no passives, so its figures repeat for crossings that share process, supply and temperature. The noise is highest with the passives high, because R_SLOW's thermal noise and the core's noise both rise with R, and it stays 6.8 uV under the row.

The op-amp budget of the architecture asks for more than the rows (gain of at least 76 dB, phase margin of at least 65 degrees and a unity-gain frequency of 2 to 4 MHz), and it is met at every crossing.

ngspice drops the temperature coefficient of res_xhigh_po, so the RC figures above are at the kit's nominal temperature. With the kit's −2320 ppm/K at the low resistor corner applied by hand for the 43 K from the kit's 27 C to 70 C (a factor of 0.900), the fast RC at ff_hot_low_supply is 71.1 us and the slow RC is 1.137 ms. The extracted C_INT reads about 4.5 % high (design notes, Extraction of the wiring under the MIM plates), and without that excess the two are about 68.1 us and 1.09 ms. Both stay above the specification's 62.5 us and 1 ms, so the swing limit holds at the crossings. This is arithmetic on the figures above, not a simulation at 70 C with the coefficient.

## Run

`make crossings` in the project's root on 2026-12-25, 03:18 to 03:26 UTC (7.5 minutes of wall time), on the working tree that followed the commit "Slow T2 limit and phase lengths read from the controller; CI checks the layout tools", with the drawn core's GDS from `make gds` of the same tree. It ran the 30 runs two at a time, each as `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0 -j 1`, into `build/crossings/BENCH.CORNER/`, and wrote `build/crossings/table.md`, from which the table above was copied. All 30 runs finished and printed every figure. None was run with mismatch samples.

## Netlists

opamp_ac, reset_settling, noise and drive_release simulate the integrator core extracted from the drawn layout (`build/gds/integrator.gds`, through the `layout` key of the integrator cell in the sign-off configuration), with the schematics of the bias and the comparator, and drive_release also the switch matrix's schematic. comparator_decision uses the schematics of the comparator and the bias, and switch_ron the switch matrix's schematic alone.

## Not met, not run or not covered

Every row above is met at every crossing, so no block was mended and no crossing became a row. Not run: the conversion benches, the supply run and the calibration bench, which are longer than the block benches and run at the locked corners in CI; mismatch samples at the crossings; and any temperature between the ends of the range. The temperature coefficient of res_xhigh_po is applied by hand above only to RC, not to the op-amp, noise or drive_release runs.
