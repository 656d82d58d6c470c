.. ============================================================================
.. design_notes.rst        Design failures met, with cause and fix
.. ============================================================================

Blovey design notes
===================

Each entry is a failure met while designing, its cause and its fix. Block
figures come from the block testbenches that were run while each cell was
sized (plain ngspice, schematic); mixer figures name the project bench and
corner.

1. CCII
------

1.1 Low phase margin with the planned compensation
   With 0.9 pF and 300 ohm the follower loop had 41 degrees at tt in the block
   testbench. The nulling zero sat far above crossover and the load-mirror pole
   cost phase. Rz was raised to 800 ohm (zero near crossover), the mirror load
   shortened from 1.5 um to 1 um, and Cc raised to 1.5 pF.

1.2 Zx of 59 ohm at 25 MHz
   Zx rises with frequency as 2 pi f (Cc + C1) / (gm1 gm2), and the first-stage
   node carries about 0.85 pF because the Z-copy gates are Miller-multiplied
   from z. A 320 uA tail, a wider pair in weak inversion and 250 uA in the X
   stage brought Zx to 42 ohm at tt in the block testbench.

1.3 Systematic offset of -5.9 mV at ff_hot
   The NMOS X gate did not sit at the mirror diode's voltage, since the two had
   different lengths. The load was resized (16u/1u against the 24u X device),
   leaving -2.0 to +1.25 mV over the corners.

1.4 X-stage quiescent current 24 % high
   The nbias mirror in the PMOS replica sees a higher Vds than its diode and
   copied 24.7 uA. The replica ratio was set to 1/10 to land near 250 uA.

1.5 Current transfer below k = 2.5 (not fixed)
   The 0.3 um Z copies' output conductance shunts the load, so the transfer is
   2.12 to 2.27. The loss was recovered by raising RL (see 3.2).

1.6 Mismatch samples that did not change
   ngspice's mc_source did not redraw the mismatch, so ten samples were
   identical. Each sample is now its own run with its own seed.

1.7 Input pair in triode when hot at low supply
   The pair's drains sit at the load's Vgs, so their room is V_Y plus the
   pair's Vsg less that Vgs. With the 16u/1u load at sf_hot_low the pair had
   0.12 V against a Vdsat of 0.16 V and Zx was 65.3 ohm (ac bench, crossings).
   The load is now 24u/0.5u, about 90 mV lower in Vgs, which leaves the pair
   0.20 V there. The NMOS X device was widened to 40 um so that it carries its
   quiescent current at the new Vgs and n1 stays within 20 mV of d1, and its Z
   copy to 100 um. The smaller load with its higher gm/I raised the output
   offset at tt to -47.6 to 44.8 mV (mean and 3 sigma, offset bench), against
   -37.8 to 39.1 mV. A 28u/0.8u load would recover part of it at a cost of
   4 degrees of phase margin and was not taken.

1.8 Quasi-floating gate settled in 1.4 us
   The 200 kohm rhigh on 1.5 pF gave a time constant near 0.4 us, and three
   effects made it worse. The loop moves n1 against pg, so the capacitor
   charges about 1.5 times slower than the high-pass corner suggests. The
   rhigh value spreads from 159 kohm (ff_hot) to 354 kohm (ss_cold). At
   ss_cold the replica node pq overshoots by up to 0.2 V until nbias arrives,
   about 50 ns after the ramp, and pg follows it. R1 is now 31 kohm of rppd
   on 1.35 pF, which puts the corner at 2.3 to 3.2 MHz. Held two-tone runs
   with R1 from 28 to 100 kohm gave IM3 within 1 dB of each other, so the
   class-AB drive at the IF does not depend on the corner in this range. The
   slowest node at ss_cold is still pg, because of the pq overshoot.

   The startup bench now gives the settling times below, with an end drift of
   0.02 mV or less.

   =============  ==========
   corner         settle_ns
   =============  ==========
   tt             122.0
   ss_cold        231.0
   ss_cold_lowrc  194.2
   ff_hot         154.3
   =============  ==========

1.9 Third-order products of the transimpedance path
   A two-tone transient of the held CCIIs and IF load (25 and 31.25 MHz,
   40 uA per tone into each X node) gave -66.9 dBc at tt in the first cut,
   -95 dBc with the Z nodes held at a fixed voltage and -119 dBc with ideal
   copies of the X currents. The products come from the Z copies' output
   conductance, which the even-order part of the class-AB currents modulates
   while z swings. An ideal common-mode hold made it 3.6 dB worse, so the
   6.25 MHz common-mode product partly cancels the direct term. A lower
   overdrive on the NMOS X device and its copy (see 1.7) gave 4 to 8 dB.
   Longer X devices and copies (0.4 to 0.5 um at the same overdrive) gave no
   more at the same gate area and raised Zx. The coupling of C1 has a broad
   optimum near 1.35 to 1.8 pF, and 1 pF was 3 dB worse.

   The table gives the larger of the two products (18.75 and 37.5 MHz) against
   the mean tone (about 0.12 V per tone at the output).

   =============  ==========  ==========
   corner         first cut   now
   =============  ==========  ==========
   tt             -66.9 dBc   -72.8 dBc
   ss_cold        -63.6 dBc   -71.8 dBc
   ss_cold_lowrc  -66.9 dBc   -73.6 dBc
   ff_hot         -69.3 dBc   -73.5 dBc
   =============  ==========  ==========

1.10 Held two-tone window read the gate's start transient
   With the faster quasi-floating gate, the start of the tones leaves a
   transient at pg with a time constant near 60 ns, which leaks into the
   third-order bins of a window that starts 35 ns after the tones. It read up
   to 10 dB too good and favoured a smaller C1. The figures in 1.9 use a window
   from 435 to 595 ns. The whole-mixer two-tone bench has the same 35 ns
   settling. At tt with -25 dBm tones it read an IIP3 of 3.75 dBm, against
   5.30 dBm from a window at 435 to 595 ns of the same run (the first cut read
   1.92 and 1.54 dBm; all four with the LO 1 ppm fast of 4.5). The window of
   the whole-mixer two-tone run, now benches/model/front.sp, opens at 100 ns
   (see 4.3).

1.11 Zx margin for the layout
   After 1.7 the worst Zx was 48.5 ohm (ss_hot_low). Rz was raised to
   1.3 kohm, which moves the zero down to crossover and adds about 5 degrees,
   and Cc was lowered to 0.87 pF. The worst Zx is now 44.8 ohm with at least
   65.9 degrees. The replica M10 was widened to 5.25 um, which sets 250 uA in
   the X stage at tt (it was 261 uA) and pays for the higher current of the
   wider NMOS Z copy.

2. LO buffer
------------

2.1 Chain did not toggle with a small first stage
   A 0.5u/1u first stage driven by about 0.33 V around its trip point slewed and
   never switched. The first stage is now wider than the second.

2.2 Idle pull skews the duty cycle
   The weak pull that parks the chain with its outputs high shifts the
   first-stage average by about 30 mV, which the DC-coupled chain turns into a
   duty error. The P/N ratios of stages 2 and 3 re-centre it at tt. The duty is
   still 52 to 55 % over the corners.

2.3 Gate bias sagged at the LO start
   Both gates drew more current through Rg than a 40 uA replica supplied. The
   replica now carries 80 uA with no bypass on gate_bias.

2.4 Stuck at ss_cold with the tt sizes
   The gate swing fell to 0.05 V peak-to-peak. The chain was widened, which
   raised the idle current (0.79 mA at tt, 2.3 mA at ff_hot in the block
   testbench).

2.5 Gate averages still moving in the conversion window
   In the first mixer runs (conversion bench, tt) the quad gate averages moved
   by 289 mV across the window. The LO sources started at -0.35 V, so the
   input coupling capacitors held the wrong charge, and the output coupling
   capacitors held the idle-state charge. The LO sources now start mid-edge at
   0 V, their own average, the drive nodes are preset to 0.6 vdd, Rg was
   lowered from 10 kohm to 5 kohm, and the window starts after 35 ns. The drift
   is now below 10 mV at every corner (row gate_bias_steady).

2.6 Slow corners slew-limited
   At ss_cold_lowrc every stage output is a triangle and the drive node swings
   only 0.40 to 1.12 V, so the gates swing 0.66 V peak-to-peak and Ron is near
   114 ohm (the conversion deck at ss_cold_lowrc, run to 100 ns outside CI).
   The cause was an offset, not a lack of drive (see 2.7).

2.7 Slow-corner slew came from the first stage's offset
   The idle pulls and the unequal stage ratios left the first-stage output
   off the second stage's trip point, so the chain slewed at ss_cold_lowrc.
   Larger later stages made it worse and stalled the chain. Each first-stage
   input is now biased through 10 kohm from a shared replica of the first
   inverter, which centres it on its trip point at no extra power. The gain at
   ss_cold_lowrc rose from 11.68 to 12.70 dB (conversion bench, schematic),
   and to 11.69 dB with 30 fF more on each gate line, against 10.53 dB before.
   The spread over the four locked corners fell from 3.1 to 1.96 dB.

2.8 Chain stalls on a few millivolts of input offset at ss_cold
   A pull of 20 to 25 mV on the first-stage input stalled the chain at
   ss_cold, and a replica skewed by 12 mV cost 1.2 dB at ss_cold_lowrc, so
   resistive idle pulls cannot set the LO-absent state.

2.9 Rest state flipped under mismatch
   In 8 mismatch samples at tt, 5 of 16 drive nodes rested low with the LO
   absent, which would put a gate near 1.84 V on the first LO edge. A small
   LO-absent detector (sense capacitors from both LO inputs, M17 and M27
   against a replica M5) now clamps the second-stage outputs low while the LO
   is absent, so both drives rest high. The first inverter still idles near
   its trip point, so the LO-absent supply current is about unchanged (4.18 mA
   at tt, startup bench).

2.10 A true off state delays the LO start
   Detector versions that also switched off the first stage brought the
   LO-absent current to 3.5 mA at tt, but the gates then needed 12 to 20 ns to
   recover after the LO started, and the gate drift in the conversion window
   rose to 24 to 89 mV at ss_cold. They were not kept.

2.11 Gate bias at threshold cost gain
   Biasing the gates nearer threshold lowered the overlap of the two switches
   of a pair but raised their on-resistance by more. At 2.5 uA/um in the
   replica the gain fell 0.6 dB at ss_cold_lowrc and 0.3 dB at tt, and at
   1.25 uA/um by 1.2 and 0.6 dB, so the replica stays at 5 uA/um.

2.12 Series switches for the idle state collapse the swing
   A footer or header device in the first or second stage took the ss_cold
   swing from 0.80 V to 0.33 to 0.46 V peak to peak, so none is used.

2.13 Running gate peak over 1.5 V at ss, -40 C, 1.32 V
   At ss_cold_high (crossings run) the running gate peak was 1.557 V. The
   replica puts the gate bias near 1.0 V there, and the 0.8 pF output
   coupling passed 88 % of a 1.32 V swing onto the gate. Three attempts were
   run on the row lo_gate_peak_high_supply (conversion bench, extracted core).

   ==  ===============================  ==========  ==================================
   no  change                           gate peak   gain cost
   ==  ===============================  ==========  ==================================
   1   replica at a quarter current     1.507 V     LO buffer block runs only, see 2.11
   2   coupling 0.8 to 0.45 pF          1.518 V     10.69 dB at ss_cold and 85 C
   3   coupling 0.8 to 0.3 pF           1.481 V     10.55 dB at ss_cold and 85 C
   ==  ===============================  ==========  ==================================

   The third is kept. It lowered the gain by 0.35 dB at tt (13.996 dB) and at
   ss_cold_lowrc (11.77 dB), and the power at tt to 6.98 mW, in the same
   runs. The gate-bias recovery time constant fell from 2.7 ns to 1.2 ns.

2.14 Stage-1 footers for power-down stalled the chain
   The power-down pin stops each chain with a footer under the stage-1 NMOS
   and a small pull-up on its output. At twice the stage-1 NMOS width the
   footer left 0.047 V of gate swing at ss_cold (lo_swing block bench on the
   schematic, against 0.70 V without it), as 2.12 found for the idle state.
   At four times (30 um) it gave 0.60 V at ss_cold and 0.50 V at
   ss_cold_lowrc, where the mixer then converted at 8.59 dB (conversion
   bench, four cells extracted). The footers are now eight times the stage-1
   NMOS (60 um) and the replica's eight times M4, which gave 0.81, 0.76 and
   0.81 V at ss_cold, ss_cold_lowrc and ss_hot (lo_swing, schematic). Their
   drains hold each stage-1 source steady at 5.5 GHz.

2.15 Drawn LO buffer stalls at ss and 1.08 V (three attempts, not fixed)
   Drawn, the stage nodes carry 15 to 25 fF of wiring each (stage2_p 24.7,
   stage1_p 21.6, drive_p 19.1, input_p 15.5 fF), mostly between the finger
   stripes of the devices themselves and their gate bars, against the 5 fF
   that the schematic carried. The extracted cell swings the gate by 0.028 V
   at ss_cold (signoff run signoff/lo_buffer.toml), and the mixer with it in
   place converted at -16.6 dB at ss_cold and 0.65 dB at ss, 85 C, 1.08 V
   (conversion bench, signoff sim with the drawn LO buffer, footers then at
   four times, 2.14). Stage 1 swings
   0.23 to 0.95 V, but stage 2 cannot pull its output up within the half
   period and stays below 0.37 V, so the last stage rests high. The attempts
   below used the schematic with the extracted loads added on the four
   stage nodes, in the lo_swing bench at ss_cold.

   ==  ===========================================================  ==============
   no  change                                                       gate swing
   ==  ===========================================================  ==============
   1   every stage scaled by 1.5 to 2, or stage 3 scaled down       0.009 to 0.08 V
   2   stage-2 ratio 2.0 to 3.5 against stage 1's 2.0               0.025 to 0.03 V
   3   stage 2 AC coupled (0.15 pF) and biased at its own trip by   0.18 to 0.24 V
       a replica through 10 kohm
   ==  ===========================================================  ==============

   With the input coupled and biased, stage 2 still gained only 0.5 at
   5.5 GHz (0.26 V out for 0.51 V in), so an inverter chain of this kind
   cannot drive the quad at ss and 1.08 V with drawn wiring. The mixer's
   benches keep the LO buffer's schematic, which no longer carries wire
   loads, and both the block row and the mixer with the drawn cell stay in
   signoff/pending.

   Redrawn with the chain of 2.16, the stage nodes carry 16 to 22 fF
   (in3_p 17.9 fF), and the cell swings the gate by 0.149 V at ss_cold,
   0.884 V at tt and 1.015 V at ff_hot (signoff run signoff/lo_buffer.toml,
   extracted). The mixer with it in place converted at 2.50 dB at ss_cold
   and 6.46 dB at ss, 85 C, 1.08 V (conversion bench, signoff sim with the
   drawn LO buffer). On the schematic of 2.16 with these loads added, the gate
   swung 0.08 V at ss_cold, 0.07 to 0.24 V with every stage AC coupled and
   up to 0.26 V with stages 1 and 2 twice as wide (lo_swing, nominal
   sample), so the drawn chain needs less wiring on its stage nodes.

2.16 Chain stalled under mismatch at ss and -40 C
   Only the first inverter of each chain was held at its trip point, by a
   shared replica through 10 kohm, and stages 2 and 3 were DC coupled. The
   mismatch between the replica and each first stage, and between the
   trip points of the stages, moved the duty of every stage output until
   stage 2 no longer reached stage 3's trip within a half period. With the
   mismatch models at ss_cold the LO buffer alone swung each gate by 0.34 to
   0.85 V over 20 samples, six of them under 0.6 V (lo_swing, schematic). In
   the worst sample the first stage swung 0.12 to 1.12 V around 0.64 V,
   stage 2 sat low for most of each period and the drive node moved only
   from 0.74 to 1.15 V. The mixer converted at 6.91 to 13.43 dB over 10 samples,
   two of them under 10 dB (conversion bench, signoff sim at ss_cold, four
   cells extracted, LO buffer schematic, before the change). Row
   conversion_gain_mismatch now holds every sample at ss_cold and
   ss_cold_lowrc to 10 dB.

   Each first stage is now biased through 10 kohm from its own output, and
   stage 3 is AC coupled from stage 2 through 0.39 pF and biased through
   10 kohm from its own output, so that no stage passes the offset of the one
   before it to the next. The replica is gone. The chains below were run on
   the schematic in the lo_swing bench at ss_cold over 20 mismatch samples.

   ==  ===========================================================  ==============
   no  change                                                       gate swing
   ==  ===========================================================  ==============
   1   stages 2 and 3 AC coupled (0.15 pF) and self-biased,         0.58 to 0.61 V
       replica kept on stage 1
   2   stage 2 alone AC coupled and self-biased                     0.70 to 0.75 V
   3   stage 3 alone AC coupled and self-biased                     0.70 to 0.78 V
   4   as 3, with stage 1 self-biased from its own output (kept)    0.69 to 0.73 V
   ==  ===========================================================  ==============

   The fourth has the least spread. Stage 3's self-bias runs through a
   transmission gate (M33, M34), so that with en low its input can be held
   at vss and drive_p rests high with no current in R12. The LO-absent
   detector now holds the stage 3 inputs low in place of the stage 2 outputs.
   In the mixer the fourth converted at 11.93 to 12.58 dB over 10 samples at
   ss_cold and 11.20 to 11.88 dB at ss_cold_lowrc (conversion bench, signoff
   sim, four cells extracted). Each drive node now runs at 50 % duty around
   half the supply, so the gates' high level fell and the gain dropped by
   0.3 to 0.7 dB against the DC-coupled chain (10.94 dB at ss, 85 C, 1.08 V
   with bcs passives). The switch replica M2 was narrowed from 16 um to
   9 um, so that it runs at 9 uA/um. That raised the gate bias and gave
   12.97, 12.38 and 11.64 dB at ss_cold, ss_cold_lowrc and that point, with
   a running gate peak of 1.458 V at ss, -40 C, 1.32 V (nominal samples, same
   bench). Section 4 of the datasheet gives the figures of the CI run.

3. IF load and bias
-------------------

3.1 Trim device could not turn off at ff_hot
   A PMOS trim device driven directly by the PMOS-input amplifier needs about
   1 V on its gate, above the amplifier's 0.65 V output range. The amplifier now
   drives an NMOS whose current a 1:4 PMOS mirror returns to the centre node.

3.2 Centre current and load resistance
   The planned single 200 uA source cannot cover 50 to 140 uA of imbalance on
   each side. A fixed 80 uA plus a trim mirror of 30 to 212 uA is used. RL was
   raised from 520 to 750 ohm after the first mixer runs gave 10.2 dB at
   ss_cold_lowrc (conversion bench), because the IF bandwidth had 280 MHz of
   margin.

3.3 CMFB margin with the load in common mode
   With 1 pF from each output to ground the margin was 40 to 55 degrees in the
   block testbench. About 4 kohm in series with the pole capacitor set a zero
   near the output pole.

3.4 Bias lines slow to settle
   With 10 uA diodes the bias lines, loaded by about 3 pF of gates, settled in
   500 to 740 ns. The diodes now carry 20 uA as two units at the same current
   density, with 0.5 pF bypasses and 2 pF on y.

3.5 Mirror ratio and y voltage
   The iref mirror copied 13 to 16 % high at ff_hot, so it is now 4 um long. The
   Y resistor is 11.9 kohm, which puts y at 0.250 V at tt.

3.6 Common-mode start-up slewed
   The 5 uA CMFB amplifier slewed 3.75 pF up from 0 V in 283 to 486 ns in the
   block testbench. The pole capacitor is split between vss and vdd, so the vdd
   ramp carries it near its final voltage.

3.7 Common mode settled in 296 ns at ff_hot
   In the whole mixer the CMFB loop crossed unity near 2 MHz (stability bench,
   every corner) and the output common mode needed 296 ns after the supply ramp
   at ff_hot (startup bench), against 300 ns. The amplifier tail was doubled to
   10 uA, the pole capacitance cut to 1.24 pF and the zero resistor raised to
   about 6.8 kohm. The loop now crosses near 10 MHz with 69 degrees or more, and
   the start-up settling at ff_hot fell to 105 ns.

4. Measurement
--------------

4.1 Gate drift read from LO-period means
   The first gate-drift figure averaged single LO periods on a 1 ps grid, where
   a period of 181.8 ps holds no whole number of samples. It now averages spans
   of 22 LO periods (exactly 4 ns) at both ends of the window.

4.2 Noise estimate missed the Z copies
   The first output-side pattern matched no Z-copy device, so their noise was
   not weighted. The pattern now names M8 and M9 of each CCII, and a test holds
   it.

4.3 Two-tone window opened during the start transient
   The whole-mixer two-tone bench first opened its 160 ns window 35 ns after
   the tones started. Across that window each quasi-floating gate of the
   first cut moved 6.7 mV and x_p 3.5 mV (tt, -25 dBm), and the lower and
   upper third-order products read -58.8 dBc together at -30 dBm, against
   -82.3 and -60.2 dBc from a window at 235 to 395 ns of a longer run of the
   same deck (plain ngspice, outside CI). The products did not grow 3 dB per
   dB for the same reason. The window now opens at 100 ns, after the faster
   gate of 1.8 has settled.

4.4 Start-up figure blind to the self-biased nodes
   The settling figure of the startup bench watched the output common mode
   and both X nodes, which loops hold. It now also watches both quasi-floating
   gates, y, nbias, pbias and the LO gate bias, and the post script names the
   slowest node on its error stream. With the first-cut CCII the figure rose
   from 104.8 to 303.3 ns at ff_hot, with an end drift of 1.1 mV.

4.5 LO period 1 ppm fast
   Every bench LO was a PWL repeated every 181.818 ps, typed to six figures,
   so the LO ran at 5.5000055 GHz and each IF tone sat 5.5 kHz below its
   nominal frequency. Over a 160 ns window such a tone turns 0.32 degrees
   and a single-bin DFT at the nominal frequency leaks it into the
   neighbouring bins at about -60 dBc, where the third-order products
   fall. That leak, not the mixer, made the product asymmetry at tt and the
   slow corners, the dip at -25 dBm and the "memory" of the earlier
   two-tone figures (sections 7 and 8 as first written). Every deck now takes its LO from
   benches/lo_source.inc, whose PWL times are written from one parameter
   lo_period = 1/5.5 GHz. Every tone read by DFT is read again over the
   window moved earlier and refused when its phase turns more than
   0.05 degrees across the window (blovey.measure.tone_phasors); tests hold
   that a tone 5.5 kHz off is refused, an exact one passes, and a -70 dBc
   product beside a tone is read within 0.1 dB.

4.6 Start-up run held to 5 ps steps
   The startup transient held a 5 ps step limit through all 900 ns and
   took 20 to 28 minutes a corner in the CI run of c1f390a, and it did not
   finish at five crossings. Most of its steps fall in the 400 ns with the
   LO running, where the PWL corners of the LO are breakpoints: with a 1 ns
   limit at reltol 1e-4 the run still wrote 139447 points, about 63 an LO
   period after the LO starts. The limit is now 1 ns, as the LO-absent
   span holds nothing faster than the bias loops, and the transient runs at reltol 1e-3
   (1e-4 in every other bench), which cut the points to 75576. At tt on the
   extracted core the settling time stayed 124.07 ns in both runs, the gate
   peak moved from 1.2998 to 1.2988 V and the end drift was 0.00005 mV
   (plain signoff sim runs of the startup bench, outside CI). The wall time
   of each corner in CI is given in section 9: 5 to 8 minutes.

4.7 Two-tone window opened while a single tone still settled
   With the LO exact, the products at -35 dBm grew only 2.2 to 2.8 dB per dB
   to -30 dBm at ss_cold, ss_cold_lowrc and ff_hot, with their angle 44 to
   47 degrees off the linear term. A plain ngspice run of the model bench's
   whole-mixer deck at ss_cold_lowrc with one -35 dBm tone (25 MHz IF, the
   second tone off) read the 18.75 MHz bin at -79.2 dBc in the bench's
   window from 100 to 260 ns, and at -89.3, -93.7 and -98.2 dBc in windows
   opened at 160, 200 and 260 ns: the tone's envelope was still settling,
   and that leak sat only 11 dB under the -30 dBm products there. A product
   counts only where the single-tone leak stands at least 20 dB lower. The
   window now opens at 240 ns (the run goes to 400 ns); section 7 gives the
   levels rerun with it.

4.8 Quasi-floating gates still settling in the two-tone window
   A 640 ns run of the model bench's whole-mixer deck, read over the window
   from 480 to 640 ns, was taken as the settled figure at tt, ss_cold and
   ff_hot (plain ngspice runs of the deck with the extracted cells of a
   signoff sim run of commit fad2bd2, one thread each, -30 dBm tones). The
   bench's own window from 240 to 400 ns read the products 0.53 and -0.12 dB
   off it at ss_cold, +0.07 and -0.51 dB off at ff_hot, and within 0.01 dB at
   tt. Earlier windows moved the products by 1 to 4 dB, with a sign that
   turned with the window's start.

   The slow node is the quasi-floating gate pg of each CCII (R1, 31 kohm,
   on about 1.8 pF). The cap between pg and the X-stage gate n1 starts at
   its operating-point charge, while the running mixer holds n1 at another
   average, and the charge moves only through R1: 80 to 110 ns at the slow
   corners and about 85 ns at tt. Two modes are set up at the start. The
   tones switched on at once leave a differential offset between the two
   CCIIs (0.11 mV on pg less pq at ss_cold, 40 ns in), which shifts the IF
   output's DC and leaks into the product bins. The LO start leaves a
   common-mode offset of 0.05 to 0.08 mV, which moves the gain of both
   tones together.

   The tones now rise over 72 ns as the integral of a 40 ns and a 32 ns
   rectangle convolved, whose spectrum is zero at 25 and 31.25 MHz. The
   differential offset fell to 0.0003 mV at every corner, and the 240 to
   400 ns window read the products within +0.015 and -0.039 dB of the
   settled figure at ss_cold, -0.08 and -0.06 dB at ff_hot and -0.13 and
   -0.12 dB at tt. A 20 ns raised-cosine rise, whose spectrum is not zero
   at the tones, cancelled the offset at ss_cold only and raised it at tt
   and ff_hot.

   The common-mode offset is still there with the rise. Starting both
   quasi-floating gates 0.35 mV above their operating point by .ic removed
   it at tt, and the window from 80 to 240 ns then read the products -0.29
   and -0.30 dB off the settled figure, against -0.88 and -0.74 dB without
   it. The offset varies between corners and would change with any fault or
   redesign of the CCII, so it was not taken, and the window stays at 240 ns
   (section 9).

4.9 Start-up run with 200 ns of LO
   The LO settles within 21 ns of its start at every locked corner, and the
   longer settling is that of the supply ramp. The startup transient now
   ends 200 ns after the LO start instead of 400 ns. At ss_hot the settling
   time stayed 209.99 ns, the LO settling 20.73 ns and the gate peak
   1.1057 V, and the end drift rose from 0.018 to 0.094 mV against its
   0.5 mV row, because the common-mode offset of 4.8 is still decaying (a
   signoff sim run of the startup bench at 900 ns, and the same deck run to
   700 ns in plain ngspice, commit fad2bd2).

5. Drawn core
-------------

5.1 Via2 end caps on the quad straps (M3.c1)
   The inner Metal3 straps of the quad ended flush with the last source and
   drain stripe, which left the Via2 cuts without their end cap. Each strap
   now runs 0.05 um past the last stripe.

5.2 Metal2 notch at the lo_p gate bar (M2.b)
   The lo_p line met the generator's gate bar beside a via pad and left a
   notch of about 0.155 um. The line now covers the last pad.

5.3 Magic exits 0 after a script error
   A Tcl error stops the script but not Magic's exit status. Each script
   writes its GDS last, and make fails when the file is missing.

5.4 Resistor marks
   Magic writes rppd and rhigh without EXTBlock and rhigh without nSD, which
   the kit's DRC deck and LVS need. blovey/resistor_marks.py adds them to the
   GDS after Magic writes it. R1 of the CCII is three 40 um rppd segments
   whose marks came out 0.12 um apart (EXTB.b), so gaps under 0.31 um between
   marks are filled.

5.5 Dummies counted as devices in LVS
   The CCII's dummy fingers first had their gates on n1 or pg, so LVS counted
   them. Each dummy gate is now tied to its own stripe, so the device is
   shorted and dropped.

5.6 Guard rings of unequal height (CntB)
   Abutting rings of different heights left contact bars short of the rule.
   The mirror, M10 and M11 each have their own ring 0.8 um from the next.

5.7 Wiring capacitance of the multi-finger devices
   The extracted CCII carries 418 fF of wiring, 107 fF of it on n1, mostly
   between the finger stripes (n1 to tail and n1 to vss). The follower loop
   keeps 69 degrees or more at the locked corners with it (stability bench,
   extracted CCII).

5.8 Power-down switch moved the CCII column
   M12 first entered the span that centres the CCII column, which shifted
   the PMOS row against the risers and joined pq to x and pg to vss in LVS.
   M12 and M13 now stand outside that span, beside M10.

5.9 Vias under 0.2 um write no cut
   In the IF load every Metal4 riser onto a 0.3 um Metal3 line was open (30
   nets in the layout against 18), and in the LO buffer resistor heads and
   gates were open. Magic writes a cut only where 0.19 um and a 5 nm border
   fit, so every via area is now at least 0.2 um on a side.

5.10 Generator Metal2 beside small gate pads (M2.b, M2.d)
   For fingers of 0.5 um and less the generator puts Metal2 stripes 0.12 um
   from the gate pads, and single-finger gate bars fall under the Metal2
   minimum area. Such devices are drawn without Metal2 on their stripes, with
   the script's own Via1 and Metal2, and single gate bars get a Metal2 stub.

5.11 Neighbouring wells of one net (NW.b)
   Wells of vdd devices 1.2 um apart at their rings came within 0.28 um of
   each other (bias) and 0.5 um (LO buffer). One NWell is painted across the
   gap.

5.12 Timer nets joined by a capacitor drop
   C4's top-plate drop in the bias cell first landed on the late_b riser and
   LVS merged timer with late_b. The drop now runs on the line of M13's drain
   riser, which is on the timer net.

6. Crossings
------------

Each block's shortest bench was run once at the crossings of the supply,
temperature and process ranges by ``make crossings`` (crossings/crossings.toml,
outside CI), with the extracted quad and CCII and the other leaves as
schematics, the 0.3 pF LO coupling of 2.13, the LO at exactly 5.5 GHz (4.5)
and the startup transient of 4.6. All four benches come from one signoff sim
run of commit 14f5016 with three jobs. The table gives the worst CCII of the
two, the lower of the two CMFB margins, the highest quad gate voltage with the
LO running (conversion) and over the supply ramp, idle state and LO start
(startup), and the settling time of the locked start-up row with every node
of its description.

=================  =======  =======  ========  ========  =======  ========  ========  ========
crossing           Zx       IF BW    PM ccii   PM cmfb   gain     gate      gate      settle
                   (ohm)    (MHz)    (deg)     (deg)     (dB)     running   start     (ns)
                                                                  (V)       (V)
=================  =======  =======  ========  ========  =======  ========  ========  ========
ss_cold_high       26.8     356.8    71.5      73.6      15.31    1.481     1.478     133.1
ss_hot_low         47.3     323.2    72.4      84.8      10.56    1.109     1.106     210.0
ff_hot_low         41.7     386.2    67.7      78.2      12.49    1.111     1.112     133.1
ff_hot_low_wcs     44.2     340.2    71.1      84.2      13.10    1.180     1.176     186.5
ff_cold_high       24.0     462.7    69.9      63.0      14.93    1.298     1.293     128.3
sf_hot_low         44.6     373.2    68.2      80.6      11.99    1.184     1.184     140.3
fs_hot_low         42.8     380.6    67.3      78.5      12.06    1.113     1.112     142.1
sf_cold_high       26.5     360.5    71.4      73.0      15.36    1.453     1.450     138.6
fs_cold_high       26.0     362.6    70.9      72.9      15.34    1.409     1.405     141.8
=================  =======  =======  ========  ========  =======  ========  ========  ========

Names give the process, the temperature (cold -40 C, hot 85 C) and the supply
(low 1.08 V, high 1.32 V). Passives are wcs for the ss, sf-cold and fs-cold
crossings and bcs for the others, except ff_hot_low_wcs. Every crossing meets
every row of the four benches. The gate drift across the conversion window
stayed at 0.022 mV or less and the end drift of the start-up run at 0.018 mV
or less. The startup bench took 5 to 6 minutes a crossing on three shared
cores, against 20 to 28 minutes a locked corner with its earlier 5 ps step
limit.

Two cases are kept as project rows on the locked corner ss_cold with ``at``:

* The running gate peak is highest at ss_cold_high, 1.481 V against the
  1.5 V lv limit, with 1.453 V at sf_cold_high. At -40 C the switch replica
  puts the gate bias near 1.0 V, and the coupling passes most of a 1.32 V
  swing. With the earlier 0.8 pF coupling it reached 1.557 V there; a
  replica at a quarter of its current still gave 1.507 V (LO buffer block
  runs), and a bias nearer threshold costs gain at every corner (2.11), so
  the coupling went to 0.3 pF (2.13). Row lo_gate_peak_high_supply holds the
  case.
* ss_hot_low gives the least gain of every run, 10.56 dB, with 0.56 dB of
  margin. It is now the fifth locked corner, ss_hot, where every locked row
  holds it, and it has left crossings/crossings.toml.

Zx at sf_hot_low fell from 65.3 ohm (first cut, schematic) to 44.6 ohm with the
extracted CCII, and at ff_hot_low from 51.7 to 41.7 ohm (see 1.7).

7. Linearity
------------

``make twotone-levels`` runs the model bench, whose whole-mixer run is the
transistor two-tone run (benches/model/front.sp), at -35, -30 and -25 dBm
per tone at every locked corner, and at 85 C at tt, ss_cold and
ss_cold_lowrc (the ``at`` of the project's rows): one signoff sim run of
commit d9411a4 with six jobs, the extracted quad and CCII, the LO at exactly
5.5 GHz, 0.3 pF LO coupling, a 160 ns window that opens at 240 ns (4.7).
The first table gives IIP3 on transistors from the mean of both
fundamentals over the worse of both third-order products, and the
conversion gain of the -30 dBm run.

======================  =========  =========  =========  ========
corner                  -35 dBm    -30 dBm    -25 dBm    gain
                        (dBm)      (dBm)      (dBm)      (dB)
======================  =========  =========  =========  ========
tt                      +6.48      +6.33      +5.61      13.95
ss_cold                 +2.71      +3.12      +2.93      12.27
ss_cold_lowrc           +2.95      +3.66      +3.59      11.74
ff_hot                  +6.32      +6.36      +6.04      13.91
tt, 85 C                +6.07      +5.90      +5.15      13.38
ss_cold, 85 C           +1.78      +1.99      +1.87      10.50
ss_cold_lowrc, 85 C     +2.30      +2.52      +2.45      10.14
======================  =========  =========  =========  ========

The second table gives the growth of the lower (18.75 MHz) and the upper
(37.5 MHz) product between levels, in dB per dB of tone power, and both
products at -30 dBm relative to the mean fundamental.

======================  ===============  ===============  ===================
corner                  -35 to -30 dBm   -30 to -25 dBm   IM3 at -30 dBm
                        lower / upper    lower / upper    lower / upper (dBc)
======================  ===============  ===============  ===================
tt                      3.06 / 3.00      3.29 / 3.21      -72.7 / -73.2
ss_cold                 2.81 / 2.98      3.08 / 3.08      -66.4 / -66.3
ss_cold_lowrc           2.70 / 2.81      3.02 / 3.03      -67.4 / -67.4
ff_hot                  2.98 / 3.23      3.13 / 3.31      -72.7 / -77.5
tt, 85 C                3.07 / 3.05      3.30 / 3.30      -71.8 / -73.0
ss_cold, 85 C           2.92 / 3.01      3.05 / 3.06      -64.0 / -64.4
ss_cold_lowrc, 85 C     2.91 / 3.00      3.03 / 3.04      -65.1 / -65.5
======================  ===============  ===============  ===================

Every product grows within 0.5 of 3 dB per dB between each pair of levels,
so all three levels lie in the cubic region; the growth above 3 between
-30 and -25 dBm at tt and ff_hot, and the fall of the intercept there, are
a fifth-order term joining the cubic. The rows are judged at -30 dBm, the
level of the conversion-gain row. The least intercept on the locked corners
is +3.12 dBm at ss_cold, and the least of all +1.99 dBm at ss, 85 C,
1.08 V (now the locked corner ss_hot), with 1.8 to 2.0 dB of margin at the
three levels.

The two products stand within 0.6 dB of each other at tt, ss_cold and
ss_cold_lowrc, and 1.2 dB apart at tt, 85 C, against 3.5 to 7 dB in the
figures made with the LO 1 ppm fast: that asymmetry of finding 12 and the dip
at -25 dBm came from the leak of 4.5 and are withdrawn. At ff_hot the lower
product stands 4.7 dB above the upper one at -30 dBm (5.9 and 3.8 dB at -35
and -25 dBm), with both growing close to 3 dB per dB. A single -35 dBm tone
left -100.0 and -105.7 dBc in those bins at ff_hot (plain ngspice run of the
same deck, window at 240 ns), 27 and 28 dB under the -30 dBm products, so
that asymmetry is the mixer's, most likely a second-order product at
f2 - f1 meeting the tones in a stage whose response differs at 18.75 and
37.5 MHz. It was not traced to a node. With the window at 100 ns the single tone left -83.3 dBc there and
the lower product read 4 dB lower, which hid it.

The model bench's run at ss_cold_lowrc and 85 C (ss, 85 C, 1.08 V with bcs
passives) gave 10.14 dB of transistor gain at -30 dBm, the least of any run
and 0.14 dB over the conversion-gain limit. That point is not among the
crossings of section 6, whose ss_hot_low has wcs passives. The conversion
bench there gave 10.19 dB (signoff sim of the conversion bench at
ss_cold_lowrc with temp=85, commit d9411a4), and row conversion_gain_hot_low
holds that point (ss_hot holds ss_cold at 85 C).

8. Model
--------

8.1 Held two-tone window read the charging of the widened Crf
   With Crf widened 221 times, the held front end charges through the source
   with a time constant near 40 ns. A window from 40 to 200 ns read the tail
   as third-order products: g3 was +0.047 A/V^3 at 55 degrees from the
   linear term and grew 1 dB per dB of drive (model bench, tt). Windows
   moved later converged after 280 ns to -0.0023 A/V^3 at about 30 degrees.
   The held runs now open their window at 300 ns.

8.2 The complex mean of the two products lost the transimpedance cubic
   In the held CCII and IF load run the two products turned about 110
   degrees in opposite senses from the linear term, so their complex mean
   lost about 8 dB, and the model gave IIP3 of +5.4 to +8.3 dBm (model
   bench, four corners, 0.8 pF gate coupling). The fit then kept the mean
   size of both products with the sign of their in-phase part. That run was
   read as a node with memory near f2 - f1; it was made with the LO 1 ppm
   fast (4.5), and the reading is withdrawn. The held runs were retired by
   8.4.

8.3 Held drive at the running port voltage
   The held path passes about pi/2 times the running Gc (0.6 to 1.9 dB under
   2/pi over the corners), so at equal port voltage its X nodes carry more
   current than the running mixer's. The held tones were set so that the
   X current per tone equalled the running one at -25 dBm, within 0.5 dB, and
   G3 was referred to the running port voltage by (Gc / g1)^3. The held
   front end was retired by 8.4.

8.4 Model IIP3 optimistic at the slow corners (three attempts)
   With G3 from the held front end (gates at vdd), the model of the CI run of
   commit c1f390a gave +5.43, +4.71, +6.22 and +5.65 dBm at tt, ss_cold,
   ss_cold_lowrc and ff_hot. With the LO exact the transistors gave about
   +5.3, +2.3, +3.4 and +5.7 dBm (worse product, -32 dBm tones, design
   review finding 19), so the model was 2.4 to 2.8 dB high at the slow
   corners, where held gates understate the Ron modulation of the running
   switches. Row model_iip3_fidelity holds the model within 1 dB of the
   transistors, both on the worse product of the same -30 dBm run.

   Attempt 1, the held front end as landed: 2.39 dB high at ss_cold_lowrc
   in the CI run of c1f390a, against a transistor bench that still read the
   leak of 4.5.

   Attempt 2 (commit 4ffa6ec): the model bench's whole-mixer run became a
   two-tone run with the X currents probed, G3 the cubic of the X current
   over the RF-port voltage, and r3 still from the held transimpedance run.
   The model was 6.57 dB high at tt and 1.24 dB low at tt, 85 C (plain
   runs of the model bench). The X current's products turn tens of degrees
   from its linear term in opposite senses (8.6), and the held
   transimpedance cubic did not cancel that turn as the running one does.

   Attempt 3 (commit 987e2f5): the cubic of the whole running chain, taken
   from the IF output over the RF-port voltage (a and c of v = a v_port +
   c v_port^3) and referred to the X current through Gc, G3 = Gc c / a;
   the transimpedance stage keeps only r1 and its pole. With the window at
   100 ns the error was +0.04 to +0.42 dB over the four corners. With the
   window at 240 ns (4.7) it is given below for the -30 dBm runs of
   section 7 (make twotone-levels on commit d9411a4), the error being model
   less transistors, both on the worse product.

   ======================  ========  ===========  ==========  ===========  ==========
   corner                  model     transistors  error       G3           G3 turn
                           (dBm)     (dBm)        (dB)        (A/V^3)      (deg)
   ======================  ========  ===========  ==========  ===========  ==========
   tt                      +6.45     +6.33        +0.11       -9.92e-4     2
   ss_cold                 +3.14     +3.12        +0.03       -1.56e-3     17
   ss_cold_lowrc           +3.67     +3.66        +0.01       -1.50e-3     16
   ff_hot                  +7.38     +6.36        +1.01       -8.44e-4     24
   ss_cold, 85 C           +2.08     +1.99        +0.10       -1.45e-3     9
   ======================  ========  ===========  ==========  ===========  ==========

   The model's two products were equal, at the mean size of the
   transistors' two, so its error was about half the gap between the
   transistors' products in dB: 1.01 dB at ff_hot, where that gap is
   4.7 dB, past the row's 1 dB.

   Attempt 4 (commit fad2bd2): the cubic takes the size of the worse
   product, with the sign of the mean in-phase part
   (blovey.model_fit.cubic), so the model's IIP3 is that of the worse
   product, the figure that every IIP3 row reads. The table gives the
   clean-clone CI run of commit 5b76193 (section 9), -30 dBm tones, the
   model against the transistors' worse and better products.

   ======================  ========  ===========  ===========  ==========
   corner                  model     worse        better       error
                           (dBm)     (dBm)        (dBm)        (dB)
   ======================  ========  ===========  ===========  ==========
   tt                      +6.39     +6.40        +6.64        -0.016
   ss_cold                 +3.06     +3.08        +3.45        -0.012
   ss_cold_lowrc           +3.61     +3.62        +3.92        -0.008
   ss_hot                  +2.09     +2.10        +2.18        -0.015
   ff_hot                  +6.43     +6.44        +8.50        -0.014
   ======================  ========  ===========  ===========  ==========

   Row model_iip3_fidelity holds at all five corners. The model is
   pessimistic for the better product by the gap, 2.06 dB at ff_hot and
   0.08 to 0.38 dB elsewhere. A model fitted at -30 dBm keeps its
   intercept at every level, while the transistors' moves 0.2 to 0.9 dB
   over -35 to -25 dBm (section 7).

8.5 Load slips that move the model's IIP3
   The IF load resistors at twice their length raise the transimpedance by
   about half (3.5 dB of gain at tt), and the output cubic with it. In the
   CI run of commit c1f390a the held-front-end model fell to -0.28 dBm at
   tt, and row iip3 caught the fault. Once the model followed the
   transistors (8.4), the slip left the model's IIP3 at +0.15 dBm at
   ss_cold and +1.52 dBm at tt in the CI run of commit 2f85a06, and row
   iip3 at the four corners of that lock did not refuse it.

   With ss_hot locked and the cubic from the worse product, row iip3
   refuses the slip at ss_hot, by 0.22 dB. A second slip was planted that a
   gain in linearity would not hide: R1 and R2 of the IF load placed with
   the kit's rhigh symbol where the schematic needs rppd, about 3.9 kohm
   each instead of 750 ohm. At ss_hot the load's common-mode loop no longer
   holds the output at its set point (0.486 V against 0.541 V over the
   window with the load at twice its length, signoff sim runs of the model
   bench on planted copies of commit fad2bd2), and the mixer still converts. Both slips
   are aimed at row iip3_ss_hot, the model's IIP3 at ss_hot alone, so that
   each costs one model run in the faults. The table gives both slips at
   every locked corner: ss_hot from the faults of the CI run of commit
   5b76193, the other corners from signoff sim runs of the model bench on
   planted copies of the same commit.

   ======================  ===========================  ===========================
   corner                  twice the length             rhigh
                           gain / transistors / model   gain / transistors / model
                           (dB / dBm / dBm)             (dB / dBm / dBm)
   ======================  ===========================  ===========================
   tt                      17.43 / +1.39 / +1.35        20.44 / +0.23 / +0.15
   ss_cold                 15.62 / +0.23 / +0.20        18.94 / +0.04 / -0.05
   ss_cold_lowrc           15.32 / +0.88 / +0.86        18.54 / +0.45 / +0.38
   ss_hot                  13.99 / -0.18 / -0.22        17.06 / -2.67 / -2.76
   ff_hot                  17.56 / +2.08 / +2.04        20.08 / +0.22 / +0.15
   ======================  ===========================  ===========================

   The rhigh slip lowers the model's IIP3 by 3.1 to 6.3 dB against the
   unplanted run, and takes it below 0 dBm at ss_hot (-2.76 dBm) and
   ss_cold (-0.05 dBm). The design was not changed for either catch.

   Two other slips were tried when the fault was first chosen. Duplicating
   the 24 Z-copy fingers that drain on z in the extracted CCII raised the
   transimpedance by 2.5 dB and lowered the model's IIP3 at tt by 3.3 dB
   (held runs with the tt front end kept), but a real copy-ratio slip needs
   the drawn CCII redrawn. An R1 of the quasi-floating gate at a tenth of
   its length raised the model's IIP3 at tt to +25 dBm (held runs), because
   the transimpedance cubic changed sign and cancelled the front end's.

8.6 The X current's cubic and the chain's turn differently
   In the -30 dBm runs of section 7 the cubic of the X current over the
   RF-port voltage stands 21, 24, 19 and 2 degrees off its linear term at
   tt, ss_cold, ss_cold_lowrc and ff_hot, and the cubic of the whole chain
   at the output 2, 17, 16 and 24 degrees. The two differ at every corner,
   by an amount that depends on the corner, so the transimpedance stage
   turns the products by its own amount, and a cubic taken at X added to
   one from a held stage does not give the chain's (attempt 2 of 8.4 was
   6.57 dB off at tt). The model therefore takes the chain's cubic whole.
   The X current's cubic is still printed by the model bench on its error
   stream as the front end's share.

9. CI time
----------

One ``bash .ci/run`` on a clean clone of commit 5b76193 with an empty HOME,
on 8 cores, took 35.2 minutes (2112 s) and passed: SIGNOFF PASS on blovey,
ccii and switch_quad. The set-up, netlists, layouts, tests and kit rules
took about 40 s, blovey's spec check 1410 s, its three faults 659 s, and
ccii and switch_quad about 10 s each. The aim is 30 minutes, and the time
is listed in signoff/pending.

The table gives the wall time of each run of blovey's spec check, in
seconds, read from the run folders of that CI run. All runs shared the 8
cores, and signoff started them in the order of the rows, locked rows
first, so the model bench started at once.

==========================  ======  =========  =============  ======  ======  =====================
bench                       tt      ss_cold    ss_cold_lowrc  ss_hot  ff_hot  other
==========================  ======  =========  =============  ======  ======  =====================
model                       794     621        649            602     1122
startup                     198     163        162            161     246
conversion                  279     213        227            224     419     285 (ss_cold, 1.32 V),
                                                                              234 (ss_cold_lowrc,
                                                                              85 C)
ac, stability, noise        1 to 5 each
offset, 30 samples at tt    93 to 109 each, from 610 to 1202 s
==========================  ======  =========  =============  ======  ======  =====================

The runs add up to about 9700 CPU-seconds, so eight cores need at least
1210 s. The spec check ended at 1410 s with the two conversion runs of the
project's rows with ``at``, which signoff starts after every locked row.
The faults then ran side by side with two cores each: the CCII Miller
fault's stability runs in 12 s, and each load slip one model run at ss_hot
(row iip3_ss_hot), which took 659 s. Against the CI run of 2f85a06 the
startup bench fell from 309 to 471 s a corner to 161 to 246 s (4.9), and
the faults from 1582 s to 659 s.

Four attempts at the time are recorded, the first from the earlier landing
(4.6, the startup bench's steps). The other three measured the model
bench's whole-mixer run, which is about 40 % of the spec check's CPU time
and all of the faults' time.

* Step and tolerance options, in plain ngspice runs of the deck from 60 to
  100 ns at tt on shared cores: a step limit of 5, 10 and 20 ps took 248,
  250 and 253 s, a print step of 10 ps instead of 1 ps 224 s against
  233 s, and an LO drawn by a B-source with no PWL breakpoints 209 s. No
  step option shortens the run. reltol 1e-3 over the whole 400 ns run cut
  it by a quarter to a half, and moved the products within 0.18 dB at tt
  and 0.24 dB at ff_hot but by +2.6 and +2.3 dB at ss_cold, so it was not
  taken.
* A window opened before 240 ns, in 400 and 640 ns plain ngspice runs of
  the deck at tt, ss_cold and ff_hot (4.8): no window opened between 80
  and 200 ns read the products within 0.3 dB of the settled ones at all
  three corners, whether read plainly or with a linear trend fitted beside
  the tones, and the misses reached 4 dB. Fitting the tones' envelopes to
  the recorded gate offset (ss_cold only) made them worse, as the tool
  notes warn for envelope terms. The tones' 72 ns rise of 4.8 removed the
  differential part of the miss, and is kept.
* The quasi-floating gates started 0.35 mV above their operating point,
  which removed the common-mode part at tt, with the window from 80 to
  240 ns then 0.29 and 0.30 dB off the settled products. The offset needed
  differs between corners and designs, so it was not taken (4.8).

The model bench keeps its 400 ns run with the window from 240 to 400 ns,
now within 0.13 dB of the settled products at tt, ss_cold and ff_hot.

With the power-down pin the startup bench runs 1400 ns, 700 ns of them
with the LO, and the IF load and the bias cell are simulated extracted. The
clean-clone CI run of commit 7d8067e took 58.3 minutes on 8 cores: the
spec check 2435 s, in which the startup bench starts after the 30 offset
samples, and the faults 946 s, in which both load slips rerun the model
bench at ss_hot side by side. In plain ngspice runs of the startup deck cut
to 1000 ns at tt, the extracted IF load added 8 % and the extracted bias
cell 2 % to the run time against their schematics (636, 588 and 625 s on
shared cores).

The conversion gain over 10 mismatch samples at ss_cold and ss_cold_lowrc
(2.16) adds 20 conversion runs of about 8 minutes each. In a clean-clone
run of commit a3ad838 the spec check took 4505 s, and the model bench's
two-tone run at tt and ff_hot passed its 30 minute time-out while the rest
of the check shared the cores, so that time-out is now 45 minutes. In the
clean-clone CI run of commit 63f4a30 the spec check took 4293 s. The
aim of 30 minutes stays listed in signoff/pending.

10. Power-down
--------------

10.1 Quasi-floating gates relaxing from vdd at wake-up
   In power-down each CCII's pq is pulled to vdd (M12), so pg follows it
   through R1 and the X and Z devices carry no current. Left to R1 alone,
   pg came back from vdd with the 80 to 110 ns modes of 4.8, and wake-up
   took 345.6 ns at tt (startup bench, schematic, attempt 1 below).

   ==  ============================================================  ===================================
   no  change                                                        wake-up
   ==  ============================================================  ===================================
   1   no bypass                                                     345.6 ns at tt
   2   PMOS bypass (M13) from pg to pq while en is low and for       316 ns at tt, 358 ns at ss_cold
       about 70 ns after it rises, timed by 2.5 uA from the bias     (schematic); 282.5 to 364.9 ns
       into 0.2 pF                                                   over the five corners (CI run of
                                                                     commit 7d8067e, four cells
                                                                     extracted)
   3   timer at 0.4 pF and the CMFB output held at nbias until it    worse: pg 28 mV off its final value
       fires                                                         350 ns after en at tt
   4   NMOS bypass driven by the complement of the timer             worse: pg 41 mV off at tt,
                                                                     0.12 V off pq at release at ss_cold
   ==  ============================================================  ===================================

   The PMOS bypass loses its drive as pq falls to its operating point (0.47
   to 0.64 V), because its well sits at vdd, and an NMOS one is as weak
   there at ss_cold. Released while the bias lines are still settling, pg
   then relaxes through R1 again, and the IF common mode also recovers
   slowly from the output resting at vdd while the Z copies are off.
   Attempt 2 is kept. Row wake_up stays in signoff/pending with its figures.

10.2 Supply current with the LO running into a stopped chain
   With the LO running and en low, the supply current was -2.98 uA at
   ss_cold: the LO returns charge to vdd through the stopped first stages.
   With the LO stopped the same run drew +0.41 uA (schematic, 280 ns after
   en fell). The startup bench therefore stops the LO, at a zero crossing,
   while en is low, and starts it again 40 ns before en rises, so that the
   power-down current is that of the mixer alone.
