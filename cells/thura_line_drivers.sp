* THURA core line drivers
.subckt thura_line_drivers wen_c pre_c len_c slp_c wen wen_n pre_n len len_n slp vdd vss

* standby rails: vddg feeds the final stages that are low in standby, vssg those that are high
XMHG vddg slp vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFG vssg slp_n vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* slp and its complement, ungated because slp itself is the gate
* 0.3 um NMOS in the last stage: slp is high in standby and only needs about 1 ns to switch
XMS1P slp_n slp_c vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS1N slp_n slp_c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS2P slp slp_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2N slp slp_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pre_n, high in standby, into 16 precharge gates and about 60 um of wire
XMP1P pre_i pre_c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1N pre_i pre_c vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP2P pre_n pre_i vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2N pre_n pre_i vssg vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wen low and wen_n high in standby, into 16 write drivers
XMW1P wen_n wen_c vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMW1N wen_n wen_c vssg vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW2P wen wen_n vddg vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMW2N wen wen_n vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* len low and len_n high in standby, into 16 output latches
XML1P len_n len_c vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML1N len_n len_c vssg vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XML2P len len_n vddg vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XML2N len len_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wire across 16 columns
XCWP pre_n vss cparasitic c=10f
XCWS slp vss cparasitic c=10f
XCWW wen vss cparasitic c=10f
XCWWN wen_n vss cparasitic c=10f
XCWL len vss cparasitic c=10f
XCWLN len_n vss cparasitic c=10f
.ends thura_line_drivers
