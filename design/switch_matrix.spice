.subckt switch_matrix VIN VCM REFP REFN DRIVE SEL_VIN SEL_VCM SEL_REFP SEL_REFN VDDA VSSA

* Low-threshold devices hold the mid-rail Ron near 0.7 kOhm with a 1.7 V gate drive at ss and 0 C.
* Standard devices would need ten times the width. Every path is sized alike for equal Ron and injection.

* input path
xvin_drv1 vin_off SEL_VIN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ driver, 60 fF gate load
xvin_drv2 vin_off SEL_VIN VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ driver, twice n for pfet mobility
xvin_drv3 vin_on vin_off VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ driver, 35 fF gate load
xvin_drv4 vin_on vin_off VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ driver, twice n for pfet mobility
xvin_n VIN vin_on DRIVE VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron 385 Ohm at 0.5 V, ss_cold
xvin_p VIN vin_off DRIVE VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ flattens Ron to a 0.7 kOhm peak near 0.9 V

* common-mode path
xvcm_drv1 vcm_off SEL_VCM VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the input path
xvcm_drv2 vcm_off SEL_VCM VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input path
xvcm_drv3 vcm_on vcm_off VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the input path
xvcm_drv4 vcm_on vcm_off VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input path
xvcm_n VCM vcm_on DRIVE VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the input path
xvcm_p VCM vcm_off DRIVE VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the input path

* positive reference path
xrefp_drv1 refp_off SEL_REFP VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the input path
xrefp_drv2 refp_off SEL_REFP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input path
xrefp_drv3 refp_on refp_off VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the input path
xrefp_drv4 refp_on refp_off VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input path
xrefp_n REFP refp_on DRIVE VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the input path
xrefp_p REFP refp_off DRIVE VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the input path

* negative reference path
xrefn_drv1 refn_off SEL_REFN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the input path
xrefn_drv2 refn_off SEL_REFN VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input path
xrefn_drv3 refn_on refn_off VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the input path
xrefn_drv4 refn_on refn_off VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input path
xrefn_n REFN refn_on DRIVE VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the input path
xrefn_p REFN refn_off DRIVE VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the input path

* wire loads
* drive bus joining the four gates, about 40 um of metal 1
cwire_drive_bus DRIVE VSSA 4f

.ends switch_matrix
