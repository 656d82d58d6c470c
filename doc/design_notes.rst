.. ============================================================================
.. design_notes.rst        Design failures met, with cause and fix
.. ============================================================================

Blovey design notes
===================

Each entry is a failure met while designing, its cause and its fix. The run
that showed it is named as bench and corner.

1. Measurement
--------------

1.1 Gate drift read from LO-period means
   The first gate-drift figure averaged whole LO periods on a 1 ps grid, where
   a period of 181.8 ps holds no whole number of samples. A square gate
   waveform then gave up to 0.5 mV of drift that was not there. The figure now
   averages spans of 22 LO periods (exactly 4 ns, a whole number of samples)
   at both ends of the window.
