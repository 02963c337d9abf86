Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, with only the
specification, the plan and the locked limits to hand. They worked cases by hand and simulated
nothing. A second review of the plan followed with two more cases. Each finding below has the test
or run that covers it in this project. Severity is the reviewers' own.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Standby at ff_hot, 1.32 V, 105 C with row drivers and column periphery sized for speed
       and left across VDD. The estimate came to 570 to 680 nA against the 384 nA that 1.5 nA
       per bit allows.
     - blocker
     - One PMOS header (``slp``) feeds the predecoders, row gates and all 32 WL and RWL drivers,
       clamps hold every line low behind it, and the core line drivers sit behind a header or a
       footer according to the level that each keeps in standby. Cell pull-ups are long, and
       NMOS that leak are short, narrow and stacked.
     - ``standby_leakage`` on the leak bench, which stores all zeros, all ones and the
       checkerboard and leaves Q low, high and mixed by a read before standby
   * - Write of word n then word n+1 with A and D launched just after the rising edge. A
       negative-level data latch opened at the falling edge and drove the next word onto the
       bitlines while wen and WL n were still high.
     - blocker
     - D is held in rising-edge flip-flops. The address stays in its negative-level latch, and
       wlen and rwlen enter each row one gate before the wordline, so the address path is
       longer by the predecoder and row gate.
     - ``function_tt`` and ``function``: the march bench moves its inputs 0.3 ns after each
       rising edge, writes every word back to back, and reads word 15 at once after writing it
       with other data on D
   * - Write-voltage target of 0.55 V taken from a process with 0.4 V thresholds. The narrow
       access NMOS here is near 0.63 V at sf_cold, so mean plus four sigma came to 0.92 to
       0.99 V.
     - major
     - The cell is sized at its worst corners (write at sf_cold, hold at fs_hot) with narrow
       pull-ups 1 to 2 um long.
     - ``write_mean_*``, ``write_sigma_*``, ``hold_mean_*``, ``hold_sigma_*`` and their
       four-sigma goals at all five corners, on the cell bench with 100 samples
   * - A skewed sense inverter cannot trip 0.35 V below a 1.08 V supply. The trip sits near 0.55
       to 0.6 V, so RBL must fall about 0.5 V.
     - minor
     - Phase budget restated (discharge 0.70 ns, sense and latch 0.35 ns, read 1.75 ns). The
       model takes the drop from the measured trip.
     - ``read_access`` on the march bench. The model and ``model_agreement`` are not built yet
       and stand in the pending list.
   * - The keeper is gated by the sense output, but neither the precharge nor the read sense
       had a port for it.
     - minor
     - Port ``sns`` on both blocks, joined inside ``thura_column``.
     - The column netlist and the march bench, which read every bit through that keeper. LVS of
       the drawn column comes with the layout.
   * - No pattern put more than eight leaking read ports against a read of a one, and the model
       subtracted the leakage from a discharge that it speeds.
     - minor
     - The column bench stores one value against fifteen neighbours holding the other and holds
       a read of a stored 0 (RBL high) for 100 ns.
     - ``column_schematic``, the project's row on the column bench at every corner (schematic
       column). Its row in the column configuration comes with the drawn column and stands in
       the pending list.
   * - Both falling-edge races set a wire-loaded line against a device-limited path, but every
       corner pairs slow wires with slow devices or fast with fast.
     - minor
     - Crossing runs at ff 1.32 V with wcs wires and ss 1.08 V with bcs wires.
     - Not run yet. The crossing runs come once every corner is met, and stand in the pending
       list.
   * - d_cosim has its own output delay, 1 ns by default apart from the bridges' delay, so every
       control edge would arrive 1 ns late.
     - minor
     - The d_cosim ``delay`` and every bridge delay are set to 10 ps.
     - The march and leak decks, and ``control_bit_order``, the project's row on the control
       co-simulation bench, which checks the bit order and the output timing with a known pattern
   * - Second review: waking from standby after the row rail has leaked to 0 V. If the row gates
       lose their rail, each WL driver's PMOS sees a low gate while the rail returns, and all 16
       WL could rise onto floating write bitlines.
     - major
     - In this decoder the last gate before each line is a NAND2 of the row select and
       ``wlen`` or ``rwlen``. Those enables come from ungated drivers and are held low through
       the wake cycle, so the NAND2 output follows the rail up and the driver PMOS stays off.
     - ``wake_wordlines`` on the decoder bench, which starts from power-up in standby (rail at
       0 V) and wakes; ``wake_retention`` on the leak bench, which reads back every word after
       each standby
   * - Second review: march gives every control output the same 10 ps delay, so the falling-edge
       races (``len`` against ``pre_n``, ``wlen`` against ``a_q``) are never run with the routed
       control's own skews.
     - major
     - The routed control is not built yet, so its skews are not known. Its flow must constrain
       the skew between ``a_q``, ``wlen``, ``rwlen``, ``wen``, ``pre_n`` and ``len`` at the slow
       and fast corners, and march must then apply each output's routed rise and fall delays.
       Two shorter runs bound the case meanwhile. A copy of the column bench with ``len`` falling
       later than ``pre_n`` in the read of a one still latched the one with ``len`` 0.5 ns late at
       tt and ff_hot, and lost it at 0.7 ns at ff_hot (schematic column, run outside sign-off).
       OpenSTA on the synthesized, unrouted control (``make control-skew``) has ``len`` falling
       at most 2 ps after ``pre_n`` on the slow library, and the address latch moving 0.15 ns
       (slow) and 0.07 ns (fast) after ``wlen`` falls.
     - Stands in the pending list until the routed flow exists
