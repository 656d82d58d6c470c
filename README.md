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

Every figure below comes from one run of `.ci/run` on a clean clone of commit 5b76193 with an empty HOME, that is `signoff run signoff/blovey.toml` with the switching quad and both CCIIs simulated from their extracted layouts (capacitance only) and the LO buffer, IF load and bias from their schematics, with estimated wire loads on the top-level nets. Every bench LO runs at exactly 5.5 GHz. IIP3 and the model's gain error come from the real-number model (model/blovey.sv) with parameters extracted in the same run. The column "worst" gives the lowest margin over the five locked corners (tt; ss_cold, ss at 1.08 V and -40 C with wcs passives; ss_cold_lowrc, the same with bcs passives; ss_hot, ss at 1.08 V and 85 C with wcs passives; ff_hot, ff at 1.32 V and 85 C with bcs passives). doc/datasheet.rst gives every corner. That run took 35.2 minutes on 8 cores and passed with SIGNOFF PASS on all three configurations, against an aim of 30 minutes that it misses (doc/design_notes.rst, section 9, gives each bench's time).

| row | limit | tt | worst (corner) | bench | source |
|---|---|---|---|---|---|
| conversion gain, -30 dBm, 25 MHz IF | at least 10 dB | 14.01 dB | 10.56 dB (ss_hot) | conversion | extracted core |
| IF -3 dB bandwidth, quad held, 0.5 pF | at least 150 MHz | 391.1 MHz | 323.2 MHz (ss_hot) | ac | extracted core |
| X-node impedance at 25 MHz, each CCII | at most 60 ohm | 34.3 ohm | 47.3 ohm (ss_hot) | ac | extracted core |
| phase margin, each CCII follower loop | at least 55 deg | 70.5 deg | 68.8 deg (ff_hot) | stability | extracted core |
| phase margin, CMFB loop (0.5 pF across the outputs, and 1 pF from each output to ground) | at least 55 deg | 81.9 and 76.8 deg | 71.1 deg (ss_cold_lowrc, 1 pF to ground) | stability | extracted core |
| start-up settling, longer of supply ramp and LO start, with every self-biased node | at most 300 ns | 124.1 ns | 232.4 ns (ss_cold) | startup | extracted core |
| output offset, mean and 3 sigma of 30 mismatch samples | within 100 mV | -51.8 to 51.4 mV | tt only | offset | extracted core |
| supply power, LO buffer included | at most 7.5 mW | 6.98 mW | tt only | conversion | extracted core |
| IIP3, two -30 dBm tones | at least 0 dBm | +6.39 dBm | +2.09 dBm (ss_hot) | model | model |
| model gain minus transistor gain | within 1 dB | +0.002 dB | -0.043 dB (ss_cold) | model | model |
| DSB noise figure, estimate from .noise (stretch) | at most 25 dB | 16.7 dB | 17.6 dB (ss_hot) | noise | extracted core, estimate |
| LO component at the IF output (stretch) | at most 2 mV | 0.007 uV | tt only | conversion | extracted core, no mismatch |

The project adds rows of its own in the same run.

| row | limit | tt | worst (corner) | bench |
|---|---|---|---|---|
| IIP3 on transistors, two -30 dBm tones, worse product | at least 0 dBm | +6.40 dBm | +2.10 dBm (ss_hot) | model (whole-mixer run) |
| model IIP3 less transistor IIP3, worse product | within 1 dB | -0.016 dB | -0.016 dB (tt) | model |
| model IIP3 at ss_hot alone, the row that the load faults aim at | at least 0 dBm | | +2.09 dBm | model |
| highest quad gate voltage, supply ramp, idle and LO start | at most 1.5 V | 1.299 V | 1.299 V (tt) | startup |
| highest quad gate voltage, LO running | at most 1.5 V | 1.299 V | 1.299 V (tt) | conversion |
| the same at ss, -40 C, 1.32 V | at most 1.5 V | | 1.481 V | conversion |
| conversion gain at ss, 85 C, 1.08 V, bcs passives | at least 10 dB | | 10.19 dB | conversion |
| drift of the LO-period means over the last 40 ns of the start-up run | at most 0.5 mV | 0.004 mV | 0.105 mV (ss_cold) | startup |
| move of each quad gate's average across the conversion window | at most 10 mV | 0.013 mV | 0.033 mV (ss_cold_lowrc) | conversion |
| the same across the offset window, every mismatch sample | at most 10 mV | 0.064 mV | tt only | offset |

Every row is met at the five locked corners. The model's cubic takes the size of the worse of the transistors' two third-order products, so the model's IIP3 is that of the worse product; at ff_hot the better product stands 2.06 dB higher (doc/design_notes.rst, section 8.4). The two-tone RF tones rise over 72 ns with no spectrum at either IF tone, so that the CCIIs' quasi-floating gates are not left with a differential offset that leaks into the product bins (section 4.8). The transistors' third-order products grow within 0.5 of 3 dB per dB from -35 to -25 dBm at the four corners of the earlier lock (`make twotone-levels` on commit d9411a4, section 7); that sweep has not been rerun with the fifth corner or the tones' rise. With the LO absent the first inverter of each LO chain idles near its trip point, so the supply current stays at 3.76 mA at tt (5.54 mA at ff_hot).

The drawn cells are signed off alone by `signoff run signoff/switch_quad.toml` and `signoff run signoff/ccii.toml` in the same CI run, each with zero DRC errors in the kit's deck, an LVS match and one row of its own. `make kit-rules` measures two kit rules on both GDS files, the latch-up tie distance (1.44 um in switch_quad and 3.44 um in ccii, against 20 um) and the spacing beside a wide line (0.400 um and 0.245 um on Metal3, against 0.24 um). All four planted faults were caught in that run: a missing Via2 on the quad (LVS), the CCII's Miller capacitor returned to x (phase_margin_ccii, 40.3 deg at ss_hot), and two slips of the IF load against row iip3_ss_hot, the model's IIP3 at ss_hot: the load resistors at twice their length (-0.22 dBm) and the load resistors drawn on rhigh where the schematic needs rppd (-2.76 dBm).

Still listed in `signoff/pending`: the CI time, 35.2 minutes against the 30 minute aim, and the kit deck's shielded wide-line spacing check, for which `make kit-rules` stands in.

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
