Design review
=============

The plan was reviewed before design by readers who had no part in it, working concrete cases
through it from single-device operating points and hand calculation. A second review of the plan
added the cases C1 to C3. A review of the first cut as built added E1 to E3, and a review of the
plan for the drawn array, the model and the logic added D1 to D5, and a review of the drawn array,
the model, the logic and the datasheet as built added F1 to F10. A review of the plan for the sleep
mode and the drawn periphery added S1 to S4. The table keeps each fault found,
the fix taken and what covers it now. Where the cover is a pending row, the fault is not yet shown
closed.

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
       The fault ``tests/faults/vwl_decoupling_to_vss.patch`` puts the capacitor's gate on VSS in
       the stage's schematic and layout script alike and fails ``sag_headroom``.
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
     - ``pattern`` (function_tt, function_corners), and ``early_inputs`` at every corner, which
       moves A, D and WEN 0.3 ns after the falling edge (see F6).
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
   * - F1
     - The schematic cells carried 0.1856 um2 on each bitline-side drain against 0.3936 um2 in
       the extracted array, so every block deck had half of the bitlines' and RBL's junction.
       The stages deck gave 0.888 ns from word line to SAE where the macro took 0.97 to 1.00 ns,
       and the model was 3.6 to 7.2% fast at every corner.
     - hides timing in the block decks
     - ``sram_cell`` and ``sram_replica_cell`` take the junctions of an interior cell of the
       extraction; LVS of the array still matches. The model bench also measures its three
       stages on the macro with the extracted array.
     - ``model`` bench (stage rows, ``model_access``, ``macro_*`` figures), sense rows. The
       block and macro stages at every corner are in ``doc/model_notes.rst`` (0.922 against
       0.965 ns from word line to SAE at ss_cold).
   * - F2
     - On the cell as built the read is hardest at sf and -20 C and the write at fs and 85 C, but
       ``write_margin_dip`` ran only at -20 C and the sag rows only at 85 C.
     - hides a failure
     - The three rows run their corners at both -20 and 85 C. Notes that put the read's worst
       point hot or the write's cold are corrected.
     - ``write_margin_dip`` (fs at 85 C gave 159.4 mV before CI), ``sag_headroom`` and
       ``sag_errors`` (sf at -20 C gave 95.5 mV and no error before CI).
   * - F3
     - ``bench/setup_hold.sp`` moved only the address bits and D15 together, while the datasheet
       and the SDC gave setup and hold for CEN, WEN, A and D.
     - unverified datasheet figures
     - One deck a pin and level under ``bench/timing/``: CEN, WEN, A0 to A3, D0 and D15, each
       going to 0 and to 1, with its own pass test, and the high-phase deck.
     - ``make timing-char`` (outside CI), ``doc/timing_notes.rst``. Every class gives the same
       worst figures, which the datasheet and the SDC take.
   * - F4
     - The SDC took the measured 3.84 ns as the macro's access time, while the collar's compare
       at the falling edge tolerated about 5.5 ns, so a macro within its 8 ns limit could make
       the BIST misread.
     - breaks function within the limit
     - Q is compared at the rising edge a full period after the read, and the SDC takes the
       specification's 8 ns.
     - ``flow_slack_slow`` and ``flow_slack_fast`` with the 8 ns access time; a test checks that
       the SDC's access time equals the locked limit.
   * - F5
     - With the reset of ``running`` removed, the collar wrote the macro after reset without a
       start, and both logic benches passed.
     - hides a failure
     - The reset test holds start low for 24 cycles and counts every access and every change of
       done or fail. The resets of ``element``, ``count``, ``second`` and ``start_q`` cannot be
       seen at the pins, as a start loads them.
     - ``logic_bench`` and ``logic_reset``; ``tests/test_logic_bench.py`` applies
       ``tests/faults/bist_running_reset_missing.patch`` to a copy and requires a failure.
   * - F6
     - The BIST launches A, D and WEN about 0.5 ns after the falling edge at its fast corner, and
       no transistor deck moved inputs that soon. The logic bench's survival check read the
       model's storage and could not fail.
     - unverified latch timing
     - A short macro deck moves A, D and WEN 0.3 ns after the falling edge of a write, into a
       write and a read of other words, and reads all three back. The survival check is removed.
     - Own row ``early_inputs`` (48 bits) at every corner.
   * - F7
     - The model read and wrote down to 1.3 V although its stages ran only at the corner's supply
       and the other end of the range, and the access curve showed the model as the access time
       with the 8 ns limit drawn at every supply.
     - misleading datasheet curve
     - The model gives X outside the supplies of its block runs, and the sweep covers only those.
       The curve is labelled as the model's, marks the specified supply range and draws the limit
       at its own point.
     - ``tests/test_model_bench.py`` (a supply outside the runs reads X), ``doc/access_supply.png``.
   * - F8
     - ``bench/array_read.sp`` read only a 0 on BL15, with RBL held at VDD, although BLB15
       carries more junction than BL15 and BL15 alone couples to RBL.
     - hides a failure
     - The array bench reads both values with every bitline floating from VDD, and DWL's replica
       cells pull RBL down as in a read. The row takes the smaller differential.
     - Row ``array_read`` of ``signoff/sram_array.toml``.
   * - F9
     - The datasheet gave only the array's 0.03 uA as standby current, and no views or known
       limitations.
     - misleads the user
     - A settled transient of the whole macro at every corner (``make standby-char``), a table of
       views delivered and a section of known limitations. The timing reasoning moved to the
       timing notes.
     - ``doc/datasheet.rst``.
   * - F10
     - Documents disagreed with the runs (margins "more than twice their limits", C1's cover, the
       sense notes' table, shared contacts at the array's edges, two reST errors), and the
       README read as a log.
     - misleads the reader
     - Each statement corrected against its run, the README's history moved to the design notes,
       and the layout script's single-letter constants and colon chains reworded.
     - The documents, checked with docutils for reST errors.
   * - S1
     - At ff, 1.95 V, 85 C an off PMOS of L = 0.15 um leaks some 50 nA a micron, so the periphery
       leaks about 7.5 uA even with the droop stage off, and holding VWL at VDD in sleep adds 2.5
       uA through the word-line drivers.
     - breaks a budget
     - The periphery runs from VDDP behind a 200/0.3 um header that SLEEP opens, with VDDP pulled
       to VSS in sleep. The sense amplifiers with their Q latches, the row gates and drivers, the
       droop stage and ``power_gate`` stay on VDD, with long PMOS where they are off in sleep.
       The droop stage's units are off and VWL is held at VSS in sleep. PCHB, WREN, SAE and the
       predecoded lines are clamped, and every input pin meets only gates.
     - Row ``sleep_current`` at every corner, the leakage tally in ``doc/sleep_notes.rst``, and
       row ``stage_sleep_current`` of ``signoff/wl_droop.toml`` on the extracted stage alone,
       which the fault ``tests/faults/bypass_on_in_sleep.patch`` fails (it patches the stage's
       schematic and layout script alike).
   * - S2
     - After SLEEP falls the droop stage's bias needs 0.5 to 1.5 us to come up, and until then
       VWL has only its capacitor, so back-to-back reads from the first edge would pull it below
       the code-11 droop. A check of the first access alone would pass.
     - breaks function
     - VWL is held at VDD through the bypass from SLEEP's fall, and at power-up, until a
       bias-ready detector (two sink units against one source unit) trips. The first access is
       permitted tWAKE = 45 ns after SLEEP falls.
     - Rows ``wake_vwl`` (120 back-to-back reads from the first permitted edge, from the sleep
       state, at every corner), ``power_up_vwl`` (a 1 us supply ramp, at every corner) and
       ``sleep_function`` (the macro at every corner), and tWAKE in the datasheet.
   * - S3
     - The sense offset is signed and found on one data value, so a drawn asymmetry that favours
       one value hides under the limit while the other value needs more. The precharge and
       write-driver rows named BL only, so one half of each mirrored pair was never exercised.
     - hides a failure
     - The amplifier's pairs are drawn mirror-symmetric about the column's centre line with dummy
       poly and SAE on the axis. Its offset rows take the differential that reads a 1 and the one
       that reads a 0 (the negated offset) from 50 samples, each as mean plus 3 sigma, which
       together give \|mean\| plus 3 sigma, and two rows on their means. The precharge and
       write-driver benches drive both data values.
     - Rows ``offset_read1``, ``offset_read0``, ``offset_mean_read1`` and ``offset_mean_read0`` of
       ``signoff/sense_amp.toml``, ``precharge_balance`` and ``precharge_level`` of
       ``signoff/precharge.toml``, ``write_driver_fall`` of ``signoff/write_driver.toml``, on the
       extracted blocks.
   * - S4
     - Once ``sense_amp`` is extracted in every macro deck, the nets that the sense deck bisects on
       and that the sense and model decks set with ``.ic`` are renamed, and ngspice ignores an
       ``.ic`` on a missing node with only a warning.
     - blocks the sense and model rows
     - The layout labels ``s``, ``sb``, ``qi`` and ``qn`` in the top cell.
     - ``tests/test_sense_amp_layout.py`` (the extracted subcircuit holds the four nets), and the
       sense and model rows met with the amplifier extracted.
   * - A1
     - Reads alone drew 240 uW at tt: every dummy cell, bitlines on VDD, conducted a read current
       while DWL was high.
     - breaks a limit
     - Dummy cells drawn without bitline contacts.
     - ``active_power`` on reads alone, ``power_reads``.
