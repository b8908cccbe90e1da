.include bias.spice
.include core.spice
.include class_ab_control.spice
.include output_stage.spice

.subckt opamp inp inn out ref clk rrl vdd vss
xbias vbp vbn vcp vcn vdd vss bias
xcore inp inn out ref gp gn c1 c1n clk rrl vbp vbn vcp vcn vdd vss core
xcontrol gp gn c1 c1n vbp vbn vdd vss class_ab_control
xoutput gp gn out vdd vss output_stage
.ends opamp
