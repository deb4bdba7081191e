.include opamp.spice

.subckt integrator DRIVE VCM SUM INT RESET FAST SLOW NBIAS VDDA VSSA

xamp VCM SUM INT NBIAS VDDA VSSA opamp

* range resistors, every unit 1.0 MOhm at tt with l from the kit's head and body equations
* the kit's body resistance moves with the voltage on the second terminal (r1), about -540 ppm/V at tt,
* and not with that on r0, so r1 is the inner end here and R_FAST's body sees only SUM.
* layout/integrator.tcl draws every unit with r0 at the top, which puts the extracted R_FAST's r1 on
* fast_end and alternates R_SLOW's. LVS does not compare the ends.
xr_fast fast_end SUM VSSA sky130_fd_pr__res_xhigh_po_0p35 l=135.67

* R_SLOW, sixteen matched units in series for the one-sixteenth residue slope
xr_slow1 slow_end slow_1 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=135.67
xr_slow2 slow_1 slow_2 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=135.67
xr_slow3 slow_2 slow_3 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=135.67
xr_slow4 slow_3 slow_4 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=135.67
xr_slow5 slow_4 slow_5 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=135.67
xr_slow6 slow_5 slow_6 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=135.67
xr_slow7 slow_6 slow_7 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=135.67
xr_slow8 slow_7 slow_8 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=135.67
xr_slow9 slow_8 slow_9 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=135.67
xr_slow10 slow_9 slow_10 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=135.67
xr_slow11 slow_10 slow_11 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=135.67
xr_slow12 slow_11 slow_12 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=135.67
xr_slow13 slow_12 slow_13 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=135.67
xr_slow14 slow_13 slow_14 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=135.67
xr_slow15 slow_14 slow_15 VSSA sky130_fd_pr__res_xhigh_po_0p35 l=135.67
xr_slow16 slow_15 SUM VSSA sky130_fd_pr__res_xhigh_po_0p35 l=135.67

* integrating capacitor, 8 x 8 units of 1.56 pF, top plate on SUM
xc_int_11 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_12 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_13 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_14 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_15 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_16 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_17 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_18 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_21 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_22 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_23 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_24 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_25 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_26 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_27 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_28 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_31 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_32 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_33 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_34 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_35 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_36 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_37 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_38 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_41 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_42 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_43 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_44 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_45 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_46 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_47 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_48 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_51 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_52 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_53 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_54 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_55 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_56 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_57 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_58 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_61 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_62 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_63 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_64 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_65 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_66 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_67 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_68 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_71 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_72 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_73 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_74 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_75 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_76 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_77 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_78 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_81 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_82 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_83 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_84 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_85 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_86 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_87 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
xc_int_88 SUM INT sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8

* reset T-switch, SUM to INT
xreset_inner_n SUM reset_on reset_mid VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ with the pfet, 1.07 kOhm end to end at ss_cold
xreset_inner_p SUM reset_off reset_mid VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ carries most of the mid-rail conduction
xreset_outer_n reset_mid reset_on INT VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the inner device
xreset_outer_p reset_mid reset_off INT VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as the inner device
xreset_clamp_n reset_mid reset_off VCM VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds only leakage
xreset_clamp_p reset_mid reset_on VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds only leakage

* fast range T-switch, DRIVE to R_FAST
xfast_outer_n DRIVE fast_on fast_mid VSSA sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ with the pfet, 0.25 to 0.44 kOhm end to end at ss_cold
xfast_outer_p DRIVE fast_off fast_mid VDDA sky130_fd_pr__pfet_01v8_lvt W=64 L=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ balances the nfet at mid-rail for a flat Ron
xfast_inner_n fast_mid fast_on fast_end VSSA sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as the outer device
xfast_inner_p fast_mid fast_off fast_end VDDA sky130_fd_pr__pfet_01v8_lvt W=64 L=0.35 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ as the outer device
xfast_clamp_n fast_mid fast_off VCM VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds only leakage
xfast_clamp_p fast_mid fast_on VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds only leakage

* slow range T-switch, DRIVE to R_SLOW
xslow_outer_n DRIVE slow_on slow_mid VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron under 1e-4 of R_SLOW
xslow_outer_p DRIVE slow_off slow_mid VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as the reset switch
xslow_inner_n slow_mid slow_on slow_end VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the outer device
xslow_inner_p slow_mid slow_off slow_end VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as the outer device
xslow_clamp_n slow_mid slow_off VCM VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds only leakage
xslow_clamp_p slow_mid slow_on VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds only leakage

* gate drivers on VDDA
xreset_inv1_n reset_off RESET VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 pF of pfet gates
xreset_inv1_p reset_off RESET VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice n for pfet mobility
xreset_inv2_n reset_on reset_off VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.1 pF of nfet gates
xreset_inv2_p reset_on reset_off VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice n for pfet mobility
xfast_inv1_n fast_off FAST VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 pF of pfet gates
xfast_inv1_p fast_off FAST VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice n for pfet mobility
xfast_inv2_n fast_on fast_off VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 pF of nfet gates
xfast_inv2_p fast_on fast_off VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice n for pfet mobility
xslow_inv1_n slow_off SLOW VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the reset driver
xslow_inv1_p slow_off SLOW VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice n for pfet mobility
xslow_inv2_n slow_on slow_off VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the reset driver
xslow_inv2_p slow_on slow_off VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice n for pfet mobility

.ends integrator
