Operating points
================

These tables hold the headroom and offset checks that are not CI rows. Every figure comes from the schematic with the kit's models, from the make target named above its table, and was run on the design as committed with these tables. Corners are the project's ss (1.4 V, 0 C, high resistors and capacitors) and ff (70 C, low resistors and capacitors), with ff also run at 1.4 V.

Bias
----

``make bias-op`` runs the bias_op bench. Each block input is a unit NMOS diode. The output current is given per block, and "hold" is the change of an output current from 1.4 V to 1.8 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.4 V, 0 C
     - ff, 1.4 V, 70 C
   * - Vds - Vdsat, xmn1 (unit NMOS)
     - 521 mV
     - 431 mV
   * - Vds - Vdsat, xmn2 (K NMOS)
     - 170 mV
     - 180 mV
   * - Vds - Vdsat, xmc (cascode)
     - 237 mV
     - 312 mV
   * - Vds - Vdsat, xmp1 and output mirrors
     - 608 mV
     - 533 mV
   * - Vds - Vdsat, xmp2
     - 631 mV
     - 351 mV
   * - Vds - Vdsat, xmpc
     - 333 mV
     - 205 mV
   * - Output current, each block
     - 3.92 uA
     - 6.80 uA
   * - Own current
     - 8.4 uA
     - 14.5 uA
   * - Hold, 1.4 V to 1.8 V
     - 1.65%
     - 1.15%

Slicer
------

``make slicer-op`` runs the slicer_op bench with 5 uA into IBIAS and the inputs 25 mV apart at the detector's quiet level (VDD - 0.3 V), the space state. The trip points come from a triangle of 5 mV/us.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.4 V, 0 C
     - ff, 1.4 V, 70 C
   * - Vds - Vdsat, tail
     - 279 mV
     - 323 mV
   * - Vds - Vdsat, input device on the conducting side (xm2)
     - 173 mV
     - 361 mV
   * - Vds - Vdsat, input device on the other side (xm1)
     - 876 mV
     - 778 mV
   * - Vds - Vdsat, second-stage PMOS (xm8)
     - 464 mV
     - 483 mV
   * - First-stage current
     - 11.1 uA
     - 10.8 uA
   * - Trip points
     - +5.00 mV, -4.99 mV
     - +4.75 mV, -4.75 mV

IF amplifier
------------

``make ifamp-op`` runs the ifamp_op bench with 5 uA into each IBIAS, the mixer's load resistors as the source and a copy of the detector's input as the load. The pair current is read from the load drops and compared with ten times the bench current.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.4 V, 0 C
     - ff, 1.4 V, 70 C
   * - kw_if1 tail Vds - Vdsat
     - 126 mV
     - 111 mV
   * - kw_if1 pair current against the mirror
     - 0.974 (48.0 uA)
     - 0.953 (46.9 uA)
   * - kw_if1 input common mode
     - 0.930 V
     - 0.854 V
   * - kw_if2 tail Vds - Vdsat
     - 126 mV
     - 111 mV
   * - kw_if2 pair current against the mirror
     - 0.974 (48.0 uA)
     - 0.953 (46.9 uA)

Detector
--------

``make det-op`` runs the det_op bench with no input, 5 uA into IBIAS and 17 uA into ITH through its 1 Mohm shunt. DET - REF (det_minus_ref_mv) is the threshold step that the slicer sees with no carrier. It is positive, so the slicer output, high when REF is above DET, is low. The threshold copy is the replica's current less the detector's.

.. list-table::
   :header-rows: 1

   * - Corner
     - DET - REF
     - Detector branch
     - Threshold copy
   * - tt, 1.8 V, 27 C
     - 26.6 mV
     - 19.8 uA
     - 1.78 uA
   * - ss, 1.4 V, 0 C
     - 28.6 mV
     - 19.0 uA
     - 1.71 uA
   * - ff, 1.8 V, 70 C
     - 23.4 mV
     - 19.8 uA
     - 1.79 uA
   * - ss, 1.8 V, 0 C
     - 29.5 mV
     - 19.9 uA
     - 1.76 uA
   * - ff, 1.4 V, 70 C
     - 22.8 mV
     - 19.0 uA
     - 1.74 uA

The step follows R_D and stays between 22.8 and 29.5 mV over the five runs.
