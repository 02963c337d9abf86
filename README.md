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
| CLK | in | Clock, 200 MHz, 50% duty cycle (the read must finish in the high half) |
| RST_N | in | Asynchronous reset, active low. Clock the macro while it is low. A reset during a write leaves that word undefined |
| MEN | in | Macro enable. Low enters standby at the next rising edge |
| WE, RE | in | Write and read requests, sampled at the rising edge. A write wins if both are set |
| A[3:0] | in | Word address, sampled at the rising edge |
| D[15:0] | in | Write data, sampled at the rising edge |
| Q[15:0] | out | Read data, valid before the falling edge of the read cycle and held until the next read |
| VDD, VSS | supply | Core supply 1.08 to 1.32 V |

Inputs may move 0.3 ns after the rising edge, as a datapath register launches them, and a word may
be read in the cycle right after it is written.

## Results

Every figure below comes from the schematic netlists with junction areas and estimated wire loads.
No layout is drawn yet, so no row is met on an extracted column, and the model is not built. The run
that made each figure is named in the Run column. `signoff run` runs every bench named here and
prints the same table, and only its SIGNOFF PASS signs the macro off.

Specification rows. Run A is `signoff run signoff/thura.toml -j 8`, made on 2026-12-24 on the
netlists and benches committed here (CI makes the same run), verdict SIGNOFF OPEN: 19 of 24
rows and 10 of 10 goals met; the five unmet rows are parts not built yet and are listed in
signoff/pending.

| Row | Limit | Figure | Worst corner | From | Run | Status |
|---|---|---|---|---|---|---|
| function_tt | 0 bits | 0 bits | tt | schematic | A | met |
| function | 0 bits, extracted column | 0 bits at all five corners | all | schematic | A | met on the schematic; the extracted column is not drawn yet (pending: column_layout) |
| read_access | at most 3.5 ns, extracted | 1.857 ns (1.501 read path + 0.356 OpenSTA) | ss_cold | schematic + STA | A | met on the schematic; extracted column pending |
| read_access_stretch | at most 2.5 ns, extracted | 1.857 ns | ss_cold | schematic + STA | A | met on the schematic (stretch); extracted column pending |
| low_supply_stretch | 0 bits at 0.96 V | 0 bits (access 2.641 ns) | ss_cold 0.96 V | schematic | A | met (stretch) |
| energy | at most 2.0 pJ | 0.695 pJ | tt | schematic | A | met |
| standby_leakage | at most 1.5 nA/bit | 1.091 nA/bit (checkerboard; zeros 0.813, ones 0.882) | ff_hot | schematic | A | met |
| hold_mean (five rows) | at least 0.12 V | 0.367 V | ff_hot | schematic cell, 100 samples | A | met |
| hold_sigma (five rows) | no limit | 0.0105 V | fs_hot | schematic cell, 100 samples | A | measured (stretch) |
| write_mean (five rows) | at most 0.85 V | 0.655 V | ss_cold | schematic cell, 100 samples | A | met |
| write_sigma (five rows) | no limit | 0.0191 V | ff_hot | schematic cell, 100 samples | A | measured (stretch) |
| hold mean - 4 sigma (five goals) | at least 0.12 V | 0.326 V | ff_hot | schematic cell | A | met |
| write mean + 4 sigma (five goals) | at most 0.85 V | 0.729 V | ss_cold | schematic cell | A | met |
| model_agreement | at most 10% | none | - | model | - | not built (pending: model) |
| control_bench | 0 failures | none | - | Icarus | - | not built (pending: control_tb) |
| control_reset | 0 unknown outputs | none | - | Icarus | - | not built (pending: control_tb) |
| control_routing | 0 violations | none | - | OpenROAD | - | not built (pending: control_flow) |
| control_slack | at least 0 ns | none | - | OpenROAD | - | not built (pending: control_flow) |

Project rows of signoff/thura.toml, same run A:

| Row | Limit | Figure | Worst corner | From | Status |
|---|---|---|---|---|---|
| wake_wordlines | at most 0.1 V | 0.038 V (tt 0.037, ss_cold 0.037, fs_hot 0.031) | ff_hot | schematic decoder | met |
| wake_retention | 0 bits | 0 of 816 bits | ff_hot | schematic macro | met |
| control_bit_order | 0 words | 0 words | tt | Verilator control through d_cosim | met |
| column_schematic | 0 reads | 0 reads at all five corners | all | schematic column | met |

March at each corner, run A (schematic, 1.2 V at tt, 1.32 V at ff_hot, 1.08 V elsewhere):

| Corner | Errors | Access (ns) | Energy (pJ) | ngspice time (s) |
|---|---|---|---|---|
| tt | 0 | 1.148 | 0.695 | 723 |
| ss_cold | 0 | 1.857 | 0.574 | 814 |
| ss_cold at 0.96 V | 0 | 2.641 | 0.450 | 792 |
| ff_hot | 0 | 0.898 | 0.867 | 695 |
| sf_cold | 0 | 1.578 | 0.586 | 773 |
| fs_hot | 0 | 1.559 | 0.586 | 719 |

Cell margins at 1.08 V over 100 mismatch samples a corner, run A (schematic cell, volts):

| Corner | Hold mean | Hold sigma | Hold mean - 4 sigma | Write mean | Write sigma | Write mean + 4 sigma |
|---|---|---|---|---|---|---|
| tt | 0.4421 | 0.0088 | 0.4071 | 0.5638 | 0.0190 | 0.6396 |
| ss_cold | 0.4854 | 0.0059 | 0.4618 | 0.6546 | 0.0186 | 0.7291 |
| ff_hot | 0.3673 | 0.0102 | 0.3264 | 0.4466 | 0.0191 | 0.5232 |
| sf_cold | 0.4655 | 0.0061 | 0.4412 | 0.6384 | 0.0187 | 0.7133 |
| fs_hot | 0.3820 | 0.0105 | 0.3402 | 0.4627 | 0.0190 | 0.5389 |

## Building and running

You need the IHP SG13G2 PDK in the folder that `$PDK_ROOT` names (it must be set), ngspice with XSPICE and
OSDI, Verilator, Yosys, OpenSTA (`sta`), Icarus Verilog and Python 3 with the packages in
requirements.txt. The project also needs `signoff`, the sign-off command installed on this
machine. It judges every row of the specification, and its last line is the verdict. Only
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

Run the march bench at the typical corner (errors, energy and access time), building what it needs:

```
python3 -m pip install -r requirements.txt && make march
```

Run the project's own tests:

```
python3 -m pip install -r requirements.txt && make test
```

`make march CORNER=ss_cold` runs another corner. `make check` runs the whole sign-off, and
`.ci/run` does everything that CI does. `make control-skew` reports, from OpenSTA on the
synthesized control, how far apart the address and the enables move at the falling edge.

The march bench simulates about 3,300 PSP transistors over 520 ns. In run A each corner's march
took 695 to 814 s of ngspice transient time (table above), with the six march runs and the other
benches sharing eight cores; the whole sign-off took 14 minutes. A single `make march` at tt took
13 minutes with other runs on the machine: about 36,000 Newton iterations at 20 ms each, nearly
all of it spent evaluating the device models. That is well over the five minutes that were
planned for one corner. Looser tolerances, longer input edges and other integration methods were
tried on 60 ns of the same deck and saved 10% at most.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a file. thura_core.sp is written by scripts/gen_core.py |
| rtl/ | Access control in SystemVerilog, and its wrapper for d_cosim |
| benches/ | ngspice testbenches. march.sp, leak.sp and column_tb.sp are written by scripts |
| scripts/ | Netlist and bench generators, measurements, synthesis and STA scripts |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/cases/ | Tests of the project's own measurements |
| doc/ | Design review table and the record of design failures |
