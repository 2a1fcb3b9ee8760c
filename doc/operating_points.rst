Operating points
================

These tables hold the headroom and offset checks that are not CI rows. Every figure comes from the schematic with the kit's models, run on the design as committed with these tables. The first three columns are the CI corners, tt (1.8 V, 27 C), ss (1.4 V, 0 C, high resistors and capacitors) and ff (1.8 V, 70 C, low resistors and capacitors), from ``make oppoints``. The other four are the crossings that the specification's ranges allow, from ``make crossings``, which runs each block's operating-point bench and the mixer bench with ``--schematic`` through benches/crossings.toml. The tables are printed by doc/op_tables.py from the logs of those runs (``make op-tables``).

Every block bench takes its bias from kw_bias at its own corner and is loaded by its real next stage.

Bias
----

The bias_op bench loads each output with its block's own bias device. "Hold" is the change of an output current from 1.4 V to 1.8 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, 0 C, 1.4 V, low passives
     - ff, 70 C, 1.4 V, high passives
     - ss, 70 C, 1.8 V
     - ff, 0 C, 1.8 V
   * - Vds - Vdsat, xmn2 (K NMOS)
     - 176 mV
     - 170 mV
     - 185 mV
     - 196 mV
     - 154 mV
     - 189 mV
     - 169 mV
   * - Vds - Vdsat, xmc (cascode)
     - 685 mV
     - 237 mV
     - 706 mV
     - 134 mV
     - 438 mV
     - 643 mV
     - 719 mV
   * - Vds - Vdsat, xmp2
     - 504 mV
     - 631 mV
     - 351 mV
     - 646 mV
     - 332 mV
     - 503 mV
     - 477 mV
   * - Vds - Vdsat, xmpc
     - 690 mV
     - 333 mV
     - 601 mV
     - 228 mV
     - 332 mV
     - 659 mV
     - 694 mV
   * - Vds - Vdsat, least output mirror
     - 902 mV
     - 532 mV
     - 844 mV
     - 470 mV
     - 525 mV
     - 905 mV
     - 887 mV
   * - Output current, kw_if1
     - 5.03 uA
     - 3.92 uA
     - 6.87 uA
     - 5.98 uA
     - 4.45 uA
     - 4.71 uA
     - 5.77 uA
   * - Own current
     - 10.8 uA
     - 8.4 uA
     - 14.8 uA
     - 12.8 uA
     - 9.5 uA
     - 10.1 uA
     - 12.4 uA
   * - Hold, 1.4 V to 1.8 V
     - 1.37%
     - 1.64%
     - 1.13%
     - 1.52%
     - 1.19%
     - 1.32%
     - 1.35%



At ss, 0 C and 1.4 V with low passives the bias gives its largest current, because R_B is lowest there. The least Vds - Vdsat in kw_bias is that of the cascode xmc, 134 mV at that crossing.

Mixer
-----

The mixer bench prints the conversion gain at 20 MHz from 1 mV and the gain change when the LO high level falls to 0.7 VDD. These are schematic figures. CI judges the rows on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, 0 C, 1.4 V, low passives
     - ff, 70 C, 1.4 V, high passives
     - ss, 70 C, 1.8 V
     - ff, 0 C, 1.8 V
   * - Conversion gain
     - 12.86 dB
     - 12.06 dB
     - 12.73 dB
     - 12.35 dB
     - 12.00 dB
     - 12.79 dB
     - 12.82 dB
   * - Droop, LO high at 0.7 VDD
     - 0.58 dB
     - 0.67 dB
     - 0.23 dB
     - 0.61 dB
     - 0.36 dB
     - 0.55 dB
     - 0.60 dB
   * - gm-pair current
     - 52.1 uA
     - 37.1 uA
     - 70.5 uA
     - 55.9 uA
     - 43.4 uA
     - 48.2 uA
     - 60.3 uA



IF amplifier
------------

The ifamp_op bench runs kw_if1 and kw_if2 from a quiet kw_mixer with the LO held, into kw_det and kw_slicer. The pair current is read at each tail and compared with 14 times its bias current. Each stage has three stacked devices (tail, cascode and pair), so the table gives the margin of each.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, 0 C, 1.4 V, low passives
     - ff, 70 C, 1.4 V, high passives
     - ss, 70 C, 1.8 V
     - ff, 0 C, 1.8 V
   * - kw_if1 tail Vds - Vdsat
     - 140 mV
     - 97 mV
     - 174 mV
     - 99 mV
     - 129 mV
     - 138 mV
     - 147 mV
   * - kw_if1 cascode Vds - Vdsat
     - 163 mV
     - 111 mV
     - 206 mV
     - 114 mV
     - 156 mV
     - 156 mV
     - 176 mV
   * - kw_if1 pair Vds - Vdsat
     - 637 mV
     - 459 mV
     - 357 mV
     - 336 mV
     - 215 mV
     - 549 mV
     - 657 mV
   * - kw_if1 pair current against the mirror
     - 0.940
     - 0.937
     - 0.941
     - 0.940
     - 0.928
     - 0.960
     - 0.922
   * - kw_if1 pair current
     - 66.2 uA
     - 51.4 uA
     - 90.6 uA
     - 78.7 uA
     - 57.8 uA
     - 63.3 uA
     - 74.5 uA
   * - kw_if2 tail Vds - Vdsat
     - 140 mV
     - 97 mV
     - 174 mV
     - 99 mV
     - 129 mV
     - 138 mV
     - 147 mV
   * - kw_if2 cascode Vds - Vdsat
     - 162 mV
     - 110 mV
     - 205 mV
     - 113 mV
     - 156 mV
     - 156 mV
     - 175 mV
   * - kw_if2 pair Vds - Vdsat
     - 592 mV
     - 420 mV
     - 302 mV
     - 290 mV
     - 168 mV
     - 498 mV
     - 614 mV
   * - kw_if2 output common mode
     - 1.257 V
     - 0.930 V
     - 1.146 V
     - 0.861 V
     - 0.843 V
     - 1.200 V
     - 1.282 V



The tail's margin is set by the replica's 88 kohm source resistor and the cascode's by the 130 kohm lift resistor, both carrying half the bias current, so both follow the constant-gm overdrive. The pair current sits 4 to 8% below 14 times the bias current because the tail's Vds is well below the diode's.

Detector
--------

The det_op bench runs kw_det with no input, loaded by kw_slicer, with 17 uA into ITH through its 1 Mohm shunt. DET - REF is the threshold step that the slicer sees with no carrier. It is positive, so the slicer output is low. The threshold copy is the replica's current less the detector's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, 0 C, 1.4 V, low passives
     - ff, 70 C, 1.4 V, high passives
     - ss, 70 C, 1.8 V
     - ff, 0 C, 1.8 V
   * - DET - REF, no carrier
     - 26.5 mV
     - 28.7 mV
     - 23.2 mV
     - 21.5 mV
     - 30.1 mV
     - 30.7 mV
     - 22.4 mV
   * - Detector branch
     - 21.5 uA
     - 17.0 uA
     - 28.6 uA
     - 25.7 uA
     - 18.6 uA
     - 20.5 uA
     - 24.1 uA
   * - Threshold copy
     - 1.77 uA
     - 1.72 uA
     - 1.77 uA
     - 1.71 uA
     - 1.72 uA
     - 1.77 uA
     - 1.78 uA
   * - Shared tail Vds
     - 267 mV
     - 192 mV
     - 346 mV
     - 215 mV
     - 286 mV
     - 277 mV
     - 272 mV



The step follows R_D and stays between 21.5 and 30.7 mV over the seven runs.

Slicer
------

The slicer_op bench reads the quiet level of DET from a quiet chain (kw_mixer to kw_det), and drives kw_slicer from sources at that level, 25 mV apart in the space state. The trip points come from a triangle of 5 mV/us about the same level.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, 0 C, 1.4 V, low passives
     - ff, 70 C, 1.4 V, high passives
     - ss, 70 C, 1.8 V
     - ff, 0 C, 1.8 V
   * - Vds - Vdsat, tail
     - 552 mV
     - 252 mV
     - 486 mV
     - 180 mV
     - 245 mV
     - 517 mV
     - 566 mV
   * - Vds - Vdsat, xm2 (conducting input)
     - 310 mV
     - 158 mV
     - 412 mV
     - 149 mV
     - 366 mV
     - 305 mV
     - 332 mV
   * - Vds - Vdsat, xm8 (second stage)
     - 752 mV
     - 409 mV
     - 675 mV
     - 334 mV
     - 387 mV
     - 742 mV
     - 743 mV
   * - First-stage current
     - 22.3 uA
     - 17.4 uA
     - 29.4 uA
     - 26.1 uA
     - 18.8 uA
     - 21.1 uA
     - 25.1 uA
   * - Trip point, rising
     - +5.94 mV
     - +5.10 mV
     - +5.39 mV
     - +6.25 mV
     - +4.45 mV
     - +6.04 mV
     - +5.99 mV
   * - Trip point, falling
     - -5.95 mV
     - -5.09 mV
     - -5.40 mV
     - -6.24 mV
     - -4.44 mV
     - -6.05 mV
     - -6.00 mV



