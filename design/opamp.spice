.subckt opamp INP INN OUT NBIAS VDDA VSSA

* input pair, two units a side for a common-centroid quad
* 80 um2 of gate a side keeps flicker noise inside the slow-range budget
xin_n1 mirror INN tail VSSA sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 2.4 uA
xin_n2 mirror INN tail VSSA sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 2.4 uA
xin_p1 stage1 INP tail VSSA sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 2.4 uA
xin_p2 stage1 INP tail VSSA sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 2.4 uA

* mirror load, long so its gm and flicker noise stay small against the pair
* lvt, because a standard pfet would need 1.2 V of Vsg and push the pair into triode
xload_d1 mirror mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Vsg 0.7 V at tt
xload_d2 mirror mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Vsg 0.7 V at tt
xload_o1 stage1 mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to the diode side
xload_o2 stage1 mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to the diode side

* tail
xtail tail NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit, 10 uA

* second stage, 66 uA at tt
* the driver runs in moderate inversion at tt (gm/Id 9.8, vsg - vth 0.17 V) with its Vsg 50 mV below the mirror's,
* from an operating point of opamp_ac's netlist at tt on the schematic
xdrive1 OUT stage1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 16 uA at tt
xdrive2 OUT stage1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 16 uA at tt
xdrive3 OUT stage1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 16 uA at tt
xdrive4 OUT stage1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 16 uA at tt
xsink OUT NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=24 L=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ six bias units

* miller compensation, 5.7 pF for a 2.9 MHz crossover, bottom plate on OUT
xnull stage1 comp VSSA sky130_fd_pr__res_high_po_0p35 l=2 $ 2.9 kOhm, zero in the left half plane
xcomp1 comp OUT sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7 $ 0.71 pF unit
xcomp2 comp OUT sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7 $ 0.71 pF unit
xcomp3 comp OUT sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7 $ 0.71 pF unit
xcomp4 comp OUT sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7 $ 0.71 pF unit
xcomp5 comp OUT sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7 $ 0.71 pF unit
xcomp6 comp OUT sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7 $ 0.71 pF unit
xcomp7 comp OUT sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7 $ 0.71 pF unit
xcomp8 comp OUT sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7 $ 0.71 pF unit

.ends opamp
