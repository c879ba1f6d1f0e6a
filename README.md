# sram16x16 line buffer

`sram16x16` is a synchronous single-port SRAM of 16 words by 16 bits on SKY130, built from the
kit's `nfet_01v8` and `pfet_01v8` devices only. It holds pixel-row statistics in the readout of an
image sensor whose digital supply sags, so it reads and writes from 1.95 V down to 1.4 V. The
cell is a plain 6T cell under logic rules. Its read stability at low supply comes from word-line
underdrive: every word-line driver takes its high level from a rail VWL that a droop stage holds
below VDD, by an amount set by two static trim pins. The sense amplifiers are fired by a replica
column on the far end of a dummy word line, so the sense timing follows both the assist and the
word-line delay. A SLEEP pin keeps the words and Q while the periphery's supply is cut.

```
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
           +-----------+      |                                |                         |
                              +--> sense_amp x 16 <------------| BL, BLB 0..15           |
                                        |                      +-------------------------+
                                     Q0..15
```

## Drawn array

The bit-cell array is drawn by `layout/sram_array.py` with KLayout's Python module and is built
into `build/layout/sram_array.gds` by `make layout`, so no GDS is committed. The cell is 5.80 um
along the word line by 1.38 um along the bitline, with each half a half-turn of the other.
Neighbouring cells are mirrored, so inside the array two cells share each bitline, supply and
word-line contact. The rows beside a tap row or at the array's edge have their own contacts on
that side, and the replica column, set apart from column 15, has word-line contacts of its own.
Bitlines and VDD run down each column on metal 1, and each word line runs on metal 2 with a poly
contact in every cell, so the array is extracted with capacitance only. From the bottom the array
holds the dummy row, a tap row, rows 0 to 7, a tap row and rows 8 to 15. The dummy row's cells
have no bitline contacts, so DWL carries a data row's gates and wire while no dummy cell draws a
read current. The replica column
stands beyond column 15, and DWL rises beside it to replica rows 0 and 1. The array is 101.4 by
26.4 um (2672 um2) and passes DRC in KLayout's deck and in Magic's full rules, and LVS, in
`signoff/sram_array.toml`.

![The drawn array](doc/sram_array.png)

| Net | Wiring capacitance |
|---|---|
| WL15 | 24.0 fF (48.7 fF with its 32 access gates, from a 1.58 V step at tt, `doc/sense_notes.rst`) |
| DWL | 27.8 fF (50.1 fF with its gates) |
| BL15, BLB15 | 4.8 fF, 4.9 fF |
| RBL | 4.8 fF |

The macro configuration simulates the extracted array wherever a deck holds it. The two cells stay
schematic there, because LVS takes the array's subcircuits from them and the sense deck alters
its cells by device name. The sense deck takes its wire loads from the figures above.

## Drawn periphery

The column strip and the droop stage are drawn too, each block by its own script under `layout/`
(`precharge.py`, `write_driver.py`, `sense_amp.py`, `wl_droop.py`), built by `make layout` like the
array. The three cells of the strip are 5.80 um wide, the column pitch, and stack above the
array's top edge, where the bitlines leave it on metal 1: the precharge first, then the write
driver, then the sense amplifier. Each abuts its own mirror image, as the array's columns do. In
the sense amplifier the NMOS and PMOS pairs are mirrored about the column's centre line, with dummy
poly at the ends of each row of devices and SAE on the axis, and the nets that the decks set or
probe (`s`, `sb`, `qi`, `qn`) are labelled. The droop stage keeps its ratioed units in
interleaved rows with dummies at the ends, the followers as 2.0 um fingers around the replica
diode, and the decoupling capacitor in its own n-well on VWL.

| Block | Size | Wiring capacitance of its main nets |
|---|---|---|
| `precharge` | 5.80 x 3.50 um (20.3 um2) | BL 0.75 fF, BLB 0.75 fF, PCHB 2.12 fF |
| `write_driver` | 5.80 x 6.12 um (35.5 um2) | BL 0.97 fF, BLB 1.04 fF, WREN 1.93 fF, D 1.07 fF |
| `sense_amp` | 5.80 x 16.25 um (94.3 um2) | s 2.69 fF, sb 2.70 fF (0.56 fF between them), SAE 3.09 fF, qn 1.80 fF, Q 0.91 fF |
| `wl_droop` | 167.9 x 22.22 um (3731 um2) | VWL 300.9 fF, bias 28.4 fF, replica gate 25.9 fF |

The capacitances sum each net's wiring capacitors in signoff's extraction of the block, in the CI run of 49f3d66.

Each block has a configuration of its own in `signoff/` (kind analog, tt, ss_cold and ff_hot, and
fs_cold for the sense amplifier), with DRC in KLayout's deck and Magic's full rules, LVS, and its
rows on the extracted block: the sense amplifier's offset, the precharge's restore, the write
driver's fall, and the droop stage's ring count after a load step and its supply current in
sleep. The macro configuration simulates all four extracted, with the array, wherever a deck holds
them. The droop stage enters the macro's decks as Magic's extraction with its parallel fingers
merged into multiplied devices (`make extract`, `layout/merge_parallel.py`), with every wiring
capacitor kept, which signoff matches against the schematic: each mismatch run builds a model for
every transistor instance, and the 121 fingers took most of the time of a margin run
(`doc/design_notes.rst`). The stage's own configuration simulates Magic's netlist as it is.
One-off DRC runs of scratch assemblies found no error in either deck: the array with sixteen
columns of precharge and write driver, and three mirrored sense amplifiers. The write driver under the sense amplifier is
not checked yet, D has no track through the sense amplifier yet, and the assembled macro is not
drawn (`signoff/pending`).

![Two columns of the strip on the array's top rows](doc/column_strip.png)

![The droop stage](doc/wl_droop.png)

## Model, logic and flow

`model/sram16x16.sv` is a real-number SystemVerilog model of the macro with its pins and the
supply as a `real`. Its access time is the sum of three stages (clock to the far word line, word
line to SAE, SAE to Q), each scaling with the supply through a knee voltage, and its parameters
come from block runs of the read path at each corner (`doc/model_notes.rst`). The `model` bench
runs those blocks and the macro's own read at every corner in CI, compares the two access times,
and prints the three stages on the blocks and on the macro. The model holds between the two
supplies of its block runs and gives X outside them.

`rtl/sram16x16_bist.sv` is a synthesisable BIST collar that runs March C- and the checkerboard
pair over the 16 words through the macro's pins, from registers on the falling edge of CLK, and
reports `done`, `fail` and the first failing address. It compares Q at the rising edge a full
cycle after the read, so it works with any access time up to the specification's 8 ns. The
`logic` bench runs it in Icarus around the model: a clean run and 32 runs with a stuck cell at
word i, bit i (stuck at 0) and at word i, bit 15 - i (stuck at 1), each of which must report its
own address. Its reset test holds start low for 24 cycles after reset and counts unknown outputs,
accesses and changes of `done` or `fail`. `flow/run.py` takes the collar through the stock
OpenROAD flow on sky130hd with the slow (ss, 1.4 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty, a
5% derate, and a setup bound of 1.0 ns, the macro's hold and its 8 ns access time as its I/O
constraints (`flow/constraint.sdc`). Setup is not characterised on the current macro.

## Sleep mode

With SLEEP high the control, the decoder's predecoders, the write drivers and the replica timing
lose their supply VDDP behind a 200/0.3 um header in `netlist/power_gate.spice`, and VDDP is pulled
to VSS. The array, the precharge, the sense amplifiers with their Q latches, the row gates and
drivers and the droop stage stay on VDD, with long PMOS where they are off in sleep. PCHB, WREN,
SAE and the predecoded lines are clamped low, the droop stage's bias is off and VWL is held at VSS,
and SLP stops the control's clock. After SLEEP falls, and at power-up, the droop stage holds VWL
at VDD through its bypass until a bias-ready detector trips, and the first access is permitted
45 ns (tWAKE) after the fall. `doc/sleep_notes.rst` has the wake-up sequence and the leakage tally.

The datasheet is `doc/datasheet.rst`.

## Results

`spec/table.md` of the six configurations from the CI run on a clean clone of commit c5dfd9f,
2026-12-27: `.ci/run` with an empty HOME and a copy of `../shared` beside the clone, 8 cores,
44 min 39 s of wall time and 250 CPU-min, with the macro's configuration on six workers and one other
simulation (a model bench at one corner) running beside it for about five minutes. Both are over
budget (30 minutes, 200 CPU-min) and stand in `signoff/pending` as `ci_time`. The run ended SIGNOFF
PASS for all six: `sram16x16` (every row met, its three planted faults caught), `sram_array` (with
its layout fault caught), `precharge`, `write_driver`, `sense_amp` (with its layout fault caught)
and `wl_droop` (with the bypass fault caught). The README's other figures name their own runs.

The rows of the macro come from transistors, except the model's and the logic's. In the Array
column, "extracted" marks rows whose benches hold the array as extracted from its layout (wiring
capacitance, no resistance), and "not in the bench" marks rows whose benches hold no array (their
cells carry the drawn cell's junctions). In every bench the drawn precharge, write driver, sense
amplifier and droop stage are extracted too, and the row decoder, replica timing, control and
`power_gate` are schematics. The model row compares the model with a macro read on the extracted
blocks. The stage rows judge the model's stages, whose parameters come from the same blocks. The
logic rows run the BIST collar around the model in Icarus, and the flow rows judge the routed
collar, which holds no macro. signoff's Status column says "on the schematic" wherever any block of
a bench is schematic. Rows with "3sigma of 50 samples" are mean minus 3 sigma over signoff's
fixed-seed mismatch samples, and "temp=" gives the temperature where a row runs its corners at both
ends of the range. The active power row is taken over reads alone, words 15 and 14 in turn with
every Q flipping, and the row after the flow's counts the bits that the power bench read back. The
two sense rows are `sense_ss_cold` and `sense_fs_cold`, and the four rows before the array's own
are the sleep mode's. The rows after the array's are the drawn blocks' own, each on its block
alone: the precharge's two, the sense amplifier's four, the droop stage's and the write driver's.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Array |
|---|---|---|---|---|---|---|---|---|
| Read SNM at 1.4 V, word line at its underdrive level, mean minus 3 sigma, worst corner | at least 70 | 245.86 | mV | sf_hot temp=-20 vdd=1.4, 3sigma of 50 samples | 245.86 | 417.17 | met on the schematic | not in the bench |
| Write margin (bitline level at which the cell flips) at 1.4 V, mean minus 3 sigma, worst corner | at least 100 | 209.01 | mV | fs_cold temp=85 vdd=1.4, 3sigma of 50 samples | 209.01 | 602.59 | met on the schematic | not in the bench |
| Read SNM at 1.3 V, mean minus 3 sigma, worst corner | at least 40 | 213.97 | mV | sf_hot temp=-20 vdd=1.3, 3sigma of 50 samples | 213.97 | 389.31 | met on the schematic (stretch) | not in the bench |
| Checkerboard and inverse over all 16 words, bits read back correctly, typical corner | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic | extracted |
| Checkerboard and inverse over all 16 words, bits read back correctly, every corner | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic | extracted |
| Critical row and column, extracted, write and read both data values (16 bits x 2) | at least 32 | 32 | bits | tt | 32 | 32 | met on the schematic | extracted |
| Clock edge to latched data at 1.4 V, slow, -20 C, extracted array | at most 8 | 4.434 | ns | ss_cold | 4.434 | 4.434 | met on the schematic | extracted |
| Array standby current at 1.95 V, fast, 85 C, word lines low | at most 8 | 0.030173 | uA | ff_hot | 0.030173 | 0.030173 | met on the schematic | extracted |
| Active power of all blocks with the droop stage, 1.8 V, typical, 25 C, one access per 50 ns | at most 200 | 152.24 | uW | tt, reads alone (129.10 with writes and reads in turn) | 152.24 | 152.24 | met on the schematic | extracted |
| Real-number model against transistors, access time error | at most 15 | 8.359 | % | tt | 5.115 | 8.359 | met on the schematic | extracted in the reference |
| Self-checking bench of the logic around the macro model, failed checks | at most 0 | 0 | count | tt | 0 | 0 | met | model |
| Logic outputs unknown after reset, in Icarus | at most 0 | 0 | count | tt | 0 | 0 | met | no macro |
| Worst setup or hold slack of the routed logic at the slow Liberty corner, 5% derate | at least 0 | 0.867 | ns | tt | 0.867 | 0.867 | met | no macro |
| Worst setup or hold slack of the routed logic at the fast Liberty corner, 5% derate | at least 0 | 0.195 | ns | tt | 0.195 | 0.195 | met | no macro |
| Violations left by the detailed router of the logic | at most 0 | 0 | count | tt | 0 | 0 | met | no macro |
| Bits read back correctly in the power bench, 6 reads alone and 4 between writes | at least 160 | 160 | bits | tt | 160 | 160 | met on the schematic | extracted |
| Droop at the chosen code at 85 C less its droop at -20 C, at each corner's process and supply | at least 0 | 36.241 | mV | ss_cold | 36.241 | 50.26 | met | not in the bench |
| Sign changes of VWL about its settled level after a 10 uA load step, one overshoot allowed | at most 1 | 1 | count | tt | 1 | 1 | met | not in the bench |
| Static supply current of the droop stage at the chosen code, 1.8 V, typical, 25 C | at most 20 | 14.668 | uA | tt | 14.668 | 14.668 | met | not in the bench |
| Write margin at 1.4 V with VWL held at its lowest level under back-to-back reads, mean minus 3 sigma | at least 100 | 160.95 | mV | fs_cold temp=85, 3sigma of 50 samples | 160.95 | 419.88 | met on the schematic | not in the bench |
| Lowest VDD - VWL while the host supply falls 0.4 V in 10 ns with reads running | at least 0 | 129.96 | mV | sf_hot temp=-20 | 129.96 | 166.06 | met on the schematic | not in the bench |
| Reads that fail (differential under 100 mV or a flipped cell) during the host supply sag | at most 0 | 0 | count | sf_hot temp=-20 | 0 | 0 | met on the schematic | not in the bench |
| A, D and WEN moving 0.3 ns after the falling edge of a write, bits of three words read back correctly | at least 48 | 48 | bits | tt | 48 | 48 | met on the schematic | extracted |
| Bitline differential at SAE less the amplifier offset, weakest cell, mean minus 3 sigma | at least 0 | 1119.8 | mV | ss_cold, 3sigma of 50 samples | 1119.8 | 1424.3 | met on the schematic | not in the bench |
| Bitline differential at SAE less the amplifier offset, weakest cell, mean minus 3 sigma | at least 0 | 675.26 | mV | fs_cold, 3sigma of 50 samples | 675.26 | 1165.6 | met on the schematic | not in the bench |
| Model stage: clock edge to the far end of word line 15 at half swing, 1.4 V, slow, -20 C | at most 2.3 | 2.1865 | ns | ss_cold | 2.1865 | 2.1865 | met on the schematic | not in the bench |
| Model stage: far word line to SAE at half swing, 1.4 V, slow, -20 C | at most 1 | 0.9573 | ns | ss_cold | 0.9573 | 0.9573 | met on the schematic | not in the bench |
| Model stage: SAE to Q at half swing, slower data value, 1.4 V, slow, -20 C | at most 1.2 | 1.0651 | ns | ss_cold | 1.0651 | 1.0651 | met on the schematic | not in the bench |
| Whole macro's supply current with SLEEP high and the clock stopped low, settled transient | at most 3 | 0.1652 | uA | ff_hot | 0.0026888 | 0.1652 | met on the schematic | extracted |
| Words kept through sleep, a write and a read in sleep ignored, accesses from the first permitted edge, bits correct | at least 80 | 80 | bits | tt | 80 | 80 | met on the schematic | extracted |
| Lowest VWL less VDD less the code-11 droop, back-to-back reads from the first permitted edge after SLEEP falls | at least 0 | 63.075 | mV | fs_cold | 63.075 | 112.25 | met on the schematic | not in the bench |
| Highest VDD - VWL from the end of a 1 us supply ramp until the droop stage's bias is up, SLEEP low | at most 10 | 0.091407 | mV | ss_cold | 0.05763 | 0.091407 | met on the schematic | not in the bench |
| Bitline differential of the far cell 0.3 ns after word line 15 reaches half its level | at least 60 | 554.84 | mV | ss_cold | 554.84 | 1921 | met | extracted |
| Largest \|BL - BLB\| of any column 2 ns after PCHB falls, after a full-swing read of each value | at most 10 | 0 | mV | ss_cold | 0 | 0 | met | own block, extracted |
| Largest VDD less the lower bitline of any column 2 ns after PCHB falls, after a full-swing read of each value | at most 50 | 0.01 | mV | ss_cold | 0.01 | 0.01 | met | own block, extracted |
| Differential that reads a 1, mean plus 3 sigma of 50 samples | at most 45 | 18.134 | mV | fs_cold, 3sigma of 50 samples | -18.294 | 18.134 | met | own block, extracted |
| Differential that reads a 0, mean plus 3 sigma of 50 samples | at most 45 | 18.294 | mV | fs_cold, 3sigma of 50 samples | -18.134 | 18.294 | met | own block, extracted |
| Mean differential that reads a 1, the offset drawn into the layout toward 0 | at most 5 | 0.08 | mV | ss_cold, mean of 50 samples | 0.08 | 0.08 | met | own block, extracted |
| Mean differential that reads a 0, the offset drawn into the layout toward 1 | at most 5 | -0.08 | mV | ss_cold, mean of 50 samples | -0.08 | -0.08 | met | own block, extracted |
| Sign changes of VWL about its settled level after a 10 uA load step, extracted stage, one overshoot allowed | at most 1 | 1 | count | tt | 1 | 1 | met | own block, extracted |
| Supply current of the extracted droop stage alone with SLP high, at its operating point | at most 100 | 0.49713 | nA | ff_hot | 0.10845 | 0.49713 | met | own block, extracted |
| WREN at half its swing to the low-going bitline at 10% of VDD, worst column, both data values | at most 1 | 0.4596 | ns | ss_cold | 0.4596 | 0.4596 | met | own block, extracted |

## Running it

The project needs the sign-off tool `signoff` (installed on this machine, `signoff help`) with
ngspice 45, Magic, Netgen, KLayout and its Python module (`$PYTHON_EXE`), Icarus Verilog, Yosys
and OpenROAD, OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`.
Only a configuration whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in `signoff/pending`, which the tests print after the logs.

The main job draws the blocks, extracts the droop stage for the macro's decks, and runs every
bench of the macro's and the array's configurations once at the typical
corner, in three `signoff sim` calls side by side: the macro's benches without mismatch with the
model, logic and flow benches, the mismatch benches (read SNM, write margin and sense) with 10
fixed-seed samples where the rows take 50 (`make typical SAMPLES=50` takes 50), and the array's
own bench. It judges each row at tt, whatever corners the row is signed at, and prints one
results table, `build/typical.md`, whose Where column says tt. It takes about as long as its
longest run, the pattern at tt: 5 min 51 s on 8 cores on 2026-12-26 (commit 6bf948a, before the
sleep mode), with every row met at tt. It has not been run since the sleep benches joined it.

```
make typical
```

The tests run the measurement, netlist, generator, model, logic, flow and layout-script tests in
pytest, draw the blocks, extract the droop stage for the macro's decks, and then run `signoff run`
on each configuration in `signoff/`, all six side by side. Each configuration's log ends with its
verdict, and its whole results table is written to `build/signoff/NAME/spec/table.md`. `.ci/run`
installs what the project uses (make, patch, a Python venv with `tests/requirements.txt`), checks
for the tools above and runs `make test`. The macro's configuration runs at most six simulations at
once (`MACRO_JOBS`), since a macro run holds about 2.5 GB of the machine's 23 GB; the other
configurations run beside it. It took 44 min 39 s of wall time and 250 CPU-min (243 min user, 7 min
system) on 8 cores in the run named under Results, with 14.7 GB in use at the most (sampled every 5
s). The run of f21f6a6, with the reads of the power bench between writes, took 45 min 52 s and 260
CPU-min, the run of 9cc5d07, with the macro's configuration on all eight cores and up to seven
macro runs at once, took 34 min 11 s and 246 CPU-min, and the run of 4ae007b, whose faults check
reran the macro's sleep bench at five corners, 45 min 10 s and 285 CPU-min. That is over the 30
minutes, and over the 200 CPU-min that keep a 2-core machine within CI's 120 min, so it stands in
`signoff/pending` (`ci_time`). With several runs at a time the machine's cores slow each other:
read_snm's runs took 3.4 s each in the CI run of 9cc5d07, against 2.5 s each, setup included, for
20 runs in one `signoff sim` call alone on the machine. The CPU time on 8 cores may therefore
overstate what 2 cores would use, but no run on 2 cores has been made.

```
.ci/run
```

## Trim code

The macro runs at TRIM1 = 1, TRIM0 = 0 (code 10) at every corner. With the cell as drawn, both
margin rows hold at all four codes at their worst points. At code 10 the read SNM keeps 245.9 mV
against its 70 mV limit and the write margin 209.0 mV against 100 mV in the CI run of 9cc5d07
(`doc/assist_notes.rst`, `doc/margins_trim.png`).

## Other make targets

| Target | Does |
|---|---|
| `make model-params` | runs the model bench at every corner and copies the parameter files to `model/corners/` |
| `make model-sweep` | access time against supply from the model, over the supplies of its block runs, `build/model/access_supply.csv` |
| `make datasheet-plots` | the datasheet's curves in `doc/`, with matplotlib in `build/plotvenv` |
| `make timing-char` | setup and hold of every input class and the shortest clock-high phase of the macro at ss_cold and ff_hot (`doc/timing_notes.rst`) |
| `make leakage-char` | off current a micron of the devices that stay on VDD in sleep, at the five corners |
| `make layout` | every drawn block's GDS in `build/layout/`, each by its own script |
| `make extract` | the layouts, Magic's extraction of the droop stage and its merged netlist in `build/extracted/` |
| `make pictures` | the pictures of the drawn array and one cell |

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one block a file; `generate.py` types out the array, the decoder and the top level |
| `bench/` | one ngspice deck a bench; `generate.py` types out the macro-level decks, the model's decks and the array bench; `timing/` holds the setup, hold and high-phase decks of `make timing-char`; `logic/` and `logic.py` hold the Icarus benches of the collar |
| `measure/` | read SNM, write margin and access time from the benches' waveforms |
| `layout/` | the array's klayout.db script and the renderer of its pictures (`make pictures`) |
| `tests/` | tests of the measurements, the netlists' rules, the generators and the layout script; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the macro's and the array's configurations, the locked limits' copy and the pending list; `crossings/` holds the corners run outside CI and `characterise/` the timing and standby characterisation |
| `model/` | the real-number model, its bench, the supply sweep and the parameter files of each corner |
| `rtl/` | the BIST collar |
| `flow/` | the stock-flow configuration, constraints and script of the collar |
| `doc/` | datasheet, design review table, design notes, assist, sense, model and crossing notes, curves and the array's pictures |
