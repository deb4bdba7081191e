# Design notes

Each entry is a design failure met while building taper-slope, with its cause and the fix.

## Op-amp gain with the integrator load

A follower test of the first op-amp showed 84 to 87 dB, but the gain with the integrator load was only 72.6 dB. The follower result was inflated by common-mode gain. The real limits were the lvt input pair, whose gm/gds is only about 100 at L = 2 um, and a second stage with a gain of 45. The driver became four 40/2 lvt pfets at 60 uA, with 8/4 mirror loads so that the driver's Vsg matches the mirror's. opamp_ac then read 78.1 dB at tt and at least 77.4 dB at the locked corners (opamp_ac, `signoff sim` at each corner).

## First-stage headroom

A standard pfet_01v8 mirror load needs about 1.2 V of Vsg at 5 uA. The first-stage output then sat near 0.6 V and pushed the input pair into triode at 1.7 V. The mirror and the driver now use pfet_01v8_lvt.

## Switch on-resistance at mid-rail

Transmission gates of standard-threshold devices measured 6.2 kOhm (integrator switches, W = 10/20) and 30 kOhm (matrix, W = 4) at 0.9 V at ss_cold, because both thresholds with body effect nearly add up to the 1.7 V supply. Every switch now uses nfet_01v8_lvt (L = 0.5 um) and pfet_01v8_lvt (L = 0.35 um). The matrix paths read at most 684 Ohm at ss_cold with a 348 Ohm spread, and the FAST switch 0.25 to 0.44 kOhm (switch_ron and a DC sweep of the integrator's switches, ngspice outside CI).

## Bias replica error at ss_cold

The replicas carried 2.7 % less current at ss_cold because the copy's drain sat 0.3 V below the input diode's. The input diode and its copy were lengthened to W = 4, L = 8, and the pfet mirror widened to W = 32, L = 4, which brought the error to 1.6 %.

## Preamp noise against settling

A first preamp sized for 2.2 MHz gave 32 uV rms of input noise. Narrowing its band for noise then made settling from 10 mV to 50 uV take about 510 ns, more than a clock period, so a decision remembered the previous input. A self-timed equalizer now shorts pre_p and pre_n from the latch decision until the falling clock edge, and the preamp runs at 1.65 MHz with 20 to 23 uV rms (comparator_decision and a scratch .noise run, outside CI).

## Latch systematic offset at ff_hot

At ff_hot a +50 uV input was decided low every time. The latch outputs were loaded unequally, first by the order of a gate's series pfets and then by an SR latch whose input capacitance depends on the stored state. Symmetric dual-stack gates and buffer inverters between the latch and the SR latch fixed it, together with a stronger nfet cross pair.

## Noise estimate referred through the real integrator gain

The first noise run read 37.6 uV rms at tt, against a budget of 11.7. It referred the core's noise to DRIVE through the simulated signal gain, which collapses above the op-amp's bandwidth, so the wideband op-amp noise at INT was counted as an input density rising with f squared. The core is now observed at the preamp output that INT drives, which band-limits it as a decision does, and referred through the preamp gain and the ideal integrator 1/(2 pi f RC). The noise bench then read 8.8 uV at tt, 11.1 uV at ss_cold and 8.8 uV at ff_hot (`signoff sim signoff/taper_slope.toml noise` at each corner).

## R_SLOW read high by the op-amp offset

The noise bench first read R_SLOW as 16.87 MOhm from a 10 mV step at DRIVE, while RC gave 16.0 MOhm. The step was taken against VCM, but SUM sits at VCM plus the op-amp offset (0.52 mV at tt). The resistance is now taken from the voltage across it, V(DRIVE) - V(SUM).

## Controller edges one nanosecond late in d_cosim

The switch edges seen by the analog blocks lagged the clock by about 1 ns more than the bridges' own delays. d_cosim has its own output `delay` parameter, which defaults to 1 ns. The conversion benches set `delay=100p` on the d_cosim model line.

## Comparison signs in ngspice control scripts

Inside a `let`, ngspice reads `>` as output redirection, so the first conversion runs failed to parse their result word. The scripts use `gt` and `lt`.

## Open: a constant half count in every fast conversion

T3 reads 25 to 38 clocks in the conversion benches, against at most about 26 expected from an overshoot of up to one and a half counts. Each conversion's magnitude is therefore short by about half a count. The constant cancels when the zero and signal conversions share a polarity (-0.3 V read -0.5 count at tt) and doubles when they do not (+0.02 V read -0.99 and +0.35 V read -0.875 at tt). The rows hold, but the cause is not yet isolated between R_SLOW's distributed capacitance and the charge that the large range switches inject into the floating outer end of the resistor. The model must carry it.

## Simulator tolerance of the conversion benches

The comparator alone decides on integration error within about ±100 uV of its threshold at ngspice's default tolerances, which is at most 1.3 T3 clocks at tt. A conversion of +0.35 V at tt gave the same code at reltol = 1e-3 and 1e-4 (error -0.875 count, T3 of 35 clocks), in 6.3 and 12.5 minutes, so the conversion benches keep the default.

## Conversion bench CPU time

The plan allows 5 minutes of one core for a fast result at ss_cold. With a 10 ns step limit the conversion benches took 343 to 368 s each in the first `make check` run (8 benches at a time on 8 cores). Three variants of conv_p350 at ss_cold were run outside CI, three at a time: a 20 ns step limit (297 s, the same code), XSPICE's trtol raised from 1 to 2 (271 s, the same code), and both (258 s, one T3 clock more). The benches now use the 20 ns step limit, and the next `make check` run gave the same codes with conv_p350 at 307 s at ss_cold (324 s at tt), still 7 s over the budget with eight benches sharing the machine. Raising trtol was not taken, because at 7 it made Icarus report time reversals, which void a run.
