.subckt bias IBIAS NB_OPAMP NB_COMP VDDA VSSA

* input diode and its copy into the pfet mirror
* long channels keep the copies within 2 % although this drain sits 0.3 V below the diode
xinput IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA from the pin
xsink mirror IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of the input diode

* pfet mirror
xmirror mirror mirror VDDA VDDA sky130_fd_pr__pfet_01v8 W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so its Vsg nears the replica drain headroom
xsource_opamp NB_OPAMP mirror VDDA VDDA sky130_fd_pr__pfet_01v8 W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1:1, 10 uA
xsource_comp NB_COMP mirror VDDA VDDA sky130_fd_pr__pfet_01v8 W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1:1, 10 uA

* replica diodes, one for each consumer so that the comparator cannot disturb the op-amp bias
xreplica_opamp NB_OPAMP NB_OPAMP VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
xreplica_comp NB_COMP NB_COMP VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit

.ends bias
