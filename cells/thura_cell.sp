* THURA bit cell
.subckt thura_cell wbl wblb rbl wl rwl vdd vss

* pull-ups, narrow and long for the write ratio and leakage
XMPL q qb vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPR qb q vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* tail-gated pull-downs
XMNL1 q qb nl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNL2 nl qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR1 qb q nr vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR2 nr q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* write access
XMAL wbl wl q vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAR wblb wl qb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* read port
XMRA rbl rwl rn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRD rn q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends thura_cell
