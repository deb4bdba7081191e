# taper-slope datasheet

taper-slope is a dual-slope integrating converter with two ranges. A single-ended inverting integrator holds its non-inverting input at the common mode VCM. One of two range resistors carries the input current into the summing node SUM, and a 100 pF MIM capacitor integrates it. A preamp and StrongARM comparator senses the integrator output INT against VCM on every rising edge of CLK. The controller counts clocks, closes the switches, subtracts a zero conversion from each signal conversion and corrects the result by its own calibration.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.7 to 1.9 V | analog supply |
| VDDD, VSSD | supply | 1.7 to 1.9 V | controller supply |
| VIN | analog in | VCM ± 0.4 V fast, VCM ± 25 mV slow | input |
| VCM | analog in | 0.9 V | common mode, zero input and comparator threshold |
| REFP, REFN | analog in | VCM + 0.4 V, VCM − 0.4 V | reference about VCM |
| IBIAS | analog in | 10 uA into the pin | bias current |
| CLK | digital in | 3.2768 MHz | conversion clock |
| RST_N | digital in | VDDD | asynchronous reset, active low |
| START | digital in | VDDD | a rising edge starts a result while the converter is idle |
| RANGE | digital in | VDDD | 0 for the fast range, 1 for the slow range, sampled at START |
| CAL | digital in | VDDD | 1 at START runs a calibration instead of a result |
| CODE[19:0] | digital out | VDDD | result, two's complement |
| DONE | digital out | VDDD | result valid, held until the next START |
| OVER | digital out | VDDD | a phase reached its limit and CODE saturated |

START, RANGE and CAL pass through a two-stage synchroniser on falling edges of CLK, so they may change at any time, and START must stay high for at least one full period. The controller's flow times its inputs as arriving up to 61 ns (a fifth of a period) after a rising edge of CLK, and CODE, DONE and OVER as needed 61 ns before the next rising edge. RST_N is asynchronous when asserted, but its release must come at least 6.1 ns after a rising edge of CLK, because the rising-edge retiming registers check its removal.

## Ranges

| Range | RANGE | Input | One count | Integration (T1) | Full-scale result |
|---|---|---|---|---|---|
| fast | 0 | ±0.4 V, ±256 counts | 1.5625 mV | 78.1 us | about 865 clocks (264 us) |
| slow | 1 | ±25 mV, ±4096 counts | 6.1035 uV | 20 ms | about 135,300 clocks (41.3 ms) |

A count is VREF/256 in the fast range and VREF/65536 in the slow range, with VREF = 0.4 V. The slow range integrates for exactly 20 ms, so 50 Hz and its harmonics fall in the nulls of its sinc response.

## Conversion

A result is a zero conversion, with VCM in place of VIN, followed by a signal conversion. Each conversion runs these phases.

| Phase | Drive | Range resistor | Fast range | Slow range |
|---|---|---|---|---|
| reset | VCM, reset switch closed | the selected one | 16 clocks, held while idle | 16 clocks |
| T1 | VIN, or VCM in the zero conversion | the selected one | 256 clocks | 65536 clocks |
| polarity | VCM | the selected one | one comparator sample | one comparator sample |
| T2 | the reference that returns INT toward VCM | the selected one | until the comparator changes, at most 288 clocks | the same, at most 4800 clocks |
| settle | VCM | R_FAST opens, then R_SLOW closes | 2 clocks | not used |
| T3 | the other reference | R_SLOW | until the comparator changes back, at most 48 clocks | not used |

The comparator samples on rising edges and the controller registers its output on falling edges. T1 opens and closes on rising edges, so it lasts an exact number of periods. T2 begins on the falling edge before the first comparator sample, so its overshoot is between a half and one and a half counts. T3 reads that overshoot back at one sixteenth of the slope, because R_SLOW is 16 units against R_FAST's one, and the fast code gains four fractional bits.

DRIVE returns to VCM through the switch matrix whenever no drive phase runs, and the selected range resistor stays connected to SUM from the end of reset to the end of the conversion. A switch path opens on one clock edge and the next closes on the opposite edge, so no two paths conduct together. The fast range changes from R_FAST to R_SLOW only in the settle phase, with DRIVE at VCM, so the range switch's injection is the same for both polarities and cancels in the zero subtraction.

The slow T2 limit sits 704 counts above full scale to leave room for op-amp and comparator offsets before zero subtraction. At the smallest RC (ff, 70 C) it still keeps INT inside the op-amp's linear output range, so an input that clips the integrator during T1 reaches the limit and sets OVER.

## Output code

CODE is a 20-bit two's complement number in sixteenths of a count, which is 97.7 uV in the fast range and 0.381 uV in the slow range. It is the signal conversion less the zero conversion, signed by the polarity sample. When a T2 or T3 count reaches its limit, OVER is set and CODE saturates to 7FFFF or 80000 by the polarity of the signal.

The raw magnitude of a conversion is 16·n2 − n3 + 1.5 sixteenths in the fast range and 16·(n2 − 1) in the slow range, where n2 is the number of T2 periods and n3 the number of T3 clocks. The 1.5 adds back the mean overshoot of the last quantiser and the half clock by which T3 runs short, because T3 closes on a rising edge and opens on a falling one. The controller therefore keeps magnitudes in 32nds of a count. Two corrections from the calibration follow. The lag constant k, half of the measured 2k, comes off every fast magnitude in sixteenths, and k whole counts go onto every slow magnitude, because the R_SLOW delay that lengthens the fast T3 lengthens the slow T2 instead. A magnitude deintegrated through REFP is then scaled by 1 − e/4096 and one through REFN by 1 + e/4096, where e is the measured slope error in sixteenths, so the two slopes agree and the gain stays that of VREF.

## Calibration

A rising edge of START with CAL at 1 runs a calibration of four fast-range conversions, each with its own reset.

| Step | T1 | T2 and T3 | T3 limit | Gives |
|---|---|---|---|---|
| full | REFN for 256 clocks | REFP, then REFN | 48 clocks | magnitude M256 |
| half | REFN for 128 clocks | REFP, then REFN | 48 clocks | magnitude M128 |
| forced REFP | VCM for 256 clocks | REFP, then REFN, whatever the comparator says | 112 clocks | magnitude P |
| forced REFN | VCM for 256 clocks | REFN, then REFP, whatever the comparator says | 112 clocks | magnitude N |

The slope error is e = M256 − M128 − 2048 sixteenths. Every fixed term cancels in it, and the op-amp offset and the difference of the REFP and REFN paths remain. Twice the lag constant is 2k = P + N, from the two zero conversions forced to opposite polarities. One of them starts on the wrong side of the comparator threshold and must return the whole offset plus one count, which is why its T3 may run to 112 clocks.

The calibration runs only when CAL is at 1 at START, never at reset. Its values are held until the next calibration. A calibration in which a phase reached its limit, or whose figures fall outside ±2047 (e) or ±511 (2k) sixteenths, keeps the values held before it. RST_N restores the typical defaults, a slope error e of 4 and a lag 2k of −1 sixteenths, and never starts a calibration. DONE does not rise for a calibration, and a START that arrives during one is served when it ends, with the RANGE it came with. A calibration takes about 1470 clocks (450 us) at tt.

## Blocks

| Block | Contents |
|---|---|
| `opamp` | two-stage Miller OTA, nfet_01v8_lvt input pair of 2 × 20/2 um a side, pfet_01v8_lvt mirror load and driver, nulling resistor |
| `integrator` | op-amp, R_FAST of one 1.0 MΩ res_xhigh_po unit 0.35 um wide, R_SLOW of 16 such units, C_INT of 64 cap_mim_m3_1 units, reset and range T-switches |
| `comparator` | clock buffer, preamp with a self-timed equalizer, StrongARM latch, SR latch |
| `switch_matrix` | four lvt transmission gates from VIN, VCM, REFP and REFN to DRIVE, with local drivers |
| `bias` | IBIAS diode, pfet mirror and separate replica diodes for the op-amp and the comparator |
| `taper_slope` | analog top |
| `taper_slope_ctrl` | SystemVerilog sequencer, counters and subtractor |

The MIM bottom plate connects to INT and the top plate to SUM. Range switches sit at the outer ends of the resistors and the unselected resistor floats. Each off T-switch holds its middle node at VCM.

## Results

Every figure in the table comes from one run, `.ci/run` in a fresh clone of commit bda1986 on 2026-12-25, 08:29 to 09:12 UTC, on 8 cores, which the table calls bda1986. Both of its sign-off configurations ended SIGNOFF PASS.

In the source column, "extracted core" means that the integrator core is the netlist that the same run extracted from the drawn layout, while the bias, comparator and switch matrix are their schematics with the kit's devices. The run's `values.csv` marks these rows as schematic, because three of the four cells have no layout. "Schematic" means that no extracted netlist takes part. "Model" means the behavioural model, whose parameters come from block runs on the extracted core at the same corner in the same run. "RTL" and "flow" are the controller's testbench in Icarus and its stock OpenROAD flow on sky130hd.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| fast-range error at −0.3 V (counts) | ±2 at tt, ±3 at every corner | +0.06 | +0.13 | 0.00 | extracted core | bda1986 |
| fast-range error at +0.02 V (counts) | ±2 at tt, ±3 at every corner | +0.01 | +0.01 | +0.08 | extracted core | bda1986 |
| fast-range error at +0.35 V (counts) | ±2 at tt, ±3 at every corner | −0.06 | +0.06 | −0.06 | extracted core | bda1986 |
| fast-range error at +0.02 V, five mismatch samples (counts) | ±2 | −0.05 to +0.08 | | | extracted core | bda1986 |
| fast-range error at +0.35 V, five mismatch samples, no calibration (counts) | ±2 | −1.06 to +0.88 | | | extracted core | bda1986 |
| code(+0.35 V) + code(−0.35 V) after a calibration, five mismatch samples (counts) | ±0.25 | 0 to +0.125 | | | extracted core | bda1986 |
| fast-range INL against the end points (LSB) | ≤ 1 | 0.036 | 0.072 | 0.016 | model | bda1986 |
| fast-range INL against the best-fit line (LSB) | reported | 0.039 | 0.054 | 0.020 | model | bda1986 |
| slow-range INL against the end points (uV) | ≤ 49 (stretch 12) | 13.4 | 12.3 | 14.7 | model | bda1986 |
| slow-range INL against the best-fit line (uV) | reported | 8.1 | 10.2 | 8.7 | model | bda1986 |
| slow-range INL against the end points, five mismatch samples (uV) | ≤ 49 | 7.2 to 13.0 | | | model | bda1986 |
| slow-range NMRR, 10 mV from 49.75 to 50.25 Hz on ±25 mV (dB) | ≥ 40 | 45.97 | 45.98 | 45.97 | model | bda1986 |
| slow full-scale inputs (±25 mV) that read OVER, corners and five mismatch samples | 0 | 0 | 0 | 0 | model | bda1986 |
| model code less transistor code at +0.35 V (counts) | ±2 | +0.125 | 0 | 0 | model and extracted core | bda1986 |
| op-amp gain with its integrator load (dB) | ≥ 70 | 78.05 | 77.77 | 77.38 | extracted core | bda1986 |
| op-amp phase margin with its integrator load (degrees) | ≥ 60 | 83.28 | 88.60 | 77.48 | extracted core | bda1986 |
| slow-range input noise, an estimate from .noise (uV rms) | ≤ 20 | 10.26 | 11.55 | 9.20 | extracted core | bda1986 |
| analog supply current while converting (uA) | ≤ 300 | 134.6 | | | extracted core | bda1986 |
| charge reaching C_INT after a REFP phase (counts) | ±0.05 | −0.0165 | −0.0161 | −0.0156 | extracted core | bda1986 |
| charge reaching C_INT after a REFN phase (counts) | ±0.05 | −0.0163 | −0.0160 | −0.0155 | extracted core | bda1986 |
| charge left on C_INT 16 clocks after a reset from an over-range (uV) | ≤ 5 | 0.11 | 0.24 | 0.05 | extracted core | bda1986 |
| offset before zero subtraction, five mismatch samples (mV) | ±2, stretch | −4.59 to +2.64 | | | extracted core | bda1986 |
| offset after zero subtraction at +0.02 V (mV) | reported | +0.02 | +0.02 | +0.12 | extracted core | bda1986 |
| largest drive-path on-resistance over 0.5 to 1.3 V (Ω) | ≤ 2000 | 406 | 684 | 324 | schematic | bda1986 |
| largest difference between two drive paths (Ω) | ≤ 900 | 100 | 348 | 32 | schematic | bda1986 |
| REFP path at 1.3 V less REFN path at 0.5 V (Ω) | ±200 | −42 | −49 | −32 | schematic | bda1986 |
| comparator decision for +50 uV (ns) | ≤ 20 | 2.23 | 3.39 | 1.76 | schematic | bda1986 |
| comparator decision for −50 uV (ns) | ≤ 20 | 2.21 | 3.35 | 1.74 | schematic | bda1986 |
| comparator decisions of the wrong sign | 0 | 0 | 0 | 0 | schematic | bda1986 |
| controller testbench failures | 0 | 0 | | | RTL | bda1986 |
| controller outputs unknown after reset | 0 | 0 | | | RTL | bda1986 |
| routing and antenna violations of the controller | 0 | 0 | | | flow | bda1986 |
| worst setup and hold slack of the controller, slow and fast corners, 5 % derate (ns) | ≥ 0 | 88.28 and 0.118 | | | flow | bda1986 |

Every row meets its limit except two stretch rows. Three of the five mismatch samples miss the offset before zero subtraction, and the slow-range INL misses 12 uV at every corner. The fast-range errors are the code after zero subtraction less the ideal code, (VIN − VCM)/0.4 V·256, with the defaults of RST_N and no calibration run. The calibration row runs one first. The worst uncalibrated error at +0.35 V, −1.06 counts, is the mismatch sample with the −4.59 mV offset. The mismatch samples are fixed-seed draws at tt. The model's INL and NMRR are taken after the model's own calibration, on the transfer between code transitions, with the comparator's noise left out. Its slow-range INL is mostly a step at zero and a difference between the REFP and REFN slopes of about one unit of the slope error, which the calibration measures to that unit only (see the plot below).

The slow range is never simulated end to end on transistors, because its 41 ms result is the model's work. The kit gives res_xhigh_po a temperature coefficient of −1470 − 0.5·rs ppm/K (rs in Ω/sq), which ngspice drops, so the transistor benches show no temperature drift of RC. The conversion does not depend on RC, but the integrator swing does, so the model applies the coefficient by hand. The model bench of the same run gives these time constants and swings at full scale (INT less VCM at the end of T1).

| Corner | Temperature | RC fast | RC slow | Fast swing at ±0.4 V | Slow swing at ±25 mV |
|---|---|---|---|---|---|
| tt | 27 C | 104.0 us | 1.66 ms | 301 mV | 307 mV |
| ss_cold | 0 C | 143.3 us | 2.29 ms | 219 mV | 222 mV |
| ff_hot | 70 C | 71.2 us | 1.14 ms | 440 mV | 452 mV |

The RC figures include the extracted wiring between the MIM plates' straps, which reads C_INT about 4.5 % high (see the design notes), so the real swing at ff_hot may be up to that much larger. It stays inside the op-amp's output range of 0.35 to 1.45 V.

### Plots

The plots are generated files, drawn by `doc/plot_datasheet.py` from the run folder of the converter's sign-off (`build/signoff/taper_slope`), which also holds the model's block results. Each title names its source. The plots below are from the run of the results table, bda1986. Each model plot shows the corner with the largest INL or the lowest NMRR of the three.

![fast-range error against input](transfer_error.png)

![op-amp loop gain and phase](opamp_loop.png)

![slow-range input noise density](noise_density.png)

![fast-range INL from the model](inl_fast.png)

![slow-range INL from the model](inl_slow.png)

![slow-range NMRR from the model](nmrr.png)
