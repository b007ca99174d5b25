Crossings
=========

The three sign-off corners pair slow devices with heat and low supply, and fast devices with cold and high supply.
The specification's ranges also allow the other pairings, so each block's shortest bench was run once outside CI at
these crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Core and ring supply
     - Temperature
     - Passives and HBT
   * - ss_cold_low
     - ss
     - 1.14 V, 2.375 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.14 V, 2.375 V
     - 125 C
     - bcs
   * - ss_passives_fast
     - ss
     - 1.2 V, 2.5 V
     - 27 C
     - bcs
   * - ff_passives_slow
     - ff
     - 1.2 V, 2.5 V
     - 27 C
     - wcs

Every figure is a schematic run with estimated wire loads, on the working tree of the commit that added this page,
through ``signoff sim`` with a configuration that adds the crossings as corners (``make crossings`` writes it and
runs the three benches). The divider and TSPC runs at ff_hot_low kept the ring supply at 2.625 V.

Ring bench
----------

.. list-table::
   :header-rows: 1

   * - Crossing
     - f_low (GHz)
     - f_high (GHz)
     - Overlap (%)
     - Tuning (%)
     - Drift margin (%)
   * - ss_cold_low
     - 1.480
     - 3.764
     - 20.5
     - 33.3
     - +2.87
   * - ff_hot_low
     - 2.269
     - 4.748
     - 11.65
     - 20.9
     - -16.3
   * - ss_passives_fast
     - 2.340
     - 5.275
     - 16.9
     - 27.2
     - -11.5
   * - ff_passives_slow
     - 1.459
     - 3.586
     - 17.3
     - 29.5
     - +1.70

Every locked ring row holds at every crossing, but ss_passives_fast leaves band 0 only 2.5% under 2.4 GHz. The
drift margin, the project's own row, misses where fast passives meet heat. Three of the four runs used the level
shifter with bipolar follower tails, before its MOS tails. The ss_passives_fast run was repeated with the MOS tails,
and the tt ring moved by 0.1% between the two.

Divider and TSPC benches
------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Divider input range (GHz)
     - TSPC count errors
     - TSPC highest input (GHz)
   * - ss_cold_low
     - 1.0 to 3.325
     - 0 at 2.0 GHz
     - 2.5
   * - ff_hot_low
     - 1.3 to 6.0
     - 0 at 2.8 GHz
     - 4.16

These divider figures are of the divider before its separate load bias. With it the divider missed the 4.0 GHz end
at ss_cold_low, and still did so once each output carried one converter input instead of two. There, with band 7
preset to VHIGH for the end-band check, the ring ran above the divider's range and the feedback gave no edge, so the
search ended in cal_fail and the loop did not lock at n_sel 3 and 4. The TSPC counts exactly at both crossings.

With the loads on their own bias (VBP) the divider bench gives 1.0 to 4.375 GHz at ss_cold_low (extracted divider,
``signoff sim`` with ``--at`` on the ss_hot corner, on the working tree of the commit that added the load bias).
The divider_hot bench, 0.125 V of drive from 1.8 to 4.0 GHz, misses no step at ff and ss with -40 and 125 C and
1.14 and 1.26 V. The end-band check and the loop have not been run at ss_cold_low with this divider, so the case
stays listed (divider_runaway).

Quadrature bench
----------------

The iq bench drives the divide-by-2 at 3.2 GHz. It was run at the four crossings on commit 230ef0e with
``make crossings CROSSING_BENCHES=iq``, without mismatch and over its 30 mismatch samples, in about 20 minutes of wall
time on two threads.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Quadrature error, no mismatch (deg)
     - Duty, no mismatch (%)
     - Quadrature error, 30 samples (deg)
     - Duty, 30 samples (%)
   * - ss_cold_low
     - 0.34
     - 39.9 to 40.0
     - 9 of 30 samples give fewer than three edges
     - not measured
   * - ff_hot_low
     - 0.03
     - 49.7
     - 0.57 to 5.48
     - 48.2 to 51.4
   * - ss_passives_fast
     - 0.09
     - 48.2
     - 0.67 to 6.33
     - 46.1 to 50.1
   * - ff_passives_slow
     - 0.08
     - 51.6 to 51.6
     - 0.92 to 5.55
     - 50.4 to 53.3

At ss_cold_low the divide-by-2 of that commit ran 4% under the highest input it reached there (3.325 GHz), so its
outputs were small, the converters gave 40% duty, and with mismatch almost a third of the samples stopped. The
present converters with the divider before its separate load bias still gave under 48% duty there without mismatch.
With the load bias the iq bench at ss_cold_low gives 49.06 to 49.73% without mismatch, but the bench does not take
it as settled (I's duty moves 0.078 points over the window, against 0.05), and the mismatch samples have not been
run again. The mismatch spread at the other crossings is that of tt (RL-7, RL-8).

Not run at the crossings
------------------------

The pump, model and loop benches have not been run at the crossings yet, and the divider and TSPC benches were not
run at the two passive crossings.
