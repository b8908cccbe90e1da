firmchop output stage cell: output swing into 10 kOhm with one device fully on each way, full-gate currents, and the Miller capacitance at 1 MHz
.include ../cells/output_stage.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}

* high: gp and gn at vss, the PMOS fully on and the NMOS off
xhigh 0 0 high vdd 0 output_stage
rhigh high ref 10k

* low: gp and gn at vdd, the PMOS off and the NMOS fully on
xlow vdd vdd low vdd 0 output_stage
rlow low ref 10k

* full-gate currents into mid-supply, which size the out, vdd and vss wiring
xsource 0 0 outsource vdd 0 output_stage
vsource outsource ref 0
xsink vdd vdd outsink vdd 0 output_stage
vsink outsink ref 0

* miller capacitance: out held at mid-supply, both devices on, one gate driven in each copy
vgpa gpa 0 dc {vdd-1} ac 1
vgnq gnq 0 1
xcapp gpa gnq outp vdd 0 output_stage
voutp outp ref 0
vgpq gpq 0 {vdd-1}
vgna gna 0 dc 1 ac 1
xcapn gpq gna outn vdd 0 output_stage
voutn outn ref 0

.control
set num_threads=1
op
let high_mv = 1000 * (v(vdd) - v(high))
let low_mv = 1000 * v(low)
let swing_mv = high_mv * (high_mv ge low_mv) + low_mv * (high_mv lt low_mv)
echo "swing_mv = $&swing_mv"
echo "high_mv = $&high_mv"
echo "low_mv = $&low_mv"
let source_ma = 1000 * i(vsource)
let sink_ma = -1000 * i(vsink)
echo "source_ma = $&source_ma"
echo "sink_ma = $&sink_ma"
ac lin 1 1meg 1meg
let miller_gp_pf = imag(i(voutp)) / (2 * pi * 1e6) * 1e12
let miller_gn_pf = imag(i(voutn)) / (2 * pi * 1e6) * 1e12
echo "miller_gp_pf = $&miller_gp_pf"
echo "miller_gn_pf = $&miller_gn_pf"
.endc
.end
