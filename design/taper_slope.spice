.include bias.spice
.include switch_matrix.spice
.include integrator.spice
.include comparator.spice

.subckt taper_slope VIN VCM REFP REFN IBIAS CLK CMP RESET FAST SLOW SEL_VIN SEL_VCM SEL_REFP SEL_REFN VDDA VSSA

xbias IBIAS nb_opamp nb_comp VDDA VSSA bias
xswitch VIN VCM REFP REFN drive SEL_VIN SEL_VCM SEL_REFP SEL_REFN VDDA VSSA switch_matrix
xcore drive VCM sum int RESET FAST SLOW nb_opamp VDDA VSSA integrator
xcmp int VCM CLK CMP nb_comp VDDA VSSA comparator

* drive: matrix output to the range switches, about 150 um of metal 2
cwire_drive drive VSSA 15f
* bias lines across the macro, about 300 um each
cwire_nb_opamp nb_opamp VSSA 25f
cwire_nb_comp nb_comp VSSA 25f
* vcm fans out to the core, the matrix and the comparator
cwire_vcm VCM VSSA 40f

.ends taper_slope
