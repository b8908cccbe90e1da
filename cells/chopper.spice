.subckt chopper a b ya yb ck vdd vss

* clock input
xnin ck_inv ck vss vss sg13_hv_nmos w=1u l=0.6u  $ small load on ck
xpin ck_inv ck vdd vdd sg13_hv_pmos w=3u l=0.5u  $ trip point at mid-supply
xnbuf ck_buf ck_inv vss vss sg13_hv_nmos w=1u l=0.6u  $ parity stage, light load
xpbuf ck_buf ck_inv vdd vdd sg13_hv_pmos w=3u l=0.5u  $ equal rise and fall

* phase drivers
* The drive edges are kept slow. A fast rise of drive1 couples through the output stage's
* gate-drain capacitance onto phase1 while its pmos still holds it high, and at 1u/3u the
* phases overshot the rail by 62 mV at ff_hot.
xnpre1 drive1 ck_buf vss vss sg13_hv_nmos w=0.3u l=0.6u  $ narrowest, 23 mV of phase overshoot at ff_hot
xppre1 drive1 ck_buf vdd vdd sg13_hv_pmos w=0.9u l=0.5u  $ equal rise and fall
xnpre2 drive2 ck_inv vss vss sg13_hv_nmos w=0.3u l=0.6u  $ same as drive1
xppre2 drive2 ck_inv vdd vdd sg13_hv_pmos w=0.9u l=0.5u  $ same as drive1

* The latch holds drive1 and drive2 in step. Without it the parity stage skews the
* phases, and the switch overlap then differs between the two clock edges.
xnlatch1 drive1 drive2 vss vss sg13_hv_nmos w=0.5u l=0.6u  $ above the pre-driver, slows the flip
xplatch1 drive1 drive2 vdd vdd sg13_hv_pmos w=1.5u l=0.5u  $ above the pre-driver, slows the flip
xnlatch2 drive2 drive1 vss vss sg13_hv_nmos w=0.5u l=0.6u
xplatch2 drive2 drive1 vdd vdd sg13_hv_pmos w=1.5u l=0.5u

xnout1 phase1 drive1 vss vss sg13_hv_nmos w=4u l=0.6u  $ fast edges into eight switch gates and their buses
xpout1 phase1 drive1 vdd vdd sg13_hv_pmos w=12u l=0.5u ng=2  $ equal rise and fall
xnout2 phase2 drive2 vss vss sg13_hv_nmos w=4u l=0.6u  $ same as phase1
xpout2 phase2 drive2 vdd vdd sg13_hv_pmos w=12u l=0.5u ng=2  $ same as phase1

* The phases cross with no gap, at 1.4 to 1.6 V at ss_cold and about 1.5 V at ff_hot, which
* makes the fold and load switches make-before-break. They conduct through one device type,
* whose thresholds sit on the near side of the crossing, and their dc current must never
* meet an open switch.
* The input switches at mid-supply break for a moment at each crossing, which their gate load
* tolerates.

* straight, ck high
* At every edge the fold and load switches move their channel charge onto the low-impedance
* cascode sources, where its mismatch is not chopped, and the input switches' charge sets most
* of the offset's spread over corners, so the switches are the smallest whose resistance the
* input noise and the fold drop allow.
xnsa a phase1 ya vss sg13_hv_nmos w=8u l=0.6u ng=2  $ 1.15 kohm with the pmos at mid-supply, ss_hot
xpsa a phase2 ya vdd sg13_hv_pmos w=8u l=0.5u ng=2  $ equal to nmos, feedthrough cancels
xnsb b phase1 yb vss sg13_hv_nmos w=8u l=0.6u ng=2
xpsb b phase2 yb vdd sg13_hv_pmos w=8u l=0.5u ng=2

* crossed, ck low
xnca a phase2 yb vss sg13_hv_nmos w=8u l=0.6u ng=2
xpca a phase1 yb vdd sg13_hv_pmos w=8u l=0.5u ng=2
xncb b phase2 ya vss sg13_hv_nmos w=8u l=0.6u ng=2
xpcb b phase1 ya vdd sg13_hv_pmos w=8u l=0.5u ng=2

.ends chopper
