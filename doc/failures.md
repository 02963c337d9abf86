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
