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

Run X1 is `make crossings-blocks`, made on 2026-12-24 on the committed netlists: the cell and the
decoder from their schematics with nominal devices (no mismatch), the column extracted from its
layout.

| Crossing | Cell hold margin (V) | Cell write voltage (V) | Cell read current (uA) | Decoder wake peak (V) | Decoder wlen to WL (ns) |
|---|---|---|---|---|---|
| ss_hot | 0.450 | 0.557 | 32.2 | 0.036 | 0.174 |
| ff_low_hot | 0.374 | 0.435 | 50.6 | 0.037 | 0.108 |
| ss_high_cold | 0.566 | 0.691 | 69.2 | 0.040 | 0.112 |
| ff_hot_wcs_wires | 0.423 | 0.475 | 86.5 | 0.034 | 0.088 |
| ss_cold_bcs_wires | 0.492 | 0.643 | 33.0 | 0.046 | 0.157 |

The cell runs at the crossing's own supply here, while its sign-off rows are at 1.08 V. Every
hold margin stays above 0.12 V and every write voltage below 0.85 V, and every wake peak below
the project's 0.1 V.

Column bench, extracted column, times in ns from RWL or WL to the output at 50%:

| Crossing | Wrong reads | Read of a 1 | Read of a 0 | Write of a 1 | Write of a 0 | Precharge | Lowest RBL in the held read (V) |
|---|---|---|---|---|---|---|---|
| ss_hot | 0 | 1.342 | 1.084 | 1.354 | 0.809 | 0.891 | 1.080 |
| ff_low_hot | 0 | 0.820 | 0.639 | 0.904 | 0.642 | 0.732 | 1.077 |
| ss_high_cold | 0 | 0.765 | 0.631 | 0.746 | 0.552 | 0.517 | 1.320 |
| ff_hot_wcs_wires | 0 | 0.610 | 0.492 | 0.684 | 0.510 | 0.595 | 1.317 |
| ss_cold_bcs_wires | 0 | 1.280 | 0.958 | 1.144 | 0.684 | 0.698 | 1.080 |

ss_hot is the slowest write of all, 1.354 ns for a 1 against 1.144 ns at ss_cold on the same
extracted column, and its read of a 1 (1.342 ns) is slower than at ss_cold (1.320 ns). Both still
end well inside the 2.5 ns high phase, which the march below confirms with the line drivers and
the decoder in the path.

## Whole macro

Run X2 is `make crossings-march`, three march runs, made on 2026-12-24 with every column of the
array extracted and the line drivers as committed. The deck then still had reltol 1e-3 and 10 ps
bridge ramps. It has since moved to reltol 2e-3, 50 ps ramps and breakpoints up to the first clock
edge (see doc/failures.md), and the crossings were not run again on that deck.

| Crossing | Errors (of 768 bits) | Access (ns) | Read path (ns) | Control (ns) | Energy (pJ) | ngspice run (s) |
|---|---|---|---|---|---|---|
| ff_hot_wcs_wires | 0 | 1.161 | 0.916 | 0.246 | 1.349 | 1126 |
| ss_cold_bcs_wires | 0 | 2.349 | 1.973 | 0.376 | 0.843 | 1250 |
| ss_hot | 0 | 2.399 | 2.024 | 0.376 | 0.861 | 1186 |

The control delay is OpenSTA's on the typical library at 1.32 V and on the slow one at 1.08 V.
Every read and write was right with the wire-loaded enable lines against fast devices and the
fast wires against slow devices, so neither falling-edge race (len against pre_n, the address
against wlen and rwlen) showed at these crossings. The routed control's own skews are not in
these runs, because the control has not been routed yet (control_skew in signoff/pending).
