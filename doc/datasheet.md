# taper-slope datasheet

taper-slope converts a voltage about the common mode VCM with a single-ended inverting integrator. One of two range resistors carries the input current into the summing node SUM, and a 100 pF MIM capacitor integrates it. A preamp and StrongARM comparator senses the integrator output INT against VCM on every rising edge of CLK. The controller counts clocks, closes the switches and subtracts a zero conversion from each signal conversion. Measured figures are in the results table of the README.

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
| CODE[19:0] | digital out | VDDD | result in sixteenths of a count, two's complement |
| DONE | digital out | VDDD | result valid, held until the next START; a calibration never raises it |
| OVER | digital out | VDDD | a phase reached its limit, CODE saturated |

## Ranges

| Range | T1 | One count | Full scale | T2 limit | Residue phase |
|---|---|---|---|---|---|
| fast (RANGE = 0) | 256 clocks, 78.1 us | 1.5625 mV | ±256 counts | 288 counts | up to 48 clocks through R_SLOW |
| slow (RANGE = 1) | 65536 clocks, 20 ms | 6.1035 uV | ±4096 counts | 4800 counts | not used |

The slow T2 limit sits 704 counts above full scale to leave room for op-amp and comparator offsets before zero subtraction. At the smallest RC (ff, 70 C) it still keeps the integrator inside the op-amp's linear output range, so an input that clips the integrator during T1 reaches the limit and sets OVER.

## Conversion

A result is a zero conversion, with VCM in place of VIN, followed by a signal conversion. Each conversion runs these phases.

| Phase | Drive | Range resistor | Length |
|---|---|---|---|
| reset | VCM, reset switch closed | the selected one | 16 clocks (held while idle) |
| T1 | VIN, or VCM in the zero conversion | the selected one | exactly 256 or 65536 clocks |
| polarity | VCM | the selected one | one comparator sample |
| T2 | the reference that returns INT toward VCM | the selected one | until the comparator changes |
| settle (fast only) | VCM | R_FAST opens, then R_SLOW closes | 2 clocks |
| T3 (fast only) | the other reference | R_SLOW | until the comparator changes back |

DRIVE returns to VCM through the switch matrix whenever no drive phase runs, and the selected range resistor stays connected to SUM from the end of reset to the end of the conversion. A drive path that opened onto a floating DRIVE kicked it towards a rail, and the charge of the resistor's floating end then reached C_INT after the count had stopped, always in the direction of the deintegration. The fast range changes from R_FAST to R_SLOW only in the settle phase, with DRIVE at VCM, so the range switch's injection is the same for both polarities and cancels in the zero subtraction.

The comparator samples on rising edges and the controller registers its output on falling edges. A switch path opens on one clock edge and the next closes on the opposite edge, so no two paths ever conduct together. T1 opens and closes on rising edges, so it lasts an exact number of periods. T2 begins on the falling edge before the first comparator sample, so its overshoot is between a half and one and a half counts. T3 reads that overshoot back at one sixteenth of the slope, because R_SLOW is 16 units against R_FAST's one.

The raw magnitude of a conversion, in sixteenths of a count, is 16·k − n3 + 1 in the fast range and 16·(k − 1) in the slow range, where k is the number of T2 periods and n3 the number of T3 clocks. The controller then removes two terms that the calibration measures. The lag constant, half of the measured 2k, comes off every fast magnitude, and 16 times it goes onto every slow one, because the R_SLOW delay that lengthens the fast T3 lengthens the slow T2 instead. A magnitude deintegrated through REFP is then scaled by 1 − e/4096 and one through REFN by 1 + e/4096, where e is the measured slope error in sixteenths, so the two slopes agree and the gain stays that of VREF. The sign follows the polarity sample. CODE is the signal conversion less the zero conversion. When a phase reaches its limit, OVER is set and CODE saturates to 7FFFF or 80000 by the polarity of the signal.

A full-scale fast result takes about 865 clocks (264 us) and a slow one about 135,300 clocks (41.3 ms).

## Calibration

A rising edge of START with CAL at 1 runs a calibration of four fast-range conversions, each with its own reset.

| Step | T1 | T2 and T3 | What it gives |
|---|---|---|---|
| full | REFN for 256 clocks | REFP, then REFN | magnitude M256 |
| half | REFN for 128 clocks | REFP, then REFN | magnitude M128 |
| forced REFP | VCM for 256 clocks | REFP, then REFN, whatever the comparator says | magnitude P |
| forced REFN | VCM for 256 clocks | REFN, then REFP | magnitude N |

The slope error is e = M256 − M128 − 2048 sixteenths, in which every fixed term cancels and the op-amp offset and the REFP and REFN path difference remain. Twice the lag constant is P + N, the two zero conversions forced to opposite polarities. One forced zero conversion starts on the wrong side of the comparator threshold, so its T3 may run to 112 clocks. A calibration in which a phase reached its limit, or whose figures fall outside ±2047 (e) or ±511 (2k) sixteenths, keeps the values held before it. RST_N restores the typical defaults, e = 4 and 2k = −2, and never starts a calibration. DONE does not rise for a calibration, and a START that arrives during one is served when it ends, with the RANGE it came with. A calibration takes about 1470 clocks (450 us) at tt.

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

## Temperature coefficient of the resistors

The kit gives res_xhigh_po a coefficient of −1470 − 0.5·rs ppm/K (rs in Ω/sq), and ngspice drops it. The benches therefore show no temperature drift of RC. The conversion itself does not depend on RC, but the integrator swing does, so the swing at 0 and 70 C must come from the model with the coefficient applied by hand. That model is not built yet.
