firmchop ripple loop cell: Gm4 correction after twelve periods of the ripple that a held offset of 1 mV gives
.include ../cells/ripple_loop.spice
.include ../cells/chopper.spice

.param period=5u ripple=10m fold=0.41

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}

* ripple of about 1 mV held offset, rising while clk is high
vout out 0 pulse({vdd/2 - ripple/2} {vdd/2 + ripple/2} 0 {period/2} {period/2} 0 {period})
vclk clk 0 pulse(0 {vdd} 0 5n 5n {period/2 - 5n} {period})
vrrl rrl 0 pulse(0 {vdd} {period} 5n 5n 1 2)

* bias: the bias cell's diode devices on ideal currents
xmp3 vbp vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2
ibp vbp 0 6u
xmn2 vbn vbn 0 0 sg13_hv_nmos w=55u l=10u ng=10
ibn vdd vbn 6u
xmn4 vcn vcn vfold 0 sg13_hv_nmos w=50u l=4u ng=10
icn vdd vcn 3u
vfold vfold 0 {fold}

* folding nodes held at their level, output stage gates at mid-supply
vf1 f1 0 {fold}
vf2 f2 0 {fold}
vgp gp 0 {vdd/2}
vgn gn 0 {vdd/2}

xdut out ref f1 f2 gp gn clk rrl vbp vbn vcn vdd 0 ripple_loop

.control
set num_threads=1
tran 10n 65u

* The correction opposes the offset when Gm4 pushes more current into f2 than into f1, because that
* offset drives more into f1. It is averaged over the last period.
let correction = i(vf2) - i(vf1)
meas tran correction_avg avg correction from=60u to=65u
let correction_na = correction_avg * 1e9
echo "correction_na = $&correction_na"
.endc
.end
