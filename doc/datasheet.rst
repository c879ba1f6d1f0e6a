sram16x16 datasheet
===================

``sram16x16`` is a synchronous single-port SRAM of 16 words by 16 bits on SKY130, built from the
kit's ``nfet_01v8`` and ``pfet_01v8`` devices. It reads and writes from 1.95 V down to 1.4 V over
-20 to 85 C, for the pixel-row statistics of an image sensor whose digital supply sags. Its 6T
cells are drawn under logic rules. Read stability at low supply comes from word-line underdrive:
every word-line driver takes its high level from a rail VWL that a droop stage holds below VDD,
by an amount set by two static trim pins. The sense amplifiers are fired by a replica column on
the far end of a dummy word line, so the sense timing follows both the assist and the word-line
delay. A sleep mode keeps the stored words and Q at a fraction of a microampere.

Block diagram
-------------

::

      SLEEP -->+------------+  VDDP to control, predecoders, write drivers, replica timing
               | power_gate |  SLP to the clamps, the droop stage and the clock
               +------------+
                TRIM1 TRIM0
                     |
               +-----v-----+  VWL, decoupled to VDD
        VDD -->| wl_droop  |------------------+
               +-----------+                  |
      CLK   -->+-----------+  A_L, WLEN  +----v--------+  WL0..15   +-------------------------+
      CEN   -->|  control  |------------>| row_decoder |----------->| sram_array 16 x 16      |
      WEN   -->|  latches, |  RDEN       | + dummy     |  DWL       | dummy row on DWL        |
      A0..3 -->|  phases,  |------------>|   path      |----------->| replica column on RBL   |
      D0..15-->|  self-    |             +-------------+            |                         |
               |  timed    |  PCHB --> precharge x 17 ------------->| BL, BLB 0..15, RBL      |
               |  reset    |  WREN, D_L --> write_driver x 16 ----->|                         |
               |           |<-- SAE -- replica_timing <-------------| RBL                     |
               +-----------+      |                                +-------------------------+
                                  +--> sense_amp x 16 --> Q0..15

Pins
----

========= ========= ================================================================
Pin       Direction Function
========= ========= ================================================================
CLK       input     a rising edge starts an access
CEN       input     chip enable, active low, latched at the rising edge
WEN       input     write enable, active low, latched at the rising edge
A[3:0]    input     word address, latched at the rising edge
D[15:0]   input     write data, latched at the rising edge
Q[15:0]   output    read data, held until the next read
TRIM[1:0] input     static word-line underdrive code, 10 in use
SLEEP     input     sleep, active high: no access, the words and Q are kept
VDD, VSS  supply    one supply for the array and the periphery
========= ========= ================================================================

Operating conditions
--------------------

================================= ============================== ==============
Parameter                         Value                          Note
================================= ============================== ==============
Supply VDD                        1.4 to 1.95 V                  reads and writes
Temperature                       -20 to 85 C
Trim code TRIM1 TRIM0             10                             one code at every corner
Load on each Q                    10 fF                          as characterised
Input drive                       200 ohm, 0.2 ns edges          as characterised
================================= ============================== ==============

Operation
---------

The clock-high phase accesses the array and the clock-low phase precharges the bitlines. The
input latches are transparent while CLK is low and close at the rising edge, and they stay closed
until the word line and the write drivers are off after the falling edge. The inputs may change
from 0.3 ns after the falling edge, the earliest that is verified (``early_inputs``).

===== ===== ===========================================================
CEN   WEN   Access at the rising edge of CLK
===== ===== ===========================================================
1     any   none, Q holds
0     1     read of word A, Q changes an access time after the edge
0     0     write of D into word A, Q holds the last read
===== ===== ===========================================================

A read is self-timed: SAE ends the word line once the amplifiers have resolved. A write keeps the
word line on for the whole high phase, so the high phase must be long enough to flip a cell.

Sleep
~~~~~

With SLEEP high no clock edge starts an access, the stored words and Q are kept, and the macro
draws the leakage of its array, sense amplifiers and Q latches only. The control, the predecoders,
the write drivers and the replica timing lose their supply behind a header, the droop stage's bias
is off and VWL is held at VSS, and every word line is held low. SLEEP may change only while CLK is
low and CEN is high, at least 5 ns before the next rising edge, and is held for at least one cycle.
The first access may come tWAKE after SLEEP falls. VWL is then held at VDD, the state of code 00,
until the droop stage's bias is up, 0.39 to 1.74 us later, and it then settles onto the code-10
level. Accesses run normally through that time, and the same hold covers power-up
(``doc/sleep_notes.rst``).

::

           +----+    +----+    +----+    +----+    +----+
    CLK ---+    +----+    +----+    +----+    +----+    +---
             ___________________________
    SLEEP __/                           \______________________
                                         |<---- tWAKE ---->|
    CEN   ==========(high)======================X== first access

Timing
------

::

                 tCYC
           |<----------------->|
           +---------+         +---------+
    CLK ---+   tCKH  +---------+         +----
               |<--->|
      ====X=========X===================X=====   A, D, CEN, WEN
          |<-->|<-->|
           tSU  tH
    Q  ========X======================= read data
           |<->|
            tACC

.. list-table::
   :header-rows: 1
   :widths: 14 30 22 14 20

   * - Symbol
     - Parameter
     - ss_cold
     - ff_hot
     - Source
   * - tSU
     - setup of CEN, WEN, A, D before CLK
     - not characterised on the current macro; inputs that reach their 50% point 0.05 ns after CLK's fail (the access is lost)
     - not characterised on the current macro; inputs that reach their 50% point 0.05 ns after CLK's fail (the access is lost)
     - timing notes
   * - tH
     - hold of CEN, WEN, A, D after CLK
     - 0.275 ns
     - 0.15 ns
     - timing notes
   * - tCKH (measured)
     - shortest CLK high phase that writes
     - 1.225 ns
     - 0.425 ns
     - timing notes
   * - tCKH
     - CLK high phase, specified minimum
     - 4 ns
     - 4 ns
     - timing notes
   * - tACC
     - CLK to Q, far word and column
     - 4.43 ns
     - 1.45 ns
     - access row, model bench
   * - tCYC
     - cycle time as verified
     - 20 ns
     - 20 ns
     - pattern row
   * - tSLS
     - SLEEP change before a rising edge
     - 5 ns
     - 5 ns
     - sleep_function row
   * - tWAKE
     - SLEEP falling to the first access
     - 45 ns
     - 45 ns
     - sleep_function and wake_vwl rows

ss_cold is ss, 1.4 V, -20 C and ff_hot is ff, 1.95 V, 85 C. Hold was measured for each input (CEN,
WEN, each address bit, D0 and D15) going to each level, and every class has the same worst figure.
The inputs may change again from 0.3 ns after the falling edge (the ``early_inputs`` row). tACC at
ss_cold is the ``access_time`` row on the extracted blocks, and at ff_hot the macro reference of
the model bench (``doc/model_notes.rst``), both in the CI run of c5dfd9f. Hold and the measured
high phase come from ``make timing-char`` before the periphery was drawn, and were not measured
again. Every corner wrote and read the checkerboard pattern at a 20 ns cycle with a 10 ns high
phase, and shorter cycles are not characterised. The specified minimum high phase is larger than
the measured one, because at the measured one the cell is written from the floating bitline
(``doc/timing_notes.rst``).

Supply current
--------------

In standby the clock is stopped low and CEN is high. The whole macro then draws the droop stage's
bias, which holds VWL at its level, and the leakage of the periphery and the array. In sleep the
droop stage's bias is off and the periphery's supply is cut, so the array, the sense amplifiers
and the Q latches leak alone. The array and its precharge alone draw the ``standby_current`` row
(0.03 uA at ff_hot).

========= ============ ============= ============
Corner    Standby,     Droop stage   Sleep,
          whole macro  in standby    whole macro
          (uA)         (uA)          (uA)
========= ============ ============= ============
tt        14.70        14.67         0.005
ss_cold   3.48         3.48          0.003
ff_hot    27.13        21.69         0.17
sf_hot    4.42         4.34          0.02
fs_cold   4.79         4.78          0.003
========= ============ ============= ============

These come from the ``sleep_current`` bench (``bench/sleep_current.sp``, a settled transient of
the whole macro with every cell and output latch set, standby averaged over 400 to 600 ns and sleep
over 2.6 to 3.6 us) in the CI run on a clean clone of commit 49f3d66, 2026-12-26, the droop stage's
column from the ``droop`` bench in the same run. The sleep figure
includes the current into every input pin.

At 1.8 V, tt, 25 C and one access per 50 ns the macro draws 152.24 uW on a stream of reads alone
(words 15 and 14 in turn, so every Q flips on every read) and 129.10 uW with writes and reads
alternating, in the CI run of c5dfd9f. The first is the ``active_power`` row below, and the second
is printed beside it by the ``power`` bench.

Views
-----

============================ ============================================================
View                         Delivered
============================ ============================================================
Transistor netlist (SPICE)   ``netlist/``, one block a file, the top level ``sram16x16``
GDS                          the bit-cell array, the precharge, the write driver, the sense
                             amplifier and the droop stage, each by its own script under
                             ``layout/`` (``make layout``); no assembled macro yet
Extracted netlist            of each drawn block, with wiring capacitance; the droop stage's
                             with its parallel fingers merged for the macro's decks
                             (``make extract``)
Real-number model            ``model/sram16x16.sv`` with a parameter file for each corner
LEF abstract                 not yet
Liberty timing model         not yet
============================ ============================================================

Drawn blocks
~~~~~~~~~~~~

================ ===================== ================================================
Block            Size (um)             Wiring capacitance of its main nets (fF)
================ ===================== ================================================
precharge        5.80 x 3.50           BL 0.75, BLB 0.75, PCHB 2.12
write_driver     5.80 x 6.12           BL 0.97, BLB 1.04, WREN 1.93, D 1.07
sense_amp        5.80 x 16.25          s 2.69, sb 2.70, SAE 3.09, qn 1.80, Q 0.91
wl_droop         167.9 x 22.22         VWL 300.9, bias 28.4, replica gate 25.9
sram_array       101.4 x 26.4          WL15 24.0, DWL 27.8, BL15 4.8, BLB15 4.9
================ ===================== ================================================

The capacitances are the sums of each net's wiring capacitors in signoff's extraction of the block,
in the CI run of 49f3d66, and for the array in ``signoff extract`` at b120a77. The strip's cells
are 5.80 um wide, the column pitch, and stack above the array's top edge.

.. image:: column_strip.png

Two columns of the strip above rows 14 and 15 of the array: the precharge, the write driver and
the sense amplifier, the second column mirrored.

.. image:: wl_droop.png

The droop stage, with its decoupling capacitor on the right.

Known limitations
-----------------

- The array, the column strip and the droop stage are drawn and simulated as extracted. The row
  decoder, replica timing, control and ``power_gate`` are schematics without wiring capacitance,
  and the macro has no layout of its own, so no area, LEF or Liberty is given yet.
- The cycle time is verified only at 20 ns, with a 10 ns clock-high phase.
- Q is characterised into 10 fF, with inputs driven through 200 ohm with 0.2 ns edges.
- Items open in ``signoff/pending``: nothing compares the drawn array with the kit's cells by
  signoff's own check, the extracted array carries the same wiring capacitance at every corner,
  the stock flow times both Liberty corners with one set of parasitics, and a cell that no deck
  writes or sets can start near mid-rail in an operating point.

Specification
-------------

Every row of the specification and every row of our own, from the CI run on a clean clone of
commit c5dfd9f (2026-12-27, ``.ci/run``, SIGNOFF PASS for the macro, the array and the four drawn
blocks, with every planted fault caught). Where gives
the corner of the worst figure (the first of the row's corners where figures tie, and tt for the
logic and flow rows, which no transistor corner bears on), and "3sigma of 50 samples" is mean
minus 3 sigma over fixed-seed mismatch samples. The read SNM row at 1.3 V is a stretch row and
gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 16 20

   * - Row
     - Limit
     - Figure
     - Where
     - Source
   * - Read SNM at 1.4 V, word line at its underdrive level, mean minus 3 sigma, worst corner
     - at least 70 mV
     - 245.86 mV
     - sf_hot temp=-20 vdd=1.4, 3sigma of 50 samples
     - transistors, schematic
   * - Write margin (bitline level at which the cell flips) at 1.4 V, mean minus 3 sigma, worst corner
     - at least 100 mV
     - 209.01 mV
     - fs_cold temp=85 vdd=1.4, 3sigma of 50 samples
     - transistors, schematic
   * - Read SNM at 1.3 V, mean minus 3 sigma, worst corner (stretch)
     - at least 40 mV
     - 213.97 mV
     - sf_hot temp=-20 vdd=1.3, 3sigma of 50 samples
     - transistors, schematic
   * - Checkerboard and inverse over all 16 words, bits read back correctly, typical corner
     - at least 512 bits
     - 512 bits
     - tt
     - transistors, extracted array
   * - Checkerboard and inverse over all 16 words, bits read back correctly, every corner
     - at least 512 bits
     - 512 bits
     - tt
     - transistors, extracted array
   * - Critical row and column, extracted, write and read both data values (16 bits x 2)
     - at least 32 bits
     - 32 bits
     - tt
     - transistors, extracted array
   * - Clock edge to latched data at 1.4 V, slow, -20 C, extracted array
     - at most 8 ns
     - 4.434 ns
     - ss_cold
     - transistors, extracted array
   * - Array standby current at 1.95 V, fast, 85 C, word lines low
     - at most 8 uA
     - 0.030173 uA
     - ff_hot
     - transistors, extracted array
   * - Active power of all blocks with the droop stage, 1.8 V, typical, 25 C, one access per 50 ns
     - at most 200 uW
     - 152.24 uW with reads alone (129.10 uW with writes and reads alternating)
     - tt
     - transistors, extracted array
   * - Real-number model against transistors, access time error
     - at most 15 %
     - 8.359 %
     - tt
     - model against transistors (extracted array)
   * - Self-checking bench of the logic around the macro model, failed checks
     - at most 0 count
     - 0 count
     - tt
     - model with the collar in Icarus
   * - Logic outputs unknown after reset, in Icarus
     - at most 0 count
     - 0 count
     - tt
     - collar (Icarus or routed)
   * - Worst setup or hold slack of the routed logic at the slow Liberty corner, 5% derate
     - at least 0 ns
     - 0.867 ns
     - tt
     - collar (Icarus or routed)
   * - Worst setup or hold slack of the routed logic at the fast Liberty corner, 5% derate
     - at least 0 ns
     - 0.195 ns
     - tt
     - collar (Icarus or routed)
   * - Violations left by the detailed router of the logic
     - at most 0 count
     - 0 count
     - tt
     - collar (Icarus or routed)
   * - Bits read back correctly in the power bench, 6 reads alone and 4 between writes
     - at least 160 bits
     - 160 bits
     - tt
     - transistors, extracted array
   * - Droop at the chosen code at 85 C less its droop at -20 C, at each corner's process and supply
     - at least 0 mV
     - 36.241 mV
     - ss_cold
     - transistors, schematic
   * - Sign changes of VWL about its settled level after a 10 uA load step, one overshoot allowed
     - at most 1 count
     - 1 count
     - tt
     - transistors, schematic
   * - Static supply current of the droop stage at the chosen code, 1.8 V, typical, 25 C
     - at most 20 uA
     - 14.668 uA
     - tt
     - transistors, schematic
   * - Write margin at 1.4 V with VWL held at its lowest level under back-to-back reads, mean minus 3 sigma
     - at least 100 mV
     - 160.95 mV
     - fs_cold temp=85, 3sigma of 50 samples
     - transistors, schematic
   * - Lowest VDD - VWL while the host supply falls 0.4 V in 10 ns with reads running
     - at least 0 mV
     - 129.96 mV
     - sf_hot temp=-20
     - transistors, schematic
   * - Reads that fail (differential under 100 mV or a flipped cell) during the host supply sag
     - at most 0 count
     - 0 count
     - sf_hot temp=-20
     - transistors, schematic
   * - A, D and WEN moving 0.3 ns after the falling edge of a write, bits of three words read back correctly
     - at least 48 bits
     - 48 bits
     - tt
     - transistors, extracted array
   * - Bitline differential at SAE less the amplifier offset, weakest cell, mean minus 3 sigma
     - at least 0 mV
     - 1119.8 mV
     - ss_cold, 3sigma of 50 samples
     - transistors, schematic
   * - Bitline differential at SAE less the amplifier offset, weakest cell, mean minus 3 sigma
     - at least 0 mV
     - 675.26 mV
     - fs_cold, 3sigma of 50 samples
     - transistors, schematic
   * - Model stage: clock edge to the far end of word line 15 at half swing, 1.4 V, slow, -20 C
     - at most 2.3 ns
     - 2.1865 ns
     - ss_cold
     - model, from schematic blocks
   * - Model stage: far word line to SAE at half swing, 1.4 V, slow, -20 C
     - at most 1 ns
     - 0.9573 ns
     - ss_cold
     - model, from schematic blocks
   * - Model stage: SAE to Q at half swing, slower data value, 1.4 V, slow, -20 C
     - at most 1.2 ns
     - 1.0651 ns
     - ss_cold
     - model, from schematic blocks
   * - Whole macro's supply current with SLEEP high and the clock stopped low, settled transient
     - at most 3 uA
     - 0.1652 uA
     - ff_hot
     - transistors, extracted array
   * - Words kept through sleep, a write and a read in sleep ignored, accesses from the first permitted edge, bits correct
     - at least 80 bits
     - 80 bits
     - tt
     - transistors, extracted array
   * - Lowest VWL less VDD less the code-11 droop, back-to-back reads from the first permitted edge after SLEEP falls
     - at least 0 mV
     - 63.075 mV
     - fs_cold
     - transistors, schematic
   * - Highest VDD - VWL from the end of a 1 us supply ramp until the droop stage's bias is up, SLEEP low
     - at most 10 mV
     - 0.091407 mV
     - ss_cold
     - transistors, schematic
   * - Bitline differential of the far cell 0.3 ns after word line 15 reaches half its level
     - at least 60 mV
     - 554.84 mV
     - ss_cold
     - transistors, extracted array
   * - Largest \|BL - BLB\| of any column 2 ns after PCHB falls, after a full-swing read of each value
     - at most 10 mV
     - 0 mV
     - ss_cold
     - transistors, extracted block
   * - Largest VDD less the lower bitline of any column 2 ns after PCHB falls, after a full-swing read of each value
     - at most 50 mV
     - 0.01 mV
     - ss_cold
     - transistors, extracted block
   * - Differential that reads a 1, mean plus 3 sigma of 50 samples
     - at most 45 mV
     - 18.134 mV
     - fs_cold, 3sigma of 50 samples
     - transistors, extracted block
   * - Differential that reads a 0, mean plus 3 sigma of 50 samples
     - at most 45 mV
     - 18.294 mV
     - fs_cold, 3sigma of 50 samples
     - transistors, extracted block
   * - Mean differential that reads a 1, the offset drawn into the layout toward 0
     - at most 5 mV
     - 0.08 mV
     - ss_cold, mean of 50 samples
     - transistors, extracted block
   * - Mean differential that reads a 0, the offset drawn into the layout toward 1
     - at most 5 mV
     - -0.08 mV
     - ss_cold, mean of 50 samples
     - transistors, extracted block
   * - Sign changes of VWL about its settled level after a 10 uA load step, extracted stage, one overshoot allowed
     - at most 1 count
     - 1 count
     - tt
     - transistors, extracted block
   * - Supply current of the extracted droop stage alone with SLP high, at its operating point
     - at most 100 nA
     - 0.49713 nA
     - ff_hot
     - transistors, extracted block
   * - WREN at half its swing to the low-going bitline at 10% of VDD, worst column, both data values
     - at most 1 ns
     - 0.4596 ns
     - ss_cold
     - transistors, extracted block

Curves
------

Read SNM at the worst read point (sf, -20 C, 1.4 V, nominal devices) is 288.5 mV with the assist
(code 10) and 261.3 mV without it (code 00).

.. image:: butterfly.png

With 50 mismatch samples, the read SNM at sf, -20 C, 1.4 V rises from 220.9 mV at code 00 to
259.3 mV at code 11, while the write margin at fs, 85 C, 1.4 V falls from 346.9 mV to 130.6 mV.
Both limits hold at every code, and code 10 keeps 247.2 mV and 196.9 mV.

.. image:: margins_trim.png

The droop rises with temperature at every code, so the assist never grows toward cold, where a
droop that followed the PMOS threshold would starve the write. At code 10 it runs from 104 to 146 mV at ss and from 100 to 153 mV at ff over
-20 to 85 C at 1.4 V, and from 198 to 250 mV at tt and 1.8 V.

.. image:: droop_temperature.png

The access time against supply comes from the real-number model (``doc/model_notes.rst``), over
the supplies of each corner's block runs. Its slowest point is 4.21 ns at ss, -20 C and 1.4 V,
against the 4.445 ns that the model bench's macro reference gave there in the ``make
model-params`` run behind the parameter files, and the 8 ns limit.

.. image:: access_supply.png

The drawn array is 101.4 by 26.4 um, with the dummy row at the bottom and the replica column at
the right.

.. image:: sram_array.png

The curves come from ``make datasheet-plots`` on 2026-12-25 with the decks of commit 060a54d, and
the access curve from ``make model-sweep`` and ``doc/plots.py`` with the parameter files of commit
c5dfd9f on 2026-12-27.
