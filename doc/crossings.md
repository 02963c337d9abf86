# Crossing runs

The five sign-off corners pair slow devices with slow wires, cold with low supply and fast with hot.
The crossings below combine the specification's ranges in the other ways, and each block's shortest
bench and the whole macro were run once at them, outside CI. `make crossings` repeats every run
here. The corners are in runs/crossing_corners.toml, and runs/crossings.toml and
runs/crossings_column.toml add them to the two sign-off configurations.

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

Run X3 is `make crossings-blocks` on commit 41b9793, made on 2026-12-25: the cell and the decoder
from their schematics with nominal devices (no mismatch), the column extracted from its layout,
and the race bench with every routed control delay on the whole core, at each crossing's own supply
and at 0.96 V.

| Crossing | Cell hold margin (V) | Cell write voltage (V) | Cell read current (uA) | Decoder wake peak (V) | Decoder wlen to WL (ns) | Race errors (own supply, 0.96 V) |
|---|---|---|---|---|---|---|
| ss_hot | 0.450 | 0.557 | 32.2 | 0.036 | 0.174 | 0, 0 |
| ff_low_hot | 0.374 | 0.435 | 50.6 | 0.037 | 0.108 | 0, 0 |
| ss_high_cold | 0.566 | 0.691 | 69.2 | 0.040 | 0.112 | 0, 0 |
| ff_hot_wcs_wires | 0.423 | 0.475 | 86.5 | 0.034 | 0.088 | 0, 0 |
| ss_cold_bcs_wires | 0.492 | 0.643 | 33.0 | 0.046 | 0.157 | 0, 0 |

The cell runs at the crossing's own supply here, while its sign-off rows are at 1.08 V. Every
hold margin stays above 0.12 V and every write voltage below 0.85 V, and every wake peak below
the project's 0.1 V. In the race bench the precharge starts 0.16 to 0.38 ns before len falls at
the core's lines, and the precharged RBL still reaches no latch before it closes.

Column bench, extracted column, times in ns from RWL or WL to the output at 50% (the latch decision
to its input node at 50%):

| Crossing | Wrong reads | Read of a 1 | Latch decision, read of a 1 | Read of a 0 | Write of a 1 | Write of a 0 | Precharge | Lowest RBL in the held read (V) |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | 1.113 | 0.827 | 0.978 | 1.359 | 0.809 | 0.766 | 1.080 |
| ff_low_hot | 0 | 0.690 | 0.507 | 0.592 | 0.904 | 0.641 | 0.573 | 1.077 |
| ss_high_cold | 0 | 0.642 | 0.479 | 0.582 | 0.746 | 0.551 | 0.451 | 1.320 |
| ff_hot_wcs_wires | 0 | 0.502 | 0.354 | 0.463 | 0.685 | 0.511 | 0.456 | 1.317 |
| ss_cold_bcs_wires | 0 | 1.091 | 0.850 | 0.867 | 1.144 | 0.689 | 0.637 | 1.080 |

ss_hot is still the slowest write of all, 1.359 ns for a 1 against 1.146 ns at ss_cold (run K),
and its read of a 1 is about as slow as at ss_cold (1.113 against 1.121 ns). Both end well inside
the 2.5 ns high phase, which the marches below confirm with the line drivers and the decoder in
the path.

## Whole macro

Run X4 is `make crossings-march` on commit 41b9793, made on 2026-12-25: three marches side by side
with every column of the array extracted and every control output given its routed rise and fall
delay (slow library at 1.08 V, typical at 1.32 V), so both falling-edge races run with the
routed control's own skews. The access adds OpenSTA's clock to rwlen to the read from the delayed
rwlen at the core's pin, and the latch margin runs from the latch decision of the tightest read to
len falling at the control's pin.

| Crossing | Errors (of 768 bits) | Access (ns) | Read path (ns) | Control (ns) | Latch margin (ns) | Energy (pJ) | Time points | ngspice run (s) |
|---|---|---|---|---|---|---|---|---|
| ff_hot_wcs_wires | 0 | 0.916 | 0.771 | 0.145 | 1.880 | 1.432 | 12,581 | 1421 |
| ss_cold_bcs_wires | 0 | 1.957 | 1.749 | 0.207 | 1.001 | 0.897 | 12,457 | 1451 |
| ss_hot | 0 | 1.997 | 1.790 | 0.207 | 1.005 | 0.901 | 12,448 | 1407 |

Every read and write was right with the wire-loaded enable lines against fast devices and the
fast wires against slow devices. The three runs shared eight cores with seven other marches, so
their seconds are longer than alone.

## Clock-high time of 45%

Run D45 is `make march-duty` on commit 41b9793: the march at ss_cold and 1.08 V with the routed
delays and the clock high for 2.25 ns of the 5 ns cycle, the duty error that a datapath clock can
bring. Every one of the 768 bits was right, the access was 1.996 ns, and the tightest latch
decided 0.729 ns before len falls at the control's pin (2.25 ns plus len's routed fall of
0.180 ns), against 0.979 ns at a 50% duty cycle in run F2 (`make march-routed` on the same commit). The
latch itself closes 0.647 ns later still, when len's line driver has passed the edge to the
columns.

## Routed march at 0.96 V

Run F2 at 0.96 V is `signoff sim runs/march_routed.toml march_routed --corner ss_cold --at vdd=0.96`
on commit 41b9793: the march at ss_cold and 0.96 V with every control output's routed delay, the
slow library's stretched by 1.437. Every one of the 768 bits was right. The read from the delayed
rwlen at the core's pin to the slowest Q took 2.688 ns, and the access is 2.910 ns with the
unrouted control path simulated on the standard cells (0.221 ns) or about 2.99 ns with the
stretched routed clk to rwlen (0.298 ns). The latch margin is not printed at 0.96 V, where the
kit has no Liberty for len's fall.
