* THURA read bitline precharge
.subckt thura_precharge rbl pre_n slp sns vdd vss

* precharge, small so that little channel charge lands on RBL when pre_n rises
* It leaks about 2.3 nA against the parked RBL in standby at ff_hot.
XMPRE rbl pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* keeper, narrow and long: a few hundred nA is plenty against fifteen leaking cells,
* and it must not slow a discharge at sf_cold
XMKEEP rbl sns vdd vdd sg13_lv_pmos w=0.15u l=2.0u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* standby park, minimum size because it only holds RBL at 0 V
XMPARK rbl slp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends thura_precharge
