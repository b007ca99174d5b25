Quadrature and duty
===================

The four clock outputs take their edges from the divide-by-2. The master latch drives one converter (blq_s2c),
whose two outputs OUT and OUTB give I and IB, and the slave drives the converter of Q and QB. Each of the four
outputs feeds its own output buffer (blq_obuf), whose duty servo holds the output at 50%. Only rising edges set the
quadrature figure, while the duty figure takes both. Every figure on this page is at 1.6 GHz out, and each names the
form of the cells it was run on; a figure that names none is a schematic figure with estimated wire loads.

The converter
-------------

Two resistor-loaded CML stages amplify the divider's swing. Each is coupled through cap_cmim and biased from the
shared VCM through rhigh (40 kohm at the input, 20 kohm at the two later couplings), so any offset ahead of a coupling
capacitor is dropped and the divider's own common mode never reaches the converter. The input coupling is the same
5 x 5 um as before, so the divider sees the same load.

The deciding stage is two mirror-loaded pairs that are mirror images of each other. Pair A (M3AP, M3AN) has its
diode on the G3P side and gives COMP, in phase with INP. Pair B (M3BP, M3BN) has its diode on the G3N side and gives
COMPB. A mirror-loaded pair is fast on the edge that its output device makes and slow on the edge that goes through
the mirror, so COMP is slow where COMPB is fast and the other way round. The first inverters turn COMP and COMPB
into DRIVE and DRIVEB, and a weak cross-coupled inverter pair between them makes each DRIVE edge the mean of a fast
and a slow path. The differential crossing of DRIVE and DRIVEB then sits at 50% by construction (49.99 to 50.01% at
1.2 and 1.6 GHz in hand runs of the s2c deck), whatever the mirror delay or the inverter thresholds.

What remains is the level at which DRIVE and DRIVEB cross, because OUT is single-ended. That level follows the
distance between COMP's crossing level and the first inverters' threshold. The mirror devices are 24 um wide so
that they run at low overdrive, and COMP's level then tracks the inverters over corners (with 8 um mirrors OUT fell
2.5 points at ss_hot). The output inverter drives OUT, an equal inverter on DRIVEB drives OUTB, and a second
cross-coupled pair on OUT and OUTB pulls their crossing to mid-supply. OUTB was a dummy loaded by a copy of the
output buffer's input stage, and it is now the converter's second clock, so two converters serve four outputs. The
output inverter's NMOS leaves OUT about 1 point above 50%, which the output buffer's input stage takes back.

There is no loop. When the divider stops, the couplings discharge to VCM within a few nanoseconds, both pairs sit
balanced and the two cross-coupled pairs settle into one state, which mismatch picks. Nothing moves after that, but
the first inverters then sit near their threshold and draw static current (1.13 mA at tt, 0.87 mA at ss_hot and
1.52 mA at ff_cold for one converter). While clocked at 1.6 GHz a converter draws 1.57 mA at tt (1.33 mA at
ss_hot, 1.92 mA at ff_cold), about twice the duty-loop converter's 0.74 mA, most of it in the two deciding pairs
(310 uA each) and in the first inverters, whose input never reaches the rails.

In power-down blq_s2cbias grounds VCM, which turns off every stage. A weak inverter on VCM (MPD, MND) gives PDI,
which grounds COMP through MNF, and its complement RUN lifts COMPB through MPF, so DRIVE is high and DRIVEB low. VCM
takes several nanoseconds to fall, so PD itself acts on the output stage at once: the header MPHO (60 um) that feeds
the output inverters and the OUT pair turns off, and MNCO and MNCOB pull OUT and OUTB low. Neither output can rise
after PD, both rest low, which is the state the output buffers need, and only leakage flows.

blq_s2cbias runs on about 100 uA (it was 25 uA). The bias resistors of the converters (24 when there were four)
carry the charge that the gates rectify while the clock starts, and VCM must not follow it for long, because the iq
testbench checks that the duty no longer moves once it reads (from 24 ns of a 40 ns run).

The converter is drawn (layout/blq_s2c.tcl, 43.0 x 46.2 um, 1987 um2), and every testbench simulates its
extraction with the parallel fingers merged (layout/merge_fingers.py). The header MPHO is drawn as two 6-finger
halves beside the output inverters, one on each side of the fold, joined by a metal3 VDDO strap over the VDD rail.
The drawn nets carry 7 to 20 fF (COMP 16.0 and COMPB 17.1 fF, DRIVE 15.7 and DRIVEB 15.7 fF, OUT 17.9 and OUTB
17.1 fF, MIRA and MIRB 19.5 fF), much of it inside the generated devices. COMPB's extra 1.1 fF and OUT's extra 0.8
fF come from the power-down lines, which reach the VCM pair on the left side only.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Size
   * - Input coupling
     - CIP, CIN; RG1P, RG1N
     - 5 x 5 um cap_cmim; rhigh 0.5 x 12.5 um (about 40 kohm)
   * - CML stage 1
     - M1P, M1N; RL1P, RL1N; RT1
     - 4/0.13 um; rppd 1 x 15 um; rppd 1 x 5 um (about 150 uA)
   * - Coupling 2 and 3
     - C2P, C2N, C3P, C3N; RG2P, RG2N, RG3P, RG3N
     - 7 x 7 um cap_cmim; rhigh 0.5 x 6 um (about 20 kohm)
   * - CML stage 2
     - M2P, M2N; RL2P, RL2N; RT2
     - 8/0.13 um; rppd 1 x 15 um; rppd 1 x 5 um (about 170 uA)
   * - Deciding pairs
     - M3AP, M3AN, M3BP, M3BN; RT3A, RT3B
     - 8/0.2 um; rppd 1 x 2.5 um each (about 310 uA)
   * - Mirrors
     - MMDA, MMOA, MMDB, MMOB
     - 24/0.2 um
   * - First inverters
     - MPSA, MNSA, MPSB, MNSB
     - 8 and 2.7 um, 0.13 um
   * - Cross-coupled pair on DRIVE
     - MPXA, MNXA, MPXB, MNXB
     - 2 and 0.8 um, 0.13 um
   * - Output inverter and dummy
     - MPO, MNO, MPOB, MNOB
     - 10 and 4.5 um, 0.13 um
   * - Cross-coupled pair on OUT
     - MPYA, MNYA, MPYB, MNYB
     - 4 and 1.6 um, 0.13 um
   * - Power-down from VCM
     - MPD, MND, MPR, MNR, MNF, MPF
     - 0.5 um (MPD 2 um long)
   * - Power-down from PD
     - MPHO; MNCO, MNCOB
     - 60 um; 0.5 um, all 0.13 um

The output buffer
-----------------

blq_obuf is two inverters with a duty servo around the first. The clock, taken after the second inverter, is averaged
by two RC sections (RF1 and RF2, rhigh of about 10 kohm, with CF1 and CF2, 4 x 4 um cap_cmim, and the pair's gate on
the second), and a five-transistor integrator compares that mean with VREF. Its output VT drives two trim branches
beside the first inverter (MPI 8 um over MNI 5 um, both 0.13 um): a pull-up branch of MPTI (8 um, gated by the input)
over MPTV (8 um, gated by VT) and a pull-down branch of MNTI over MNTV (6 um each), whose middle nodes weak keepers
(MPK, 0.3/0.5 um, and MNK, 0.15/1 um) hold at their rails while the VT device is off. A higher VT weakens the pull-up
and strengthens the pull-down, so the first inverter's output falls earlier and rises later and the clock's duty
rises. With VT held by a source in the s2c testbench's deck at tt (run by hand, converter extracted, buffer
schematic) the clock read 47.40% at 0.3 V, 50.34% at 0.6 V and 53.48% at 0.9 V, about 10 points a volt and 3 points
of range either way.

The integrator is an NMOS pair of 4/1 um on a PMOS mirror of 8/2 um. Its tail takes about 30 uA at tt (19 uA at
ss_hot, 46 uA at ff_cold) from a bias diode a quarter of its width, fed through RB (rhigh, about 50 kohm, 11 uA at
tt) and MPBS, which opens in power-down (operating point of the buffer alone). The pair's threshold mismatch (about 2
mV) is 0.16 points of duty, about what remains: over the 30 samples at tt the lowest cycle of each run spreads by
0.13 points (sigma). Its only integrating capacitance is the trim gates and the drains on VT, so from a rail it
settles before the iq testbench's window opens at 24 ns (each run's drift over the window is in Results). VREF is
half of VDD12 from two rhigh of 50 kohm in blq_s2cbias, 4 x 144 um each, so their mismatch moves VREF by about 0.9 mV
(0.07 points). One VREF serves the four buffers, so its error moves all four duties alike and leaves the spacing of
the rising edges. A 10 x 10 um cap_cmim holds it against the kicks of the four pairs while they slew at the start
(doc/failures.rst), and its 20 um header opens in power-down.

Read from the tt run of the iq testbench in the clean-clone CI run of 3bda270 (its deck run again with the buffer's
nodes written, divider and converters extracted), VT settles at 0.59 V with a ripple of 0.55 to 0.64 V at the clock's
rate, the same in every cycle, VREF sits at 0.599 V, the pair's tail at 0.18 V and the trim branches' middle nodes
within 0.07 V of the rails. The servo moves the rising and the falling edge of the clock against each other, so it
takes the half-width errors of the converter and of the buffer out of the rising edges. It does not move the edge
centres, which are delay differences between the paths, and those now set the quadrature figure.

With the drive stopped the first inverter's input rests at a rail, and then no value of VT can move the clock: VT
goes to a rail and stays there, and the s2c testbench sees no edge at CLK or CLKB over the last 50 ns of its 260 ns
hold at any corner, nor on the five mismatch seeds at tt. In power-down MNVZ holds VT low, MPH holds the first
inverter's output high and the clock rests low, and the tail and VREF's divider draw nothing. The iq testbench starts
from an operating point without a clock, where each VT sits at a rail, and reads the duty from 24 ns.

The output stage is 36 um at 0.2 um over 24 um at 0.13 um.

Skew budget
-----------

The budget below splits the timing spread of one output into its stages. The first columns give the input-referred
offset from the kit's Pelgrom figures (3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos threshold mismatch)
over the slope that the stage sees. The last two columns come from the iq testbench with 30 mismatch samples at tt
(seeds 1 to 30, as the sign-off run uses them) on the mirror-loaded converter that came before the duty loop, with
every stage's nodes written. For each output and sample the rising and falling crossings of each stage are taken, their mean is the edge
centre and half their difference the half-width, and the table lists the spread that each stage adds to the one
before (root of the difference of squares). A centre error moves both edges and only a matched delay can remove it,
while a half-width error moves the rising edge against the falling one, which only a duty loop removes.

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

The duty-loop converter that followed took the half-width at the clock output from 1.65 to 0.64 ps and left the
centre spread (1.68 ps), so the rising edge spread 1.70 ps (iq testbench deck run by hand, 30 samples, tt).

The converter has no loop, so every offset from its deciding stage to OUT moves the rising edge again, and the
buffer's servo takes the half-width back out at CLK. The two mirror-image halves average the deciding pairs' and the first inverters' errors, which is worth a
factor of about 1.4 on those stages and no more. The split below comes from one converter with its buffer (the s2c
testbench deck run by hand, 30 samples, tt, no divider, the buffer before its servo), measured from the drive's
own crossing. Each node's figure is the spread up to that node, in ps (sigma).

.. list-table::
   :header-rows: 1

   * - Node
     - Rising edge
     - Centre
     - Half-width
   * - G3P against G3N
     - 0.80
     - 0.34
     - 0.77
   * - COMP against COMPB
     - 1.37
     - 0.76
     - 1.09
   * - DRIVE against DRIVEB
     - 1.66
     - 1.00
     - 1.24
   * - OUT
     - 1.83
     - 1.15
     - 1.27
   * - CLK
     - 2.00
     - 1.52
     - 1.37

With the divider's 0.82 ps this was about 2.2 ps for each clock output. The servo takes out the half-width at CLK,
which leaves the centre's 1.52 ps and the divider's 0.82 ps, about 1.7 ps, and the quadrature figures below.

Results
-------

Every figure below is a ``signoff sim`` run of the iq testbench on the present circuit, with the divider and the
converters extracted and their fingers merged and the buffers and biases as schematics: 30 mismatch samples at each
corner (seeds 1 to 30, which sign-off takes at tt only) and one run without mismatch at each corner. A run whose duty
moves by more than 0.05 points between the halves of its window (24 to 40 ns) fails; none did.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - quadrature_error (30 samples)
     - 4 deg
     - 6.98 deg, 3 over
     - 7.00 deg, 7 over
     - 6.19 deg, 2 over
   * - quadrature_error_stretch (30 samples)
     - 2 deg
     - 18 over
     - 19 over
     - 17 over
   * - duty_cycle_low and duty_cycle_high (30 samples)
     - 48 to 52%
     - 49.54 to 50.62%
     - 49.43 to 50.77%
     - 49.59 to 50.61%
   * - duty_cycle_low_corners and duty_cycle_high_corners
     - 48 to 52%
     - 50.01 to 50.05%
     - 49.99 to 50.06%
     - 50.02 to 50.06%
   * - quadrature_error_corners
     - 4 deg
     - 0.32 deg
     - 0.34 deg
     - 0.30 deg
   * - largest duty drift of a run over its window
     - 0.05 points
     - 0.019 points
     - 0.036 points
     - 0.011 points

Sample 1 gives the worst quadrature at every corner, so the figure follows that draw more than the corner. Devices
added ahead of the converters in the netlist renumber every later device, so two circuits' 30 samples are
different draws, and their quadrature figures differ by chance as well as by design.

``make iq-samples`` runs the iq testbench over 120 further mismatch draws at tt (``--seed 2``), beyond the 30 that
sign-off takes, and exits non-zero on any row those draws miss. Its run on the present circuit took 23.7 minutes and
120 CPU minutes on eight cores beside other benches, and found no operating point in 1 of the 120 draws (sample
20072: ngspice's operating point and its transient start both failed, with a singular matrix at the internal node of
the kit's rhigh model in the Q buffer's second filter resistor after that model reported a NaN temperature), so the
target exits non-zero and that draw counts as a failed run, not as a pass. The other 119 draws gave duty from 49.31
to 50.84% at the four outputs and quadrature from 0.43 to 6.81 degrees, 12 above 4, and every one of them settled (at
most 0.019 points). The kit's resistor model prints the same NaN warning in 94 of the 120 runs, and in one other draw
(sample 20057) the operating point was found only by source stepping after both gmin steppings failed.

With the drive held at its mean, the s2c testbench sees no edge at OUT or at CLK over the last 50 ns of a 260 ns hold
at any corner. OUT rests high at tt and ss_hot and low at ff_cold, as mismatch and the tiny asymmetries of the
schematic pick.

A testbench that moved one parameter of one device at a time by one sigma (tt) gave the buffer before the servo
1.12 ps of rising-edge spread, 0.89 ps of it from the kit's 2 nm length draw on a 0.13 um output PMOS, which is why
the output PMOS is 36 um at 0.2 um.
