Quadrature and duty
===================

The four clock outputs take their edges from the divide-by-2. The master latch drives one converter (blq_s2c),
whose two outputs OUT and OUTB give I and IB, and the slave drives the converter of Q and QB. Each of the four
outputs feeds its own output buffer (blq_obuf). Only
rising edges set the quadrature figure, while the duty figure takes both. Every figure on this page is a schematic
figure with estimated wire loads, at 1.6 GHz out.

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

blq_obuf is two inverters. Its first stage was stacked on a power-down NMOS (MNH), which opened within about 50 ps
of PD while the converter went on switching until VCM had decayed, and each falling edge then pumped the node between
MNI and MNH below ground (MNI held 1.374 V from drain to source at tt, over its 1.32 V rating). The converter now
holds its outputs low from PD itself, so the foot is gone: MNI goes to ground, and MPH, turned on by PD, holds the
first stage's output high. Without the stack the first stage no longer loses about a point of duty, so it is
12/0.13 um over 8/0.13 um, which leaves CLK at 50.46 (tt), 50.03 (ss_hot) and 50.51% (ff_cold) behind the converter
with its header, in a scratch copy of the s2c deck without mismatch (schematic). The output stage is unchanged, 36
um at 0.2 um over 24 um.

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

The present converter has no loop, so every offset from the deciding stage to the buffer moves the rising edge
again. The two mirror-image halves average the deciding pairs' and the first inverters' errors, which is worth a
factor of about 1.4 on those stages and no more. The split below comes from one converter with its buffer (the s2c
testbench deck run by hand, 30 samples, tt, no divider), measured from the drive's own crossing. Each node's figure
is the spread up to that node, in ps (sigma).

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

With the divider's 0.82 ps this is about 2.2 ps for each clock output, against 1.70 ps with the duty loop, and the
iq testbench gives 5.96 degrees worst of 30 (table below).

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Duty loop, buffer and drawn divider
     - Symmetric converter, no loop
   * - quadrature_error (30 samples, tt)
     - 4 deg
     - 3.21 deg, none above
     - 5.96 deg, 4 of 30 above (22 samples settled)
   * - quadrature_error_stretch
     - 2 deg
     - 3.21 deg, 12 of 30 above
     - 5.96 deg, 25 of 30 above
   * - duty_cycle_low and duty_cycle_high (30 samples, tt)
     - 48 to 52%
     - 49.22 to 50.72%
     - 48.06 to 51.62%
   * - duty_cycle_low_corners and duty_cycle_high_corners
     - 48 to 52%
     - 49.52 (ff_cold) to 50.54% (ss_hot)
     - 49.11 (ss_hot) to 50.02% (ff_cold)
   * - quadrature_error_corners
     - 4 deg
     - 0.26 deg
     - 0.33 deg (ss_hot)
   * - s2c_duty_error (at OUT, s2c testbench)
     - 2%
     - 0.33 (tt), 4.40 (ss_hot), 0.45% (ff_cold), drawn
     - 0.99 (tt), 0.27 (ss_hot), 1.19% (ff_cold)

Both columns are ``signoff sim`` runs of the iq testbench with the drawn divider extracted and the converters and
output buffers as schematics, at tt with 30 samples and at tt, ss_hot and ff_cold without. The duty-loop column read
its figures from 40 ns of a 60 ns run. The new column reads the worst cycle after 15 ns (now 24 ns) and fails a run whose duty
still moves by more than 0.05 points between the two halves of that window. Eight of the 30 samples failed that
check (0.055 to 0.070 points), so the sign-off rows read not measured. The figures in the table take all 30 samples
from their written outputs. The slow part is a start-up drift of VCM and of the divider's outputs over the first
50 ns, not a loop. Every run without mismatch settled (0.014 to 0.037 points).

With both cells drawn and extracted (``signoff sim`` of the iq testbench, the converter's fingers merged as in
sign-off) the 30 samples give 6.94 degrees worst, 5 above 4, and duty from 47.66 to 52.28%, while the corners give
0.36 degrees and 49.00 (ss_hot) to 49.91% (ff_cold). With Magic's per-finger extraction, where each finger draws its
own mismatch, the same run gave 5.66 degrees, 6 above 4, and 47.81 to 51.69%. The quadrature and duty rows with
mismatch stand on the pending list.

``make iq-samples`` runs the iq testbench over 120 further mismatch draws at tt (``--seed 2``), beyond the 30 that
sign-off takes, in about 12 minutes and 93 CPU minutes on eight cores. Its last run, with both cells extracted and
the divider's loads on their own bias (VBP), gave duty from 48.32 to 51.70% at the four outputs, every sample inside
48 to 52%, and quadrature from 0.51 to 6.62 degrees, 25 of 120 samples above 4, so the target exits non-zero on the
quadrature row. The sign-off run's own 30 samples on the same circuit gave 48.62 to 51.45% (``signoff sim``, working
tree of the commit that gave the divider its load bias). Over these 150 samples the duty rows keep a margin of
0.3 points at the low end, with no duty correction in the converter path.

With the drive held at its mean, the s2c testbench sees no edge at OUT or at CLK over the last 50 ns of a 260 ns hold
at any corner. OUT rests high at tt and ss_hot and low at ff_cold, as mismatch and the tiny asymmetries of the
schematic pick.

A testbench that moved one parameter of one buffer device at a time by one sigma (tt) gave the buffer 1.12 ps of
rising-edge spread, 0.89 ps of it from the kit's 2 nm length draw on the 0.13 um output PMOS. The buffer's output
PMOS is now 36 um at 0.2 um and its first stage 1.5 times wider, which leaves the buffer 0.87 ps. The power-down
gate of the buffer stays on the rising edge, because with every output held low in power-down the device that
blocks that state is in series on the edge that leaves it, at whichever stage the gate sits. It is made wide instead.
