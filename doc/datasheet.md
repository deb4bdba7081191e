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
| CODE[19:0] | digital out | VDDD | result in sixteenths of a count, two's complement |
| DONE | digital out | VDDD | result valid, held until the next START |
| OVER | digital out | VDDD | a phase reached its limit, CODE saturated |

## Ranges

| Range | T1 | One count | Full scale | T2 limit | Residue phase |
|---|---|---|---|---|---|
| fast (RANGE = 0) | 256 clocks, 78.1 us | 1.5625 mV | ±256 counts | 288 counts | up to 48 clocks through R_SLOW |
| slow (RANGE = 1) | 65536 clocks, 20 ms | 6.1035 uV | ±4096 counts | 4800 counts | not used |

The slow T2 limit sits 704 counts above full scale to leave room for op-amp and comparator offsets before zero subtraction. At the smallest RC (ff, 70 C) it still keeps the integrator inside the op-amp's linear output range, so an input that clips the integrator during T1 reaches the limit and sets OVER.

## Conversion

A result is a zero conversion, with VCM in place of VIN, followed by a signal conversion. Each conversion runs these phases.

| Phase | Drive | Length |
|---|---|---|
| reset | VCM, reset switch closed | 16 clocks (held while idle) |
| T1 | VIN, or VCM in the zero conversion, through the range resistor | exactly 256 or 65536 clocks |
| polarity | open | one comparator sample |
| T2 | the reference that returns INT toward VCM | until the comparator changes |
| T3 (fast only) | the other reference through R_SLOW | until the comparator changes back |

The comparator samples on rising edges and the controller registers its output on falling edges. A switch path opens on one clock edge and the next closes on the opposite edge, so no two paths ever conduct together. T1 opens and closes on rising edges, so it lasts an exact number of periods. The range switch moves on the same edges as the drive switch. T2 begins on the falling edge before the first comparator sample, so its overshoot is between a half and one and a half counts. T3 reads that overshoot back at one sixteenth of the slope, because R_SLOW is 16 units against R_FAST's one.

The magnitude of a conversion, in sixteenths of a count, is 16·k − n3 + 1 in the fast range and 16·(k − 1) in the slow range, where k is the number of T2 periods and n3 the number of T3 clocks. The sign follows the polarity sample. CODE is the signal conversion less the zero conversion. When a phase reaches its limit, OVER is set and CODE saturates to 7FFFF or 80000 by the polarity of the signal.

A full-scale fast result takes about 860 clocks (262 us) and a slow one about 135,300 clocks (41.3 ms).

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
