* THURA core line drivers
.subckt thura_line_drivers wen_c pre_c len_c slp_c wlen_c rwlen_c wen wen_n pre_n len len_n slp wlen rwlen
+ vdd vss

* standby rails: vddg feeds the final stages that are low in standby, vssg those that are high
* The header carries len and rwlen together in a read, so it is as wide as their two last PMOS,
* and the footer carries the first stages of two enables and the pre_n pull-down.
XMHG vddg slp vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMFG vssg slp_n vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* slp and its complement, ungated because slp itself is the gate
* The last NMOS is off with the supply across it in standby, so it is kept narrow. 0.6 um still
* pulls slp down within 1 ns at wake into the drawn decoder and columns (0.3 um took 1.26 ns).
XMS1P slp_n slp_c vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS1N slp_n slp_c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS2P slp slp_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2N slp slp_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* pre_n, high in standby, into 16 precharge gates and about 60 um of wire
XMP1P pre_i pre_c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1N pre_i pre_c vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP2P pre_n pre_i vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2N pre_n pre_i vssg vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wen low and wen_n high in standby, into 16 write drivers
* The drawn column puts about 1.9 fF on each line, so each carries about 50 fF with its gates.
XMW1P wen_n wen_c vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMW1N wen_n wen_c vssg vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMW2P wen wen_n vddg vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMW2N wen wen_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* len low and len_n high in standby, into 16 output latches
* The drawn read sense runs each of len and len_n twice across the column, about 4 fF a column,
* so each line carries about 90 fF with its gates. len must be up before the sense output moves.
XML1P len_n len_c vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XML1N len_n len_c vssg vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XML2P len len_n vddg vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML2N len len_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* wlen, low in standby, into the 16 write row gates of the decoder (about 34 fF)
* The 2 um NMOS lets the line fall well before the next address reaches a row. The 4 um
* PMOS behind the header rises within 20 ps of an ungated 3 um one at ss_cold.
XMEW1P wlen_n wlen_c vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEW1N wlen_n wlen_c vssg vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEW2P wlen wlen_n vddg vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMEW2N wlen wlen_n vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* rwlen, low in standby, into the 16 read row gates (about 34 fF), same sizes as wlen
* Its rise is on the read access path, and its first stage pulls 6 um of gate down
* through the footer, so that NMOS is as wide as the PMOS.
XMER1P rwlen_n rwlen_c vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMER1N rwlen_n rwlen_c vssg vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMER2P rwlen rwlen_n vddg vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMER2N rwlen rwlen_n vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends thura_line_drivers
