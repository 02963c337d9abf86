# THURA results by run

Run N is `bash .ci/run` in a fresh clone of commit 4f5996e with `CI=true` and an empty HOME, made
on 2026-12-25 on this machine with eight cores. Both configurations signed off:
`signoff run signoff/column.toml` and `signoff run signoff/thura.toml` each ended in SIGNOFF PASS,
and signoff/pending holds no item. `signoff run` runs every bench named here and prints the same
tables, and only its SIGNOFF PASS signs a configuration off. "Extracted" below means that every
column of the macro is the extracted dense-cell column while the decoder and the line drivers are
schematic, which signoff prints as "met on the schematic". Run K, the last run on the previous
7.2 by 3.8 um cell, is given beside run N where the dense cell moved a figure.

## Specification rows

| Row | Limit | Run N | Run K | Worst corner | From |
|---|---|---|---|---|---|
| function_tt | 0 bits | 0 bits | 0 bits | tt | extracted column |
| function | 0 bits | 0 bits at all five corners | 0 bits | all | extracted column |
| read_access | at most 3.5 ns | 1.974 ns (1.767 read path from rwlen_c + 0.207 OpenSTA) | 1.992 ns | ss_cold | extracted column + STA |
| read_access_stretch | at most 2.5 ns | 1.974 ns | 1.992 ns | ss_cold | extracted column + STA |
| low_supply_stretch | 0 bits at 0.96 V | 0 bits | 0 bits | ss_cold 0.96 V | extracted column |
| energy | at most 2.0 pJ | 1.108 pJ on vdd (0.163 pJ on vddl beside it) | 1.066 pJ | tt | extracted column |
| standby_leakage | at most 1.5 nA/bit | 1.129 nA/bit (checkerboard; zeros 0.924, ones 0.964) | 1.132 nA/bit | ff_hot | extracted column |
| hold mean - 4 sigma (five goals) | at least 0.12 V | 0.326 V | 0.326 V | ff_hot | schematic cell, 100 samples |
| write mean + 4 sigma (five goals) | at most 0.85 V | 0.729 V | 0.729 V | ss_cold | schematic cell, 100 samples |
| model_agreement | at most 10% | 2.69% (tt 1.75, ff_hot 1.47, sf_cold 2.56, fs_hot 1.59) | 0.78% | ss_cold | model blocks against one transistor read, extracted column |
| control_bench | 0 failures | 0 of 689,227 checks | 0 | - | Icarus |
| control_reset | 0 unknown outputs | 0 | 0 | - | Icarus |
| control_routing | 0 violations | 0 | 0 | - | the kit's OpenROAD flow |
| control_slack | at least 0 ns | 0.0964 ns (hold, fast; setup 0.983 slow, 1.841 fast, hold 0.129 slow) | 0.0964 ns | fast | OpenSTA on the routed control, 5% derate |

The cell rows are those of run E to the last digit, because the schematic cell did not change. Run
K's model figure came from waves copied out of the reference read, and run N's from the model's own
block decks (doc/datasheet.md, "Read access model").

## Rows of the drawn column

signoff/column.toml, run N: DRC with the kit's KLayout deck and LVS both clean, area 360 um2 from
LVS (557.42 um2 in run K).

| Row | Limit | Run N | From |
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
layout, and each was caught in run N:

| Fault | Patch | Caught by | Figure under the fault |
|---|---|---|---|
| Tail NMOS gates of every cell tied to VDD, schematic and layout alike (the faulted layout passes DRC and LVS) | tests/faults/tail_gates_to_vdd.patch | column_standby at ff_hot | 1.606 nA/bit against 1.01 |
| Keeper drawn 1.0/0.5 um instead of 0.15/2.0 um, schematic and layout alike | tests/faults/wide_keeper.patch | column_read_sf_cold; read_keeper_ratio at sf_cold | 2 wrong reads; a ratio of 1.48 against at least 8 |
| Via1 between each cell's read port and RBL left out | tests/faults/missing_read_via.patch | LVS of the column | LVS mismatch |
| Address latch transparent while CLK is high | tests/faults/transparent_address_latch.patch | control_bench | 36,541 failures |

The keeper was first drawn as the precharge PMOS, but at the precharge's 0.6/0.26 um such a keeper
still read every bit right at sf_cold (doc/failures.md), so the fault keeps the older slip of
1.0/0.5 um.

## Project rows of signoff/thura.toml

| Row | Limit | Run N | Worst corner | From |
|---|---|---|---|---|
| wake_wordlines | at most 0.1 V | 0.068 V (0.040 in run K) | ff_hot | schematic decoder |
| wake_retention | 0 bits | 0 of 560 bits | ff_hot | extracted column |
| control_bit_order | 0 words | 0 words | tt | Verilator control through d_cosim |
| control_races | 0 bits | 0 of 32 bits at all five corners | all | extracted column, routed control delays |
| control_races_low | 0 bits at 0.96 V | 0 of 32 bits | ss_cold 0.96 V | extracted column, routed control delays |
| read_keeper_ratio | at least 8 | 27.3 | sf_cold | model blocks, extracted column |

The wake peak rose with the read wordline driver, whose PMOS is 4.0 um where it was 2.0 um, because
its gate-drain capacitance carries more of the returning row rail onto the clamped wordline.

## March at each corner

Run N, 1.2 V at tt, 1.32 V at ff_hot, 1.08 V elsewhere. The read path runs from rwlen at the
core's pin (rwlen_c) to the slowest Q at half supply. The control delay is OpenSTA's from CLK to
rwlen on the routed control with its wires (SPEF) and each output loaded by its pin of the macro,
on the typical library at 1.2 and 1.32 V and on the slow one at 1.08 V. At 0.96 V no Liberty
applies, and it is the delay of the unrouted path simulated on the kit's standard-cell transistors
in the march deck itself. The latch margin runs from the tightest read's latch decision (the latch
input node at half supply) to len falling at the control's pin, 2.5 ns plus OpenSTA's earliest len
fall after the falling edge (0.180 ns slow, 0.130 ns typical, and 0.095 ns fast, the fast
library's at 1.32 V); the latch itself closes later still, by len's line driver (last column).

| Corner | Errors | Access (ns) | Read path (ns) | Control (ns) | Latch margin (ns) | len line driver (ns) | Energy on vdd (pJ) | Energy on vddl (pJ) | Time points | ngspice run (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.174 | 1.029 | 0.145 | 1.644 | 0.406 | 1.108 | 0.163 | 7,780 | 853 |
| ss_cold | 0 | 1.974 | 1.767 | 0.207 | 0.984 | 0.646 | 0.908 | 0.121 | 7,764 | 883 |
| ss_cold at 0.96 V | 0 | 2.775 | 2.555 | 0.220 (simulated) | - | 0.912 | 0.715 | 0.093 | 7,257 | 855 |
| ff_hot | 0 | 0.848 | 0.703 | 0.145 | 1.881 | 0.287 | 1.379 | 0.202 | 7,623 | 825 |
| sf_cold | 0 | 1.549 | 1.342 | 0.207 | 1.348 | 0.500 | 0.913 | 0.127 | 7,916 | 921 |
| fs_hot | 0 | 1.551 | 1.344 | 0.207 | 1.393 | 0.527 | 0.919 | 0.134 | 7,325 | 851 |

Against run K the read path lost 30 ps at tt and won 18 ps at ss_cold. The stages of the slowest
read (doc/datasheet.md, "Read-window budget") show both moves: rwlen_c to RWL at half supply took
0.287 against 0.266 ns at tt and 0.474 against 0.435 ns at ss_cold, because each wordline carries
21 to 24 fF more across the 16 columns, while RWL to the sense output took 0.731 against 0.773 ns
at ss_cold, because RBL carries 16.7 fF where it carried 20.2 fF. The march's slowest read moves
by up to about 50 ps between runs from its own numerical spread at reltol 2e-3 (runs J and K gave
1.940 and 1.992 ns at ss_cold on one circuit), and the model bench's single reference reads, which
follow one fixed read, took 1.173 ns at tt against 1.177 ns in run K and 1.932 against 1.938 ns at
ss_cold.

## The race bench

Run N, each corner on its own library. The address margin is the time from the last wordline
enable falling to the address moving, at the core's pins, over the three hold races. The time by
which pre_n falls before len is taken at the line drivers' outputs, and that of len_n before pre_n
likewise.

| Condition | Library | Errors | Least address margin (ns) | pre_n before len (ns) | len_n before pre_n (ns) | Highest wordline glitch (mV) | ngspice run (s) |
|---|---|---|---|---|---|---|---|
| tt | typical | 0 | 0.300 | 0.226 to 0.241 | 0.029 to 0.033 | 1.2 | 87 |
| ss_cold | slow | 0 | 0.466 | 0.359 to 0.383 | 0.058 to 0.066 | 4.0 | 87 |
| ff_hot | fast | 0 | 0.197 | 0.159 to 0.172 | 0.019 to 0.020 | 1.7 | 81 |
| sf_cold | slow | 0 | 0.481 | 0.239 to 0.258 | 0.096 to 0.101 | 2.9 | 99 |
| fs_hot | slow | 0 | 0.476 | 0.276 to 0.294 | 0.037 to 0.043 | 3.6 | 81 |
| ss_cold at 0.96 V | slow, stretched by 1.437 | 0 | 0.675 | 0.522 to 0.543 | 0.085 to 0.088 | 3.4 | 84 |

Before each corner took its own library, ff_hot took the typical library's greatest delays on both
sides of a race, and the address moved 0.326 ns after wlen fell in the bench where the fast
library gives 0.211 ns at the control's pins.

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

Run M (commit 69307b5) was the CI run on the first drawing of the dense cell, with its Metal3
tracks 0.21 to 0.23 um apart, RWL at 3.51 fF and WL at 3.92 fF a column, and the read wordline
driver behind an 8 um row header. Both configurations signed off, with 1.975 ns at ss_cold,
1.189 ns at tt, 1.114 pJ, 1.152 nA/bit, a wake peak of 0.077 V and the model within 2.35%, in 17.9
minutes and 115.3 CPU-minutes. The tracks were then spread and the header returned to 4 um
(doc/failures.md).

Outside CI, on the circuit of run N (commit 4f5996e): the crossing runs X5 (every block's shortest
bench and the race bench at the five crossings) and X6 (three routed marches) and run D45 (the
routed march with the clock high for 2.25 ns) read every bit right (doc/crossings.md), and run B3
(`make bitfail` on run N's samples) puts the macro's fail probability under 1e-6 above 0.967 V at
ss_cold (doc/datasheet.md).

Run K (commit 9ccc2f2, the 7.2 by 3.8 um cell, both configurations SIGNOFF PASS, 18.0 minutes and
106.5 CPU-minutes) and run L (commit 15b7ca9, the same figures) are the last runs on the previous
cell. Run F2 (`make march-routed` on commit 41b9793) read every bit right at the five corners with
every routed control delay on that cell, with the access at ss_cold 2.004 ns. Run J (commit
6b92128) gave 1.940 ns at ss_cold on the same circuit as run K's 1.992 ns, which is the march's
own numerical spread. Run H (commit 30aa8fc) took 21.7 minutes and 140.4 CPU-minutes, with marches
of up to 1148 s.

## CI time by run

Run N took 18.4 minutes of wall time and 126.5 CPU-minutes (user 125.0, sys 1.5, as
`/usr/bin/time` prints them) on eight cores. The six march runs spent 5,188 s in their transient
analyses and the leak run 633 s, together about 97 CPU-minutes, within the 100 that the plan
budgets for them. The race bench took about 9 CPU-minutes over its six runs (518 s in ngspice,
against 420 s in run M), over the 8 that the plan budgets, and the model bench about 5.4 over its
five corners (324 s in ngspice, 208 s of it in the five reference reads). The 500 cell samples, the
column configuration with its 60 samples and short benches, the layout checks, the five faults,
the control's flow, the build and the tests take the rest. Run P, a fresh clone of commit 8ddeb4a,
reproduced every figure of run N to the last digit in 16.7 minutes and 117.5 CPU-minutes, with the
marches at 774 to 866 s. Run M took 17.9 minutes and 115.3 CPU-minutes, run L 15.9 minutes and
107.6 CPU-minutes, and run K 18.0 minutes and 106.5 CPU-minutes.
