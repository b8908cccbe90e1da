.include bias.spice
.include chopper.spice
.include input_stage.spice
.include class_ab_control.spice
.include output_stage.spice
.include ripple_loop.spice

.subckt opamp inp inn out ref clk rrl vdd vss
xbias vbp vbn vcp vcn vdd vss bias

* ck high: inp to gb, fold and load straight
xchin inp inn gb ga clk vdd vss chopper
xchfold f1 f2 s1 s2 clk vdd vss chopper
xchload m1 m2 t1 t2 clk vdd vss chopper

xstage ga gb f1 f2 s1 s2 m1 m2 t1 t2 c1 c1n gp gn vbp vbn vcp vcn vdd vss input_stage
xcontrol gp gn c1 c1n vbp vbn vdd vss class_ab_control
xoutput gp gn out vdd vss output_stage
xripple out ref f1 f2 gp gn clk rrl vbp vbn vcn vdd vss ripple_loop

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
