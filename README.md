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
   v                        . . . . . . . thura_core, drawn and extracted . . . . . . . .
 +---------------------+    .  +---------------------------------------------+          .
 | thura_control (SV)  |    .  | thura_decoder: predecode, 16 row gates,     |          .
 | latches, data flops |    .  | WL and RWL drivers, slp header and clamps   |          .
 | phase enables       |    .  +---------------------------------------------+          .
 | standby flag        |    .     ^ a_q[3:0], wlen, rwlen, slp   | WL[15:0] RWL[15:0]   .
 +---------------------+    .  +--+----------------+             v                      .
   | a_q[3:0] d_q[15:0]     .  | thura_line_drivers |   +--------------+-- ... --+      .
   | wlen_c rwlen_c wen_c ->.  | wlen rwlen pre_n   |-->| thura_column |  x16    |      .
   | pre_c len_c slp_c      .  | wen len slp        |   | 16 cells, precharge,   |      .
                            .  +--------------------+   | write driver, sense    |      .
                            .                           +-----------+------------+      .
                            . . . . . . . . . . . . . . . . . . . . | . . . . . . . . . .
                                                                 Q[15:0]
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
| Q[15:0] | out | Read data, valid at most 2.16 ns after the rising edge of the read cycle (ss_cold) and held until the next read |
| VDD, VSS | supply | Core supply 1.08 to 1.32 V |

Inputs may move 0.3 ns after the rising edge, as a datapath register launches them, and a word may
be read in the cycle right after it is written.

## The drawn core

The whole core (thura_core) is drawn in Magic from the kit's devices under ordinary logic rules,
and `make layout` writes it with its LEF abstract, build/thura_core.gds and build/thura_core.lef.
The sixteen columns abut into the array, the decoder stands left of the array at the row pitch,
and the line drivers stand left of the column periphery, below the decoder:

```
 y 34.35 +----------------------+--------------------------------------------+
         | thura_decoder        |  array: 16 x thura_column, 16 rows         |
         | 8 slices of 4.16 um, |  WL, RWL on Metal3 from the decoder        |
         | two rows each        |                                            |
     0.0 +--------+-------------+--------------------------------------------+
         | channel| thura_line_ |  column periphery: precharge, write        |
         | a[3:0] | drivers     |  driver, read sense; control lines on M3   |
  -16.01 +--------+-------------+--------------------------------------------+
     x -45.99   -17.11          0                                        115.2
```

The core is 161.19 by 50.36 um, and LVS gives its area as 8,122 um2, 31.7 um2 a bit (run S). Its ports
lie on its edges as labelled pins that a router reaches: A[3:0], D[15:0], Q[15:0] and the six
control inputs on Metal2 at the bottom edge, VDD and VSS on eight Metal5 rails, 1.2 um wide, that
cross the whole core. Under the rails, Metal4 straps run over every column's supply lines and drop
to them through Via3 and Via2 at the odd row boundaries and between the periphery's control lines,
and over each block's supply pads. The abstract is the core's outline with its pins, and every
other shape lies under an obstruction. The picture is KLayout's rendering (`make layout-core-png`).

<img src="doc/thura_core.png" alt="Drawn THURA core" width="800">

| Block | Script | Size (um) | Area from LVS (um2) | What it holds |
|---|---|---|---|---|
| thura_column | layout/thura_column.tcl | 7.2 by 49.94 | 360 | 16 cells, precharge with keeper and park device, write driver, read sense with its latch |
| thura_decoder | layout/thura_decoder.tcl | 45.4 by 34.35 | 1,597 | address inverters, eight predecode NAND2, sixteen row gates with their WL and RWL drivers, the slp header and the wordline clamps |
| thura_line_drivers | layout/thura_line_drivers.tcl | 16.6 by 14.81 | 261 | the drivers of wlen, rwlen, pre_n, wen, wen_n, len, len_n and slp with their standby header and footer |

The cell is 7.2 by 2.08 um (14.98 um2). Each half's access, pull-down and tail devices lie on one
active strip along the row, the read stack is one strip under RBL, and the 1.5 um pull-ups lie
along the row above the strips. Odd rows are mirrored, so neighbours share their contacts, ties,
taps and rails. The decoder is pitch-matched to pairs of rows: each 4.16 um slice holds one gate
row with the two rows' gates side by side, VSS on its edges and the switched row rail in its middle,
and mirrored slices share their rails. Each row's WL and RWL leave the decoder on Metal3 at the
array's own line heights. The areas of the blocks include their Metal3 outputs, which overlap the
column's lines by 0.5 um. The pictures of one column and of rows 0 and 1 are
`make layout-png` and `make layout-cells-png`:

<img src="doc/thura_column.png" alt="Drawn THURA column" width="90"> <img src="doc/thura_cells.png" alt="Two mirrored THURA cells" width="400">

The core is extracted with capacitance only, as one flat netlist, and the march, leak and race
benches simulate that netlist. The model's block decks take the column, the decoder and the line
drivers extracted on their own. Only the cell bench stays schematic, with junction areas.

## Results

Run S is `bash .ci/run` in a fresh clone of commit d3c3da4 with `CI=true` and an empty HOME, made
on 2026-12-25 on this machine with eight cores. All three configurations signed off:
`signoff run` on signoff/column.toml, signoff/core.toml and signoff/thura.toml each ended in
SIGNOFF PASS. Run U, the same command in a fresh clone of commit a707166, whose circuits, benches
and configurations are those of run S (the commits between change the documents, signoff/pending
and the core's picture, and add and take back a change of integration method), reproduced every figure of run S to the last digit with
all three configurations SIGNOFF PASS. "Extracted core" means that the whole core (array, decoder,
line drivers and their wiring) is the drawn core extracted as one netlist. signoff/pending lists
one open item, which gates nothing in signoff but is not met: the stretch row at 0.96 V could not be
measured, because the march there stops on "timestep too small" on the extracted core.
doc/results.md gives every row, the march at each corner, the planted faults and the runs before
this one, and doc/datasheet.md gives the figures for a user of the macro.

| Row | Limit | Figure, run S | Worst corner | From |
|---|---|---|---|---|
| function_tt, function | 0 bits | 0 bits at all five corners | all | extracted core |
| read_access | at most 3.5 ns (stretch 2.5 ns) | 2.156 ns (1.949 ns read path from rwlen_c + 0.207 ns OpenSTA on the routed control) | ss_cold | extracted core + STA |
| low_supply_stretch | 0 bits at 0.96 V | not measured: the march stopped at 219.3 ns of 505 ns (open in signoff/pending) | ss_cold 0.96 V | extracted core |
| energy | at most 2.0 pJ | 1.333 pJ on vdd | tt | extracted core |
| standby_leakage | at most 1.5 nA/bit | 1.139 nA/bit (every transistor of the core on vdd, the control not included) | ff_hot | extracted core |
| hold margin, mean - 4 sigma | at least 0.12 V | 0.326 V | ff_hot | schematic cell, 100 samples |
| write voltage, mean + 4 sigma | at most 0.85 V | 0.729 V | ss_cold | schematic cell, 100 samples |
| model_agreement | at most 10% | 3.73% | ss_cold | model blocks, extracted, against one transistor read of the extracted core |
| control_bench, control_reset | 0 | 0 failures, 0 unknown outputs | - | Icarus |
| control_routing, control_slack | 0 violations, at least 0 ns | 0, 0.096 ns (hold, fast) | fast | the kit's OpenROAD flow and OpenSTA |
| core_function | 0 bits | 0 at all five corners | all | extracted core alone |
| wake_wordlines, decoder_decode | at most 0.1 V, 0 lines | 0.080 V, 0 lines | ff_hot | extracted decoder |
| line_wordline_enables, line_standby_edge | at most 0.35 ns, 1.0 ns | 0.248 ns, 0.898 ns | ss_cold | extracted line drivers into the extracted decoder and columns |
| column_function and its mismatch rows | 0 reads | 0 at all five corners and in 60 samples | all | extracted column alone |
| column_standby | at most 1.01 nA/bit | 0.959 nA/bit | ff_hot | extracted column alone |
| control_races | 0 bits | 0 at all five corners and at 0.96 V, each corner on its own library | all | extracted core, routed control delays |
| latch margin (printed) | - | 0.814 ns from the latch decision to len's fall at the control's pin | ss_cold | extracted core + STA |

The standby figure is the core's. The control logic draws about 2.3 uA more at ff and 105 C on
the kit's standard-cell transistors, an estimate (`make control-leak`), which the datasheet gives
beside it.

Against run N, whose decoder and line drivers were schematic with estimated wire loads, the drawn
blocks slow the read at ss_cold from 1.974 to 2.156 ns and raise the energy from 1.108 to 1.333 pJ.
The extracted wiring of the lines that the line drivers and the decoder drive is heavier than the
estimates: wlen and rwlen carry about 69 fF of wire each where 10 fF was estimated, and the
decoder's switched rail 82 fF where 20 fF was, so rwlen_c to RWL at ss_cold takes 0.673 ns against
0.474 ns.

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

`make march CORNER=ss_cold` runs another corner at its own supply. `make check` runs the three sign-off
configurations, and `.ci/run` does everything that CI does. Other targets:

| Target | What it does |
|---|---|
| `make layout` | Draws the column, the decoder, the line drivers and the whole core, and writes the core's LEF abstract |
| `make layout-core-png`, `make layout-png`, `make layout-cells-png` | Renders doc/thura_core.png, doc/thura_column.png and the close view doc/thura_cells.png |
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
| `make register-file` | Places and routes a standard-cell register file of 16 by 16 bits in the kit's flow, for the datasheet's area table (a few minutes) |

## CI time

Run U took 20.5 minutes of wall time and 131.3 CPU-minutes (user 129.9, sys 1.3, as
`/usr/bin/time` prints them) on eight cores with nothing else running, within the 150 CPU-minutes
allowed. Its longest simulation, the march at ss_cold, spent 980 s in its transient analysis,
within the 20 minutes allowed for one, and the six marches took 792 to 980 s (the one at 0.96 V
stopped at 219.3 ns) and the leak run 713 s. Run S took 27.5 minutes and 142.3 CPU-minutes while up
to four other simulations shared its cores, which stretched its marches to 1188 to 1349 s.

The extracted core is what costs. On the same machine, side by side and with nothing else running,
the march at tt took 1284 s of transient analysis on the extracted core against 985 s on the
previous macro (extracted column, schematic decoder and line drivers), 15% more Newton iterations
at 14% more time each (the machine ran slower that hour: the same previous march took 853 s in run
N), and the march, leak and race decks then moved from reltol 2e-3 to 1e-3,
because the cold corners stopped on "timestep too small" at 2e-3. The core's own configuration
takes about 13 CPU-minutes: its core bench 33 to 41 s a corner, and the line-driver bench about 65 s
a corner, which loads the drivers with sixteen extracted columns. doc/results.md splits the time
by bench.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a file. thura_core.sp is written by scripts/gen_core.py |
| rtl/ | Access control in SystemVerilog, and its wrapper for d_cosim |
| benches/ | ngspice testbenches. march.sp, leak.sp, races.sp and the three column decks are written by scripts |
| layout/ | The Magic scripts that draw the column, the decoder, the line drivers and the core, and the drawing procedures that they share |
| runs/ | Configurations and records of the runs outside CI: the crossings, the pin capacitance, the bit-fail sweep and the slowed-decoder model check |
| model/ | The read access model with its decks, and the bit-fail model |
| flow/ | The control's configuration and constraints for the kit's OpenROAD flow, and the standard-cell register file that the datasheet compares with |
| scripts/ | Netlist and bench generators, measurements, synthesis and STA scripts. spice_output.py reads every ngspice table and printed figure |
| signoff/ | Sign-off configurations of the macro, the drawn core and the drawn column, the locked limits and the pending list |
| tests/cases/ | Tests of the project's own measurements and models |
| tests/control/ | The control's self-checking Icarus bench and its reset test |
| tests/faults/ | Planted faults, each a patch that says it is a deliberate test bug |
| doc/ | Datasheet, results by run, design review table, crossing runs, the record of design failures and the plots |
