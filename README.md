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

Every figure below comes from one run of `signoff run signoff/blovey.toml` (the CI command) on the schematic of every leaf, with estimated wire loads and no extracted layout. The column "worst" gives the lowest margin over the four locked corners (tt; ss_cold, ss at 1.08 V and -40 C with wcs passives; ss_cold_lowrc, the same with bcs passives; ff_hot, ff at 1.32 V and 85 C with bcs passives).

| row | limit | tt | worst (corner) | bench | source |
|---|---|---|---|---|---|
| conversion gain, -30 dBm, 25 MHz IF | at least 10 dB | 14.78 dB | 11.68 dB (ss_cold_lowrc) | conversion | schematic |
| IF -3 dB bandwidth, quad held, 0.5 pF | at least 150 MHz | 387.7 MHz | 365.8 MHz (ss_cold) | ac | schematic |
| X-node impedance at 25 MHz, each CCII | at most 60 ohm | 40.1 ohm | 47.1 ohm (ff_hot) | ac | schematic |
| phase margin, each CCII follower loop | at least 55 deg | 76.6 deg | 71.5 deg (ff_hot) | stability | schematic |
| phase margin, CMFB loop (0.5 pF across the outputs, and 1 pF from each output to ground) | at least 55 deg | 81.4 and 75.0 deg | 69.1 deg (ss_cold_lowrc, 1 pF to ground) | stability | schematic |
| start-up settling, longer of supply ramp and LO start | at most 300 ns | 131.5 ns | 134.4 ns (ss_cold) | startup | schematic |
| output offset, mean and 3 sigma of 30 mismatch samples | within 100 mV | -37.8 to 39.1 mV | tt only | offset | schematic |
| supply power, LO buffer included | at most 7.5 mW | 7.12 mW | tt only | conversion | schematic |
| IIP3 | at least 0 dBm | not measured | | model | pending: the model is not built |
| model gain against transistors | within 1 dB | not measured | | model | pending: the model is not built |
| DSB noise figure, estimate from .noise (stretch) | at most 25 dB | 16.6 dB | 17.5 dB (ss_cold) | noise | schematic, estimate |
| LO component at the IF output (stretch) | at most 2 mV | 0.13 uV | tt only | conversion | schematic, no mismatch |

The project adds rows of its own, in the same run, so that the measurements above stand on a settled circuit.

| row | limit | tt | worst (corner) | bench |
|---|---|---|---|---|
| highest quad gate voltage, supply ramp, idle and LO start | at most 1.5 V | 1.336 V | 1.336 V (tt) | startup |
| drift of the LO-period means over the last 40 ns of the start-up run | at most 0.5 mV | 0.012 mV | 0.066 mV (ff_hot) | startup |
| move of each quad gate's average across the conversion window | at most 10 mV | 3.9 mV | 3.9 mV (tt) | conversion |
| the same across the offset window, every mismatch sample | at most 10 mV | 1.9 mV | 1.9 mV (tt, sample 16) | offset |

Other figures printed by the same run are given below for the typical corner. The supply current with the LO absent is high because the first inverter of each LO chain idles near its trip point, and it reaches 7.0 mA at ff_hot.

| figure | tt | bench |
|---|---|---|
| X-to-output transimpedance at 25 MHz | 3.01 kohm | ac |
| IF output common mode | 0.600 V | conversion |
| CMFB amplifier tail headroom below vdd | 0.461 V (0.304 V at ss_cold) | conversion |
| centre-node current source headroom below vdd | 0.460 V (0.418 V at ss_cold) | conversion |
| CCII loop unity-gain frequency | 175.6 MHz | stability |
| CMFB loop unity-gain frequency | 9.2 MHz | stability |
| supply current with the LO absent | 4.21 mA | startup |

Not built yet, and listed in `signoff/pending`: the real-number model with its parameter extraction (rows iip3 and model_agreement), the drawn and extracted core (switch_quad and ccii), the planted faults, the runs at the crossings of the ranges, and the datasheet. Until the core is drawn, the rows that the specification judges on the extracted core are met on the schematic only.

## Set-up and use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice, Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on this machine. signoff judges every row of the specification over the corners and mismatch. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

```
make sim      # main job: the whole mixer converting at the typical corner
make check    # tests, then signoff run on every configuration in signoff/
```

`make test` runs the Python tests alone, and `make bench BENCH=ac CORNER=ss_cold` runs one bench at one corner while designing.

## Contents

The table below lists where each part lives.

| path | content |
|---|---|
| `xschem/` | leaf schematics and symbols, the sources of every leaf cell |
| `netlist/blovey.spice` | top level, hand-written: RF coupling, the leaves, the loop joins and estimated wire loads |
| `benches/` | ngspice decks: conversion, ac, stability, offset, noise, startup |
| `blovey/` | Python post-processing: raw-file reader, DFT tone amplitude, power, bandwidth, impedance, loop gain and phase margin, settling, noise figure |
| `tests/` | pytest tests of the measurement code on records with known answers |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
| `doc/` | design review table and design notes |
