.. ============================================================================
.. design_review.rst       Review findings and the runs that cover them
.. ============================================================================

Blovey design review
====================

1. Plan review
--------------

The plan was reviewed before any circuit was designed, by hand calculation
with device values from the PDK, and corrected. The corrected plan is the one
built here. No limit was eased. The table below gives each finding, its
severity, the fix, and the bench or row that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CCII second pole set by the first-stage node (X gate, Z-copy gates,
       level-shift capacitor), not by CX, leaving 21 to 45 degrees
     - serious
     - Budget with D = CX C1 + Cc (CX + C1), 160 uA first stage, Crf of 1 pF,
       Cc near 0.9 pF
     - stability bench, row phase_margin_ccii at every corner
   * - 2
     - IF bandwidth tied to the loop crossover, 130 MHz at ss_cold
     - serious
     - Bandwidth budgeted from the second-order X-to-Z transfer and the load
       pole
     - ac bench, row if_bandwidth at every corner
   * - 3
     - LO buffer power below its own switched capacitance
     - serious
     - Quad narrowed to 16 um, buffer costed as C V^2 f plus 10 %
     - conversion bench, row supply_power
   * - 4
     - Rail-to-rail gates at ss_cold conduct a third of each half period
     - serious
     - Gates AC coupled and biased from a switch replica at V_Y plus V_GS
     - conversion bench, row conversion_gain at ss_cold and ss_cold_lowrc
   * - 5
     - Gain below 10 dB with slow transistors and low passives
     - serious
     - Fourth corner ss_cold_lowrc, gain budget of 12.4 dB there
     - row conversion_gain at ss_cold_lowrc
   * - 6
     - Gain budget used RL where the Z node sees RL in parallel with the
       dividers and the copies
     - serious
     - Budget k RLeff, dividers of at least 100 RL, k = 2.5, RL near 520 ohm
     - rows conversion_gain and if_bandwidth
   * - 7
     - Z-copy DC imbalance beyond the CMFB range
     - serious
     - Fixed PMOS current into the centre node, trimmed by the CMFB
     - startup bench (output common mode settles at every corner), out_cm_v
       and centre_headroom_v printed by the conversion bench, row
       phase_margin_cmfb
   * - 8
     - CMFB amplifier without input range at 1.08 V
     - serious
     - Both inputs divided down to about 0.3 V by matched rppd dividers into a
       PMOS-input amplifier
     - startup and stability benches at ss_cold, cmfb_tail_headroom_v and
       cmfb_out_v printed by the conversion bench
   * - 9
     - Quad undefined with the LO absent, crowbar current, charge step at LO
       start
     - serious
     - Gate bias holds the switches at threshold, weak pulls define the idle
       state
     - startup bench, row startup at every corner, idle_ma printed
   * - 10
     - Model front end missed Crf, Zx and reradiation loss
     - serious
     - Gc measured as IF current into X over RF-port voltage at the real LO
     - model bench (benches/model/front.sp), row model_agreement
   * - 11
     - Model cubic from a DC sweep that clips
     - serious
     - Cubic terms from two-tone transients at 25 and 30 MHz
     - model bench, row iip3. The cubic now comes from the running mixer's
       two-tone run (benches/model/front.sp, finding 19)
   * - 12
     - Noise estimate saw Crf as kilohms at 25 MHz
     - minor
     - Crf scaled by 5.525 GHz / 25 MHz in the noise bench alone, output side
       weighted by (pi/2)^2
     - noise bench, stretch row noise_figure
   * - 13
     - Held-quad benches read as placing ideal sources between blocks
     - minor
     - None. The held state ties the gates to the supply nets and leaves
       lo_buffer out, which is the condition that the specification sets
     - ac, stability and noise decks
   * - 14
     - Offset budget pessimistic, Z-copy mismatch left out
     - minor
     - Offset gain of 6 to 14 and Z-copy mismatch both budgeted
     - row output_offset

2. Second review
----------------

A second reading of the plan raised the cases below. Each is kept as a row or
a bench feature where its part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The two-tone G3 run on the held path with a 1 pF Crf sees kilohms at
       25 MHz, so the switch distortion vanishes from the model's IIP3
     - The G3 run must use the scaled Crf and match the linear port-to-X
       current of the 5.525 GHz path
     - Superseded by finding 19: held.sp and its scaled Crf are retired, and
       G3 comes from the running mixer's two-tone run (benches/model/front.sp),
       so no held path stands in for the 5.525 GHz one
   * - 2
     - An LO start from an idle state with one final inverter low drives one
       gate pair towards 1.8 V
     - Both final inverters idle high, so an LO start can only pull the gates
       down
     - row lo_gate_peak (startup.gate_peak_v at most 1.5 V at every corner)
   * - 3
     - CMFB margin shown only with a differential load that the common mode
       cannot see
     - pm_cmfb_deg measured with 0.5 pF across the outputs and again with
       1 pF from each output to ground
     - row phase_margin_cmfb, both loads printed under one name
   * - 4
     - The offset run ends before the gate bias has recovered from the idle
       state, so the offset reads low
     - The LO sources start mid-edge at their own average, the drive nodes
       are preset near their running average, the window starts after 35 ns,
       and the gate averages must stay within 10 mV across the window
     - rows gate_bias_steady and gate_bias_steady_offset
   * - 5
     - The LO-on settling time cannot exceed 100 ns in a run that ends at
       600 ns, and its final value may still be moving
     - Run to 900 ns and judge the drift of the LO-period means over the last
       40 ns
     - row startup, row startup_end_drift

3. Review of the first cut
--------------------------

The first transistor-level cut was reviewed after it landed, by reading its
netlists and benches and by rerunning its decks with changed sources,
corners and saved nodes. Its findings keep the numbers 12 to 17 that the
review gave them. The table below gives each one with its severity, the fix and
the row, bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - IIP3 near 0 dBm on transistors with 14.8 dB of gain at tt, the two
       third-order products up to 6 dB apart
     - serious
     - The NMOS X device runs at a lower overdrive and the gain spread was
       narrowed (finding 14). The bench window opens once the quasi-floating
       gates have settled. A series resistance of 102 ohm gained only
       0.5 dB of IIP3 for 1.2 dB of gain, so Rs stays at 75 ohm
     - the model bench's whole-mixer two-tone run (benches/model/front.sp),
       project rows iip3_transistors at every corner and
       iip3_transistors_hot_low, and make twotone-levels (three tone levels,
       every locked corner). The asymmetry was the leak of finding 18 and
       is withdrawn; 0.2 to 1.8 dB remain between the products at -30 dBm
   * - 13
     - The start-up row watched only the nodes that loops hold, while each
       quasi-floating gate needed 1.4 us at ff_hot
     - serious
     - The settling figure watches both quasi-floating gates, y, nbias,
       pbias and the LO gate bias. R1 is 31 kohm of rppd on 1.35 pF
     - row startup at every corner, idle_ma printed from the settled state
   * - 14
     - Slow-corner LO drive: 0.66 V of gate swing at ss_cold_lowrc, both
       switches of a pair on for 18 % of each period, 30 fF more per gate
       line took the gain to 10.54 dB
     - serious
     - Each first-stage input is biased from a replica of the first
       inverter, so the chain no longer slews at the slow corners. A gate
       bias at threshold cost more in on-resistance than it saved in
       overlap, so the replica keeps 5 uA/um
     - row conversion_gain at ss_cold_lowrc with the extracted quad
   * - 15
     - Zx of 65.3 ohm at sf, 85 C, 1.08 V with bcs passives, the input pair
       in triode
     - serious
     - Mirror load of 24 um by 0.5 um (90 mV lower Vgs) and a 40 um NMOS
       X device
     - make crossings, Zx of 47.4 ohm or less at every crossing with the extracted CCII
   * - 16
     - The first LO inverter idles near its trip point with the LO absent
     - minor
     - An LO-absent detector clamps the second stage so both drives rest
       high under mismatch. The first inverter still idles near its trip
       point, so the idle current is printed and no row limits it
     - idle_ma printed by the startup bench after settling
   * - 17
     - Four schematics were typed out by scripts, a second source that
       overwrote edits made in xschem
     - minor
     - The generators were retired, and the schematics are the sources
     - review of the schematics, each device with the reason for its size

4. Review of the drawn core and the model
-----------------------------------------

The landing with the drawn quad and CCII, the real-number model and the
datasheet was reviewed by one clean-clone CI run, by reading the layout
scripts, the extracted netlists and the fault patches, and by rerunning the
extracted conversion deck with other sources. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Every LO source repeated a PWL every 181.818 ps, so the LO ran at
       5.5000055 GHz and each IF tone sat 5.5 kHz low. A DFT at the nominal
       IF then leaked each tone into the product bins at -58 to -61 dBc, which
       made the product asymmetry, the dip at -25 dBm and the model's
       "memory"
     - serious
     - Every deck takes its LO from benches/lo_source.inc, whose PWL times
       come from one period parameter of 1/5.5 GHz. Every tone read by DFT is
       read again over the window moved earlier, and a tone whose phase
       turns more than 0.05 degrees across its window is refused
     - tests of blovey.measure (a tone 5.5 kHz off fails, an exact one
       passes, a -70 dBc product is read within 0.1 dB), every conversion
       and two-tone run, make twotone-levels
   * - 19
     - The model's IIP3 was 2.4 to 2.8 dB optimistic at the slow corners,
       because G3 came from a held front end with the gates at vdd
     - serious
     - The model bench's whole-mixer run is a two-tone run with the X
       currents probed, which gives Gc, G3, the transistor gain and the
       transistor IIP3 together, with G3 the whole chain's cubic from the
       output. The separate two-tone bench is retired, and the window opens
       at 240 ns, after a single tone has settled (design notes, 4.7)
     - rows iip3, iip3_transistors, iip3_transistors_hot_low and
       model_iip3_fidelity (model less transistors within 1 dB) at every
       corner; the last is met at three corners and pending at ff_hot
       (1.01 dB, design notes, 8.4). With the model this faithful, the planted IF-load fault no
       longer fails row iip3 at the locked corners; it is listed in
       signoff/pending and planted again against row
       iip3_transistors_hot_low (design notes, 8.5)
   * - 20
     - Start-up was not shown at five crossings and CI ran 52 minutes, with
       a 5 ps step limit held through all 900 ns of the startup run
     - serious
     - The startup transient drops the step limit, so the LO's own
       breakpoints pace the steps once it runs, and runs at reltol 1e-3,
       which halves the steps of the 400 ns with the LO running (design
       notes, 4.6)
     - row startup at every corner, make crossings with startup at every
       crossing (all nine met, design notes section 6), the CI time in the
       README. The startup bench now takes 5 to 8 minutes a corner, but the
       whole CI run took 53.2 minutes, set by the model bench; the time is
       listed in signoff/pending
   * - 21
     - Gain of 10.55 dB at ss, 85 C, 1.08 V and a running gate peak of
       1.481 V at ss, -40 C, 1.32 V
     - minor
     - None required. No later change may take either closer to its row
     - rows conversion_gain_hot_low and lo_gate_peak_high_supply
   * - 22
     - make sim stopped on a fresh machine with "No module named 'klayout'"
     - serious
     - make setup installs NumPy, pytest and klayout when they do not
       import, and the layout, sim and bench targets depend on it
     - make sim run in an empty Python environment: a fresh clone of commit
       c9ea131 with an empty venv first on PATH and an empty HOME installed
       the packages and converted at tt (14.008 dB)
   * - 23
     - The PMOS X and Z array of the drawn CCII was not common-centroid
       (X stripes at 8.2 against 8.6 for Z)
     - minor
     - A symmetric stripe order in layout/ccii.tcl
     - signoff/ccii.toml (DRC, LVS, extraction, Zx row)
   * - 24
     - The kit deck's wide-line spacing check is shielded, so two wide lines
       0.20 um apart pass it
     - minor
     - None in the design. The pending row drc_wide_spacing ('tool:') stays
     - make kit-rules on every drawn cell

5. Review of the power-down and quadrature plan
-----------------------------------------------

The plan's power-down pin and its quadrature variant were reviewed once, from
the specification and the plan alone, with short schematic-level decks of the
kit's lv devices and ideal input edges. Its figures are first-cut numbers.
None of the parts below is built yet, so each run named is one still to come.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by (not yet built)
   * - 25
     - NAND2 gates cannot form 45 ps windows. FO4 is about 83 ps at ss,
       -40 C, 1.08 V, a NAND2 slice lifted a 16 um gate to 0.39 V at most
       there, and at ff, 85 C, 1.32 V adjacent windows overlapped by 12.9 ps
     - serious
     - The window is formed at the switch (series switches on the I and Q
       phases, or AC drive biased below threshold by a replica), compared on
       lo_quadrature alone before the variant is built
     - rows of window length, overlap and gap of signoff/lo_quadrature.toml
   * - 26
     - The I/Q gain plan misses 10 dB at the slow corners. The 25 % waveform
       costs 3.0 dB and a lower gate overdrive another 2.0 to 2.6 dB
     - serious
     - About 4.5 dB more of k RL or twice the switch width, closed against
       bandwidth, compression and LO power
     - gain rows of blovey_iq, ss at 85 C and 1.08 V included
   * - 27
     - The LO power was halved by a false claim. Each of eight gates is
       still charged once a period, about 16.6 mW at least against 14 mW
     - serious
     - The LO cell is costed from transistor runs, and its power row is set
       only once the cell is chosen
     - power figure of the lo_quadrature bench
   * - 28
     - The image-rejection formula gave 0 dB for a perfect mixer, and a
       phase-only bench is blind to I/Q skew, which moves window widths
     - serious
     - IRR = (1 + 2 g cos t + g^2) / (1 - 2 g cos t + g^2) from the complex
       fundamental of each output's commutation waveform, with a test at
       g = 1.01, t = 1 degree (39.96 dB) in both orders
     - image-rejection row of lo_quadrature and of blovey_iq
   * - 29
     - The simulation time did not close. An I/Q start-up run would take 40
       to 56 minutes a corner
     - serious
     - Start-up without a forced step while the LO is absent, the I/Q IIP3
       on the model, and each configuration budgeted by its longest run
     - CI time recorded in the README

6. Review of the linearity and CI landing
-----------------------------------------

The landing with the exact LO, the coherence-checked DFT and the model's
cubic from the running mixer was reviewed by one clean-clone CI run of
commit 9d8d567 (green in 56.1 minutes on 8 cores), by reading the model
bench, the fit, the lock and the order in which signoff starts its runs, and
by rerunning the extracted conversion deck of that run as a two-tone run
with IF tones of 25 and 30 MHz. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The model's cubic was the mean of two unequal products. At ff_hot the
       transistors' products stand 4.7 dB apart (-72.7 and -77.5 dBc at
       -30 dBm), and the memoryless model stood 1.01 dB above the worse one
       (+7.38 against +6.36 dBm)
     - serious
     - The model's cubic takes the size of the worse product
       (blovey.model_fit.cubic), so the model's IIP3 is the worse product's
     - row model_iip3_fidelity at the five locked corners
   * - 31
     - The least intercept stood at no locked corner. ss, 85 C, 1.08 V with
       wcs passives gives +1.99 dBm, 47.3 ohm of Zx and 210 ns of settling,
       held only by project rows with ``at``. The IF load at twice its
       length left the model at +0.15 to +2.50 dBm at the four locked
       corners, so row iip3 refused it nowhere
     - serious
     - ss_hot locked as a fifth corner, the project rows that duplicated it
       removed, the IF-load slip rerun there, and a second model-moving slip
       planted that takes the model's IIP3 more than 1 dB below 0 dBm
     - row iip3 at five corners, and the faults aimed at row iip3_ss_hot
   * - 32
     - CI ran 56.1 minutes against its 30 minute aim. The model bench
       (400 ns of whole-mixer transient) started after the 30 offset
       samples, and the IF-load fault reran it at four corners on two cores
     - serious
     - Locked rows reordered with the model bench first, each model-moving
       fault aimed at one corner and the startup run's LO span halved: 35.2
       minutes. No shorter whole-mixer run kept its products within 0.3 dB
       of the settled ones, so the time stays listed in signoff/pending
     - CI time in the README and design notes, sections 4.8 and 9
   * - 33
     - The product asymmetry at ff_hot is real and depends on the product
       frequency: 2.5 dB apart at 20 and 35 MHz, 4.7 dB at 18.75 and
       37.5 MHz, within 0.7 dB at every other corner
     - minor
     - None beyond finding 30. A memoryless model bounds the worse product
       and is pessimistic for the better one by the gap
     - the table of both products in design notes, section 8.4, and the
       datasheet

7. Review of the power-down pin and the drawn leaves
----------------------------------------------------

The power-down pin and the three cells drawn after the core were reviewed
by the startup bench at the five locked corners with four cells extracted
(runs su5 and su_final of this design), by the block sign-off of each drawn
cell, by the conversion bench with the drawn LO buffer in place at ss_cold,
and by the clean-clone CI run named in the README. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Resolution
     - Covered by
   * - 34
     - The drawn LO buffer stalls at ss and 1.08 V. Its stage nodes carry 15
       to 25 fF of wiring against the 5 fF estimated, the gate swing falls to
       0.028 V at ss_cold, and the mixer with it converted at -16.6 dB
     - critical
     - Not resolved. Three sizings of the chain were tried (design notes,
       2.15). The mixer keeps the LO buffer's schematic, and both the block
       row and the mixer with the drawn cell are listed in signoff/pending
     - row lo_gate_swing of signoff/lo_buffer.toml, and the pending row
       lo_buffer_in_mixer
   * - 35
     - Wake-up takes 282.6 to 364.9 ns against 300 ns. pg of each CCII
       returns from vdd through its 31 kohm resistor once the bypass opens
     - serious
     - A PMOS bypass from pg to pq held by a timer in the bias cell took
       tt from 345.6 to 316.5 ns. Three further attempts did not beat it
       (design notes, 10.1), and the row stays in signoff/pending
     - row wake_up at the five locked corners
   * - 36
     - A footer twice the stage-1 NMOS stopped the LO chain at ss_cold even
       with the schematic's loads (0.047 V of gate swing)
     - serious
     - Footers at eight times the stage-1 NMOS (design notes, 2.14)
     - rows conversion_gain and conversion_gain_hot_low at the slow corners
   * - 37
     - With the LO running into a stopped chain the supply current read
       -2.98 uA at ss_cold, charge that the LO returns to vdd
     - minor
     - The startup bench stops the LO while en is low, so the power-down
       current is the mixer's own (design notes, 10.2)
     - rows power_down_current and power_down_current_leakage
   * - 38
     - The IF-load slips were planted in the schematic, which the mixer no
       longer simulates once the load is drawn
     - serious
     - Both slips are planted in the layout script and the schematic alike,
       so that LVS still matches and the extracted load carries them
     - faults if_load_double_length and if_load_rhigh on row iip3_ss_hot
   * - 39
     - The LO chain stalled under mismatch at ss_cold, two of ten samples
       under 10 dB (6.91 dB)
     - serious
     - First and last stages biased from their own outputs (design notes,
       2.16)
     - row conversion_gain_mismatch
   * - 40
     - LO level given without tolerance; offset and intercept figures of
       unnamed earlier runs in datasheet sections 7 and 8
     - minor
     - LO at least 0 dBm; sections 7 and 8 from section 4's run
     - datasheet sections 3, 7 and 8
