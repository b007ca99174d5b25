Attempts on rows not met
========================

A row that misses its limit stays on the pending list, ``signoff/pending``, with its best figure. This page keeps
the attempts made on the loop's rows that missed, in the order they were made, with the run that judged them. Every
figure is a schematic figure unless it is marked as a model figure. The causes are in ``failures.rst``.

Lock at ss_hot
--------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Run and figure
     - Kept
   * - 1
     - Detector without its four-inverter pulse shrink, reset resistor 2 um.
     - Pump bench: no dead zone at any corner, but UP charge 16% under DN on full-width pulses, static offset
       57 ps at tt and 99 ps at ss_hot.
     - no
   * - 2
     - The same detector, with the pump's switch pairs driven through matched paths and 4.8 um DN switches.
     - Pump bench: static offset -0.03 ps at tt, -6.92 ps at ss_hot, +3.70 ps at ff_cold. Loop bench, settling run:
       6.82 ps at ss_hot and 7.48 ps at tt.
     - yes

Bandwidth and phase margin
--------------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Run and figure
     - Kept
   * - 1
     - Pump current follows the band as (48 + band)/51, 37 uA at band 3.
     - Model bench at tt before the V-to-I repair: 16.0 MHz highest bandwidth, 57.3 deg lowest margin.
     - yes
   * - 2
     - Detector without its shrink (slope near zero 1.36 times the pump current instead of 2.6) and the pump's
       output devices cut from seven units to four, 21 uA at band 3.
     - Model bench: 4.20 to 5.73 MHz and 64.4 deg at tt, 3.45 to 4.99 MHz and 64.1 deg at ss_hot, 4.39 to 6.49 MHz
       and 63.0 deg at ff_cold.
     - yes

Model agreement
---------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Run and figure
     - Kept
   * - 1
     - Detector without its shrink, so the charge curve is nearly straight through zero.
     - Loop bench: 16.3% at tt and 15.3% at ss_hot (was 45.1% at tt), 19.96% at ff_cold. The fitted gain was 0.80
       to 0.85 of the model's at every corner, because the curve's slope near zero is steeper than its mean slope
       over the 0.5 ns step.
     - yes
   * - 2
     - The model's step response takes the measured charge curve instead of its slope near zero.
     - The same three settling runs, read again: 4.4% at tt, 2.0% at ss_hot, 3.0% at ff_cold (model against
       schematic).
     - yes

Jitter
------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Run and figure
     - Kept
   * - 1
     - Four times the V-to-I's replica current.
     - Noise deck at tt: VPG noise at 20 MHz from 39 to 30 nV/rtHz.
     - yes
   * - 2
     - Twice the tail current of the V-to-I's amplifier.
     - Noise deck at tt: VPG noise rose.
     - no
   * - 3
     - 1 pF across RIB in the ring tails' reference, and a slower VBT loop.
     - Ring bias noise deck at tt: the reference's noise near 10 MHz filtered; the slower loop delayed VPG settling
       past 1 us at ss_hot, so only the capacitor was kept.
     - capacitor only
   * - 4
     - Pump current cut for the bandwidth row (loop at 3.45 to 6.49 MHz), with the V-to-I as before.
     - Model bench: 12.91 ps at ss_hot, 11.93 ps at tt, 11.79 ps at ff_cold; the V-to-I carries 62 to 79%.
     - yes (bandwidth row)
   * - 5
     - V-to-I without its reference filter resistor, reference at eight times the current, input pair and
       amplifier at twice the current, replica at full ring scale, bias filter resistor a quarter.
     - Model bench at ff_cold: 8.20 ps, the V-to-I 3.58 ps and the ring tails' bias 6.80 ps (69%). At ss_hot the
       clock path's noise deck found no operating point, with the level shifter's collector resistor since taken
       out. CI run of c1b39d9: 7.89 ps at tt, 7.28 ps at ss_hot, 8.20 ps at ff_cold.
     - yes
