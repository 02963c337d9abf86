* THURA read sense and output latch
.subckt thura_read_sense rbl len len_n sns q vdd vss

* skewed sense inverter
* Strong PMOS against a narrow stacked pull-down puts the trip near 0.58 V at 1.08 V,
* and the stack leaks about 0.34 nA with RBL parked in standby.
XMSP sns rbl vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN1 sns rbl sm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.026p ps=0.98u pd=0.49u
XMSN2 sm rbl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.051p ps=0.49u pd=0.98u

* latch input, transparent while len is high
* Two len NMOS in series because sns is high in standby: with one, Q = 0 would leak 2 nA.
XMIP1 ip sns vdd vdd sg13_lv_pmos w=0.45u l=0.26u ng=1 as=0.153p ad=0.0765p ps=1.58u pd=0.79u
XMIP2 x len_n ip vdd sg13_lv_pmos w=0.45u l=0.26u ng=1 as=0.0765p ad=0.153p ps=0.79u pd=1.58u
XMIN3 x len in2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.102p ps=1.88u pd=0.94u
XMIN2 in2 len in vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.102p ad=0.102p ps=0.94u pd=0.94u
XMIN1 in sns vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.102p ad=0.204p ps=0.94u pd=1.88u

* latch forward inverter, sized for leakage only
XMFP y x vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFN1 y x fm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.026p ps=0.98u pd=0.49u
XMFN2 fm x vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.051p ps=0.49u pd=0.98u

* latch feedback, on while len is low
XMKP1 kp y vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.026p ps=0.98u pd=0.49u
XMKP2 x len kp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.051p ps=0.49u pd=0.98u
XMKN3 x len_n kn2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.026p ps=0.98u pd=0.49u
XMKN2 kn2 y kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.026p ps=0.49u pd=0.49u
XMKN1 kn y vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.026p ad=0.051p ps=0.49u pd=0.98u

* output driver into 10 fF
* The PMOS carries a read of a 1 and is wider. Q = 0 falls as soon as len rises, so the NMOS is minimum.
* At 0.8 um the PMOS leaks 1.2 nA with Q low at ff_hot, the output's share of the standby budget.
XMOP q x vdd vdd sg13_lv_pmos w=0.8u l=0.26u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMON q x vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends thura_read_sense
