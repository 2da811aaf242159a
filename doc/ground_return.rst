Ladder ground return
====================

The ladder's bottom bar carries at most 4.8 uA, while the core's vss lines carry the fifteen
preamps' return current (about 86 uA). Any drop between the ladder's bottom and the point where the
preamps' reference is taken moves every tap, and transition 15 most, by 0.021 local step per mV. The
capacitance-only extraction that the benches simulate puts vss on one node, so no bench sees it.

The bottom bar therefore returns on its own met4 line, 1 um wide, to the foot of the vss spine,
where vss enters the core and is labelled. The drop was checked once on a resistance extraction of
the whole core: ``make vss-drop`` runs the ladder_taps bench at tt on layout/core_rc.toml, a copy of
the core's configuration with ``parasitics = "rc"``. It reads the tap ratios at 1.44 V on the ladder
with the preamps biased, and prints the worst transition against the law in local steps.

.. list-table::
   :header-rows: 1

   * - layout
     - drop at the ladder's bottom (mV)
     - ladder_error_steps, transition 15
   * - bottom bar to the far-end met3 strap (previous layout)
     - 8.60
     - 0.165
   * - own met4 line to the foot of the spine (this layout)
     - 0.114
     - 0.0024

Both figures are from the extracted core with resistance, at tt. The drop is taken as the tap-15
voltage less the tap-14 to tap-15 difference, since the bottom bar is one segment. The previous
layout's figure was taken from a GDS written by the script before the change, with the same
command. The 0.01-step budget of ladder_tap_error now holds on the resistance extraction too;
the capacitance-only figure is 1e-5 step.
