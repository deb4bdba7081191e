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
| START | digital in | VDDD | a rising edge starts a result, or a calibration with CAL at 1 |
| RANGE | digital in | VDDD | 0 for the fast range, 1 for the slow range |
| CAL | digital in | VDDD | 1 runs a calibration instead of a result |
| CODE[19:0] | digital out | VDDD | result, two's complement |
| DONE | digital out | VDDD | result valid, held until the next accepted START |
| OVER | digital out | VDDD | a phase reached its limit and CODE saturated |
| BUSY | digital out | VDDD | high from an accepted START until DONE or the end of a calibration |
| CALFAIL | digital out | VDDD | high when the last calibration kept the values held before it |

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 1.7 | 1.8 | 1.9 | V |
| VDDD, at the level of VDDA | 1.7 | 1.8 | 1.9 | V |
| temperature | 0 | 27 | 70 | C |
| CLK frequency, 3.2768 MHz ± 0.4 % | 3.2637 | 3.2768 | 3.2899 | MHz |
| CLK duty cycle | | 50 | | % |
| IBIAS, into the pin | | 10 | | uA |
| VCM | | 0.9 | | V |
| REFP − VCM and VCM − REFN | | 0.4 | | V |
| VIN − VCM, fast range | −0.4 | | 0.4 | V |
| VIN − VCM, slow range | −25 | | 25 | mV |

Every corner and crossing runs VDDD at the level of VDDA, so the two supplies have never been simulated apart. The switch drivers inside the analog blocks run on VDDA and take the controller's outputs at VDDD levels, so VDDD must come from the same level as VDDA.

The controller uses both clock edges, and every bench runs a 50 % duty cycle with 1 ns edges. The slow range's T1 of 65536 periods is 20 ms only at the nominal frequency. With the clock at 3.2768 MHz·(1 + ε), the first sinc null moves to 50 Hz·(1 + ε), and the rejection at exactly 50 Hz is about −20·log10|ε| (80 dB at 100 ppm, 60 dB at 0.1 %). The NMRR row asks for 40 dB from 49.75 to 50.25 Hz, a band whose edges already lie 0.5 % from the null and read 45.98 dB with an exact clock. The sinc keeps 40.9 dB over that band for |ε| up to 0.4 % and falls to 39.96 dB at 0.5 %, so the clock must be accurate to ±0.4 % (a calculation on the sinc, not a model run).

The bench sources and the load that each analog pin presents are these.

| Pin | Bench source | Load presented |
|---|---|---|
| VIN | 100 Ω | the selected range resistor to SUM during the signal conversion's T1, open otherwise |
| REFP, REFN | 20 Ω each | the selected range resistor to SUM during T2, R_SLOW during the fast range's T3, R_FAST during the calibration's T1 (REFN), open otherwise |
| VCM | 50 Ω | the gates of the op-amp and the comparator, the clamps of the off T-switches, and the matrix's VCM path, which closes whenever no drive phase runs and takes the charge of DRIVE and the resistor's outer end as a path opens |
| IBIAS | 10 uA from a source at VDDA | a diode-connected nfet, 0.95 V at 10 uA (opamp_ac at tt, schematic, commit 9f2cd81) |

A closed reference path carries 0.4 V over R_FAST (400 nA at tt) or over R_SLOW (25 nA). The 20 Ω of the bench references then drop 8 uV, 20 ppm of VREF, which every conversion figure below contains. A source of higher impedance at REFP or REFN, or at VCM, has not been simulated.

## Electrical characteristics

Typical figures are at tt (1.8 V, 27 C). Minimum and maximum are over the corners tt, ss_cold (ss, 1.7 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 70 C, resistors and capacitors low), or over five fixed-seed mismatch samples at tt where the conditions say so. A row judged at one corner only gives its figure there. The limit column holds the limits of the sign-off configuration, with the corners where a limit holds at fewer than all three.

In the source column, "extracted core" means that the integrator core is the netlist that the same run extracted from the drawn layout, while the bias, comparator and switch matrix are their schematics with the kit's devices. The run's `values.csv` marks these rows as schematic, because three of the four cells have no layout. "Schematic" means that no extracted netlist takes part. "Model" means the behavioural model, whose parameters come from block runs on the extracted core at the same corner in the same run. "RTL" and "flow" are the controller's testbench in Icarus and its stock OpenROAD flow on sky130hd.

<!-- electrical characteristics: written by doc/plot_datasheet.py --table from a sign-off run -->
Every figure of the table comes from one run, the sign-off of commit 855c515 on 2026-12-25 (`signoff run signoff/taper_slope.toml`), which the table calls 855c515.

| Parameter | Conditions | Min | Typ | Max | Limit | Source | Run |
|---|---|---|---|---|---|---|---|
| fast-range error at −0.3 V (counts) | no calibration run, RST_N defaults | 0.00 | +0.06 | +0.12 | ±2 at tt, ±3 | extracted core | 855c515 |
| fast-range error at +0.02 V (counts) | no calibration run, RST_N defaults | +0.01 | +0.01 | +0.07 | ±2 at tt, ±3 | extracted core | 855c515 |
| fast-range error at +0.35 V (counts) | no calibration run, RST_N defaults | −0.06 | −0.06 | 0.00 | ±2 at tt, ±3 | extracted core | 855c515 |
| fast-range error at +0.02 V (counts) | five mismatch samples | −0.05 |  | +0.07 | ±2 | extracted core | 855c515 |
| fast-range error at +0.35 V (counts) | five mismatch samples, no calibration run | −1.06 |  | +0.88 | ±2 | extracted core | 855c515 |
| code(+0.35 V) + code(−0.35 V) (counts) | five mismatch samples, after a calibration | −0.125 |  | +0.25 | ±0.25 | extracted core | 855c515 |
| OVER after −0.5 V (1 when set) | ff_hot | 1 |  | 1 | ≥ 1 at ff_hot | extracted core | 855c515 |
| CODE saturated after −0.5 V (1 when saturated) | ff_hot | 1 |  | 1 | ≥ 1 at ff_hot | extracted core | 855c515 |
| fast-range INL against the end points (LSB) | worst of 20 calibrations with comparator noise | 0.107 | 0.107 | 0.136 | ≤ 1 | model | 855c515 |
| fast-range INL against the best-fit line (LSB) | worst of 20 calibrations with comparator noise | 0.069 | 0.074 | 0.096 | reported | model | 855c515 |
| slow-range INL against the end points (uV) | worst of 20 calibrations with comparator noise | 10.2 | 13.4 | 14.1 | ≤ 49, stretch ≤ 12 | model | 855c515 |
| slow-range INL against the best-fit line (uV) | worst of 20 calibrations with comparator noise | 6.4 | 8.0 | 9.6 | reported | model | 855c515 |
| slow-range INL against the end points (uV) | five mismatch samples | 10.4 |  | 14.3 | ≤ 49 | model | 855c515 |
| slow-range NMRR (dB) | 10 mV from 49.75 to 50.25 Hz on ±25 mV, worst phase | 45.96 | 45.97 | 45.97 | ≥ 40 | model | 855c515 |
| slow full-scale inputs (±25 mV) that read OVER | corners and five mismatch samples | 0 | 0 | 0 | 0 | model | 855c515 |
| comparator noise in a slow result (uV rms) | 16 seeded 20 ms records at each corner | 3.0 | 3.4 | 4.8 | reported | model | 855c515 |
| model code less transistor code (counts) | +0.35 V, fast range | −0.0625 | +0.0625 | +0.0625 | ±2 | model and extracted core | 855c515 |
| op-amp gain with its integrator load (dB) | opamp_ac, at 1 Hz | 77.38 | 78.05 | 78.05 | ≥ 70 | extracted core | 855c515 |
| op-amp phase margin with its integrator load (degrees) | opamp_ac | 77.48 | 83.28 | 88.60 | ≥ 60 | extracted core | 855c515 |
| slow-range input noise, an estimate from .noise (uV rms) | sinc-weighted, with the zero conversion | 9.20 | 10.26 | 11.55 | ≤ 20 | extracted core | 855c515 |
| VDDA supply current (uA) | converting, IBIAS not included |  | 134.6 |  | ≤ 300 at tt | extracted core | 855c515 |
| charge reaching C_INT after a REFP phase (counts) | drive_release | −0.0165 | −0.0165 | −0.0156 | ±0.05 | extracted core | 855c515 |
| charge reaching C_INT after a REFN phase (counts) | drive_release | −0.0163 | −0.0163 | −0.0155 | ±0.05 | extracted core | 855c515 |
| charge left on C_INT 16 clocks after a reset (uV) | reset closed on 0.6 V | 0.05 | 0.11 | 0.24 | ≤ 5 | extracted core | 855c515 |
| offset before zero subtraction (mV) | +0.02 V, five mismatch samples | −4.59 |  | +2.64 | stretch ±2 | extracted core | 855c515 |
| offset after zero subtraction (mV) | +0.02 V | +0.02 | +0.02 | +0.12 | reported | extracted core | 855c515 |
| largest drive-path on-resistance (Ω) | 0.5 to 1.3 V | 324 | 406 | 684 | ≤ 2000 | schematic | 855c515 |
| largest difference between two drive paths (Ω) | 0.5 to 1.3 V | 32 | 100 | 348 | ≤ 900 | schematic | 855c515 |
| REFP path less REFN path (Ω) | at 1.3 V and 0.5 V | −49 | −42 | −32 | ±200 | schematic | 855c515 |
| comparator decision (ns) | +50 uV | 1.76 | 2.23 | 3.38 | ≤ 20 | schematic | 855c515 |
| comparator decision (ns) | −50 uV | 1.74 | 2.21 | 3.35 | ≤ 20 | schematic | 855c515 |
| comparator decisions of the wrong sign | 50 uV and 10 mV sequence | 0 | 0 | 0 | 0 | schematic | 855c515 |
| controller testbench failures |  |  | 0 |  | 0 | RTL | 855c515 |
| controller outputs unknown after reset |  |  | 0 |  | 0 | RTL | 855c515 |
| controller routing, antenna, slew, capacitance and fanout violations |  |  | 0 |  | 0 | flow | 855c515 |
| controller worst setup slack (ns) | slow and fast corners, 5 % derate |  | 87.47 |  | ≥ 0 | flow | 855c515 |
| controller worst hold slack (ns) | slow and fast corners, 5 % derate |  | 0.114 |  | ≥ 0 | flow | 855c515 |

<!-- end of electrical characteristics -->

855c515 is the sign-off in the fresh-clone CI run of that commit on 2 cores (`taskset -c 0,1 .ci/run`), which ended SIGNOFF PASS for both configurations. Every row met its limit except two stretch rows. Three of the five mismatch samples missed the offset before zero subtraction, and the slow-range INL missed 12 uV at tt and ss_cold. The calibration row met its limit of 0.25 count exactly in one mismatch sample. The fast-range errors are the code after zero subtraction less the ideal code, (VIN − VCM)/0.4 V·256, with the defaults of RST_N. The worst uncalibrated error at +0.35 V, −1.06 counts, is the mismatch sample with the −4.59 mV offset.

The model's INL and NMRR are taken on the transfer between code transitions. The INL is the worst over 20 calibrations made with the comparator's noise, as a part calibrates, and the NMRR is taken at the worst interferer phase, found from two phases a quarter period apart. The slow-range INL is mostly a step at zero and a difference between the REFP and REFN slopes of about one unit of the slope error, which the calibration measures to that unit only (see the plot below).

The over-range rows are judged at ff_hot only, where the smallest RC lets T1 drive the integrator furthest. The VDDD current of the controller is not simulated.

The slow range is never simulated end to end on transistors, because its 41 ms result is the model's work. The kit gives res_xhigh_po a temperature coefficient of −1470 − 0.5·rs ppm/K (rs in Ω/sq), which ngspice drops, so the transistor benches show no temperature drift of RC. The conversion does not depend on RC, but the integrator swing does, so the model applies the coefficient by hand.

<!-- time constants and swings: written by doc/plot_datasheet.py --table from a sign-off run -->
The model bench of 855c515 gives these time constants and swings at full scale (INT less VCM at the end of T1).

| Corner | Temperature | RC fast | RC slow | Fast swing at ±0.4 V | Slow swing at ±25 mV |
|---|---|---|---|---|---|
| tt | 27 C | 104.0 us | 1.66 ms | 301 mV | 307 mV |
| ss_cold | 0 C | 143.3 us | 2.29 ms | 219 mV | 222 mV |
| ff_hot | 70 C | 71.2 us | 1.14 ms | 440 mV | 451 mV |

<!-- end of time constants and swings -->

The RC figures include the extracted wiring between the MIM plates' straps, which reads C_INT about 4.5 % high (design notes, Extraction of the wiring under the MIM plates), so the real swing at ff_hot may be up to that much larger. It stays inside the op-amp's output range of 0.35 to 1.45 V.

## Input loading

During the signal conversion's T1, VIN drives the selected range resistor into SUM, which the op-amp holds at VCM plus its offset. The input current is therefore (VIN − VCM)/R, and the pin is open for the rest of the result. The zero conversion takes VCM in place of VIN.

| Range | Resistor at tt | Input current at full scale | Gain error per kΩ of source resistance |
|---|---|---|---|
| fast | R_FAST, 1.0 MΩ | ±400 nA at ±0.4 V | −1000 ppm, −0.22 count at +0.35 V |
| slow | R_SLOW, 16 MΩ | ±1.56 nA at ±25 mV | −62.5 ppm, −1.6 uV at 25 mV |

A source resistance Rs lies in series with the resistor during T1 only, while T2 deintegrates through REFP or REFN with their own sources. The code is therefore scaled by R/(R + Rs), where R is the range resistor plus the on-resistance of the VIN path (under 2 kΩ). At +0.35 V the ideal fast code is 0.35/0.4·256 = 224 counts, and 1 kΩ against 1.0 MΩ takes 224·10⁻³ = 0.224 count off its magnitude. At 25 mV the slow code is 4096 counts, and 1 kΩ against 16 MΩ takes 0.256 count, or 1.6 uV. The benches' own 100 Ω at VIN already holds one tenth of that, −0.022 count at +0.35 V, in every fast-range figure above. The resistors move by ±15 % over the kit's corners and by the temperature coefficient above, which changes the current and the error per kΩ in proportion (about 330 to 520 nA at 0.4 V from ss_cold to ff_hot, by arithmetic on the kit's figures). These figures are calculations, not simulations.

## Ranges

| Range | RANGE | Input | One count | Integration (T1) |
|---|---|---|---|---|
| fast | 0 | ±0.4 V, ±256 counts | 1.5625 mV | 78.1 us |
| slow | 1 | ±25 mV, ±4096 counts | 6.1035 uV | 20 ms |

A count is VREF/256 in the fast range and VREF/65536 in the slow range, with VREF = 0.4 V. The slow range integrates for exactly 65536 clock periods, so 50 Hz and its harmonics fall in the nulls of its sinc response.

## Conversion

A result is a zero conversion, with VCM in place of VIN, followed by a signal conversion. Each conversion runs these phases, one clock being one period of CLK.

| Phase | Drive | Range resistor | Fast range | Slow range |
|---|---|---|---|---|
| reset | VCM, reset switch closed | the selected one | 16 clocks, held while idle | 16 clocks |
| T1 | VIN, or VCM in the zero conversion | the selected one | 256 clocks | 65536 clocks |
| polarity | VCM | the selected one | 1 clock | 1 clock |
| T2 | the reference that returns INT toward VCM | the selected one | n2 clocks until the comparator changes, at most 288 | the same, at most 4800 |
| settle | VCM | R_FAST opens, then R_SLOW closes | 2 clocks | not used |
| T3 | the other reference | R_SLOW | n3 clocks until the comparator changes back, at most 48 | not used |
| store | VCM | the selected one | 1 clock | 1 clock |

The comparator samples on rising edges and the controller registers its output on falling edges. T1 opens and closes on rising edges, so it lasts an exact number of periods. T2 begins on the falling edge before the first comparator sample, so its overshoot is between a half and one and a half counts. T3 reads that overshoot back at one sixteenth of the slope, because R_SLOW is 16 units against R_FAST's one, and the fast code gains four fractional bits. A T2 that reaches its limit ends the conversion without settle or T3.

DRIVE returns to VCM through the switch matrix whenever no drive phase runs, and the selected range resistor stays connected to SUM from the end of reset to the end of the conversion. A switch path opens on one clock edge and the next closes on the opposite edge, so no two paths conduct together. The fast range changes from R_FAST to R_SLOW only in the settle phase, with DRIVE at VCM, so the range switch's injection is the same for both polarities and cancels in the zero subtraction.

The slow T2 limit sits 704 counts above full scale to leave room for op-amp and comparator offsets before zero subtraction. At the smallest RC (ff, 70 C) it still keeps INT inside the op-amp's linear output range, so an input that clips the integrator during T1 reaches the limit and sets OVER.

## Timing

START, RANGE and CAL are taken through a two-stage synchroniser on falling edges of CLK, so they may change at any time, and START must stay high for at least one full period. The controller accepts a START on the third falling edge after the first one that sees START high. RANGE and CAL are read one full clock after the synchronised START edge, from their own sample one falling edge after the one that caught START, so a pin that changes together with START is never read stale. They may change together with START or less than one period after it, and must then hold until at least two periods after START rises. The accepting edge lowers DONE and raises BUSY, and the reset of the zero conversion begins. DONE rises, BUSY falls and CODE and OVER change together on one falling edge, at the end of the signal conversion's store phase.

Falling edges are numbered below from edge 0, the first that samples START high. RANGE and CAL are sampled on edge 1 and read on edge 3, where the request is taken.

```
falling edge      0     1     2     3                      last
CLK          ‾‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾  ...  ‾‾\__/‾‾\__/‾‾
START        __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________  ...  _______________
RANGE, CAL   ==X===== held =====X=============  ...  ===============
BUSY         ______________________/‾‾‾‾‾‾‾‾‾  ...  ‾‾‾‾‾‾\________
DONE         ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________  ...  ______/‾‾‾‾‾‾‾‾
CODE, OVER   ============= previous =========  ...  ======X== new ==
             |t0|<------------------ L clocks ------------>|
```

The latency from the rising edge of START to the rising edge of DONE is t0 + L·Tclk, where Tclk is 305.18 ns and t0, the time from START to edge 0, lies between 0 and one period. L counts clocks from edge 0. A fast result takes L = 555 + (n2 + n3) of its zero conversion + (n2 + n3) of its signal conversion, and a conversion whose T2 reaches its limit is 2 clocks shorter, because it skips the settle phase. A slow result takes L = 131,111 + n2 of each conversion. A calibration ends when BUSY falls, after L = 499 + (n2 + n3) of each of its four steps. The 555, 131,111 and 499 clocks are the synchroniser's 3 clocks and the resets, T1, polarity, settle and store phases of the phase tables.

The controller's testbench in Icarus prints L for each of its cases. These figures are from its run on commit 71f3f7a (`signoff sim signoff/taper_slope.toml logic`, 2026-12-25), and the longest results follow from the phase limits.

| Request | Case | L (clocks) | Latency |
|---|---|---|---|
| fast result | 0 V | 591 | 180.4 us |
| fast result | +0.35 V | 815 | 248.7 us |
| fast result | signal T2 at its limit, OVER set | 860 | 262.4 us |
| fast result | longest, n2 = 287 and n3 = 48 in both conversions | 1225 | 373.8 us |
| slow result | +10 mV | 132,751 | 40.51 ms |
| slow result | signal T2 at its limit, OVER set | 135,912 | 41.48 ms |
| slow result | longest, n2 = 4800 in both conversions | 140,711 | 42.94 ms |
| calibration | the testbench's case at typical figures | 981 | 299.4 us |
| calibration | longest, every T2 at 287 and every T3 at its limit | 2223 | 678.4 us |

A rising edge of START while BUSY is high during a result is ignored. One that arrives during a calibration is kept, with the RANGE and CAL read for it, and served when the calibration ends, so BUSY stays high between the two. The controller's flow times CMP as arriving up to 61 ns (a fifth of a period) after a rising edge of CLK, and every output as needed 61 ns before the next rising edge. START, RANGE and CAL enter only through the synchroniser, and RST_N is asynchronous and released into an idle controller whose next state is its reset state, so the flow does not time these four pins.

## Output code

CODE is a 20-bit two's complement number in sixteenths of a count, which is 97.7 uV in the fast range and 0.381 uV in the slow range. It is the signal conversion less the zero conversion, signed by the polarity sample. When a T2 or T3 count reaches its limit, OVER is set and CODE saturates to 7FFFF or 80000 by the polarity of the signal.

The raw magnitude of a conversion is 16·n2 − n3 + 1.5 sixteenths in the fast range and 16·(n2 − 1) in the slow range. The 1.5 adds back the mean overshoot of the last quantiser and the half clock by which T3 runs short, because T3 closes on a rising edge and opens on a falling one. The controller therefore keeps magnitudes in 32nds of a count. Two corrections from the calibration follow. The lag constant k, half of the measured 2k, comes off every fast magnitude in sixteenths, and k whole counts go onto every slow magnitude, because the R_SLOW delay that lengthens the fast T3 lengthens the slow T2 instead. A magnitude deintegrated through REFP is then scaled by 1 − e/4096 and one through REFN by 1 + e/4096, where e is the measured slope error in sixteenths, so the two slopes agree and the gain stays that of VREF.

## Calibration

A rising edge of START with CAL at 1 runs a calibration of four fast-range conversions, each with its own reset.

| Step | T1 | T2 and T3 | T3 limit | Gives |
|---|---|---|---|---|
| full | REFN for 256 clocks | REFP, then REFN | 48 clocks | magnitude M256 |
| half | REFN for 128 clocks | REFP, then REFN | 48 clocks | magnitude M128 |
| forced REFP | VCM for 16 clocks | REFP, then REFN, whatever the comparator says | 240 clocks | magnitude P |
| forced REFN | VCM for 16 clocks | REFN, then REFP, whatever the comparator says | 240 clocks | magnitude N |

The slope error is e = M256 − M128 − 2048 sixteenths. Every fixed term cancels in it, and the op-amp offset and the difference of the REFP and REFN paths remain. Twice the lag constant is 2k = P + N, from the two zero conversions forced to opposite polarities. The offset's ramp over T1 enters P and N with opposite signs and cancels in their sum, so the lag does not depend on T1, and 16 clocks serve. One of the two starts on the wrong side of the comparator threshold and must return the whole offset plus one count, which is why its T3 may run to 240 clocks (15 counts).

The calibration runs only when CAL is at 1 at START, never at reset. Its values are held until the next calibration. A calibration in which a phase reached its limit, or whose figures fall outside ±2047 (e) or ±511 (2k) sixteenths, keeps the values held before it and sets CALFAIL, which the next calibration that succeeds clears. RST_N restores the typical defaults, a slope error e of 4 and a lag 2k of −1 sixteenths, clears CALFAIL and never starts a calibration. DONE does not rise for a calibration.

## Deliverables

The IP is delivered as an analog top and a controller, which the SoC wires together. The analog top takes the controller's switch controls at VDDD levels and returns the comparator's decision.

| Signal | From | To |
|---|---|---|
| RESET, FAST, SLOW | controller | analog top, integrator's reset and range T-switches |
| SEL_VIN, SEL_VCM, SEL_REFP, SEL_REFN | controller | analog top, switch matrix |
| CMP | analog top, comparator's SR latch | controller |
| CLK | SoC clock | both, the comparator on rising edges and the controller on both edges |

In every bench the controller runs in Icarus through d_cosim, drives the analog top through XSPICE bridges with 0.3 ns edges and 200 Ω, and reads CMP at VDDD/2.

| Deliverable | Files | Views that exist | Views not made yet |
|---|---|---|---|
| analog top `taper_slope` | `design/taper_slope.spice` | schematic netlist with estimated wire loads | layout, macro, LEF, Liberty |
| integrator core `integrator` (op-amp, R_FAST, R_SLOW, C_INT, reset and range T-switches) | `design/integrator.spice`, `design/opamp.spice`, `layout/integrator.tcl` | schematic netlist, layout drawn by Magic into a GDS by `make gds`, netlist extracted by signoff in each run (capacitance only) | LEF, Liberty |
| comparator, switch matrix and bias | `design/comparator.spice`, `design/switch_matrix.spice`, `design/bias.spice` | schematic netlists with estimated wire loads | layout |
| controller `taper_slope_ctrl` | `rtl/taper_slope_ctrl.sv`, `flow/` | SystemVerilog, and the stock OpenROAD flow's netlist, database and GDS on sky130hd, written in the sign-off run's folder | |
| behavioural model | `model/` | Python, with parameters from block runs at each corner | |

No macro yet places the analog blocks and the controller together, so the SoC has neither a LEF abstract nor a Liberty view of the analog part, and the GDS files are built, never committed.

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

The layout of the integrator core below is drawn by `doc/plot_layout.py` from the GDS that `make gds` built from commit 71f3f7a on 2026-12-25.

![integrator core layout](integrator_layout.png)

## Plots

The plots are generated files, drawn by `doc/plot_datasheet.py` from the run folder of the converter's sign-off (`build/signoff/taper_slope`), which also holds the model's block results. The script takes the run's commit and date, which every title names with its source, and fails without them. With `--table` it writes the electrical characteristics and the table of time constants and swings from the same folder, between the marks in the datasheet's source, and it fails when a row of the configuration has no line in the table or no value in the run.

The plots below are drawn from 855c515. Each measured input is a point, the limits of the rows that judge a plot are dashed or dotted lines, and every title names the run. Each model plot shows the corner with the largest INL or the lowest NMRR of the three.

The error plot shows the three inputs of the conversion benches at each corner, offset a little sideways so that equal errors stay apart, with the mismatch samples beside them.

![fast-range error against input](transfer_error.png)

The loop-gain plot shows the return ratio at the op-amp's non-inverting input with the integrator closed around it, which is the op-amp's gain times the feedback factor of C_INT against R_FAST. Below 1/(2π·R_FAST·C_INT), about 1.5 kHz at tt, that factor falls by 20 dB a decade, so the curve peaks at 64 to 68 dB and never shows the 77 to 78 dB of the gain row. The gain row is the op-amp's own differential gain, V(INT) over the voltage between its inputs at 1 Hz, from the same AC run. Above the corner the feedback is whole and the curve follows the op-amp's gain down to its unity-gain frequency, 2.6 to 2.8 MHz, where the phase margin row reads 180 degrees plus the loop phase. These figures are from opamp_ac at the three corners in 855c515, a gain of 77.38 to 78.05 dB, a phase margin of 77.48 to 88.60 degrees and a unity-gain frequency of 2.60 to 2.81 MHz.

![op-amp loop gain and phase](opamp_loop.png)

The noise plot shows the density referred to VIN, and the weight |H(f)|² = sinc²(f·T1)·4·sin²(π·f·Tc) that the estimate applies to it. T1 is 20 ms, and Tc is the spacing of the zero and signal conversions' T1 that the estimate assumes, one reset, T1, the polarity sample and the slow T2 limit (21.5 ms). The input noise row is the square root of the integral of the density squared times that weight, with the preamp's noise added once for each conversion.

![slow-range input noise density](noise_density.png)

The INL plots show the model's deviation from the end-point line at each of its inputs, 33 in the fast range and 41 in the slow range, for the calibration that gives the largest INL. The NMRR plot sweeps the interferer from 45 to 55 Hz in 0.05 Hz steps, with the band of the row shaded.

![fast-range INL from the model](inl_fast.png)

![slow-range INL from the model](inl_slow.png)

![slow-range NMRR from the model](nmrr.png)
