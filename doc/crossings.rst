Corner crossings
================

The locked corners put sf (fast NMOS, slow PMOS) at 85 C and fs (slow NMOS, fast PMOS) at -20 C,
with ss and ff at their usual ends. On the cell as built the read is hardest at sf and -20 C and
the write at fs and 85 C, the reverse of what those corners assumed, so every margin row, the
write margin under the VWL dip and the sag rows run their corners at both -20 and 85 C. The
specification covers 1.4 to 1.95 V and -20 to 85 C, so we also ran the macro at four points that
the locked corners leave out:

- sf at -20 C, 1.4 V
- fs at 85 C, 1.4 V
- ff at 85 C, 1.4 V
- ss at -20 C, 1.95 V

These four points are reached with ``signoff sim`` and ``--at`` on the locked corner of the same process,
so they need no configuration of their own. Every run's deck (``.temp``, ``.param vdd``) and log ("Doing
analysis at TEMP") were checked for the temperature and supply asked for. Note that a crossing
keeps the wire model of the corner it starts from: ff_hot brings res and cap low, ss_cold res and
cap high, and sf_hot and fs_cold the typical ones.

Runs
----

The runs were made on commit 5022baf (the schematic with the estimated wire loads of the array)
on 2026-12-25, three at a time, on one core each. The droop run at sf, -20 C was the first check
that ``--at`` moves the temperature and is kept as the record of that point.

Times in the critical and access figures are 50% points after the rising clock edge of the read,
in the order DWL far end, WL15 at column 15 and SAE, and the bitline differential is BL15 less
BLB15 at SAE. The sense margin is judged on every sample and on mean minus 3 sigma of the five.

.. list-table::
   :header-rows: 1
   :widths: 10 8 34 38 10

   * - Crossing
     - Bench
     - Command
     - Figures
     - Result
   * - sf, -20 C, 1.4 V
     - droop
     - ``signoff sim signoff/sram16x16.toml droop --corner sf_hot --at temp=-20 --out
       build/crossings/probe_at_droop``
     - hot_excess_mv 47.05, ring_count 1 (droop 95.8 mV, dip under the 10 uA step 55.9 mV)
     - met
   * - sf, -20 C, 1.4 V
     - sense
     - ``signoff sim signoff/sram16x16.toml sense --corner sf_hot --at temp=-20 --samples 5 -j 1
       --out build/crossings/sf_cold_1v4_sense``
     - margin_mv 1440.5, 1440.6, 1432.3, 1418.3, 1436.1 (mean 1433.6, minimum 1418.3, mean
       minus 3 sigma 1406.0), read_ok 1 in every sample, SAE 1.17 to 1.21 ns after WLEN
     - met
   * - sf, -20 C, 1.4 V
     - critical
     - ``signoff sim signoff/sram16x16.toml critical --corner sf_hot --at temp=-20 -j 1 --out
       build/crossings/sf_cold_1v4_critical``
     - good_bits 32. Read 1: 1.542, 1.540, 2.192 ns, 1433.8 mV. Read 0: 1.554, 1.550, 2.214 ns,
       -1427.2 mV
     - met
   * - sf, -20 C, 1.4 V
     - access
     - ``signoff sim signoff/sram16x16.toml access --corner sf_hot --at temp=-20 -j 1 --out
       build/crossings/sf_cold_1v4_access``
     - access_ns 3.023. Read 0: 1.545, 1.545, 2.202 ns, -1427.5 mV. Read 1: 1.557, 1.551,
       2.234 ns, 1426.0 mV
     - met
   * - fs, 85 C, 1.4 V
     - droop
     - ``signoff sim signoff/sram16x16.toml droop --corner fs_cold --at temp=85 -j 1 --out
       build/crossings/fs_hot_1v4_droop``
     - hot_excess_mv 48.33, ring_count 1 (droop 156.3 mV, dip 31.5 mV)
     - met
   * - fs, 85 C, 1.4 V
     - sense
     - ``signoff sim signoff/sram16x16.toml sense --corner fs_cold --at temp=85 --samples 5 -j 1
       --out build/crossings/fs_hot_1v4_sense``
     - margin_mv 887.6, 910.6, 838.1, 886.2, 914.3 (mean 887.3, minimum 838.1, mean minus
       3 sigma 796.2), read_ok 1 in every sample, SAE 1.14 to 1.19 ns after WLEN
     - met
   * - fs, 85 C, 1.4 V
     - critical
     - ``signoff sim signoff/sram16x16.toml critical --corner fs_cold --at temp=85 -j 1 --out
       build/crossings/fs_hot_1v4_critical``
     - good_bits 32. Read 1: 1.465, 1.466, 2.123 ns, 1301.8 mV. Read 0: 1.466, 1.465, 2.131 ns,
       -1309.5 mV
     - met
   * - fs, 85 C, 1.4 V
     - access
     - ``signoff sim signoff/sram16x16.toml access --corner fs_cold --at temp=85 -j 1 --out
       build/crossings/fs_hot_1v4_access``
     - access_ns 2.739. Read 0: 1.464, 1.466, 2.121 ns, -1303.0 mV. Read 1: 1.466, 1.465,
       2.129 ns, 1310.5 mV
     - met
   * - ff, 85 C, 1.4 V
     - droop
     - ``signoff sim signoff/sram16x16.toml droop --corner ff_hot --at vdd=1.4 -j 1 --out
       build/crossings/ff_hot_1v4_droop``
     - hot_excess_mv 53.19, ring_count 1 (droop 153.3 mV, dip 31.9 mV)
     - met
   * - ff, 85 C, 1.4 V
     - sense
     - ``signoff sim signoff/sram16x16.toml sense --corner ff_hot --at vdd=1.4 --samples 5 -j 1
       --out build/crossings/ff_hot_1v4_sense``
     - margin_mv 1301.7, 1305.6, 1267.6, 1294.5, 1313.0 (mean 1296.5, minimum 1267.6, mean
       minus 3 sigma 1244.0), read_ok 1 in every sample, SAE 0.90 to 0.94 ns after WLEN
     - met
   * - ff, 85 C, 1.4 V
     - critical
     - ``signoff sim signoff/sram16x16.toml critical --corner ff_hot --at vdd=1.4 -j 1 --out
       build/crossings/ff_hot_1v4_critical``
     - good_bits 32. Read 1: 1.163, 1.165, 1.670 ns, 1389.9 mV. Read 0: 1.185, 1.189, 1.689 ns,
       -1394.8 mV
     - met
   * - ff, 85 C, 1.4 V
     - access
     - ``signoff sim signoff/sram16x16.toml access --corner ff_hot --at vdd=1.4 -j 1 --out
       build/crossings/ff_hot_1v4_access``
     - access_ns 2.144. Read 0: 1.164, 1.167, 1.668 ns, -1389.2 mV. Read 1: 1.184, 1.186,
       1.682 ns, 1392.3 mV
     - met
   * - ss, -20 C, 1.95 V
     - droop
     - ``signoff sim signoff/sram16x16.toml droop --corner ss_cold --at vdd=1.95 -j 1 --out
       build/crossings/ss_cold_1v95_droop``
     - hot_excess_mv 45.35, ring_count 1 (droop 234.3 mV, dip 8.7 mV)
     - met
   * - ss, -20 C, 1.95 V
     - sense
     - ``signoff sim signoff/sram16x16.toml sense --corner ss_cold --at vdd=1.95 --samples 5 -j 1
       --out build/crossings/ss_cold_1v95_sense``
     - margin_mv 1936.8, 1936.6, 1920.4, 1920.0, 1939.8 (mean 1930.7, minimum 1920.0, mean
       minus 3 sigma 1901.6), read_ok 1 in every sample, SAE 0.69 to 0.71 ns after WLEN
     - met
   * - ss, -20 C, 1.95 V
     - critical
     - ``signoff sim signoff/sram16x16.toml critical --corner ss_cold --at vdd=1.95 -j 1 --out
       build/crossings/ss_cold_1v95_critical``
     - good_bits 32. Read 1: 0.895, 0.882, 1.257 ns, 1953.6 mV. Read 0: 0.893, 0.881, 1.259 ns,
       -1955.0 mV
     - met
   * - ss, -20 C, 1.95 V
     - access
     - ``signoff sim signoff/sram16x16.toml access --corner ss_cold --at vdd=1.95 -j 1 --out
       build/crossings/ss_cold_1v95_access``
     - access_ns 1.637. Read 0: 0.893, 0.881, 1.256 ns, -1953.7 mV. Read 1: 0.894, 0.882,
       1.260 ns, 1954.6 mV
     - met

Every bench ran to its end at every crossing, and every row that uses its figures holds.

Passives against transistors
----------------------------

With the array drawn, the extracted array was run with slow transistors under its lightest wiring
and fast transistors under its heaviest. The two corners are typed into
``signoff/crossings/sram16x16_passives.toml``, which includes the macro's configuration and lies
outside the files that CI runs: ss_cold_rc_low (ss, 1.4 V, -20 C, res and cap low) and
ff_hot_rc_high (ff, 1.95 V, 85 C, res and cap high). Command, on 2026-12-25 with the drawn array of
this commit::

    signoff sim signoff/crossings/sram16x16_passives.toml droop critical access \
        --corner ss_cold_rc_low,ff_hot_rc_high -j 2 --out build/crossings/passives

========= ============== ===================================================================== ======
Bench     Corner         Figures                                                               Result
========= ============== ===================================================================== ======
droop     ss_cold_rc_low hot_excess_mv 41.53, ring_count 1, droop 104.1 mV                     met
droop     ff_hot_rc_high hot_excess_mv 57.71, ring_count 1, droop 295.2 mV, supply 20.8 uA     met
critical  ss_cold_rc_low good_bits 32. Read 1: 1.978, 1.962, 2.892 ns, 1411.4 mV.              met
                         Read 0: 2.002, 1.975, 2.973 ns, -1419.0 mV
critical  ff_hot_rc_high good_bits 32. Read 1: 0.745, 0.737, 1.043 ns, 1824.8 mV.              met
                         Read 0: 0.743, 0.735, 1.042 ns, -1845.2 mV
access    ss_cold_rc_low access_ns 3.839                                                       met
access    ff_hot_rc_high access_ns 1.287                                                       met
========= ============== ===================================================================== ======

These figures equal those of the locked corners with the opposite res and cap settings, and the
extracted array that the decks include is the same file at every corner. signoff extracts the
array's wiring capacitance once, and res and cap move only the kit's resistor and capacitor
models, which the macro does not use. The crossing therefore tests nothing of the wiring, and it
stands in ``signoff/pending`` as a tool limitation.

As the smallest check of our own, the critical and access decks of those two run folders were
rerun by hand with every capacitor of the extracted array scaled: by 0.8 at ss_cold_rc_low and by
1.3 at ff_hot_rc_high. The kit's OpenRCX rules put the ground capacitance of metal 1 and metal 2
at 0.82 to 0.84 of nominal in their minimum set and 1.24 to 1.29 in their maximum set, so these
factors cover both. ``measure/access.py`` read the access runs' folders.

=============== ====== =================================================================== ======
Corner          Scale  Figures                                                             Result
=============== ====== =================================================================== ======
ss_cold_rc_low  0.8    critical: good_bits 32, SAE 2.870 and 2.886 ns, 1414.7 and          met
                       -1420.3 mV. access_ns 3.833
ff_hot_rc_high  1.3    critical: good_bits 32, SAE 1.059 and 1.056 ns, 1792.4 and          met
                       -1811.1 mV. access_ns 1.312
=============== ====== =================================================================== ======

The wiring moves the access time by 6 ps at ss and by 25 ps at ff, so the
transistors set the timing of this array, not its wires.

Observations
------------

- The tightest sense point is fs at 85 C. The weak cell reads 41 to 43 uA there (against about
  75 uA at fs_cold), so BL has fallen only to about 0.57 V when SAE fires and the differential
  is near 890 mV instead of the full swing. The margin still holds by more than 800 mV.
- The droop stage is weakest at sf and -20 C. It runs on 2.8 uA, and the 10 uA step pulls VWL
  down by 55.9 mV, more than at any locked corner (44.8 mV at ss_cold). VWL is still at its lowest
  at the end of the 200 ns step, so the loop does not recover within it. At sf the write fight is
  the easy one. ``signoff sim signoff/sram16x16.toml write_margin_dip --corner sf_hot --at
  temp=-20 --samples 5 -j 1`` gave a dip of 41.5 to 49.2 mV under back-to-back reads and a write
  margin of 425.6 to 525.4 mV (mean minus 3 sigma of the five, 360.4 mV), against 100 mV.
- The droop bench takes hot_excess_mv from its own sweep of -20 to 85 C, so at the two
  temperature crossings it repeats the figure of sf_hot and fs_cold. Only the load step and the
  operating points see the crossing's temperature there. The two supply crossings give new values.
- With ``--corner`` in place, signoff also prints the tt-only row droop_current. It gates nothing
  here (17.9 uA at ss, -20 C, 1.95 V).
- The pattern bench was not run at the crossings. Its reads and writes go through the same
  paths as the critical bench, which ran at every crossing.
