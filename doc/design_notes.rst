Design notes
============

Each entry is a failure met while building the macro, with its cause and the fix taken. The newest
entries are at the end.

Control stuck with precharge off
--------------------------------

The first macro run at tt (``critical`` bench) showed PCHB, WLEN and WREN stuck high with CLK
low, so nothing toggled. The control NAND3 had an output port ``Y`` and an internal stack node
``y``. ngspice is case-insensitive, so the output was shorted to the middle of the NMOS stack and
the delay chain that releases precharge settled at the wrong level. The clock buffer had the same
fault in a milder form: its internal ``clk`` was the port ``CLK``, so the buffer drove its own
input.

Fix: internal nodes renamed (``n1``, ``n2``, ``clock``, ``clock_b``). The netlist test
(``tests/test_netlist_rules.py``) now rejects any node that differs from another name of its
subcircuit only in case, along with devices other than nfet_01v8 and pfet_01v8, missing junction
areas and ``m=`` on own subcircuits.

Precharge released as the word line was still falling
-----------------------------------------------------

With the control working, the tt critical run put the 50% point of PCHB falling at 30.62 ns and
that of the far end of WL15 at 30.63 ns, after the clock fall at 30.0 ns. The delay chain that
holds precharge off copies the decoder path gate for gate, so it has no margin for the far end of
the word line, and the input latches reopen on the same edge.

Fix: four more inverters in the chain. The latches and precharge now wait for the word line to be
low, and WREN falls with WLEN, so a new address or data word arriving early in the low phase can
no longer reach a selected row.

Macro runs took hours
---------------------

A ``.tran 20p`` step caps the time step at 20 ps, so a 1.28 us pattern run needs 64,000 points,
over half an hour of analysis at the macro's 40 ms a point. ngspice also spends about 190 s and
2.8 GB expanding the kit's transistor subcircuit for the macro's 2,300 devices before the first
point, whatever the step.

Fix: the macro decks step at 100 ps and leave the edges to the truncation-error control, and use
the KLU solver, which halved the analysis time of the same window. The expansion stays a fixed
cost of each macro run.

Triode units of another size
----------------------------

The first trim impedance was one 4/10 um PMOS against a 0.42/20 um bias device. The droop grew
toward cold (218 mV at ss -20 C against 158 mV at ss 85 C, code 10) because the two sizes have
different thresholds, so the ratio no longer cancelled them. The triode units are now copies of the
bias unit.

Replica sink out of saturation
------------------------------

With a droop near 400 mV at code 11, the replica gate node fell to about 10 mV at ss and -20 C and
the sink left saturation, so the reference collapsed. Fewer triode units and a wider replica keep
the largest code near 150 mV at that point.

Ringing follower loop
---------------------

With a mirror ratio of 32 the loop rang for six sign changes after a 20 uA step at tt, 1.8 V, with a
period near 45 ns. The mirror node and VWL made two poles close together under a loop gain of 32. A
ratio of eight overshoots once at every corner, at the cost of load regulation (43 mV for 10 uA at
ss_cold). A capacitor from VWL to the mirror node did not help.

Butterfly ends on the stable points
-----------------------------------

At ss -20 C with no mismatch the SNM script returned 1.4 mV for a healthy cell, because the sweep
ended exactly on the stable point of the forced node at VDD, so no crossing of the curves lay inside
the range, and a crossing near the metastable point was taken instead. The read_snm bench now sweeps
50 mV past both rails. A later rerun with the present deck and sweeps that stop at the rails gave
355.8 mV, equal to the committed deck's figure, so the script's fault was not reproduced. Two
hand-written butterflies in ``tests/cases`` now put both stable points on the ends of the sweeps,
once stopping at the rails and once 50 mV past them; the script gives the right 400 mV for both,
and ``tests/test_read_snm.py`` keeps them. A probe of 3000 random clipped and smooth curve pairs
(run once, not committed) moved no bistable figure by more than half the sweep step between the two
sweep ranges; only monostable figures, which are read at the end of the common range by design,
moved. The find is closed on that evidence.

Slow SNM runs
-------------

With the whole row decoder in the deck each read_snm run took 9.5 s. The bench now holds one driver
at the decoder's sizes and uses 10 mV steps, about 1.5 s a run.

Skew in series with the full read
---------------------------------

The first offset search added the skew to the bitlines during the real read. With a full-swing
differential, the bracket around it drove the amplifier's inputs far above VDD and the search never
closed. Fixed by measuring the offset with row 14 selected, so only the skew reaches the amplifier,
and subtracting it from the differential.

Probe cell in the wrong state
-----------------------------

Without a node set, the operating point of the probe at nominal thresholds settled with Q high and
read 0.14 uA, which made the weak point meaningless. Fixed with ``.nodeset`` on Q and QB.

Control-language vectors lost across analyses
---------------------------------------------

Vectors made by ``let`` belong to the plot of the last analysis, so values computed after one ``op``
were gone after the next, and ``<`` in a ``let`` line was taken as a redirection. Fixed by carrying
values in ``set`` variables and comparing with ``lt``.

Access waveforms not written
----------------------------

The first access deck cut each read's window into vectors named ``clk`` and ``q`` in the
transient's own plot. The new ``clk`` vector then hid ``v(clk)``, so the second window failed,
and the changed scale left the later ``meas`` lines out of their interval. Fix: the windows are
cut with names of their own, the measurements run first, and each window is copied into a new
plot whose scale is called ``time``, which is what ``measure/access.py`` reads.

Standby row not judged at the typical corner
--------------------------------------------

The first ``make typical`` stopped at the standby bench: at tt the array drew 0.0042 uA, and
signoff would not judge a figure some two thousand times below the 8 uA limit, taking it for a
figure printed in another unit. The figure is right: the cell supply carried 3.19 nA, about 12 pA
for each of the 272 cells, and the precharge devices 0.98 nA (``signoff sim
signoff/sram16x16.toml standby --corner tt``, 2026-12-25). At the signed corner, ff_hot, it is
0.030 uA. Fix: the standby bench declares ``array_ua`` as printed in uA (``as_printed``), with this
reason beside it in the configuration. The row's limit is unchanged.

Pattern deck's last reads on zero-time clock edges
--------------------------------------------------

The deck generator wrote every PWL time with four significant digits, so past 1000 ns the clock
read ``999.9n 0, 1000n 1, 1010n 1, 1010n 0``. The last fifteen reads of the pattern deck ran on
edges of zero length, and the critical deck's measurement windows past 1000 ns rounded by up to
0.5 ns. Fix: times are written exactly to the picosecond, and a generator test checks that every
PWL's times increase and every edge takes the 0.2 ns rise time, with a stimulus past 1000 ns.
``signoff sim signoff/sram16x16.toml pattern --corner tt`` then read 512 of 512 bits (12 min 35 s,
2026-12-25, schematic array).

Substrate cut off by the well stripes
-------------------------------------

The first drawn array had its substrate taps on one edge of each column. Magic's latch-up rule
LU.2 then failed at 504 places: the n-well stripe runs the full column, and Magic grows a
substrate tap's reach only outside the well, so the p region beyond the stripe had no tap. Fix:
the tap rows carry a substrate tap on both edges of every column.

Storage nets of the extracted array
-----------------------------------

The standby and array benches set every cell's state with ``.ic`` on ``xarray.xcell_R_C.q``.
signoff renames the extracted nets after the LVS match, so these names exist only while LVS
matches, and under a planted layout fault the decks stopped with "no such vector". The dummy
row's nets had no names at all, and the array bench stopped at its ``.ic`` lines. Fix: the layout
script labels q and qb of every data and dummy cell on li1 with the flattened names
(``xcell_3_5_q``, ``xdummy_4_qb``), and DRC and LVS stay clean with the labels.

Checks of a new analog configuration
------------------------------------

``signoff run --only drc,lvs,original`` stopped with SIGNOFF ERROR, because ``original`` is a
check of kind cells only. A full run of the array's configuration failed at spec until the array
bench and its row were written, since every analog configuration needs one. ``signoff extract``
writes no netlist when LVS fails, and removes the one it wrote before.

Main job slower than its longest run
------------------------------------

Run side by side in one ``signoff sim`` call, ``make typical`` took 20 min on 8 cores, because the
sense, read SNM and write-margin rows take 50 mismatch samples even at tt (120 CPU-min in all),
and the pattern run stretched from about 11 min alone to 18.8 min beside seven others. Adding
``--samples 10`` to the same call made every bench run ten samples, the pattern included. Fix:
three calls side by side, the mismatch benches alone with ``--samples 10``, the other macro benches
with one run each, and the array bench. The pattern deck also moved to a 200 ps grid, which cut its
time points from 14,862 to 8,280 at tt.
``make typical`` then took 12 min 51 s on 8 cores (2026-12-25), 12 min 43 s of it the pattern at
tt. A one-off pattern deck at a 16 ns period read 512 bits at tt, ss_cold, fs_cold and sf_hot but
still took 12 min at tt beside the other three, so the 20 ns period was kept and the main job
stays a little over its 12 min aim.

Model stages off by a quarter nanosecond with long steps
--------------------------------------------------------

A trial of the model's stages deck with steps of up to 0.2 ns between edges, to save time, gave
2.19 ns from the clock to word line 15 on the second read at ss_cold, against 1.95 ns with 20 ps
steps, while the first read moved by 37 ps. The truncation-error control let the steps grow across
the write before that read. Fix: the deck keeps 20 ps steps and saves its time with a 12 ns period,
an early first edge and the 72 fF SAE load of the sense deck instead of 15 amplifiers. Against the
20 ns deck with 15 amplifiers the stages moved by 7 ps at most at ss_cold, and a run took 134 s
instead of 282 s (one-off runs from the same run folder, 2026-12-25).

The model first underestimated the macro by 8% at ss_cold, since its deck loaded PCHB, WREN and the
data latches with one column only. PCHB gates WLEN through the precharge release, so a light PCHB
let the word line rise 0.18 ns early. Fix: the deck holds the precharge and write driver of all 16
columns on their bitline wire. The clock-to-word-line stage then read 1.950 ns against the macro's
1.975 ns.

The flow of the BIST
--------------------

The first runs of the stock flow left four met3 spacing violations that ten router iterations did
not clear, because a power stripe's via stack sat at the core edge beside the pins with
utilisation-based sizing. Fix: a fixed 81 by 82 um core with 13.6 um from each stripe to the edge.
The Q compare then missed setup by 0.23 ns at the slow Liberty corner, because synthesis maps at
the typical corner, where OR3, OR4, O41A and A2111O look cheap, and at 1.4 V and -40 C their stacks
take 2 to 4 ns. Fix: those cells are kept out of synthesis. The flow also buffered the ports with
a delay cell that cost up to 1.7 ns on the host inputs, so the port buffers are named as buf_2.

Lumped SAE load with m= ignored
-------------------------------

A first cheaper SAE load for the sense deck was one ``sense_amp`` instance with ``m=15``. SAE then
fired 86 ps early at ss_cold, and a three-instance test showed that ngspice had dropped the
multiplier: ``m=3`` gave exactly the delay of one amplifier. Fix: the load is a 72 fF capacitor,
the charge that 15 idle amplifiers draw from SAE up to half swing (``doc/sense_notes.rst``).

Model run point off its own droop
---------------------------------

The first parameter files took the run's VWL from the last point of the transient, after the
reads had pulled it down, while the droop at each code came from an operating point. At 1.4 V and
code 10 the model then gave 0.856 ns from word line to SAE where its run had 0.884 ns. Fix: the
stages deck takes VWL from an operating point at each supply, the same way as the droop, and the
model scales the droop with the supply between the two runs.

Runs killed for memory
----------------------

A macro run of ngspice holds 2.5 to 3 GB (2.9 GB for the model bench's macro read, measured with
``/usr/bin/time -v``; the cause was not traced). With the model bench's two decks, the
characterisation runs and two one-off pattern runs side by side, the kernel killed both pattern
runs for memory. Fix: the model bench runs its block
deck and its macro read one after the other, so a CI worker holds one macro run at a time.

BIST compare too early for the access limit
-------------------------------------------

The collar compared Q at the falling edge half a period after the macro took the read, and the
flow passed only because its constraints took the measured 3.84 ns as the macro's access time.
Timing the routed collar of commit 2729c85 again with the access time at the specification's
8 ns left -2.508 ns of setup at the slow Liberty corner, so a macro within its limit could have
been misread. Fix: the falling edge after a read copies it into check registers, and Q is compared
at the next rising edge, a full period after the read was taken. The constraints take the 8 ns
limit. ``python3 flow/run.py`` with ``SIGNOFF_DIR=build/work/logic/flow``, run on the files of
commit c4a6fad before the commit, gave slack_slow_ns = 0.881 and slack_fast_ns = 0.198 with no route violations,
and 8.514 ns of setup slack on Q at the slow corner.

Reset test blind to a missing reset
-----------------------------------

With the reset of ``running`` removed, the collar wrote the macro after reset without a start,
and both logic benches still passed. The reset test looked only for unknown outputs over three
falling edges after release, and Icarus takes the unknown ``running`` down the branch that drives
CEN to a known 0. Fix: the reset test holds start low for 24 cycles after release and counts every
sample with CEN low and every change of done or fail as a failure. ``python3 bench/logic.py`` on a
copy of the files of commit c4a6fad with ``tests/faults/bist_running_reset_missing.patch``
applied gave failures = 49 and unknown_outputs = 3, and ``tests/test_logic_bench.py`` makes the
same check. The resets of ``element``, ``count``, ``second`` and ``start_q`` cannot be seen at the
pins, because a start loads the first three and ``start_q`` takes start's low level at the first
falling edge after release.

Array bench read one value with RBL held
----------------------------------------

The array's own bench read only a 0 from the far cell of column 15, with RBL and the other
bitlines held at VDD through 1 kOhm. In the extracted array BLB15 carries 5% more junction area
and 12% more junction perimeter than BL15, and BL15 alone couples to RBL (0.24 fF), so the read of
a 1, where BLB15 must fall while RBL falls beside BL15, was never simulated. Fix: the deck reads
both values in two runs, DWL rises with word line 15 so that the replica cells discharge RBL from
VDD, every bitline floats from its precharge level, and column 14 holds the opposite of the far
cell, so BLB14 (0.31 fF to BLB15) falls in the read of a 0. The row takes the smaller
differential. ``signoff sim signoff/sram_array.toml array_read --corner ss_cold``, run on the
files of commit 9d48ed9 before the commit, gave 583.95 mV for the 0 and 554.56 mV for the 1. A one-off ngspice
run of the old deck on the same extracted netlist and corner gave 603.0 mV.

Model fast because the cells lacked their drawn junctions
---------------------------------------------------------

The model was 3.6 to 7.2% fast at every corner, and its stages deck gave 0.888 ns from word line 15
to SAE at ss_cold where the macro took 0.97 to 1.00 ns. The schematic cells carried 0.1856 um2 on
each bitline-side drain, while the extraction of the drawn array gives 0.3936 um2 (half of a
contact island shared with the mirrored neighbour), so RBL and the bitlines of every block deck had
less than half of their junction. The macro decks did not see it, since they hold the extracted
array. Fix: ``sram_cell`` and ``sram_replica_cell`` take the junction areas and perimeters of an
interior cell of the extraction on all six devices, and LVS of the array still matches. The
stages deck then gave 0.922 ns at ss_cold against 0.965 ns on the macro, the model came within 2.7
to 6.5%, and the sense margin fell by about 105 mV at both sense corners, still far above its
limit (``doc/model_notes.rst``, ``doc/sense_notes.rst``).

Model answered outside its runs
-------------------------------

The model read and wrote at any supply from 1.3 to 1.95 V, and the datasheet's access curve went
down to 1.3 V, although the stages were simulated only at the corner's supply and at the other end
of the range (1.4 and 1.95 V, or 1.8 and 1.4 V at tt). Below 1.4 V the curve was an extrapolation
through the knee voltages. Fix: the parameter file carries the two supplies of its runs, the model
gives X outside them, and ``make model-sweep`` covers only that span. The curve is labelled as the
model's, and the access limit is drawn at its own point (ss, 1.4 V, -20 C).

Sense bench dominated CI
------------------------

With 15 full amplifiers as the SAE load and eight bisection steps, a sense run took about 2 min
under CI's load, so the two sense rows cost 197 of the 331 CPU-min in the CI run of 2a1ce7c, which
took 43 min 24 s on 8 cores. Fix: one 72 fF capacitor stands for the other 15 amplifiers, the
offset is bisected in six steps, and each offset transient ends 0.4 ns after SAE
(``doc/sense_notes.rst``), so a run takes about 20 s. The pattern deck also takes steps of up to 1
ns between edges, which moved its Q edges by 10 ps at most at tt and by -12 to +105 ps at ss_cold
against 0.2 ns steps (one-off pairs of runs from the same run folders, 32 edges each), far inside
the 16 ns before its sample points. The clean-clone CI of d38230a then took 24 min 37 s, and
``make typical`` 10 min 8 s on an idle machine.

Sense output latch slow with 0.2 um PMOS
----------------------------------------

The sense amplifier's output latch and Q buffer stay on VDD in sleep, so their PMOS were first made
0.2 um long, 1.8 times wider. SAE to Q for a read of 0 at ss_cold then rose from 0.895 to 1.144
ns (model bench, stages deck), 0.06 ns under the stage row's 1.2 ns. An off PMOS of 0.2 um carries
0.57 times the current of one of 0.15 um at ss and -20 C, and the wider devices doubled the load on
``qn``, which rises through a stack of two. Fix: 0.18 um at 1.5 times the width, which carries
0.68 times the current and leaks 1.4 nA a micron at ff_hot. The stage came to 1.037 ns
(``signoff sim signoff/sram16x16.toml model --corner ss_cold`` on the working tree).

Input pins fed the gated supply
-------------------------------

The first ``sleep_function`` run at tt left VDDP at 0.78 V after 160 ns of sleep, although the
discharge device pulls it to VSS. CEN and WEN sat at VDD and went straight to the input latches'
pass gates. The pass PMOS conducted with its gate at the empty supply, and its drain junction on the
pin conducted into an n-well on VDDP, so the pins drove VDDP against the discharge NMOS, a current
that the supply meter of the bench did not see. Fix: every input pin goes through a buffer in
``control``, so it meets only gates, and the sleep bench meters every input pin's source with VDD.
VDDP then sat at 0.05 mV at the end of sleep, and the pins draw under 1 pA.

Floating mirror node in sleep
-----------------------------

``wl_droop`` alone in sleep at ff_hot, from an operating point, drew 0.67 uA. With the sinks off
the mirror node floated to 1.26 V, which turned on the eight pass devices (76 nA each) and the
mirror diode, all into VWL held at VSS. Fix: two 0.42/0.3 um PMOS hold the mirror node and the
followers' gate at VDD in sleep. The stage then drew 0.1 nA.

A write in sleep reached the cells at ss_cold
---------------------------------------------

``sleep_function`` at ss_cold read 72 of 80 bits, and a word line rose to 1.30 V in sleep. The
write attempted 5 ns after SLEEP rose went through. VDDP empties over some 100 ns, so ``control``
still ran, and SLP, which the clamps wait for, rose 9.3 ns after SLEEP, since it was made from the
header's gate driver, slowed by 60 um2 of header gate. Fix: SLP stops the control's inner clock
while it is high, and it is made from a light copy of the SLEEP buffer, so it rises within about 1
ns. The run then read 80 of 80 bits at ss_cold and tt, with every word line under 8 uV in sleep.

Sleep current never settled within 1%
-------------------------------------

With windows 400 to 800 ns after SLEEP rose, the whole macro's sleep current still fell by 15% from
one window to the next at ff_hot and by 48% at tt. Floating nodes such as the sense amplifiers'
tails charge through subthreshold devices, so their current falls as one over time and never meets
a 1% test. Fix: the sleep windows run from 1 to 3 us after SLEEP rose, and the figure is taken when
the late window lies below the early one, which bounds the settled current from above. At ff_hot
the two windows then agreed within 0.7%.

Bias start-up longer than 64 reads
----------------------------------

With the first cut of the droop stage's sleep switches, ``wake_vwl`` first ran 64 reads from the
first permitted edge. At ss_cold the bias-ready flag
came 1.52 us after SLEEP fell, after the last read, so the reads never saw the bypass let go, when
VWL settles onto the droop stage's loop. Fix: 120 reads over 2.4 us, and the row takes the lowest
VWL over all of them. The lowest point then came after the release, 20.6 mV above VDD less the
code-11 droop at ss_cold and 28.6 mV at fs_cold.

Write-margin sweeps stalled with the droop stage's sleep switches
-----------------------------------------------------------------

The clean-clone CI run of 07047a2 voided 7 of the 500 ``write_margin`` runs and 4 of the 200
``write_margin_dip`` runs: the cell's start state was wrong at the first point of a sweep. In each
such run Newton failed at every one of the 283 sweep points, each point restarted from dynamic gmin
stepping, and the cell came out on either side, so even runs whose first point was right held
curves that flipped back and forth. The stall came with the droop stage's sleep switches and
bias-ready logic: the stage as it stood before them stalled in none of 200 runs at sf_hot and tt.
Nodesets on the stage's logic nodes, stack orders that keep every series node at VDD, leaving out
the clamps of the bias node, VWL and the mirror node, a gmin of 1e-11 or 1e-10 S, more iterations
(``itl2=500``), KLU and a retry of each sweep at a larger gmin each moved which mismatch draws
stalled, but no set of 700 runs came out clean. Leaving out single devices made a given draw
converge and moved the stall to other draws, so no one device was found to cause it. For one
commit (9e3d4b0) the stage went back to its netlist from before the sleep mode and stayed biased in
sleep.

Cause: one of those draws, run alone with signoff's start-up file, took 101 Newton iterations at
each sweep point, over the default itl1 of 100 (it is itl1, not itl2, that bounds these points in
the ngspice here), against 17 with the stage as it was before. The stage alone took 87. With
itl1 at 500 and nodesets on the stage's sleep logic, another draw still failed at every point,
and at 5000 iterations too, while the stage alone converged there in 22 iterations and the cell
with its driver on a fixed VWL in 9: the two blocks converged apart and not together. A copy of
VWL between them, with the stage still powered, still voided 4 of 500 ``write_margin`` runs and
6 of the ``write_margin_dip`` runs at tt and ss_cold.

Fix: the write sweeps solve the cell and its driver alone. Each deck copies VWL from the stage's
operating point (in ``write_margin_dip``, at its held level) into a source that feeds the driver,
then cuts the stage's supply, so its nodes sit at VSS; a word line draws no DC current, so the
copy is exact. ``itl1 = 500`` leaves room for the operating points with the stage powered. All 500 runs of each deck at the five corners and both temperatures
(``signoff sim``, 50 samples) then came out with the right start state, and the stage's sleep
switches are back.

The QB side of ``write_margin_dip`` ran with VWL at rest
--------------------------------------------------------

The deck set its holding current with ``alter`` and then, for the QB side, loaded the circuit again
with ``reset``, which drops what ``alter`` set. So the QB side ran with no holding current, VWL at
its resting level, and only the Q side measured the write with VWL held low. Found while tracing
the stall above. Fix: after ``reset`` the deck sets the copy of VWL again, at its held level, so
both sides run with VWL held at its lowest level.

Droop stage rang back after a load let go, and the macro's droop bench hid it
-----------------------------------------------------------------------------

The first run of ``droop_step`` on the drawn stage counted two sign changes at ss_cold against
the limit of one: after a 10 uA load let go, VWL overshot by 15.5 mV and then fell 3.0 mV under
its level some 230 ns later. The schematic stage did the same. The macro's ``droop`` bench counted
one, because it took the settled level from its last sample, 400 ns after the release, while VWL
was still moving. VWL followed ``ref``, and ``ref`` and the replica's gate moved with it: the
followers' gate capacitance couples each step of VWL onto the replica's gate, a node that only
one unit's current holds, which then recovered over about a microsecond at ss and -20 C. Fewer pass units
(six), a wider mirror diode (2.0 and 1.5 um) and a second pull-down unit each left two sign
changes at ss_cold. Fix: a 0.5 pF PMOS capacitor (8/8 um) from the replica's gate to VDD, so the
kick on it is much smaller, and the ``droop`` bench takes the settled level from the operating
point. On the schematic the overshoot fell to 3.1 mV and the count to one at ss_cold and none at
tt and ff_hot.

Drawn followers sat in another model bin
----------------------------------------

The first extraction of the drawn stage drooped 27 to 31 mV more than the schematic at every
corner (131 against 104 mV at ss_cold). The two followers of 26/0.5 um were drawn as 2.0 um
fingers, and the kit's models are binned by finger width: a single 26 um device and thirteen
fingers of 2.0 um are different devices to them. The schematic of 26 um had hidden an offset of
VWL some 25 mV below ``ref``. Fix: each follower is seven fingers of 2.0/0.5 um in the netlist as
in the layout (``m=7``), at the replica diode's finger width and near its current density. VWL
then sits within 2 mV of ``ref``, and the droop at code 10 is 106 mV at ss_cold.

Drawn offset of the first sense-amplifier layout
------------------------------------------------

The first extracted amplifier had 3.5 mV of offset at zero mismatch and a 50-sample mean of 4.65
mV, against the 5 mV limit of its mean row. The cross-coupling links were not alike: the s arm ran
0.42 um over the tail, the sb arm under the PMOS supply diffusion and near the n-well edge, and
the two gate lines had different outlines. Fix: the n-well edge moved above both links, the tail
and supply li end short of the links, each link runs 0.8 um from its row of devices (0.5 um left
1.31 mV), both gate lines have the same outline and the reset route mirrors the set route. The
drawn offset is then 0.81 mV at ss_cold and 0.69 mV at fs_cold (a one-off run of the offset deck
with ten halvings and no mismatch).

Write-driver bench wrote half the ones with the word line early
----------------------------------------------------------------

In the first ``write_driver`` deck word line 15 rose 0.8 ns before WREN. The cells read onto the
floating bitlines in that time and ran the lines they pull low to VSS before the driver switched
on, and 8 of the 16 writes of a 1 ended with q stuck near 0.27 V while ``fall_ns`` still read
0.46 ns. Only the deck's check of every cell's end state caught it. In the macro WLEN and WREN
leave the control's gates together, so the deck now raises the word line 0.06 ns ahead of WREN as
the macro does, and all 32 cells are written. The lead at which a write starts to fail was not
searched for.

Rules met while drawing the periphery
-------------------------------------

Magic's full rules want 0.235 um from a poly contact to P diffusion where the kit's KLayout deck
asks 0.19 um, tap contacts need their 0.12 um enclosure along the tap, and the implants of
neighbouring islands must not leave gaps under 0.38 um. Each block's script follows these, and
the sense amplifier's row heights come from the first one.

SAE to Q slowed by the drawn amplifier's wiring
-----------------------------------------------

With the first drawn sense amplifier in every macro deck, ``stage_sae_q`` read 1.251 ns at
ss_cold against its limit of 1.2 ns (1.002 ns on the schematic). Dropping the extracted wiring
capacitors net by net in a copy of the stage deck traced it to the set and reset gates and the
output latch: their minimum series PMOS drove 1.2 to 1.7 fF of wire each on set, reset, qi and
qn, which the schematic did not have. The Q buffer drawn as fingers added about 0.04 ns. Fix: the
set and reset gates' series PMOS are 1.68/0.15 um and the output latch's 2.52/0.18 um, twice as
wide. The row then read 1.065 ns at ss_cold (``signoff sim`` of the model bench on the redrawn
amplifier), and the offset rows and the planted layout fault were unchanged.

A short sleep woke with the bias-ready flag still up
----------------------------------------------------

With the drawn blocks in the macro, ``sleep_function`` read 72 of 80 bits at ss_cold: the write
at the first permitted edge after wake did not reach the cells. VWL sat at 0.31 V at that edge.
The sleep in the deck lasts 160 ns, and in that time the one bias unit that pulls the ready flag
up had charged the flag's drawn node only to 0.73 V, half the supply. So at wake the flag still
read as ready, the bypass stayed off, and VWL, held at VSS in sleep, climbed through the loop for
45 ns after SLP fell. On the schematic the node was light enough to reset in time. Fix: a
0.42/0.3 um PMOS, gated by the inverted SLP, clears the flag within a few nanoseconds of sleep, so
every wake-up starts with the bypass on.

sleep_current metered the droop stage by device name
----------------------------------------------------

The deck summed the drain currents of the droop stage's PMOS on VDD to print the stage's share of
the standby current. In the extracted stage the devices are renumbered, so every run of the deck
stopped on an unknown vector. Fix: the deck meters the whole macro only, and the stage's own
standby current is the droop bench's ``supply_ua`` at each corner.

Two droop-stage faults no longer caught once the stage was drawn
----------------------------------------------------------------

In the CI run of 49f3d66, ``vwl_decoupling_to_vss`` left ``sag_headroom`` met and
``bypass_on_in_sleep`` left ``sleep_current`` met. Both patches edited only
``netlist/wl_droop.spice``, and every macro deck simulates the stage's extraction, so the slips
never reached a bench (review P3). Fix: each patch also edits ``layout/wl_droop.py`` and the fault
redraws and extracts the stage (``build = "make extract"``). In the drawn decoupling fault a met1
riser from the n rail and a via put the capacitors' gate bus on VSS, and no via joins it to the p
rail; in the bypass fault the sleep input of the bypass NOR drops to the n rail between its source
and drain columns. Each patched layout passes DRC and matches its patched schematic, and fails LVS
against the clean schematic (``signoff run signoff/wl_droop.toml --only drc,lvs`` on patched
copies). With ``signoff sim`` on patched copies, ``sag_headroom`` read -165.85 mV at sf_hot and
-20 C, and ``sleep_current`` 251.15 uA at ff_hot, both against the extracted stage.

The bypass fault also showed a fault in the sleep deck: at tt and fs_cold it printed no sleep
figure, because a sleep current that is flat to 0.0001% but rises by a few pA failed the test that
the late window lies below the early one. A current flat within 1%, as standby's must be, now
counts as settled too. All five corners then gave a figure with the fault planted.

Mismatch runs spent their time building transistor models
---------------------------------------------------------

A read_snm run took 3.9 s, of which the two sweeps took 0.3 s. With signoff's simulator setup,
ngspice builds a model for each transistor instance of a mismatch run, and the droop stage's 121
extracted fingers cost 3.4 s of the run; without the stage the same run took 0.4 s. The read_snm,
write_margin, write_margin_dip and sense rows make about 1,800 such runs. Fix: the macro's decks
simulate Magic's extraction of the stage with its parallel fingers merged
(``layout/merge_parallel.py``): 46 devices with m = mult = N, every wiring capacitor and junction
kept, set as the stage's ``extracted`` netlist, which signoff matches against the schematic.
The kit scales each instance's threshold draw by 1/sqrt(l*w*mult), so a merged device varies as
the mean of its fingers. A run then took 1.45 s. Checked with one-off ngspice runs of the read_snm
deck at tt, 1.4 V and -20 C: with mismatch off, VWL was 1294.5 mV on both netlists; over 50
seeds the droop from VDD averaged 105.3 mV with sigma 5.48 mV on the fingers and 105.6 mV with
sigma 6.49 mV merged. The draws differ, and the difference in sigma is within what 50 draws give.
The stage's own configuration still simulates Magic's netlist as written.

The measurement scripts that follow each mismatch run imported numpy, which started a BLAS thread
a core: 0.8 CPU-s a run, against 0.16 CPU-s with one thread. The Makefile now sets one thread.

Slow steps in the sleep and dip decks
-------------------------------------

``sleep_current`` took about 5 min a run at ff_hot and tt with steps of at most 2 ns over its 3.6
us, in which nothing switches after the sleep edge. With 10 ns steps the pair took 358 CPU-s
against 668; the sleep figure moved from 0.16561 to 0.16562 uA at ff_hot and from 4.89 to 4.72 nA
at tt, and the standby figures not at all (one-off ``signoff sim`` pairs from the same tree).

``write_margin_dip`` found the hold current that keeps VWL at its lowest level by a 200-point DC
sweep of a sink on VWL with the stage solved at each point, and at one draw of four every point
fell back on gmin stepping (18 s for the run). Only the level was used: it was copied into the
source that feeds the word-line driver. The deck now copies the lowest level itself. The word line
then read within 0.03 mV of the sweep's (four runs at ss_cold), and four runs took 12.5 CPU-s
against 37.8.

A write-margin draw started between the cell's states
-----------------------------------------------------

In the CI run of 4ae007b, one ``write_margin`` run of 500 (sf_hot, -20 C, sample 47) gave no
figure: its Q-side sweep started with 0.272 V between the cell's nodes. After the stage's supply
was cut for the sweeps, its nodes were held by leakage alone, the operating point and every point
of the sweep fell back on gmin stepping, and the cell settled near its saddle point. The merged
stage had moved every later draw, so this draw was new. Fix: the two write-margin decks put the
stage to sleep instead (SLP high, supply on), where its clamps drive every node of it; VWL is
still copied before, so the cell sees the same word line. Checked with ``signoff sim`` of both
benches at every corner and temperature with 50 samples: all 500 and 200 runs gave a figure and
passed the start-state check, and the failing draw read 515.6 mV.

The sleep fault reran the whole macro at five corners
-----------------------------------------------------

With ``bypass_on_in_sleep`` aimed at the macro's ``sleep_current`` row, the faults check reran that
row at its five corners, two runs at a time after every other check, and took 11 of the 45 minutes
of the CI run of 4ae007b. Fix: the droop stage's own configuration has a row on the extracted stage
alone with SLP high (``stage_sleep_current``, at most 100 nA, a thirtieth of the macro's 3 uA
sleep limit), one operating point a corner, and the fault moved there. The clean stage drew 0.50
nA at ff_hot and the patched one 249 uA (``signoff sim`` on a clean tree and on a patched copy),
and ``signoff run signoff/wl_droop.toml`` took 13 s with the fault. The macro's
``sleep_current`` row is unchanged. The CI run of 9cc5d07 then took 34 min 11 s and 246 CPU-min,
against 45 min 10 s and 285 CPU-min for 4ae007b, still over the 30 min and 200 CPU-min of
``ci_time`` in ``signoff/pending``. Summed over their runs in that CI, the pattern took 59 min,
read_snm 57 min (1000 runs of about 3.4 s under the load of eight runs at a time) and the model
bench 31 min.

Seven macro runs at once in CI
------------------------------

In the CI runs up to 9cc5d07, signoff ran the macro's configuration on all eight cores, and up to
seven macro simulations of about 2.4 GB each ran at once (five pattern runs, the power run and a
model reference, seen with ``ps`` during the run of 4ae007b), above the six that the machine's 23
GB allow. Fix: ``make test`` gives the macro's configuration at most six workers (``MACRO_JOBS``,
fewer where there are fewer cores). The first try ran it with one: GNU ``nproc`` honours
``OMP_NUM_THREADS``, which the Makefile sets to 1 for the measurement scripts, so it counted one
core, and the run was stopped after 11 minutes. The core count is now taken with that variable
unset. The CI run of f21f6a6 then held at most six macro runs and 14.7 GB at once (sampled every 5
s), gave the same figures in every row as 9cc5d07, and took 45 min 52 s and 260 CPU-min against
34 min 11 s and 246 CPU-min.

Every dummy cell drew a read current
------------------------------------

The ``power`` bench alternated writes and reads and gave 175.78 uW at tt against the 200 uW of
``active_power`` (CI run of f21f6a6). With reads alone, words 15 and 14 in turn so that every Q
flips, the same macro drew 240.15 uW (``signoff sim`` of ``power`` at tt on the array of e9a4fe7
with the deck of 3b52e32). Each of the 16 dummy cells had both bitline contacts on VDD, so while
DWL was high every one of them conducted a full read current from VDD through its access device
and the driver of its low node. The power estimate had taken a write as the costliest access and had
no term for the dummy row, and half of the bench's accesses were writes.

Fix: the dummy cells are drawn without bitline contacts, in ``layout/sram_array.py`` and
``netlist/sram_array.spice`` alike, so each access device's outer diffusion is an island of its own.
DWL keeps a data row's gates and wire, and no dummy cell has a path from VDD. The ``power`` bench
now takes ``active_power`` over reads alone, prints the alternating mix as ``mixed_uw`` and counts
its read bits in the ``power_reads`` row. On the same deck the reads alone draw 152.24 uW and the
mix 129.10 uW (``signoff sim`` of ``power`` at tt on b120a77, and the CI run of c5dfd9f). DWL's
wiring fell from 27.93 to 27.78 fF, a 1.58 V step on DWL drew 79.2 fC against 78.6 fC before (a
one-off copy of the array bench's tt run folder), and the access at ss_cold moved from 4.433 ns
(CI run of f21f6a6) to 4.434 ns (CI run of c5dfd9f).
