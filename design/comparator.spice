.subckt comparator INP INN CLK OUT NBIAS VDDA VSSA

* clock buffer
xclk_n1 clk_n CLK VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the clock pin
xclk_p1 clk_n CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice n for pfet mobility
xclk_n2 clk_buf clk_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of two
xclk_p2 clk_buf clk_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of two
xclk_n3 eval_n clk_buf VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the latch tail and resets, 15 fF
xclk_p3 eval_n clk_buf VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the latch tail and resets, 15 fF

* preamp tail, three bias units for 30 uA
xpre_tail1 pre_tail NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 uA
xpre_tail2 pre_tail NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 uA
xpre_tail3 pre_tail NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 uA

* preamp input pair, large for gm, flicker noise and matching
xpre_in_p pre_n INP pre_tail VSSA sky130_fd_pr__nfet_01v8_lvt W=80 L=1.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion, 0.8 mV offset sigma
xpre_in_n pre_p INN pre_tail VSSA sky130_fd_pr__nfet_01v8_lvt W=80 L=1.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matched to xpre_in_p

* preamp load, diodes with a cross-coupled pair at two thirds of their width for a gain near 17
* lvt loads keep the output at 0.7 V or more at ss and 0 C, inside the latch input range
xpre_load_p pre_p pre_p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=12 L=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ long, for low gm and matching
xpre_load_n pre_n pre_n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=12 L=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ long, for low gm and matching
xpre_cross_p pre_p pre_n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ratio 0.67, far from latching under mismatch
xpre_cross_n pre_n pre_p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ratio 0.67

* band limit of the preamp, 1.65 MHz, sets its noise at 20 to 24 uV rms
xpre_cap pre_p pre_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF across the outputs

* The preamp outputs are shorted from the latch decision until the falling clock edge.
* This erases the previous input and the latch kickback, so the 1.65 MHz preamp never needs
* more than the low half-period to settle.
xeq_n pre_p eq pre_n VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equalizer, with the pfet a few hundred ohms
xeq_p pre_p eq_n pre_n VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equalizer, outputs sit at 0.7 to 1.2 V

* strongarm latch, pfet input to suit the preamp output level
xlatch_tail latch_tail eval_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast evaluation
xlatch_in_p side_p pre_p latch_tail VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same type as the preamp load, so its Vsg tracks
xlatch_in_n side_n pre_n latch_tail VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xlatch_in_p
xlatch_up_n lat_n lat_p side_p VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xlatch_up_p lat_p lat_n side_n VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xlatch_down_n lat_n lat_p VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, so regeneration starts below 0.6 V
xlatch_down_p lat_p lat_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, so regeneration starts below 0.6 V
xreset_side_p side_p eval_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset, 150 ns available
xreset_side_n side_n eval_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset
xreset_lat_p lat_p eval_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset
xreset_lat_n lat_n eval_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset

* latch output buffers
* Equal inverters isolate the strongarm outputs from the sr latch and the equalizer control, whose
* loading depends on the stored decision. Their threshold sits above the latch common mode during
* evaluation, so neither buffer switches before the latch has regenerated.
xbuf_set_n set_n lat_p VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, threshold 0.85 to 1.15 V
xbuf_set_p set_n lat_p VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, threshold above the latch common mode
xbuf_clear_n clear_n lat_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xbuf_set_n
xbuf_clear_p clear_n lat_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xbuf_set_p

* equalizer control, asserted once either latch output rises
* two series stacks in opposite order keep the nand inputs alike
xeq_nand_n1 eq_nand_mid1 set_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack one
xeq_nand_n2 eq clear_n eq_nand_mid1 VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack one
xeq_nand_n3 eq_nand_mid2 clear_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack two
xeq_nand_n4 eq set_n eq_nand_mid2 VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack two
xeq_nand_p1 eq set_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xeq_nand_p2 eq clear_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xeq_inv_n eq_n eq VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xeq_inv_p eq_n eq VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* sr latch of nand gates, holds the decision while the strongarm resets
xsr_q_n1 sr_q_mid set_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xsr_q_n2 q q_n sr_q_mid VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xsr_q_p1 q set_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsr_q_p2 q q_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsr_qn_n1 sr_qn_mid clear_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xsr_qn_n2 q_n q sr_qn_mid VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xsr_qn_p1 q_n clear_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsr_qn_p2 q_n q VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* output driver
xout_n OUT q_n VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of pin and bridge load
xout_p OUT q_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF of pin and bridge load

* wire loads
* buffered clock across the latch, about 30 um
cwire_eval_n eval_n VSSA 3f
* preamp outputs to the latch inputs, about 20 um each
cwire_pre_p pre_p VSSA 2f
cwire_pre_n pre_n VSSA 2f

.ends comparator
