# taper-slope

taper-slope is a dual-slope integrating ADC for a wearable health-patch SoC on SKY130, designed at transistor level. Its slow range integrates for exactly 20 ms (65536 periods of a 3.2768 MHz clock), so 50 Hz and its harmonics fall in the sinc nulls, and reads ±25 mV from a thermistor or strain bridge. Its fast range integrates for 256 clocks and reads ±0.4 V of battery or electrode DC around a 0.9 V common mode. Both ranges deintegrate against a 0.4 V reference. After the fast range's deintegration, a residue phase returns the integrator's overshoot through the slow resistor, which is 16 matched units against the fast resistor's one, and adds four fractional bits to the code. Every result is a signal conversion less a zero conversion taken with the input at common mode. A calibration, run when CAL is high at START, measures the ratio of the two reference slopes, which the op-amp offset makes unequal, and the lag of the slow resistor, and the controller corrects every later result by both. The SystemVerilog controller runs in every transistor testbench through ngspice's d_cosim.

```
 VIN ──┐                                    reset T-switch
 REFP ─┤ switch_matrix   DRIVE  range         ┌──/──┐
 REFN ─┼─ (TG select) ──┬──/── R_FAST ──┐     ├┤C_INT├┐
 VCM ──┘                └──/── R_SLOW ──┴ SUM ┤ -    │ │
                                              │ opamp├─┴─ INT ──> comparator ──> controller
 VCM ─────────────────────────────────────────┤ +    │          preamp, StrongARM,   (SystemVerilog,
                                              └──────┘          SR latch  <── CLK    d_cosim)
 IBIAS ──> bias ──> opamp, comparator      CODE, DONE, OVER, BUSY, CALFAIL <──┘
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.7 to 1.9 V |
| VDDD, VSSD | supply | controller supply, at the level of VDDA |
| VIN | analog in | input, VCM ± 0.4 V (fast) or VCM ± 25 mV (slow) |
| VCM | analog in | common mode, 0.9 V |
| REFP, REFN | analog in | VCM + 0.4 V and VCM − 0.4 V |
| IBIAS | analog in | 10 uA bias current into the pin |
| CLK | digital in | 3.2768 MHz conversion clock, within ±0.4 % |
| RST_N | digital in | asynchronous reset, active low; restores the calibration's typical values |
| START | digital in | a rising edge starts a result, or a calibration with CAL at 1 |
| RANGE | digital in | 0 fast, 1 slow |
| CAL | digital in | 1 at START runs a calibration, which raises no DONE |
| CODE[19:0] | digital out | result in sixteenths of a count, two's complement |
| DONE | digital out | result valid, held until the next accepted START |
| OVER | digital out | a phase reached its limit and CODE saturated |
| BUSY | digital out | high from an accepted START until DONE or the end of a calibration |
| CALFAIL | digital out | the last calibration kept the values held before it |

The datasheet gives the operating conditions, the loads of the analog pins, the phases of a conversion and of the calibration, and the START-to-DONE latency (taper-slope datasheet, Recommended operating conditions and Timing).

## Results

Every figure in this section comes from the fresh-clone CI run of commit 855c515 on 2 cores (`taskset -c 0,1 .ci/run` in a fresh clone with an empty HOME, on 2026-12-25), called 855c515 below. It ended SIGNOFF PASS for both `signoff/integrator.toml` and `signoff/taper_slope.toml`. signoff does not judge the project's own entries in the pending list (`signoff/pending`), so a run ends SIGNOFF PASS while they stand, and no release is cut until they are cleared. The 8-core run of commit 26ca08d after it, which changes only documents, the pending list and the plot scripts, ended SIGNOFF PASS for both configurations with the same value for every row and sample.

In every bench that holds the integrator core (the conversion, calibration, drive_release, opamp_ac, noise, reset_settling and supply benches, and the block runs of the model and agreement benches), the core is the netlist that the same run extracted from the drawn layout. The bias, comparator and switch matrix are their schematics with the kit's devices. The `netlist` column of the run's `values.csv` reads "schematic" for every row, because three of the four cells have no layout, while the run's `cells.spice` holds the extracted integrator. Margin is the distance from the worst figure to the nearer limit.

| Figure | Limit | tt | ss_cold | ff_hot | Margin | Source | Status |
|---|---|---|---|---|---|---|---|
| fast-range error at -0.3 V (counts) | ±2 at tt, ±3 at every corner | +0.06 | +0.13 | 0.00 | 1.94 at tt, 2.88 | extracted core | met |
| fast-range error at +0.02 V (counts) | ±2 at tt, ±3 at every corner | +0.01 | +0.01 | +0.08 | 1.99 at tt, 2.93 | extracted core | met |
| fast-range error at +0.35 V (counts) | ±2 at tt, ±3 at every corner | -0.06 | 0.00 | -0.06 | 1.94 at tt, 2.94 | extracted core | met |
| fast-range error at +0.02 V, five mismatch samples (counts) | ±2 | -0.05 to +0.08 | | | 1.93 | extracted core | met |
| fast-range error at +0.35 V, five mismatch samples, no calibration (counts) | ±2 | -1.06 to +0.88 | | | 0.94 | extracted core | met |
| code(+0.35 V) + code(-0.35 V) after a calibration, five mismatch samples (counts) | ±0.25 | -0.125 to +0.25 | | | 0 | extracted core | met, at the limit in sample 5 |
| OVER after -0.5 V, beyond full scale | set | | | set | | extracted core | met |
| CODE after -0.5 V, beyond full scale | saturated | | | saturated | | extracted core | met |
| fast-range INL against the end points (LSB) | ≤ 1 | 0.107 | 0.136 | 0.120 | 0.86 | model | met |
| slow-range INL against the end points (uV) | ≤ 49 | 13.4 | 14.1 | 10.2 | 34.9 | model | met |
| slow-range INL against the end points (uV), stretch | ≤ 12 | 13.4 | 14.1 | 10.2 | | model | missed at tt and ss_cold |
| slow-range INL, five mismatch samples (uV) | ≤ 49 | 10.4 to 14.3 | | | 34.7 | model | met |
| slow-range NMRR, 10 mV from 49.75 to 50.25 Hz on ±25 mV (dB) | ≥ 40 | 45.97 | 45.97 | 45.96 | 5.96 | model | met |
| slow full-scale inputs that read OVER, every corner and five mismatch samples | 0 | 0 | 0 | 0 | | model | met |
| model code less transistor code at +0.35 V (counts) | ±2 | +0.06 | +0.06 | -0.06 | 1.94 | model and extracted core | met |
| op-amp gain with its integrator load, opamp_ac (dB) | ≥ 70 | 78.05 | 77.77 | 77.38 | 7.38 | extracted core | met |
| op-amp phase margin with its integrator load, opamp_ac (degrees) | ≥ 60 | 83.28 | 88.60 | 77.48 | 17.48 | extracted core | met |
| slow-range input noise, a .noise estimate (uV rms) | ≤ 20 | 10.26 | 11.55 | 9.20 | 8.45 | extracted core | met |
| analog supply current while converting (uA) | ≤ 300 | 134.6 | | | 165.4 | extracted core | met |
| charge reaching C_INT after a REFP phase (counts) | ±0.05 | -0.0165 | -0.0161 | -0.0156 | 0.034 | extracted core | met |
| charge reaching C_INT after a REFN phase (counts) | ±0.05 | -0.0163 | -0.0160 | -0.0155 | 0.034 | extracted core | met |
| offset before zero subtraction, five mismatch samples (mV) | ±2 (stretch) | -4.59 to +2.64 | | | | extracted core | missed in three samples |
| offset after zero subtraction at +0.02 V (mV) | reported | +0.02 | +0.02 | +0.12 | | extracted core | |
| controller testbench failures | 0 | 0 | | | | RTL in Icarus | met |
| controller outputs unknown after reset | 0 | 0 | | | | RTL in Icarus | met |
| controller routing, antenna, slew, capacitance and fanout violations | 0 | 0 | | | | OpenROAD flow | met |
| controller worst setup slack, slow and fast corners, 5 % derate (ns) | ≥ 0 | 87.475 | | | 87.475 | OpenROAD flow | met |
| controller worst hold slack, slow and fast corners, 5 % derate (ns) | ≥ 0 | 0.114 | | | 0.114 | OpenROAD flow | met |

The fast-range errors are the code after zero subtraction less the ideal code, (VIN - VCM)/0.4 V·256, with the controller's typical calibration values from RST_N and no calibration run. The calibration row runs one first. Its five samples read slope errors of -7, 10, 24, -8 and -11 and a lag, twice the fast constant, of -1, -2, -1, -2 and -1 sixteenths, where the model's own calibration on the same samples reads -6, 10, 25, -7 and -11 (design notes, Calibration bench length, gives what moved against bda1986). The model bench's block runs of the five samples agree on the op-amp offset within 2 uV and read -0.49, +1.07, +2.52, -0.57 and -0.99 mV, with comparator offsets of -1.53, +1.47, +0.81, +0.81 and -0.33 mV. The offset before zero subtraction holds both. Zero subtraction removes them, and the worst uncalibrated +0.35 V error, -1.06 counts, is the sample with the -4.59 mV offset.

The slow range is not simulated end to end on transistors. Its INL, NMRR and full-scale rows come from the behavioural model in `model/`, whose parameters come from six short block runs (`benches/model/`) on the same run's netlists at the same corner. Each block deck places the analog top alone and drives its pins, so that a mismatch seed draws the same devices as in the conversion benches. The runs give the op-amp's offset, gain, bandwidth and swing with the integrator load (the swing where the incremental gain has fallen 20 dB), each drive path's current into SUM with SUM and INT held, the leakage into SUM across INT's swing, C_INT and the charge of each switch edge from reference pulses through each range resistor, and the comparator's offset, decision delay, preamp bandwidth and noise. The model applies the kit's resistor temperature coefficient by hand and runs the controller's own arithmetic, calibration included. `tests/test_model.py` holds a known-answer test for each non-ideal parameter, and `tests/test_model_mutations.py` applies seven deliberate changes of the model to a copy and requires each to fail its tests. The INL is the worst over 20 calibrations seeded with the comparator's noise, taken on the transfer between code transitions against the end points (the row) and the best-fit line (8.0, 9.6 and 6.4 uV slow, 0.074, 0.096 and 0.069 LSB fast at tt, ss_cold and ff_hot). With the noiseless calibration the slow INL reads 7.4, 8.1 and 4.2 uV. The NMRR is taken at the exact worst phase from the responses at two phases in quadrature, over 5 frequencies from 49.75 to 50.25 Hz and both full-scale inputs, and sits on the sinc's 45.97 dB at 49.75 Hz. The agreement bench runs the deck of conv_p350 on the same netlists and the model at each corner. The slow-range INL misses its 12 uV stretch row because one unit of the calibration's slope error moves it by about 6 uV, and the residue measures the slope error to that unit only (pending list, slow_inl_stretch).

The controller's self-checking testbench (`benches/logic/`) compares every CODE, OVER, DONE, BUSY and CALFAIL with its own arithmetic and every phase length with the plan, over both ranges, T2 at and one count below both limits, a zero conversion at its T2 limit, T3 counts up to 48 and 112 and forced T3 counts up to 240, over-range at both ends, RANGE and CAL moving 0.5 ns either side of the edge that samples START and one clock after it, a calibration requested with RANGE at 1, a START during a result and during a calibration, calibrations on a known slope ratio and known lags, one that fails and raises CALFAIL, RST_N during T2, T3 and a calibration, and the START-to-DONE latency of each range. `tests/test_logic_mutations.py` applies four deliberate changes of the controller (tests/mutations/logic) to a copy and requires each to fail the testbench. The reset test checks every output bit at every edge from reset on. The stock OpenROAD flow (`flow/`) builds the controller on sky130hd, 3,199 instances with 24,677 um² of standard cells on a 225 um square, with CORNERS = slow fast and a 5 % derate in its constraints and in the slack report. START, RANGE, CAL and RST_N have false paths, because the controller synchronises the first three and RST_N's release meets an idle machine.

855c515 also holds the plan's block budgets, each met at all three corners: drive-path Ron at most 684 Ω with a spread of 348 Ω (limits 2 kΩ and 0.9 kΩ), the REFP path less the REFN path -32 to -49 Ω (limit ±200 Ω), a comparator decision within 3.4 ns for 50 uV (limit 20 ns) with no wrong decision, and 0.24 uV left on C_INT 16 clocks after a reset from an over-range (limit 5 uV). The planted faults were caught: miller_wrong_node by the phase margin, vin_pfet_gate_on_supply (the input gate's pfet with its gate on VDDA) by the model's fast-range INL, and t1_one_clock_short by the controller's testbench. The block benches also ran once at the crossings of supply, temperature and passives, in the `make crossings` run of 2026-12-25, 03:18 UTC, outside CI, with every row met (Crossings, Results). The datasheet has the plots (taper-slope datasheet, Plots).

## Layout

![integrator core](doc/integrator_layout.png)

The integrator core is drawn by one Magic Tcl script, `layout/integrator.tcl`, from the kit's device generators, with every wire placed by coordinates: the 8 × 8 array of C_INT's cap_mim_m3_1 units on the left, with bottom plates on INT and SUM's straps above; the 17 res_xhigh_po units and their two dummies, with R_FAST's unit in the middle of R_SLOW's; the op-amp rows with the input pair and the mirror each as an ABBA or BAAB quad between dummies; the reset and range switches; and the compensation capacitor at the lower right. The core covers 111,562.5 um². In 855c515, `signoff run signoff/integrator.toml` read no DRC violation, an LVS match of 134 devices and 10 ports, and 6936 fF of extracted wiring capacitance. Its core_ac bench, the core alone with a bench bias and the comparator's input as load, read a phase margin of 77.5 to 88.8 degrees over the three corners (core_ac), and LVS caught the planted fault sum_strap_via_missing (port SUM lacks one res_xhigh_po end). These figures are from that run's report.json. The plot is drawn from the GDS by `doc/plot_layout.py` with KLayout's Python module, and the GDS itself is built by `make gds` and never committed.

## Use

```
make typ        # the main job: one fast-range conversion of +0.35 V at typical, printing code, ideal code and error
make test       # the pytest tests of the model, its measurements, the noise estimate and the mutations of the controller and the model
```

These two commands do all the set-up on a machine with the tools listed below. Each target builds what it needs first (the controller for Icarus, the integrator's GDS, and a venv in `build/venv` with the packages pinned in `requirements.txt`), so a fresh clone needs no other step.

The other targets follow.

```
make gds        # draw the integrator core with Magic into build/gds/integrator.gds
make layout     # draw the core, sign it off (signoff/integrator.toml), then make corners on it
make corners    # -0.3, +0.02 and +0.35 V at every corner, then five mismatch samples
make check      # build, pytest, draw the core, then signoff run on each configuration in signoff/
make crossings  # the block benches at the crossings of supply, temperature and passives, outside CI
make model ARGS='--range slow --inl'    # the behavioural model's INL at CORNER (default tt), plot in build/model/plots
make nmrr ARGS='--f 49.75:50.25'        # the model's slow-range NMRR over a band, plot in build/model/plots
```

`make model` and `make nmrr` take their parameters from one run of the model bench at CORNER (`signoff sim` into build/model), made once and then reused.

`.ci/run` installs what it needs, checks that ngspice, Icarus, signoff, Magic, netgen, KLayout, Yosys and OpenROAD are on the path and that `$FLOW_HOME` holds the OpenROAD flow, and runs `make check`. It fails on SIGNOFF FAIL or SIGNOFF ERROR of any configuration. Only a run whose last line is SIGNOFF PASS is signed off.

Tools needed: ngspice 45 with d_cosim and its Icarus Verilog interface (ivlng), Icarus Verilog 13, Magic, netgen and KLayout with its Python module, OpenROAD-flow-scripts in `$FLOW_HOME` with its Yosys (read_slang built in) and OpenROAD, the SKY130 PDK under `$PDK_ROOT/sky130A`, Python 3.11 with venv, and `signoff`, the project's sign-off command.

The datasheet plots are drawn from the run folder of a sign-off of `signoff/taper_slope.toml`, and the layout plot from the GDS, each with the commit and the date of the run that made its data:

```
build/venv/bin/python doc/plot_datasheet.py build/signoff/taper_slope --commit COMMIT --date YYYY-MM-DD
$PYTHON_EXE doc/plot_layout.py build/gds/integrator.gds doc/integrator_layout.png --commit COMMIT --date YYYY-MM-DD
```

## Run times

The plan's second phase sets the budgets of the right-hand column (taper-slope architecture, Second phase: Simulation cost). Each conversion bench runs one zero and one signal conversion on one core, and a calibration run holds a calibration and two results. Every ngspice run takes one thread, so a run's wall time is its CPU time on a core of its own. The times below are in minutes, from the folders of the fresh-clone CI runs of commit 26ca08d on 8 cores and of commit 855c515 on 2 cores (`taskset -c 0,1 .ci/run`), each of which ended SIGNOFF PASS for both configurations, and from bda1986 for comparison. The commits after 855c515 change only documents, the pending list and the plot scripts, and the 8-core run read the same value for every row and sample. A row of single runs gives the range over its runs.

| Bench or stage | 8 cores, 26ca08d | 2 cores, 855c515 | bda1986, 8 cores | Budget |
|---|---|---|---|---|
| conv_p350 at tt, ss_cold and ff_hot, each run | 4.7, 4.4, 4.6 | 4.6, 4.6, 4.7 | 5.4, 5.4, 5.2 | |
| conversion runs, each run | 3.2 to 5.1 | 3.3 to 4.9 | 3.7 to 5.5 | |
| calibration runs, each run | 14.8 to 15.2 | 14.8 to 15.5 | 21.1 to 22.0 | 15 |
| model bench runs, each run | 0.9 | 0.9 | 2.6 to 2.9 | |
| agreement runs, each run | 5.7 to 5.9 | 5.5 to 5.7 | 8.4 to 8.6 | |
| controller testbenches | 0.4 | 0.4 | 0.3 | |
| controller flow, two threads | 5.3 | 9.4 | 5.6 | |
| planted faults, summed | 3.1 | 4.9 | 6.1 | |
| simulation summed over the converter's sign-off | 199 | 207 | 260 | 180 |
| whole `.ci/run` | 29.9 | 107.0 | 43.1 | 30 on 8 cores, 110 on 2 |

Both wall-time aims are met, the 8-core one by 0.1 minute. The summed simulation misses its budget by 19 to 27 minutes and the calibration runs, the longest, theirs by up to 0.5 minute. A conversion run is mostly the comparator's clocking (design notes, Conversion bench CPU time), and a calibration run holds about three conversions' clocks, which the product sets. The misses stand in the pending list (conversion_cpu_time).

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit a block: `opamp`, `integrator`, `comparator`, `switch_matrix`, `bias`, and the analog top `taper_slope` |
| `rtl/` | the controller and its d_cosim wrapper |
| `flow/` | the controller's stock OpenROAD flow on sky130hd: configuration, constraints, run script and slack report |
| `layout/` | the Magic Tcl script that draws the integrator core |
| `benches/` | ngspice testbenches, named as the rows they feed; `benches/model/` holds the model's block runs and `benches/logic/` the controller's SystemVerilog testbench and reset test |
| `model/` | the behavioural model (block runs, parameters, converter, controller arithmetic, INL and NMRR measurement, agreement bench) and the noise estimate that follows the noise bench |
| `signoff/` | the sign-off configurations of the converter and of the drawn core, their locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the design notes, the crossings, and the plots with their scripts |
| `tests/` | pytest tests, the planted faults, and the deliberate mutations of the controller and the model that the tests apply to copies |
