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

Every figure below is from the schematic with the kit's devices, estimated wire loads and junction areas. The core is not drawn yet, so no figure is from an extracted layout. The results come from the `make check` run of 2026-12-24 in a fresh clone, which ended SIGNOFF OPEN.

| Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| fast-range error at -0.3 V (counts) | ±2 at tt, ±3 at every corner | -0.50 | -0.44 | -0.56 | met |
| fast-range error at +0.02 V (counts) | ±2 at tt, ±3 at every corner | -0.99 | -1.11 | -0.80 | met |
| fast-range error at +0.35 V (counts) | ±2 at tt, ±3 at every corner | -0.88 | -0.88 | -0.94 | met |
| fast-range error at +0.02 V, five mismatch samples (counts) | ±2 | -0.99 to +0.08 | | | met |
| fast-range error at +0.35 V, five mismatch samples (counts) | ±2 | -1.38 to +0.63 | | | met |
| op-amp gain with its integrator load (dB) | ≥ 70 | 78.0 | 77.8 | 77.4 | met |
| op-amp phase margin with its integrator load (degrees) | ≥ 60 | 84.4 | 89.6 | 78.5 | met |
| slow-range input noise, a .noise estimate (uV rms) | ≤ 20 | 9.8 | 11.1 | 8.8 | met |
| analog supply current while converting (uA) | ≤ 300 | 134.6 | | | met |
| offset before zero subtraction, five mismatch samples (mV) | ±2 (stretch) | -2.05 to -0.10 | | | missed in two samples |
| offset after zero subtraction at +0.02 V (mV) | reported | -1.54 | -1.74 | -1.25 | |
| fast-range INL, slow-range INL, NMRR, model agreement | | | | | not built |
| controller bench, reset test and flow | | | | | not built |

The fast-range errors are the code after zero subtraction less the ideal code, (VIN - VCM)/0.4 V·256. The slow range is not simulated end to end on transistors. Its INL, NMRR and agreement rows belong to the behavioural model, which is not built yet, and stand in `signoff/pending` with every other part that is not built.

The same run also holds the plan's block budgets, each met at all three corners: drive-path Ron at most 684 Ω with a spread of 348 Ω (limits 2 kΩ and 0.9 kΩ), a comparator decision within 3.4 ns for 50 uV (limit 20 ns) with no wrong decision, and 0.095 uV left on C_INT 16 clocks after a reset from an over-range (limit 5 uV).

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

Each conversion bench runs one zero and one signal conversion on one core. In the `make check` run of 2026-12-24 in a fresh clone on 8 cores, conv_p350 took 324 s at tt, 307 s at ss_cold and 317 s at ff_hot, and the other conversion benches 212 to 346 s. That misses the plan's budget of 5 minutes at ss_cold by 7 s, with eight benches sharing the machine. The whole `.ci/run`, with 19 conversion runs, the supply run, the block benches and the planted fault, took 14.9 minutes of wall time (93 minutes of CPU time), against an aim of 30 minutes.
