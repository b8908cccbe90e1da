.include chopper.spice
.include input_stage.spice
.include ripple_loop.spice

.subckt core inp inn out ref gp gn c1 c1n clk rrl vbp vbn vcp vcn vdd vss

* ck high: inp to gb, fold and load straight
xchin inp inn gb ga clk vdd vss chopper
xchfold f1 f2 s1 s2 clk vdd vss chopper
xchload m1 m2 t1 t2 clk vdd vss chopper

xstage ga gb f1 f2 s1 s2 m1 m2 t1 t2 c1 c1n gp gn vbp vbn vcp vcn vdd vss input_stage
xripple out ref f1 f2 gp gn clk rrl vbp vbn vcn vdd vss ripple_loop
.ends core
