Input timing notes
==================

The control block holds CEN, WEN, A and D in transparent latches. They are open while CLK is low
and precharge is on, and they close from the rising edge of CLK until the word line and the write
drivers are off after the falling edge. A read is self-timed, but a write keeps its word line on
for the whole clock-high phase. The host therefore sees three timing figures: a setup and a hold
time about the rising edge, and the shortest clock-high phase that still writes. We measure them on
the transistor-level macro with the extracted array, at ss_cold and ff_hot, for every input class.

Benches
-------

The decks in ``bench/timing/`` are typed out by ``setup_hold()`` and ``min_high()`` in
``bench/generate.py``. Each runs the whole macro with the inputs driven through 200 ohm with 0.2 ns
edges, 10 fF on each Q and trim code 10, as the other macro decks do. A deck holds one write with
its rising edge at 4 ns and ends 8 ns later. The pins stand at a write of 0x0001 to word 15 (CEN
and WEN low, A0 to A3 high, D0 high and the other D low), and the clock stays high for ``t_high``,
which is 4 ns unless it is the figure searched.

In a setup and hold deck only one input pin moves. It holds the deck's level from ``t_setup`` before
the edge to ``t_hold`` after it, and the opposite level elsewhere, so a latch that closes too early
or too late takes the opposite level. Each pin has a deck for each level, because the latch's pass
gate lets a rising input through later than a falling one (see Observations). The deck at level 0
takes the falling edge for setup and the rising edge for hold, and the deck at level 1 takes the
other two.

======================== =============================== ============================== ===============================
Deck                     Pins inside the window          Pins outside it                Checked cells must hold
======================== =============================== ============================== ===============================
``setup_hold_cen_0``     CEN low, so word 15 is written  CEN high, no access            the data in word 15
``setup_hold_cen_1``     CEN high, no access             a write to word 15             their start in word 15
``setup_hold_wen_0``     WEN low, a write                WEN high, a read               the data in word 15
``setup_hold_wen_1``     WEN high, a read                a write                        their start in word 15
``setup_hold_aI_0``      AI low, a write to word W       a write to word 15             the data in W, the start in 15
``setup_hold_aI_1``      AI high, a write to word 15     a write to word W              the data in 15, the start in W
``setup_hold_dB_0``      DB low                          DB high                        0 in bit B of word 15
``setup_hold_dB_1``      DB high                         DB low                         1 in bit B of word 15
``min_high``             no pin moves                                                   the data in word 15
======================== =============================== ============================== ===============================

I runs over the address bits 0 to 3, W is word 15 with bit I cleared (14, 13, 11 or 7), and B is
0 or 15. The data decks check bit B alone, and the other decks check bits 0 and 15 of each word
named. Each checked cell is set with ``.ic`` to the inverse of the data inside the window, so a
write that is lost, goes to the wrong word or takes the wrong value leaves at least one cell on
the wrong side. A run passes when, 7.7 ns after the edge, both storage nodes of every checked cell
lie on the expected sides of half the supply.

The verdict reads the storage nodes instead of reading the words back through Q, which keeps a run
to one cycle instead of three. By the time of the check the word line has been off for more than
2 ns at ss_cold, so a written cell has regenerated to the rails. Read-back at the pins is covered by
the ``pattern``, ``critical`` and ``early_inputs`` rows. Only the checked cells are set, because an
``.ic`` on all 272 cells sent the operating point into gmin stepping for more than a minute a run
at ff_hot. The array is extracted, so its storage nets go by their layout labels
(``xdut.xarray.xcell_15_15_q``). signoff renames the schematic form (``xcell_15_15.q``) only below a
top-level instance of the array, as in the standby deck, and an ``.ic`` in the schematic form stopped
the first run of the earlier bench with an ``.ic`` syntax error.

Each search moves one parameter and holds the others at their settled values:

================ ========== =========================== ============= ====================================
Figure           Moves      Others                      Bracket (ns)  Measured at the pins (50%)
================ ========== =========================== ============= ====================================
``setup_ns``     t_setup    t_hold 3 ns, t_high 4 ns    -0.8 to 0.8   CLK rise less the pin's edge into
                                                                      the window
``hold_ns``      t_hold     t_setup 3 ns, t_high 4 ns   -0.4 to 1.2   the pin's edge out of the window
                                                                      less CLK rise
``min_high_ns``  t_high     no pin moves                0.3 to 1.9    CLK fall less CLK rise
================ ========== =========================== ============= ====================================

The search runs both ends of its bracket first and prints their results as
``FIGURE_lower_pass`` and ``FIGURE_upper_pass`` (1 for a pass). Only when the lower end fails and
the upper end passes does it halve the bracket six times with ``alterparam`` and ``reset``, which
leaves 25 ps. The figure printed is the one measured at the pins in the last run that passed, the
upper end of the final bracket, so it errs on the safe side by at most 25 ps. A bracket whose ends
do not hold a change prints no figure, and ``make timing-char`` fails on the missing figure. A
negative setup time means that the input may still change after the rising edge. A negative hold
time would mean that it may change before it.

The brackets are half as wide as those of the earlier single bench, whose figures (setup -0.20 and
-0.10 ns, hold 0.45 and 0.20 ns, high phase 1.25 and 0.45 ns at ss_cold and ff_hot) sit well
inside them. A setup and hold deck runs 16 transients of 12 ns, and the high-phase deck runs 8.

``make timing-char`` runs the 17 decks at both corners in one ``signoff sim`` call with three runs
at a time, through ``signoff/characterise/sram16x16_timing.toml``, and fails when any of the 66
figures is missing from its log ``build/timing.log``.

Results
-------

``make timing-char`` on 2026-12-26 (started 09:01 UTC), on the files of commit eba8354, which put
a buffer before every input latch for the sleep mode. The call ran three ngspice processes at a
time, beside other runs of up to five more, and took 47 min 35 s of wall time.

================== ================ ================ ================ ================
Deck               Setup ss_cold    Setup ff_hot     Hold ss_cold     Hold ff_hot
================== ================ ================ ================ ================
setup_hold_cen_0   -0.050           -0.050           0.275            0.150
setup_hold_cen_1   -0.250           -0.125           0.075            0.075
setup_hold_wen_0   -0.050           -0.050           0.275            0.150
setup_hold_wen_1   -0.250           -0.125           0.075            0.075
setup_hold_a0_0    -0.050           -0.050           0.275            0.150
setup_hold_a0_1    -0.250           -0.125           0.075            0.075
setup_hold_a1_0    -0.050           -0.050           0.275            0.150
setup_hold_a1_1    -0.250           -0.125           0.075            0.075
setup_hold_a2_0    -0.050           -0.050           0.275            0.150
setup_hold_a2_1    -0.250           -0.125           0.075            0.075
setup_hold_a3_0    -0.050           -0.050           0.275            0.150
setup_hold_a3_1    -0.250           -0.125           0.075            0.075
setup_hold_d0_0    -0.050           -0.050           0.275            0.150
setup_hold_d0_1    -0.250           -0.125           0.075            0.075
setup_hold_d15_0   -0.050           -0.050           0.275            0.150
setup_hold_d15_1   -0.250           -0.125           0.075            0.075
================== ================ ================ ================ ================

All figures are in ns. The worst of each class is the larger figure over its decks:

======= ================ ================ ================ ================
Class   Setup ss_cold    Setup ff_hot     Hold ss_cold     Hold ff_hot
======= ================ ================ ================ ================
CEN     -0.05            -0.05            0.275            0.15
WEN     -0.05            -0.05            0.275            0.15
A       -0.05            -0.05            0.275            0.15
D       -0.05            -0.05            0.275            0.15
======= ================ ================ ================ ================

The shortest clock-high phase that writes word 15 is 1.225 ns at ss_cold and 0.425 ns at ff_hot.

These setup figures predate the drawn periphery; on the current macro an input 0.05 ns after CLK
fails at ss_cold and ff_hot.

Against the run before the input buffers (commit 9d48ed9, setup -0.20 and -0.10 ns, hold 0.45 and
0.20 ns), the setup time grew and the hold time fell by 0.15 ns at ss_cold and by 0.05 ns at
ff_hot, the buffers' delay.

Every bracket end behaved as expected at both corners, with the lower end failing and the upper
end passing. In every class the worst setup comes from the falling input and the worst hold from
the rising one. The classes agree to the last 25 ps step, which points to the latch, and not to the
decoder, the access gate or the write path behind it, as what sets the figures. The two searches of
``setup_hold_cen_0`` ran as follows (ns, 1 for a pass):

======== ======== =====================================================================
Corner   Figure   Trials in order
======== ======== =====================================================================
ss_cold  setup    -0.8 0, 0.8 1, 0 1, -0.4 0, -0.2 0, -0.1 0, -0.05 1, -0.075 0
ss_cold  hold     -0.4 0, 1.2 1, 0.4 1, 0 0, 0.2 0, 0.3 1, 0.25 0, 0.275 1
ff_hot   setup    -0.8 0, 0.8 1, 0 1, -0.4 0, -0.2 0, -0.1 0, -0.05 1, -0.075 0
ff_hot   hold     -0.4 0, 1.2 1, 0.4 1, 0 0, 0.2 1, 0.1 0, 0.15 1, 0.125 0
======== ======== =====================================================================

The pins lag their sources by less than 1 ps, so the printed figures equal the source settings to
that precision. The run folder is ``build/timing/spec``, and each run log lists every trial with its
pass flag.

Observations
------------

- The latch's pass gate lets a rising input through 0.2 ns later than a falling one at ss_cold,
  and 0.075 ns later at ff_hot, in setup and in hold alike. This fits the latch as drawn, where the
  NMOS of the pass gate (gate lopen) turns off one inverter delay before the PMOS (gate lopenb),
  which passes a rising input well. The datasheet takes the figures of the slower edge.
- The hold time is the latch's own, measured from the rising edge. The host's registers move the
  inputs 1 ns after the rising edge in the other decks, which leaves 0.725 ns at ss_cold.
- At the shortest high phase the write driver is off before the word line is up. A probe run of the
  earlier single bench at ss_cold, with settled setup and hold and a 1.25 ns high phase, gave these
  50% points after the rising edge: CLK falls at 1.25 ns, WREN is high from 1.49 to 1.96 ns,
  WL15 from 1.97 to 2.63 ns, the far cell flips at 2.25 ns and precharge returns at 3.01 ns.
  BL15 floats at 2 mV when WL15 reaches half its level and has risen to 0.20 V when the cell
  flips. The cell is written from the level that the driver left on BL15 while precharge is off.
  The minimum high phase thus rests on the precharge delay as well as on the write path, and a
  datasheet figure should carry margin over it.

Specified high phase
--------------------

The datasheet specifies a high phase of at least 4 ns, about twice the 1.95 ns that word line 15
takes to reach half its level at ss_cold, so that the write driver and the word line overlap for
about 2 ns and the cell is written from a driven bitline rather than from a floating one.

SAE fires late
--------------

On the extracted array at ss_cold, word line 15 reaches half its level about 2.0 ns after the
clock edge and SAE rises about 3.0 ns after it, when the low bitline is within 10 mV of ground, so
the differential at SAE is the whole swing. The nominal differential passed 100 mV about 0.83 ns
earlier in the run of commit 9d48ed9 (``doc/sense_notes.rst``), so an SAE fired there would save
about 0.8 ns of the 4.03 ns access time (the ``access_time`` row in the CI run of 9e3d4b0). The
access time holds its limit by 4.0 ns, so the timing stays as it is.

Inputs soon after the falling edge
----------------------------------

The BIST collar launches A, D and WEN from registers on the falling edge of CLK, about 0.5 ns after
that edge at its fast corner. The latches reopen only after precharge starts, which waits for a
copy of the decoder path to see WLEN fall, so an input that moves early has to wait at the closed
latch. ``bench/early_inputs.sp``, typed out by ``early_inputs()``, checks this on the whole macro
with the extracted array and the pin sources, edges, loads and trim code of the other macro decks.
The period is 8 ns with a 4 ns high phase, the specified minimum, and the first edge is at 4 ns.
A, D and WEN cross half the supply at their sources 0.3 ns after the clock does on its fall, and
the deck prints that delay at the pins as ``inputs_after_fall_ns``.

===== ========== ======= ======== =============================================
Cycle Operation  Word    D        Next pins move 0.3 ns after this fall
===== ========== ======= ======== =============================================
1     write      15      0xAAAA   to a write of 0x5555 to word 0
2     write      0       0x5555   to a read of word 10, D at 0xAAAA
3     read       10      0xAAAA   to a read of word 15
4     read       15                to a read of word 0
5     read       0
===== ========== ======= ======== =============================================

Words 15, 0 and 10 start at 0x5555, 0xAAAA and 0x5555 (``.ic`` on their storage nodes), so a lost
write, a write of the next data into the written word, and a write of 0xAAAA into word 10 each
flip every bit that is read. The three reads are sampled 0.3 ns before the next edge and their
value alternates, so a read that does not happen is also counted. ``good_bits`` counts the bits of
the three reads that match, and the row ``early_inputs`` requires all 48 at every corner.

``signoff sim signoff/sram16x16.toml early_inputs --corner C -j 1`` on 2026-12-26, on the working
tree of commit 2729c85 with this deck. tt ran alone, ss_cold, ff_hot and sf_hot side by side, and
fs_cold beside the two one-off copies below:

========= ============= ========================== ==========
Corner    ``good_bits`` ``inputs_after_fall_ns``   Wall time
========= ============= ========================== ==========
tt        48            0.300                      40 s
ss_cold   48            0.300                      52 s
ff_hot    48            0.300                      58 s
sf_hot    48            0.300                      41 s
fs_cold   48            0.300                      46 s
========= ============= ========================== ==========

The deck does fail on a corrupted word. Two one-off copies, run at tt and not kept, gave 32 bits:
one with the expected value of word 15 inverted, and one with the first change of the pins moved
to 0.3 ns before the first rising edge, so that the first write went to word 0 and word 15 kept its
start.

A one-off copy that also saved the control block's nets, run at ss_cold, tt and ff_hot side by side
on the same day, showed how the order holds. The times are 50% points after the clock's first fall
at the pin, at the end of the write of word 15, except the word line, which is taken at 10% of VDD:

================================= ========= ======= =======
Event after the falling edge      ss_cold   tt      ff_hot
================================= ========= ======= =======
WLEN falls                        0.68      0.32    0.25
WREN falls                        0.79      0.39    0.32
WL15 below 10%                    1.47      0.72    0.57
PCHB falls                        1.74      0.77    0.60
latches reopen (lopen rises)      2.19      0.96    0.75
latched A1 moves                  2.65      1.11    0.87
================================= ========= ======= =======

At ff_hot the latches reopen 0.18 ns after word line 15 is below 10%, and the new address reaches
the decoder 0.30 ns after it, so the 0.3 ns launch of the deck and the collar's 0.5 ns launch both
wait at the latch.
