# THURA

THURA is a 16-word by 16-bit SRAM macro on IHP SG13G2, meant as a register-file bank beside a
processor or accelerator datapath. Each bit is a tail-gated cell: every pull-down of the
cross-coupled pair is two stacked NMOS gated by the opposite storage node, which cuts the standby
leakage by the stack effect. A differential write port on WL and a decoupled single-ended read
port on RWL keep reads from disturbing the cell. One 200 MHz clock and one supply (1.08 to
1.32 V) run the whole macro.

```
 CLK RST_N MEN WE RE A[3:0] D[15:0]
   |
   v                          a_q[3:0], wlen, rwlen, slp (wlen and rwlen through thura_line_drivers)
 +---------------------+     +---------------------------------------------+
 | thura_control (SV)  |---->| thura_decoder: predecode, 16 row gates,     |
 | latches, data flops |     | WL and RWL drivers, slp header and clamps   |
 | phase enables       |     +---------------------------------------------+
 | standby flag        |                | WL[15:0] RWL[15:0]
 +---------------------+                v
   | d_q[15:0]             +--------------+--------------+-- ... --+
   | pre_n wen len slp     | thura_column | thura_column |  x16    |
   +---------------------->| 16 cells     |              |         |
     (thura_line_drivers)  | precharge    |              |         |
                           | write driver |              |         |
                           | read sense   |              |         |
                           +------+-------+------+-------+---------+
                                  Q[0]          Q[1]   ...   Q[15]
```

The address and the requests pass negative-level latches, so they settle while CLK is low, and the
data is captured by rising-edge flip-flops. While CLK is high the control raises one set of phase
enables. A write raises `wlen` and `wen`, so the selected WL opens the cells onto the write
bitlines. A read raises `pre_n`, `rwlen` and `len`, so the selected RWL discharges each read
bitline (RBL) whose cell holds a one on its read driver, the skewed sense inverter flips, and the
output latch follows it. At the falling edge every enable drops, the output latch holds Q, and
precharge starts again. MEN low puts the macro in standby at the next rising edge: `slp` parks every
RBL at 0 V, switches off the row periphery behind one PMOS header, clamps every wordline low and
gates the line drivers. The first cycle after MEN rises restores the rails and ignores any access.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Clock, 200 MHz. The clock must stay high for at least 2.25 ns (45%), so that the read reaches the output latch before it closes |
| RST_N | in | Asynchronous reset, active low. Clock the macro while it is low. A reset during a write leaves that word undefined |
| MEN | in | Macro enable. Low enters standby at the next rising edge |
| WE, RE | in | Write and read requests, sampled at the rising edge. A write wins if both are set |
| A[3:0] | in | Word address, sampled at the rising edge |
| D[15:0] | in | Write data, sampled at the rising edge |
| Q[15:0] | out | Read data, valid at most 1.99 ns after the rising edge of the read cycle (ss_cold) and held until the next read |
| VDD, VSS | supply | Core supply 1.08 to 1.32 V |

Inputs may move 0.3 ns after the rising edge, as a datapath register launches them, and a word may
be read in the cycle right after it is written.

## The drawn column

Each thura_column (16 cells, precharge with keeper and park device, write driver, read sense with
its latch) is drawn in Magic by layout/thura_column.tcl from the kit's device generators, and
`make layout` writes build/thura_column.gds. Cells are 7.2 by 3.8 um, odd rows are mirrored so
that neighbours share their rails and the substrate-tie and N-tap strips under them (a tie every
7.6 um), the two halves of each cell are mirror images, and WL, RWL and the periphery's control
lines run on Metal3 from edge to edge, so that 16 columns abut into the array. The column is
7.2 by 77.4 um, with the periphery in the bottom 16 um, and LVS gives its area as 557.42 um2
(run K). The picture below is KLayout's rendering (`make layout-png`).

<img src="doc/thura_column.png" alt="Drawn THURA column" width="90">

The column is extracted with capacitance only, and every column of the array in the march and
leak benches is that extracted netlist. The decoder, the line drivers and the cell bench stay
schematic, with junction areas and estimated wire loads for the wires outside the column.

## Results

Run K is `bash .ci/run` in a fresh clone of commit 9ccc2f2 with `CI=true` and an empty HOME, made
on 2026-12-25 on this machine with eight cores. Both configurations signed off:
`signoff run signoff/column.toml` and `signoff run signoff/thura.toml` each ended in SIGNOFF PASS,
and signoff/pending holds no item. `signoff run` runs every bench named here and prints the same
tables, and only its SIGNOFF PASS signs a configuration off. "extracted" below means that every
column of the macro is the extracted layout while the decoder and line drivers are schematic,
which signoff prints as "met on the schematic". The datasheet, doc/datasheet.md, gives the same
figures for a user of the macro, with the read-window budget, the area and the bit-fail
probability against supply. The commits after 9ccc2f2 change the documents, the read-worst plot
and the code that finds crossings in the read check and types the column bench, and run L on
commit 15b7ca9 gave every figure of run K again.

Specification rows, run K:

| Row | Limit | Figure | Worst corner | From | Status |
|---|---|---|---|---|---|
| function_tt | 0 bits | 0 bits | tt | extracted column | met |
| function | 0 bits | 0 bits at all five corners | all | extracted column | met |
| read_access | at most 3.5 ns | 1.992 ns (1.785 read path from rwlen_c + 0.207 OpenSTA on the routed control) | ss_cold | extracted column + STA | met |
| read_access_stretch | at most 2.5 ns | 1.992 ns | ss_cold | extracted column + STA | met (stretch) |
| low_supply_stretch | 0 bits at 0.96 V | 0 bits | ss_cold 0.96 V | extracted column | met (stretch) |
| energy | at most 2.0 pJ | 1.066 pJ on vdd (0.163 pJ on vddl beside it) | tt | extracted column | met |
| standby_leakage | at most 1.5 nA/bit | 1.132 nA/bit (checkerboard; zeros 0.931, ones 0.969) | ff_hot | extracted column | met |
| hold_mean (five rows) | at least 0.12 V | 0.367 V | ff_hot | schematic cell, 100 samples | met |
| hold_sigma (five rows) | no limit | 0.0105 V | fs_hot | schematic cell, 100 samples | measured (stretch) |
| write_mean (five rows) | at most 0.85 V | 0.655 V | ss_cold | schematic cell, 100 samples | met |
| write_sigma (five rows) | no limit | 0.0191 V | ff_hot | schematic cell, 100 samples | measured (stretch) |
| hold mean - 4 sigma (five goals) | at least 0.12 V | 0.326 V | ff_hot | schematic cell | met |
| write mean + 4 sigma (five goals) | at most 0.85 V | 0.729 V | ss_cold | schematic cell | met |
| model_agreement | at most 10% | 0.78% (tt 0.23, ff_hot 0.17, sf_cold 0.76, fs_hot 0.25) | ss_cold | model against one transistor read, extracted column | met |
| control_bench | 0 failures | 0 of 689,227 checks | - | Icarus | met |
| control_reset | 0 unknown outputs | 0 | - | Icarus | met |
| control_routing | 0 violations | 0 | - | the kit's OpenROAD flow | met |
| control_slack | at least 0 ns | 0.0964 ns (hold, fast; setup 0.983 slow, 1.841 fast, hold 0.129 slow) | fast | OpenSTA on the routed control, 5% derate | met |

The cell rows are those of run E to the last digit, because the cell did not change.

Rows of the drawn column, signoff/column.toml, run K (DRC with the kit's KLayout deck and LVS both
clean, area 557.42 um2 from LVS):

| Row | Limit | Figure | From | Status |
|---|---|---|---|---|
| column_function | 0 reads | 0 wrong reads at all five corners | extracted column | met |
| column_function_mismatch | 0 reads in each of 20 samples | 0 in every sample at sf_cold and fs_hot | extracted column | met |
| column_function_mismatch_ss_cold | 0 reads in each of 20 samples | 0 in every sample at ss_cold | extracted column | met |
| column_read_sf_cold | 0 reads | 0 wrong reads, judged on Q alone | extracted column | met |
| column_standby | at most 1.01 nA/bit | 0.956 nA/bit at ff_hot | extracted column | met |
| substrate_tie_distance | at most 20 um (LU.b) | 4.272 um | drawn column, scripts/rule_checks.py | met |
| wide_metal_space | 0 pairs | 0 pairs; no line on Metal1 to Metal5 or TopMetal2 is wide enough for these rules | drawn column, scripts/rule_checks.py | met |

The column_standby limit is the column's share of the plan's leakage budget: 16 cells at 0.7 nA
and 5 nA of periphery, 16.2 nA for 16 bits. column_function_mismatch_ss_cold is a project row
beside the locked mismatch row, because the read window is tightest at ss_cold and the bit-fail
sweep needs the spread of the latch decision there.

Planted faults, run K. Each is a patch that a copy of the project takes, and each was caught:

| Fault | Patch | Caught by | Figure under the fault |
|---|---|---|---|
| Tail NMOS gates of every cell tied to VDD, schematic and layout alike | tests/faults/tail_gates_to_vdd.patch | column_standby at ff_hot | 1.611 nA/bit against 1.01 |
| Keeper drawn 1.0/0.5 um instead of 0.15/2.0 um, schematic and layout alike | tests/faults/wide_keeper.patch | column_read_sf_cold; read_keeper_ratio at sf_cold | 2 wrong reads; a ratio of 1.48 against at least 8 |
| Via1 between each cell's read port and RBL left out | tests/faults/missing_read_via.patch | LVS of the column | LVS mismatch |
| Address latch transparent while CLK is high | tests/faults/transparent_address_latch.patch | control_bench | 36,541 failures |

Under the wide keeper the model's own terms at sf_cold move as well: the keeper carries 24.5 uA
against the read port's 36.3 uA, where it carried 1.33 uA, so the read to keeper ratio falls from
27.3 to 1.48 against the read_keeper_ratio row's bound of 8. The modelled RBL settles above the
sense trip, and the transistors never finish the read either, so the model bench says so and
prints no t_read_error_pct. The keeper was first drawn as the precharge PMOS, but at the precharge's
new 0.6/0.26 um such a keeper still read every bit right at sf_cold (doc/failures.md), so the fault
keeps the older slip of 1.0/0.5 um. Drawn 1.0 um wide at the keeper's own 2.0 um length, the keeper
only slowed the column's read of a 1 at sf_cold from 1.079 to 1.599 ns in run E's column, and every
read still came out right.

Project rows of signoff/thura.toml, run K:

| Row | Limit | Figure | Worst corner | From | Status |
|---|---|---|---|---|---|
| wake_wordlines | at most 0.1 V | 0.040 V | ff_hot | schematic decoder | met |
| wake_retention | 0 bits | 0 of 560 bits | ff_hot | extracted column | met |
| control_bit_order | 0 words | 0 words | tt | Verilator control through d_cosim | met |
| control_races | 0 bits | 0 of 32 bits at all five corners | all | extracted column, routed control delays | met |
| control_races_low | 0 bits at 0.96 V | 0 of 32 bits | ss_cold 0.96 V | extracted column, routed control delays | met |
| read_keeper_ratio | at least 8 | 27.3 | sf_cold | model blocks, extracted column | met |

The race bench (benches/races.sp, typed by scripts/gen_races.py) runs the whole core with every
column extracted and every control output given its own routed rise and fall delay: the slow
library's at 1.08 V, the typical one's at 1.2 and 1.32 V, and the slow ones stretched by 1.437 at
0.96 V. It writes zeros to row 0 and ones to row 15, reads row 0 at once after the write of row 15
and then writes row 15 again, and ends with a read of row 15 that changes every bit of Q. A
wordline enable still high when the address moves would write ones into row 0 or read row 15 in
place of row 0, and a latch still open when the precharged RBL reaches it would lose the read of
ones. Every bit was right at all six conditions, each run took about a minute, and the highest
glitch on a watched wordline was 0.0035 V. Inside the core the precharge starts 0.15 to
0.54 ns before len falls at the columns (precharge_lead printed by the bench), because pre_n's line
driver is faster than len's, and the latch still holds: the precharged RBL needs longer than that
to pull the sense output back through the latch. Decks with a late enable, made outside CI on copies
of the bench at tt while it was written, failed as they should: wordline enables 1 ns late gave 16 bit errors, and len,
rwlen and pre_n 2 ns late gave 16 errors, while len alone 1 ns late still read every bit right.

March at each corner, run K (1.2 V at tt, 1.32 V at ff_hot, 1.08 V elsewhere). The read path runs
from rwlen at the core's pin (rwlen_c) to the slowest Q at half supply. The control delay is
OpenSTA's from CLK to rwlen on the routed control with its wires (SPEF) and each output loaded by
its pin of the macro, on the typical library at 1.2 and 1.32 V and on the slow one at 1.08 V. At
0.96 V no Liberty applies, and it is the delay of the unrouted path simulated on the kit's
standard-cell transistors in the march deck itself. The latch margin runs from the tightest read's
latch decision (the latch input node at half supply) to len falling at the control's pin, 2.5 ns
plus OpenSTA's len fall after the rising edge (0.180 ns slow, 0.130 ns typical); the latch itself
closes later still, by len's line driver (last column). The model's access comes from the model
bench of the same run.

| Corner | Errors | Access (ns) | Read path (ns) | Control (ns) | Latch margin (ns) | len line driver (ns) | Model access (ns) | Energy on vdd (pJ) | Energy on vddl (pJ) | ngspice run (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.144 | 0.999 | 0.145 | 1.668 | 0.409 | 1.174 | 1.066 | 0.163 | 821 |
| ss_cold | 0 | 1.992 | 1.785 | 0.207 | 0.973 | 0.646 | 1.923 | 0.875 | 0.121 | 841 |
| ss_cold at 0.96 V | 0 | 2.837 | 2.617 | 0.220 (simulated) | - | 0.914 | - | 0.697 | 0.093 | 797 |
| ff_hot | 0 | 0.851 | 0.706 | 0.145 | 1.914 | 0.288 | 0.877 | 1.333 | 0.202 | 779 |
| sf_cold | 0 | 1.592 | 1.385 | 0.207 | 1.308 | 0.497 | 1.573 | 0.879 | 0.127 | 860 |
| fs_hot | 0 | 1.479 | 1.272 | 0.207 | 1.477 | 0.526 | 1.539 | 0.884 | 0.134 | 762 |

The model is compared with one transistor read of its own on the march's path (model_agreement),
which gave 1.177, 1.938, 0.878, 1.585 and 1.542 ns at the five corners. The march's slowest read
lies 0.063 ns below to 0.054 ns above that single read, from the numerical spread of the march
noted below and the other bits switching beside it. The datasheet gives the model's terms.

The read access at ss_cold fell from 2.730 ns (run E) to 1.992 ns. The control's clk to rwlen fell
from 0.598 to 0.207 ns at the slow library: the enables are gated from latched access bits with no
port buffers and no clock tree ahead of the gates, each gate is the kit's _2 size, and pre_n has a
latched bit of its own. The stand-in stage that the bench's access counted a second time
(0.123 ns) is gone, because the read is timed from rwlen_c. The precharge PMOS is 0.6/0.26 um, so
RBL starts closer to VDD. The read sense's output PMOS is 0.8/0.26 um and its latch input stage
wider. Each read has two breakpoints ahead of Q's crossing, so the step where the slowest Q crosses
is 16 to 117 ps in run K where it was about 0.25 ns. The latch now decides 0.973 ns before len
falls at the pin at ss_cold, where Q crossed 0.169 ns before it in run E.

Run J, the CI run on commit 6b92128 with one breakpoint a read, gave 1.940 ns at ss_cold (bit 2 of
cycle 82), and run K gives 1.992 ns (bit 14 of the same read). The circuit is the same, so the
52 ps between them is the march's own numerical spread at reltol 2e-3, where the time steps fall
differently; the other corners moved by 17 ps or less. The model's single reference read gives
1.938 ns at ss_cold.

Run F2 is `make march-routed` on commit 41b9793, the march with every control output's routed
rise and fall delay in place of CI's 10 ps bridges, outside CI because its staggered edges take
about 70% more time points (12,300 to 13,200 against about 7,600). Every bit was read right at
the five corners, and at ss_cold the access was 2.004 ns with the latch deciding 0.979 ns before len falls at the pin. The same march at 0.96 V
(ss_cold) is in doc/crossings.md with the crossings, and so is run D45 with the clock high for
2.25 ns.

| Corner | Errors | Access (ns) | Read path from the delayed rwlen_c (ns) | Latch margin (ns) | Energy on vdd (pJ) |
|---|---|---|---|---|---|
| tt | 0 | 1.185 | 1.040 | 1.644 | 1.092 |
| ss_cold | 0 | 2.004 | 1.797 | 0.979 | 0.912 |
| ff_hot | 0 | 0.896 | 0.751 | 1.884 | 1.408 |
| sf_cold | 0 | 1.566 | 1.359 | 1.343 | 0.913 |
| fs_hot | 0 | 1.516 | 1.309 | 1.437 | 0.918 |

Cell margins at 1.08 V over 100 mismatch samples a corner, run K (schematic cell, volts):

| Corner | Hold mean | Hold sigma | Hold mean - 4 sigma | Write mean | Write sigma | Write mean + 4 sigma |
|---|---|---|---|---|---|---|
| tt | 0.4421 | 0.0088 | 0.4071 | 0.5638 | 0.0190 | 0.6396 |
| ss_cold | 0.4854 | 0.0059 | 0.4618 | 0.6546 | 0.0186 | 0.7291 |
| ff_hot | 0.3673 | 0.0102 | 0.3264 | 0.4466 | 0.0191 | 0.5232 |
| sf_cold | 0.4655 | 0.0061 | 0.4412 | 0.6384 | 0.0187 | 0.7133 |
| fs_hot | 0.3820 | 0.0105 | 0.3402 | 0.4627 | 0.0190 | 0.5389 |

Read and write times of the extracted column over its 20 mismatch samples a corner, run K, from
`python3 scripts/column_spread.py build/signoff/column` (CI prints it). Times run from RWL or WL
at half supply to Q, the latch input node or the storage node at half supply; precharge runs from
pre_n falling to RBL at 90%.

| Corner | Figure | Mean (ns) | Sigma (ns) | Least (ns) | Greatest (ns) |
|---|---|---|---|---|---|
| ss_cold | read of a 1 | 1.1213 | 0.0298 | 1.0652 | 1.1661 |
| ss_cold | read of a 0 | 0.9008 | 0.0442 | 0.8098 | 1.0024 |
| ss_cold | latch decision, read of a 1 | 0.8566 | 0.0305 | 0.8030 | 0.9035 |
| ss_cold | latch decision, read of a 0 | 0.4036 | 0.0083 | 0.3891 | 0.4171 |
| ss_cold | write of a 1 | 1.1464 | 0.0221 | 1.1037 | 1.2038 |
| ss_cold | write of a 0 | 0.6610 | 0.0342 | 0.6081 | 0.7208 |
| ss_cold | sense output | 0.6402 | 0.0298 | 0.5939 | 0.6872 |
| ss_cold | precharge | 0.6360 | 0.0128 | 0.6142 | 0.6555 |
| sf_cold | read of a 1 | 0.9200 | 0.0224 | 0.8792 | 0.9597 |
| sf_cold | read of a 0 | 0.7261 | 0.0349 | 0.6523 | 0.8066 |
| sf_cold | latch decision, read of a 1 | 0.7059 | 0.0228 | 0.6671 | 0.7468 |
| sf_cold | latch decision, read of a 0 | 0.3186 | 0.0058 | 0.3083 | 0.3280 |
| sf_cold | write of a 1 | 0.9279 | 0.0171 | 0.8932 | 0.9678 |
| sf_cold | write of a 0 | 0.5997 | 0.0277 | 0.5486 | 0.6509 |
| sf_cold | sense output | 0.5122 | 0.0227 | 0.4783 | 0.5476 |
| sf_cold | precharge | 0.5148 | 0.0066 | 0.5030 | 0.5262 |
| fs_hot | read of a 1 | 0.8579 | 0.0148 | 0.8334 | 0.8853 |
| fs_hot | read of a 0 | 0.7714 | 0.0347 | 0.6972 | 0.8512 |
| fs_hot | latch decision, read of a 1 | 0.6061 | 0.0144 | 0.5836 | 0.6356 |
| fs_hot | latch decision, read of a 0 | 0.4153 | 0.0074 | 0.4002 | 0.4276 |
| fs_hot | write of a 1 | 1.1602 | 0.0225 | 1.1264 | 1.2146 |
| fs_hot | write of a 0 | 0.7028 | 0.0254 | 0.6659 | 0.7515 |
| fs_hot | sense output | 0.4496 | 0.0143 | 0.4305 | 0.4711 |
| fs_hot | precharge | 0.7260 | 0.0108 | 0.7072 | 0.7466 |

The crossings outside the five corners (slow and hot, fast at the low supply, slow at the high
supply and cold, and each wire corner against the opposite device corner) are in
doc/crossings.md, with the marches there given every routed control delay (runs X3 and X4), and
nothing failed there.

## Supplies in the testbenches

The testbenches feed the macro from `vdd` and put a second source, `vddl`, at the same voltage
beside it. `vdd` powers every transistor of THURA, including the drivers of wlen, rwlen, pre_n,
wen, len and slp, and the energy and standby leakage rows read `vdd` alone. `vddl` powers only the
clock receiver and one stand-in for each control output, each built as the output stage of the
standard cell that drives that output in the synthesized control. The march bench prints
energy_vddl_pj beside energy_pj, and the leak bench prints leak_vddl_na_per_bit beside
leak_na_per_bit. The control logic's own standby leakage is not in these figures; the datasheet gives an estimate of it.

## Building and running

You need the IHP SG13G2 PDK in the folder that `$PDK_ROOT` names and OpenROAD-flow-scripts in the
flow folder that `$FLOW_HOME` names (both must be set), ngspice with XSPICE and OSDI, Verilator,
Yosys, OpenROAD, OpenSTA (`sta`), Icarus Verilog, Magic, netgen, KLayout and Python 3 with the
packages in requirements.txt. The project also needs `signoff`, the sign-off command installed on
this machine. It judges every row of the specification, and its last line is the verdict. Only
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

Run the march bench at the typical corner (errors, energy and access time), building what it needs:

```
python3 -m pip install -r requirements.txt && make march
```

It runs one simulation, at tt and 1.2 V, which takes about 14 minutes. ngspice prints nothing
while it runs, so the command first names its live log,
build/march/tt/spec/march/tt_vdd_1.2/run.log, which grows as the run goes.

Run the project's own tests:

```
python3 -m pip install -r requirements.txt && make test
```

`make march CORNER=ss_cold` runs another corner at its own supply. `make check` runs both sign-off
configurations, and `.ci/run` does everything that CI does. Other targets:

| Target | What it does |
|---|---|
| `make layout`, `make layout-png` | Draws the column, and renders doc/thura_column.png |
| `make control-flow` | Places and routes the control in the kit's OpenROAD flow and times it at slow and fast |
| `make read-model` | The read model against its transistor read at all five corners (about 5 CPU-minutes) |
| `make bitfail` | Bit-fail probability against supply from a sign-off run's samples (BITFAIL_SAMPLES, default build/signoff), recorded in runs/bitfail.toml and plotted in doc/bitfail.png |
| `make butterfly`, `make read-worst` | The datasheet's butterfly and worst-corner read |
| `make march-routed` | The march with every control output's routed delays, at the five corners (MARCH_ROUTED_CORNERS), about 26 minutes a run |
| `make march-duty` | The routed march at ss_cold with the clock high for 2.25 ns, with its latch margin |
| `make control-leak` | The control's standby current on the kit's standard-cell transistors at ff and 105 C, an estimate |
| `make crossings` | The runs outside the five corners |
| `make pin-caps` | The pin capacitance of the core inputs, for the OpenSTA loads |
| `make control-skew` | The falling-edge skew of the unrouted control |

## CI time

Run L, the last clean CI run, is `bash .ci/run` in a fresh clone of commit 15b7ca9, made like
run K, whose figures it reproduced to the last digit, both verdicts SIGNOFF PASS. It took
15.9 minutes of wall time and 107.6 CPU-minutes (user 106.5, sys 1.1, as `/usr/bin/time` prints
them) on eight cores, within the 150 CPU-minutes allowed and about 27 CPU-minutes short of the
135 that leave room for the drawn core. Its longest simulation, the march at sf_cold, spent 796 s
in its transient analysis, within the 20 minutes allowed for one. The six march runs spent
4,512 s in their transient analyses and the leak run 572 s, together about 85 CPU-minutes. The
race bench takes about 6.9 CPU-minutes over its six runs, the model bench about 4.9 over its five
corners (most of it in its one transistor read of the whole core), and the control's flow about
1.3. The 500 cell samples, the column configuration with its 60 samples and short benches, the
layout checks, the six faults, the build and the tests take the rest. Run K took 18.0 minutes and
106.5 CPU-minutes while one more march ran beside it.

Run J, the CI run on commit 6b92128 before the second read breakpoint, took 15.0 minutes and
101.9 CPU-minutes with both configurations SIGNOFF PASS. Run H, the last CI run before these
changes (commit 30aa8fc), took 21.7 minutes and 140.4 CPU-minutes, with marches of up to 1148 s.
The same benches run faster on this machine today than in run H: the unchanged ss_cold march took
7,896 time points in 849 s here, where run E's took 1156 s, and run L's took 7,721 points in
773 s. The leak bench now lets its step grow to 100 ns in standby, which saved about 800 time
points (6,233 in run L against 7,015 with 10 ns) with the same currents to four digits. A Newton
iteration of the leak bench cost about 23 ms here today, most of it in the 3,300 PSP transistors.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a file. thura_core.sp is written by scripts/gen_core.py |
| rtl/ | Access control in SystemVerilog, and its wrapper for d_cosim |
| benches/ | ngspice testbenches. march.sp, leak.sp, races.sp and the three column decks are written by scripts |
| layout/ | The Magic script that draws the column |
| runs/ | Configurations and records of the runs outside CI: the crossings, the pin capacitance and the bit-fail sweep |
| model/ | The read access model with its decks, and the bit-fail model |
| flow/ | The control's configuration and constraints for the kit's OpenROAD flow |
| scripts/ | Netlist and bench generators, measurements, synthesis and STA scripts. spice_output.py reads every ngspice table and printed figure |
| signoff/ | Sign-off configurations of the macro and the drawn column, the locked limits and the pending list |
| tests/cases/ | Tests of the project's own measurements and models |
| tests/control/ | The control's self-checking Icarus bench and its reset test |
| tests/faults/ | Planted faults, each a patch that says it is a deliberate test bug |
| doc/ | Datasheet, design review table, crossing runs, the record of design failures and the plots |
