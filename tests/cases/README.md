# Test inputs

Hand-written run folders in the format that ngspice's `wrdata` writes with `wr_vecnames` (and
`wr_singlescale` for the DC sweeps), each with a known answer worked out from its few points:

| Folder | Script | Holds | Answer |
|---|---|---|---|
| `read_snm_rails` | `read_snm.py` | butterfly, trips 0.5 V and 0.7 V, read low 0.1 V, sweeps stop at 0 and 1.4 V | 400 mV |
| `read_snm_past_rails` | `read_snm.py` | the same cell, sweeps run 50 mV past both rails | 400 mV |
| `write_margin_sides` | `write_margin.py` | q flips as BL passes 0.45 V, qb as BLB passes 0.30 V | 300 mV |
| `access_reads` | `access.py` | clock at 2.0 ns, q at 5.2 ns (read 1) and 4.5 ns (read 0) | 3.2 ns |

The flow's cases are cut from the logs and reports of the stock flow on `sram16x16_bist`, with the
run folder renamed. `flow_stuck` comes from an early floorplan whose power stripes crowded the
pins. The tests make their missing, garbled and contradictory variants from them:

| Folder | Holds | Answer |
|---|---|---|
| `flow_routed` | `timing_slow.log` and `timing_fast.log` of one run, router log that ends clean after 27 violations at the first pass, empty DRC report | slow 0.684 ns (setup), fast 0.268 ns (hold), 0 violations |
| `flow_stuck` | router log that stops at its iteration limit with 6 and then 4 violations, DRC report listing 4 | 4 violations |

The other test inputs are computed in the tests themselves from the formulas beside them.

`merge_fingers/fingers.spice` is written here in the form of Magic's extraction for
`layout/merge_parallel.py`: three PMOS fingers from OUT to VDD, two of them with source and drain
exchanged, two NMOS of different widths on the same nets, two shorted dummies and two wiring
capacitors. Answer: four devices, the PMOS as m = 3 with 0.6 um2 of junction on OUT and 1.2 um2
on VDD in all, the two NMOS kept apart, the dummies as m = 2 with 0.8 um2 in all, both capacitors
unchanged.
