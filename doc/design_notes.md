# Design notes

Each entry is a design failure met while building taper-slope, with its cause and the fix.

## Op-amp gain with the integrator load

A follower test of the first op-amp showed 84 to 87 dB, but the gain with the integrator load was only 72.6 dB. The follower result was inflated by common-mode gain. The real limits were the lvt input pair, whose gm/gds is only about 100 at L = 2 um, and a second stage with a gain of 45. The driver became four 40/2 lvt pfets at about 60 uA, with 8/4 mirror loads that bring the driver's Vsg near the mirror's. At tt on the schematic the driver's Vsg is 0.64 V against the mirror's 0.69 V, and it runs in moderate inversion, at a gm/Id of 9.8 with vsg − vth of 0.17 V and 16.4 uA a device (an operating point of opamp_ac's netlist at tt on the schematic, commit 71f3f7a, outside CI). opamp_ac then read 78.05 dB at tt and at least 77.38 dB at the locked corners on the extracted core, in the fresh-clone CI run of bda1986.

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

The first noise run read 37.6 uV rms at tt, against a budget of 11.7. It referred the core's noise to DRIVE through the simulated signal gain, which collapses above the op-amp's bandwidth, so the wideband op-amp noise at INT was counted as an input density rising with f squared. The core is now observed at the preamp output that INT drives, which band-limits it as a decision does, and referred through the preamp gain and the ideal integrator 1/(2 pi f RC). The noise bench now reads 9.83 uV at tt, 11.11 uV at ss_cold and 8.78 uV at ff_hot on the schematic (`signoff sim signoff/taper_slope.toml noise --schematic` at each corner, outside CI, on commit 9f2cd81 and again on 7a0f2dd with the same figures), and 10.26, 11.55 and 9.20 uV on the extracted core in the CI run of bda1986.

## R_SLOW read high by the op-amp offset

The noise bench first read R_SLOW as 16.87 MOhm from a 10 mV step at DRIVE, while RC gave 16.0 MOhm. The step was taken against VCM, but SUM sits at VCM plus the op-amp offset (0.52 mV at tt). The resistance is now taken from the voltage across it, V(DRIVE) - V(SUM).

## Controller edges one nanosecond late in d_cosim

The switch edges seen by the analog blocks lagged the clock by about 1 ns more than the bridges' own delays. d_cosim has its own output `delay` parameter, which defaults to 1 ns. The conversion benches set `delay=100p` on the d_cosim model line.

## Comparison signs in ngspice control scripts

Inside a `let`, ngspice reads `>` as output redirection, so the first conversion runs failed to parse their result word. The scripts use `gt` and `lt`.

## A constant half count in every fast conversion

T3 read 25 to 38 clocks in the first conversion benches, against at most about 26 expected from an overshoot of up to one and a half counts, so each magnitude was about half a count too large. The constant cancelled when the zero and signal conversions shared a polarity (-0.3 V read -0.5 count at tt) and doubled when they did not (+0.02 V read -0.99 and +0.35 V read -0.875 at tt). The waveform of a +0.02 V conversion at tt showed two causes. When the REFP path opened at the end of the zero conversion's T2, nothing held DRIVE, which was kicked to 1.77 V; the floating outer end of R_FAST (about 50 fF) followed, and its charge moved INT 0.55 mV beyond its ramp after the count had stopped. After REFN opened at the end of the signal's T2, DRIVE went to 0.08 V and INT moved about 0.85 mV. That charge always continues the deintegration. The second cause was taken to be R_SLOW's own lag. A ladder of 0.4 pF would have given 3.5 clocks, but the kit's model carries only the body's area capacitance, about 5 fF a unit with half at each end, which predicts R·C/6 of about 0.7 clock. The drive_step block runs of the model bench read R_SLOW's lag as +0.60 clock on the schematic at tt and −0.32 to −0.17 clocks on the extracted core over the three corners (commit 9f2cd81, outside CI). Whatever its size, a lag makes every T3 long by a fixed amount k.

The controller now returns DRIVE to VCM through the matrix whenever no drive phase runs, keeps the selected range resistor connected to SUM from the end of reset to the end of the conversion, and moves the fast range from R_FAST to R_SLOW only in a two-clock settle phase with DRIVE at VCM. The drive_release bench measures the charge that still reaches C_INT after a drive phase ends. The lag is measured by the calibration's two forced zero conversions and subtracted by the controller. After RST_N the controller holds the calibration bench's typical values at tt, SLOPE_ERROR_DEFAULT of 4 sixteenths and LAG_DEFAULT of −1 (`rtl/taper_slope_ctrl.sv`). The stored lag is 2k in sixteenths. The calibration bench prints it as lag_twice, formed from magnitudes in sixteenths, and read −2 at tt in its runs outside CI (Calibration bench length). The controller's arithmetic in 32nds adds half a sixteenth to each of the two magnitudes, which makes −1 (Fast magnitude half a sixteenth low). In the fresh-clone CI run of bda1986, on the extracted core and without a calibration run, -0.3, +0.02 and +0.35 V read +0.06, +0.01 and -0.06 counts at tt and at most 0.13 counts at any corner, and drive_release read -0.016 counts for each polarity.

## Integrator read at the end of T1

The conversion benches read INT at the falling edge of the input select, which is also when the VCM path closes. The VCM pin moves by the closing path's charge through its 50 Ohm source for a few nanoseconds, so the integrator swing printed as vint_t1_mv depended on where the step fell. The benches now read INT and VCM 2 ns before the edge.

## Metal 1 minimum area on the gate pads

The first drawn core had 21 KLayout DRC errors and 63 Magic markers, all of metal 1 minimum area (0.083 um2) on the contact pads of the short-channel gates, L below 0.5 um, where the kit's generator leaves a pad of one contact. The layout script widens those pads to 0.40 um, and `signoff run signoff/integrator.toml` then read zero DRC errors and an LVS match of 134 devices and 10 ports.

## Extraction of the wiring under the MIM plates

Magic's extraction of the drawn core gives 6936 fF of wiring capacitance, 4.45 pF of it from SUM to INT and 0.26 pF from INT to the compensation node. That is the metal 4 top-plate straps over metal 3 under the MIM top plates, about 48,100 um2 at 84 aF/um2. The kit's extraction rules place the MIM plane outside the metal stack, so metal 4 over a capacitor's bottom plate counts as wire capacitance even though the plate between them screens it. C_INT and the compensation capacitor therefore read about 4.5 % high in every extracted run: at tt opamp_ac reads a fast RC of 104.55 us extracted against 100.09 us on the schematic and a phase margin of 83.28 against 85.80 degrees, core_ac a phase margin of 83.34 against 85.86 degrees, and the noise bench 10.26 against 9.83 uV (`signoff sim` at tt with and without --schematic, commit 9f2cd81, outside CI). On the schematic, opamp_ac at tt read the same on commit 71f3f7a and the noise bench the same at each corner on 7a0f2dd, both outside CI. The circuit is unchanged. The extracted figures are the ones held by the rows. They err on the cautious side for the phase margin and the noise, and on the optimistic side for the integrator swing, whose RC may be up to 4.5 % smaller than read.

## Voltage term of the range resistors

The kit's res_xhigh_po moves its body resistance with the voltage on its second terminal, r1, and not with that on its first, r0. A lone unit at tt with one end held at 0.9 V and the substrate at 0 V read 1.00022 MΩ with r1 driven to 0.5 V and 0.99979 MΩ at 1.3 V, about −540 ppm/V, and 1.00000 MΩ at 0.5, 0.7, 1.1 and 1.3 V with r0 driven (an ngspice DC run of the kit's models with the benches' includes, outside CI). The schematic places r1 of every unit on its inner end, so R_FAST's body sees only SUM. `layout/integrator.tcl` draws every unit with r0 at its top end, so the extracted netlist has R_FAST as SUM on r0 and fast_end on r1, and R_SLOW's units alternate (the extracted integrator of a reset_settling run at tt, commit 7a0f2dd, outside CI). LVS does not compare the ends.

The calibration measures the REFP and REFN currents through R_FAST and corrects the slow range by the same ratio, so a difference between the two resistors' asymmetries reaches the slow range. The model bench at tt on commit 9f2cd81 (`signoff sim`, outside CI) read these figures.

| Core | REFP over REFN current, R_FAST (ppm) | the same, R_SLOW (ppm) | slope error | slow-range INL (uV) |
|---|---|---|---|---|
| schematic | 83 | 224 | 5 | 1.5 |
| schematic with every unit turned as drawn | 505 | 236 | 4 | 5.3 |
| extracted | 505 | 236 | 3 | 13.4 |

The turned schematic reproduces the extracted core's currents exactly, so the orientation alone makes the calibration correct the slow range by about 270 ppm (1.1 units of the slope error) more than R_SLOW needs. The rest of the extracted core's INL comes from differences not yet separated, among them R_SLOW's lag, which the same runs read as −0.26 clock on the extracted core against +0.60 on both schematics. The layout and the schematic are unchanged so far, and the slow-range INL's stretch row stays missed.

## Simulator tolerance of the conversion benches

The comparator alone decides on integration error within about ±100 uV of its threshold at ngspice's default tolerances, which is at most 1.3 T3 clocks at tt. A conversion of +0.35 V at tt gave the same code at reltol = 1e-3 and 1e-4 (error -0.875 count, T3 of 35 clocks), in 6.3 and 12.5 minutes, so the conversion benches keep the default. The whole conv_p350 at tt gave 223.9375 counts at both tolerances in the second phase too, in 319 s at 1e-3 and 589 s at 1e-4 (Conversion bench CPU time).

## Conversion bench CPU time

The plan allows 5 minutes of one core for a fast result at ss_cold. With a 10 ns step limit the conversion benches took 343 to 368 s each in the first `make check` run (8 benches at a time on 8 cores). Three variants of conv_p350 at ss_cold were run outside CI, three at a time: a 20 ns step limit (297 s, the same code), XSPICE's trtol raised from 1 to 2 (271 s, the same code), and both (258 s, one T3 clock more). The benches now use the 20 ns step limit, and the next `make check` run gave the same codes with conv_p350 at 307 s at ss_cold (324 s at tt), still 7 s over the budget with eight benches sharing the machine. Raising trtol was not taken, because at 7 it made Icarus report time reversals, which void a run.

With the drawn core extracted, the fresh-clone CI run of commit f9feaff on 2026-12-25 measured conv_p350 at 357 s at ss_cold and 380 s at tt, 50 to 60 s more than on the schematic, because the extracted integrator adds 271 wiring capacitors and their nodes; the run of commit 753141f the same day measured 383 s and 394 s with the same codes. The runs of commits 4491f74 and bda1986 later that day measured 310 and 326 s at ss_cold with the same codes, on a machine running other benches beside them.

Two more attempts were run on conv_p350 at ss_cold with `signoff sim`, outside CI, three variants at a time on an otherwise idle machine. Attempt 2 raised the step limit: the whole `signoff sim` took 355 s at 20 ns, 356 s at 40 ns with the same code, and 362 s at 80 ns with one T3 clock more, so the limit no longer sets the step count, which the clock edges and the controller's events do. Attempt 3 changed the integration, timed from the deck to the end of its log: the unchanged deck took 424 s in that round, reltol = 2e-3 took 337 s with the same code, and the gear method 490 s with the same code. The unchanged deck's own time thus moved by 20 % between the two rounds, as much as any variant gained. The looser reltol was not taken, because the comparator already decides on the integration error within about ±100 uV of its threshold at the default tolerance, and no bench yet shows its accuracy at 2e-3. The row stays in the pending list.

The plan's second phase replaced the 5-minute budget with 180 minutes of simulation summed over the converter's sign-off and 15 minutes for the longest run (taper-slope architecture, Second phase: Simulation cost). conv_p350 was taken apart on its first 300 clocks at tt. Every run below was made with `signoff sim` or its deck outside CI, on this machine while other runs loaded it, so their times compare only roughly. As built, the 300 clocks took 118 s, with 43,114 accepted and 13,979 rejected time points and 227k Newton iterations. KLU took 114 s over the same points. An itl4 of 20 gave identical steps, so the rejections come from the truncation-error estimate and not from failed Newton solves. XSPICE's xtrtol of 2 took 94 s and of 7 took 52.6 s, clock edges of 0.3 ns in place of 1 ns took 102 s, and a tanh-shaped clock 82 s. With the comparator's clock held low the 300 clocks took 18 s, so the comparator's clocking costs about 85 % of the time. That run is a diagnostic only, because the comparator samples on every clock in the product.

The whole conv_p350 at tt gave these codes.

| Variant | CPU (s) | Code (counts) |
|---|---|---|
| as built | 319 | 223.9375 |
| KLU | 310 | 223.9375 |
| KLU and xtrtol 2 | 246 | 224.0 |
| KLU and xtrtol 3 | 209 | 223.875 |
| KLU and xtrtol 7 | 131 | 224.1875 |
| reltol 1e-4 | 589 | 223.9375 |

Only KLU kept the code. Two more attempts stopped with "time reversal" in the Icarus shim, d_cosim's VPI, which voids a run: xtrtol 3 with KLU at ss_cold for every input, and the tanh clock with KLU at every corner. Clock edges of 0.3 ns with KLU ran without reversals but moved two ff_hot codes, conv_m300 from -192.0 to -192.0625 and conv_p020 from 12.875 to 12.75. KLU was taken (`benches/converter.inc`), together with the shorter calibration of the next section.

## Calibration bench length

The plan counted a calibration bench at about twice a conversion bench. The bench runs the calibration (four conversions, about 1470 clocks at tt) and then two results (about 1700 clocks), with a wait between them, about 3400 clocks in all against about 870 for a conversion bench, so it takes four times as long: 1331 s alone at tt (`signoff sim signoff/taper_slope.toml calibration --corner tt`, outside CI) and 1603 to 1632 s for each of the five mismatch samples in the fresh-clone CI run of commit f9feaff on 2026-12-25, close to signoff's 30-minute time-out for one run. Those five runs also set the end of that CI run, 42.9 minutes against the aim of 30 (then in the pending list as ci_wall_time), because they started about 13 minutes in. One attempt: the calibration bench was listed first among the benches of the sign-off configuration, and a fresh-clone CI run of that commit (79dc398) still started the conversion runs first and the calibration runs only after them; it was stopped after about 5 minutes, and the order was put back. signoff appears to start runs in the order of the rows, and the calibration row is one of the project's, which follow the locked rows of the included limits file.

In the fresh-clone CI run of commit 4491f74, which added the model, agreement, controller and flow benches, the calibration runs took 1163 to 1201 s, started 15.6 to 16.6 minutes in, and the whole run took 42.1 minutes. Attempt 2: the calibration row was moved ahead of every other project row. In the run of commit bda1986 the calibration runs started 9 to 15 minutes in, but the run took 43.1 minutes, because the machine was never idle. Its runs add up to 260 minutes of simulation (each calibration run 21 to 22 minutes, each agreement run 8.5, each conversion run 4 to 5.5), which is 32.5 minutes of all 8 cores before the planted faults (6.1 minutes more) and the layout's sign-off. The aim of 30 minutes therefore needs shorter benches or more cores, not another order, and the row stays in the pending list.

The second phase shortened the bench in two steps. The controller's forced zero conversions now run a T1 of 16 clocks in place of 256, because the offset's ramp over T1 enters the two with opposite signs and cancels in their sum, so the lag they measure does not depend on T1. Their T3 limit is 240 clocks. The bench's host now starts each conversion when the previous DONE arrives, in place of a fixed schedule that had to wait for the longest sample. At tt the bench took about 3370 clocks as it was, 3133 with the host timing and the old controller, and 2655 with the new controller. All three read the same figures: symmetry 0.0625 count, an error of -0.0625 count at +0.35 V and +0.125 at -0.35 V, a slope error of 4 and a lag_twice of -2. The last took 19.2 minutes of CPU on the loaded machine (`signoff sim`, outside CI). The controller's defaults after RST_N, SLOPE_ERROR_DEFAULT = 4 and LAG_DEFAULT = -1, therefore still hold.

The five mismatch samples did not all keep their figures. In the fresh-clone CI runs of commits 9139273 and 0528e75 the calibration read slope errors of -7, 10, 24, -8 and -11, lag_twice of -1, -2, -1, -2 and -1, and a symmetry of 0, +0.125, 0, -0.125 and +0.25 count, where bda1986 read a symmetry of 0 to +0.125. To separate the forced T1 from the other changes, the same tree was run with T1_FORCED_CLOCKS set back to 256 (`signoff sim signoff/taper_slope.toml calibration --corner tt --samples 5` on a copy, outside CI, beside the 2-core CI run). It read the same slope errors, lag_twice of -1, -2, -1, -1 and -2 and a symmetry of 0, +0.125, 0, 0 and +0.0625, in 3122 to 3147 clocks. The forced T1 therefore moves the stored lag by one unit in samples 4 and 5, and nothing else. The likely cause is the rounding of the two forced results, each read to a sixteenth. With a 16-clock T1 both start from almost the same level, so their rounding errors can add, where a 256-clock T1 starts them apart by the offset's ramp. Sample 5 now sits at the symmetry row's limit of 0.25. The shorter T1 was kept, because every row is met with it and it is the plan's lever for the bench's length, and the lost margin stands in the pending list (calibration_lag_rounding).

With KLU and the shorter calibration, the fresh-clone CI run of commit 855c515 on 2 cores (`taskset -c 0,1 .ci/run`) summed 207 minutes of simulation, with calibration runs of 14.8 to 15.5 minutes and 107.0 minutes of wall time, and that of commit 26ca08d on 8 cores summed 199 minutes, with calibration runs of 14.8 to 15.2 minutes and 29.9 minutes of wall time. bda1986 had summed 260 minutes, with calibration runs of up to 22.0 minutes and 43.1 minutes of wall time on 8 cores. Both wall-time aims are met. The summed budget of 180 minutes and the 15 minutes for one run are not, and they stay in the pending list with these figures. The earlier estimate of 247 minutes came from runs on a loaded machine.

## Fast magnitude half a sixteenth low

The controller's own testbench found that the mean lag stored by a calibration was one unit too negative (-3.56 against -2.60 for a comparator lag of 1.3 clocks, averaged over 16 crossing phases). T3 closes on a rising edge and opens on a falling edge, so it runs half a clock short of its count, and the mean overshoot to add back to a fast magnitude is one and a half sixteenths, not one. Every fast magnitude read half a sixteenth low. Fast results did not suffer, because the calibration's forced zero conversions measured the same bias and took it out again, but the slow range, which receives the measured lag times sixteen, lost half a slow count (3 uV) in every magnitude, a step of 6.1 uV at zero when the zero and signal conversions differ in polarity. The controller now forms magnitudes in 32nds of a count, with 3 added to the fast one, and halves the two calibration sums. The default lag after RST_N became -1, the calibration bench's typical value under the new arithmetic, so every fast result keeps the code it had (the fast magnitude and the lag both moved by one unit in 32nds).

## Reset T-switch middle node

The plan's model fault was a reset T-switch whose middle node is left unclamped, so that its leakage into SUM follows INT and bends the slow-range INL. A DC run of the core with SUM and INT held by sources (`benches/model/core_dc.sp` at ff_hot, schematic core) read -1.9695 pA into SUM at every INT from 0.35 to 1.45 V, and -1.9695 pA again, within 0.4 fA, with the clamp's gates swapped so that the middle node floats. At 70 C the leakage is the junctions' at SUM, and the off switches, whose gates sit 0.9 V beyond their sources, pass femtoamps whatever their middle node does. The fault therefore cannot move a figure of the model, and the design was not weakened to make it. The planted model fault is instead the input transmission gate's pfet with its gate on VDDA, which leaves the input path to its nfet alone at the top of the fast range.

## Clipped integrator in the model

The model integrates each phase in two vectorised passes, finite gain and leakage evaluated on the first pass's trajectory. Once the op-amp clips, SUM follows C_INT and the input current falls with it, a feedback that two passes over a 20 ms T1 cannot follow, and a slow -45 mV input at a 1.1 ms RC read -818 counts without OVER. A phase whose INT reaches the op-amp's swing is now stepped one point at a time, and the model's test of clipped inputs from -60 to +45 mV reads OVER for every one.

## String tests in ngspice control blocks

The first core_dc block run read the same path currents for both ranges (25.0 nA from REFP, which is R_SLOW's), because `if $range eq fast` inside a `foreach` is not a string comparison in ngspice's control language, so both passes took the slow branch. The deck now sets the range switches in two written-out sections.

## An error pattern that matched a figure

The agreement bench first failed its own transistor conversion, because the pattern that looks for ngspice errors in the log matched the printed figure `error_counts`. The pattern now matches the word error alone, and the block runs and the transistor conversion use one runner with one pattern.

## Swing ramp too short at ss_cold

The first CI run of the 20 dB swing (commit 9139273, fresh clone) stopped the model and agreement benches at ss_cold with "the low ramp never saw the gain fall 20 dB". The core_swing deck drove INT down from VCM for 320 clocks, and at ss_cold the fall is slowest, with 0.8 V across the largest RC, so INT stopped at 0.31 V, above the swing edge. The ramps now last 448 clocks, and the model bench at all three corners (commit 9139273 with that change, outside CI) read a low swing of 0.205, 0.227 and 0.256 V at ss_cold, tt and ff_hot, with INT carried down to 0.08 V or lower at each.

## Swing ramp through the input path

The fresh-clone CI run of commit 0528e75 ended SIGNOFF FAIL on one planted fault. vin_pfet_gate_on_supply leaves the input path to its nfet alone, which could no longer carry VIN at the upper rail, so the core_swing ramp stopped short of the swing edge and the model bench stopped with an error in place of a fast-range INL that fails. The swing ramps now come through R_FAST from REFP at the upper rail and REFN at the lower, with VIN at VCM, because the op-amp's swing does not depend on which path drives it. The model bench at ss_cold, tt and ff_hot (outside CI) read the same swing within 0.1 mV as the ramps through VIN, and with the fault applied to a copy it read a fast-range INL of 38.1 LSB at tt, against 0.107 without it.
