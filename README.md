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

## Results

Every figure below is from the schematic with the kit's devices, estimated wire loads and junction areas. The core is not drawn yet, so no figure is from an extracted layout. The results come from the `make check` run recorded in the last section.

RESULTS_TABLE

## Use

```
make typ      # one fast-range conversion of +0.35 V at typical: code, ideal code and error
make check    # build from source, pytest, then signoff run on signoff/taper_slope.toml
make corners  # -0.3, +0.02 and +0.35 V at every corner, then five mismatch samples
```

Tools needed: ngspice 45 with d_cosim and its Icarus Verilog interface (ivlng), Icarus Verilog 13, the SKY130 PDK under `$PDK_ROOT/sky130A`, Python 3.11 with the packages pinned in `requirements.txt` (`.ci/run` installs them in `build/venv`), and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. While any row or part stands in `signoff/pending`, `make check` ends SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit a block: `opamp`, `integrator`, `comparator`, `switch_matrix`, `bias`, and the analog top `taper_slope` |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice testbenches, named as the rows they feed |
| `model/` | the noise estimate that follows the noise bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |
| `tests/` | pytest tests and the planted faults |

## Run times

RUN_TIMES
