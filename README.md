# taper-slope

taper-slope is a dual-slope integrating ADC for a wearable health-patch SoC on SKY130, designed at transistor level. Its slow range integrates for exactly 20 ms (65536 periods of a 3.2768 MHz clock), so 50 Hz and its harmonics fall in the sinc nulls, and reads ±25 mV from a thermistor or strain bridge. Its fast range integrates for 256 clocks and reads ±0.4 V of battery or electrode DC around a 0.9 V common mode. Both ranges deintegrate against a 0.4 V reference. After the fast range's deintegration, a residue phase returns the integrator's overshoot through the slow resistor, which is 16 matched units against the fast resistor's one, and adds four fractional bits to the code. Every result is a signal conversion less a zero conversion taken with the input at common mode. The SystemVerilog controller runs in every transistor testbench through ngspice's d_cosim.

```
 VIN ──┐                                    reset T-switch
 REFP ─┤ switch_matrix   DRIVE  range         ┌──/──┐
 REFN ─┼─ (TG select) ──┬──/── R_FAST ──┐     ├┤C_INT├┐
 VCM ──┘                └──/── R_SLOW ──┴ SUM ┤ -    │ │
                                              │ opamp├─┴─ INT ──> comparator ──> controller
 VCM ─────────────────────────────────────────┤ +    │          preamp, StrongARM,   (SystemVerilog,
                                              └──────┘          SR latch  <── CLK    d_cosim)
 IBIAS ──> bias ──> opamp, comparator                     CODE, DONE, OVER <──┘
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.7 to 1.9 V |
| VDDD, VSSD | supply | controller supply, 1.7 to 1.9 V |
| VIN | analog in | input, VCM ± 0.4 V (fast) or VCM ± 25 mV (slow) |
| VCM | analog in | common mode, 0.9 V |
| REFP, REFN | analog in | VCM + 0.4 V and VCM − 0.4 V |
| IBIAS | analog in | 10 uA bias current into the pin |
| CLK | digital in | 3.2768 MHz conversion clock |
| RST_N | digital in | asynchronous reset, active low; restores the calibration's typical values |
| START | digital in | a rising edge starts a result, or a calibration with CAL at 1 |
| RANGE | digital in | 0 fast, 1 slow, sampled at START |
| CAL | digital in | 1 at START runs a calibration, which raises no DONE |
| CODE[19:0] | digital out | result in sixteenths of a count, two's complement |
| DONE | digital out | result valid, held until the next START |
| OVER | digital out | a phase reached its limit and CODE saturated |

The datasheet (`doc/datasheet.md`) gives the phases of a conversion and of the calibration.

@@RESULTS@@

## Use

```
make typ        # one fast-range conversion of +0.35 V at typical: code, ideal code and error
make gds        # draw the integrator core with Magic into build/gds/integrator.gds
make layout     # draw the core, sign it off (signoff/integrator.toml), then make corners on it
make check      # build, pytest, draw the core, then signoff run on each configuration in signoff/
make corners    # -0.3, +0.02 and +0.35 V at every corner, then five mismatch samples
make crossings  # the block benches at the crossings of supply, temperature and passives, outside CI
```

`.ci/run` installs what it needs, checks that ngspice, Icarus, signoff, Magic, netgen and KLayout are on the path, and runs `make check`. It fails on SIGNOFF FAIL or SIGNOFF ERROR of any configuration.

Tools needed: ngspice 45 with d_cosim and its Icarus Verilog interface (ivlng), Icarus Verilog 13, Magic, netgen and KLayout with its Python module, the SKY130 PDK under `$PDK_ROOT/sky130A`, Python 3.11 with the packages pinned in `requirements.txt` (`.ci/run` installs them in `build/venv`), and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. While any row or part stands in `signoff/pending`, `make check` ends SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit a block: `opamp`, `integrator`, `comparator`, `switch_matrix`, `bias`, and the analog top `taper_slope` |
| `rtl/` | the controller and its d_cosim wrapper |
| `layout/` | the Magic Tcl script that draws the integrator core |
| `benches/` | ngspice testbenches, named as the rows they feed |
| `model/` | the noise estimate that follows the noise bench |
| `signoff/` | the sign-off configurations of the converter and of the drawn core, their locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the design notes, the crossings, and the layout plot with its script |
| `tests/` | pytest tests and the planted faults |

## Run times

Each conversion bench runs one zero and one signal conversion on one core. In the `make check` run of 2026-12-24 in a fresh clone on 8 cores, conv_p350 took 324 s at tt, 307 s at ss_cold and 317 s at ff_hot, and the other conversion benches 212 to 346 s. That misses the plan's budget of 5 minutes at ss_cold by 7 s, with eight benches sharing the machine. The whole `.ci/run`, with 19 conversion runs, the supply run, the block benches and the planted fault, took 14.9 minutes of wall time (93 minutes of CPU time), against an aim of 30 minutes.
