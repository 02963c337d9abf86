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
| CLK | in | Clock, 200 MHz, 50% duty cycle (the read must reach the output latch before it closes, 0.4 ns after the falling edge) |
| RST_N | in | Asynchronous reset, active low. Clock the macro while it is low. A reset during a write leaves that word undefined |
| MEN | in | Macro enable. Low enters standby at the next rising edge |
| WE, RE | in | Write and read requests, sampled at the rising edge. A write wins if both are set |
| A[3:0] | in | Word address, sampled at the rising edge |
| D[15:0] | in | Write data, sampled at the rising edge |
| Q[15:0] | out | Read data, valid at most 2.73 ns after the rising edge of the read cycle (ss_cold) and held until the next read |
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
(run E). The picture below is KLayout's rendering (`make layout-png`).

<img src="doc/thura_column.png" alt="Drawn THURA column" width="90">

The column is extracted with capacitance only, and every column of the array in the march and
leak benches is that extracted netlist. The decoder, the line drivers and the cell bench stay
schematic, with junction areas and estimated wire loads for the wires outside the column.

## Results

Run E is `bash .ci/run` in a fresh clone of commit 1067d33 with `CI=true` and an empty HOME,
made on 2026-12-24 on this machine with eight cores. Both configurations signed off:
`signoff run signoff/column.toml` and `signoff run signoff/thura.toml` each ended in SIGNOFF PASS.
`signoff run` runs every bench named here and prints the same tables, and only its SIGNOFF PASS
signs a configuration off. "extracted" below means that every column of the macro is the
extracted layout while the decoder and line drivers are schematic, which signoff prints as "met on
the schematic". The datasheet, doc/datasheet.md, gives the same figures for a user of the macro,
with the read-window budget, the area and the bit-fail probability against supply. Run G, the same
run on commit 0852b6e, whose benches are those of run E, gave the same figures, both verdicts
SIGNOFF PASS again.

Specification rows, run E:

| Row | Limit | Figure | Worst corner | From | Status |
|---|---|---|---|---|---|
| function_tt | 0 bits | 0 bits | tt | extracted column | met |
| function | 0 bits | 0 bits at all five corners | all | extracted column | met |
| read_access | at most 3.5 ns | 2.730 ns (2.132 read path + 0.598 OpenSTA on the routed control) | ss_cold | extracted column + STA | met |
| read_access_stretch | at most 2.5 ns | 2.730 ns | ss_cold | extracted column + STA | missed (stretch, listed in signoff/pending) |
| low_supply_stretch | 0 bits at 0.96 V | 0 bits | ss_cold 0.96 V | extracted column | met (stretch) |
| energy | at most 2.0 pJ | 1.054 pJ on vdd (0.160 pJ on vddl beside it) | tt | extracted column | met |
| standby_leakage | at most 1.5 nA/bit | 1.090 nA/bit (checkerboard; zeros 0.876, ones 0.941) | ff_hot | extracted column | met |
| hold_mean (five rows) | at least 0.12 V | 0.367 V | ff_hot | schematic cell, 100 samples | met |
| hold_sigma (five rows) | no limit | 0.0105 V | fs_hot | schematic cell, 100 samples | measured (stretch) |
| write_mean (five rows) | at most 0.85 V | 0.655 V | ss_cold | schematic cell, 100 samples | met |
| write_sigma (five rows) | no limit | 0.0191 V | ff_hot | schematic cell, 100 samples | measured (stretch) |
| hold mean - 4 sigma (five goals) | at least 0.12 V | 0.326 V | ff_hot | schematic cell | met |
| write mean + 4 sigma (five goals) | at most 0.85 V | 0.729 V | ss_cold | schematic cell | met |
| model_agreement | at most 10% | 9.64% (tt 8.79, ff_hot 7.33, sf_cold 8.65, fs_hot 8.14) | ss_cold | model against one transistor read, extracted column | met |
| control_bench | 0 failures | 0 of 689,227 checks | - | Icarus | met |
| control_reset | 0 unknown outputs | 0 | - | Icarus | met |
| control_routing | 0 violations | 0 | - | the kit's OpenROAD flow | met |
| control_slack | at least 0 ns | 0.111 ns (hold, slow; setup 0.987 slow, 1.843 fast, hold 0.161 fast) | slow | OpenSTA on the routed control, 5% derate | met |

Rows of the drawn column, signoff/column.toml, run E (DRC with the kit's KLayout deck and LVS both
clean):

| Row | Limit | Figure | From | Status |
|---|---|---|---|---|
| column_function | 0 reads | 0 wrong reads at all five corners | extracted column | met |
| column_function_mismatch | 0 reads in each of 20 samples | 0 in every sample at sf_cold and fs_hot | extracted column | met |
| column_function_mismatch_ss_cold | 0 reads in each of 20 samples | 0 in every sample at ss_cold (run B1; not in run E) | extracted column | met |
| column_read_sf_cold | 0 reads | 0 wrong reads, judged on Q alone | extracted column | met |
| column_standby | at most 1.01 nA/bit | 0.928 nA/bit at ff_hot | extracted column | met |
| substrate_tie_distance | at most 20 um (LU.b) | 2.135 um | drawn column, scripts/rule_checks.py | met |
| wide_metal_space | 0 pairs | 0 pairs; no line on Metal1 to Metal5 or TopMetal2 is wide enough for these rules | drawn column, scripts/rule_checks.py | met |

The column_standby limit is the column's share of the plan's leakage budget: 16 cells at 0.7 nA
and 5 nA of periphery, 16.2 nA for 16 bits.

Planted faults, run E. Each is a patch that a copy of the project takes, and each was caught:

| Fault | Patch | Caught by | Figure under the fault |
|---|---|---|---|
| Tail NMOS gates of every cell tied to VDD, schematic and layout alike | tests/faults/tail_gates_to_vdd.patch | column_standby at ff_hot | 1.583 nA/bit against 1.01 |
| Keeper drawn 1.0/0.5 um instead of 0.15/2.0 um, schematic and layout alike | tests/faults/wide_keeper.patch | column_read_sf_cold; read_keeper_ratio at sf_cold | 2 wrong reads; a ratio of 1.48 against at least 8 (the model bench on a copy of commit 98d8c8f with the patch) |
| Via1 between each cell's read port and RBL left out | tests/faults/missing_read_via.patch | LVS of the column | LVS mismatch |
| Address latch transparent while CLK is high | tests/faults/transparent_address_latch.patch | control_bench | 36,541 failures |

Under the wide keeper the model's own terms at sf_cold move as well: the keeper carries 24.5 uA
against the read port's 36.3 uA, where it carried 1.33 uA, so the read to keeper ratio falls from
27.3 to 1.48 against the read_keeper_ratio row's bound of 8 (run M and the model bench on a copy
with the patch at sf_cold, `signoff sim signoff/thura.toml model --corner sf_cold`). The modelled
RBL settles above the sense trip, and the transistors never finish the read either, so the bench
prints no t_read_error_pct and says why. Drawn
1.0 um wide at the keeper's own 2.0 um length, the keeper only slows the column's read of a 1 at
sf_cold from 1.079 to 1.599 ns, and every read still comes out right, which is why the fault takes
the precharge device's length as well.

Project rows of signoff/thura.toml, run E:

| Row | Limit | Figure | Worst corner | From | Status |
|---|---|---|---|---|---|
| wake_wordlines | at most 0.1 V | 0.040 V (tt 0.038, ss_cold 0.038, fs_hot 0.031) | ff_hot | schematic decoder | met |
| wake_retention | 0 bits | 0 of 560 bits | ff_hot | extracted column | met |
| control_bit_order | 0 words | 0 words | tt | Verilator control through d_cosim | met |
| read_keeper_ratio | at least 8 | 27.3 (run M; not in run E) | sf_cold | model blocks, extracted column | met |

March at each corner, run E (1.2 V at tt, 1.32 V at ff_hot, 1.08 V elsewhere). The control delay is
OpenSTA's from CLK to rwlen on the routed control with its wires (SPEF) and each output loaded by
its pin of the macro, on the typical library at 1.2 and 1.32 V and on the slow one at 1.08 V. At
0.96 V no Liberty applies, and it is the delay of the unrouted path simulated on the kit's
standard-cell transistors in the march deck itself. The model's access comes from the model bench
of the same run.

| Corner | Errors | Access (ns) | Read path (ns) | Control (ns) | Model access (ns) | Energy on vdd (pJ) | Energy on vddl (pJ) | ngspice run (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.659 | 1.276 | 0.383 | 1.481 | 1.054 | 0.160 | 1079 |
| ss_cold | 0 | 2.730 | 2.132 | 0.598 | 2.396 | 0.857 | 0.118 | 1156 |
| ss_cold at 0.96 V | 0 | 3.518 | 3.054 | 0.464 (simulated) | - | 0.670 | 0.088 | 1087 |
| ff_hot | 0 | 1.316 | 0.933 | 0.383 | 1.181 | 1.314 | 0.197 | 1012 |
| sf_cold | 0 | 2.310 | 1.712 | 0.598 | 2.042 | 0.871 | 0.123 | 1088 |
| fs_hot | 0 | 2.325 | 1.727 | 0.598 | 2.031 | 0.872 | 0.128 | 1068 |

The model is compared with one transistor read of its own on the march's path (model_agreement),
which gave 1.623, 2.652, 1.275, 2.235 and 2.211 ns at the five corners, and it runs 7 to 10% low
against it at every corner. The datasheet gives its terms.

The march in CI gives every control output the same 10 ps bridge delay. Run F is the same CI run
on commit e3d3494, whose march and leak benches gave each control output its routed rise and fall
delay ahead of its bridge (slow library at 1.08 V, typical at 1.2 and 1.32 V, the slow delays
stretched by 1.437 at 0.96 V), as `make march-routed` now does outside CI. Both configurations
signed off and every bit was read right:

| Corner | Errors | Access (ns) | Read path from the delayed rwlen (ns) | Energy on vdd (pJ) | ngspice run (s) |
|---|---|---|---|---|---|
| tt | 0 | 1.654 | 1.271 | 1.072 | 1561 |
| ss_cold | 0 | 2.581 | 1.982 | 0.865 | 1607 |
| ss_cold at 0.96 V | 0 | 3.682 (0.463 simulated control) | 3.219 | 0.675 | 1474 |
| ff_hot | 0 | 1.333 | 0.950 | 1.358 | 1516 |
| sf_cold | 0 | 2.207 | 1.608 | 0.884 | 1599 |
| fs_hot | 0 | 2.216 | 1.618 | 0.885 | 1508 |

The leak bench of run F read all 560 bits right after each wake. With the routed delays the slowest
read at ss_cold is 0.15 ns shorter from its rwlen edge, and at 0.96 V 0.17 ns longer, where pre_n
rises after rwlen. Each access adds the control delay to the read from the bench's own rwlen edge,
which now lies where the routed delay puts it. At 0.96 V the control delay added is the simulated
unrouted path (0.463 ns) while the stretched routed one is 0.860 ns, which would make that access
4.08 ns. Run F took 29.3 minutes and 193.0 CPU-minutes, with
marches of 1474 to 1607 s, over what CI allows, which is why CI keeps the 10 ps bridges and the
item stands in signoff/pending as control_skew.

At 0.96 V the slowest Q crosses half the supply 3.05 ns after the rwlen edge, after len has
fallen at the end of the 2.5 ns high phase, and every bit is still right before the next rising
edge: the latch had passed its trip point when it closed and finished the flip on its own. That
read has no margin left, and the 0.96 V row is a stretch row.

Cell margins at 1.08 V over 100 mismatch samples a corner, run E (schematic cell, volts):

| Corner | Hold mean | Hold sigma | Hold mean - 4 sigma | Write mean | Write sigma | Write mean + 4 sigma |
|---|---|---|---|---|---|---|
| tt | 0.4421 | 0.0088 | 0.4071 | 0.5638 | 0.0190 | 0.6396 |
| ss_cold | 0.4854 | 0.0059 | 0.4618 | 0.6546 | 0.0186 | 0.7291 |
| ff_hot | 0.3673 | 0.0102 | 0.3264 | 0.4466 | 0.0191 | 0.5232 |
| sf_cold | 0.4655 | 0.0061 | 0.4412 | 0.6384 | 0.0187 | 0.7133 |
| fs_hot | 0.3820 | 0.0105 | 0.3402 | 0.4627 | 0.0190 | 0.5389 |

Read and write times of the extracted column over its 20 mismatch samples, run E, from
`python3 scripts/column_spread.py build/signoff/column` (CI prints it). Times run from RWL or WL
at half supply to Q or the storage node at half supply; precharge runs from pre_n falling to RBL
at 90%.

| Corner | Figure | Mean (ns) | Sigma (ns) | Least (ns) | Greatest (ns) |
|---|---|---|---|---|---|
| sf_cold | read of a 1 | 1.0914 | 0.0277 | 1.0187 | 1.1454 |
| sf_cold | read of a 0 | 0.7933 | 0.0401 | 0.7323 | 0.8779 |
| sf_cold | write of a 1 | 0.9324 | 0.0126 | 0.9078 | 0.9555 |
| sf_cold | write of a 0 | 0.6140 | 0.0219 | 0.5755 | 0.6518 |
| sf_cold | sense output | 0.5423 | 0.0240 | 0.4997 | 0.6018 |
| sf_cold | precharge | 0.5954 | 0.0059 | 0.5849 | 0.6081 |
| fs_hot | read of a 1 | 1.0398 | 0.0178 | 0.9935 | 1.0727 |
| fs_hot | read of a 0 | 0.8578 | 0.0421 | 0.7913 | 0.9422 |
| fs_hot | write of a 1 | 1.1663 | 0.0151 | 1.1361 | 1.2009 |
| fs_hot | write of a 0 | 0.7176 | 0.0262 | 0.6657 | 0.7612 |
| fs_hot | sense output | 0.4721 | 0.0162 | 0.4434 | 0.5101 |
| fs_hot | precharge | 0.8654 | 0.0084 | 0.8494 | 0.8798 |

The crossings outside the five corners (slow and hot, fast at the low supply, slow at the high
supply and cold, and each wire corner against the opposite device corner) are in
doc/crossings.md. They were run before the march lost two reset cycles and an idle one, and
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

It runs one simulation, at tt and 1.2 V, which takes about 18 minutes. ngspice prints nothing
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
| `make march-routed` | The march with every control output's routed delays, at the five corners (MARCH_ROUTED_CORNERS), about 27 minutes a run |
| `make crossings` | The runs outside the five corners |
| `make pin-caps` | The pin capacitance of the core inputs, for the OpenSTA loads |
| `make control-skew` | The falling-edge skew of the unrouted control |

## CI time

Run H, the last clean CI run, is the same run on commit 30aa8fc. Both verdicts were SIGNOFF PASS
with the same figures, and it took 21.7 minutes of wall time and 140.4 CPU-minutes (user 138.9,
sys 1.6, as `time` prints them) on eight cores, within the 150 CPU-minutes allowed. Its longest
simulation, a march, took 1148 s, within the 20 minutes allowed for one. Run G took 21.4 minutes
and 139.4 CPU-minutes, and its march at ss_cold 1133 s.
Run E took 22.0 minutes and 143.7 CPU-minutes with the same benches. In run G the six march runs
took 969 to 1133 s each and the leak run 866 s, together about 105 CPU-minutes. The model bench
takes about 5 CPU-minutes over its five corners, most of it in its one transistor read of the
whole core, and the control's flow about 1.3. The 500 cell samples, the column configuration
with its 40 samples and its short benches, the layout checks, the four faults, the build and the
tests take the rest. The leak bench reads every word back only after the standby of all zeros
and all ones, which brought it from 1008 s (run D) to about 870 s. A Newton iteration of the march
costs about 32 ms here, most of it in the 3,300 PSP transistors, and the extracted column's 1,067
capacitors add about 15%.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a file. thura_core.sp is written by scripts/gen_core.py |
| rtl/ | Access control in SystemVerilog, and its wrapper for d_cosim |
| benches/ | ngspice testbenches. march.sp, leak.sp and the three column decks are written by scripts |
| layout/ | The Magic script that draws the column |
| runs/ | Configurations and records of the runs outside CI: the crossings, the pin capacitance and the bit-fail sweep |
| model/ | The read access model with its decks, and the bit-fail model |
| flow/ | The control's configuration and constraints for the kit's OpenROAD flow |
| scripts/ | Netlist and bench generators, measurements, synthesis and STA scripts |
| signoff/ | Sign-off configurations of the macro and the drawn column, the locked limits and the pending list |
| tests/cases/ | Tests of the project's own measurements and models |
| tests/control/ | The control's self-checking Icarus bench and its reset test |
| tests/faults/ | Planted faults, each a patch that says it is a deliberate test bug |
| doc/ | Datasheet, design review table, crossing runs, the record of design failures and the plots |
