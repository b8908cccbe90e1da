.include bias.spice
.include core.spice
.include class_ab_control.spice
.include output_stage.spice

.subckt opamp inp inn out ref clk rrl vdd vss
xbias vbp vbn vcp vcn vdd vss bias
xcore inp inn out ref gp gn c1 c1n clk rrl vbp vbn vcp vcn vdd vss core
xcontrol gp gn c1 c1n vbp vbn vdd vss class_ab_control
xoutput gp gn out vdd vss output_stage

* estimated wire loads
* Junction areas in every cell come from the kit model, since as and ad are left at 0.
cw_clk clk vss 60f
cw_inp inp vss 100f
cw_inn inn vss 100f
cw_gp gp vss 30f
cw_gn gn vss 30f
cw_c1 c1 vss 30f
cw_c1n c1n vss 30f
cw_ref ref vss 50f
cw_rrl rrl vss 20f
.ends opamp
