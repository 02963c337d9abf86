* THURA read bitline precharge
.subckt thura_precharge rbl pre_n slp sns vdd vss

* precharge, long so that it leaks about 1.6 nA against the parked RBL in standby
XMPRE rbl pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* keeper, narrow and long: a few hundred nA is plenty against fifteen leaking cells,
* and it must not slow a discharge at sf_cold
XMKEEP rbl sns vdd vdd sg13_lv_pmos w=0.15u l=2.0u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* standby park, minimum size because it only holds RBL at 0 V
XMPARK rbl slp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends thura_precharge
