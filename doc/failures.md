# Design failures

Each failure met while building THURA, with its cause and its fix. The newest is last.

## Control flops not reset in co-simulation

The co-simulation check held `rst_n` low from time zero, yet `slp` came out low and the write in the
wake cycle went through. The Verilator model evaluates an `always_ff @(posedge clk or negedge rst_n)`
block only on one of those edges, and a reset held from time zero has no falling edge. The fix is in
the benches, not the logic: every bench clocks the control while `rst_n` is low, as a real reset
sequence does. The Icarus reset test must do the same, or drive `rst_n` from 1 to 0.

## Write driver leaking 258 nA in standby

A column run at ff_hot drove `d` at 1.0 V on a 1.32 V supply, and the write driver drew 258 nA
because neither device of its data inverter was fully off. The block is right for a full-swing input.
The benches now drive every column input rail to rail, and the core feeds `d` from buffers on the
logic supply, which runs at the core voltage.

## March stalled at power-up with "timestep too small"

Short copies of the march deck (the first 8 to 60 ns) stopped at 1.5 to 1.8 ns with "Timestep too
small" and the trouble on node `vdd`, which was then near 0.4 V. The same deck with the XSPICE
control removed stopped at the same point, so the control was not the cause. Whether a run stopped
depended only on the time step that the simulator had grown to when the supply ramp reached the
subthreshold range, where the whole core turns on at once: the same circuit passed with a 6 ns
ramp or a 0.2 ns step limit and failed with a 5 ns ramp and a 10 ns limit. The supply ramps now
have a breakpoint every 0.2 ns, which keeps the step short through power-up only.

ngspice also cuts the truncation-error tolerance `trtol` from 7 to 1 for the whole circuit when
any XSPICE device is present, which more than doubled the time points. The decks set
`xtrtol=7`, since the bridges mark their own edges as breakpoints.

## March at ss_cold ran past its 40-minute limit

The march bench finished in about 17 minutes at tt, ff_hot, fs_hot and sf_cold, but at ss_cold
(and at 0.96 V on that corner) it had not finished after 40 minutes. The operating point alone
showed why: ngspice's default sparse solver spent 1.5 s reordering and factoring the matrix on
every Newton iteration, against a few milliseconds at tt. With the slow, cold devices at the start
of the supply ramp nearly every conductance is tiny, and the solver's pivoting filled the matrix
in. The decks now select the KLU solver, which ordered and factored the same operating point in
16 ms.

## Column bench spent most of its time in the held read

The column bench took 42 s a run at tt, which would have made its 45 runs in CI about 32 CPU-minutes.
The deck's `.tran 10p` also capped the internal step at 10 ps, so the 100 ns held read of a 0, where
nothing switches, took 10,000 steps. The bench now sets a 0.5 ns step limit. Every edge is a PWL
breakpoint, so the edges are still resolved, and the read and write times moved by under 1%. A run
takes 4.6 s.

## Periphery LVS shorted d to wen_n

The first LVS of the write driver joined every PMOS gate and reported d shorted to wen_n. Devices of a
series stack are placed so that they overlap on the shared contact, and each device's pins were
measured where it already stood, so the search also found the neighbour's contacts and the gate
escapes were wired to both. Each device is now measured alone, away from the others, and then moved
into place with its pins.

## N taps drawn as P+

NW.f failed at every N tap of the periphery. The kit's `sg13g2::subconn_draw` paints a P+ tie even
inside NWell. The layout script paints its N taps itself (Activ, nSD and contacts).

## Keeper stack would not share its diffusion

Overlapping the 0.15/0.13 um and 0.15/0.5 um PMOS of the latch feedback stack failed Magic's
subcell overlap check, Cnt.e and Gat.d, because the two lengths give contacts of different shapes.
The two devices are drawn apart and joined on Metal1. Every other stack shares its diffusion.

## Read sense against the column edges and its taps

The first read sense placement put NWell 0.02 um outside the column edge and taps 0.30 um from
gates, where pSD.i and pSD.j need 0.33 um here. The latch input chain moved right, the bottom rail
moved down, and both blocks that share a rail now draw its N taps at the same places.

## Word lines shorted to the substrate in LVS

The first LVS of the array reported wl0 and wl1 shorted, on the substrate's net. Their labels sat at
x = 0.5 um in the top cell, which had no Metal3 of its own there, so Magic attached them to the
Metal2 VSS line below. The top cell now paints a short Metal3 piece under each word-line label, at
x = 0.8 um, clear of the VSS line.

## Port q had no label on a shape of the top cell

LVS of the whole column refused port q because its Metal2 line belongs to the read sense subcell
and only labels on shapes of the top cell count. The top cell paints a short Metal2 piece under the
d and q labels.

## First cell DRC

The bitline contact pads were 0.081 um2, under the 0.09 um2 of M1.d, and a 0.04 um poly notch
between the pull-down gate bar and the qb landing pad broke Gat.b. The pads are 0.41 by 0.24 um and
the notch is filled.

## March stopped after power-up at sf_cold

With the column extracted, the march at sf_cold stopped with "timestep too small" at 7.98 ns,
after the supply ramp and before the first clock edge, while every other corner ran. The step had
grown long once the ramp was over, just as the latches settled. A 1 TOhm shunt on every node
(`rshunt`) let it through at reltol 1e-3, but it stopped again at 7.6 ns once reltol went to 2e-3.
The supply sources now carry a breakpoint every 0.2 ns up to the first clock edge, which keeps
the step short while the latches settle, and the first 25 ns run at all six conditions.

## Column bench void under a drawn fault

The keeper drawn with the precharge PMOS's size stopped the read of a 1 at sf_cold, and the column
bench then failed to measure its read, sense and write times, which rest on crossings of inner
nets (`rbl`, `sns`, a cell's `q`). A run whose measure finds nothing is void, not a caught fault.
Two short decks now read only the column's ports: `column_read` counts wrong reads of Q at
sf_cold, and `column_leak` reads the column's standby current at ff_hot. Both are typed by
scripts/gen_column_tb.py from the same cycle table as the column bench.

## Routed control slower than the synthesized one

The unrouted control took 0.376 ns from CLK to rwlen on the slow library. Routed with its wires,
the stock flow's output buffer and a minimum NAND3 at the clock pin make it 0.598 ns, so the read
access at ss_cold moved from 2.51 ns to about 2.73 ns. An output delay of 4.55 ns on the enables
made every latched request path fail setup by 3.5 ns, because OpenSTA does not see that the
clock-low half masks the gate. A `set_max_delay` of 0.45 ns from the clock pin to the enables got
the enables to 0.44 ns but left a path of -0.21 ns at slow. Both were taken out, and the read
access takes the routed 0.598 ns. The enable paths stay as the flow sized them.

## Looser integration for the march

Trapezoidal integration with reltol 4e-3 cut the march's time by 4 to 10% on 130 ns cuts of the
deck, but moved the first reads at sf_cold by up to 75 ps, so the march keeps Gear at 2e-3. reltol
4e-3 alone saved 6% at tt and was not run at the other corners. The leak bench instead reads every word back only after the standby of
all zeros and all ones, which read every cell holding each value, and took 842 s against 1008 s.

## Routed control delays too slow for CI

The march was given each control output's routed rise and fall delay through a digital buffer
ahead of its bridge, slow at 1.08 V, typical at 1.2 and 1.32 V and the slow ones stretched by
1.437 at 0.96 V. Every bit still read right at all six conditions (run F), but the outputs now
switch at 26 different times in each cycle where they switched at one, and the march took 12,500 to
13,300 time points against 7,500. Each run took 1474 to 1607 s and CI 193.0 CPU-minutes, over the
20 minutes and 150 CPU-minutes allowed. CI's march keeps its 10 ps bridges, and `make
march-routed` runs the delayed march outside CI.

## Wide keeper no longer caught at the new precharge size

The planted keeper fault drew the keeper as the precharge PMOS. With the precharge cut to
0.6/0.26 um, a keeper of that size read every bit right at sf_cold (0 wrong reads in
column_read_sf_cold, on a copy of the project), so the fault would have passed unseen. The patch
keeps the old slip, a keeper drawn 1.0/0.5 um, which gives 2 wrong reads and a read to keeper
current ratio of 1.48 at sf_cold, and its header says so.

## Output PMOS of 1.0 um over its leakage share

The read sense's output PMOS at 1.0/0.26 um leaked 1.39 nA with Q low at ff, 1.32 V and 105 C,
over the 1.2 nA that the leakage budget gives the output driver. It is 0.8/0.26 um (1.18 nA).
Widening it alone also slowed the read of a 0 at ss_cold from 0.995 to 1.151 ns, because the latch
node then carried the larger gate. The latch input stage was widened with it (NMOS 0.4 to 0.6 um,
PMOS 0.3 to 0.45 um), which brought the read of a 0 to 0.902 ns.

## Output PMOS gate climb shorted the latch node to d

The first Metal2 climb to the output PMOS gate at x = 6.3 um ran over the data line, which crosses
the read sense on Metal2 at 6.16 to 6.36 um, and LVS merged the latch node with d. The second len
strap moved from x = 5.2 to 2.1 um to make room, and the climb now runs at x = 5.2 um.

## Metal1 notch and pSD spacing in the read sense

A 0.21 um via pad beside the 0.2 um latch-node wire left a 5 nm step that broke M1.b, so the wire
is drawn 0.21 um wide. The wider latch NMOS then came within 0.30 um of the pSD of the precharge's
substrate tie (pSD.j). That tie was removed, and the farthest N+ point from a tie (LU.b) grew from
2.135 to 4.272 um, against 20.

## A dense step through every read was too costly

Nine breakpoints 0.1 ns apart in each read of the march added about 35 time points a read, some
1,700 in the march at about 0.1 s each, which would have put the ss_cold march over 1200 s. One
breakpoint a read, placed by the supply just before the slowest Q crosses half the supply, adds
about 160 points (2%) and holds the step at the crossing to 52 to 130 ps, where it was 213 to
305 ps. A quadratic fit through the neighbouring points agrees with the linear crossing within 2 ps.
The read check prints the step at the slowest crossing, so a moved read shows.

## Duplicate request latch merged by synthesis

A second copy of the latched read request, kept for pre_n alone with a keep attribute, was merged
by Yosys, so pre_n stayed behind len through a nand2b and rose 0.15 ns after rwlen at the slow
library. The control now latches the inverse of the read decode for pre_n, which cannot be merged,
and pre_n rises 0.015 ns before rwlen.

## Clock tree ahead of the new enable gates

With the access decoded ahead of the low-phase latch and no port buffers, the flow's clock-tree
step built a two-level tree and a dummy load in front of the enable gates, and clk to rwlen was
0.491 ns at the slow library. The post-CTS hook only took out chains of single-fanout buffers. It
now removes every buffer that feeds only gates or such buffers, deletes the open loads, sizes each
enable gate to its _2 cell and places again. clk to rwlen is 0.207 ns.

## First cuts of the race deck

A race deck of 9 cycles with both write polarities took 83 to 88 s a run, about 8.6 CPU-minutes
for the six conditions. A 7-cycle cut read ones while Q was already high from power-up, so the
precharge race never moved Q. The deck of 8 cycles reads zeros first and then ones, so every bit of
Q changes as it meets the precharge, and takes about 60 s a run.

## Column bench gained two measures of the latch decision

The column bench gained two measures of the same latch decision from separate changes, one for the
read of a 1 only and one for each read. Only the pair t_decide1_ns and t_decide0_ns is kept, which
the bit-fail sweep needs for both reads.

## First DRC of the dense cell

The first drawing of the 7.2 by 2.08 um cell broke three rules. The substrate tie and the N-well
taps had 0.09 um2 of active against the 0.122 um2 of Act.d, and the tie's P+ implant was under the
0.25 um2 of pSD.k, so the tie is now a 0.5 by 0.5 um square and the taps are longer. The wordline
vias sat 0.045 um from the edge of their Metal2 pads (M2.c1, V2.c1), and moved to x = 2.30 and
4.90 um. A second run found the top row's WBL and WBLB vias with their Metal2 lines ending only
5 nm past them (M2.c1), so every vertical line now runs 0.15 um past the cell and the array.

## Tail fault drawn under the Metal1 and Metal2 area rules

The first drawing of the re-made tail fault, which gives each tail gate its own contact and a
Metal1 run to the VDD rail, left a Metal1 landing and a Metal2 pad under their least areas (M1.d,
M2.d). Both were enlarged, and the faulted column passes DRC and LVS, so that only column_standby
sees the fault.

## Dense array slowed the read wordline

The first drawing of the dense cell put five Metal3 tracks in 2.08 um (a VSS line, RWL, WL and the
two cross-couple links), each 0.21 um from the next, so WL and RWL coupled to their neighbours
along the whole row. The extracted RWL rose from 1.36 to 3.51 fF a column and WL from 1.85 to
3.92 fF, while RBL fell from 13.70 to 9.82 fF. The model bench's reference read at tt slowed from
1.177 to 1.266 ns, most of it in the read wordline's rise, and the march at tt from 1.144 to
1.193 ns with 1.106 pJ against 1.066 pJ an access.

The read wordline driver's PMOS went from 2.0 to 4.0 um and the row header from 4.0 to 8.0 um,
which brought the reference read back to 1.180 ns (run M, commit 69307b5). On copies of commit
a269db5 the model bench at tt gave 1.220 ns with a 3.0 um driver, 1.207 ns with a 3.0 um driver
behind a 6 um header and 1.202 ns with the 4.0 um driver behind the 4 um header, because the row
rail sagged under the larger driver's charge. Run M then showed the cost: the wake glitch on the
clamped wordlines rose from 0.040 to 0.077 V at ff_hot (limit 0.1 V), and the standby current from
1.132 to 1.152 nA a bit.

The tracks were then spread over the free Metal3 at the pull-up edge in the same order (see
"Wordline tracks spread over the free Metal3" below), which cut RWL to 2.65 fF and WL to
3.32 fF a column. With that layout, on copies of commit db54586 at tt and ff_hot, the 4.0 um driver gave 1.173 and 0.874 ns behind the 4 um
header (wake glitch 0.067 and 0.068 V) and 1.163 and 0.869 ns behind a 6 um header (0.069 and
0.073 V), and a 3.0 um driver behind the 4 um header 1.184 and 0.880 ns (0.053 and 0.054 V).
The glitch follows the driver's width, since its gate-drain capacitance carries the returning
rail onto the clamped line. The header went back to 4.0 um and the driver stays at 4.0 um, which
reads as fast as the 7.2 by 3.8 um cell did (1.177 and 0.878 ns in run K). The write wordline
keeps its 2.0 um driver, since a write has the whole high phase.

## Model bench failed on a resolved singular matrix

With the 3 um read wordline driver tried above, the model bench's reference read stopped with
"singular matrix: check node xcell10_rn", although ngspice's gmin stepping then completed and the
run went on. The read stack's inner node has no contact in the dense cell and floats between two
off devices at the operating point. The model now fails a run on a singular matrix only where no
gmin or source stepping that ngspice reports completed follows it, and its tests hold both cases.

## Model of the read waves fast by up to 4.8%

The first model that drew its own read wordline and enables from block decks read 2.6 to 4.8% fast
(4.77% at ss_cold), with its sense term up to 91 ps short. Its sense deck took ideal len and len_n
waves from the line deck, while in the core all 16 latches flip together and pull len down by about
0.1 V and len_n to -0.09 V at tt. The sense deck now drives the enables through their own line
drivers with all 16 columns' loads, whose latch nodes follow the sensing column.

## Model sense deck took 50 s of CPU

A predicted RBL wave written every 5 ps to a PWL source is a breakpoint at every point, and the run
went on 1.9 ns past Q. Each wave is now written only at its corners (within 0.5 mV), and the run
stops once Q passes 0.95 of the supply. The deck takes 10 to 15 s. A trial sense deck without the
decoder stopped on a singular matrix because its wordlines floated, so the decoder stays in it.

## Race deck could not read the temperature

Choosing a library by corner needs more than the supply, since tt and ff_hot differ in process and
temperature. ngspice stopped on "Undefined parameter [temper]" in a parameter expression, so the race
deck tells the corner by the kit's oxide-thickness factors of the corner sections (0.96 at ff,
1.00 at tt, 1.04 at ss, and 1.02 and 0.98 for the skewed corners) together with the supply.

## Wordline tracks re-spaced around the links, not kept

A second track plan put RWL between the VSS line and the q link and WL between the two links, with
0.245 to 0.265 um between tracks (branch of commit 69307b5, extracted and signed off with
`signoff run signoff/column.toml`, SIGNOFF PASS with its three faults caught). RWL fell from 3.51
to 2.67 fF a column and WL from 3.92 to 3.43 fF, WL coupled 1.19 fF to q and 1.21 fF to qb, and the
model bench's reference read at tt took 1.132 ns against 1.180 ns. But RWL then coupled 1.03 fF
into q, against 0.06 fF, so every read wordline edge would kick the selected row's storage node,
and q at 1 recovers only through its 0.15/1.5 um pull-up. The write bitlines also grew by 0.6 to
0.9 fF and the storage nodes by 0.4 to 0.9 fF. The plan was not kept, because a read port that
couples into the cell gives up what the decoupled port is for. The drawn plan keeps RWL between
the VSS line and WL, and WL's coupling to q (1.19 fF against 0.34 fF to qb) acts only in the row
being written.

## Wordline tracks spread over the free Metal3

The tracks of the first dense drawing sat 0.21 to 0.23 um apart with 0.64 um of Metal3 unused
between the mirrored qb links. Spread in the same order (VSS, RWL, WL, q link, qb link) with gaps
of 0.25, 0.32, 0.245, 0.21 and 0.31 um, they cut RWL from 3.51 to 2.65 fF and WL from 3.92 to
3.32 fF a column, with RWL's coupling to q and qb kept at 0.06 and 0.01 fF and WL's at 1.13 and
0.33 fF. WL stops at y = 0.97 um because its Metal2 landing approaches the node climbs: with the
climbs starting on Metal1 stubs above the pull-up drains, WL to qb stays at 0.334 fF there and
would pass today's 0.337 fF above 0.98 um. Moving the q via2 first shrank the q climb's Metal2 to
0.10 um2 (M2.d, 16 hits), and the first Metal1 stubs ended flush with their raised Via1 (V1.c,
32 hits); the stubs now run 0.01 um past it. The tail fault's patch was re-made for the moved
lines, and its layout still passes DRC and LVS. The taller climbs add 0.25 fF to RBL, 0.57 and
0.43 fF to WBL and WBLB and 0.50 fF to qb.


## Read plot missed len's fall

`make read-worst` stopped with "len falls 0 times in the read shown", because the column bench now
drops len 0.55 ns after the read wordline, at 23.09 ns, past the plot's window that ended at
23.0 ns. The window runs to 23.4 ns, and the plot still fails when len does not fall exactly once
inside it.

## Decoder drawing

The first decoder LVS was refused because the schematic still held its `cparasitic` wire
estimates, which LVS counts as ideal elements. They were removed, since the drawn wiring replaces
them. The kit's deck then found ties under the 0.25 um2 of pSD.k (lengthened from 0.4 to 0.8 um),
a predecode NAND2 whose two output vias had no Metal1 between them (M1.d, and a real open), clamp
drain risers under the Metal2 area (M2.d), clamp contacts 0.04 um from their gates (Gat.d, moved to
a 0.57 um pitch), a clamp riser 0.19 um from the read driver's drain (M2.b), and two Via1 0.39 um
apart on a2_n in slice 6 (V1.b, the inverter now shares the NAND2's track). Magic also moved two
labels onto via layers, where LVS no longer saw them, so the labels sit beside their vias.

## Line driver drawing

Substrate ties 0.27 um from the 2 um NMOS gates broke pSD.j, and N-well taps on the VDD rail cut
into the pSD around the lower row's PMOS (pSD.a, pSD.i). The VSS rail moved up 0.05 um, and the
taps stand only where the lower row has no PMOS. Inside `namespace eval`, a plain `set` wrote to
globals of the core's script with the same names, so the drawing proc now links only its own
settings. The first line-driver bench printed negative delays because its measures caught the
power-up edges; each measure now starts just before its own input edge. At ss_cold the Sparse
solver stalled for over 19 minutes on the sixteen columns (16 of 22.5 s went to factoring on four
columns), and the deck selects KLU, which agrees with Sparse within 0.01% at tt.

## One row for every line driver edge

The first block row held every line-driver edge, into sixteen extracted columns and the decoder,
to 0.35 ns. That bound is the wordline enables' (rwlen's rise is on the read path, and the falls of
wlen and rwlen race the next address), and every other line missed it at every corner: slp took
up to 0.92 ns, len up to 0.61 ns and wen up to 0.38 ns at ss_cold, with the schematic's own sizes.
The row now holds wlen and rwlen to 0.35 ns (line_wordline_enables) and slp to the 1 ns that its
last stage was sized for (line_standby_edge). The other edges are printed, and the macro's
function, race and wake rows judge them in place.

## slp slower than its own 1 ns into the drawn blocks

With the extracted decoder as its load (68 fF of slp wire, the header's gate and 32 clamps), slp
fell 1.264 ns after slp_c at wake at ss_cold, 1.07 ns at sf_cold and fs_hot, through its 0.3 um
last NMOS (core configuration's line_drivers_tb, commit 36035dd). The NMOS went to 0.6 um in the
schematic and the layout, and slp then fell in 0.898 ns at ss_cold and 0.625 ns at tt. That NMOS
is off with the supply across it in standby, so the wider device adds about 2 nA at ff_hot.

## The extracted core slows the march by 30%

The march at tt on the whole core extracted took 1284 s of transient analysis, against 985 s for
the same deck on the previous macro (extracted column, schematic decoder and line drivers), both
run side by side on this machine with nothing else running (commits 6a66e60 merged with the
sign-off change, and 616d522). It needed 38,121 Newton iterations against 33,261 and 33.7 against
29.6 ms each. Device evaluation takes 83% of the analysis time (ngspice's `rusage all` on the first
60 ns), and the drawn decoder carries 436 devices against 337 in the schematic, with more time
points after each clock edge. With reltol loosened from 2e-3 to 3e-3 the march stopped on
"timestep too small" at 353 ns, after 1223 s, and with 5e-3 at 294 ns, so no looser tolerance
buys time (the next entry tightens it). On
the march's first 60 ns, reltol 3e-3 cut the iterations by 12%, while abstol 1e-10, vntol 1e-5 or
trtol 10 saved at most 7% of the time.

## Cold corners stopped on the extracted core at reltol 2e-3

The first CI run on the whole core extracted (run Q, commit 6b9b302) stopped three simulations on
"timestep too small": the march at ss_cold at 249 ns (after 1136 s), the march at ss_cold and
0.96 V at 104 ns, and the race bench at ss_cold at 29.4 ns and at sf_cold. Before each stop ngspice
warned of a singular matrix at the inner gate node of a tail NMOS or a latch NMOS of column 6,
whose inner stack nodes carry about 1.4 aF of wiring. The same race deck at ss_cold ran through
with Gear at reltol 1e-3 in 79 s, where reltol 2e-3 gave up after 256 s, and with the trapezoidal
rule in 66 s. Adding rshunt or raising gmin to 1e-11 did not help.

With Gear at reltol 1e-3 (run S, commit d3c3da4) every race run and the march at ss_cold ran
through and all three configurations signed off, but the march at ss_cold took 1349 s, over the
20 minutes allowed for one simulation, and the march at 0.96 V stopped again at 219.3 ns, with no
singular matrix reported, so the stretch row low_supply_stretch was not measured. An rshunt of
10 GOhm stopped at the same instant. The trapezoidal rule at reltol 1e-3 ran the 0.96 V march
through in 1003 s with every bit right, but in the CI run that followed (run T, commit 27efa2f,
stopped by hand once this was seen) it stopped the march at ss_cold and 1.08 V on "timestep too
small" at 324 ns, after 1201 s. The decks went back to Gear at reltol 1e-3, the circuit and decks
of run S. The march at 0.96 V on the extracted core stays open in signoff/pending. Run S's march
times were stretched by other simulations on its cores, and on a quiet machine (run U) the march at
ss_cold took 980 s, within the 20 minutes allowed. Backward Euler (Gear with maxord 1) was started
at 0.96 V and stopped by hand before it reached 219 ns, so it is untried.
