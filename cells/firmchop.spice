.include opamp.spice
.include divider.spice

.subckt firmchop inp ref out clk rrl vdd vss
xamp inp fb out ref clk rrl vdd vss opamp
xdivider out fb ref vss divider
.ends firmchop
