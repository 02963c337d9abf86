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
     - LVS of the drawn column in run D, and the march bench, which reads every bit through that
       keeper
   * - No pattern put more than eight leaking read ports against a read of a one, and the model
       subtracted the leakage from a discharge that it speeds.
     - minor
     - The column bench stores one value against fifteen neighbours holding the other and holds
       a read of a stored 0 (RBL high) for 100 ns.
     - ``column_function`` at every corner and ``column_function_mismatch`` in 20 samples at
       sf_cold and fs_hot, on the extracted column (run D)
   * - Both falling-edge races set a wire-loaded line against a device-limited path, but every
       corner pairs slow wires with slow devices or fast with fast.
     - minor
     - Crossing runs at ff 1.32 V with wcs wires and ss 1.08 V with bcs wires.
     - The crossing runs in doc/crossings.md (runs X1 and X2)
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
       the standby of all zeros and of all ones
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
       OpenSTA on the synthesized, unrouted control (``make control-skew``), now with each
       output loaded by its pin of the macro, has ``len`` falling at most 33 ps after ``pre_n`` on
       the slow library and 21 ps on the fast one, and the address moving at least 0.074 ns (slow)
       and 0.028 ns (fast) after ``rwlen`` falls.
     - Routed control, run E (``control_flow``, OpenSTA with the flow's SPEF and a 5% derate):
       the address moves at least 0.326 ns (slow) and 0.130 ns (fast) after the last ``wlen`` or
       ``rwlen`` falls, and ``len`` falls at most 31 ps (slow) and 26 ps (fast) after ``pre_n``,
       well inside the 0.5 ns at which the latch still held its read. The march with every
       output's routed delays (``make march-routed``, run F) read every bit right at all five
       corners and at 0.96 V, but it takes too long for CI. Run K: the race bench in CI
       (``control_races`` and ``control_races_low``) runs both races on the whole core with every
       routed delay at the five corners and at 0.96 V with every bit right, and the routed
       control moves the address at least 0.455 ns (slow) and 0.191 ns (fast) after the last
       enable falls

Review of the first cut
-----------------------

The first whole macro was reviewed once more after it worked at every corner on the schematic,
by reading the netlists, benches and scripts, by running short benches and cut-down copies of the
march and leak decks, and by running the project as a new user would, with bad inputs. Then,
before the column was drawn, the plan for the drawn column, the model and the control's flow was
read once more against the specification and the sign-off command. Run D is the CI run in a
fresh clone (``bash .ci/run``), which runs ``signoff run`` on signoff/thura.toml and
signoff/column.toml with every column of the array extracted from its layout. Runs X1 and X2 are
the crossing runs in doc/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Standby read on ``vdd`` alone while the drivers of the decoder's ``wlen`` and ``rwlen``
       lines (about 24 nA each, ungated) and every buffer behind the control's bridges sat on the
       bench's second source ``vddl``.
     - blocker
     - ``thura_line_drivers`` drives ``wlen`` and ``rwlen`` on ``vdd``, gated by the same header
       and footer as the other line drivers. Only the clock receiver and one stand-in for each
       control output, built as the output stage of the standard cell that drives it, stay on
       ``vddl``. The leak bench prints the ``vddl`` current beside the ``vdd`` figure.
     - ``standby_leakage`` at ff_hot, run D: 0.876, 0.941 and 1.090 nA per bit on ``vdd`` for
       zeros, ones and the checkerboard (limit 1.5), with 1.120, 0.984 and 1.052 nA per bit on
       ``vddl`` printed beside them
   * - OpenSTA loaded every control output with 5 fF while the enable lines carry about 34 fF,
       and one ``sg13g2_nor2_1`` drives both ``len`` and ``rwlen``, so the read access was
       understated and the falling-edge skews were wrong.
     - major
     - Every control output drives one pin of the macro (the address through a new input
       inverter in the decoder). ``make pin-caps`` measures each pin's capacitance on the core
       with its column extracted, and ``scripts/control_loads.tcl`` loads each port with it. The
       0.96 V row takes its control delay from a copy of the synthesized path on the kit's
       standard-cell transistors, simulated in the march deck.
     - ``read_access`` at every corner, run E, now on the routed control with its wires: clock to
       ``rwlen`` 0.3834 ns on the typical library and 0.5983 ns on the slow one (run D, unrouted:
       0.2457 and 0.3758 ns). ``low_supply_stretch`` adds the simulated 0.4636 ns
       at ss_cold and 0.96 V. ``make control-skew`` with the pin loads, unrouted netlist: on the
       slow library the address moves at least 0.132 ns after ``wlen`` falls and 0.074 ns after
       ``rwlen``, and ``len`` falls at most 33 ps after ``pre_n``; on the fast library 0.062 ns,
       0.028 ns and 21 ps
   * - Energy read on ``vdd`` alone left out the enable lines and the inputs (0.729 pJ on
       ``vdd`` and 0.205 pJ on ``vddl`` in a cut-down march).
     - minor
     - Fixed with the case above. Every driver of a line in the macro is on ``vdd``, and the
       march prints ``energy_vddl_pj`` beside ``energy_pj``.
     - ``energy`` at tt, run D: 1.054 pJ on ``vdd`` (limit 2.0), 0.160 pJ on ``vddl``
   * - The read checker accepted a plan whose edge and sample columns were swapped, and one whose
       cycle and word columns were swapped.
     - minor
     - The plan is checked before any figure is printed: each word lies in the array, each value
       is what one of the patterns stores in that word, each sample lies within one period after
       its edge and inside the run, and reads follow their cycles and edges.
     - ``tests/cases/test_read_check.py``: each garbled plan, with the bad row first and last,
       must exit with an error and print no figure, and both committed plans must pass
   * - The README's main command ran two simulations (tt, and tt at 0.96 V), printed rows of other
       corners and was silent for 16 minutes.
     - minor
     - ``make march`` runs one simulation at the corner's own supply (``--at``) and prints where
       its live log is before it starts.
     - A fresh clone, run as the README says
   * - ss at 1.08 V and 105 C, outside the five corners, is slower than ss_cold on the column.
     - minor
     - The crossing runs include ss_hot for every block and for the march.
     - doc/crossings.md: the column's write of a 1 takes 1.354 ns at ss_hot against 1.144 ns at
       ss_cold (run X1), and the march at ss_hot has no error (run X2)
   * - CPU time: 110 CPU-minutes for the first macro plus about 25 for the column configuration
       left too little for the drawn column, the model, the flow and four faults within 150.
     - major
     - The column bench holds its 100 ns read at a 0.5 ns step limit (42 s a run became 4.6 s),
       the leak bench ends its standby at 3 us, and the extracted march was timed before its
       layout key went in.
     - The CPU time of the last clean CI run, in the README. Run D took 140 CPU-minutes and its
       march at ss_cold 1205 s. The leak bench now reads every word back only after the standby
       of zeros and of ones (842 s against 1008 s), and run E, with the model, the flow and all
       four faults, took 143.7 CPU-minutes with its longest simulation, the march at ss_cold,
       at 1156 s
   * - Circuit faults planted in the schematic never reach a drawn column, and under a layout
       fault a bench that probes inner nets is void.
     - major
     - Both circuit faults patch the schematic and the layout script alike, rebuild the layout,
       and are caught by short decks that read only the column's ports: ``column_standby`` (the
       column's standby current at ff_hot) and ``column_read_sf_cold`` (reads judged on Q). The
       tail-gate patch splits the poly bar, gives each tail gate its own contact and runs it to
       the VDD line on Metal3, and LVS still matches.
     - Run E, faults of signoff/column.toml: tail gates to VDD, 1.583 nA per bit against 1.01
       (0.928 without the fault); keeper drawn as the precharge PMOS, 2 wrong reads at sf_cold
   * - The wire crossings ran only the block benches, so the falling-edge races of the march were
       never run with the line drivers and the enable lines.
     - major
     - The march also runs at ff 1.32 V with wcs wires and ss 1.08 V with bcs wires.
     - doc/crossings.md, run X2
   * - The model's reference read through the decoder and the column alone would leave out the
       ``rwlen`` driver and line that the march's access contains.
     - major
     - The model bench's reference read runs the whole core with every column extracted, from a
       50 ps edge through the march's own ``rwlen`` stand-in, the line driver and the decoder to
       Q with its 10 fF load, and the model takes t_rwl on that read.
     - ``model_agreement``, run E: 8.79, 9.64, 7.33, 8.65 and 8.14% at tt, ss_cold, ff_hot,
       sf_cold and fs_hot (limit 10). The model runs low because its discharge term leaves out
       the read wordline's rise past half supply and its sag under sixteen falling bitlines
   * - A bit-fail sweep with its own samples would simulate outside CI at unnamed corners.
     - minor
     - ``make bitfail`` fits the cell samples of each corner and the column's samples at sf_cold
       and fs_hot from a sign-off run's folder, and moves the means with supply as nominal block
       runs do. The read-time sigma at low supply comes from 20 column samples at 0.90 V.
     - runs/bitfail.toml, on the samples of run E: the macro fails with a probability under
       1e-6 above 1.022 V at sf_cold and 0.978 V at fs_hot

Review of the whole macro with its column extracted
---------------------------------------------------

Once every row of the specification stood, the macro was reviewed again by reading the cells,
benches, scripts, model, faults and sign-off files, and by running short decks on the extracted
column at one or two corners at a time. The march, the leak bench, the crossings and the layout
checks were not rerun in that review. Run K is the CI run in a fresh clone that followed the
fixes below (``bash .ci/run``, both configurations SIGNOFF PASS), and run B2 is ``make bitfail``
on its samples.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Bit-fail claim at ss_cold, 1.08 V. The datasheet claimed a macro fail probability under
       1e-6 above 1.02 V from sf_cold and fs_hot alone, while ss_cold had the tightest read
       window (Q 0.169 ns before len fell). 20 column samples at ss_cold through the model's
       formula gave P(macro) = 3.8e-4 at 1.08 V.
     - major
     - The column configuration takes 20 mismatch samples at ss_cold as well
       (``column_function_mismatch_ss_cold``), the column bench times the latch decision (its
       input node at half supply, ``t_decide1_ns`` and ``t_decide0_ns``), and the sweep covers
       ss_cold, sf_cold and fs_hot and fails a read whose latch has not decided when len falls.
       The read window also widened (next findings).
     - runs/bitfail.toml, run B2 on the samples of run K: ss_cold now governs, and the macro
       fails with a probability under 1e-6 above 0.970 V there (0.908 V at sf_cold, 0.90 V or
       below at fs_hot), with the Gaussian tail extrapolated 4.15 sigma beyond the samples at
       ss_cold
   * - The read model was 9.63% low at ss_cold (2.396 against 2.652 ns). It left out RBL's start
       53 mV above VDD, RWL's 0.215 ns rise while the read current builds, and the read stack
       leaving saturation below the trip while the sense deck ramped RBL at a constant slope.
     - major
     - A block run of the precharge release gives RBL's start, the discharge is integrated as
       C(V) dV / I(V_RBL, V_RWL) with RWL's wave from the reference read, and the sense deck is
       driven by the RBL wave that the discharge predicts. No constant is fitted.
     - ``model_agreement``, run K: 0.23, 0.78, 0.17, 0.76 and 0.25% at tt, ss_cold, ff_hot,
       sf_cold and fs_hot (limit 10). The datasheet says which terms come from the reference read
   * - RBL overshot to 1.460 V at ff_hot when pre_n turned the 1.0/0.5 um precharge PMOS off,
       so every read started higher and lost 22 to 39 ps.
     - minor
     - Precharge PMOS 0.6/0.26 um in the schematic and the layout. At ss_cold a read now starts
       29 mV above VDD in the core (1.109 V, the model bench's reference read), where the review
       measured 53 mV.
     - ``read_access`` and ``column_standby``: 0.956 nA/bit at ff_hot against 1.01 (0.928
       before), run K
   * - The access counted the control's output stage twice (OpenSTA's clk to rwlen ends in the
       output cell, and the bench's stand-in repeats it, 0.123 ns at ss_cold), and the march's
       10 ns step limit let Q's crossing fall in 0.25 ns steps, about 50 ps late.
     - minor
     - The read is timed from ``rwlen_c``, the core's pin, and every read has two breakpoints,
       ahead of the skewed corners' and the slow corner's crossings, so Q crosses within a step
       of about 15 to 120 ps. The read check prints the step at the slowest crossing.
     - ``read_access`` and ``read_access_stretch``, run K: 1.992 ns at ss_cold (2.730 ns in run E),
       with the step at the slowest crossing 16 to 117 ps
   * - No planted fault moved a figure of the model, and under the wide keeper the model bench
       stopped because its reference read never saw Q rise.
     - minor
     - The bench finishes such a read, says that Q never rose and prints no error figure, so
       ``model_agreement`` fails as unmeasured. The read current over the keeper current at
       sf_cold is a project row (``read_keeper_ratio``, at least 8), and the wide-keeper fault
       is aimed at it as well as at ``column_read_sf_cold``.
     - Run K: ``read_keeper_ratio`` 27.3 at sf_cold, and 1.48 under the wide-keeper fault

Review of the read window, the routed races and the predicting model
--------------------------------------------------------------------

Once the read window at ss_cold had been widened and the routed control's delays brought into CI,
the macro was reviewed again on a clean clone of commit 9c4e4e0 (both configurations SIGNOFF PASS,
every figure of run K reproduced). The review read the cells, the control, the benches, the model
and the sign-off files, and ran the race bench at ff_hot on edited copies, the model bench at tt on
the project and on a copy with a slowed decoder, and about twenty cut-down column decks. The
marches, the leak bench and the crossings were not rerun in that review. Run N is the CI run
in a fresh clone that followed the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Standby at ff_hot, 1.32 V, 105 C. The datasheet said that the specification's leakage row
       leaves the control logic out, as its energy row does. The leakage row counts the
       periphery and says nothing of the control. The core drew 1.132 nA a bit, the stand-ins for
       the control's output stages 1.176 nA a bit, and the routed control about 2.27 uA, so a bank
       in standby draws about 10 nA a bit.
     - major
     - The datasheet says what the standby figure holds (every transistor of the core on VDD:
       cells, column periphery, decoder with its header and clamps, line drivers) and gives the
       control's own current beside it as the estimate that it is. The gated control that puts
       the whole macro on a standby row is later work, planned in the architecture's section on
       standby with the control counted, and is not built yet.
     - The datasheet's power section, with ``standby_leakage`` 1.129 nA/bit at ff_hot (run N)
       and the control's estimate from ``make control-leak``. Still open for the whole macro: the
       macro's standby row with the control on transistors does not exist yet
   * - The read model took the RWL wave, rwlen_c's edge and the pre_n, len and len_n waves from the
       reference read that model_agreement compares it with. With the RWL driver and rwlen's last
       PMOS narrowed, the transistor read at tt rose from 1.177 to 1.634 ns and the model followed
       only through the copied wave.
     - major
     - A line deck of the model's own runs the march's stand-in edge into rwlen_c, the line
       drivers and the decoder with the core's wires, and 16 copies of the column's extracted load
       on the selected RWL, pre_n, len and len_n. Its waves feed the release, discharge and sense
       decks, and the sense deck drives len and len_n through their drivers with all 16 latches on
       them. The reference read is compared with and feeds nothing. The bench prints its own
       ``t_rwl_ns`` beside the reference's ``t_rwl_ref_ns``.
     - ``model_agreement``, run N: 1.75, 2.69, 1.47, 2.56 and 1.59% at tt, ss_cold, ff_hot,
       sf_cold and fs_hot (limit 10). ``make model-slow-decoder`` (runs/model_slow_decoder.toml):
       with the RWL driver narrowed from 4.0 to 0.4 um and rwlen's last PMOS from 4.0 to 1.0 um,
       the transistor read at tt rose by 57.9% and the model by 57.2% through its own t_rwl, and
       the model stayed within 2.19%
   * - The race bench picked each control output's delay by supply alone, so at ff_hot both sides
       of a hold race took the typical library's greatest delays: the address moved 0.326 ns after
       wlen fell, where the fast library's least address delay and greatest wlen delay give
       0.211 ns. The column bench dropped len 50 ps before pre_n, the opposite of the core's order.
     - minor
     - The race deck tells the corner by the kit's process factors and the supply and takes that
       corner's library (fast at ff_hot, typical at tt, slow at 1.08 V, the slow one stretched at
       0.96 V), with the least delay on the address, the data and pre_n's fall and the greatest on
       the enables that must fall first. It prints the address margin after each enable and when
       len_n rises against pre_n. The column bench drops pre_n and RWL at the edge and len 0.55 ns
       later, beyond the largest head start measured in the core. The latch margin of the march takes
       len's earliest routed fall, the fast library's at 1.32 V. The README and the datasheet name
       len_n, which shuts the latch's input PMOS, as what the precharge races.
     - ``control_races`` and ``control_races_low``, run N: 0 errors at the five corners and at
       0.96 V, with the least address margin 0.197 ns at ff_hot on the fast library and len_n
       rising 0.019 to 0.101 ns before pre_n falls. ``column_function`` and the mismatch rows with
       the new order, run N: 0 wrong reads at every corner and in every sample

Found on the drawn core
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The datasheet's precharge is the column bench's, where the read wordline falls with pre_n.
       In the drawn core it falls after pre_n, so the read port holds RBL down longer.
     - minor
     - The datasheet says so.
     - Datasheet text; no run
