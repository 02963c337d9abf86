# THURA datasheet

THURA is a 16-word by 16-bit static RAM macro on IHP SG13G2 for a register-file bank beside a
processor or accelerator datapath. It runs from one supply of 1.08 to 1.32 V between -20 and
105 C with a 200 MHz clock, and reads and writes one word per cycle with no bit errors at every
corner of that range. Each bit is a tail-gated cell with a decoupled read port, so a read never
disturbs the stored value and the standby leakage stays near 1 nA per bit at 1.32 V and 105 C.

Every figure below names the run that made it and whether it comes from the model, the schematic
or the extracted layout. Run S is `bash .ci/run` in a fresh clone of commit d3c3da4 with an empty
HOME on 2026-12-25. "Extracted" means that the whole core (array, decoder, line drivers and their
wiring) is the drawn core extracted with its capacitance as one netlist. Figures from runs before
run S, on the drawn column with a schematic decoder and line drivers, name their run.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Clock, 200 MHz. The clock must stay high for at least 2.25 ns (45%), so that the read reaches the output latch before it closes |
| RST_N | in | Asynchronous reset, active low. Clock the macro while it is low. A reset during a write leaves that word undefined |
| MEN | in | Macro enable. Low enters standby at the next rising edge |
| WE, RE | in | Write and read requests, sampled at the rising edge. A write wins if both are set |
| A[3:0] | in | Word address, held by a latch that is transparent while CLK is low |
| D[15:0] | in | Write data, captured at the rising edge of a write |
| Q[15:0] | out | Read data, valid at most 2.16 ns after the rising edge of the read cycle (ss_cold) and held until the next read |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operation

A write raises the selected wordline and the write drivers while CLK is high. A read turns the
read-bitline precharge off, raises the selected read wordline, and lets each read bitline (RBL)
discharge through the cells that hold a one. A skewed inverter senses each RBL and a latch that is
transparent while CLK is high passes the result to Q. At the falling edge the latch closes and
the precharge starts again. You may read a word in the cycle right after writing it.

MEN low puts the macro in standby at the next rising edge. The read bitlines are parked at 0 V,
the row periphery is switched off behind one PMOS header, every wordline is clamped low and the
line drivers are gated. The cells and Q keep their values. The first cycle after MEN rises
restores the rails, and any access requested in that cycle is ignored.

## Timing

Inputs may change 0.3 ns after the rising edge, as a datapath register launches them. The routed
control was timed with OpenSTA on its own wires (SPEF from the flow) at the kit's slow (1.08 V,
125 C) and fast (1.32 V, -40 C) libraries with a 5% derate, the inputs arriving 0.3 ns after the
edge and every output loaded with its macro pin (run S, control_flow).

| Parameter | Slow | Fast | Unit |
|---|---|---|---|
| Worst setup slack of the control, with the inputs at 0.3 ns | 0.983 | 1.841 | ns |
| Worst hold slack | 0.129 | 0.096 | ns |
| CLK to rwlen, the control's share of a read (typical library 0.145 ns) | 0.207 | 0.107 | ns |
| len fall after the falling clock edge | 0.180 | 0.095 | ns |
| Address change after the last wordline enable falls | 0.455 | 0.191 | ns |
| len fall after pre_n fall at the control's pins | -0.028 | -0.004 | ns |

The worst hold path at the fast library is the pre_n gate's own delay from CLK against an output
delay of 0, not an input, so the inputs hold with at least that much to spare. Each enable is CLK
gated by one latched access bit in a _2 cell, with no buffer between CLK and the gate and none
at the port.

Both falling-edge races are simulated on the whole core with every control output's routed rise
and fall delay (the race bench, rows control_races and control_races_low, run S): a write then an
access of another row, a read then a write of another row, and a read that changes every bit of
Q, at the five corners and at 0.96 V, with every bit right. Each
corner takes its own library (slow at 1.08 V, typical at tt, fast at ff_hot, the slow one stretched
by 1.437 at 0.96 V), the address and the data take their least delays and the enables their
greatest. The address then moves at least 0.204 ns after the last wordline enable falls at the
core's pins (ff_hot), and at least 0.310, 0.477, 0.484 and 0.483 ns at tt, ss_cold, sf_cold and
fs_hot. Inside the core, rwlen's drawn wiring slows its fall enough that at 0.96 V the read
wordline of the next row rose to 0.549 V after a read (4.2 mV at most from 1.08 V up). The read port
is decoupled and the latch shut, so no bit moved, but that race has no margin left at 0.96 V.

Inside the core the precharge starts 0.15 to 0.34 ns before len falls at the columns (0.47 to
0.55 ns at 0.96 V), because pre_n's line driver is faster than len's. What the precharge races is
len_n. A latched 1 can be lost only through the latch's input PMOS, which len_n shuts, and len_n
rises 0.036 to 0.125 ns before pre_n falls at every corner (0.036 to 0.155 ns at 0.96 V, run S). At
the crossings ff_low_hot and ss_high_cold, where the race bench puts the fast library's pre_n
against the slow library's len, len_n rose 0.07 to 0.08 ns after pre_n fell and every latched 1
still held (run X5 in doc/crossings.md, on run N's macro with a schematic decoder and line drivers). The column bench runs the same order with a larger head start:
pre_n and RWL fall at the edge and len 0.55 ns later with len_n, so the latch's input PMOS stays
open for the whole head start, and every latched 1 held in every mismatch sample (run S).

Read access from the rising edge of CLK to Q at half the supply, on transistors with the whole core
extracted, plus the control's routed OpenSTA delay (run S, march). The read path runs from rwlen
at the core's pin. The slowest read of the three patterns is taken at each corner.

| Corner | Supply | Access | Read path | Control |
|---|---|---|---|---|
| tt, 27 C | 1.20 V | 1.282 | 1.137 | 0.145 |
| ss_cold, -20 C | 1.08 V | 2.156 | 1.949 | 0.207 |
| ff_hot, 105 C | 1.32 V | 0.929 | 0.784 | 0.145 |
| sf_cold, -20 C | 1.08 V | 1.719 | 1.511 | 0.207 |
| fs_hot, 105 C | 1.08 V | 1.686 | 1.479 | 0.207 |
| ss_cold, -20 C | 0.96 V | not measured: the march stopped at 219.3 ns | - | 0.220 (simulated) |

Times are in ns. The specification asks for at most 3.5 ns at the worst corner, and 2.5 ns as a
stretch goal, which ss_cold meets with 0.344 ns to spare. At 0.96 V no Liberty applies, so the
control delay is that of the unrouted clock-to-rwlen path simulated on the kit's standard-cell
transistors in the march itself. On the extracted core that march stops on "timestep too small"
(doc/failures.md), so no access at 0.96 V is given. Run N, with a schematic decoder and line
drivers, read at 0.96 V in 2.775 ns. Sample Q at the next rising edge.

### Read-window budget

The read has the high half of the cycle until the output latch closes. len falls 0.180 ns after
the falling edge at the control's pin at the slow library (0.130 ns typical, 0.095 ns fast), 2.680 ns
after the rising edge at a 50% duty cycle and the slow library, and its line driver takes it to the columns about 0.3 to 0.65 ns later. The budget
below ends at len's fall at the pin, so the driver's delay is left as further margin. The
precharge has the low half.

The table splits one read of each corner's march (run S), the one whose latch decides last, into
its stages, each to half supply: the control's clock to rwlen (OpenSTA, routed), rwlen at the core's pin to the read
wordline, the wordline to the sense output (the RBL discharge through the sense trip), the sense
output to the latch decision (the latch input node), and the decision to Q. The margin runs from
that decision to len's earliest fall at the pin (typical library at tt, fast at ff_hot).
The precharge, from pre_n falling to RBL at 90% after a read that emptied it, is the column
bench's mean over its 20 samples (run S) where the column has them, and has the 2.5 ns low half.
In the column bench the read wordline falls with pre_n. In the core the selected read wordline
falls after pre_n and its read port holds RBL down until then, so the core's precharge takes longer
than these figures. Times are in ns.

| Corner | Control | rwlen to RWL | RWL to sense output | Sense output to latch decision | Decision to Q | Latch margin | len line driver | Precharge |
|---|---|---|---|---|---|---|---|---|
| tt | 0.145 | 0.399 | 0.402 | 0.143 | 0.194 | 1.542 | 0.407 | - |
| ss_cold | 0.207 | 0.673 | 0.768 | 0.219 | 0.287 | 0.814 | 0.643 | 0.534 |
| ff_hot | 0.145 | 0.268 | 0.273 | 0.105 | 0.139 | 1.804 | 0.286 | - |
| sf_cold | 0.207 | 0.486 | 0.566 | 0.224 | 0.236 | 1.197 | 0.498 | 0.434 |
| fs_hot | 0.207 | 0.528 | 0.520 | 0.163 | 0.267 | 1.261 | 0.516 | 0.613 |

At ss_cold the latch decides 0.814 ns before len falls at the pin, and Q follows 0.287 ns after the
decision. On run N's macro, with a schematic decoder and line drivers, the clock was run high for
2.25 ns (45% of the cycle) with every routed control delay, and the march at ss_cold read all 768
bits right with its tightest latch deciding 0.739 ns before len falls at the pin (run D45 in
doc/crossings.md). The drawn core decides 0.170 ns later at 50% than run N did, so at 45% the
margin would be about 0.57 ns, an estimate: run D45 was not repeated on the drawn core. 2.25 ns is
the shortest clock-high time that THURA was run with, and the one that this datasheet allows.

The model below splits the same read into its physical terms.

## Area

The whole core is drawn, so its area is measured. The control is placed and routed on its own by
the kit's OpenROAD flow, and its area is the flow's core area.

| Part | Area (um2) | How it is known |
|---|---|---|
| Bit cell | 14.98 | drawn, 7.2 by 2.08 um |
| One column: 16 cells, precharge, write driver, read sense | 360 | drawn, 7.2 by 49.94 um, LVS (run S) |
| Array of sixteen columns | 5,760 | sixteen drawn columns, abutted, 115.2 by 49.94 um |
| Row decoder | 1,597 | drawn, 45.4 by 34.35 um with its Metal3 outputs, LVS (run S) |
| Line drivers | 261 | drawn, 16.6 by 14.81 um with their Metal3 outputs, LVS (run S) |
| Core: array, decoder, line drivers, channel and supply straps | 8,122, 31.7 a bit | drawn, 161.19 by 50.36 um, LVS (run S); the LEF abstract has the same outline |
| Control, placed and routed | 4,866, of which 2,001 in cells | the flow's core area at 41% utilization (run S, control_flow) |
| Macro, core and control | 12,988, 50.7 a bit | the two areas added, with no room between them counted |

For scale, with the area a bit of each:

| Reference | Area a bit (um2) | Source |
|---|---|---|
| The kit's dual-port SRAM cell | 11.8 (5.475 by 2.15 um) | the kit's layout, drawn under SRAM rules |
| The kit's sg13g2_dlhq_1 latch | 30.8 (8.16 by 3.78 um) | the kit's LEF |
| A standard-cell register file of 16 by 16 bits, placed and routed | 108.8 (27,862 um2 core at 65% utilization), 70.7 in cells | run RF: `make register-file` on commit 82d556d, the kit's OpenROAD flow at the control's track and routing settings, 272 latches, 16 flip-flops and the read multiplexers |
| The kit's RM_IHPSG13_1P_256x16 macro | 6.9 | its LEF, 236.8 by 118.78 um |
| The kit's RM_IHPSG13_2P_256x16 macro | 14.0 | its LEF, 419.95 by 136.97 um |
| The kit's RM_IHPSG13_2P_64x32 macro | 25.7 | its LEF, 702.83 by 74.87 um |

THURA's cell, drawn under ordinary logic rules, is 1.27 times the kit's dual-port cell and half a
standard-cell latch. The whole macro takes 50.7 um2 a bit, under half of the standard-cell register
file of the same size (108.8 um2 a bit). The kit's macros spread their
periphery over 2,048 to 4,096 bits, where THURA's 256 bits carry a whole decoder, 16 sense paths
and their control, so the decoder (1,597 um2) and the control (4,866 um2) together take about half
of THURA's area.

## Cell margins and mismatch

Each cell margin was measured at 1.08 V over 100 fixed-seed mismatch samples at each corner with
the kit's mismatch models (schematic cell, run S, cell bench). The hold margin is the side of the
largest square in the smaller lobe of the butterfly. The write voltage is the least wordline
voltage that flips the cell against its bitlines, the larger of both directions.

| Corner | Hold mean | Hold sigma | Hold mean - 4 sigma | Write mean | Write sigma | Write mean + 4 sigma |
|---|---|---|---|---|---|---|
| tt | 0.4421 | 0.0088 | 0.4071 | 0.5638 | 0.0190 | 0.6396 |
| ss_cold | 0.4854 | 0.0059 | 0.4618 | 0.6546 | 0.0186 | 0.7291 |
| ff_hot | 0.3673 | 0.0102 | 0.3264 | 0.4466 | 0.0191 | 0.5232 |
| sf_cold | 0.4655 | 0.0061 | 0.4412 | 0.6384 | 0.0187 | 0.7133 |
| fs_hot | 0.3820 | 0.0105 | 0.3402 | 0.4627 | 0.0190 | 0.5389 |

Volts. The limits are at least 0.12 V for the hold margin and at most 0.85 V for the write voltage,
both at four sigma. The write voltage limits the cell: its worst four-sigma figure (0.729 V at
ss_cold) keeps 0.121 V to its limit, while the hold margin (0.326 V at ff_hot) keeps 0.206 V.

![Hold butterfly](butterfly.png)

The butterfly is that of the nominal cell at 1.08 V at fs_hot and sf_cold, with the largest square
in each lobe (`make butterfly`, schematic cell).

## Bit-fail probability against supply

The model fits Gaussians to the hold margin and the write voltage of the cell samples and to the
latch decision time of the column's 20 mismatch samples at ss_cold, sf_cold and fs_hot, and shifts
their means with the supply as nominal block runs do. The latch decides when its input node
crosses half the supply, which Q follows about 0.2 to 0.3 ns later. A bit fails when its hold
margin is below zero, its write voltage is above the supply, or its latch decides after len falls
at the control's pin, 2.68 ns after the clock edge (the 2.5 ns clock-high time and len's earliest
routed fall of 0.180 ns at the slow library, read from the flow's delays, with nothing taken off and
len's line driver left as margin). The delay from the clock to the read wordline is the march's
access at 1.08 V less the column's slower read to Q, scaled with supply as the decoder's delay
scales. The macro fails when any of its 256 bits does.

![Bit-fail probability](bitfail.png)

Run B3 is `make bitfail` on the samples of run N (model/bit_fail.py with BITFAIL_SAMPLES naming
run N's sign-off folder, recorded in runs/bitfail.toml): 100 cell samples and 20 column samples at
each of the three corners, and run N's march at each at 1.08 V. The nominal cell, column and
decoder runs at each supply come from `make bitfail-nominal` on commit 4f5996e, whose circuit is
that of run N. The sweep was made on run N's macro, with a schematic decoder and line drivers, and
was not repeated on the drawn core, whose read at ss_cold is 0.182 ns slower (2.156 against
1.974 ns), so the read window behind these figures is that much shorter on the drawn core.

| Supply | ss_cold, log10 P(macro) | sf_cold, log10 P(macro) | fs_hot, log10 P(macro) |
|---|---|---|---|
| 0.90 V | 0 | -2.5 | -77.9 |
| 0.96 V | 0 | -73.1 | -162.4 |
| 1.02 V | -54.9 | -95.1 | -193.8 |
| 1.04 V | -96.4 | -103.1 | -204.9 |
| 1.06 V | -104.5 | -111.4 | -216.3 |
| 1.08 V | -112.9 | -120.0 | -228.0 |
| 1.20 V | -170.0 | -179.6 | -306.4 |
| 1.32 V | -238.7 | -252.6 | -374.5 |

| Corner | Lowest supply with P(macro) < 1e-6 | Clock to latch decision, read of a 1, at 1.08 V (ns) | Sigma (ns) | Margin at 1.08 V |
|---|---|---|---|---|
| ss_cold | 0.967 V | 1.705 | 0.0249 | 39.2 sigma |
| sf_cold | 0.903 V | 1.333 | 0.0197 | 68.4 sigma |
| fs_hot | 0.90 V or below (the lowest supply swept) | 1.299 | 0.0126 | 109.8 sigma |

ss_cold governs: the macro fails with a probability under one in a million above 0.967 V, and at
every supply of the specification's range. The read sets the figure below 1.04 V at ss_cold and at
0.90 V at sf_cold and fs_hot, and the write voltage above that. A probability of 1e-6 for the
macro asks a read margin of 5.77 sigma, while the farthest of the 20 column samples lies 2.6 to
2.8 sigma from its mean, so the Gaussian tail is extrapolated 3.0 to 3.2 sigma beyond the samples
(3.12 sigma at ss_cold). The read-time sigma at supplies between 0.9 and 1.08 V is interpolated
from the samples at both. Below 1.08 V the whole delay from the clock to the read wordline, the
control's included, is scaled as the decoder's delay scales, and len's fall is taken as at 1.08 V.
Run B2, on run K's samples of the previous cell, gave 0.970 V at ss_cold.

## Read access model

The model predicts the read from block decks of its own, each on the drawn blocks extracted on
their own at the same corner, and compares the result with one transistor read of the whole
extracted core (the reference) that feeds it nothing. A line deck drives the stand-in edge of the
control's rwlen output into rwlen_c, through the extracted rwlen, pre_n, len and len_n line drivers
and the extracted decoder, wired as the core's schematic joins them, into 16 copies of the
extracted column's load on the selected RWL, pre_n, len and len_n. Its waves of
RWL and the enables at the column are the model's own, and t_rwl runs from rwlen_c to RWL at half
supply. RBL starts from a block run of the precharge release driven by those enable waves, which
gives RBL's own wave V_rel(t) with the precharge device's channel charge and the keeper in it. The
read then moves RBL away from that wave by the current that it adds:

C(V) dV/dt = C(V) dV_rel/dt - [I(V, V_RWL(t)) - I(V_rel(t), 0)] + C_RWL dV_RWL/dt

where I(V, V_RWL) = I_read(V, V_RWL) + I_leak,15(V) - I_keep(V), C(V) is the device capacitance on RBL
against its level plus the extracted wiring, and C_RWL is the extracted capacitance between RBL and
the selected read wordline. The integral starts at rwlen_c's edge and runs in 1 ps steps. The
predicted RBL then drives the sense and latch of the extracted column, whose len and len_n come
through their own line drivers with all 16 columns' latches on them, and the read ends when Q
crosses half the supply:

t_read = t_ctl + (rwlen_c to Q in the sense run)

| Term | Where it comes from |
|---|---|
| t_rwl and the waves of RWL, pre_n, len and len_n | the model's line deck: the extracted line drivers and decoder into 16 extracted column loads |
| RBL's start and release wave | block run of the precharge release, driven by the line deck's enables |
| C(V), I_read, I_leak,15, I_keep, sense trip | block runs: two RBL ramps, DC sweeps of the port, the leaking cells and the keeper |
| discharge | the integral above, on the line deck's RWL wave |
| sense, latch and Q | block run of the sense and latch, driven by the predicted RBL |
| t_ctl | OpenSTA's clock to rwlen on the routed control, added to the model and the reference alike |

Every term but t_ctl is a block prediction, and t_ctl is not simulated by the model. The march's
stand-in output cell and its 50 ps bridge edge are shared by the model and the reference, because
both start from the same control output.

Run S's model bench, at the five corners, its block decks on the drawn column, decoder and line
drivers extracted and its reference read on the extracted core. Times are in ns. t_rwl runs from rwlen_c to RWL at half
supply, the discharge from RWL at half supply to RBL at the trip, and the sense from RBL at the
trip to Q at half supply.

| Corner | Model | Transistors | Error | t_rwl, model | t_rwl, transistors | Discharge, model | Discharge, transistors | Sense, model | Sense, transistors |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.247 | 1.280 | 2.59% | 0.382 | 0.395 | 0.232 | 0.237 | 0.488 | 0.504 |
| ss_cold | 2.065 | 2.145 | 3.73% | 0.646 | 0.672 | 0.416 | 0.429 | 0.795 | 0.837 |
| ff_hot | 0.916 | 0.936 | 2.12% | 0.260 | 0.269 | 0.157 | 0.160 | 0.354 | 0.363 |
| sf_cold | 1.657 | 1.716 | 3.45% | 0.469 | 0.487 | 0.324 | 0.333 | 0.656 | 0.689 |
| fs_hot | 1.635 | 1.678 | 2.56% | 0.505 | 0.521 | 0.290 | 0.297 | 0.633 | 0.654 |

| Corner | I_read (uA) | I_keep (uA) | I_read / I_keep | I_leak,15 (nA) | C_rbl (fF) | V_drop (V) | Keeper hold ratio |
|---|---|---|---|---|---|---|---|
| tt | 58.7 | 1.382 | 42.5 | 0.0711 | 16.71 | 0.514 | 1.8e+04 |
| ss_cold | 31.8 | 1.194 | 26.7 | 0.0003 | 16.63 | 0.489 | 3.7e+06 |
| ff_hot | 83.4 | 1.300 | 64.1 | 14.0 | 16.85 | 0.516 | 87 |
| sf_cold | 36.3 | 1.332 | 27.3 | 0.0011 | 16.69 | 0.442 | 1.2e+06 |
| fs_hot | 43.8 | 0.814 | 53.8 | 5.19 | 16.69 | 0.487 | 147 |

The currents are averaged over the drop from the precharged level to the trip, and C_rbl is the
capacitance averaged over the same drop. The model is 2.1 to 3.7% fast at every corner, and the
gap splits into three terms. t_rwl is 8 to 26 ps short: the line deck takes the decoder and the line
drivers extracted on their own, and the column loads from the drawn column, but not the core's own
wiring between the blocks (the channel that carries rwlen to the decoder, the decoder's Metal3 outputs
over the gap, and the supply straps over the lines), and it holds the other nets of the 16 loads at
their levels from just before the edge, so RWL does not feel RBL falling under it. The
discharge is 3 to 13 ps short. The sense is 6 to 35 ps short, because the reference's slowest Q is
that of one of 16 columns sensing together, while the model senses one column on one predicted RBL.

The model follows a slowed decoder by its own terms. `make model-slow-decoder` narrows the read
wordline driver's PMOS from 4.0 to 0.4 um and rwlen's last PMOS from 4.0 to 1.0 um on a copy of
the project and runs the model bench at tt on both (runs/model_slow_decoder.toml, on commit
854fc42, whose circuit is that of run N): the transistor read rose from 1.173 to 1.852 ns (57.9%)
and the model from 1.152 to 1.811 ns (57.2%), with its own t_rwl from 0.278 to 0.739 ns against
the reference's 0.281 to 0.741 ns, and it stayed within 2.19%.

The keeper hold ratio is the keeper's current against fifteen leaking read ports and the selected
cell's off port; it is lowest at ff_hot, where the keeper still carries 87 times the leakage. The
read to keeper ratio at sf_cold, where the read stack is slowest against the keeper, is a project
row (read_keeper_ratio, at least 8). A keeper drawn 1.0/0.5 um (one of the planted faults) carries
about 24.5 uA at sf_cold against the read port's 36.3 uA, a ratio of 1.48 (run S): the modelled
RBL settles above the trip, so the model predicts no read, as the transistor read shows (Q never
rises), and the bench prints no error figure, so model_agreement fails as well.

## Power

| Figure | Value | Condition | From |
|---|---|---|---|
| Energy per access, average over the three patterns, on VDD | 1.333 pJ | tt, 1.2 V, 27 C | extracted core, run S march |
| Energy of the control's output stand-ins and the clock receiver (bench supply vddl) | 0.165 pJ | tt | extracted core, run S march |
| Standby leakage per bit, checkerboard, every transistor of the core | 1.139 nA | ff_hot, 1.32 V, 105 C | extracted core, run S leak |
| Standby leakage per bit, all zeros and all ones | 0.934 and 0.973 nA | ff_hot | extracted core, run S leak |
| Stand-ins for the control's output stages, per bit (bench supply vddl), checkerboard | 1.176 nA | ff_hot | extracted core, run S leak |
| One column alone with alternate values, per bit (cells, precharge, sense, write driver) | 0.959 nA | ff_hot | extracted column, run S column_leak |
| Control logic in standby | 2.27 uA | ff, 1.32 V, 105 C | estimate: the routed control on the kit's standard-cell transistors, `make control-leak` on the flow of commit 41b9793 |

The standby figure holds every transistor of the core on VDD: the 256 cells, the precharge, read
sense, latch and write driver of each of the 16 columns, the decoder with its row header and
wordline clamps, and the line drivers of wlen, rwlen, pre_n, wen, len and slp. That is the
specification's periphery. The control logic is not in it. It is a standard-cell block on the same
supply in a chip, and its own standby current is given in the table above as the estimate that it
is: about 2.3 uA at ff and 105 C, about eight times the core's (256 bits at 1.139 nA), because its
standard cells are sized for speed and are not gated. The stand-ins for the control's output
stages, which the leak bench puts on a supply of their own, draw a further 1.176 nA per bit there
(run S).
A bank in standby with this control therefore draws about 10 nA per bit. Until the control is
gated, a chip that must keep the bank's standby current low should switch the control's supply
off in standby or build it from a low-leakage library. The energy row of the specification, unlike
the standby row, leaves the access-control logic out, and the energy figure above does too.

## A read at the worst corner

![Read of a 1 at ss_cold](read_worst.png)

One read of a 1 at ss_cold, 1.08 V, from the column bench with its read wordline driven by the
bench (`make read-worst` on commit 4f5996e, extracted column). The bench drops the read wordline
and pre_n together and len 0.55 ns later; in the core the read wordline falls after pre_n. The
latch keeps Q high while RBL returns.

## Layout

<img src="thura_core.png" alt="Drawn THURA core" width="800">

The drawn core, 161.19 by 50.36 um (`make layout-core-png`). The decoder stands left of the array
at the row pitch, one 4.16 um slice for each pair of rows, and the line drivers stand left of the
column periphery, below the decoder. wlen, rwlen and slp climb from the line drivers to the decoder
through a 1.2 um channel on Metal3, and A[3:0] runs down the left of the line drivers to the bottom
edge. Every signal pin is on Metal2 at the bottom edge, and VDD and VSS are eight Metal5 rails, 1.2 um
wide, across the whole core, joined by Via4 to Metal4 straps over every column's supply lines and
to each block's supply pads. The LEF abstract (build/thura_core.lef) gives the outline, the pins and
obstructions that cover every metal layer except around the pins, and signoff's lef check holds it against the layout. DRC with the
kit's deck, LVS and the abstract check are clean on the core, the decoder and the line drivers, and
the project's own rule script finds every N+ area within 13.0 um of a substrate tie and no wide
line (run S, core configuration).

Extracted wire capacitance of the lines that leave the line drivers and the decoder, over the whole
core (run S, capacitance only, gates not included):

| Net | Wire (fF) | Reaches |
|---|---|---|
| wlen, rwlen | 69.0, 69.9 | sixteen row gates each, through the channel and the decoder's two enable lines |
| slp | 68.4 | the decoder's header and 32 clamps, and sixteen precharge park devices |
| pre_n | 23.9 | sixteen precharge PMOS |
| wen, wen_n | 34.0, 34.5 | sixteen write drivers |
| len, len_n | 75.9, 73.9 | sixteen output latches, each line twice across a column |
| WL0, RWL0 | 60.3, 52.0 | sixteen cells each, from the decoder's driver |
| vddr, the decoder's switched rail | 82.3 | every gate of the decoder |

<img src="thura_column.png" alt="Drawn THURA column" width="90"> <img src="thura_cells.png" alt="Two mirrored THURA cells" width="400">

The drawn column, 7.2 by 49.94 um (`make layout-png`), and rows 0 and 1 of it, which share their
upper edge (`make layout-cells-png`). Each half's access, pull-down and tail devices lie on one
active strip along the row with no contact on the tail node, the read stack stands under RBL on one
strip, the 1.5 um pull-ups lie along the row above, and the two halves are mirror images. Odd rows
are mirrored so that neighbours share the VSS, WBL and WBLB contacts and the substrate tie at one
edge and the pull-up sources, N-well taps and VDD rail at the other. WL, RWL and the periphery's
control lines cross the column on Metal3 so that 16 columns abut. Each cell carries five Metal3
tracks, 0.21 to 0.32 um apart, in the order VSS line, RWL, WL, q link and qb link. RWL lies between
the VSS line and WL, so it couples 0.06 fF to q and 0.01 fF to qb and the read port stays
decoupled from the cell, while WL couples 1.13 fF to q and 0.33 fF to qb, which acts only in the
row being written. DRC with the kit's deck and LVS are clean (run S).

Extracted wire capacitance of one column (run S, capacitance only, no corner), against the previous
7.2 by 3.8 um cell's column (commit 9c4e4e0):

| Net | Dense cell (fF) | Previous cell (fF) |
|---|---|---|
| RBL | 10.07 | 13.70 |
| WBL, WBLB | 10.18, 9.81 | 11.67, 11.61 |
| WL, row 0 | 3.32 | 1.85 |
| RWL, row 0 | 2.65 | 1.36 |
| storage node q, row 0 | 3.72 | 2.04 |
| storage node qb, row 0 | 3.32 | 2.27 |
| pre_n, len, len_n | 1.12, 4.32, 4.22 | 1.12, 4.32, 4.22 |
