.. ============================================================================
.. datasheet.rst           Blovey 5.5 GHz passive mixer datasheet
.. ============================================================================

Blovey datasheet
================

1. Design
---------

Blovey is a 5.5 GHz double-balanced passive downconversion mixer for the
5 GHz WLAN receive path of an access-point chip. It converts a 5.525 GHz RF
tone to a 25 MHz IF and is built in IHP SG13G2 on sg13_lv devices at 1.2 V
(1.08 to 1.32 V, -40 to 85 C).

The RF port voltage drives a current through a 1 pF cap_cmim (Crf) and a
75 ohm rppd (Rs) on each side into an NMOS switching quad. The quad commutates
that current into the X nodes of two CCII+ current conveyors, which hold the
X nodes at a low-impedance virtual ground near 0.25 V and copy the current to
their Z outputs with a ratio of 2.5. An rppd load with common-mode feedback
turns the Z currents into the IF voltage. An inverter-chain LO buffer drives
the quad gates through coupling capacitors around a replica bias, and a
mirror bank fed by a 20 uA reference biases every block and sets the Y node.

::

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

The blocks are listed in the table below.

=============  ==================================================================
block          content
=============  ==================================================================
lo_buffer      per phase three inverters, the first and the last AC
               coupled and each biased from its own output through 10 kohm,
               and a 0.3 pF coupling onto the quad gate, biased through
               3 kohm from a switch replica at 9 uA/um; an LO-absent
               detector; drawn, but simulated in the mixer from its
               schematic (section 10)
switch_quad    four sg13_lv_nmos, 16 um by 0.13 um, drawn
ccii           PMOS input pair with an NMOS mirror load, a Miller-compensated
               class-AB X stage (NMOS 40 um, PMOS 50 um on a quasi-floating
               gate), Z copies at 2.5 times the X devices, drawn
if_load        750 ohm rppd from each Z node to a centre node, a fixed and a
               trimmed PMOS current into the centre node, and a PMOS-input
               common-mode amplifier on rppd dividers, drawn
bias           reference mirror, pbias and nbias lines, the Y node on an
               11.9 kohm rppd, bypass capacitors, and the wake-up timer,
               drawn
=============  ==================================================================

The leaf cells are xschem schematics in xschem/, and every one is drawn by
a Magic script in layout/. The top level (netlist/blovey.spice) is a
hand-written SPICE subcircuit with estimated wire loads on the nets between
the cells.

2. Ports
--------

The subcircuit blovey has the pins below.

=======  =========  ==========================================================
pin      direction  function
=======  =========  ==========================================================
rfp      input      RF input, positive, 100 ohm differential source
rfn      input      RF input, negative
lop      input      LO input, positive, at least 0 dBm from 100 ohm
                    differential (section 3)
lon      input      LO input, negative
ifp      output     IF output, positive, common mode near vdd/2
ifn      output     IF output, negative
iref     input      20 uA reference current into the pin, from vdd
en       input      enable, 1.2 V CMOS, high for operation and low for
                    power-down (section 6.2)
vdd      supply     1.08 to 1.32 V
vss      supply     ground
=======  =========  ==========================================================

3. Operating conditions
-----------------------

Every figure in this datasheet is taken under the conditions below.

======================  ======================================================
condition               value
======================  ======================================================
supply                  1.2 V, 1.08 to 1.32 V
temperature             -40 to 85 C
RF                      5.525 GHz, -30 dBm available from 100 ohm
                        differential (two -30 dBm tones for IIP3)
LO                      5.5 GHz, at least 0 dBm available from 100 ohm
                        differential, trapezoid with 25 ps edges and 50 %
                        duty; every figure is taken at 0 dBm
IF load                 0.5 pF differential
reference               20 uA from vdd
======================  ======================================================

The LO level is a minimum. Below it the LO chain can stall at ss and
1.08 V, where its inverters have the least gain at 5.5 GHz; the drawn
LO buffer, whose stage nodes carry 16 to 22 fF more than the schematic's,
stalls there even at 0 dBm (section 10). No run of the present chain
below 0 dBm is on record, so this datasheet supports no lower level.

The five corners of the sign-off run are listed below. All dBm figures are
available power from the 100 ohm differential source.

=============  =======  ======  =======  ===================
corner         process  supply  temp     passives (R, C, HBT)
=============  =======  ======  =======  ===================
tt             tt       1.2 V   27 C     typical
ss_cold        ss       1.08 V  -40 C    wcs
ss_cold_lowrc  ss       1.08 V  -40 C    bcs
ss_hot         ss       1.08 V  85 C     wcs
ff_hot         ff       1.32 V  85 C     bcs
=============  =======  ======  =======  ===================

4. Results
----------

Every figure in this section comes from one run of ``bash .ci/run`` on a
clean clone of commit 63f4a30, that is ``signoff run signoff/blovey.toml``
with the switching quad, both CCIIs, the IF load and the bias cell simulated
from their extracted layouts (capacitance only) and the LO buffer from its
schematic, which carries no wire loads (section 10). Every bench LO runs at
exactly 5.5 GHz. IIP3 and the model's gain error come from the real-number
model with parameters extracted in the same run. The specification's rows
are given below.

=======================================  ===========  =========  =========  =============  =========  =========  ==============
row                                      limit        tt         ss_cold    ss_cold_lowrc  ss_hot     ff_hot     source
=======================================  ===========  =========  =========  =============  =========  =========  ==============
conversion gain, -30 dBm, 25 MHz         >= 10 dB     14.24      12.97      12.38          12.25      14.14      four cells
                                                                                                                 extracted
IF -3 dB bandwidth, quad held (MHz)      >= 150 MHz   386.1      329.1      419.9          319.3      397.2      as above
X-node impedance at 25 MHz (ohm)         <= 60 ohm    34.5       30.2       28.5           47.4       38.6       as above
phase margin, each CCII loop (deg)       >= 55 deg    70.7       74.8       71.2           72.6       69.1       as above
phase margin, CMFB loop (deg)            >= 55 deg    74.1       76.6       68.4           82.7       70.6       as above
start-up settling (ns)                   <= 300 ns    146.4      242.6      204.4          222.7      133.3      as above
output offset, mean +/- 3 sigma (mV)     +/- 100 mV   -41.3                                                      as above,
                                                      to 43.3                                                    30 samples
supply power, LO buffer included (mW)    <= 7.5 mW    6.86                                                       as above
IIP3, two -30 dBm tones (dBm)            >= 0 dBm     +5.45      +4.02      +4.79          +3.66      +5.72      model
model gain minus transistor gain (dB)    +/- 1 dB     -0.008     -0.025     -0.017         -0.007     -0.013     model
DSB NF, estimate, stretch (dB)           <= 25 dB     16.7       17.3       16.9           17.6       16.7       four cells
                                                                                                                 extracted,
                                                                                                                 estimate
LO component at the IF output (stretch)  <= 2 mV      0.00004                                                    as above
=======================================  ===========  =========  =========  =============  =========  =========  ==============

The CMFB margin is the lower of two loads, 0.5 pF across the outputs and
1 pF from each output to ground. Every row of the specification is met at
the five corners. The gain spreads 2.0 dB over them, the least on a locked
corner being 12.25 dB at ss_hot, and 11.64 dB at ss, 85 C and 1.08 V with
bcs passives (row conversion_gain_hot_low). Over 10 fixed-seed mismatch
samples the gain is 12.71 to 13.21 dB at ss_cold and 12.10 to 12.60 dB at
ss_cold_lowrc (row conversion_gain_mismatch). The drawn LO buffer does not
reach these figures (section 10).

.. image:: plots/conversion_gain.png

The conversion-gain plot was drawn from the CI run of commit 2f85a06, with
the four corners of that run, and has not been redrawn for this run.

The project's own rows in the same run are given below.

=========================================  ==========  =========  =========  =============  =========  =========
row                                        limit       tt         ss_cold    ss_cold_lowrc  ss_hot     ff_hot
=========================================  ==========  =========  =========  =============  =========  =========
supply current, en low (uA)                <= 1 uA     0.75
the same, leakage (uA)                     <= 20 uA                                                    2.34
wake-up from en rising (ns), not met       <= 300 ns   316.5      358.5      329.6          349.3      282.6
quad gate peak, power-down and wake-up     <= 1.5 V    1.279      1.284      1.213          1.231      1.239
IIP3 on transistors, -30 dBm, worse        >= 0 dBm    +5.47      +4.03      +4.80          +3.68      +5.73
product (dBm)
model IIP3 less transistor IIP3 (dB)       +/- 1 dB    -0.018     -0.012     -0.012         -0.018     -0.016
model IIP3 at ss_hot alone (dBm)           >= 0 dBm                                         +3.66
quad gate peak, supply ramp and LO start   <= 1.5 V    1.280      1.199      1.146          1.167      1.214
quad gate peak, LO running                 <= 1.5 V    1.281      1.203      1.145          1.172      1.219
the same at 1.32 V (ss_cold only)          <= 1.5 V               1.458
conversion gain at 85 C (dB)               >= 10 dB                          11.64
(ss_cold_lowrc only)
conversion gain, least of 10 mismatch      >= 10 dB               12.71      12.10
samples (dB)
end drift before en falls (mV)             <= 0.5 mV   0.022      0.121      0.022          0.110      0.009
gate average move, conversion (mV)         <= 10 mV    0.022      0.019      0.017          0.030      0.028
gate average move, offset, 30 samples      <= 10 mV    0.030
(mV)
=========================================  ==========  =========  =========  =============  =========  =========

Further figures of the same run at the five corners are given below.

=============================================  =========  =========  =============  =========  =========
figure                                         tt         ss_cold    ss_cold_lowrc  ss_hot     ff_hot
=============================================  =========  =========  =============  =========  =========
X-to-output transimpedance at 25 MHz (kohm)    2.93       3.03       2.68           3.17       2.83
CCII loop unity-gain frequency (MHz)           260.7      310.7      297.3          209.3      226.1
CMFB loop unity-gain frequency (MHz)           8.0        8.5        10.6           4.5        8.1
IF output common mode (V)                      0.600      0.540      0.539          0.542      0.659
supply current, LO absent (mA)                 3.89       2.88       3.06           2.99       5.61
supply current, en low (uA)                    0.75       0.62       0.46           0.99       2.34
wake-up drift, last 40 ns of the run (mV)      2.25       6.41       2.88           4.91       1.10
=============================================  =========  =========  =============  =========  =========

The wake-up drift is the change of the LO-period means of the settling nodes
over the last 40 ns of the run, 400 ns after en rises. It stays inside the
10 mV band at every corner, but the wake-up figures are judged against
these values, which are still moving, so each is a lower bound; the
ss_cold figure, 358.5 ns, is judged against values that still move by
6.41 mV, the most of any corner.

.. image:: plots/if_response.png

The IF response plot was drawn from an ac run of the same benches before the
LO buffer's 0.3 pF change, which the held-quad ac bench does not contain.

5. Low-voltage design choices
-----------------------------

5.1 CCII headroom at 1.08 V
   The Y node, and with it both X nodes and the RF nodes behind Crf, sits at
   0.25 V, set by 20 uA into an 11.9 kohm rppd. This low level lets a PMOS
   input pair work at 1.08 V. The pair's drains sit at the Vgs of the NMOS
   mirror load, so the load is short and wide (24 um by 0.5 um), which keeps
   its Vgs low and leaves the pair about 0.2 V of drain room when hot at
   1.08 V. The X stage is a common-source push-pull pair. The NMOS X device
   (40 um by 0.3 um) is driven directly by the mirror output at low
   overdrive. The PMOS X device (50 um by 0.3 um) is driven through a
   quasi-floating gate, a 1.35 pF cap_cmim from the first-stage output and a
   31 kohm rppd from a bias replica, which sets 250 uA of quiescent current
   at DC and passes the full drive above a few MHz. No device is stacked
   between the rails in the X stage, so both devices keep their saturation
   margin at 1.08 V. The Z copies repeat the X devices at a ratio of 2.5
   with common-centroid arrays in the drawn cell. The follower loop is
   compensated by a 0.87 pF Miller capacitor with a 1.3 kohm nulling
   resistor.

5.2 Switches and LO drive
   Each switch is 16 um by 0.13 um. The minimum length gives the least gate
   charge for the LO buffer, and the width puts the on-resistance near
   40 ohm at half-supply overdrive, small against the 75 ohm Rs and the
   29 ohm of Crf at 5.5 GHz. The gates are AC-coupled from the last inverter
   of each LO chain through 0.3 pF and biased through 3 kohm from a switch
   replica that runs at 9 uA/um with its source at a copy of V_Y, so the
   switches see the same overdrive at every corner. A bias nearer threshold
   reduces the overlap of a pair but raises the on-resistance by more. The
   0.3 pF coupling holds the running gate peak under the 1.5 V limit of the
   lv devices at ss, -40 C and 1.32 V (1.458 V in section 4), at a cost of
   about 0.35 dB of gain against 0.8 pF. The first and the last inverter of
   each chain are AC coupled and biased through 10 kohm from their own
   outputs, so each sits at its own trip point and the offsets of the stages
   before it do not carry on. Stage 2 is DC coupled from stage 1. Under
   mismatch at ss_cold and ss_cold_lowrc every sample converts at 10 dB or
   more (row conversion_gain_mismatch, section 4).

5.3 IF load and common-mode feedback
   Each Z node is loaded by a 750 ohm rppd to a centre node. A fixed 80 uA
   PMOS source and a trimmed source of 30 to 210 uA feed the centre node to
   cover the DC imbalance of the NMOS and PMOS Z copies. The common-mode
   amplifier has a PMOS input and compares the output common mode with
   vdd/2. Both are halved by matched dividers of 30 kohm rppd units, 80
   times RL, so the amplifier's input sits near 0.3 V and stays inside its
   range at 1.08 V. The output common mode follows vdd/2 (0.60 V at tt). The loop is
   compensated at the amplifier output, with its pole capacitor split
   between vss and vdd so that a supply ramp leaves it near its final
   voltage.

6. Start-up, the LO-absent state and power-down
-----------------------------------------------

6.1 Start-up and the LO-absent state
   With the LO absent an LO-absent detector holds the input of both final
   inverters at vss, so both drive nodes rest high and the quad gates sit at
   the replica bias. An LO start can then only pull the gates down, and the
   RF nodes stay at V_Y. The first two inverters of each chain still idle
   near their trip points, so the supply current with the LO absent is
   3.89 mA at tt and 5.61 mA at ff_hot (startup bench, CI run of commit
   63f4a30).

   The startup bench ramps the supply and the reference over 100 ns with the
   LO absent and starts the LO at 500 ns. The start-up figures are read up to
   700 ns, where en falls. It judges settling
   within 10 mV on the IF common mode, both X nodes, both quasi-floating gates,
   the Y node, both bias lines and the gate bias. The slowest locked corner is
   ss_cold at 242.6 ns, against 300 ns, then ss_hot at 222.7 ns. The LO
   settles within 21 ns of its start at every locked corner. The gate peak
   over the ramp, the idle state and the LO start is 1.280 V at most on the
   locked corners, and the running gate peak is 1.458 V at ss, -40 C,
   1.32 V.

6.2 Power-down and wake-up
   With en low every mirror of the bias cell is off: pbias is pulled to vdd,
   nbias and iref to vss, and iref then sinks the reference current, if the
   reference is left running, instead of rising to vdd. The CCIIs, the IF load
   and the gate-bias replica carries no current. Each LO chain stops with its
   first stage's footer off and its output held high. The last stage's input
   is held at vss with its bias switch open, so both drives rest high with no
   current in the bias resistor, and the gate bias is pulled to vss, so every
   quad gate sits at vss. In each CCII
   pq is pulled to vdd and pg is joined to pq, so the X and Z devices are off.
   The reference divider of the common-mode amplifier is cut at its foot, and
   the amplifier's output is pulled to vss. en drives one inverter in each
   cell that needs its complement, and every switch is a transistor inside the
   cell it serves.

   When en rises the bias lines settle first. A timer in the bias cell, 2.5 uA
   from the pbias line into 0.2 pF, holds each CCII's pg joined to pq for about
   70 ns after en, so that the quasi-floating gates do not have to relax from
   vdd through their 31 kohm resistors alone.

   The startup bench runs power-down and wake-up after its start-up. en falls
   at 700 ns with the reference turned off and the LO stopped at a zero
   crossing, the supply current is read from 910 to 950 ns, the LO restarts at
   960 ns, the reference at 990 ns, and en rises at 1000 ns. Wake-up is judged
   as start-up is, on the LO-period means of every settling node, against
   their last 40 ns before the run ends at 1400 ns. en is driven from 200 ohm
   with 100 ps edges.

   The power-down and wake-up figures of the CI run of commit 63f4a30 are
   given below (startup bench, four cells extracted and the LO buffer's
   schematic).

   ===================================  ==========  =========  =========  =============  =========  =========
   figure                               limit       tt         ss_cold    ss_cold_lowrc  ss_hot     ff_hot
   ===================================  ==========  =========  =========  =============  =========  =========
   supply current, en low (uA)          1 tt,       0.75       0.62       0.46           0.99       2.34
                                        20 ff_hot
   wake-up (ns)                         <= 300      316.5      358.5      329.6          349.3      282.6
   quad gate peak (V)                   <= 1.5      1.279      1.284      1.213          1.231      1.239
   ===================================  ==========  =========  =========  =============  =========  =========

   The wake-up figures hold for this sequence alone, a 300 ns power-down
   with the LO and the reference stopped; a shorter power-down, or one with
   the LO, RF or reference left running, has not been run. Wake-up misses
   300 ns at four corners and stays in signoff/pending. The
   slowest node is a CCII's quasi-floating gate, or at ss_cold and ss_hot the
   IF common mode that recovers with it (design notes, 10.1). The model
   holds its output at zero while en is low and takes no wake-up time.

7. Mismatch and offset
----------------------

The output offset is taken with the LO running and no RF tone, over 30
fixed-seed mismatch samples at tt (offset bench, four cells extracted,
the LO buffer's schematic). The two CCII offsets are commutated into the
RF path, so their difference drives a DC current that the Z copies
multiply into the output. In the CI run of commit 63f4a30 that section 4
names, the 30 offsets lie between -33.0 and +22.7 mV, with a mean of
+1.0 mV and a sigma of 14.1 mV, so the mean and 3 sigma span -41.3 to
+43.3 mV against the 100 mV limit, and the quad gate averages move by at
most 0.030 mV across the offset window in any sample.

8. Linearity
------------

8.1 Transistor two-tone
   The model bench's whole-mixer run (benches/model/front.sp) drives the
   mixer with two -30 dBm tones at 5.525 and 5.53125 GHz and reads the 25
   and 31.25 MHz tones and the 18.75 and 37.5 MHz products over a 160 ns
   window that opens at 240 ns, once a single tone no longer leaks into the
   product bins. Every tone is read again over the window moved 40 ns
   earlier, and a tone whose phase turns more than 0.05 degrees is refused.
   IIP3 is the available tone power plus half the ratio of the mean
   fundamental to a product, in dB, and the rows take the worse product.
   The table below and those of 8.2 come from the CI run of commit
   63f4a30 that section 4 names (four cells extracted, the LO buffer's
   schematic without wire loads).

   The two tones rise over their first 72 ns as the integral of a 40 ns
   and a 32 ns rectangle convolved, whose spectrum is zero at both IF
   tones. Tones switched on at once left the CCIIs' quasi-floating gates a
   differential offset that decays over about 100 ns and read the products
   up to 0.53 dB off their settled values in this window (design notes,
   4.8).

   ======================  ========  ===========  ===========  ===============
   corner                  IIP3      from 18.75   from 37.5    IM3, lower /
                           (dBm)     MHz (dBm)    MHz (dBm)    upper (dBc)
   ======================  ========  ===========  ===========  ===============
   tt                      +5.47     +5.47        +7.26        -71.0 / -74.5
   ss_cold                 +4.03     +4.14        +4.03        -68.3 / -68.1
   ss_cold_lowrc           +4.80     +4.80        +4.82        -69.6 / -69.7
   ss_hot                  +3.68     +3.68        +4.11        -67.4 / -68.3
   ff_hot                  +5.73     +5.73        +8.84        -71.5 / -77.7
   ======================  ========  ===========  ===========  ===============

   The least intercept is +3.68 dBm at ss_hot. Runs at -35, -30 and
   -25 dBm (``make twotone-levels`` on commit d9411a4, before the tones'
   rise and without ss_hot) grew every product within 0.5 of 3 dB per dB
   at the four corners of that run, and the intercept moved 0.2 to 0.9 dB
   over that range (design notes, section 7). The products stand within
   0.9 dB of each other at ss_cold, ss_cold_lowrc and ss_hot; the lower one
   is 3.6 dB above the upper one at tt and 6.2 dB above it at ff_hot.

   .. image:: plots/twotone_spectrum.png

   The spectrum was drawn from the -30 dBm run of ``make twotone-levels`` at
   tt on commit d9411a4, over the same 240 ns window.

8.2 Model
   The real-number model (model/blovey.sv, run in Icarus) is the chain of
   equations below, carried at IF. Its parameters are extracted at each
   corner by the model bench (blovey/model_bench.py) from two simulations
   at the same corner with the drawn cells extracted.

   ================  =====================================  ===============================
   stage             equation                               extracted from
   ================  =====================================  ===============================
   source and port   v_port = v_emf abs(Zin / (Zin + 100))  whole mixer at the real LO with
                                                            two tones
   front end and     i = Gc v_port + G3 v_port^3            Gc from the X current of the
   the chain's                                              same run; G3 = Gc c / a from
   cubic                                                    the IF output, v = a v_port +
                                                            c v_port^3
   transimpedance    v = r1 i, pole at fp                   held CCIIs and IF load driven
                                                            by currents at X, ac sweep
   ================  =====================================  ===============================

   G3 is the cubic of the whole running chain referred to the X current, so
   the transimpedance stage carries no cubic of its own (design notes,
   8.4 and 8.6). The cubic takes the size of the worse of the two products
   and the sign of their in-phase part, so the model's IIP3 is that of the
   worse product, the figure that every IIP3 row reads. The model's conversion gain and IIP3 are
   compared with the same whole-mixer run on transistors.

   The parameters extracted in the same run are given below.

   ================  ==========  ==========  =============  ==========  ==========
   parameter         tt          ss_cold     ss_cold_lowrc  ss_hot      ff_hot
   ================  ==========  ==========  =============  ==========  ==========
   Zin (ohm)         344-j120    406-j155    383-j156       446-j176    329-j119
   Gc (mS)           1.756       1.469       1.548          1.295       1.794
   G3 (A/V^3)        -1.33e-3    -1.43e-3    -1.29e-3       -1.32e-3    -1.29e-3
   r1 (ohm)          2925        3025        2680           3152        2823
   fp (MHz)          309         273         345            298         361
   ================  ==========  ==========  =============  ==========  ==========

   The model's IIP3 from two -30 dBm tones is compared below with the
   transistors' worse and better products in the same run.

   ======================  ========  ===========  ===========  ==========
   corner                  model     worse        better       difference
                           (dBm)     (dBm)        (dBm)        (dB)
   ======================  ========  ===========  ===========  ==========
   tt                      +5.45     +5.47        +7.26        -0.018
   ss_cold                 +4.02     +4.03        +4.14        -0.012
   ss_cold_lowrc           +4.79     +4.80        +4.82        -0.012
   ss_hot                  +3.66     +3.68        +4.11        -0.018
   ff_hot                  +5.72     +5.73        +8.84        -0.016
   ======================  ========  ===========  ===========  ==========

   The model stands within 0.02 dB of the worse product at every corner,
   and is pessimistic for the better one by 3.12 dB at ff_hot, 1.81 dB at
   tt and 0.03 to 0.45 dB elsewhere.

9. Noise
--------

The noise figure is an estimate, because ngspice has no periodic noise
analysis. The noise bench runs .noise at 25 MHz with the quad held and Crf
widened by 5.525 GHz / 25 MHz, weights the output-side sources (Z copies,
IF load and common-mode feedback) by (pi/2)^2 for the conversion loss, and
divides the total by the source's own noise. In the CI run of commit
5b76193 the estimate is 16.7 dB at tt and 17.6 dB at worst (ss_hot),
against the 25 dB stretch limit.

10. Drawn core
--------------

Every leaf cell is drawn by a Magic script (layout/) from the kit's device
generators, and each passes the kit's DRC deck and LVS in its own sign-off
configuration with one row on the block alone. The mixer benches simulate
the quad, both CCIIs, the IF load and the bias cell extracted
(capacitance only) in place. The LO buffer is simulated from its schematic,
because the drawn cell stalls at ss and 1.08 V (below). The areas are the
bounding boxes of the GDS that ``make layout`` writes.

=============  ================  ===========  =====================================
cell           size              area         matching
=============  ================  ===========  =====================================
switch_quad    10.56 by 6.72 um  71.0 um2     2 by 2 grid, each LO phase on one
                                              diagonal, shared guard rings
ccii           103.52 by 46.29   4791.9 um2   common-centroid X and Z arrays,
               um                             interdigitated input pair and mirror
lo_buffer      88.82 by 49.44    4391.3 um2   both chains drawn by one procedure as
               um                             mirror images about the cell's axis,
                                              shared replica and detector on the axis
if_load        76.88 by 69.65    5354.7 um2   RL halves interdigitated with end
               um                             dummies, divider units common-centroid,
                                              CMFB pair ABBA with dummies
bias           77.49 by 55.18    4275.9 um2   reference and tail mirror (M1, M2)
               um                             common-centroid with dummies, pbias
                                              diode and its copies interdigitated
=============  ================  ===========  =====================================

The five cells cover 18885 um2 once each. The mixer's quad, two CCIIs, IF
load and bias cell cover 19285 um2, and with the LO buffer 23677 um2. Each cell's block row is given below, from the CI run
named in section 4, on the extracted cell.

=============  ==========================================  ============  =========  =========  =========
cell           row                                         limit         tt         ss_cold    ff_hot
=============  ==========================================  ============  =========  =========  =========
lo_buffer      gate swing into the quad's gate load (V)    >= 0.6        0.884      0.149      1.015
switch_quad    on-resistance of each switch (ohm)          <= 150        69.8       132.7      55.7
ccii           X impedance at 25 MHz (ohm)                 <= 60         35.2       29.8       40.1
if_load        differential transimpedance, 25 MHz (ohm)   1200 to 1750  1459       1586       1332
bias           Y voltage (V)                               0.22 to 0.28  0.250      0.260      0.236
=============  ==========================================  ============  =========  =========  =========

The drawn LO buffer carries 16 to 22 fF of wiring on each stage node,
mostly between the finger stripes of its own devices, against none in its
schematic. At ss and 1.08 V its stages no longer gain enough at 5.5 GHz, and
the chain stalls: the gate swing is 0.149 V at ss_cold, and the mixer with
it in place converted at 2.50 dB at ss_cold and 6.46 dB at ss, 85 C,
1.08 V (conversion bench, design notes 2.15). Both stay listed in
signoff/pending.

Every matched array of the CCII is common-centroid in its gate positions,
and the layout script stops on an order that is not. M9's odd finger leaves
a dummy at the right end of the PMOS X and Z array, so a source dummy is
placed at the fourth gate from the left and an x dummy at the fourth gate
from the right. The array's 39 gates then put the X and Z centroids both on
the centre gate.

.. image:: plots/layout_switch_quad.png

.. image:: plots/layout_ccii.png

.. image:: plots/layout_lo_buffer.png

.. image:: plots/layout_if_load.png

.. image:: plots/layout_bias.png

Two rules of the kit that the DRC deck does not check as written are
measured by ``make kit-rules`` on the five cells in the CI run of commit
63f4a30. The latch-up tie distance (LU.b) is 1.44 um in switch_quad,
lo_buffer and if_load, 2.44 um in bias and 3.44 um in ccii, against 20 um.
The closest spacing beside a wide line (Mn.e) is 0.245 um on Metal3 in ccii
and if_load, against 0.24 um, and 0.250 um on Metal1 in bias, against
0.22 um. The kit's
deck checks that spacing with a shielded test that lets two wide lines
0.22 um apart pass, so the measured figure stands in for it.

11. Verification
----------------

``bash .ci/run`` builds the netlists and layouts, runs the Python tests and
the kit-rule measurement, and ``signoff run`` on signoff/blovey.toml and on
the five block configurations (signoff/lo_buffer.toml, switch_quad.toml,
ccii.toml, if_load.toml and bias.toml). The planted faults below are applied to a copy of the
project by signoff and must be caught.

=====================  ============================================  ===========================
fault                  slip                                          caught by
=====================  ============================================  ===========================
quad_missing_via       Via2 missing on the quad's lo_n gate bridge   LVS of switch_quad
ccii_miller_on_x       Miller capacitor returned to x in schematic   phase_margin_ccii
                       and layout
if_load_double_length  IF load resistors R1 and R2 at twice their    iip3_ss_hot (model)
                       length, drawn and in the schematic
if_load_rhigh          IF load resistors R1 and R2 on rhigh where    iip3_ss_hot (model)
                       rppd is needed, drawn and in the schematic
=====================  ============================================  ===========================

In the CI run of commit 63f4a30 the three faults of signoff/blovey.toml
were caught, in 1034 s. The Miller fault took the CCII margin to 40.5
degrees at ss_hot. The two load slips, planted in the layout script and the schematic
alike so that LVS still matches and the extracted load carries them,
lowered the model's IIP3 at ss_hot to -0.17 dBm (twice the length) and
-3.55 dBm (rhigh), against the 0 dBm of row iip3, which row iip3_ss_hot
holds at that corner alone so that each slip costs one model run (design
notes, 8.5). quad_missing_via belongs to signoff/switch_quad.toml, whose
cell has not changed since the CI run of commit 7d8067e, where LVS caught
it. In the CI run of commit 63f4a30 the spec check alone took 4293 s,
over the 30 minutes aimed at for the whole run, with 20 mismatch runs of the conversion bench and the
startup bench's 1400 ns runs (design notes, 9). The
Python tests cover the tone and phasor DFT with its coherence check (a tone
5.5 kHz off is refused), the cubic and pole fits (known values, a swapped
sign, a factor of two, both orders of the tones, the worse of two unequal
products in both orders, missing and garbled records), the start-up,
power-down and wake-up figures on records with known answers, and the
model against its own equations in Icarus, with en low and high.

12. Not done
------------

The items below were not done, or not met, and are listed in
signoff/pending where they gate a row.

* Wake-up takes 282.6 to 358.5 ns against 300 ns (section 6.2).
* The drawn LO buffer stalls at ss and 1.08 V, so the mixer is simulated
  with the LO buffer's schematic, which carries no wire loads (section 10).
* The CI run takes 90.9 minutes on 8 cores against an aim of 30 (CI run of
  commit 63f4a30).
* The kit deck's wide-line spacing check is shielded, and ``make kit-rules``
  stands in for it.
* The top level is not drawn, so Crf, Rs and the wiring between the cells
  are simulated with estimated wire loads. Extraction is capacitance only,
  and no wire resistance or inductance is modelled.
* The noise figure is an estimate from .noise with the quad held, not a
  periodic noise analysis.
* Mismatch is simulated only for the offset and the gate drift at tt, and
  for the conversion gain at ss_cold and ss_cold_lowrc.
* The IF response plot predates the 0.3 pF gate coupling; the held-quad ac
  bench does not contain the LO buffer.
* The 4.1 dB gap between the two third-order products at ff_hot was not
  traced to a node.
* ``make twotone-levels`` was not rerun with ss_hot or the tones' rise.
* The quadrature mode's LO cell (lo_quadrature) is not started.
