# THURA datasheet

THURA is a 16-word by 16-bit static RAM macro on IHP SG13G2 for a register-file bank beside a
processor or accelerator datapath. It runs from one supply of 1.08 to 1.32 V between -20 and
105 C with a 200 MHz clock, and reads and writes one word per cycle with no bit errors at every
corner of that range. Each bit is a tail-gated cell with a decoupled read port, so a read never
disturbs the stored value and the standby leakage stays near 1 nA per bit at 1.32 V and 105 C.

Every figure below names the run that made it and whether it comes from the model, the schematic
or the extracted layout. Run E is `bash .ci/run` in a fresh clone of commit 1067d33 with an
empty HOME on 2026-12-24. "Extracted" means that every column of the macro is the drawn column
extracted with its capacitance, while the decoder and the line drivers are schematic with
estimated wire loads.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Clock, 200 MHz, 50% duty cycle. The read must reach the output latch before it closes, 0.4 ns after the falling edge |
| RST_N | in | Asynchronous reset, active low. Clock the macro while it is low. A reset during a write leaves that word undefined |
| MEN | in | Macro enable. Low enters standby at the next rising edge |
| WE, RE | in | Write and read requests, sampled at the rising edge. A write wins if both are set |
| A[3:0] | in | Word address, held by a latch that is transparent while CLK is low |
| D[15:0] | in | Write data, captured at the rising edge of a write |
| Q[15:0] | out | Read data, valid at most 2.73 ns after the rising edge of the read cycle (ss_cold) and held until the next read |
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
edge and every output loaded with its macro pin (run E, control_flow).

| Parameter | Slow | Fast | Unit |
|---|---|---|---|
| Worst setup slack of the control, with the inputs at 0.3 ns | 0.987 | 1.843 | ns |
| Worst hold slack, with the inputs at 0.3 ns | 0.111 | 0.161 | ns |
| CLK to rwlen, the control's share of a read (typical library 0.383 ns) | 0.598 | 0.260 | ns |
| Address change after the last wordline enable falls | 0.326 | 0.130 | ns |
| len fall after pre_n fall at the end of a read | 0.031 | 0.026 | ns |

The march in sign-off gives every control output a 10 ps delay and adds the OpenSTA delay to the
access. Run F gave each output its routed rise and fall delay in the march instead (`make
march-routed`, outside CI because it takes about 75% longer), and every bit still read right at
every corner and at 0.96 V, with the access at ss_cold at 2.58 ns.

The hold slack means that the inputs may change from about 0.19 ns after the rising edge at the
slow library. The latch still captured a read with len falling up to 0.5 ns after pre_n in runs of
the column bench at tt and ff_hot, so the last row has 0.47 ns to spare.

Read access from the rising edge of CLK to Q at half the supply, on transistors with the column
extracted, plus the control's routed OpenSTA delay (run E, march). The slowest read of the three
patterns is taken at each corner.

| Corner | Supply | Access | Read path | Control |
|---|---|---|---|---|
| tt, 27 C | 1.20 V | 1.659 | 1.276 | 0.383 |
| ss_cold, -20 C | 1.08 V | 2.730 | 2.132 | 0.598 |
| ff_hot, 105 C | 1.32 V | 1.316 | 0.933 | 0.383 |
| sf_cold, -20 C | 1.08 V | 2.310 | 1.712 | 0.598 |
| fs_hot, 105 C | 1.08 V | 2.325 | 1.727 | 0.598 |
| ss_cold, -20 C | 0.96 V | 3.518 | 3.054 | 0.464 (simulated) |

Times are in ns. The specification asks for at most 3.5 ns at the worst corner, and 2.5 ns as a
stretch goal, which the routed control misses by 0.23 ns at ss_cold. At 0.96 V no Liberty applies,
so the control delay is that of the unrouted clock-to-rwlen path simulated on the kit's
standard-cell transistors in the march itself. Q may still be settling at the falling edge, so
sample it at the next rising edge. Note that the clock-high time is a limit for you: the sense
output must reach the output latch before len falls, 0.399 ns after the falling edge on the
routed control at the slow library.

### Read-window budget

The read has the high half of the cycle, 2.5 ns, until the output latch closes when len falls
0.399 ns later, 2.899 ns after the rising edge at the slow library. The precharge has the low
half. The table splits the read at each corner into the control delay (OpenSTA, routed), the
delay from the rwlen edge to the read wordline at half supply (the model bench's transistor read)
and the rest of the march's read to Q, and gives the margin left before len falls, all from run E.
The last three columns split the read in the column bench alone, whose read wordline is driven by
the bench: the RBL discharge with the sense inverter (read wordline to the sense output), the
latch to Q, and the precharge from pre_n falling to RBL at 90% of the supply after a read that
emptied it, which has the 2.5 ns low half. Times are in ns. The margin takes len's fall at the
slow library at every corner, and at tt and ff_hot len falls earlier on the faster library, so
their margins are smaller than shown, by about 0.1 to 0.2 ns.

| Corner | Control | rwlen to RWL | RWL to Q | Total | Left before len falls | Column: RWL to sense output | Column: sense output to Q | Precharge |
|---|---|---|---|---|---|---|---|---|
| tt | 0.383 | 0.357 | 0.919 | 1.659 | 1.240 | 0.380 | 0.415 | 0.621 |
| ss_cold | 0.598 | 0.565 | 1.567 | 2.730 | 0.169 | 0.665 | 0.655 | 0.698 |
| ff_hot | 0.383 | 0.257 | 0.675 | 1.316 | 1.583 | 0.275 | 0.310 | 0.595 |
| sf_cold | 0.598 | 0.435 | 1.277 | 2.310 | 0.589 | 0.537 | 0.542 | 0.597 |
| fs_hot | 0.598 | 0.462 | 1.265 | 2.325 | 0.574 | 0.471 | 0.566 | 0.867 |

The model below splits the same read into its physical terms.

## Area

| Part | Area (um2) | How it is known |
|---|---|---|
| One column: 16 cells, precharge, write driver, read sense | 557.42 | drawn, 7.2 by 77.4 um, area from LVS (run E) |
| Sixteen columns | 8,919 | drawn column times 16, abutted |
| Decoder and line drivers | about 1,300 | estimated: 363 transistors at the 3.6 um2 a device of the drawn column periphery takes |
| Control, placed and routed | 2,203 in cells, 4,736 core | the kit's OpenROAD flow (run E): 130 cells at 47% utilization |
| Macro without the control | about 10,200 | estimate, the decoder as a 21 um strip beside the array |

Only the column is drawn. The decoder, the line drivers and their wiring are estimates.

## Cell margins and mismatch

Each cell margin was measured at 1.08 V over 100 fixed-seed mismatch samples at each corner with
the kit's mismatch models (schematic cell, run E, cell bench). The hold margin is the side of the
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
margin is below zero, its write voltage is above the supply, or its latch decides after len falls,
2.899 ns after the clock edge (the 2.5 ns clock-high time and len's fall 0.399 ns after the falling
edge on the routed control at the slow library, with nothing taken off). The delay from the clock
to the read wordline is the march's access at 1.08 V less the column's slower read to Q, scaled
with supply as the decoder's delay scales. The macro fails when any of its 256 bits does.

![Bit-fail probability](bitfail.png)

Run B1 is `make bitfail` on commit ba5709a with BITFAIL_SAMPLES set to a folder of `signoff sim`
runs of the same commit: 100 cell samples and 20 column samples at each of the three corners, and
one march at each at 1.08 V (recorded in runs/bitfail.toml).

| Supply | ss_cold, log10 P(macro) | sf_cold, log10 P(macro) | fs_hot, log10 P(macro) |
|---|---|---|---|
| 0.90 V | 0 | 0 | -0.8 |
| 0.96 V | 0 | -2.9 | -92.0 |
| 1.02 V | -2.9 | -81.0 | -193.8 |
| 1.04 V | -16.5 | -103.1 | -204.9 |
| 1.06 V | -45.7 | -111.4 | -216.3 |
| 1.08 V | -94.0 | -120.0 | -228.0 |
| 1.20 V | -170.0 | -179.6 | -306.4 |
| 1.32 V | -238.7 | -252.6 | -374.5 |

| Corner | Lowest supply with P(macro) < 1e-6 | Clock to latch decision at 1.08 V (ns) | Sigma (ns) | Margin at 1.08 V |
|---|---|---|---|---|
| ss_cold | 1.025 V | 2.263 | 0.0305 | 20.9 sigma |
| sf_cold | 0.962 V | 1.920 | 0.0228 | 43.0 sigma |
| fs_hot | 0.903 V | 1.860 | 0.0144 | 72.2 sigma |

ss_cold governs: the macro fails with a probability under one in a million above 1.025 V. The read
sets the figure up to 1.08 V at ss_cold, 1.02 V at sf_cold and 0.96 V at fs_hot, and the write
voltage above that. A probability of 1e-6 for the macro asks a read margin of 5.77
sigma, while the farthest of the 20 column samples lies 1.6 to 2.1 sigma above its mean, so the
Gaussian tail is extrapolated 3.7 to 4.2 sigma beyond the samples (4.15 sigma at ss_cold). The
read-time sigma at supplies between 0.9 and 1.08 V is interpolated from the samples at both. The
march of run B1 still times the read from rwlen_b, so the clock to read wordline delay carries the
stand-in stage twice (about 0.12 ns at ss_cold), which makes the figures pessimistic.

## Read access model

The model follows RBL through the read and hands the predicted wave to the sense and latch. RBL
starts from a block run of the precharge release: the extracted column with every read wordline
low, its pre_n, len and len_n driven as they arrive at the column, which gives RBL's own wave
V_rel(t) with the precharge device's channel charge and the keeper in it. The read then moves RBL
away from that wave by the current that it adds:

C(V) dV/dt = C(V) dV_rel/dt - [I(V, V_RWL(t)) - I(V_rel(t), 0)] + C_RWL dV_RWL/dt

where I(V, V_RWL) = I_read(V, V_RWL) + I_leak,15(V) - I_keep(V), C(V) is the device capacitance on RBL
against its level plus the extracted wiring, and C_RWL is the extracted capacitance between RBL and
the selected read wordline. The integral starts at rwlen_c's edge and runs in 1 ps steps. The
predicted RBL then drives the sense and latch of the extracted column, and the read ends when Q
crosses half the supply:

t_read = t_ctl + (rwlen_c to Q in the sense run)

These terms are independent predictions, each from a block run on the extracted column at the same
corner: C(V) from two ramps of RBL whose difference cancels the DC currents, I_read against RBL and
the read wordline, I_leak,15, I_keep and the sense trip from DC sweeps, the release wave, and the
sense and latch. t_ctl is OpenSTA's clock to rwlen on the routed control. These come from one
transistor read of the whole core (the reference, on the march's own path): t_rwl, the read
wordline's wave V_RWL(t), and the waves of pre_n, len and len_n at the column, all of which the
line drivers and the decoder set. The reference read is timed from rwlen_c, the core's own pin.

Run M is the model bench at the five corners on commit de29fa6 (`signoff sim signoff/thura.toml
model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2`), with the precharge at 0.6/0.26 um and the
wider output stage. Times are in ns. The discharge runs from the read wordline at half supply to RBL
at the trip, the sense from RBL at the trip to Q at half supply.

| Corner | Model | Transistors | Error | t_rwl (reference) | Discharge, model | Discharge, transistors | Sense, model | Sense, transistors |
|---|---|---|---|---|---|---|---|---|
| tt | 1.426 | 1.428 | 0.19% | 0.274 | 0.263 | 0.257 | 0.505 | 0.514 |
| ss_cold | 2.335 | 2.350 | 0.63% | 0.442 | 0.469 | 0.455 | 0.826 | 0.855 |
| ff_hot | 1.123 | 1.124 | 0.12% | 0.196 | 0.180 | 0.176 | 0.364 | 0.369 |
| sf_cold | 1.977 | 1.989 | 0.60% | 0.336 | 0.365 | 0.354 | 0.678 | 0.701 |
| fs_hot | 1.944 | 1.947 | 0.19% | 0.359 | 0.331 | 0.323 | 0.655 | 0.667 |

| Corner | I_read (uA) | I_keep (uA) | I_read / I_keep | I_leak,15 (nA) | C_rbl (fF) | V_drop (V) | Keeper hold ratio |
|---|---|---|---|---|---|---|---|
| tt | 58.7 | 1.382 | 42.5 | 0.071 | 20.21 | 0.514 | 1.8e+04 |
| ss_cold | 31.8 | 1.194 | 26.7 | 0.0003 | 20.12 | 0.489 | 3.7e+06 |
| ff_hot | 83.4 | 1.300 | 64.1 | 14.02 | 20.36 | 0.516 | 87 |
| sf_cold | 36.3 | 1.332 | 27.3 | 0.0011 | 20.18 | 0.442 | 1.2e+06 |
| fs_hot | 43.8 | 0.814 | 53.8 | 5.19 | 20.20 | 0.487 | 147 |

The currents are averaged over the drop from the precharged level to the trip, and C_rbl is the
capacitance averaged over the same drop. The model's discharge is 4 to 14 ps slower than the
transistors' and its sense 5 to 29 ps faster, so the two partly cancel, and every corner is within
0.7%. The sense run forces RBL, so the 0.68 fF of wire between the sense output and RBL does not
lift RBL as the sense output rises just after the trip, as it does in the core. That leaves the
latch a slightly steeper RBL than the core's and fits the sense term's sign. The discharge's small
excess was not traced further.

The keeper hold ratio is the keeper's current against fifteen leaking read ports and the selected
cell's off port; it is lowest at ff_hot, where the keeper still carries 87 times the leakage. The
read to keeper ratio at sf_cold, where the read stack is slowest against the keeper, is a project
row (read_keeper_ratio, at least 8). A keeper drawn 1.0/0.5 um (one of the
planted faults) carries 24.5 uA at sf_cold against the read port's 36.3 uA, a ratio of 1.48: the
modelled RBL settles above the trip, so the model predicts no read, as the transistor read shows
(Q never rises), and the bench prints no error figure, so model_agreement fails as well.

## Power

| Figure | Value | Condition | From |
|---|---|---|---|
| Energy per access, average over the three patterns, on VDD | 1.054 pJ | tt, 1.2 V, 27 C | extracted, run E march |
| Energy of the control's output stand-ins and the clock receiver (bench supply vddl) | 0.160 pJ | tt | extracted, run E march |
| Standby leakage per bit, checkerboard | 1.090 nA | ff_hot, 1.32 V, 105 C | extracted, run E leak |
| Standby leakage per bit, all zeros and all ones | 0.876 and 0.941 nA | ff_hot | extracted, run E leak |
| One column alone with alternate values, per bit (cells, precharge, sense, write driver) | 0.928 nA | ff_hot | extracted, run E column_leak |
| Control logic in standby | 2.59 uA | ff, 1.32 V, 105 C | estimate: the routed control on the kit's standard-cell transistors, `make control-leak` on the flow of run E |

The energy row of the specification leaves the control logic out, and so does the leakage row.
The control's own standby current is about 2.6 uA at ff and 105 C, nine times the whole array's
(256 bits at 1.09 nA), because its standard cells are sized for speed and are not gated. A chip that must keep the bank's standby
current low should gate the control's supply or clock it from a low-leakage library.

## A read at the worst corner

![Read of a 1 at ss_cold](read_worst.png)

One read of a 1 at ss_cold, 1.08 V, from the column bench with its read wordline driven by the
bench (`make read-worst`, extracted column).

## Layout

<img src="thura_column.png" alt="Drawn THURA column" width="90">

The drawn column, 7.2 by 77.4 um (`make layout-png`). Odd rows are mirrored so that neighbours share
their rails and ties, and WL, RWL and the periphery's control lines cross the column on Metal3 so
that 16 columns abut. DRC with the kit's deck and LVS are clean (run E).
