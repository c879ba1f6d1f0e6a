Read assist design notes
========================

Droop stage
-----------

Every word-line driver sources from VWL, which ``wl_droop`` holds below VDD by a droop set with
TRIM1 and TRIM0. The droop is made as a fixed fraction of the overdrive of a long PMOS whose gate
sits on VSS:

- Two saturated PMOS units (0.5/20 um) set a bias current that follows the square of VDD - \|Vtp\|.
- NMOS mirror units copy it into six triode PMOS units of the same size, which sit between VDD
  and the reference node. Since the same unit carries and sets the current, mobility and threshold
  cancel to first order. The droop is then a fraction of VDD - \|Vtp\| that depends only on the
  current ratio, so it rises with temperature and follows process with a gain of about 0.3.
- The triode units carry the replica current plus one unit on TRIM0 and two on TRIM1. Code 01,
  10 and 11 give about 0.18, 0.29 and 0.42 of the overdrive.
- Code 00 turns on an 80/0.3 um bypass PMOS from VDD to VWL.

A replica PMOS diode (2/0.5 um) turns the reference into a gate voltage, and two followers copy
it onto VWL. Each follower is seven fingers of 2.0/0.5 um, the replica's finger width, near its
current density, so VWL sits within 2 mV of the reference. The followers' drains meet 16 sink
units and a mirror diode, and eight mirror units hand the diode's current to VWL. A dip of VWL
turns the followers down and the pass devices up. A 0.5 pF PMOS capacitor (8/8 um) holds the
replica's gate against the followers' gate capacitance, which otherwise kicked it when a load let
go and made VWL ring back at ss and -20 C (``doc/design_notes.rst``).
The bias is a PMOS with its gate on VSS while awake, so the stage has no start-up state to escape.
In sleep those gates go to VDD, the bias node and VWL are held at VSS, and the bypass holds VWL at
VDD after wake-up until a bias-ready detector trips (``doc/sleep_notes.rst``).

The decoupling is nine PMOS devices of 20/8 um between VWL and VDD. Their gates are on VDD and
their wells, sources and drains on VWL, so the droop biases the n-well into accumulation. AC runs
gave 3 to 7 fF/um2 in that orientation against 2 to 3.5 fF/um2 with the well on VDD and the
gate on VWL (AC, 1 MHz, droop 50 to 300 mV, tt 1.8 V 25 C, ss 1.4 V -20 C, ff 1.95 V 85 C). The
1440 um2 give about 4 pF at ff and 85 C and 9 pF at ss and -20 C. Because the capacitor is tied to
VDD, a supply sag carries VWL down with it.

A small pull-down unit (under 2 uA at 1.95 V) keeps VWL from floating up.

Pins
~~~~

===== ========= ==============================================
Pin   Direction Function
===== ========= ==============================================
VDD   supply    supply and reference of the droop
TRIM1 input     droop code, static
TRIM0 input     droop code, static
SLP   input     sleep, from ``power_gate``: the stage draws nothing and VWL is held at VSS
VWL   output    word-line driver supply, VDD less the droop
VSS   supply    ground
===== ========= ==============================================

Chosen code
-----------

We chose code 10. With the cell as drawn (access 0.64/0.15, driver 1.28/0.15, pull-up 0.42/0.30)
both margin rows hold at every corner and both temperatures with 50 samples, with ample room, so
no search over cell ratio or pull-up ratio was needed for this code.

======================= ============ ======================= ================
Row                     Worst figure Point                   Limit
======================= ============ ======================= ================
read_snm                247.2 mV     sf_hot, -20 C, 1.4 V    at least 70
write_margin            196.9 mV     fs_cold, 85 C, 1.4 V    at least 100
read_snm_1v3 (stretch)  215.5 mV     sf_hot, -20 C, 1.3 V    at least 40
======================= ============ ======================= ================

All three are mean minus 3 sigma of 50 samples a point, from ``signoff sim
signoff/sram16x16.toml read_snm write_margin -j 2`` on 2026-12-25. Each run took about 1.5 s of
CPU, most of it in the DC sweeps, because the droop stage (61 devices) is solved at every sweep
point. The SNM sweeps use 10 mV steps; against 5 mV steps the figure moved by 0.04 mV at sf_hot.
With the stage's sleep switches in, the CI run of 2c4cf62 gives 244.7 mV, 192.8 mV and 213.3 mV
at the same points.

The mismatch of the droop stage moves VWL with a sigma of about 6 mV at every point. Most of it
is the replica PMOS (2/0.5 um), whose offset against the followers appears directly on VWL.

Droop at the margin points
--------------------------

Droop in mV at 1.4 V, from ``signoff sim signoff/sram16x16.toml droop --corner
tt,ss_cold,ff_hot,sf_hot,fs_cold --at vdd=1.4 --at temp=-20,85`` on 2026-12-25. The process is
that of the named corner.

======= ====== ======= ======= ======= =======
Process Temp   Code 00 Code 01 Code 10 Code 11
======= ====== ======= ======= ======= =======
tt      -20 C  0.7     63.6    101.8   148.8
tt      85 C   0.9     95.4    149.6   215.5
ss      -20 C  0.8     65.5    104.1   151.3
ss      85 C   0.9     93.4    145.6   209.0
ff      -20 C  0.7     62.0    100.1   147.1
ff      85 C   0.9     97.2    153.3   221.5
sf      -20 C  0.7     61.4    95.8    138.2
sf      85 C   0.8     92.6    142.9   204.1
fs      -20 C  0.8     65.8    107.9   159.5
fs      85 C   1.0     98.1    156.3   226.7
======= ====== ======= ======= ======= =======

At code 10 the droop spans 96 to 156 mV over the ten points, and at every process it is 42 to 53
mV larger at 85 C than at -20 C. The droop grows with VDD as the overdrive does: at code 10 it is
221 mV at tt, 1.8 V, 25 C and 295 mV at ff, 1.95 V, 85 C.

Locked corners
--------------

From ``signoff sim signoff/sram16x16.toml droop sag -j 2`` on 2026-12-25, code 10.

========================= ====== ======= ======= ======= =======
Figure                    tt     ss_cold ff_hot  sf_hot  fs_cold
========================= ====== ======= ======= ======= =======
Droop (mV)                220.8  104.1   295.2   142.9   107.9
Supply current (uA)       14.0   3.3     20.8    4.1     4.6
Droop 85 C less -20 C     51.4   41.5    57.7    47.0    48.3
Dip, 10 uA step (mV)      11.9   44.8    9.7     41.8    32.2
Overshoot on release (mV) 4.9    13.5    4.3     15.4    11.8
Sign changes after step   1      1       1       1       1
Sag, lowest VDD - VWL     \-     89.3    \-      87.5    \-
Sag, read errors          \-     0       \-      0       \-
========================= ====== ======= ======= ======= =======

The load step is 10 uA, a little above the 7 uA that two 55 fF rows draw on average at a 20 ns
period. The sag bench steps the host supply from vdd + 0.4 V to vdd in 10 ns through 2 ohm and
reads a cell at 0, 10, 20 and 40 ns after the step begins.

Word-line charging
------------------

A read charges two rows of about 55 fF from VWL. The decoupling capacitor supplies that charge,
and the loop restores it over the next few tens of nanoseconds. At 1.4 V the stage has only 3 to
5 uA to work with, so back-to-back reads at a 20 ns period pull VWL well below its DC level. The
``write_margin_dip`` bench measures the lowest VWL under that load, holds it there with a DC sink,
and repeats the write-margin sweeps.

========= ============ ========================= =========================
Corner    Dip of VWL   Write margin, VWL at DC   Write margin, VWL held low
========= ============ ========================= =========================
ss_cold   36 to 47 mV  300.1 mV                  259.1 mV
fs_cold   31 to 39 mV  230.5 mV                  196.6 mV
========= ============ ========================= =========================

Margins are mean minus 3 sigma at 1.4 V and -20 C (limit at least 100 mV). The held figures are
from ``signoff sim signoff/sram16x16.toml write_margin_dip -j 2`` on 2026-12-25,
50 samples a corner, about 3.4 s of CPU a run. The dip costs 34 to 41 mV of write margin.

Open items
----------

- The dip of VWL under back-to-back reads is 31 to 39 mV at fs_cold and 36 to 47 mV at ss_cold
  over 50 samples, and the recovery takes tens of nanoseconds at 1.4 V rather than a few. The
  write_margin_dip row holds with this dip. A faster loop needs more current at 1.4 V, but the bias
  current grows with the square of the overdrive, so the current allowed at 1.8 V caps the loop at
  1.4 V. A bias that does not follow VDD would help both.
- At ff, 1.95 V and 85 C the stage draws 20.8 uA.
- The replica PMOS sets most of the 6 mV sigma of VWL, and a larger replica with matching
  followers would bring it down.
