* a flat core netlist cut down to the nets that measure.coupling reads, with made-up values
.subckt core f1 f2 ga gb s1 s2 m1 m2 t1 t2 clk rrl vdd vss
Cw0 clk f1 0.30f
Cw1 clk f2 0.10f
Cw2 f1 xchfold_phase1 1.0e-15
Cw3 f2 xchfold_phase1 0.8e-15
Cw4 xchfold_phase2 f2 0.5f
Cw5 ga xchin_phase1 0.2f
Cw6 gb xchin_phase1 0.2f
Cw7 m1 vdd 5f
Cw8 s1 xchfold_drive1 0.01f
Cw9 t2 rrl 0.02f
Cw10 f1 f2 12f
.ends core
