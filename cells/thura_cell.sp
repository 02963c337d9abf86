* THURA bit cell
.subckt thura_cell wbl wblb rbl wl rwl vdd vss

* pull-ups, 0.15/1.5 um
* Long and narrow, so the access NMOS overcomes them near its own threshold at sf_cold, and each
* leaks about 0.1 nA at ff_hot.
XMPL q qb vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPR qb q vdd vdd sg13_lv_pmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* tail-gated pull-downs, 0.2/0.13 um
* Both devices of a stack share the gate, so the off stack leaks about 0.25 nA at ff_hot. The kit's
* NMOS leaks least near 0.2 um wide because a 0.15 um device has a lower threshold.
XMNL1 q qb nl vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.034p ad=0.068p ps=0.54u pd=1.08u
XMNL2 nl qb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.034p ps=1.08u pd=0.54u
XMNR1 qb q nr vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.034p ad=0.068p ps=0.54u pd=1.08u
XMNR2 nr q vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.034p ps=1.08u pd=0.54u

* write access, 0.2/0.13 um
* The write voltage follows the access threshold and hardly its width. A longer access would leak
* more because of the halo implant.
XMAL wbl wl q vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMAR wblb wl qb vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* read port, 0.3/0.13 um stack for about 37 uA at sf_cold
XMRA rbl rwl rn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMRD rn q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
.ends thura_cell
