* THURA row decoder
* The gates below are the decoder's own. Every one of them sits on the switched rail vddr.

.subckt thura_decoder_inv in out vddr vss
XMP out in vddr vddr sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN out in vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends thura_decoder_inv

* predecode NAND2, drives four row NOR2 gates and about 40 um of wire
.subckt thura_decoder_nand2 a b out vddr vss
XMPA out a vddr vddr sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB out b vddr vddr sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA out a mid vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.136p ad=0.272p ps=1.14u pd=2.28u
XMNB mid b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.136p ps=2.28u pd=1.14u
.ends thura_decoder_nand2

* one row: select NOR2, then the WL and RWL gates with their enables one stage before the line
.subckt thura_decoder_row low_n high_n wlen rwlen slp wl rwl vddr vss
XMSP1 selp low_n vddr vddr sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.17p ps=2.68u pd=1.34u
XMSP2 sel high_n selp vddr sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.17p ad=0.34p ps=1.34u pd=2.68u
XMSN1 sel low_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN2 sel high_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* write wordline gate and driver, about 55 fF of line over 16 columns
XMWP1 wlb sel vddr vddr sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMWP2 wlb wlen vddr vddr sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMWN1 wlb wlen wmid vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.136p ad=0.272p ps=1.14u pd=2.28u
XMWN2 wmid sel vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.136p ps=2.28u pd=1.14u
XMWDP wl wlb vddr vddr sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMWDN wl wlb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* read wordline gate and driver, about 45 fF of line over 16 columns
* The PMOS is twice the write driver's, because the read wordline's rise is part of the access.
XMRP1 rwlb sel vddr vddr sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRP2 rwlb rwlen vddr vddr sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRN1 rwlb rwlen rmid vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.136p ad=0.272p ps=1.14u pd=2.28u
XMRN2 rmid sel vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.136p ps=2.28u pd=1.14u
XMRDP rwl rwlb vddr vddr sg13_lv_pmos w=4.0u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRDN rwl rwlb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* standby clamps, minimum size: they only hold a line whose driver has lost its rail
XMCW wl slp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMCR rwl slp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends thura_decoder_row

.subckt thura_decoder a3 a2 a1 a0 wlen rwlen slp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd vss

* standby header over the whole row periphery
* L 0.2 um keeps its off-current near 15 nA at ff_hot, and 4 um still feeds one WL or RWL driver
XMH vddr slp vdd vdd sg13_lv_pmos w=4.0u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* address inputs, one small inverter each so that every address pin is a single gate load
XIB0 a0 a0_n vddr vss thura_decoder_inv
XIB1 a1 a1_n vddr vss thura_decoder_inv
XIB2 a2 a2_n vddr vss thura_decoder_inv
XIB3 a3 a3_n vddr vss thura_decoder_inv

* true address for the predecoders
XIA0 a0_n a0_t vddr vss thura_decoder_inv
XIA1 a1_n a1_t vddr vss thura_decoder_inv
XIA2 a2_n a2_t vddr vss thura_decoder_inv
XIA3 a3_n a3_t vddr vss thura_decoder_inv

* predecode, active low
XPL0 a1_n a0_n low0_n vddr vss thura_decoder_nand2
XPL1 a1_n a0_t low1_n vddr vss thura_decoder_nand2
XPL2 a1_t a0_n low2_n vddr vss thura_decoder_nand2
XPL3 a1_t a0_t low3_n vddr vss thura_decoder_nand2
XPH0 a3_n a2_n high0_n vddr vss thura_decoder_nand2
XPH1 a3_n a2_t high1_n vddr vss thura_decoder_nand2
XPH2 a3_t a2_n high2_n vddr vss thura_decoder_nand2
XPH3 a3_t a2_t high3_n vddr vss thura_decoder_nand2

* rows, word w = 4 * high + low
XR0 low0_n high0_n wlen rwlen slp wl0 rwl0 vddr vss thura_decoder_row
XR1 low1_n high0_n wlen rwlen slp wl1 rwl1 vddr vss thura_decoder_row
XR2 low2_n high0_n wlen rwlen slp wl2 rwl2 vddr vss thura_decoder_row
XR3 low3_n high0_n wlen rwlen slp wl3 rwl3 vddr vss thura_decoder_row
XR4 low0_n high1_n wlen rwlen slp wl4 rwl4 vddr vss thura_decoder_row
XR5 low1_n high1_n wlen rwlen slp wl5 rwl5 vddr vss thura_decoder_row
XR6 low2_n high1_n wlen rwlen slp wl6 rwl6 vddr vss thura_decoder_row
XR7 low3_n high1_n wlen rwlen slp wl7 rwl7 vddr vss thura_decoder_row
XR8 low0_n high2_n wlen rwlen slp wl8 rwl8 vddr vss thura_decoder_row
XR9 low1_n high2_n wlen rwlen slp wl9 rwl9 vddr vss thura_decoder_row
XR10 low2_n high2_n wlen rwlen slp wl10 rwl10 vddr vss thura_decoder_row
XR11 low3_n high2_n wlen rwlen slp wl11 rwl11 vddr vss thura_decoder_row
XR12 low0_n high3_n wlen rwlen slp wl12 rwl12 vddr vss thura_decoder_row
XR13 low1_n high3_n wlen rwlen slp wl13 rwl13 vddr vss thura_decoder_row
XR14 low2_n high3_n wlen rwlen slp wl14 rwl14 vddr vss thura_decoder_row
XR15 low3_n high3_n wlen rwlen slp wl15 rwl15 vddr vss thura_decoder_row
.ends thura_decoder
