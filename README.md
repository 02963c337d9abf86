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
   v                          a_q[3:0], wlen, rwlen, slp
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
that made each figure is named in the last column. `signoff run` runs every bench named here and
prints the same table, and only its SIGNOFF PASS signs the macro off.

RESULTS_TABLE

Runs named `signoff run` are the sign-off runs of signoff/thura.toml on the current netlists.
Runs named `signoff sim ...` were made with that command while designing, at the stated corner.

## Building and running

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice with XSPICE and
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

The march bench simulates about 3,300 PSP transistors over 520 ns. At tt it took 13 minutes
(`make march`, with the 0.96 V run and two ss_cold runs sharing the machine), about 36,000
Newton iterations at 20 ms each, nearly all of it spent evaluating the device models. That is
well over the five minutes that were planned for it. Looser tolerances, longer input edges and
other integration methods were tried on 60 ns of the same deck and saved 10% at most. The
whole sign-off runs the five corners side by side.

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
