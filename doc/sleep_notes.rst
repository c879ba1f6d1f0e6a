Sleep mode notes
================

Design
------

SLEEP high removes the droop stage's bias and the periphery's leakage while the cells and Q keep
their values. The macro is split into two supply domains:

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
- The droop stage's bias and triode units see their gates at VDD, its bias node is held at VSS,
  so every sink is off, VWL is held at VSS and the mirror and follower gates are held at VDD. The
  drivers' PMOS then have no voltage across them.

Wake-up
-------

VWL has only its capacitor until the droop stage's bias is up, and back-to-back reads would pull
it down by 12 to 20 mV each. The stage therefore holds VWL at VDD through its bypass, the state of
code 00, until a bias-ready detector trips: two sink units on the bias node against one source
unit, so the flag rises once the bias carries half its settled current. A clamp clears the flag
within a few nanoseconds of SLP rising, so even a short sleep wakes with the bypass on. The
detector sees the same bias at VSS after power-up, so the hold works there too.

The sequence after SLEEP falls:

#. The header opens and VDDP passes half the supply 0.67 ns (ff_hot) to 1.66 ns (ss_cold) after
   SLEEP falls. The gated blocks settle with the clock low, WLEN, RDEN and WREN low.
#. SLP falls after the wake delay, 3.4 ns (ff_hot) to 15.9 ns (ss_cold) after SLEEP. The clamps
   let go, the bias units start, and the bypass charges VWL from VSS to VDD.
#. The first access is permitted tWAKE = 45 ns after SLEEP falls. VWL is then within 0.2 mV of
   VDD at every corner (``first_droop_mv`` of ``wake_vwl``).
#. The bias comes up 0.39 us (ff_hot) to 1.74 us (ss_cold) after SLEEP falls. The bypass then
   lets go and VWL settles from above onto the code-10 level while the reads go on.

The VDDP and SLP figures are ``wake_vddp_ns`` and ``wake_slp_ns`` of ``sleep_function``, and the
others come from ``wake_vwl``, in the CI run on a clean clone of commit 49f3d66, with the drawn blocks extracted. In the same
runs VDDP sat under 0.07 mV and every word line under 0.03 mV at the end of sleep.

==================== ==========================================================================
Rule                 Value
==================== ==========================================================================
SLEEP changes        only while CLK is low and CEN is high, at least 5 ns before the next
                     rising edge of CLK, and is held for at least one cycle
tWAKE                45 ns from SLEEP falling to the first rising edge with CEN low
==================== ==========================================================================

The ``wake_vwl`` deck starts from the sleep state (bias, VWL and VDDP at VSS) and runs 120
back-to-back reads of word 15 from the first permitted edge, 2.4 us, so the reads run past the
bypass's release at every corner. Its row takes the lowest VWL over all of them, not only the
first 64, against VDD less the code-11 droop of a second droop stage in the same deck. Word line 15
and DWL carry the drawn array's wiring as a ladder of 16 sections (24.04 and 27.93 fF, the figures
of ``signoff extract`` of the array, 2.8 ohm a section) with 16 schematic cells each and DWL's two
replica cells, which carry the drawn cell's junctions. The other word lines carry their wiring
capacitance only, since their drivers stay off. The deck holds ``power_gate``, ``wl_droop`` and
``row_decoder`` and no control, so WLEN and RDEN come from sources as a self-timed read at ss_cold
holds them (WLEN from 0.9 to 3.0 ns after each edge).

At power-up the same hold applies. The ``power_up`` bench runs ``power_gate`` and ``wl_droop``
with VDD ramped from 0 in 1 us and SLEEP low (``uic``), and its row ``power_up_vwl`` takes the
largest VDD - VWL from the end of the ramp to 10 ns before the detector's flag falls. In the CI
run of commit 49f3d66 it was at most 0.09 mV (ss_cold), and the flag fell 1.21 us (ff_hot) to
2.60 us (ss_cold) after the ramp began.

Leakage tally
-------------

The tally counts every always-on device that has a voltage across it in sleep, at ff, 1.95 V and
85 C, with the off current a micron from ``make leakage-char`` (``bench/device_leakage.sp``, run on
2026-12-26 with the files of commit b8956a7): PMOS of L = 0.15 um 52.5 nA, L = 0.18 um 1.39 nA,
L = 0.3 um 0.28 pA, NMOS of L = 0.15 um 0.044 nA, and two off 0.84/0.15 um PMOS in series 1.03 nA.
The plan's figure for an off PMOS of L = 0.15 um, 40 nA a micron, is 25% below ours.

================================== ============================================== ===========
Block                              Devices off with VDD across them               Tally (nA)
================================== ============================================== ===========
Sense amplifiers, 16               set and reset gates, two PMOS stacks of two    33
                                   (2 x 1.03 nA each)
                                   output latch, one 1.26/0.18 PMOS (1.75 nA)     28
                                   Q buffer, 2.52/0.18 PMOS with Q low (3.5 nA)   56
                                   NMOS of the tail, SAE complement and latch     3
Array, dummy row, replica column   measured by the ``standby_current`` row        30
Row gates and drivers, 20          NMOS stacks of the row gates, driver PMOS      1
                                   with no voltage across
Droop stage                        bypass 80/0.3, the decode and bypass logic,    0.2
                                   NMOS switches
``power_gate``                     header 200/0.3, its logic                      0.2
Gated blocks                       through the off header only                    0.06
Total                                                                             151
================================== ============================================== ===========

A Q buffer with Q high leaks through its NMOS only, so a macro holding Q = FFFF tallies about 56
nA less. The sleep bench holds Q = 0000, the larger case. The tally of 151 nA sits at a twentieth
of the 3 uA limit of ``sleep_current``.

================= ============ ============ ================
Corner            Standby (uA) Droop stage  Sleep (uA)
                               in standby
                               (uA)
================= ============ ============ ================
tt                14.70        14.67        0.005
ss_cold           3.48         3.48         0.003
ff_hot            27.13        21.69        0.17
sf_hot            4.42         4.34         0.02
fs_cold           4.79         4.78         0.003
================= ============ ============ ================

The measured figures come from the ``sleep_current`` bench in the CI run on a clean clone of
commit 49f3d66 (2026-12-26), the droop stage's column from the ``droop`` bench's ``supply_ua`` in
the same run. The sleep figure includes the current into every input pin. At ff_hot sleep takes
99.4% of the standby current away. The 0.17 uA left sits within the tally once the wider
sense-amplifier PMOS are added to it (about 60 nA more by the same per-width figures), though the
tally has not been redone for the drawn blocks. ``sleep_function`` read 80 of 80 bits at every corner and ``wake_vwl`` kept VWL 63.1 mV
(fs_cold) to 112.4 mV (ff_hot) above VDD less the code-11 droop in the same run.

The planted fault ``tests/faults/bypass_on_in_sleep.patch`` ties the bypass logic's sleep input to
VSS, in the stage's schematic and in its layout script alike, so the bypass holds VWL at VDD
against the VWL clamp in sleep. It is aimed at ``stage_sleep_current`` of
``signoff/wl_droop.toml``, the extracted stage alone with SLP high at its operating point, which
draws 0.50 nA at ff_hot clean (limit 100 nA) and read 249 uA at ff_hot with the fault in the CI
run of 9cc5d07. Before the stage was drawn the fault was aimed at the macro's ``sleep_current``,
which read 251 uA at ff_hot with it (CI run of 2c4cf62); that row is unchanged and judged at every
corner.
