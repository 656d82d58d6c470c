# Blovey

Blovey is a 5.5 GHz double-balanced passive downconversion mixer for the 5 GHz WLAN receive path of an access-point chip, built in IHP SG13G2 on sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C). An NMOS switching quad commutates the RF current into the X nodes of two CCII+ current conveyors, which hold those nodes at a low-impedance virtual ground and copy the current to their Z outputs. An rppd load with common-mode feedback turns the Z currents into a 25 MHz IF voltage. An inverter-chain LO buffer drives the quad gates through coupling capacitors around a replica bias, and a mirror bank fed by a 20 uA bench reference biases everything.

```
              lop   lon
               |     |
         +-----v-----v-----+  lo_p, lo_n (AC coupled, replica biased)
         |    lo_buffer    |----------------+
         +-----------------+                |
 rfp --||-- Rs --+                   +-----v-------+ x_p  +------+ z_p  +---------+
       Crf       +------------------>| switch_quad |----->| ccii |----->|         |--> ifp
 rfn --||-- Rs --+                   |             |----->| ccii |----->| if_load |--> ifn
                                     +-------------+ x_n  +--^---+ z_n  +----^----+
                                                             | y, bias       | bias
                                    iref --->  +-------------+---------------+--+
                                               |             bias               |
                                               +--------------------------------+
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 63f4a30 with an empty HOME, that is `signoff run signoff/blovey.toml` with the switching quad, both CCIIs, the IF load and the bias cell simulated from their extracted layouts (capacitance only) and the LO buffer from its schematic, with estimated wire loads on the nets between the cells. The LO buffer is drawn too, but the drawn cell stalls at ss and 1.08 V (below), so the mixer's rows are judged with its schematic, which carries no wire loads and is therefore optimistic against the drawn cell. Every bench LO runs at exactly 5.5 GHz. IIP3 and the model's gain error come from the real-number model (model/blovey.sv) with parameters extracted in the same run. The column "worst" gives the lowest margin over the five locked corners (tt; ss_cold, ss at 1.08 V and -40 C with wcs passives; ss_cold_lowrc, the same with bcs passives; ss_hot, ss at 1.08 V and 85 C with wcs passives; ff_hot, ff at 1.32 V and 85 C with bcs passives). doc/datasheet.rst gives every corner. That run took 90.9 minutes on 8 cores against an aim of 30 minutes (71.6 of them in blovey's spec check), and ended SIGNOFF OPEN on blovey and lo_buffer, with every failing item listed in `signoff/pending`, and SIGNOFF PASS on switch_quad, ccii, if_load and bias.

| row | limit | tt | worst (corner) | bench | source |
|---|---|---|---|---|---|
| conversion gain, -30 dBm, 25 MHz IF | at least 10 dB | 14.24 dB | 12.25 dB (ss_hot) | conversion | four cells extracted |
| IF -3 dB bandwidth, quad held, 0.5 pF | at least 150 MHz | 386.1 MHz | 319.3 MHz (ss_hot) | ac | four cells extracted |
| X-node impedance at 25 MHz, each CCII | at most 60 ohm | 34.5 ohm | 47.4 ohm (ss_hot) | ac | four cells extracted |
| phase margin, each CCII follower loop | at least 55 deg | 70.7 deg | 69.1 deg (ff_hot) | stability | four cells extracted |
| phase margin, CMFB loop (0.5 pF across the outputs, and 1 pF from each output to ground) | at least 55 deg | 79.0 and 74.1 deg | 68.4 deg (ss_cold_lowrc, 1 pF to ground) | stability | four cells extracted |
| start-up settling, longer of supply ramp and LO start, with every self-biased node | at most 300 ns | 146.4 ns | 242.6 ns (ss_cold) | startup | four cells extracted |
| output offset, mean and 3 sigma of 30 mismatch samples | within 100 mV | -41.3 to 43.3 mV | tt only | offset | four cells extracted |
| supply power, LO buffer included | at most 7.5 mW | 6.86 mW | tt only | conversion | four cells extracted |
| IIP3, two -30 dBm tones | at least 0 dBm | +5.45 dBm | +3.66 dBm (ss_hot) | model | model |
| model gain minus transistor gain | within 1 dB | -0.008 dB | -0.025 dB (ss_cold) | model | model |
| DSB noise figure, estimate from .noise (stretch) | at most 25 dB | 16.7 dB | 17.6 dB (ss_hot) | noise | four cells extracted, estimate |
| LO component at the IF output (stretch) | at most 2 mV | 0.04 uV | tt only | conversion | four cells extracted, no mismatch |

The project adds rows of its own in the same run.

| row | limit | tt | worst (corner) | bench |
|---|---|---|---|---|
| supply current with en low, reference and LO off | at most 1 uA | 0.75 uA | tt only | startup |
| the same at ff_hot, for leakage | at most 20 uA | | 2.34 uA | startup |
| wake-up from en rising, LO running, every settling node | at most 300 ns | 316.5 ns | 358.5 ns (ss_cold), a lower bound, **not met**, pending | startup |
| highest quad gate voltage across power-down and wake-up | at most 1.5 V | 1.279 V | 1.284 V (ss_cold) | startup |
| IIP3 on transistors, two -30 dBm tones, worse product | at least 0 dBm | +5.47 dBm | +3.68 dBm (ss_hot) | model (whole-mixer run) |
| model IIP3 less transistor IIP3, worse product | within 1 dB | -0.018 dB | -0.018 dB (tt) | model |
| model IIP3 at ss_hot alone, the row that the load faults aim at | at least 0 dBm | | +3.66 dBm | model |
| highest quad gate voltage, supply ramp, idle and LO start | at most 1.5 V | 1.280 V | 1.280 V (tt) | startup |
| highest quad gate voltage, LO running | at most 1.5 V | 1.281 V | 1.281 V (tt) | conversion |
| the same at ss, -40 C, 1.32 V | at most 1.5 V | | 1.458 V | conversion |
| conversion gain at ss, 85 C, 1.08 V, bcs passives | at least 10 dB | | 11.64 dB | conversion |
| conversion gain in each of 10 mismatch samples at ss_cold and ss_cold_lowrc | at least 10 dB | | 12.10 dB (ss_cold_lowrc) | conversion |
| drift of the LO-period means over the last 40 ns before en falls | at most 0.5 mV | 0.022 mV | 0.121 mV (ss_cold) | startup |
| move of each quad gate's average across the conversion window | at most 10 mV | 0.022 mV | 0.030 mV (ss_hot) | conversion |
| the same across the offset window, every mismatch sample | at most 10 mV | 0.030 mV | tt only | offset |

Every row of the specification is met at the five locked corners, and every project row but wake-up. The first and last inverters of each LO chain are AC coupled and biased from their own outputs, so that the mismatch between its stages cannot stall it: over 10 fixed-seed mismatch samples at each of ss_cold and ss_cold_lowrc the gain is 12.10 to 13.21 dB (row conversion_gain_mismatch, doc/design_notes.rst, 2.16). The mixer powers down through the pin en: every mirror of the bias cell turns off, each LO chain stops with every quad gate at vss, and each CCII's quasi-floating gate is joined to vdd. Wake-up is 282.6 ns at ff_hot and 316.5 to 358.5 ns elsewhere; the ss_cold figure is a lower bound, because the values it is judged against are still moving when the run ends (doc/datasheet.rst, section 4). It is slow because the quasi-floating gates return from vdd through their 31 kohm resistors once the bias cell's timer opens their bypass; it stays in `signoff/pending` after four recorded attempts (doc/design_notes.rst, section 10).

All five leaf cells are drawn. Each is signed off alone by its own configuration in the same CI run, with zero DRC errors in the kit's deck, an LVS match and one row of its own: the LO buffer's gate swing (0.88 V at tt), the quad's on-resistance, the CCII's X impedance, the IF load's transimpedance (1459 ohm at tt) and the Y voltage (0.250 V at tt). The drawn LO buffer swings the quad gates by only 0.149 V at ss_cold: its stage nodes carry 16 to 22 fF of wiring, which leaves its inverters too little gain at 5.5 GHz at ss and 1.08 V. With it in place the mixer converted at 2.50 dB at ss_cold, so the mixer keeps the schematic, and both items stay in `signoff/pending` (doc/design_notes.rst, 2.15). `make kit-rules` measures two kit rules on all five GDS files: the latch-up tie distance (1.44 to 3.44 um against 20 um) and the spacing beside a wide line (0.245 um or more on Metal3, against 0.24 um). The three planted faults of signoff/blovey.toml were caught in that run: the CCII's Miller capacitor returned to x (phase_margin_ccii, 40.5 deg at ss_hot), and two slips of the IF load, planted in its layout script and schematic alike, against row iip3_ss_hot: the load resistors at twice their length (-0.17 dBm) and on rhigh where rppd is needed (-3.55 dBm). The fourth, a missing Via2 on the quad, belongs to signoff/switch_quad.toml, whose cell has not changed since LVS caught it in the CI run of commit 7d8067e. The top level (Crf, Rs and the wiring between the cells) stays hand-written SPICE with estimated wire loads.

Still listed in `signoff/pending`: wake-up, the drawn LO buffer's block row and its place in the mixer, the CI time (90.9 minutes against the 30 minute aim), and the kit deck's shielded wide-line spacing check, for which `make kit-rules` stands in.

## Set-up and use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice, Magic, Icarus Verilog (for the model), Python 3, and `signoff`, the sign-off command installed on this machine. `make sim` and `make check` each install the Python packages that the project imports (NumPy, pytest and klayout) with pip, into whichever `python3` comes first on PATH, before the layout step that imports klayout. signoff judges every row of the specification over the corners and mismatch, and runs DRC, LVS and extraction on the drawn cells. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`. `make sim` was run from a fresh clone of commit c9ea131 with an empty Python virtual environment first on PATH and an empty HOME: it installed the three packages and ended with the conversion bench at tt (14.008 dB).

```
make sim      # main job: the whole mixer converting at the typical corner
make check    # set-up, netlists, layouts, tests, kit rules, then signoff run on every configuration in signoff/
```

`make test` runs the Python tests alone, `make layout` writes the drawn cells' GDS into build/layout, and `make bench BENCH=ac CORNER=ss_cold` runs one bench at one corner while designing. Two recorded sweeps stay outside CI: `make crossings` runs the shortest benches at the crossings of the supply, temperature and process ranges (crossings/crossings.toml), and `make twotone-levels` runs the model bench, whose whole-mixer run is the transistor two-tone run, at -35, -30 and -25 dBm per tone at every locked corner. Their results are in doc/design_notes.rst (sections 6 and 7). `make plots` draws the datasheet plots into doc/plots from sign-off runs and the drawn cells (doc/plots/README.rst).

## Contents

The table below lists where each part lives.

| path | content |
|---|---|
| `xschem/` | leaf schematics and symbols, the sources of every leaf cell |
| `netlist/blovey.spice` | top level, hand-written: RF coupling, the leaves, the loop joins and estimated wire loads on the nets between the cells, which stay estimates because the top level is not drawn |
| `layout/` | Magic Tcl scripts that draw each of the five leaf cells from the kit's device generators |
| `benches/` | ngspice decks: conversion, ac, stability, offset, noise, startup (with power-down and wake-up), the block benches lo_swing, quad_ron, ccii_zx, if_load_rt and bias_y, the LO source that every deck includes (lo_source.inc, exactly 5.5 GHz), and in benches/model the two runs of the model bench (the whole mixer with two tones and the X currents probed, and the transimpedance ac sweep) |
| `model/` | the real-number SystemVerilog model, with its enable input, and its two-tone testbench, run in Icarus |
| `blovey/` | Python: raw-file reader, DFT tone amplitude, two-tone intercept, power, bandwidth, impedance, loop gain and phase margin, settling, noise figure, resistor marks for the GDS, the kit-rule measurement, the model bench and its parameter fit, and the datasheet plots |
| `tests/` | pytest tests on records and layouts with known answers, and the planted faults in tests/faults |
| `signoff/` | sign-off configurations (blovey and one for each drawn cell: lo_buffer, switch_quad, ccii, if_load, bias), the locked limits copy and the pending list |
| `crossings/` | configuration of the crossing corners, kept outside signoff/ so that CI does not run it |
| `doc/` | datasheet, design review table, design notes and the generated datasheet plots in doc/plots |
