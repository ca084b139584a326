Design review
=============

The plan was reviewed before any circuit was drawn, by reading only. Each
finding below is a concrete failing case. The plan was changed for every one,
and no limit was eased. Rows named here are in the sign-off configuration.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - Write margin at sf_cold against array leakage at fast_hot. Stacks at
       minimum length gave about 0 mV of write margin at mean minus 3 sigma,
       and long pull-ups that fixed it leaked about 213 nA in the array.
     - The cell is sized first by single-cell DC benches at every corner,
       with mismatch, sweeping stacks and pull-ups together. A write assist
       is chosen only if no plain sizing meets the budget.
     - write_margin and array_standby rows; the sizing table in the design
       notes
   * - DR2
     - serious
     - Standby measured on VDDA alone missed the write-stack leakage from
       bit lines held high by a VDD driver.
     - Bit-line and RGND driver output stages sit on VDDA. The standby bench
       prints the VDD current beside the array figure.
     - array_standby row (i_periphery_na printed beside it)
   * - DR3
     - serious
     - Two writes in a row to adjacent rows with opposite data. Latches that
       reopen at the falling CLK edge let new data reach the drivers while
       WL and HS are still high.
     - A second delay chain opens the latches (LATCH_OPEN) only after every
       word line, HS and RGND has fallen.
     - checkerboard rows (adjacent rows, opposite data); phase_order_margin
       row at every corner
   * - DR4
     - serious
     - Bit lines released to 0 at the same moment as WL and HS fall write a
       0 into both nodes of the cell just written.
     - Bit lines are held at VDDA, and WREL_N releases the drivers only after
       WL and HS have fallen.
     - checkerboard rows; phase_order_margin row
   * - DR5
     - serious
     - A keeper sized to 20% of the read current at slow_cold reaches 120%
       at sf_cold, so RBL never trips.
     - The keeper is bounded at slow_cold and sf_cold from above, at
       fast_hot and fs_hot from below, and drawn at L of 0.4 um or more.
     - keeper_ratio row at every corner; checkerboard_corners at sf_cold
   * - DR6
     - minor
     - In the written column the middle node of a half-selected cell keeps
       old data, and its capacitance is a third of the storage node's.
     - WL gates the device at the bit line, HS the one at the storage node,
       and bit lines rest at VDDA. The measured dip replaces the rule of a
       tenth.
     - half_select_high_node row, with the highest low node beside it
   * - DR7
     - minor
     - The falling edge of HS couples through the overlap of N5 and N6 into a
       high node, 20% of VDD for a 2.9 um device.
     - N5 and N6 stay narrow, and half_select_min is taken through both
       edges.
     - half_select_high_node row
   * - DR8
     - minor
     - WE changing while CLK is high turned a write into a read, because the
       phase generator read the raw pins.
     - The phase generator takes the latched CE and WE.
     - checkerboard rows
   * - DR9
     - minor
     - A read of 1 after a read of 1 dips Q when the output latch opens, so a
       first-crossing measure times the glitch.
     - Access is timed on a 1 read after a 0 read, to the last crossing of Q.
       The half-select figure follows the node that was high before each
       write.
     - read_access_slow row; access-time tests with a swapped edge
   * - DR10
     - minor
     - Retention through macro reads and a single typical checkerboard run
       would each take longer than the CI budget.
     - Retention is an array-only bench, and the typical checkerboard is
       split into 16 runs of 8 words.
     - CPU time of each bench in the README
   * - DR11
     - minor
     - A target word that already holds the data to be written reads back
       correctly even if the write never happens.
     - Targets are preloaded with the complement, so every write flips every
       bit.
     - checkerboard rows
   * - DR12
     - minor
     - A fault aimed at the corner checkerboard reruns ten long runs, and a
       layout fault there crashes on probes of unlabelled nodes.
     - Circuit faults aim at one-corner rows, and the layout fault at DRC or
       LVS of the array.
     - the fault entries, each aimed at a one-corner row or at LVS
   * - DR13
     - minor
     - The RBL on/off ratio at fast_hot came out anywhere from 1,000 to
       4,800, and a longer N8 lowers it.
     - N8 stays at minimum length, and one column is measured before the
       array is sized.
     - rbl_on_off row (stretch)

Second review
-------------

A second reading of the plan found three more cases. Each was checked
against the first cut as built.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR1
     - serious
     - A dead row address bit (A3 stuck low) sends row 2 to row 0. With
       alternating rows and one column select, both rows carry the same
       data, so every read is correct although row 2 is never written.
       The corner bench's rows 0 and 15 alias the same way.
     - A bit counts as correct only if it reads back and the addressed
       cell's own storage node holds it, and every cell not addressed in the
       run must keep its preloaded value. Targets start at the complement,
       so an aliased write leaves the real target wrong. March C- over all
       64 words is a make target, run outside CI.
     - checkerboard rows (bits_correct, other_cells_disturbed printed);
       make march, whose record is the march record (March C- at typical)
   * - SR2
     - serious
     - Inputs that change shortly after the rising edge, or settle just
       before it, are never exercised, because every bench changed them at
       the falling edge. A phase generator with almost no enable delay would
       pass every row.
     - The pin table gives a setup time of 40 ns and a hold time of 40 ns, twice the 20 ns that the latches take to close at slow_cold.
       The corner checkerboard holds each input valid only inside that
       window and drives its complement outside it.
     - checkerboard_corners and half_select_high_node rows
   * - SR3
     - serious
     - Read current and delay-chain delay vary steeply with threshold near
       0.55 V. A cell with 50 mV high read devices at slow_cold could trip
       RBL after CLK has fallen, and a 1.3 times chain margin covers only
       about 12 mV of mean threshold difference. No mismatch run covers
       either.
     - Not done yet. Fixed-seed mismatch runs of one read column at
       slow_cold and of each delay chain against its decoder or word-line
       path are planned, sized so that mean plus 3 sigma meets 150 ns and
       keeps the phase order.
     - listed on the pending list as mismatch_read_phase

Review of the first cut
-----------------------

The first cut was read as netlists, decks and logs, and its rows were run
again on clean clones. Figures are from those runs unless marked as a
reading.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The corner checkerboard stops in ngspice with the timestep too small
       near clock edges, input ramps and latch openings, and the stop moves
       with every setting.
     - The periphery bench (pins, latches, phase generator and decoders with
       lumped array loads) finishes at every corner and supply under two
       settings. The configuration runs with chgtol=1e-17 and KLU, which
       lowers the rate of stops. The stops come from ngspice restarting an
       OSDI device from its last failed Newton iterate, with no voltage
       limiting in PSP 103, as traced later (R13). With the extracted array
       five corner runs and the supply-current run stopped, and those rows
       were listed as pending until the decks took reltol=1e-4 (R13).
     - periphery_order_margin row at every corner and supply; every macro
       run at every corner; the table in the design notes
   * - R2
     - serious
     - A macro run costs 11 to 16 CPU minutes, about 5.6 CPU hours for the
       whole suite, too long for a 2-core machine.
     - Cost table of every run in the README; settings screened on short
       cuts. The budget of 180 CPU minutes is not met yet and is listed as
       pending with its figure.
     - README cost table; CI CPU and wall time
   * - R3
     - serious
     - Phase order margin 0.85 ns at sf_cold, 0.55 V and 2.07 ns at
       fast_hot, 0.65 V.
     - phase_order_margin raised to 5 ns. The release stage is two 8 um
       starved devices in series, which gives 10.8 ns at fast_hot, 0.65 V
       on the periphery bench.
     - phase_order_margin; phase_order_mismatch (40 samples at slow_cold,
       fast_hot and sf_cold, 0.65 V)
   * - R4
     - moderate
     - Half-select, edge-order and settle-time code sat in a bench script
       with no test.
     - Moved into smidgeram_meas (half_select, timing) with known-answer
       tests, a swapped edge giving a negative margin.
     - pytest
   * - R5
     - moderate
     - Array standby 172.2 nA at fast_hot against a 150 nA budget, and mean
       leakage grows with mismatch.
     - Standby by block and the mismatch mean of one cell's leakage in the
       design notes.
     - design notes, standby by block
   * - R6
     - minor
     - README figures made before the last netlist or settings change.
     - Every figure in the README names the run that made it on the
       committed netlist.
     - README results table
   * - R7
     - serious (reading)
     - The array schematic holds 112 ideal wire capacitors, which signoff's
       LVS refuses.
     - The array is drawn, and spice/smidgeram_array.spice holds its cells
       and read columns only. The macro benches simulate the array extracted
       from the layout; the periphery keeps the estimated loads of its own
       routes outside the drawn array, and PCH_N's estimate, whose wire now
       crosses the drawn read columns, is gone.
     - LVS of the drawn array in both configurations; every macro bench on
       the extracted array
   * - R8
     - serious (reading)
     - Preloads inside the macro subcircuit would miss the extracted array,
       whose nodes signoff renames only at the top level of a deck.
     - Every macro deck places the periphery (smidgeram_periphery) and the
       array side by side at its top level; spice/smidgeram.spice keeps the
       whole macro for users. macro_post fails a run whose cells did not
       start from their initial conditions.
     - preload check in every macro bench (smidgeram_meas.preload, with
       known-answer tests in pytest)
   * - R9
     - moderate
     - rbl_ratio gave no figure under the first cut's settings, because the
       operating point settled the selected cell at 0, and a stretch row
       gates nothing.
     - The cells are held by .ic and the currents are read after a 40 ns
       transient. A stretch row with no figure is listed as pending.
     - rbl_on_off row
   * - R10
     - serious (reading)
     - The first planned model fault, a leakier read stack seen in the
       model's standby, could move nothing, because in standby RBL is
       precharged and RGND held at VDDA. Nothing bounded the model's own
       figures either.
     - Project rows bound the model's access at slow_cold (150 ns) and its
       standby at fast_hot (200 nA), and the fault narrows the read stack
       in the cell netlist and the layout script together. Narrowing moves
       the model's access at slow_cold to 112.6 ns at 0.3 um and 123.9 ns
       at 0.15 um, so the fault is still not caught (design notes, Model
       characterisation).
     - model_access_slow and model_standby_fast rows; the read-stack fault,
       listed as not caught
   * - R11
     - moderate (reading)
     - A model access time counted from the clock would differ from
       read_access's RWL to Q by the word-line delay and fail the agreement
       by construction, and a signed error meets a lone maximum by being
       negative.
     - Both are counted from RWL rising to the last crossing of Q, the
       clock-to-RWL delay is a parameter of its own, and the error is
       printed as a magnitude.
     - model_access_agreement row at every corner

Review of the landed macro
--------------------------

The landed macro was run again from a clean clone, read as netlists,
benches, model and documents, and its stopped runs were traced in a build of
ngspice 45 from its own source. Figures are from those runs unless marked as
a reading.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R13
     - serious
     - Five corner runs (typical, sf_cold, fs_hot and fast_hot at 0.65 V,
       fast_hot at 0.55 V) and the supply_current run stop with the
       timestep too small, so checkerboard_corners, half_select_high_node,
       phase_order_margin and supply_current have no figure there. Traced,
       one Newton attempt across a clock edge leaves nodes far outside the
       rails, and ngspice retries from that failed iterate, because OSDI
       devices get no prediction and PSP 103 has no voltage limiting.
     - checkerboard_corners, supply_current and the march segments run at
       reltol=1e-4 in their own decks, at about 2.5 times the CPU. The other
       benches keep the configuration's settings, after a comparison of
       every other macro bench under both tolerances (design notes,
       Simulator stops).
     - checkerboard_corners, half_select_high_node, phase_order_margin and
       supply_current rows at every point; make march (the march record, March C- at typical)
   * - R21
     - serious
     - At fast_hot, 0.65 V the output latches change state at clock edges
       outside reads, with REN, the latch enables and the latch inputs
       steady, inside one accepted step at a clock edge. A held-out
       write-then-read there read 39 of 40 bits with every cell stored
       right.
     - The same reltol=1e-4 in the corner decks. The output_path bench
       (periphery alone, RD driven as the reads drive it) shows the flips at
       the configuration's tolerance and none at reltol=1e-4, so they need
       no array.
     - checkerboard_corners at fast_hot, 0.65 V; the output_path bench under
       both tolerances; the comparison table in the design notes
   * - R12
     - moderate (reading)
     - The specification asks for a rule script of our own measuring LU.b
       and the wide-metal spacing, and the project has none.
     - No own script, because the kit's KLayout DRC deck that the sign-off
       runs on the array includes LU.b, which its report lists in
       build/signoff/smidgeram_array/drc/front.lyrdb, and the wide-metal
       spacing rules (M1.e, M1.f, M2.e to M5.f, TM2.a, TM2.b), which it
       lists in back.lyrdb. The README names both reports.
     - DRC of the array in its own configuration
   * - R14
     - serious
     - At slow_cold one simulated output delay was 55.8 ns of the model's
       70.06 ns. Under the read stack narrowed to 0.3 um the model rose by
       42 ns and the macro by 21 ns (112.6 against 90.6 ns).
     - The access time is the sum of RGND's lag, RBL's discharge from the
       level that RGND's coupling leaves to the trip point, the read buffer
       and the merge (each a straight line in its input edge) and the
       output latch into the Q load, each from its own block simulation.
       The read current comes from a transient, since in a read it is
       half the DC figure. Under the narrowed stack the model gives 98.75 ns
       against the macro's 96.07 ns (2.8%).
     - model_access_agreement at every corner (slow_cold 78.05 against
       76.68 ns); model_agreement at slow_cold on a patched copy, recorded
       in the design notes
   * - R15
     - serious
     - The model-moving fault (read stack at 0.3 and 0.15 um) left the
       model at 112.6 and 123.9 ns against 150, so it was not caught.
     - A new fault draws the RGND drivers' pull-down in four fingers of
       0.15 um. The macro's read at slow_cold then takes 150.66 ns and the
       model's 163.8 ns, so model_access_slow fails with it. The read-stack
       fault stays as a listed miss, since the macro itself stays at
       96.07 ns. Five attempts are recorded in the design notes.
     - the fault fault_rgnd_driver_narrow on model_access_slow
   * - R16
     - moderate
     - read_access and the characterisation preloaded a checkerboard, so 7
       of the 15 other cells on a read column held 1.
     - Every cell of the read columns holds 1 in read_access, the
       characterisation and read_path. read_access went from 69.33 to
       76.68 ns at slow_cold.
     - read_access_slow, model_access_agreement, read_path_mismatch
   * - R17
     - moderate
     - The README said that reads complete within 150 ns at 0.55 V, while
       CLK to Q was 169.3 ns at slow_cold on a checkerboard background
       (176.8 ns on the slowest background).
     - REN rises one gate after the inverted clock, with the decode path
       widened against mismatch. CLK to Q is 118.67 ns at slow_cold,
       0.55 V, inputs at the setup time (datasheet, plots/read_access).
     - clock_to_q_slow; periphery_lead_margin and lead_order_mismatch
   * - R18
     - minor
     - read_path_mismatch used lumped loads (RBL 12.8 fF, RWL 8 fF) against
       the extraction's 19 and 34 fF.
     - read_path runs through a command that reads RBL, its coupling to
       RGND and RWL from the extracted array (8.2, 10.5 and 33.8 fF).
     - read_path_mismatch
   * - R19
     - minor
     - keeper_hold counted the leakage of 15 cells, while in a read of 0 the
       selected cell leaks into RBL too.
     - The selected cell holding 0 with its N8 on is on the bench's RBL.
       keeper_hold is 16.59 at fs_hot.
     - keeper_hold
   * - R20
     - minor
     - retention_0v45 held the word lines and HS at 0 V from an ideal source
       with the periphery left out.
     - The whole macro is taken from 0.55 to 0.45 V and back with CLK
       stopped and every input low, its 256 storage nodes are checked, and
       one word of each column select is read back. Every corner retains
       256 bits and reads 16 of 16, and no word line or HS rises above
       0.53 mV during the dip.
     - retention_0v45
