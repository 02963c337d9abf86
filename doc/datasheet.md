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
read time of the column's 20 mismatch samples at sf_cold and fs_hot, and shifts their means with
the supply as nominal block runs do. A bit fails when its hold margin is below zero, its write
voltage is above the supply, or Q crosses half the supply after len falls, 2.899 ns after the
clock edge. The delay from the clock to the read wordline is that of the march at 1.08 V, scaled
with supply as the decoder's delay scales. The macro fails when any of its 256 bits does.

![Bit-fail probability](bitfail.png)

| Supply | sf_cold, log10 P(bit) | sf_cold, log10 P(macro) | fs_hot, log10 P(bit) | fs_hot, log10 P(macro) |
|---|---|---|---|---|
| 0.90 V | 0 | 0 | 0 | 0 |
| 0.96 V | 0 | 0 | 0 | 0 |
| 1.02 V | -6.6 | -4.2 | -22.1 | -19.7 |
| 1.04 V | -21.8 | -19.4 | -34.6 | -32.2 |
| 1.06 V | -50.3 | -47.9 | -50.6 | -48.1 |
| 1.08 V | -95.6 | -93.2 | -71.2 | -68.8 |
| 1.20 V | -182.0 | -179.6 | -156.2 | -153.8 |
| 1.32 V | -255.0 | -252.6 | -232.5 | -230.1 |

The read time sets the figure at every supply below 1.2 V, and hold and write fail with far
smaller probability. The macro fails with a probability under one in a million above about 1.02 V
(`make bitfail` on the samples of run E, model, recorded in runs/bitfail.toml). ss_cold is
not in the sweep because the column has no mismatch samples there. The sweep counts a read as
failed when Q is late at the latch's closing, while the latch only needs the sense output in time
and still captured the 0.96 V march's reads, whose Q crossed 3.52 ns after the edge, so the
figures below 1.08 V are pessimistic. The read-time spread comes from 20 samples a corner, so the
far tails are an extrapolation of a Gaussian.

## Read access model

The model writes a read as the control delay, the read wordline's rise, the discharge of the RBL
capacitance through the read stack against the keeper, and the sense and latch:

t_read = t_ctl + t_rwl + C_rbl V_drop / (I_read + I_leak,15 - I_keep) + t_sense

Each term comes from a block simulation on the extracted column at the same corner, and t_rwl from
one transistor read on the march's own path (run E, model bench).

| Corner | Model (ns) | Transistors (ns) | Error | I_read (uA) | I_keep (uA) | I_leak,15 (nA) | C_rbl (fF) | V_drop (V) | Keeper hold ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.481 | 1.623 | 8.79% | 58.7 | 1.382 | 0.071 | 20.66 | 0.514 | 1.8e+04 |
| ss_cold | 2.396 | 2.652 | 9.64% | 31.8 | 1.194 | 0.0003 | 20.51 | 0.489 | 3.7e+06 |
| ff_hot | 1.181 | 1.275 | 7.33% | 83.4 | 1.300 | 14.02 | 20.99 | 0.516 | 87 |
| sf_cold | 2.042 | 2.235 | 8.65% | 36.3 | 1.332 | 0.0011 | 20.61 | 0.442 | 1.2e+06 |
| fs_hot | 2.031 | 2.211 | 8.14% | 43.8 | 0.814 | 5.19 | 20.64 | 0.487 | 147 |

The model is low by 7 to 10% at every corner because the discharge term is about a third short:
the read wordline is still rising past its half-way point while the read current builds, RBL starts
about 50 mV above the supply from the precharge turning off, and the read wordline sags by 60 to
85 mV while sixteen bitlines fall under it. The keeper hold ratio is the keeper's current against
fifteen leaking read ports and the selected cell's off port; it is lowest at ff_hot, where the
keeper still carries 87 times the leakage. A keeper drawn 1.0/0.5 um (one
of the planted faults) carries 24.5 uA at sf_cold against the read port's 36.3 uA, and the model
then predicts 2.905 ns, while Q never rises in the transistor read. The model averages the
currents over the drop, so it cannot show a read that stalls before the trip, and it
must be read with care wherever I_keep comes near I_read. These figures come from the model
bench's block and reference runs on a copy of the project with the fault's patch.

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
