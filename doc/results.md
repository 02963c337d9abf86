# THURA results by run

Run S is `bash .ci/run` in a fresh clone of commit d3c3da4 with `CI=true` and an empty HOME, made
on 2026-12-25 on this machine with eight cores. All three configurations signed off:
`signoff run` on signoff/column.toml, signoff/core.toml and signoff/thura.toml each ended in
SIGNOFF PASS. Run U, the same command in a fresh clone of commit a707166, whose circuits, benches
and configurations are those of run S (the commits between change the documents, signoff/pending
and the core's picture, and add and take back a change of integration method), reproduced every figure below to the last digit.
signoff/pending lists one item that signoff does not gate and that is not met: the stretch row
low_supply_stretch, not measured because the march at 0.96 V stopped on "timestep too small". `signoff run` runs every bench named here and
prints the same tables, and only its SIGNOFF PASS signs a configuration off. "Extracted core" below
means that the whole core (array, decoder, line drivers and their wiring) is the drawn core
extracted as one netlist. Run N, the last run with a schematic decoder and line drivers beside the
drawn column, is given beside run S.

## Specification rows

| Row | Limit | Run S | Run N | Worst corner | From |
|---|---|---|---|---|---|
| function_tt | 0 bits | 0 bits | 0 bits | tt | extracted core |
| function | 0 bits | 0 bits at all five corners | 0 bits | all | extracted core |
| read_access | at most 3.5 ns | 2.156 ns (1.949 read path from rwlen_c + 0.207 OpenSTA) | 1.974 ns | ss_cold | extracted core + STA |
| read_access_stretch | at most 2.5 ns | 2.156 ns | 1.974 ns | ss_cold | extracted core + STA |
| low_supply_stretch | 0 bits at 0.96 V | not measured: the march stopped on "timestep too small" at 219.3 ns | 0 bits | ss_cold 0.96 V | extracted core |
| energy | at most 2.0 pJ | 1.333 pJ on vdd (0.165 pJ on vddl beside it) | 1.108 pJ | tt | extracted core |
| standby_leakage | at most 1.5 nA/bit | 1.139 nA/bit (checkerboard; zeros 0.934, ones 0.973) | 1.129 nA/bit | ff_hot | extracted core |
| hold mean - 4 sigma (five goals) | at least 0.12 V | 0.326 V | 0.326 V | ff_hot | schematic cell, 100 samples |
| write mean + 4 sigma (five goals) | at most 0.85 V | 0.729 V | 0.729 V | ss_cold | schematic cell, 100 samples |
| model_agreement | at most 10% | 3.73% (tt 2.59, ff_hot 2.12, sf_cold 3.45, fs_hot 2.56) | 2.69% | ss_cold | model blocks, extracted, against one transistor read of the extracted core |
| control_bench | 0 failures | 0 | 0 | - | Icarus |
| control_reset | 0 unknown outputs | 0 | 0 | - | Icarus |
| control_routing | 0 violations | 0 | 0 | - | the kit's OpenROAD flow |
| control_slack | at least 0 ns | 0.0964 ns (hold, fast; setup 0.983 slow, 1.841 fast, hold 0.129 slow) | 0.0964 ns | fast | OpenSTA on the routed control, 5% derate |

The cell rows are those of run E to the last digit, because the schematic cell did not change. The
model's own block decks now take the drawn column, decoder and line drivers extracted, and its
reference read runs on the extracted core, which reads 1.280 ns at tt and 2.145 ns at ss_cold
against 1.173 and 1.932 ns on run N's macro.

## Rows of the drawn core

signoff/core.toml, run S: DRC with the kit's KLayout deck, LVS and extraction clean on the decoder,
the line drivers and the whole core, and the core's LEF abstract held against its layout by
signoff's lef check. Areas from LVS: core 8,122.4 um2, decoder 1,596.9, line drivers 260.8, column
360. The core matches 3,435 devices and 44 ports.

| Row | Limit | Run S | Worst corner | From |
|---|---|---|---|---|
| core_function | 0 bits | 0 wrong bits in the reads of words 0 and 15 at all five corners | all | extracted core |
| wake_wordlines | at most 0.1 V | 0.080 V (tt 0.070, ss_cold 0.068, sf_cold 0.065, fs_hot 0.059) | ff_hot | extracted decoder |
| decoder_decode | 0 lines | 0 at all five corners | all | extracted decoder |
| line_wordline_enables | at most 0.35 ns | 0.248 ns (tt 0.165, ff_hot 0.119, sf_cold 0.190, fs_hot 0.215) | ss_cold | extracted line drivers, decoder and columns |
| line_standby_edge | at most 1.0 ns | 0.898 ns (tt 0.625, ff_hot 0.495, sf_cold 0.755, fs_hot 0.799) | ss_cold | extracted line drivers, decoder and columns |
| core_substrate_tie_distance | at most 20 um (LU.b) | 12.996 um | - | drawn core, scripts/rule_checks.py |
| core_wide_metal_space | 0 pairs | 0 pairs | - | drawn core, scripts/rule_checks.py |

The core bench wakes the extracted core from standby through its own pins, writes words 0 and 15
with patterns that differ in every bit, and reads both back, so the far column (bit 15) reads each
level. It took 33 to 41 s of transient analysis a corner. The line-driver bench prints every edge
into sixteen extracted columns and the extracted decoder. At ss_cold len rose 0.578 ns and fell
0.604 ns after len_c, wen rose 0.378 ns after wen_c and pre_n fell 0.245 ns after pre_c. These
edges are not bounded by a block row, and the march, race and wake rows judge them in place.

## Rows of the drawn column

signoff/column.toml, run S: DRC with the kit's KLayout deck and LVS both clean, area 360 um2 from
LVS (557.42 um2 in run K). The column did not change, and every figure is that of run N.

| Row | Limit | Run S | From |
|---|---|---|---|
| column_function | 0 reads | 0 wrong reads at all five corners | extracted column |
| column_function_mismatch | 0 reads in each of 20 samples | 0 in every sample at sf_cold and fs_hot | extracted column |
| column_function_mismatch_ss_cold | 0 reads in each of 20 samples | 0 in every sample at ss_cold | extracted column |
| column_read_sf_cold | 0 reads | 0 wrong reads, judged on Q alone | extracted column |
| column_standby | at most 1.01 nA/bit | 0.959 nA/bit at ff_hot (0.956 in run K) | extracted column |
| substrate_tie_distance | at most 20 um (LU.b) | 4.272 um | drawn column, scripts/rule_checks.py |
| wide_metal_space | 0 pairs | 0 pairs; no line on Metal1 to Metal5 or TopMetal2 is wide enough for these rules | drawn column, scripts/rule_checks.py |

The column_standby limit is the column's share of the plan's leakage budget: 16 cells at 0.7 nA
and 5 nA of periphery, 16.2 nA for 16 bits. column_function_mismatch_ss_cold is a project row
beside the locked mismatch row, because the read window is tightest at ss_cold and the bit-fail
sweep needs the spread of the latch decision there. The column bench now drops pre_n and RWL at the
falling edge and len and len_n 0.55 ns later, the core's order with more than its largest head start.

## Planted faults

Each is a patch that a copy of the project takes, re-made for the dense cell where it touches the
layout, and each was caught in run S:

| Fault | Patch | Caught by | Figure under the fault |
|---|---|---|---|
| Tail NMOS gates of every cell tied to VDD, schematic and layout alike (the faulted layout passes DRC and LVS) | tests/faults/tail_gates_to_vdd.patch | column_standby at ff_hot | 1.606 nA/bit against 1.01 |
| Keeper drawn 1.0/0.5 um instead of 0.15/2.0 um, schematic and layout alike | tests/faults/wide_keeper.patch | column_read_sf_cold; read_keeper_ratio at sf_cold | 2 wrong reads; a ratio of 1.48 against at least 8 |
| Via1 between each cell's read port and RBL left out | tests/faults/missing_read_via.patch | LVS of the column | LVS mismatch |
| Address latch transparent while CLK is high | tests/faults/transparent_address_latch.patch | control_bench | 36,541 failures |
| Via2 that lifts row 15's RWL driver onto its Metal3 line left out, as if dropped to clear the enables' Metal3 joins above the top row | tests/faults/decoder_missing_rwl_via.patch | LVS of the core configuration | LVS mismatch: the driver's output and RWL15 of the array are two nets |

The keeper was first drawn as the precharge PMOS, but at the precharge's 0.6/0.26 um such a keeper
still read every bit right at sf_cold (doc/failures.md), so the fault keeps the older slip of
1.0/0.5 um.

## Project rows of signoff/thura.toml

| Row | Limit | Run S | Worst corner | From |
|---|---|---|---|---|
| wake_retention | 0 bits | 0 of 560 bits | ff_hot | extracted core |
| control_bit_order | 0 words | 0 words | tt | Verilator control through d_cosim |
| control_races | 0 bits | 0 of 32 bits at all five corners | all | extracted core, routed control delays |
| control_races_low | 0 bits at 0.96 V | 0 of 32 bits | ss_cold 0.96 V | extracted core, routed control delays |
| read_keeper_ratio | at least 8 | 27.3 | sf_cold | model blocks, extracted |

The wake row, wake_wordlines, now sits in the core's configuration beside the decoder bench that it
reads, at all five corners on the extracted decoder (above).

## March at each corner

Run S, 1.2 V at tt, 1.32 V at ff_hot, 1.08 V elsewhere, Gear integration at reltol 1e-3. The read
path runs from rwlen at the core's pin (rwlen_c) to the slowest Q at half supply. The control delay
is OpenSTA's from CLK to rwlen on the routed control with its wires (SPEF) and each output loaded
by its pin of the macro, on the typical library at 1.2 and 1.32 V and on the slow one at 1.08 V.
The latch margin runs from the tightest read's latch decision (the latch input node at half supply)
to len falling at the control's pin, 2.5 ns plus OpenSTA's earliest len fall after the falling edge
(0.180 ns slow, 0.130 ns typical, and 0.095 ns fast, the fast library's at 1.32 V); the latch itself
closes later still, after len's line driver (its own column).

| Corner | Errors | Access (ns) | Read path (ns) | Control (ns) | Latch margin (ns) | len line driver (ns) | Energy on vdd (pJ) | Energy on vddl (pJ) | Time points | ngspice run (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.282 | 1.137 | 0.145 | 1.542 | 0.407 | 1.333 | 0.165 | 9,911 | 1323 |
| ss_cold | 0 | 2.156 | 1.949 | 0.207 | 0.814 | 0.643 | 1.093 | 0.130 | 9,681 | 1349 |
| ss_cold at 0.96 V | not measured | - | - | - | - | - | - | - | 3,763 to 219.3 ns | 1141 |
| ff_hot | 0 | 0.929 | 0.784 | 0.145 | 1.804 | 0.286 | 1.644 | 0.211 | 9,131 | 1188 |
| sf_cold | 0 | 1.719 | 1.511 | 0.207 | 1.197 | 0.498 | 1.090 | 0.136 | 9,658 | 1304 |
| fs_hot | 0 | 1.686 | 1.479 | 0.207 | 1.261 | 0.516 | 1.093 | 0.137 | 9,469 | 1269 |

Against run N the read at ss_cold is 182 ps slower. Its stages (doc/datasheet.md, "Read-window
budget") show where: rwlen_c to RWL at half supply took 0.673 against 0.474 ns, because wlen and
rwlen now carry their drawn wiring through the channel and the decoder (about 69 fF each against the
10 fF estimated before), and RWL to the sense output took 0.768 against 0.731 ns. The energy rose
from 1.108 to 1.333 pJ at tt for the same reason. The run took more time points than run N (9,911
against 7,780 at tt), partly from the extracted blocks and partly from the tighter tolerance.

## The race bench

Run S, each corner on its own library. The address margin is the time from the last wordline
enable falling to the address moving, at the core's pins, over the three hold races. The time by
which pre_n falls before len is taken at the line drivers' outputs, and that of len_n before pre_n
likewise.

| Condition | Library | Errors | Least address margin (ns) | pre_n before len (ns) | len_n before pre_n (ns) | Highest wordline glitch (mV) | ngspice run (s) |
|---|---|---|---|---|---|---|---|
| tt | typical | 0 | 0.310 | 0.206 to 0.218 | 0.052 to 0.057 | 1.0 | 102 |
| ss_cold | slow | 0 | 0.477 | 0.323 to 0.340 | 0.101 to 0.110 | 4.2 | 108 |
| ff_hot | fast | 0 | 0.204 | 0.145 to 0.157 | 0.036 to 0.037 | 2.3 | 90 |
| sf_cold | slow | 0 | 0.484 | 0.218 to 0.235 | 0.121 to 0.125 | 2.9 | 91 |
| fs_hot | slow | 0 | 0.483 | 0.245 to 0.260 | 0.072 to 0.079 | 3.7 | 95 |
| ss_cold at 0.96 V | slow, stretched by 1.437 | 0 | 0.671 | 0.466 to 0.552 | 0.036 to 0.155 | 549 | 88 |

At 0.96 V the read wordline of row 15 rose to 0.549 V just after the falling edge of a read of row
0 (3.4 mV in run N), because rwlen now falls more slowly through its drawn wiring than the new
address reaches the row gate. The read port is decoupled, the precharge is on and the output latch
is shut, so no cell or Q moved and every bit of the sequence read right, but the race that keeps
every wordline low before a new address reaches its row has no margin left there. At 1.08 V and
above the highest glitch is 4.2 mV.

## Cell margins

At 1.08 V over 100 mismatch samples a corner, run N (schematic cell, volts), the same as run E:

| Corner | Hold mean | Hold sigma | Hold mean - 4 sigma | Write mean | Write sigma | Write mean + 4 sigma |
|---|---|---|---|---|---|---|
| tt | 0.4421 | 0.0088 | 0.4071 | 0.5638 | 0.0190 | 0.6396 |
| ss_cold | 0.4854 | 0.0059 | 0.4618 | 0.6546 | 0.0186 | 0.7291 |
| ff_hot | 0.3673 | 0.0102 | 0.3264 | 0.4466 | 0.0191 | 0.5232 |
| sf_cold | 0.4655 | 0.0061 | 0.4412 | 0.6384 | 0.0187 | 0.7133 |
| fs_hot | 0.3820 | 0.0105 | 0.3402 | 0.4627 | 0.0190 | 0.5389 |

These are DC margins of one cell, so the extracted couplings of the dense layout do not enter them.

## Read and write times of the column

Over the column's 20 mismatch samples a corner, run N, from
`python3 scripts/column_spread.py build/signoff/column` (CI prints it), with run K's means beside.
Times run from RWL or WL at half supply to Q, the latch input node or the storage node at half
supply; precharge runs from pre_n falling to RBL at 90%.

| Corner | Figure | Mean (ns) | Sigma (ns) | Least (ns) | Greatest (ns) | Run K mean (ns) |
|---|---|---|---|---|---|---|
| ss_cold | read of a 1 | 1.0593 | 0.0257 | 1.0082 | 1.1268 | 1.1213 |
| ss_cold | read of a 0 | 0.8876 | 0.0320 | 0.8329 | 0.9464 | 0.9008 |
| ss_cold | latch decision, read of a 1 | 0.7955 | 0.0249 | 0.7470 | 0.8616 | 0.8566 |
| ss_cold | latch decision, read of a 0 | 0.4048 | 0.0063 | 0.3912 | 0.4155 | 0.4036 |
| ss_cold | write of a 1 | 1.3196 | 0.0274 | 1.2687 | 1.3844 | 1.1464 |
| ss_cold | write of a 0 | 0.6867 | 0.0251 | 0.6563 | 0.7346 | 0.6610 |
| ss_cold | sense output | 0.5809 | 0.0220 | 0.5406 | 0.6370 | 0.6402 |
| ss_cold | precharge | 0.5343 | 0.0064 | 0.5213 | 0.5442 | 0.6360 |
| sf_cold | read of a 1 | 0.8702 | 0.0204 | 0.8284 | 0.9259 | 0.9200 |
| sf_cold | read of a 0 | 0.7196 | 0.0258 | 0.6742 | 0.7646 | 0.7261 |
| sf_cold | latch decision, read of a 1 | 0.6569 | 0.0197 | 0.6181 | 0.7112 | 0.7059 |
| sf_cold | latch decision, read of a 0 | 0.3236 | 0.0045 | 0.3138 | 0.3329 | 0.3186 |
| sf_cold | write of a 1 | 1.0560 | 0.0198 | 1.0254 | 1.1031 | 0.9279 |
| sf_cold | write of a 0 | 0.6167 | 0.0203 | 0.5864 | 0.6545 | 0.5997 |
| sf_cold | sense output | 0.4644 | 0.0171 | 0.4317 | 0.5087 | 0.5122 |
| sf_cold | precharge | 0.4341 | 0.0058 | 0.4249 | 0.4525 | 0.5148 |
| fs_hot | read of a 1 | 0.8274 | 0.0130 | 0.8003 | 0.8596 | 0.8579 |
| fs_hot | read of a 0 | 0.7621 | 0.0257 | 0.7179 | 0.8101 | 0.7714 |
| fs_hot | latch decision, read of a 1 | 0.5767 | 0.0126 | 0.5520 | 0.6089 | 0.6061 |
| fs_hot | latch decision, read of a 0 | 0.4172 | 0.0067 | 0.4024 | 0.4306 | 0.4153 |
| fs_hot | write of a 1 | 1.2733 | 0.0216 | 1.2342 | 1.3111 | 1.1602 |
| fs_hot | write of a 0 | 0.6830 | 0.0249 | 0.6432 | 0.7490 | 0.7028 |
| fs_hot | sense output | 0.4187 | 0.0109 | 0.4001 | 0.4456 | 0.4496 |
| fs_hot | precharge | 0.6126 | 0.0094 | 0.5914 | 0.6275 | 0.7260 |

The bench drives RWL and WL itself, so these times leave the wordlines' rise out. The reads and the
precharge are faster than in run K because RBL carries 16.7 fF where it carried 20.2 fF. The
writes of a 1 are slower by 0.11 to 0.17 ns, because the storage nodes now carry their Metal3
cross-couple links along the row (q 3.72 fF and qb 3.32 fF of wire, where they carried 2.04 and
2.27 fF), and the 0.15/1.5 um pull-up finishes the write of a 1. The slowest sample still finishes
about 1 ns before the bench drops the wordline.

## Earlier runs

Run S (commit d3c3da4, the same circuit as run T, with the march, leak and race decks under Gear
integration at reltol 1e-3) signed off all three configurations in 27.5 minutes and 142.3
CPU-minutes. Its march at ss_cold took 1349 s and its march at 0.96 V stopped on "timestep too
small" at 219.3 ns, so the stretch row low_supply_stretch was not measured there
(doc/failures.md). Run Q (commit 6b9b302, Gear at reltol 2e-3) was the first CI run on the whole
core extracted: the column and core configurations signed off, and the macro's failed because the
march at ss_cold, the march at 0.96 V and the race bench at ss_cold and sf_cold stopped on
"timestep too small". Run RF is `make register-file` on commit 82d556d, the standard-cell register
file of the datasheet's area table: 18,088 um2 of placed cells in a 27,862 um2 core at 65%
utilization, routed with no violation and no negative slack at the flow's typical corner.

Run N (commit 4f5996e) was the last run on the drawn column with a schematic decoder and line
drivers with estimated wire loads, and runs P, M, K and L came before it. Both configurations
signed off in run N with 1.974 ns at ss_cold and 1.174 ns at tt, 1.108 pJ, 1.129 nA/bit, a wake
peak of 0.068 V, a latch margin of 0.984 ns and the model within 2.69%, in 18.4 minutes and 126.5
CPU-minutes. Against run K, the last run on the 7.2 by 3.8 um cell, the dense cell's column is 27.5
um shorter, so RBL fell from 13.70 to 10.07 fF of wire and WBL from 11.67 to 10.18 fF, while each
wordline carries the cell's Metal3 neighbours (WL 3.32 against 1.85 fF a column, RWL 2.65 against
1.36 fF), for which the read wordline driver went from 2.0 to 4.0 um. The slowest read at ss_cold
came to 1.974 ns against 1.992 ns, the energy to 1.108 against 1.066 pJ, and the column's write of
a 1 at ss_cold to 1.320 against 1.146 ns, because the heavier storage nodes must be pulled through
the trip by the 0.15/1.5 um pull-up.

Outside CI, on the circuit of run N: the crossing runs X5 (every block's shortest bench and the race
bench at the five crossings) and X6 (three routed marches) and run D45 (the routed march with the
clock high for 2.25 ns) read every bit right (doc/crossings.md), and run B3 (`make bitfail` on run
N's samples) puts the macro's fail probability under 1e-6 above 0.967 V at ss_cold. These runs
were not repeated on the drawn core.

Run M (commit 69307b5) was the CI run on the first drawing of the dense cell (1.975 ns at ss_cold,
17.9 minutes, 115.3 CPU-minutes). Run K (commit 9ccc2f2, the 7.2 by 3.8 um cell, 18.0 minutes and
106.5 CPU-minutes) and run L (commit 15b7ca9) are the last runs on the previous cell. Run F2
(`make march-routed` on commit 41b9793) read every bit right at the five corners with every routed
control delay on that cell. Runs J and K gave 1.940 and 1.992 ns at ss_cold on one circuit, which is
the march's own numerical spread at reltol 2e-3.

## CI time by run

Run U took 20.5 minutes of wall time and 131.3 CPU-minutes (user 129.9, sys 1.3, as
`/usr/bin/time` prints them) on eight cores with nothing else running. Its marches spent 858 s
(ff_hot), 911 s (fs_hot), 952 s (tt), 966 s (sf_cold) and 980 s (ss_cold) in their transient
analyses, and the one at 0.96 V 792 s before it stopped at 219.3 ns, together 5,459 s, with the
leak run at 713 s; in run N the six marches and the leak run took 5,821 s. The longest simulation
is therefore within the 20 minutes allowed. The core's configuration takes about 13 CPU-minutes,
its core bench 33 to 41 s a corner and the line-driver bench about 65 s a corner.

Run S took 27.5 minutes and 142.3 CPU-minutes (user 140.9, sys 1.4) with up to four other
simulations on the same cores for part of the run. ngspice's transient analysis times are elapsed
times, so its marches showed 1188 to 1349 s, and their sum with the leak run's 1,046 s exceeded the
run's whole CPU time. Run Q took 24.2 minutes and 145.2 CPU-minutes with three simulations cut short
by their errors. Run N took 18.4 minutes of wall time and 126.5 CPU-minutes, run P 16.7 minutes and
117.5 CPU-minutes, run M 17.9 minutes and 115.3 CPU-minutes, run L 15.9 minutes and 107.6
CPU-minutes, and run K 18.0 minutes and 106.5 CPU-minutes.
