# Crossing runs

The five sign-off corners pair slow devices with slow wires, cold with low supply and fast with hot.
The crossings below combine the specification's ranges in the other ways, and each block's shortest
bench and the whole macro were run once at them, outside CI. `make crossings` repeats every run
here. The corners are in runs/crossing_corners.toml, and runs/crossings.toml,
runs/crossings_column.toml and runs/crossings_core.toml add them to the sign-off configurations.
Every run below was made on run N's macro, with the drawn column and a schematic decoder and line
drivers. They were not repeated on the drawn core, and the core's own benches (decoder, line
drivers and core bench, which `make crossings` now runs as well) have not been run at the
crossings.

| Crossing | Process | VDD (V) | Temperature (C) | Wires | Why |
|---|---|---|---|---|---|
| ss_hot | ss | 1.08 | 105 | wcs | slow devices at their hot end, where the column's write was slower than at ss_cold |
| ff_low_hot | ff | 1.08 | 105 | bcs | fast, leaky devices at the low supply, the keeper against leakage |
| ss_high_cold | ss | 1.32 | -20 | wcs | slow devices at the high supply, the write against a stronger cell |
| ff_hot_wcs_wires | ff | 1.32 | 105 | wcs | fast devices against slow wires, the falling-edge races |
| ss_cold_bcs_wires | ss | 1.08 | -20 | bcs | slow devices against fast wires, the falling-edge races |

No block stopped working and no row was missed at any crossing, so no block was changed and no
item was added to signoff/pending.

## Blocks

Run X5 is `make crossings-blocks` on commit 4f5996e (the dense cell of run N), made on 2026-12-25:
the cell and the decoder from their schematics with nominal devices (no mismatch), the column
extracted from its layout, and the race bench with every routed control delay on the whole core,
at each crossing's own supply and at 0.96 V. A crossing has no library of its own, so the race
bench brackets it, with the least delays from the fast library and the greatest from the slow one.

| Crossing | Cell hold margin (V) | Cell write voltage (V) | Cell read current (uA) | Decoder wake peak (V) | Decoder wlen to WL (ns) | Race errors (own supply, 0.96 V) | Least address margin (ns) |
|---|---|---|---|---|---|---|---|
| ss_hot | 0.450 | 0.557 | 32.2 | 0.062 | 0.174 | 0, 0 | 0.468 |
| ff_low_hot | 0.374 | 0.435 | 50.6 | 0.063 | 0.108 | 0, 0 | 0.103 |
| ss_high_cold | 0.566 | 0.691 | 69.2 | 0.072 | 0.112 | 0, 0 | 0.106 |
| ff_hot_wcs_wires | 0.423 | 0.475 | 86.5 | 0.058 | 0.088 | 0, 0 | 0.197 |
| ss_cold_bcs_wires | 0.492 | 0.643 | 33.0 | 0.081 | 0.157 | 0, 0 | 0.463 |

The cell runs at the crossing's own supply here, while its sign-off rows are at 1.08 V. Every
hold margin stays above 0.12 V and every write voltage below 0.85 V, and every wake peak below
the project's 0.1 V. The wake peaks are 0.02 to 0.04 V above run X3's on the previous cell, because
the read wordline driver is twice as wide. In the race bench the precharge starts 0.16 to 0.38 ns
before len falls at the core's lines. At ff_low_hot and ss_high_cold, whose bracketing delays put
the fast library's pre_n against the slow library's len, len_n rises 0.07 to 0.08 ns after pre_n
falls, so the latch's input PMOS is still open when the precharge starts, and every latched 1
still held. Those two crossings also give the least address margin, 0.10 ns, for the same reason.

Column bench, extracted column, times in ns from RWL or WL to the output at 50% (the latch decision
to its input node at 50%):

| Crossing | Wrong reads | Read of a 1 | Latch decision, read of a 1 | Read of a 0 | Write of a 1 | Write of a 0 | Precharge | Lowest RBL in the held read (V) |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | 1.094 | 0.807 | 0.978 | 1.533 | 0.794 | 0.628 | 1.079 |
| ff_low_hot | 0 | 0.662 | 0.480 | 0.592 | 0.997 | 0.629 | 0.483 | 1.077 |
| ss_high_cold | 0 | 0.610 | 0.446 | 0.587 | 0.838 | 0.556 | 0.378 | 1.320 |
| ff_hot_wcs_wires | 0 | 0.480 | 0.332 | 0.463 | 0.738 | 0.515 | 0.383 | 1.317 |
| ss_cold_bcs_wires | 0 | 1.042 | 0.800 | 0.866 | 1.316 | 0.686 | 0.535 | 1.080 |

ss_hot is still the slowest write of all, 1.533 ns for a 1 against 1.320 ns at ss_cold (run N's
mean), because the dense cell's heavier storage nodes slow the write of a 1 through the pull-up.
Its read of a 1 is about as slow as at ss_cold (1.094 against 1.059 ns). Both end well inside the
2.5 ns high phase, which the marches below confirm with the line drivers and the decoder in the
path.

## Whole macro

Run X6 is `make crossings-march` on commit 4f5996e, made on 2026-12-25: three marches side by side
with every column of the array extracted and every control output given its routed rise and fall
delay, so both falling-edge races run with the routed control's own skews. The access adds
OpenSTA's clock to rwlen to the read from the delayed rwlen at the core's pin, and the latch margin
runs from the latch decision of the tightest read to len falling at the control's pin.

| Crossing | Errors (of 768 bits) | Access (ns) | Read path (ns) | Control (ns) | Latch margin (ns) | Energy (pJ) | Time points | ngspice run (s) |
|---|---|---|---|---|---|---|---|---|
| ff_hot_wcs_wires | 0 | 0.893 | 0.748 | 0.145 | 1.863 | 1.429 | 11,821 | 1158 |
| ss_cold_bcs_wires | 0 | 1.950 | 1.742 | 0.207 | 1.007 | 0.920 | 12,475 | 1291 |
| ss_hot | 0 | 1.976 | 1.769 | 0.207 | 1.019 | 0.931 | 12,419 | 1239 |

Every read and write was right with the wire-loaded enable lines against fast devices and the
fast wires against slow devices. The three runs shared eight cores with four other simulations,
so their seconds are longer than alone. Run X4, the same marches on the previous cell (commit
41b9793), gave 0.916, 1.957 and 1.997 ns.

## Clock-high time of 45%

Run D45 is `make march-duty` on commit 4f5996e: the march at ss_cold and 1.08 V with the routed
delays and the clock high for 2.25 ns of the 5 ns cycle, the duty error that a datapath clock can
bring. Every one of the 768 bits was right, the access was 1.985 ns, and the tightest latch
decided 0.739 ns before len falls at the control's pin (2.25 ns plus len's routed fall of
0.180 ns), against 0.984 ns at a 50% duty cycle in run N. The latch itself closes 0.648 ns later
still, when len's line driver has passed the edge to the columns. On the previous cell (commit
41b9793) the same run gave 1.996 ns and 0.729 ns.

## Routed march at 0.96 V

Run F2 at 0.96 V is `signoff sim runs/march_routed.toml march_routed --corner ss_cold --at vdd=0.96`
on commit 41b9793, on the previous 7.2 by 3.8 um cell, and was not repeated on the dense cell: the
march at ss_cold and 0.96 V with every control output's routed delay, the slow library's stretched
by 1.437. Every one of the 768 bits was right. The read from the delayed rwlen at the core's pin
to the slowest Q took 2.688 ns, and the access is 2.910 ns with the unrouted control path simulated
on the standard cells (0.221 ns) or about 2.99 ns with the stretched routed clk to rwlen
(0.298 ns). The latch margin is not printed at 0.96 V, where the kit has no Liberty for len's
fall. On the dense cell, CI's march at 0.96 V with 10 ps bridges (run N) read every bit right with
an access of 2.775 ns, and the race bench at 0.96 V took every routed delay (above).
