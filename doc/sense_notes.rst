Sense path notes
================

The read path ends in a latch-type sense amplifier per column, fired by SAE from the replica
timing block. The dummy row's far end (RWL) turns on k = 2 replica cells, which pull RBL down
about twice as fast as one cell pulls its bitline. The RBL trip inverter, the NAND with RDEN and
three buffer stages then raise SAE for the 16 amplifiers. Each amplifier isolates its latch from
the bitlines as SAE rises and resolves on the charge it holds.

We budget the margin on the weakest of the 272 cells, which is 3.5 sigma slow in read current.
Its bitline differential at SAE, less the amplifier's offset, must stay positive at mean minus
3 sigma over the mismatch of the replica column, the timing path and the amplifier.

Sense bench
-----------

``bench/sense.sp`` is typed out by ``bench/generate.py``, which takes k from
``netlist/generate.py`` and the wire loads from the drawn array. It holds schematic cells, because
it alters the cell under test and the probe by device name, which extraction would renumber. It
holds:

- the row decoder with its dummy path, fed from wl_droop at code 10, driving word line 15 and
  the dummy row through 16 sections of wire, with 16 cell gates on each;
- the cell under test at the far end of word line 15, the other 15 cells of column 15 (holding the
  opposite value, so that their leakage works against the read), the bitline wire, precharge and
  an idle write driver;
- the dummy row, the replica column of 16 cells with k on RWL, the RBL precharge and the replica
  timing block;
- the amplifier under test, 10 fF on its Q, and the other 15 amplifiers as a 72 fF load on SAE
  (below);
- a probe cell with its bitlines held at VDD and its word line at VWL, used to find the weak point.

The wire loads are the drawn array's wiring capacitance from ``signoff extract
signoff/sram_array.toml sram_array`` (2026-12-25, and DWL again on 2026-12-27 at b120a77), spread
evenly over the cell pitches of each line. The word lines are 0.26 um of metal 2, so each section
also carries 2.8 ohm at 0.125 ohm/sq. Extraction is capacitance only, so the macro benches see no
word-line resistance.

============ ================ ===================
Net          Extracted (fF)   First estimate (fF)
============ ================ ===================
WL15         24.0             5.6 (16 x 0.35)
DWL          27.8             5.6
BL15, BLB15  4.8, 4.9         4.25 (17 x 0.25)
RBL          4.8              4.0 (16 x 0.25)
============ ================ ===================

The word lines carry four times the estimate, because the cell is 5.8 um wide along them. With the
32 access gates, a 1.58 V step in 0.2 ns on the drawn WL15 draws 77.0 fC by 1.6 ns at tt (48.7 fF)
and one on DWL 79.2 fC (50.1 fF), from a one-off copy of the array bench's tt run folder of b120a77
with a source in each word line in place of its driver. An earlier copy of that folder, which is
not kept, gave 68.7 and 77.5 fC, and the difference was not traced. The droop, sag and
write_margin_dip benches keep 55 fF a row, which covers both. The estimate took 80 ohm of word-line
wire, and the drawn metal 2 gives 45 ohm.

The enables arrive in the control block's order (RDEN, then PCHB, then WLEN) through 200 Ohm with
0.2 ns edges. Each run prints these figures:

================== ===========================================================================
Figure             Meaning
================== ===========================================================================
``diff_mv``        BLB minus BL at the 50% point of SAE while the weak cell reads a 0
``offset_mv``      differential the amplifier needs to read a 0, from the bisection below
``margin_mv``      ``diff_mv`` less ``offset_mv``
``sae_ns``         SAE 50% after the WLEN edge starts (``wl_ns``, ``dwl_ns``: far WL15, DWL)
``read_ok``        Q latched the 0 in the read itself
``read_ua``        read current of the probe cell with this sample's mismatch
``weak_ua``        read current of the probe cell at the weak point
================== ===========================================================================

Mismatch in the samples
~~~~~~~~~~~~~~~~~~~~~~~

signoff's samples set ``MC_MM_SWITCH=1`` with process variation off and give each sample its own
``.option seed``. Every kit transistor in the deck then draws its own threshold shift, which the
kit's models add to ``delvto`` with a sigma that scales as one over the root of W times L (times
``mult``). The corners of one seed share the same draws.

Weak cell
~~~~~~~~~

The cell under test is taken out of the draw and held at its 3.5 sigma point. In ``.control`` the
deck reads the nominal ``delvto`` of three reference devices (access, driver and pull-up sizes)
whose ``mult`` of 1e6 leaves them no draw, because ``mult`` enters only the kit's mismatch term.
The probe cell is set to nominal and its read current is measured with the access device, then
the driver, one sigma slow (32.8 mV and 16.2 mV from the kit's mismatch model). Both thresholds
then move along that sensitivity vector to a distance of 3.5 sigma, the first-order most probable
point. The cell under test gets these thresholds on both sides and nominal pull-ups through
``alter``. A one-off run that printed them again after the transient confirmed that they hold.

At ss_cold this moves the access device by 114 mV and the driver by 6 mV. The probe then reads
75.5 uA against a nominal 100.5 uA. The 50 samples of ``read_ua`` give 101.5 uA with a sigma of
7.6 uA, so mean minus 3.5 sigma is 75.0 uA and the two agree within 0.5 uA. At fs_cold the weak
point reads 74.6 uA against 74.1 uA from the samples.

Amplifier offset
~~~~~~~~~~~~~~~~

Two zero-volt sources sit between the bitlines and the amplifier's inputs. After the read, the
address moves to row 14, so the bitlines stay at VDD and SAE fires through the same dummy path
and timing block. The sources then add plus and minus half a skew, and six transients bisect
the skew between -64 and 64 mV (2 mV resolution) for the point where the latch changes its
decision. Each of them ends 0.4 ns after SAE, when the latch has parted. The offset is therefore measured on the same devices, in the same sample, with the
same SAE edge as the read.

Results
-------

``signoff sim signoff/sram16x16.toml sense --corner ss_cold,fs_cold --samples 50 -j 2``, run on
2026-12-26 on the deck of commit 9d48ed9 (run from its files before the commit), with the cells carrying the drawn array's junctions
(``netlist/sram_cell.spice``). The rows ``sense_ss_cold`` and ``sense_fs_cold`` ask for mean minus
3 sigma of ``margin_mv`` of at least 0. Means and sigmas of the other columns are over the 50 run
logs of each corner, and sigma is the sample standard deviation, as signoff takes it.

======== ========= ========== ============ ========= =========== ========
Corner   Margin    Sigma      Mean - 3     Diff at   Offset      SAE
         mean (mV) (mV)       sigma (mV)   SAE (mV)  sigma (mV)  (ns)
======== ========= ========== ============ ========= =========== ========
ss_cold  1328.9    26.3       1249.9       1329.2    5.6         1.62
fs_cold  1020.6    40.7       898.5        1021.2    5.8         1.30
======== ========= ========== ============ ========= =========== ========

Both rows hold with k = 2. The offset sigma is well inside the 15 mV budget, and its mean is 0.4
mV at ss_cold and 0.6 mV at fs_cold. Before the cells took the drawn array's junctions (0.1856
um2 on each bitline-side drain against 0.3936 um2), the CI run of d38230a gave 1354.3 mV at
ss_cold and 1006.9 mV at fs_cold, so the heavier bitlines cost 104 and 108 mV of margin.

The margin is not set by k. SAE rises about 0.5 ns after RBL crosses its trip point, and in that
time the bitline of even the weak cell runs nearly to ground, so the differential at SAE is close
to the full supply. Two samples a point at ss_cold and fs_cold gave:

=== ======================= =========================
k   SAE, ss / fs (ns)       Diff, ss / fs (mV)
=== ======================= =========================
1   1.57-1.64 / 1.29-1.35   1433-1436 / 1416-1425
2   1.47 / 1.19             1427 / 1363 (mean of 50)
4   1.37-1.38 / 1.11        1383-1389 / 1196-1207
=== ======================= =========================

k stays at 2. Doubling k saves only 0.1 ns of SAE delay because the buffer chain dominates. If
access time runs short, firing SAE earlier through a higher trip point or a shorter buffer chain
is the larger lever, and the margin leaves room for it.

SAE fires late
~~~~~~~~~~~~~~

On the extracted array at ss_cold, WL15 reaches half its level 1.95 to 1.96 ns after the clock
edge and SAE rises 2.94 to 2.97 ns after it. By then the low bitline is at 7 mV, so the
differential at SAE (1407 to 1420 mV) is the whole swing, and the sense rows say little about the
amplifier. The nominal differential passes 100 mV at 2.12 ns, which leaves the weakest cell about
75 mV, above three sigma of the budgeted offset. An SAE fired there would save 0.82 to 0.85 ns of
the 3.84 ns access time. We keep the timing as it is, since the access row holds by 4.2 ns
(``doc/timing_notes.rst``).

These times come from ``signoff sim signoff/sram16x16.toml access --corner ss_cold`` on
2026-12-25, rerun from its run folder with one ``wrdata`` line added for BL15, BLB15, SAE and WL15.

SAE load and run time
~~~~~~~~~~~~~~~~~~~~~

With 15 full amplifiers as the SAE load and eight bisection steps to the end of Q, a run took
73 s of one core on an idle machine and about 2 min under CI's load, so the two rows cost 197
CPU-min of the 331 in the CI run of 2a1ce7c. The deck now puts the other 15 amplifiers on SAE as
one 72 fF capacitor, bisects the offset in six steps, ends each offset transient 0.4 ns after SAE
with steps of up to 50 ps, and solves with KLU. The 72 fF is the charge that 15 idle amplifiers
draw from an ideal 0.2 ns SAE edge up to half swing, divided by half the swing, from a one-off
deck of 15 ``sense_amp`` instances:

========= ============== ===============
Corner    To half swing  Full swing
          (fF)           (fF)
========= ============== ===============
ss_cold   71.6           81.0
fs_cold   75.1           83.3
tt        80.7           88.5
========= ============== ===============

At fs_cold and tt the capacitor is lighter than the amplifiers, so SAE fires a little early and the
differential is smaller, never larger. Four fixed-seed samples a corner, run with both decks
(``signoff sim signoff/sram16x16.toml sense --corner C --samples 4``, the older deck from commit
255939b), differ by:

========= ================ ================ ================ ================
Corner    SAE (ps)         Diff (mV)        Offset (mV)      Margin (mV)
========= ================ ================ ================ ================
ss_cold   +0.2 to +0.4     +0.1 to +0.3     -0.75 to +0.75   -0.7 to +0.9
fs_cold   -2.7 to -2.5     -5.1 to -4.6     -0.75 to +1.25   -6.4 to -4.2
========= ================ ================ ================ ================

A run now takes about 20 s of one core with all eight cores busy (eight samples in 22.7 s of wall
time). The CI run of d38230a (2026-12-25, 50 samples a corner) gave a mean minus 3 sigma of
1354.3 mV at ss_cold and 1006.9 mV at fs_cold, against 1353.8 and 1012.4 mV with the 15
amplifiers in the run of 2a1ce7c.

Caveats
~~~~~~~

- The k table below the results was run before the droop stage was merged, with VWL within a few
  millivolts of VDD. A one-off variant of the deck of that time with VWL forced 250 mV below VDD
  by a source (2 samples) gave 1.00-1.13 V at ss_cold and 0.69-0.79 V at fs_cold, with the weak
  cell at 30.7 and 26.5 uA, so the sense margin caps no droop in the planned 50 to 250 mV range.
- Only a 0 is read. The amplifier and the weak cell are symmetric, and the sign of the offset is
  drawn at random, so the 50 samples already cover an offset against either value.
- The SAE load is a linear capacitor, so it leaves out the load amplifiers' own mismatch and the
  shape of their gate charge above half swing. Neither reaches the differential at SAE's half
  swing, which is what the row reads.
