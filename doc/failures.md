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
