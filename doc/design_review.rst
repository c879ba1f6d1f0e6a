Design review
=============

The plan was reviewed before design by readers who had no part in it, working concrete cases
through it from single-device operating points and hand calculation. A second review of the plan
added the cases C1 to C3. A review of the first cut as built added E1 to E3, and a review of the
plan for the drawn array, the model and the logic added D1 to D5. The table keeps each fault found, the fix taken and what covers it now.
Where the cover is a pending row, the fault is not yet shown closed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A droop that follows \|Vtp\| one for one spreads by 400 to 500 mV over the ten margin
       points and starves the write at ss and -20 C (VWL near 1.0 V).
     - blocks read_snm or write_margin
     - The droop is a replica current times a trim impedance, with a current that does not fall
       in the cold, so the droop is flat or rises with temperature.
     - ``droop`` bench and its own rows (droop at -20 C not above the droop at 85 C); droop per
       code at the ten points in the assist notes.
   * - R2
     - A 0.42/0.15 access device (sigma(Vt) 56 mV) leaves no write margin for any droop.
     - blocks write_margin at any droop
     - Cell moved to access 0.64/0.15, driver 1.28/0.15, pull-up 0.42/0.30.
     - Locked row write_margin (fs_cold among its points, 50 samples).
   * - R3
     - The kit's sf is fast NMOS with slow PMOS, the reverse of its header comment, so the
       original corners put each skew at its easy temperature.
     - hides a failure
     - Corners sf_hot and fs_cold, relabelled by device.
     - function_corners and critical_extracted at the locked corners. Crossing runs outside CI
       of droop, sense, critical and access at sf -20 C, fs 85 C and ff 85 C at 1.4 V and ss
       -20 C at 1.95 V, and of the extracted array with its passives against the transistors,
       recorded in ``doc/crossings.rst``.
   * - R4
     - A replica word line on its own short driver fires SAE with 20 to 60 mV on the far column.
     - breaks function
     - RWL is the far end of a dummy row of 16 cells, driven through the data path's gates.
     - ``access`` and ``critical`` print the 50% times of DWL and WL15 and BL15 - BLB15 at SAE,
       at every corner they run. The array is extracted with capacitance only, so a word line's
       far end is its port.
   * - R5
     - The sense budget used the nominal cell, and no row ran mismatch on the read path.
     - breaks function
     - Budget on the 3.5 sigma slow cell, k = 2 replica cells.
     - ``sense`` bench, own rows at ss_cold and fs_cold (see C3).
   * - R6
     - VWL decoupled to VSS stays 110 to 160 mV above VDD for tens of ns after a supply sag.
     - breaks function in the specified use
     - The VWL capacitor is tied between VWL and VDD.
     - ``sag`` bench, own rows at sf_hot and ss_cold: VWL below VDD throughout, no read error.
   * - R7
     - The margin scripts could pass on the larger lobe, a flipped cell or an unset start state.
     - false pass of read_snm and write_margin
     - Smaller lobe, negative when one is missing. Start state set and checked, no flip scores
       0 mV.
     - ``tests/test_read_snm.py`` and ``tests/test_write_margin.py``: unequal lobes in both
       orders, a single lobe, a curve that never flips, a wrong start state, missing and garbled
       files.
   * - C1
     - The input latches reopen at the clock fall while the word line and the write drivers are
       still on, so an early change of A or D can reach the selected row.
     - corrupts a written word
     - The latches are open only while CLK is low and PCHB is low. PCHB falls after a copy of the
       decoder path and the far word line, plus four inverters of margin, has seen WLEN fall.
       WREN falls with WLEN. The pattern bench changes A, D and WEN 1 ns after each rising edge.
     - ``pattern`` (function_tt, function_corners). The BIST's falling-edge registers are not
       built yet; the rule is in the logic's pending entry.
   * - C2
     - Word-line charging dips VWL well below its DC level, so a write after reads sees less
       margin than the DC write_margin sweep.
     - erodes write margin
     - The droop stage drives VWL through a follower loop with a mirror gain of eight, and the
       capacitor is nine 20/8 um PMOS devices between VWL and VDD with the well on VWL, so the
       droop biases them into accumulation (about 4 pF at ff and 85 C, 9 pF at ss and -20 C).
       The kit's MIM capacitor is not used, as the first cut is built from the two 1.8 V MOS
       devices only.
       The dip under back-to-back reads is still 31 to 47 mV at 1.4 V and -20 C, so the write
       margin is judged at that lowest level.
     - Own row ``write_margin_dip``: write margin with VWL held at the lowest level that
       back-to-back reads reach, at ss_cold and fs_cold, 50 samples. ``pattern`` prints the
       lowest VWL of each run.
   * - C3
     - Fifty random samples with a minimum of 0 pass a design whose sense margin is zero at 2.5
       sigma of the cell.
     - breaks function in about one macro in two
     - The sense bench holds its cell at the 3.5 sigma slow read current and draws the replica
       and amplifier at random.
     - Own rows ``sense_ss_cold`` and ``sense_fs_cold``: mean minus 3 sigma of the remaining
       differential at least 0.
   * - E1
     - Stimulus times written with four significant digits collapse past 1000 ns. The pattern
       deck's clock read ``999.9n 0, 1000n 1, 1010n 1, 1010n 0``, so its last fifteen reads ran on
       zero-time edges, and the critical deck's windows past 1000 ns rounded by up to 0.5 ns.
     - voids part of the pattern row
     - Every time in the generated decks is written exactly to the picosecond.
     - ``tests/test_generated.py``: every PWL's times strictly increase and every edge takes the
       0.2 ns rise time, in each macro deck and in a stimulus past 1000 ns, and a collapsed edge
       is caught. ``pattern`` at tt read 512 of 512 bits after the change.
   * - E2
     - The main job ran the benches one after another and took 22 min.
     - slows every design turn
     - ``make typical`` runs the benches in three ``signoff sim`` calls side by side on every
       core. The pattern deck takes steps of up to 1 ns between edges, which moved its Q edges by
       10 ps at most at tt and up to 105 ps at ss_cold, far inside the 16 ns before its sample
       points.
     - Wall time of ``make typical`` stated in the README (10 min 8 s on 8 cores).
   * - E3
     - At ss_cold SAE rises when the low bitline is already near ground, so the sense rows say
       little about the amplifier and part of the access time is spent waiting.
     - costs access time, no failure
     - None now. The delay that an earlier SAE would save is stated in the sense notes.
     - ``doc/sense_notes.rst``, from an access run at ss_cold on the extracted array.
   * - D1
     - A layout key on ``sram_cell`` would hand the extracted cell to the sense deck, whose
       ``alter`` of the weak cell by device name then fails because extraction renumbers devices.
     - blocks two met rows
     - Only ``sram_array`` is drawn and has a layout key. The two cells stay schematic in both
       configurations, and the sense deck takes its wire loads from the extracted array.
     - ``sense_ss_cold`` and ``sense_fs_cold`` in CI with the array drawn. The sense notes give
       the extracted loads against the old estimates.
   * - D2
     - A slip in the timing path moves the model's parameters and the transistor reference
       together, since both come from the same netlists, so ``model_access`` cannot catch it, and
       the rows that the parameters feed have wide slack (an SAE driver at a tenth of its width
       adds about 1.7 ns and fails nothing).
     - hides slips in the timing path
     - Own rows at ss_cold on the model's three stage delays, from the access budget: clock edge
       to the far word line at most 2.3 ns, word line to SAE at most 1.0 ns, SAE to Q at most
       1.2 ns.
     - Rows ``stage_clk_wl``, ``stage_wl_sae`` and ``stage_sae_q``. The planted fault
       ``tests/faults/sae_buffer_last_stage_tenth.patch`` fails ``stage_wl_sae``.
   * - D3
     - A BIST whose address counter stops at 14, or whose compare skips bit 15, still passes a
       bench that forces one stuck cell at word 5 and one at word 10.
     - hides a failure
     - The logic bench forces a stuck-at-0 cell at word i, bit i and a stuck-at-1 cell at word i,
       bit 15 - i, for every i, so every word and every bit is covered, and each run must report
       fail at its own address.
     - ``logic_bench`` (33 Icarus runs, ``logic.failures``). The planted fault
       ``tests/faults/bist_address_stops_at_14.patch`` fails it.
   * - D4
     - The drawn array, its own configuration and the faults would take CI from about 25 min to
       about 40 min.
     - breaks the CI time aim of 30 min
     - The two configurations run side by side. The layout fault is aimed at LVS and the circuit
       fault at the short sag bench. The sense deck loads SAE with one capacitor of the other 15
       amplifiers' charge and bisects the offset in six short steps, which cut a run from about
       2 min to 20 s under load, and the pattern deck takes longer steps between edges.
     - Wall time of a clean-clone CI run stated in the README: 24 min 37 s on 8 cores for
       d38230a, against 43 min 24 s for 2a1ce7c before these two changes (331 CPU-min, 197 of
       them in the sense bench), and 22 min 51 s for 54aa5d2 with the model, logic and flow
       benches and all four faults. The model bench runs its macro reference at a 12 ns period
       and its block deck with the 72 fF SAE load.
   * - D5
     - LVS of ``sram_array`` takes subcircuits only from listed cells, so a configuration that
       lists the array alone leaves the replica cells undefined, and a cell drawn without taps
       leaves its wells floating.
     - blocks LVS
     - ``signoff/sram_array.toml`` lists ``sram_cell`` and ``sram_replica_cell`` with their
       schematics. Only the array is drawn as a top cell, with its taps inside.
     - LVS of ``sram_array`` in its own configuration.
