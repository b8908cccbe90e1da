.subckt ripple_loop out ref f1 f2 gp gn clk rrl vbp vbn vcn vdd vss

* sense capacitors, top plate on the sense nodes
* Each is drawn as four equal units of a quarter of the area, so that sa and sb are mirror images.
xcsa1 sa out cap_cmim w=25.8u l=25.8u                    ; 4 pF in all, residual ripple dQ / Csense
xcsa2 sa out cap_cmim w=25.8u l=25.8u
xcsa3 sa out cap_cmim w=25.8u l=25.8u
xcsa4 sa out cap_cmim w=25.8u l=25.8u
xcsb1 sb ref cap_cmim w=25.8u l=25.8u                    ; twin on ref, a ref step reaches both sides
xcsb2 sb ref cap_cmim w=25.8u l=25.8u
xcsb3 sb ref cap_cmim w=25.8u l=25.8u
xcsb4 sb ref cap_cmim w=25.8u l=25.8u

* sense chopper, ck high: sa to ia
xchsense sa sb ia ib clk vdd vss chopper

* integrator, ia inverting
xitail itail vbp vdd vdd sg13_hv_pmos w=10u l=4u          ; one source unit, 3 uA
xia dn ib itail itail sg13_hv_pmos w=160u l=10u ng=16     ; 1600 um2, pair offset 0.16 mV sigma
xib vi ia itail itail sg13_hv_pmos w=160u l=10u ng=16
xid1 dn dn d1 vss sg13_hv_nmos w=4u l=10u                ; eight in series, low gm against the pair's
xid2 d1 dn d2 vss sg13_hv_nmos w=4u l=10u
xid3 d2 dn d3 vss sg13_hv_nmos w=4u l=10u
xid4 d3 dn d4 vss sg13_hv_nmos w=4u l=10u
xid5 d4 dn d5 vss sg13_hv_nmos w=4u l=10u
xid6 d5 dn d6 vss sg13_hv_nmos w=4u l=10u
xid7 d6 dn d7 vss sg13_hv_nmos w=4u l=10u
xid8 d7 dn vss vss sg13_hv_nmos w=4u l=10u
xio1 vi dn o1 vss sg13_hv_nmos w=4u l=10u
xio2 o1 dn o2 vss sg13_hv_nmos w=4u l=10u
xio3 o2 dn o3 vss sg13_hv_nmos w=4u l=10u
xio4 o3 dn o4 vss sg13_hv_nmos w=4u l=10u
xio5 o4 dn o5 vss sg13_hv_nmos w=4u l=10u
xio6 o5 dn o6 vss sg13_hv_nmos w=4u l=10u
xio7 o6 dn o7 vss sg13_hv_nmos w=4u l=10u
xio8 o7 dn vss vss sg13_hv_nmos w=4u l=10u
* four units a side, because one 10 pF unit is larger than the kit allows for a MIM
xcia1 vi ia cap_cmim w=40.8u l=40.8u                     ; 10 pF in all
xcia2 vi ia cap_cmim w=40.8u l=40.8u
xcia3 vi ia cap_cmim w=40.8u l=40.8u
xcia4 vi ia cap_cmim w=40.8u l=40.8u
xcib1 ref ib cap_cmim w=40.8u l=40.8u                    ; 10 pF in all, ib to the balance point
xcib2 ref ib cap_cmim w=40.8u l=40.8u
xcib3 ref ib cap_cmim w=40.8u l=40.8u
xcib4 ref ib cap_cmim w=40.8u l=40.8u

* Nothing else holds the inputs' common mode while the loop runs, and junction leakage of
* about 0.1 nA at 125 C would walk ib out of the pair's range within tens of ms. The two
* diodes hold it within about 0.2 V of ref and are open near zero volts.
xkeepa ref ref ib ib sg13_hv_pmos w=1u l=1u
xkeepb ib ib ref ref sg13_hv_pmos w=1u l=1u

* gm4, drains ahead of the fold chopper
xgtail gtail vbp vdd vdd sg13_hv_pmos w=5u l=4u          ; 1.5 uA, twice the largest correction
xga f1 ref gtail gtail sg13_hv_pmos w=1.2u l=3.6u        ; gm about 2.9 uS, fu at most 12 kHz at ff with 4 pF over 10 pF
xgb f2 vi gtail gtail sg13_hv_pmos w=1.2u l=3.6u

* reset: ia, ib and vi on the balance point
* vi is tied to ref as well as to ia, so that the sense current with the clock held
* moves both gm4 gates alike and makes no second feedback path.
xria ia rst vi vss sg13_hv_nmos w=0.5u l=0.6u
xrib ib rst ref vss sg13_hv_nmos w=0.5u l=0.6u
xrvi vi rst ref vss sg13_hv_nmos w=0.5u l=0.6u

* clock loss, clk stuck low: lossa rises
xlasrc lossa vbp vdd vdd sg13_hv_pmos w=0.3u l=10u       ; about 40 nA
xlaclr lossa clk vss vss sg13_hv_nmos w=1u l=0.6u
xcla lossa vss cap_cmim w=18.3u l=18.3u                  ; 0.5 pF, trips after about four periods
* Both detectors start as lost while the bias is down. Their currents come from the bias,
* so otherwise they would read a stopped clock as running until 20 us after it starts.
xlapre lossa live vdd vdd sg13_hv_pmos w=1u l=0.5u

* clock loss, clk stuck high: lossb falls
xlbsnk lossb vbn vss vss sg13_hv_nmos w=0.3u l=10u       ; about 40 nA
xlbset lossb clk vdd vdd sg13_hv_pmos w=3u l=0.5u
xclb lossb vdd cap_cmim w=18.3u l=18.3u
xlbpre lossb dead vss vss sg13_hv_nmos w=1u l=0.6u

* bias not started: dead stays high while vbn is low
xdpull1 dpull1 vcn vdd vdd sg13_hv_pmos w=0.3u l=10u     ; weak, six in series as in the bias start-up
xdpull2 dpull2 vcn dpull1 vdd sg13_hv_pmos w=0.3u l=10u
xdpull3 dpull3 vcn dpull2 vdd sg13_hv_pmos w=0.3u l=10u
xdpull4 dpull4 vcn dpull3 vdd sg13_hv_pmos w=0.3u l=10u
xdpull5 dpull5 vcn dpull4 vdd sg13_hv_pmos w=0.3u l=10u
xdpull6 dead vcn dpull5 vdd sg13_hv_pmos w=0.3u l=10u
xdsense dead vbn vss vss sg13_hv_nmos w=10u l=1u         ; far above the pull-up once vbn is up
xnlive live dead vss vss sg13_hv_nmos w=1u l=0.6u
xplive live dead vdd vdd sg13_hv_pmos w=3u l=0.5u

* output clipped: gp near vss or gn near vdd
xchsrc cliph vbp vdd vdd sg13_hv_pmos w=1u l=4u          ; 0.3 uA
xchdet cliph gp vss vss sg13_hv_nmos w=1u l=1u
xclsnk okl vbn vss vss sg13_hv_nmos w=2.75u l=10u        ; 0.3 uA
xcldet okl gn vdd vdd sg13_hv_pmos w=1u l=1u

* flags, high stops the loop
xnrrl nrrl rrl vss vss sg13_hv_nmos w=1u l=0.6u
xprrl nrrl rrl vdd vdd sg13_hv_pmos w=3u l=0.5u
xnoka oka lossa vss vss sg13_hv_nmos w=1u l=0.6u
xpoka oka lossa vdd vdd sg13_hv_pmos w=3u l=0.5u
xnlosta losta oka vss vss sg13_hv_nmos w=1u l=0.6u
xplosta losta oka vdd vdd sg13_hv_pmos w=3u l=0.5u
xnlostb lostb lossb vss vss sg13_hv_nmos w=1u l=0.6u
xplostb lostb lossb vdd vdd sg13_hv_pmos w=3u l=0.5u
xnclipl clipl okl vss vss sg13_hv_nmos w=1u l=0.6u
xpclipl clipl okl vdd vdd sg13_hv_pmos w=3u l=0.5u

* The reset outlasts the clipping and the bias start, because the output still slews towards
* its value after either, and the sense capacitor would carry that swing into the integrator.
xncl1 nclip cliph vss vss sg13_hv_nmos w=1u l=0.6u
xncl2 nclip clipl vss vss sg13_hv_nmos w=1u l=0.6u
xncl3 nclip dead vss vss sg13_hv_nmos w=1u l=0.6u
xpcl1 ncl1 cliph vdd vdd sg13_hv_pmos w=3u l=0.5u
xpcl2 ncl2 clipl ncl1 vdd sg13_hv_pmos w=3u l=0.5u
xpcl3 nclip dead ncl2 vdd sg13_hv_pmos w=3u l=0.5u
xhset clipx nclip vdd vdd sg13_hv_pmos w=1u l=0.5u
xhsnk clipx vbn vss vss sg13_hv_nmos w=0.3u l=10u        ; about 40 nA
xchold clipx vss cap_cmim w=14.1u l=14.1u                ; 0.3 pF, releases about 20 us later

* rst = or of the flags
* A three-input and a two-input nor and a nand, not one wide nor: a six-high PMOS stack
* stopped the transient with "timestep too small" at the rrl edge in some mismatch draws.
xnra1 runa nrrl vss vss sg13_hv_nmos w=1u l=0.6u
xnra2 runa losta vss vss sg13_hv_nmos w=1u l=0.6u
xnra3 runa lostb vss vss sg13_hv_nmos w=1u l=0.6u
xpra1 runa1 nrrl vdd vdd sg13_hv_pmos w=3u l=0.5u
xpra2 runa2 losta runa1 vdd sg13_hv_pmos w=3u l=0.5u
xpra3 runa lostb runa2 vdd sg13_hv_pmos w=3u l=0.5u
xnrb1 runb dead vss vss sg13_hv_nmos w=1u l=0.6u
xnrb2 runb clipx vss vss sg13_hv_nmos w=1u l=0.6u
xprb1 runb1 dead vdd vdd sg13_hv_pmos w=3u l=0.5u
xprb2 runb clipx runb1 vdd sg13_hv_pmos w=3u l=0.5u
xnrst1 rstn runa vss vss sg13_hv_nmos w=1u l=0.6u
xnrst2 rst runb rstn vss sg13_hv_nmos w=1u l=0.6u
xprst1 rst runa vdd vdd sg13_hv_pmos w=3u l=0.5u
xprst2 rst runb vdd vdd sg13_hv_pmos w=3u l=0.5u

.ends ripple_loop
