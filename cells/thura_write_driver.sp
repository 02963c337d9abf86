* THURA write driver
.subckt thura_write_driver wbl wblb d wen wen_n vdd vss

* data complement
* Long PMOS and stacked NMOS keep it near 0.3 nA in standby, when d may sit at either level.
XMDP dn d vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDN1 dn d dm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.051p ps=1.28u pd=0.64u
XMDN2 dm d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.051p ad=0.102p ps=0.64u pd=1.28u

* WBL tri-state inverter, enables next to the line
* The pull-down writes the cell through 20 fF, and the pull-up only restores the other line.
XMAP1 ap dn vdd vdd sg13_lv_pmos w=0.4u l=0.26u ng=1 as=0.136p ad=0.068p ps=1.48u pd=0.74u
XMAP2 wbl wen_n ap vdd sg13_lv_pmos w=0.4u l=0.26u ng=1 as=0.068p ad=0.136p ps=0.74u pd=1.48u
XMAN2 wbl wen an vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.102p ps=1.88u pd=0.94u
XMAN1 an dn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.102p ad=0.204p ps=0.94u pd=1.88u

* WBLB tri-state inverter, same sizes
XMBP1 bp d vdd vdd sg13_lv_pmos w=0.4u l=0.26u ng=1 as=0.136p ad=0.068p ps=1.48u pd=0.74u
XMBP2 wblb wen_n bp vdd sg13_lv_pmos w=0.4u l=0.26u ng=1 as=0.068p ad=0.136p ps=0.74u pd=1.48u
XMBN2 wblb wen bn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.102p ps=1.88u pd=0.94u
XMBN1 bn d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.102p ad=0.204p ps=0.94u pd=1.88u
.ends thura_write_driver
