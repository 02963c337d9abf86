THURA decoder testbench
* The array is a 25 fF load on every WL and RWL (16 cells and about 60 um of wire).

* supplies through their source impedance
Vsup vsup 0 pwl(0 0 2n {vdd})
Rsup vsup vdd 0.5
XCdec vdd 0 cparasitic c=2p

* inputs through 200 Ohm with 80 ps edges
.param tr=80p
* standby from power-up until 20 ns, so the switched rail starts at 0 V
Vslp slp_s 0 pwl(0 0 2n {vdd} 20n {vdd} {20n+tr} 0)
Rslp slp_s slp 200
* address 5 until 30 ns, 10 until 36 ns, 0 until 47 ns, then 15
Va0 a0_s 0 pwl(0 0 2n {vdd} 30n {vdd} {30n+tr} 0 47n 0 {47n+tr} {vdd})
Va1 a1_s 0 pwl(0 0 30n 0 {30n+tr} {vdd} 36n {vdd} {36n+tr} 0 47n 0 {47n+tr} {vdd})
Va2 a2_s 0 pwl(0 0 2n {vdd} 30n {vdd} {30n+tr} 0 47n 0 {47n+tr} {vdd})
Va3 a3_s 0 pwl(0 0 30n 0 {30n+tr} {vdd} 36n {vdd} {36n+tr} 0 47n 0 {47n+tr} {vdd})
Ra0 a0_s a0 200
Ra1 a1_s a1 200
Ra2 a2_s a2 200
Ra3 a3_s a3 200
* a write pulse at 27.5 ns on word 5 and a read pulse at 32.5 ns on word 10,
* then a write and a read on the first word and on the last
Vwe wlen_s 0 pwl(0 0 27.5n 0 {27.5n+tr} {vdd} 30n {vdd} {30n+tr} 0
+ 38.5n 0 {38.5n+tr} {vdd} 41n {vdd} {41n+tr} 0 49.5n 0 {49.5n+tr} {vdd} 52n {vdd} {52n+tr} 0)
Vre rwlen_s 0 pwl(0 0 32.5n 0 {32.5n+tr} {vdd} 35n {vdd} {35n+tr} 0
+ 43.5n 0 {43.5n+tr} {vdd} 46n {vdd} {46n+tr} 0 54.5n 0 {54.5n+tr} {vdd} 57n {vdd} {57n+tr} 0)
Rwe wlen_s wlen 200
Rre rwlen_s rwlen 200

Xdut a3 a2 a1 a0 wlen rwlen slp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 thura_decoder

* array load
XLW0 wl0 0 cparasitic c=25f
XLW1 wl1 0 cparasitic c=25f
XLW2 wl2 0 cparasitic c=25f
XLW3 wl3 0 cparasitic c=25f
XLW4 wl4 0 cparasitic c=25f
XLW5 wl5 0 cparasitic c=25f
XLW6 wl6 0 cparasitic c=25f
XLW7 wl7 0 cparasitic c=25f
XLW8 wl8 0 cparasitic c=25f
XLW9 wl9 0 cparasitic c=25f
XLW10 wl10 0 cparasitic c=25f
XLW11 wl11 0 cparasitic c=25f
XLW12 wl12 0 cparasitic c=25f
XLW13 wl13 0 cparasitic c=25f
XLW14 wl14 0 cparasitic c=25f
XLW15 wl15 0 cparasitic c=25f
XLR0 rwl0 0 cparasitic c=25f
XLR1 rwl1 0 cparasitic c=25f
XLR2 rwl2 0 cparasitic c=25f
XLR3 rwl3 0 cparasitic c=25f
XLR4 rwl4 0 cparasitic c=25f
XLR5 rwl5 0 cparasitic c=25f
XLR6 rwl6 0 cparasitic c=25f
XLR7 rwl7 0 cparasitic c=25f
XLR8 rwl8 0 cparasitic c=25f
XLR9 rwl9 0 cparasitic c=25f
XLR10 rwl10 0 cparasitic c=25f
XLR11 rwl11 0 cparasitic c=25f
XLR12 rwl12 0 cparasitic c=25f
XLR13 rwl13 0 cparasitic c=25f
XLR14 rwl14 0 cparasitic c=25f
XLR15 rwl15 0 cparasitic c=25f

.option method=gear reltol=1e-4
.save v(vdd) v(wlen) v(rwlen) v(slp) v(xdut.vddr) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
.tran 20p 58n

.control
run

* wake from standby: highest line voltage while the rail comes back
let wake = time ge 19n and time le 27n
let peak = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let peak = max(peak, vecmax(v(wl$n) * wake))
  let peak = max(peak, vecmax(v(rwl$n) * wake))
end
echo "wake_peak_v = $&peak"
meas tran rail_v find v(xdut.vddr) at=26n

* supply as settled
meas tran supply find v(vdd) at=15n
let half = supply / 2

* enable to line, selected rows
meas tran t_wlen_wl trig v(wlen) val=$&half rise=1 targ v(wl5) val=$&half rise=1
meas tran t_rwlen_rwl trig v(rwlen) val=$&half rise=1 targ v(rwl10) val=$&half rise=1
let t_wl_ns = t_wlen_wl * 1e9
let t_rwl_ns = t_rwlen_rwl * 1e9
echo "t_wl_ns = $&t_wl_ns"
echo "t_rwl_ns = $&t_rwl_ns"

* unselected rows stay low during the pulses
meas tran other_wl max v(wl10) from=27n to=31n
meas tran other_rwl max v(rwl5) from=32n to=36n

* count the lines that are wrong as each pulse ends
* A selected line must be above 90% of the supply and every other line below 10%.
compose words values 5 10 0 0 15 15
compose reads values 0 1 0 1 0 1
compose ends values 29.99n 34.99n 40.99n 45.99n 51.99n 56.99n
let high = 0.9 * supply
let low = 0.1 * supply
let errors = 0
foreach pulse 0 1 2 3 4 5
  let word = words[$pulse]
  let read = reads[$pulse]
  let at_end = ends[$pulse]
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran line_wl find v(wl$n) at=$&at_end
    meas tran line_rwl find v(rwl$n) at=$&at_end
    let pick_wl = ($n eq word) and (read eq 0)
    let pick_rwl = ($n eq word) and (read eq 1)
    let errors = errors + pick_wl * (line_wl lt high) + (1 - pick_wl) * (line_wl gt low)
    let errors = errors + pick_rwl * (line_rwl lt high) + (1 - pick_rwl) * (line_rwl gt low)
  end
end
echo "decode_errors = $&errors"
.endc
