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

RESULTS_TABLE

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
| `xschem/` | leaf schematics and symbols; ccii, if_load, bias and lo_buffer are typed out by the scripts in `xschem/generators/`, switch_quad is hand-written |
| `netlist/blovey.spice` | top level, hand-written: RF coupling, the leaves, the loop joins and estimated wire loads |
| `benches/` | ngspice decks: conversion, ac, stability, offset, noise, startup |
| `blovey/` | Python post-processing: raw-file reader, DFT tone amplitude, power, bandwidth, impedance, loop gain and phase margin, settling, noise figure |
| `tests/` | pytest tests of the measurement code on records with known answers |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
| `doc/` | design review table and design notes |
