Sleep mode notes
================

Design
------

SLEEP high removes the periphery's leakage while the cells and Q keep their values. The macro is
split into two supply domains:

============================ ======================================================================
Domain                       Blocks
============================ ======================================================================
VDD, always on               array, precharge, sense amplifiers with their Q latches and buffers,
                             the decoder's row gates and word-line drivers, droop stage,
                             ``power_gate``
VDDP, gated                  control, the decoder's address complements and predecoders, write
                             drivers, replica timing
============================ ======================================================================

``power_gate`` holds the header, a 200/0.3 um PMOS from VDD to VDDP, and a 1.0/0.15 um NMOS that
pulls VDDP to VSS in sleep, so the gated blocks never sit at mid-rail against the always-on gates
that they feed. It also makes SLP, which rises with SLEEP and falls a wake delay after it, and it
clamps PCHB, WREN and SAE low while SLP is high. Every PMOS of the always-on blocks that is off in
sleep and was added or changed for it is at least 0.18 um long: at ff, 1.95 V and 85 C an off PMOS
of L = 0.15 um leaks 52 nA a micron, one of 0.18 um 1.4 nA and one of 0.3 um 0.3 pA.

In sleep:

- SLP stops the inner clock of ``control``, so an edge with CEN low does nothing, even in the few
  nanoseconds before VDDP has emptied.
- PCHB is held low, so the bitlines stay precharged, WREN low keeps the write drivers off, and SAE
  low keeps the sense amplifiers and the Q latches as they are.
- The predecoded lines and the dummy path's predecode output are clamped low. The row gates stay
  on VDD, so each holds its driver's input at VDD and every word line is held low by its driver's
  NMOS.
- Every input pin meets only gates. The control's input latches take each pin through a buffer,
  since a pin taken straight to a latch's pass gate fed VDDP in sleep through the pass device and
  its drain junction.
- The droop stage stays biased, so VWL keeps its code-10 level through sleep. Its SLP input has no
  load yet (see Open items).

Wake-up
-------

The sequence after SLEEP falls:

#. The header opens and VDDP passes half the supply 0.66 ns (ff_hot) to 1.63 ns (ss_cold) after
   SLEEP falls. The gated blocks settle with the clock low, WLEN, RDEN and WREN low.
#. SLP falls after the wake delay, 3.1 ns (ff_hot) to 15.9 ns (ss_cold) after SLEEP, and the
   clamps let go.
#. The first access is permitted tWAKE = 45 ns after SLEEP falls.

These figures are ``wake_vddp_ns`` and ``wake_slp_ns`` of ``sleep_function`` in the CI run on a
clean clone of commit 9e3d4b0. In the same runs VDDP sat under 0.06 mV and every word line under
0.05 mV at the end of sleep.

Since the droop stage never sleeps, VWL needs no charge at wake-up and its loop is up from the
first edge. ``wake_vwl`` still checks it: the deck starts from the sleep state with VDDP at VSS
and runs 120 back-to-back reads of word 15 from the first permitted edge, 2.4 us, taking the lowest
VWL over all of them against VDD less the code-11 droop of a second droop stage in the same deck.
Word line 15 and DWL carry the drawn array's wiring as a ladder of 16 sections (24.04 and 27.93 fF,
the figures of ``signoff extract`` of the array, 2.8 ohm a section) with 16 schematic cells each
and DWL's two replica cells, which carry the drawn cell's junctions. The other word lines carry
their wiring capacitance only, since their drivers stay off. The deck holds ``power_gate``,
``wl_droop`` and ``row_decoder`` and no control, so WLEN and RDEN come from sources as a
self-timed read at ss_cold holds them (WLEN from 0.9 to 3.0 ns after each edge).

==================== ==========================================================================
Rule                 Value
==================== ==========================================================================
SLEEP changes        only while CLK is low and CEN is high, at least 5 ns before the next
                     rising edge of CLK, and is held for at least one cycle
tWAKE                45 ns from SLEEP falling to the first rising edge with CEN low
==================== ==========================================================================

Leakage tally
-------------

The tally counts every always-on device that has a voltage across it in sleep, at ff, 1.95 V and
85 C, with the off current a micron from ``make leakage-char`` (``bench/device_leakage.sp``, run on
2026-12-26 with the files of commit b8956a7): PMOS of L = 0.15 um 52.5 nA, L = 0.18 um 1.39 nA,
L = 0.3 um 0.28 pA, NMOS of L = 0.15 um 0.044 nA, and two off 0.84/0.15 um PMOS in series 1.03 nA.
The plan's figure for an off PMOS of L = 0.15 um, 40 nA a micron, is 25% below ours.

================================== ============================================== ===========
Block                              Devices off with VDD across them, or biased    Tally (nA)
================================== ============================================== ===========
Droop stage                        bias, replica, follower and pull-down          20,770
                                   currents, measured in standby
Sense amplifiers, 16               set and reset gates, two PMOS stacks of two    33
                                   (2 x 1.03 nA each)
                                   output latch, one 1.26/0.18 PMOS (1.75 nA)     28
                                   Q buffer, 2.52/0.18 PMOS with Q low (3.5 nA)   56
                                   NMOS of the tail, SAE complement and latch     3
Array, dummy row, replica column   measured by the ``standby_current`` row        30
Row gates and drivers, 20          NMOS stacks of the row gates, driver PMOS      3
                                   with the droop across them
``power_gate``                     header 200/0.3, its logic                      0.2
Gated blocks                       through the off header only                    0.06
Total                                                                             20,920
================================== ============================================== ===========

The droop stage's figure is ``standby_droop_ua`` of the ``sleep_current`` bench at ff_hot. A Q
buffer with Q high leaks through its NMOS only, so a macro holding Q = FFFF tallies about 56
nA less. The sleep bench holds Q = 0000, the larger case. Everything but the droop stage tallies
150 nA, against the 3 uA limit of ``sleep_current``.

================= ============ ============ ================
Corner            Standby (uA) Sleep (uA)   Sleep outside the
                                            droop stage (uA)
================= ============ ============ ================
tt                14.06        14.03        0.005
ss_cold           3.33         3.33         0.003
ff_hot            26.16        20.89        0.12
sf_hot            4.24         4.17         0.02
fs_cold           4.58         4.58         0.003
================= ============ ============ ================

The measured figures come from the ``sleep_current`` bench in the CI run on a clean clone of
commit 9e3d4b0 (2026-12-26). At ff_hot sleep takes 5.3 uA of the periphery's leakage away, and the
0.12 uA left outside the droop stage sits within the tally's 150 nA. ``sleep_function`` read 80 of
80 bits at every corner and ``wake_vwl`` kept VWL 13.8 to 109.5 mV above VDD less the code-11 droop
in the same run.

Open items
----------

``sleep_current`` is not met, and stands in ``signoff/pending``: the droop stage's bias, 20.8 uA
at ff_hot, flows in sleep. A first cut of the stage's sleep switches took the bias and triode
units' gates to VDD in sleep, held VWL at VDD through the bypass after wake-up until a
bias-ready detector (two sink units against one source unit) tripped, and kept the mirror node
and the followers' gate at VDD. On the working tree it gave 0.35 uA for the whole macro at ff_hot,
met ``sleep_function`` and ``wake_vwl`` (19.4 mV at ss_cold, 28.6 mV at fs_cold, with VWL starting
from VSS), and a fault with the units left biased was caught at 21.8 uA. With it, though, the DC
sweeps of ``write_margin`` and ``write_margin_dip`` stalled at 1 to 3% of the mismatch draws:
Newton failed at every point, each point restarted from dynamic gmin stepping, and the cell came
out on either side, so the start-state check voided the run (``doc/design_notes.rst``). The
switches are out of the stage until the sweeps are made robust or the stall is traced, and the
planted fault of the sleep path waits with them.

A one-off run of ``power_gate`` and that first cut of ``wl_droop`` with VDD ramped from 0 in 1 us
and SLEEP low (ngspice, ``uic``, ss_cold, fs_cold and ff_hot) kept VWL within 0.11 mV of VDD from
the end of the ramp until the detector tripped, 1.2 to 2.4 us after the ramp began, so the hold
covered power-up too.
