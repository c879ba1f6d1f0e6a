Input timing notes
==================

The control block holds CEN, WEN, A and D in transparent latches. They are open while CLK is low
and precharge is on, and they close from the rising edge of CLK until the word line and the write
drivers are off after the falling edge. A read is self-timed, but a write keeps its word line on
for the whole clock-high phase. The host therefore sees three timing figures: a setup and a hold
time about the rising edge, and the shortest clock-high phase that still writes. We measure them on
the transistor-level macro with the extracted array, at ss_cold and ff_hot.

Bench
-----

``bench/setup_hold.sp`` is typed out by ``setup_hold()`` in ``bench/generate.py``. It runs the
whole macro with the inputs driven through 200 ohm with 0.2 ns edges, 10 fF on each Q and trim
code 10, as the other macro decks do. The clock period is 8 ns and the write under test has its
rising edge at 4 ns. Each run holds three cycles:

- a write of 0 to word 15, whose bit 15 holds 1 at the start;
- a read of word 0, whose bit 15 also holds 1;
- a read of word 15.

Outside a window about the rising edge of the write, the address bits stand at word 0 and D15 is
high. Inside it they select word 15 and D15 is low. The window opens ``t_setup`` before the edge and
closes ``t_hold`` after it, and the clock stays high for ``t_high``. CEN is low throughout, D0 to
D14 are low, and WEN rises 3 ns after the edge, so only the address bits and D15 move about the
edge. Q15 is sampled 0.3 ns before the next rising edge in each read. A run passes when word 15
reads 0 and word 0 still reads 1, so a late or early address that writes the old word is caught as
well as a wrong data bit.

The address bits rise into the window while D15 falls. Both edges of the input latch are thereby
taken in each search, which matters because the two differ by up to 0.25 ns (see Observations).

Each search moves one parameter and holds the others at their settled values:

================ ========== =========================== ============= =================================
Figure           Moves      Others                      Bracket (ns)  Measured at the pins (50%)
================ ========== =========================== ============= =================================
``setup_ns``     t_setup    t_hold 3 ns, t_high 4 ns    -1.6 to 1.6   CLK rise less D15 fall
``hold_ns``      t_hold     t_setup 3 ns, t_high 4 ns   -1.6 to 1.6   D15 rise less CLK rise
``min_high_ns``  t_high     t_setup and t_hold 3 ns     0.3 to 3.5    CLK fall less CLK rise
================ ========== =========================== ============= =================================

The search runs both ends of its bracket first and prints their results as
``FIGURE_lower_pass`` and ``FIGURE_upper_pass`` (1 for a pass). Only when the lower end fails and
the upper end passes does it halve the bracket six times with ``alterparam`` and ``reset``, which
leaves 50 ps. The figure printed is the one measured at the pins in the last run that passed, the
upper end of the final bracket, so it errs on the safe side by at most 50 ps. A bracket whose ends
do not hold a change prints no figure, and ``make timing-char`` fails on the missing figure. A
negative setup time means that the input may still change after the rising edge. A negative hold
time would mean that it may change before it.

Only column 15 is set with ``.ic``. An ``.ic`` on all 272 cells sent the operating point into
gmin stepping for more than a minute a run at ff_hot. The other cells start wherever the
operating point puts them and do not reach Q15. The array is extracted, so its storage
nets go by their layout labels (``xdut.xarray.xcell_15_15_q``). signoff renames the schematic form
(``xcell_15_15.q``) only below a top-level instance of the array, as in the standby deck, and an
``.ic`` in the schematic form stopped the first run with an ``.ic`` syntax error.

Results
-------

``make timing-char`` on 2026-12-25 (started 21:55 UTC), on commit d38230a with this bench, its
generator, configuration and make target in the working tree. It runs
``signoff sim signoff/characterise/sram16x16_timing.toml setup_hold --corner C -j 1`` for both
corners side by side, one ngspice process each, on a machine shared with other jobs. It took
15 min 15 s of wall time, 14.7 min for ss_cold and 15.2 min for ff_hot, 24 transient runs each.

================== ============ ============ ====
Figure             ss_cold      ff_hot       Unit
================== ============ ============ ====
Setup time         -0.20        -0.10        ns
Hold time          0.45         0.20         ns
Minimum CLK high   1.25         0.45         ns
================== ============ ============ ====

Every bracket end behaved as expected at both corners, with the lower end failing and the upper
end passing. Word 0 read 1 in every run, so every failing run failed on the data read back from
word 15 and none wrote the old word. The last two runs of each search were:

============ ========== ========================== ==========================
Corner       Figure     Last failing run (ns)      Last passing run (ns)
============ ========== ========================== ==========================
ss_cold      setup      -0.25                      -0.20
ss_cold      hold       0.40                       0.45
ss_cold      min_high   1.20                       1.25
ff_hot       setup      -0.15                      -0.10
ff_hot       hold       0.15                       0.20
ff_hot       min_high   0.40                       0.45
============ ========== ========================== ==========================

The pins lag their sources by less than 1 ps, so the printed figures equal the source settings to
that precision. The run folders are ``build/timing/ss_cold`` and ``build/timing/ff_hot``, and each
run log lists every trial with its pass flag.

Observations
------------

- An earlier version of the bench moved D15 up into the window together with the address bits.
  Its run, on the same date and with the same brackets, gave a setup time of -0.40 ns and a hold
  time of 0.20 ns at ss_cold, and -0.15 ns and 0.10 ns at ff_hot, with the same minimum high
  phase. A rising input therefore still passes into the latch 0.2 to 0.25 ns later than a
  falling one at ss_cold. This fits the latch as drawn, where the NMOS of the pass gate (gate
  lopen) turns off one inverter delay before the PMOS (gate lopenb), which passes a rising input
  well. The bench now takes both edges, and the figures above belong to the slower one.
- The hold time is the latch's own, measured from the rising edge. The host's registers move the
  inputs 1 ns after the rising edge in the other decks, which leaves 0.55 ns at ss_cold.
- At the shortest high phase the write driver is off before the word line is up. A probe run at
  ss_cold with the bench's circuit, settled setup and hold and a 1.25 ns high phase gave these
  50% points after the rising edge: CLK falls at 1.25 ns, WREN is high from 1.49 to 1.96 ns,
  WL15 from 1.97 to 2.63 ns, the far cell flips at 2.25 ns and precharge returns at 3.01 ns.
  BL15 floats at 2 mV when WL15 reaches half its level and has risen to 0.20 V when the cell
  flips. The cell is written from the level that the driver left on BL15 while precharge is off.
  The minimum high phase thus rests on the precharge delay as well as on the write path, and a
  datasheet figure should carry margin over it.
- The setup and hold figures cover the address bits and D15 only. CEN and WEN pass through the
  same latch cell, but they were not moved here.
