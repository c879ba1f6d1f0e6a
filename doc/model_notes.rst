Real-number model
=================

``model/sram16x16.sv`` is a SystemVerilog model of the macro with its pins and the supply as a
``real``. It stores the 16 words, latches CEN, WEN, A and D at the rising edge of CLK, writes the
latched word at the falling edge (the word line is on for the whole high phase), and drives each
bit of Q a read's access time after the rising edge. A read of an unwritten word, an unknown
address, an unknown enable or a supply outside the two supplies of its corner's block runs gives X on Q. A write that might have
happened with an unknown enable makes its word X, and one with an unknown address or a supply out
of range makes every word X.

While SLEEP is high the model takes no access, so a rising edge with CEN low neither writes nor
reads, the words are kept and Q holds its value. The first access is allowed ``TWAKE_NS`` after
SLEEP falls. The parameter is the datasheet's tWAKE, 45 ns.
An access before then or with SLEEP unknown gives X on Q for a read, and in the addressed word for
a write (in every word if the address is unknown too). SLEEP must change only while CLK is low and
CEN is high. A change at any other time makes Q X, and also the word of a write in that cycle.
``tests/test_model_sleep.py`` runs these cases at tt.

Equations
---------

The access time is the sum of three stages of the read path, each taken at half swing, as
``measure/access.py`` takes the access time:

============ ======================================================= =============================
Stage        Equation                                                Blocks behind it
============ ======================================================= =============================
CLK to WL    T1 (V0 - K1) / (V - K1)                                 control, row decoder, far end
                                                                     of word line 15
WL to SAE    T2 (W0 - K2) / (W - K2), with W = V - droop(code, V)    dummy row, replica column,
                                                                     replica_timing
SAE to Q     T3 (V0 - K3) / (V - K3), T3 and K3 for Q rising or      sense amplifier, output latch
             falling                                                 and buffer into 10 fF
============ ======================================================= =============================

V0 and W0 are VDD and VWL of the run at the corner's supply. Each knee K comes from the same stage
at the other end of the supply range (1.95 V for corners at 1.4 V, 1.4 V for tt and ff_hot), so
the equation passes through both runs. The droop at each code is the stage's VDD - VWL at the
corner's supply, scaled with the supply as code 10's droop scales between the two runs. The model
holds only between the two runs (``FIT_VDD_MIN`` and ``FIT_VDD_MAX`` of the parameter file), so
1.4 to 1.95 V at ss_cold, ff_hot, sf_hot and fs_cold and 1.4 to 1.8 V at tt, and gives X outside.

Parameters and the model bench
------------------------------

``bench/model_stages.sp`` holds the read path of the far word and column from the CLK pin to Q15:
the control block, the droop stage, the row decoder, word line 15 and the dummy row with the
drawn array's wire loads, column 15 with its cells, precharge and write driver, the precharge and
write drivers of the other 15 columns on their bitline wire, the replica column and timing block,
and the amplifier of column 15 with the other 15 as a 72 fF load on SAE (``doc/sense_notes.rst``).
It reads a 0, writes a 1 and reads it at a 12 ns period, first at the corner's supply and then at
the other end of the range, and prints VDD - VWL at each code.

``model/bench.py`` is the ``model`` command bench of ``signoff/sram16x16.toml``. At each corner it
runs that deck and then ``bench/model_reference.sp`` through signoff's header and cells
(the reference holds the macro with the extracted array and reads a 1 and a 0 from the far word
and column), writes the corner's parameters to ``sram16x16_corner.svh`` in its run folder,
compiles the model with ``model/access_tb.sv`` in Icarus, and prints the model's access time, the
transistor figure from ``measure/access.py`` and the error, and the model's three stages beside
the same stages measured on the macro (``macro_clk_wl_ns``, ``macro_wl_sae_ns``,
``macro_sae_q_ns``).
``make model-params`` runs the bench at every corner and copies the five parameter files to
``model/corners/``, where the logic bench and the supply sweep take them.

Results
-------

The run of ``make model-params`` on 2026-12-27 (five corners side by side), on the files of commit
c5dfd9f. The stages run on the blocks of ``bench/model_stages.sp``, and the macro columns are the
same three stages measured by the reference deck on the macro with the extracted blocks
(``macro_*`` figures of the model bench), reduced as the model reports them (the two reads' mean
for the first two stages and the slower read for SAE to Q).

========= ======= ======= ===== ============= ============= ============= =======
Corner    Model   Macro   Error CLK to WL     WL to SAE     SAE to Q      Droop
          (ns)    (ns)    (%)   blocks/macro  blocks/macro  blocks/macro  (mV)
========= ======= ======= ===== ============= ============= ============= =======
tt        1.754   1.914   8.4   0.931 / 0.986 0.395 / 0.454 0.428 / 0.460 220.4
ss_cold   4.209   4.445   5.3   2.187 / 2.211 0.957 / 1.057 1.065 / 1.156 106.4
ff_hot    1.345   1.451   7.3   0.722 / 0.781 0.302 / 0.322 0.321 / 0.342 291.3
sf_hot    2.840   3.026   6.1   1.504 / 1.564 0.643 / 0.735 0.693 / 0.718 136.9
fs_cold   3.302   3.480   5.1   1.698 / 1.727 0.764 / 0.858 0.841 / 0.893 116.4
========= ======= ======= ===== ============= ============= ============= =======

The model is 5.1 to 8.4% fast at every corner, against the 15% that ``model_access`` allows. The
stage rows hold the ss_cold block stages to the access budget (2.3, 1.0 and 1.2 ns).

The blocks run 21 to 100 ps ahead of the macro in every stage. The block deck takes the word lines'
and RBL's wiring as lumped capacitance to ground, its periphery blocks other than the droop stage
are schematics without wiring, and the cells of the edge rows carry larger junctions (0.4736 um2
on the bitline side) than the interior cell that the schematic copies. We have not traced the gap
further. On the macro, word line to SAE takes 1.057 ns at ss_cold, over its 1.0 ns budget; the
stage row judges the block figure, 0.957 ns.

Access time against supply
--------------------------

``make model-sweep`` runs the model at each corner in 50 mV steps over the supplies that its block
runs cover into ``build/model/access_supply.csv``, and ``make datasheet-plots`` draws it
(``doc/access_supply.png``). On 2026-12-27, from the parameter files above (the curve drawn by
``doc/plots.py access_supply.png`` alone):

========= ======== ======== ========
Corner    1.4 V    1.8 V    1.95 V
========= ======== ======== ========
tt        3.08     1.75     X
ss_cold   4.21     2.12     1.79
ff_hot    2.35     1.52     1.35
sf_hot    2.84     1.75     1.53
fs_cold   3.30     1.80     1.54
========= ======== ======== ========

Times are in ns, and every figure here comes from the model. The tt runs are at 1.8 and 1.4 V, so
the model gives X above 1.8 V there. At ff_hot it scales a droop taken at 1.95 and 1.4 V.

A slip in the timing path moves the model and the transistor reference together, so
``model_access`` cannot see it. The planted fault ``tests/faults/sae_buffer_last_stage_tenth.patch``
(the SAE buffer's last stage at a tenth of its width) gave 1.756 ns from word line to SAE at
ss_cold, which fails ``stage_wl_sae``, while the model error stayed at 6.4% (a one-off
``signoff sim ... model --corner ss_cold`` on a patched copy, 2026-12-25).
