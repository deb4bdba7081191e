# Design notes

Each entry is a design failure met while building taper-slope, with its cause and the fix.

## Controller edges one nanosecond late in d_cosim

The switch edges seen by the analog blocks lagged the clock by about 1 ns more than the bridges' own delays. d_cosim has its own output `delay` parameter, which defaults to 1 ns. The conversion benches set `delay=100p` on the d_cosim model line.

## Duplicate op-amp definition in the conversion benches

ngspice warned "redefinition of .subckt opamp, ignored" in every conversion run. The integrator's schematic includes the op-amp, and the testbench deck included the integrator again through the analog top. The warning is harmless because both copies are the same file.
