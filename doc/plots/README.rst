.. ============================================================================
.. README.rst              Datasheet plots and the runs behind them
.. ============================================================================

Blovey datasheet plots
======================

The PNG files in this folder are generated files. They are drawn by
blovey/plots.py through ``make plots`` and are never edited by hand. The
simulated plots come from earlier ``signoff sim`` runs on the extracted core,
in which switch_quad and ccii were simulated from their extracted layouts and
the LO buffer, IF load and bias from their schematics; they have not been
redrawn since the IF load and the bias cell were drawn. The layout pictures are
rendered by KLayout from the GDS that ``make layout`` writes, in the kit's
layer colours.

1. Sources
----------

Each plot was made from the run given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - File
     - Content
     - Run
   * - if_response.png
     - Differential IF transimpedance for 1 A injected into the X nodes, quad
       held with no LO buffer, at tt, ss_cold, ss_cold_lowrc and ff_hot
     - ``signoff sim signoff/blovey.toml ac --corner
       tt,ss_cold,ss_cold_lowrc,ff_hot --out build/signoff/plots_ac``
   * - twotone_spectrum.png
     - Differential output spectrum of the whole mixer with two -30 dBm tones
       at tt, over the 160 ns window that opens at 240 ns, LO at exactly
       5.5 GHz
     - ``make twotone-levels`` on commit d9411a4, run folder
       ``tt_rf_dbm_-30.0`` (the model bench's whole-mixer run, front.raw)
   * - layout_switch_quad.png, layout_ccii.png, layout_lo_buffer.png,
       layout_if_load.png, layout_bias.png
     - The drawn cells
     - ``make layout``, then ``make plots PLOTS=layout`` on commit 7d8067e

The ac run was made before the LO buffer's gate coupling was lowered from
0.8 pF to 0.3 pF; the ac bench holds the quad and leaves the LO buffer out,
so that change does not reach it. The layout pictures and if_response.png
were drawn by ``make plots PLOTS="if_response twotone_spectrum layout"``,
layout_ccii.png again after the CCII's PMOS array was reordered, and
twotone_spectrum.png again by ``make plots PLOTS=twotone_spectrum`` from the
run above.

2. Conversion gain
------------------

conversion_gain.png shows the conversion gain on transistors at the four
corners against the 10 dB limit, together with the real-number model's gain
(transistor gain plus model_agreement). It was drawn by
``python3 -m blovey.plots conversion_gain --values VALUES --out doc/plots``
from the values.csv of ``signoff run signoff/blovey.toml`` in the CI run of
commit 2f85a06, with the switching quad and both CCIIs extracted.
