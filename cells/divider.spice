.subckt divider out fb ref vss

* 11 in series, out to fb
xtop1 out n1 vss rppd w=1u l=34.75u b=0                  ; 9 kOhm unit, end resistance cancels in the ratio
xtop2 n1 n2 vss rppd w=1u l=34.75u b=0
xtop3 n2 n3 vss rppd w=1u l=34.75u b=0
xtop4 n3 n4 vss rppd w=1u l=34.75u b=0
xtop5 n4 n5 vss rppd w=1u l=34.75u b=0
xtop6 n5 n6 vss rppd w=1u l=34.75u b=0
xtop7 n6 n7 vss rppd w=1u l=34.75u b=0
xtop8 n7 n8 vss rppd w=1u l=34.75u b=0
xtop9 n8 n9 vss rppd w=1u l=34.75u b=0
xtop10 n9 n10 vss rppd w=1u l=34.75u b=0
xtop11 n10 fb vss rppd w=1u l=34.75u b=0

* 9 in parallel, fb to ref
xbot1 fb ref vss rppd w=1u l=34.75u b=0
xbot2 fb ref vss rppd w=1u l=34.75u b=0
xbot3 fb ref vss rppd w=1u l=34.75u b=0
xbot4 fb ref vss rppd w=1u l=34.75u b=0
xbot5 fb ref vss rppd w=1u l=34.75u b=0
xbot6 fb ref vss rppd w=1u l=34.75u b=0
xbot7 fb ref vss rppd w=1u l=34.75u b=0
xbot8 fb ref vss rppd w=1u l=34.75u b=0
xbot9 fb ref vss rppd w=1u l=34.75u b=0
.ends divider
