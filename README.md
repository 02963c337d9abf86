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
output latch follows it. At the falling edge every enable drops, `len_n` shuts the output latch's
input PMOS, and the precharge starts again, so a latched 1 is held while RBL returns to the
supply. MEN low puts the macro in standby at the next rising edge: `slp` parks every RBL at 0 V,
switches off the row periphery behind one PMOS header, clamps every wordline low and gates the
line drivers. The first cycle after MEN rises restores the rails and ignores any access.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Clock, 200 MHz. The clock must stay high for at least 2.25 ns (45%), so that the read reaches the output latch before it closes |
| RST_N | in | Asynchronous reset, active low. Clock the macro while it is low. A reset during a write leaves that word undefined |
| MEN | in | Macro enable. Low enters standby at the next rising edge |
| WE, RE | in | Write and read requests, sampled at the rising edge. A write wins if both are set |
| A[3:0] | in | Word address, sampled at the rising edge |
| D[15:0] | in | Write data, sampled at the rising edge |
| Q[15:0] | out | Read data, valid at most 1.98 ns after the rising edge of the read cycle (ss_cold) and held until the next read |
| VDD, VSS | supply | Core supply 1.08 to 1.32 V |

Inputs may move 0.3 ns after the rising edge, as a datapath register launches them, and a word may
be read in the cycle right after it is written.

## The drawn column

Each thura_column (16 cells, precharge with keeper and park device, write driver, read sense with
its latch) is drawn in Magic by layout/thura_column.tcl, and `make layout` writes
build/thura_column.gds. The cell is 7.2 by 2.08 um (14.98 um2). Each half's access, pull-down and
tail devices lie on one active strip along the row (WBL, q, the uncontacted tail node, VSS), and
the read stack is one strip under RBL (VSS, the inner node, RBL). The 1.5 um pull-ups lie along the
row above the strips, and the two halves are mirror images. Odd rows are mirrored, so neighbours
share the VSS, WBL and WBLB contacts and the substrate tie at one edge and the pull-up sources, the
N-well tap and the VDD rail at the other. WL, RWL and the periphery's control lines run on Metal3
from edge to edge, so 16 columns abut into the array. The column is 7.2 by 49.94 um with the
periphery in the bottom 16 um, and LVS gives its area as 360 um2 (run N). The pictures are
KLayout's renderings (`make layout-png`, `make layout-cells-png`): the column, and rows 0 and 1
sharing their upper edge.

<img src="doc/thura_column.png" alt="Drawn THURA column" width="90"> <img src="doc/thura_cells.png" alt="Two mirrored THURA cells" width="400">

The column is extracted with capacitance only, and every column of the array in the march, leak,
race and model benches is that extracted netlist. The decoder, the line drivers and the cell bench
stay schematic, with junction areas and estimated wire loads for the wires outside the column.

The dense cell shortens the bitlines, but it carries five Metal3 tracks in 2.08 um (a VSS line,
RWL, WL and the two cross-couple links), 0.21 to 0.32 um apart, so each wordline runs beside two
others along the whole row. RWL lies between the VSS line and WL, away from both links, so it
couples no more than 0.06 fF into the storage nodes. The extracted wire capacitance of one column,
from the netlist that signoff extracted in run N, against that of the previous 7.2 by 3.8 um cell
(commit 9c4e4e0):

| Net | 7.2 by 3.8 um cell (fF) | Dense cell (fF) | What moved it |
|---|---|---|---|
| RBL | 13.70 | 10.07 | the column is 27.5 um shorter |
| WBL, WBLB | 11.67, 11.61 | 10.18, 9.81 | the column is 27.5 um shorter |
| WL (row 0, row 7) | 1.85, 1.91 | 3.32, 3.33 | the q link (1.13 fF) and RWL (1.06 fF) beside it |
| RWL (row 0, row 7) | 1.36, 1.36 | 2.65, 2.70 | the VSS line (1.29 fF) and WL (1.06 fF) beside it |
| q, qb (row 0) | 2.04, 2.27 | 3.72, 3.32 | each carries its cross-couple link along the row |

The read bitline now carries 16.7 fF with its devices, where it carried 20.2 fF (the model's
C_rbl at tt), so the discharge from RWL to the sense trip is shorter. Across 16 columns each
wordline carries 21 to 24 fF more, which would slow the read wordline's rise, so its driver PMOS
went from 2.0 to 4.0 um (doc/failures.md). The slowest read at ss_cold then came to 1.974 ns
against 1.992 ns before and at tt to 1.174 against 1.144 ns (run N against run K), within the
march's own spread of about 50 ps between runs, and the model bench's single reads took 1.173 and
1.932 ns against 1.177 and 1.938 ns.

The write, which has the whole high phase, keeps its 2.0 um driver. In the column bench, which
drives the wordlines itself, the write of a 1 at ss_cold takes 1.320 ns on average against
1.146 ns, because the heavier storage nodes must be pulled through the trip by the 0.15/1.5 um
pull-up, which finishes a write of a 1.

The extra wordline charge and the wider driver cost about 0.04 pJ an access (1.108 against
1.066 pJ at tt). The wider driver also carries more of the returning row rail onto its clamped
wordline after standby, a wake glitch of 0.068 V against 0.040 V at ff_hot, under the 0.1 V of
the wake_wordlines row. The standby current is 1.129 against 1.132 nA a bit at ff_hot.

## Results

Run N is `bash .ci/run` in a fresh clone of commit 4f5996e with `CI=true` and an empty HOME, made
on 2026-12-25 on this machine with eight cores. Both configurations signed off:
`signoff run signoff/column.toml` and `signoff run signoff/thura.toml` each ended in SIGNOFF PASS,
and signoff/pending holds no item. "Extracted" means that every column of the macro is the drawn
column extracted, while the decoder and the line drivers are schematic, which signoff prints as
"met on the schematic". doc/results.md gives every row, the march at each corner, the planted
faults and the runs before this one, and doc/datasheet.md gives the figures for a user of the
macro.

| Row | Limit | Figure, run N | Worst corner | From |
|---|---|---|---|---|
| function_tt, function | 0 bits | 0 bits at all five corners | all | extracted column |
| read_access | at most 3.5 ns (stretch 2.5 ns) | 1.974 ns (1.767 ns read path from rwlen_c + 0.207 ns OpenSTA on the routed control) | ss_cold | extracted column + STA |
| low_supply_stretch | 0 bits at 0.96 V | 0 bits | ss_cold 0.96 V | extracted column |
| energy | at most 2.0 pJ | 1.108 pJ on vdd | tt | extracted column |
| standby_leakage | at most 1.5 nA/bit | 1.129 nA/bit (every transistor of the core on vdd, the control not included) | ff_hot | extracted column |
| hold margin, mean - 4 sigma | at least 0.12 V | 0.326 V | ff_hot | schematic cell, 100 samples |
| write voltage, mean + 4 sigma | at most 0.85 V | 0.729 V | ss_cold | schematic cell, 100 samples |
| model_agreement | at most 10% | 2.69% | ss_cold | model blocks against one transistor read, extracted column |
| control_bench, control_reset | 0 | 0 failures, 0 unknown outputs | - | Icarus |
| control_routing, control_slack | 0 violations, at least 0 ns | 0, 0.096 ns (hold, fast) | fast | the kit's OpenROAD flow and OpenSTA |
| column_function and its mismatch rows | 0 reads | 0 at all five corners and in 60 samples | all | extracted column alone |
| column_standby | at most 1.01 nA/bit | 0.959 nA/bit | ff_hot | extracted column alone |
| control_races | 0 bits | 0 at all five corners and at 0.96 V, each corner on its own library | all | extracted column, routed control delays |
| latch margin (printed) | - | 0.984 ns from the latch decision to len's fall at the control's pin | ss_cold | extracted column + STA |

The standby figure is the core's. The control logic draws about 2.3 uA more at ff and 105 C on
the kit's standard-cell transistors, an estimate (`make control-leak`), which the datasheet gives
beside it.

## Supplies in the testbenches

The testbenches feed the macro from `vdd` and put a second source, `vddl`, at the same voltage
beside it. `vdd` powers every transistor of THURA, including the drivers of wlen, rwlen, pre_n,
wen, len and slp, and the energy and standby leakage rows read `vdd` alone. `vddl` powers only the
clock receiver and one stand-in for each control output, each built as the output stage of the
standard cell that drives that output in the synthesized control. The march bench prints
energy_vddl_pj beside energy_pj, and the leak bench prints leak_vddl_na_per_bit beside
leak_na_per_bit.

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
| `make layout`, `make layout-png`, `make layout-cells-png` | Draws the column, and renders doc/thura_column.png and the close view doc/thura_cells.png |
| `make control-flow` | Places and routes the control in the kit's OpenROAD flow and times it at slow and fast |
| `make read-model` | The read model against its transistor read at all five corners (about 7 CPU-minutes) |
| `make model-slow-decoder` | The model against the transistors on a copy with a slowed read wordline driver, at tt, recorded in runs/model_slow_decoder.toml |
| `make bitfail` | Bit-fail probability against supply from a sign-off run's samples (BITFAIL_SAMPLES, default build/signoff), recorded in runs/bitfail.toml and plotted in doc/bitfail.png |
| `make butterfly`, `make read-worst` | The datasheet's butterfly and worst-corner read |
| `make march-routed` | The march with every control output's routed delays, at the five corners (MARCH_ROUTED_CORNERS), about 26 minutes a run |
| `make march-duty` | The routed march at ss_cold with the clock high for 2.25 ns, with its latch margin |
| `make control-leak` | The control's standby current on the kit's standard-cell transistors at ff and 105 C, an estimate |
| `make crossings` | The runs outside the five corners |
| `make pin-caps` | The pin capacitance of the core inputs, for the OpenSTA loads |
| `make control-skew` | The falling-edge skew of the unrouted control |

## CI time

Run N took 18.4 minutes of wall time and 126.5 CPU-minutes (user 125.0, sys 1.5, as
`/usr/bin/time` prints them) on eight cores, within the 150 CPU-minutes allowed. Its longest
simulation, the march at sf_cold, spent 921 s in its transient analysis, within the 20 minutes
allowed for one. Run P, the same command in a fresh clone of commit 8ddeb4a, reproduced every figure of run N to
the last digit, both verdicts SIGNOFF PASS, in 16.7 minutes and 117.5 CPU-minutes (user 116.3,
sys 1.3), its longest simulation 866 s. Between run N and run P the commits change only the
documents, the bit-fail record and the read plot's window, and after run P only the documents and
one comment. doc/results.md splits the time by bench.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a file. thura_core.sp is written by scripts/gen_core.py |
| rtl/ | Access control in SystemVerilog, and its wrapper for d_cosim |
| benches/ | ngspice testbenches. march.sp, leak.sp, races.sp and the three column decks are written by scripts |
| layout/ | The Magic script that draws the column |
| runs/ | Configurations and records of the runs outside CI: the crossings, the pin capacitance, the bit-fail sweep and the slowed-decoder model check |
| model/ | The read access model with its decks, and the bit-fail model |
| flow/ | The control's configuration and constraints for the kit's OpenROAD flow |
| scripts/ | Netlist and bench generators, measurements, synthesis and STA scripts. spice_output.py reads every ngspice table and printed figure |
| signoff/ | Sign-off configurations of the macro and the drawn column, the locked limits and the pending list |
| tests/cases/ | Tests of the project's own measurements and models |
| tests/control/ | The control's self-checking Icarus bench and its reset test |
| tests/faults/ | Planted faults, each a patch that says it is a deliberate test bug |
| doc/ | Datasheet, results by run, design review table, crossing runs, the record of design failures and the plots |
