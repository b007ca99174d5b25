Quadrature and duty
===================

The four clock outputs take their edges from the divide-by-2. The master latch drives the I and IB converters with
swapped inputs, the slave drives Q and QB, and each converter (blq_s2c) feeds its own output buffer (blq_obuf). Only
rising edges set the quadrature figure, while the duty figure takes both. Every figure on this page is a schematic
figure with estimated wire loads, at 1.6 GHz out.

The converter
-------------

Two resistor-loaded CML stages amplify the divider's swing. Each is coupled through cap_cmim and biased through
40 kohm of rppd, so any offset ahead of a coupling capacitor is dropped and the divider's own common mode never
reaches the converter. A mirror-loaded pair (MP3, MN3) then makes a single-ended signal (COMP), the first inverter
(MPS, MNS) squares it into DRIVE, and the output inverter (MPO, MNO) drives OUT into the output buffer.

A duty loop sits around the deciding stage. DRIVE and OUT are each low-passed by 40 kohm of rppd and a 4 x 4 um
cap_cmim (about 40 MHz), and a small OTA (MA, MB, MLA, MLB, tail MT) compares them. Its output current charges CI
(15 x 15 um) through RZ, and that node (TRIM) biases GATE3P through RGP3, while GATE3N stays on VCM. The loop settles
where OUT and DRIVE have the same mean, so an offset of the deciding stage or a threshold error of the inverters no
longer moves the pulse centre and the duty is held over corners. The OTA is large where it matters for offset
(MA and MB are 16 um2 each, about 1 mV sigma) and runs on about 2 uA from a long tail gated by VCM, so it powers down
with the other stages. When VCM falls to ground, a weak inverter on VCM (MPD, MND) turns on MCL, which grounds
TRIM so that the deciding stage draws nothing.

Two details are not obvious from the schematic:

- CI is returned to VCM, not to ground. VCM takes tens of nanoseconds to settle after start-up, and GATE3N follows
  it, so a grounded integrator had to chase it and the loop drifted for over 40 ns.
- MNO is a third as strong as MPO (2 um against 6 um, both 0.2 um long). OUT then falls late, which puts OUT at about
  50.6% and offsets the output buffer, whose stacked NMOS loses 1.5% (ff_cold) to 2.6% (ss_hot) of duty. The slow
  fall grows at ss_hot as the buffer's loss does, so CLK stays within 0.5% of 50% at every corner. A late fall only
  moves falling edges, which the quadrature figure does not use.

The loop pulls in within about 40 ns of the operating point, so the iq testbench runs 60 ns and measures from 40 ns.
At DC the loop also holds the chain at its switching point, which gives every bench a well-defined operating point.

Skew budget
-----------

The budget below splits the timing spread of one output into its stages. The first columns give the input-referred
offset from the kit's Pelgrom figures (3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos threshold mismatch)
over the slope that the stage sees. The last two columns come from the iq testbench with 30 mismatch samples at tt
(seeds 1 to 30, as the sign-off run uses them) on the converter before this redesign, with every stage's nodes
written. For each output and sample the rising and falling crossings of each stage are taken, their mean is the edge
centre and half their difference the half-width, and the table lists the spread that each stage adds to the one
before (root of the difference of squares). A centre error moves both edges and only a matched delay can remove it,
while a half-width error moves the rising edge against the falling one, which the duty loop removes.

.. list-table::
   :header-rows: 1

   * - Stage
     - Offset sigma (mV)
     - Slope (mV/ps)
     - Offset over slope (ps)
     - Centre sigma added (ps)
     - Half-width sigma added (ps)
   * - Divider latch
     - 3.4
     - 5.5
     - 0.62
     - 0.82
     - removed by coupling
   * - CML stages 1 and 2 with couplings
     - 7.6 each
     - 3.8 and 5.8
     - 2.0 and 1.3
     - 0.0
     - 0.50
   * - Deciding stage (pair and mirror)
     - 5.0
     - 5.0
     - 1.0
     - 0.73
     - 1.02
   * - First inverter
     - 3.0
     - 6.2
     - 0.48
     - 0.69
     - 0.73
   * - Output inverter (5 um, 0.13 um)
     - 2.8
     - 13 to 18
     - 0.2
     - 0.19
     - 0.51
   * - Output buffer (blq_obuf)
     - 2.3
     - 22 to 29
     - 0.1
     - 0.95
     - 0.73
   * - Whole path at CLK
     -
     -
     -
     - 1.61
     - 1.65

The rising edge of each output then spreads by 2.30 ps (sigma), and the worst adjacent step of 30 samples was 5.55
degrees. The Pelgrom figures miss a large part of the inverters and of the output buffer, because the kit also varies
each device's length by 2 nm (sigma) whatever its area. That is 1.5% of a 0.13 um channel and 1% of a 0.2 um one,
and it moves both drive strength and threshold. With the mismatch of the output buffer's first stage switched off
(mm_ok=0 on MPI, MNI and MNH), sample 20 fell from 5.55 to 1.85 degrees, so that stage carried most of that sample's
error.

The same split on the new converter (30 samples, tt, iq testbench deck run by hand) shows where the duty loop acts.
The rising edge's spread at each node is below, in ps (sigma).

.. list-table::
   :header-rows: 1

   * - Node
     - Before
     - Now
   * - GATE3P against GATE3N
     - 1.07
     - 1.36
   * - COMP
     - 1.60
     - 1.25
   * - DRIVE
     - 1.93
     - 1.25
   * - OUT
     - 1.97
     - 1.29
   * - Clock output
     - 2.30
     - 1.70

The deciding stage's input now carries the loop's correction, so its spread grows while every node after it shrinks.
At the clock output the half-width is down from 1.65 to 0.64 ps, and the centre spread (1.68 ps) is what remains.

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Before
     - Duty loop
     - Buffer and drawn divider
   * - quadrature_error (30 samples, tt)
     - 4 deg
     - 5.55 deg, 7 of 30 above
     - 4.03 deg, 1 of 30 above
     - 3.21 deg, none above
   * - quadrature_error_stretch
     - 2 deg
     - 5.55 deg
     - 4.03 deg, 20 of 30 above
     - 3.21 deg, 12 of 30 above
   * - duty_cycle_low and duty_cycle_high (30 samples, tt)
     - 48 to 52%
     - 48.79 to 51.92%
     - 49.37 to 50.57%
     - 49.22 to 50.72%
   * - duty_cycle_low_corners and duty_cycle_high_corners
     - 48 to 52%
     - 46.28 (ss_hot) to 51.48% (ff_cold)
     - 49.58 (ff_cold) to 50.35% (ss_hot)
     - 49.52 (ff_cold) to 50.54% (ss_hot)
   * - quadrature_error_corners
     - 4 deg
     - 0.12 deg
     - 0.07 deg
     - 0.26 deg

"Before" is the clean-clone CI run of c1b39d9. The other two columns are ``signoff sim`` runs of the iq bench (60 ns,
measured from 40 ns) at tt with 30 samples and at tt, ss_hot and ff_cold without. "Duty loop" has the new converter
on the schematic divider. The last column adds the output buffer below and the drawn divider, extracted, with the
converter and the buffer as schematics. The drawn divider's I and Q outputs carry 10.8 to 12.0 fF of wiring, since
its loop inversion forces one crossover in the bus. The error without mismatch rose to 0.26 degrees with the drawn
divider and the new buffer together, and no run has yet split it between them.

With the duty loop the converter's half-width errors are gone. What is left is the divider's centre spread, the delay
mismatch of the deciding stage and the inverters, and the output buffer. In sample 18 of the duty-loop run (4.03
degrees) the divider's own crossings are 2.25 degrees from quadrature, the converter outputs 1.68 degrees, and the
clock outputs 4.03 degrees. Over the 30 samples the converter outputs give 1.84 degrees rms and the clock outputs
2.40, so the output buffers added about 1.5 degrees rms.

A testbench that moved one parameter of one buffer device at a time by one sigma (tt) gave the buffer 1.12 ps of
rising-edge spread, 0.89 ps of it from the kit's 2 nm length draw on the 0.13 um output PMOS. The buffer's output
PMOS is now 36 um at 0.2 um and its first stage 1.5 times wider, which leaves the buffer 0.87 ps. The power-down
gate of the buffer stays on the rising edge, because with every output held low in power-down the device that
blocks that state is in series on the edge that leaves it, at whichever stage the gate sits. It is made wide instead.

The drawn converter is not in these figures. Its duty loop rings at ss_hot with the drawn wiring, which is listed
with the converter's own row (s2c_duty_error).
