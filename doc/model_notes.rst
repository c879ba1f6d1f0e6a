Real-number model
=================

``model/sram16x16.sv`` is a SystemVerilog model of the macro with its pins and the supply as a
``real``. It stores the 16 words, latches CEN, WEN, A and D at the rising edge of CLK, writes the
latched word at the falling edge (the word line is on for the whole high phase), and drives each
bit of Q a read's access time after the rising edge. A read of an unwritten word, an unknown
address, an unknown enable or a supply outside 1.3 to 1.95 V gives X on Q. A write that might have
happened with an unknown enable makes its word X, and one with an unknown address or a supply out
of range makes every word X.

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
corner's supply, scaled with the supply as code 10's droop scales between the two runs.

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
transistor figure from ``measure/access.py`` and the error, and the model's three stages.
``make model-params`` runs the bench at every corner and copies the five parameter files to
``model/corners/``, where the logic bench and the supply sweep take them.

Results
-------

``make model-params`` on 2026-12-25, with the decks and model of commit 8f53c12:

========= ======== ========== ======== ========= ========= ========= =======
Corner    Model    Macro      Error    CLK to WL WL to SAE SAE to Q  Droop
          (ns)     (ns)       (%)      (ns)      (ns)      (ns)      (mV)
========= ======== ========== ======== ========= ========= ========= =======
tt        1.577    1.671      5.6      0.863     0.369     0.345     220.8
ss_cold   3.732    3.871      3.6      1.950     0.888     0.894     104.1
ff_hot    1.206    1.299      7.2      0.670     0.286     0.251     295.2
sf_hot    2.564    2.685      4.5      1.364     0.608     0.592     142.9
fs_cold   2.882    3.052      5.6      1.534     0.699     0.650     107.9
========= ======== ========== ======== ========= ========= ========= =======

The model is 3.6 to 7.2% fast at every corner, against the 15% that ``model_access`` allows. The
stage rows hold the ss_cold stages to the access budget (2.3, 1.0 and 1.2 ns).

At ss_cold the macro's own access bench (CI run of d38230a) gives 1.975 ns from CLK to WL15, 0.97
to 1.00 ns from WL15 to SAE and 0.89 ns from SAE to Q. The stages deck agrees within 25 ps on the
first and last stage but gives 0.89 ns for the second, so most of the model's error lies between
the word line and SAE. The deck holds schematic cells on the dummy row and the replica column with
the extracted wire capacitance, where the macro holds the extracted array. We have not traced the
difference further, and the drawn replica column's diffusion on RBL is the likeliest cause. On the
macro, the word-line-to-SAE stage
therefore sits at its 1.0 ns budget at ss_cold, and its row, which judges the model, has 0.11 ns
of slack.

Access time against supply
--------------------------

``make model-sweep`` runs the model at each corner from 1.3 to 1.95 V in 50 mV steps into
``build/model/access_supply.csv``, and ``make datasheet-plots`` draws it (``doc/access_supply.png``).
On 2026-12-25, from the parameter files above:

========= ======== ======== ======== ========
Corner    1.3 V    1.4 V    1.8 V    1.95 V
========= ======== ======== ======== ========
tt        3.36     2.74     1.58     1.35
ss_cold   4.91     3.73     1.85     1.56
ff_hot    2.42     2.09     1.38     1.21
sf_hot    3.04     2.56     1.54     1.34
fs_cold   3.60     2.88     1.56     1.33
========= ======== ======== ======== ========

Times are in ns. Every figure here comes from the model. Below 1.4 V it extrapolates its two runs
through the knee voltages, and at tt and ff_hot it scales a droop taken at 1.8 and 1.95 V.

A slip in the timing path moves the model and the transistor reference together, so
``model_access`` cannot see it. The planted fault ``tests/faults/sae_buffer_last_stage_tenth.patch``
(the SAE buffer's last stage at a tenth of its width) gave 1.756 ns from word line to SAE at
ss_cold, which fails ``stage_wl_sae``, while the model error stayed at 6.4% (a one-off
``signoff sim ... model --corner ss_cold`` on a patched copy, 2026-12-25).
