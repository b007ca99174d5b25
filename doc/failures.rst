Design failures
===============

Each failure met while designing the first cut is kept here with its cause and the fix taken. Figures are
schematic runs at the corner named.

Ring oscillator
---------------

**Bias pin out of its window.** A diode-connected sg13_hv PMOS at 10 uA sat 0.68 V below VDD25, and follower
variants either missed the window over corners or left the reference in triode, so the tail ran 30% high. No MOS
reference stays saturated with under 0.5 V across it. IB now sinks through a 40 kohm rppd and an amplifier copies
that drop onto an 8 kohm rppd, so the tail reference is 10 uA times a resistor ratio.

**Band 7 tuning collapsed at ss_hot.** The first V-to-I tuned 18% at tt but 13.8% at ss_hot, because the input
pair's 2/gm was as large as its degeneration. Wider inputs (60/1 um) and 14 kohm of degeneration give 23% at ss_hot.

**Replica loop peaked.** VCTRL to VPG peaked 3.3 dB at 140 MHz, since large OTA inputs put 100 fF on the replica
node. Shorter OTA inputs and no extra capacitance on VPG leave at most 1.3 dB and 2.3 to 3.9 degrees of lag at
3.2 MHz.

**V-to-I noise far above its target (open).** Input-referred noise is 92 to 121 nV/rtHz above 20 MHz over the
corners against 13 nV/rtHz. Every device in the replica loop carries 30 to 100 uA with a few hundred mV across it,
so each adds about 20 nV at the ring's relative tuning. Filtered bias copies removed the largest part. The rest
needs a different V-to-I and is on the pending list under jitter.

**Noise filters stretched the bias settling.** Filters of up to 3.2 us left VPG 20 mV off after 1 us at ss_hot.
Every filter is now 50 ns or shorter, and VPG settles within 0.4 mV by 0.9 us.

**A Vbe reference cost the hot tuning.** A reference of 0.76 Vbe centred the bands better over temperature but
fell hot and cut ss_hot tuning to 18%. The reference is a resistor again, which tracks rppd and holds the tuning.

Divide-by-2 and level shifter
-----------------------------

**First cut missed both ends at the extreme corners.** The divider bench gave 1.47 to 5.38 GHz at tt, 1.81 to
2.75 GHz at ss_hot and 2.13 to 6.0 GHz at ff_cold. The DSCL latch works in a 30 to 40 mV window of clock common
mode that moves with the corner, and the replica put VBCK on the window's edges. A wider latch widened the window
to 40 to 60 mV, and the replica was resized to land in its middle at every corner.

**A symmetric start never divides.** A perfectly matched divider sits at zero differential. The benches tip it as
mismatch would: the divider and iq benches with a 20 uA pulse into IP, the loop bench with a 0.1 V initial
difference between IP and IN.

**Common-mode lock-up above the clock window.** With no tail source the latch has a large negative common-mode
gain, so two latches in a loop can hold a common-mode state. The tail bias must keep the clock inside the window.

**Slow and cold crossing.** At ss, -40 C and 1.14 V the divider stopped at 3.3 GHz once the real converters
loaded it, since each divider output carried two coupled converter inputs and 10 fF of route. A wider latch reached
3.6 GHz, and the drawn divider 3.413 GHz. The separate load bias below mended it (1.8 to 4.0 GHz at 0.125 V drive).

**Fast, hot and high supply stopped the divider.** At ff, 125 C and 1.26 V none of the 100 MHz steps from 1.8 to
4.0 GHz divided with the ring's own drive there (0.125 V a side), and IP - IN stayed at a few millivolts. The old
replica set VBCK 0.834 V under VDD12 at that corner (0.426 V), and the loads and tails shared that one bias. Hot,
the sg13_lv tails conduct 55 uA at the bottom of a 0.1 V clock, so the latches never cut off in hold, and the loads
sit at 350 to 650 ohm in both phases, which leaves too little gain for the hold pairs to regenerate. No single
VBCK worked there: ideal sources from 0.30 to 0.54 V each left some of 1.8, 2.4, 3.2 and 4.0 GHz undivided, and
weaker loads (4 um at 0.25 um) that mended the corner lost 4.0 GHz at tt and ss_hot. The loads now take their
clock through their own 0.1 pF coupling capacitors, biased at VBP from a PMOS diode replica, while the tails stay
at VBCK from an NMOS diode replica of the tail, both fed by IB. VBP rises where the PMOS is strong (0.60 V at ff,
125 C, 1.26 V, 0.46 V at tt) and VBCK falls where the NMOS is (0.355 V against 0.47 V at tt). The divider bench
then gives 1.0 to 5.875 GHz at tt, 1.0 to 6.0 at ss_hot and 1.15 to 5.625 at ff_cold, and 0 of the 23 steps miss
at ff, 125 C, 1.26 V and at the five other supply and temperature crossings of fast and slow devices (extracted
divider, ``signoff sim`` runs on the working tree of the commit that made the change). A 2.5 fC pulse into IP,
2 ns after the ring starts from the operating point, starts division at 1.8, 3.2 and 4.0 GHz at all nine of those
corners, and so does 0.25 fC. With 0.6 pF of load coupling the replica's width traded one end for the other:
0.4 um lost 1.8 GHz at ff, 125 C, 1.26 V on the schematic divider, and 0.5 um lost 4.0 GHz at tt with the divider
bench's 0.175 V drive. With 0.1 pF the loads see a smaller clock than the tails, and 0.45 um keeps both ends.

**Larger coupling capacitor lowered the tt high end.** Going from 0.6 to 1.2 pF raised the clock swing but cut the
tt high end from 5.9 to 4.9 GHz, because VBCK sat on the upper edge of the window. A smaller replica load moved
VBCK to 0.469 V.

Converters and output buffers
-----------------------------

**DC-coupled input followed the divider's common mode.** A self-biased amplifier gave 46% duty at 0.6 V input
common mode and no output at 0.9 V. The converter input is now coupled through cap_cmim and biased from a shared VCM.

**Single-ended slicing.** The divider outputs carry common-mode ripple at twice the output frequency, which moved
both crossings of each side the same way. A true differential first stage comes ahead of any single-ended node.

**Comparator offset counted twice.** A mirror-loaded comparator has twice as much gain at DC as at 1.6 GHz. Two
resistor-loaded stages, each followed by a coupling capacitor, now remove the offset of everything before them, and
one bias leaf serves the four converters.

**MOS gate-bias resistors rectified the swing.** Duty drifted 0.6% in a run. The gate-bias resistors are rppd.

**Quadrature with mismatch (open).** The iq bench gave 1.38 to 6.52 degrees over 30 samples at tt, 12 above the 4
degree limit (5.55 degrees and 7 above in the CI run of c1b39d9). A sensitivity sweep put 1.7 ps of a 2.0 ps spread
in the comparator pair and its mirror, and longer devices, wider devices, a faster second stage, clamps and a cross-
coupled inverter pair did not help. A stage-by-stage split of the same 30 samples (Quadrature and duty, section Skew
budget) showed that half of the spread moved the rising edge against the falling one, which a duty loop removes, and
that the output buffer carries much of the rest. The converter now has a duty loop around its deciding stage. The iq
bench gives 4.03 degrees worst of 30 at tt, 1 above the limit (schematic, signoff sim on the working tree). In that
sample (18) the converter outputs are 1.68 degrees from quadrature and the output buffers take the clock outputs to
4.03.

**Duty at ss_hot.** All four outputs sat at 46.3% at ss_hot without mismatch (50.2% at tt, 51.5% at ff_cold),
because the comparator's balance level and the first inverter's threshold track only in part and the output buffer
loses 1.5 to 2.6% of duty over the corners. The duty loop holds OUT, and the output inverter's slow fall offsets the
buffer, so CLK sits at 49.58 (ff_cold) to 50.35% (ss_hot) over the three corners (iq bench, schematic).

**Duty loop on a quarter-size replica of the output buffer.** A loop that held a small copy of blq_obuf at 50% left
the four converters 1.1% apart at OUT and gave 4.89 degrees in sample 6 of the iq testbench deck (tt). The copy's
0.13 um devices spread as much as the buffer's own, and its stacked NMOS gave an exponential edge whose mean is not
its crossing. The loop now compares OUT with DRIVE.

**Duty loop rang.** The first OTA had a 16 um2 PMOS mirror at about 1.8 uA, whose slow pole (estimated near
13 MHz) left the loop ringing with a period of about 40 ns. A 4 um2 mirror, a tail of about 2 uA and RZ in series
with CI damp it, and the duty settles within 0.2% by 40 ns at every corner.

**Duty loop drifted for 40 ns.** VCM settles slowly after start-up and GATE3N follows it, so a TRIM held against
ground had to chase it, which read as a slow mode of the plant. CI is now returned to VCM.

**Symmetric output inverter under the loop.** With OUT held at 50%, CLK came out at 47.6% (tt), 46.1% (ss_hot) and
48.2% (ff_cold), since the loop cannot see the buffer. MNO is now a third as strong as MPO, so OUT falls late by
about as much as the buffer loses, and the loss grows at ss_hot on both.

**Steeper output edges did not help.** Doubling MPO and MNO (12 and 4 um) raised samples 3 and 20 of the iq
testbench deck from 3.63 and 2.86 to 4.19 and 4.47 degrees (tt). The sizes stay at 6 and 2 um.

**TRIM held at a threshold in power-down.** A PMOS clamp from TRIM to ground, gated by VCM, left GATE3P near 0.4 V,
and the deciding stages drew 21.16 uA in power-down at tt against 20 (powerdown bench, schematic). A weak inverter
on VCM now drives an NMOS clamp that grounds TRIM, and power-down draws 1.71 uA at tt.

**Output buffer mismatch.** With mismatch switched off in the buffer's first stage (MPI, MNI, MNH), sample
20 fell from 5.55 to 1.85 degrees (iq testbench deck, tt, converter before the redesign). Over 30 samples with the
new converter the buffers still add about 1.5 degrees rms (1.84 at the converter outputs, 2.40 at the clock
outputs). A first stage with 0.2 um channels (MPI 12 um, MNI and MNH 7 um) gave 3.84 degrees worst against 3.80, so
longer channels there are not the fix.

**The output PMOS set the buffer's spread.** A testbench that moved one device parameter at a time by one sigma (tt)
gave the buffer 1.12 ps of rising-edge spread, 0.89 ps of it from the length draw of the 0.13 um output PMOS and
only 0.16 ps from the stacked power-down NMOS. The lengthened first stage had loaded the input and left MPO alone.
MPO is now 36 um at 0.2 um, the first stage is 1.5 times wider with MNH 1.4 times MNI, and MNO at 24 um keeps the
duty loss as before. The buffer's share fell to about 0.87 ps and the worst of 30 from 3.98 to 3.57 degrees (iq
bench, tt, schematic). Power-down gating cannot leave the rising edge: with every output forced low, the device
that blocks the forced state sits in series on the edge that leaves it, at whichever stage the gate is placed, so
the gate is made wide rather than moved.

**Duty loop oscillated with its clock stopped.** With the divider stopped and PD low, the loop moved the deciding
stage's threshold around a static comparator chain, which makes a relaxation oscillator: at ss_hot TRIM cycled
between 0.74 and 0.88 V, CLK toggled at about 21 MHz and the supply peaked at 2.47 mA. The same loop slewed at about
3 mV/ns and took about 100 ns to settle. The converter now has no servo. Two mirror-image deciding pairs and
cross-coupled inverter pairs set each edge from the divider's own crossing, and with the drive held at its mean
every output sits still (s2c bench, held case, 0 edges at tt, ss_hot and ff_cold).

**Symmetric deciding stage alone left OUT 2.7 points high.** With one cross-coupled pair on DRIVE and DRIVEB and a
6/3 um output inverter, DRIVE crossed DRIVEB at 50.02% but at 0.41 V, so OUT read 52.68% (tt), 51.02% (ss_hot) and
52.80% (ff_cold) (hand runs of the s2c deck, schematic). The differential crossing was right and the single-ended
level was not. A second cross-coupled pair on OUT and the dummy output OUTB pulls that level back.

**Cross-coupled pair held its state at ss_hot.** A pair as strong as a third of the first inverter (3/1 um against
6/1.2 um), or an OUT pair of 4/1.6 um behind a weak DRIVE, stopped switching at ss_hot, where COMP swings only 0.24
to 0.97 V (no output edges, hand runs). Each cross-coupled pair is now a quarter of the inverter that drives it, and
the inverters have 0.13 um channels for speed.

**COMP's level did not track the first inverter over corners.** With an 8 um mirror, OUT read 50.79% (tt), 48.24%
(ss_hot) and 51.09% (ff_cold), because COMP crosses at 0.49 of VDD at ss_hot and 0.55 at tt. A 24 um mirror at low
overdrive gave 51.98% at all three corners (hand runs of the s2c deck), and the mirror stays at 24 um.

**Slow coupling and VCM drift.** With 40 kohm and 10 x 10 um at the deciding pairs, the gates rectified the swing
and their mean moved 11 mV over 30 ns at ss_hot, so OUT moved from 48.45 to 49.9% between 11 and 30 ns. The later
couplings now use 20 kohm of rhigh and 7 x 7 um (about 2.5 ns). VCM itself then drifted under four converters:
the iq bench failed its settling check at every corner (0.051 to 0.059 points between windows). blq_s2cbias now
runs on 100 uA instead of 25 uA, which makes VCM four times stiffer, and the three corners then settled (0.014
to 0.037 points).

**0.2 um inverters were too slow.** With every inverter and cross-coupled device at 0.2 um, OUT read 53.94% at tt and
did not settle at ss_hot (cycles 48.6 to 51.7%), and the rising edge at CLK spread 3.04 ps (sigma, 30 samples)
against 2.42 ps with 0.13 um, since the slower edges turned the same offsets into more time.

**Balanced stack in the output buffer.** A PMOS gated by PD in series with MPI (so that both edges pass two devices)
turned the buffer's loss into a gain of 1.05 (tt), 1.5 (ss_hot) and 0.27 points (ff_cold), a spread of 1.2 points,
while the existing buffer loses 1.0 to 1.2 points over the corners with the new OUT edges. A narrower output NMOS
(20 or 17 um against 24 um) also spread more. The buffer is unchanged, and the converter's output inverter leaves
OUT about 1 point high.

**Quadrature with mismatch, without a duty loop (open).** The duty loop had removed the half-width errors, and
without it every offset between the input and CLK moves the rising edge again. On one converter with its buffer
(30 samples, tt, hand runs of the s2c deck) the rising edge at CLK spread 2.42 ps (sigma) at first. An 8 um second
stage, more tail current in the deciding pairs and larger first inverters brought it to 2.00 ps. Pairs of 12 um gave
2.09 ps, because their load slowed COMP. The duty-loop converter with the same buffer reached 1.70 ps at the clock
outputs, with the divider included. The iq testbench (signoff sim, 30 samples, tt, drawn divider extracted) gives
5.96 degrees worst, 4 of 30 above 4 and 25 above 2, where the duty loop gave 3.21. The row needs either a larger
and faster deciding stage and buffer, at more power than the 1.6 mA that each converter draws now, or a duty
correction that cannot oscillate when the clock stops.

**Quadrature: where the converter's spread comes from (open).** A scratch copy of the s2c deck, one schematic
converter with its buffer, 30 mismatch samples at tt (seeds 1 to 30, kit mismatch libraries), wrote the
differential crossings of G3P and G3N, COMP and COMPB, DRIVE and DRIVEB, then OUT and CLK. The rising edge at CLK
spread 1.72 ps (sigma) from the drive's crossing, with a duty sigma of 0.50 points, which is 1.57 ps of half-width,
so the centre adds about 0.7 ps. On the same converter with a foot-less buffer on each of OUT and OUTB (1.84 ps),
mismatch switched on one group of devices at a time (mm_ok, 16 samples each) gave 0.70 ps with the
MOS devices all off, so the resistors and capacitors alone move the edge as a delay, not as a duty (duty sigma 0.03
points); with one group on, the first inverters and the DRIVE pair took the spread to 1.47 ps, the deciding pairs and
the output inverters with the OUT pair to 1.15 and 1.14 ps, and the CML stages, the mirrors and the buffer to 0.99,
0.98 and 0.99 ps. The edge takes 394 ps from the drive's crossing to CLK, and a random delay error of about 0.5% of
that is 1.9 ps. These attempts were measured in that deck:

- every PMOS on the edge path at 0.2 um (first inverters 11/0.2, output inverters 14/0.2, cross-coupled pairs 2.6
  and 5.2/0.2, buffer input 16/0.2): 2.23 ps against 1.72, since the edge took 477 ps against 394;

and, against 1.84 ps for the present converter with a foot-less buffer (12/0.13 over 8/0.13 um) on each of OUT and
OUTB:

- deciding pairs of 12 um with 1.5 times their current and 36 um mirrors: 1.98 ps;
- the second CML stage at twice its current with half its load: 1.75 ps;
- the deciding stage, the second CML stage and the first inverters scaled by 1.5 and by 2 in width and current
  (3.42 and 3.83 mA for the converter with two buffers, against 2.99): 1.78 and 1.83 ps;
- tail resistors of the deciding pairs four and sixteen times the area: 1.84 ps, unchanged.

- the DRIVE and OUT cross-coupled pairs at twice and four times their width and length (same strength, four and
  sixteen times the area): 2.05 and 3.61 ps, since the edge slowed from 384 to 433 and 582 ps.

Width probably does not help because the kit draws each device's length error once whatever its width, and that
error moves drive and delay. I and IB taken from the two outputs of one converter save two converters, but the two
rising edges of one converter came out anticorrelated (-0.42), since OUTB rises where OUT falls and a half-width
error moves them apart. A Monte Carlo of 30 macro samples on those edge statistics, without the divider, gave a
median worst quadrature of 4.39 deg against 4.11 deg for four separate converters of the same spread. The iq bench
itself, on the schematics (signoff sim --schematic, 30 samples at tt, seeds 1 to 30), gave the opposite: 4.22 deg
worst with two converters and the foot-less buffer, against 5.13 deg with four converters and the buffer before. The
Monte Carlo left out the divider, whose outputs now carry one converter input each instead of two, and which samples
the same seeds differently, so the two converters are kept. What remains is a duty correction that cannot oscillate
when the clock stops, which would take the 1.57 ps of half-width away: its trim can act on the output buffer's input
stage, whose input rests at a rail once the divider stops, so no setting of the trim can make the clock move then.
Its loop must settle within the 40 ns of the iq bench's run, or the bench must start from the settled trim.

**Output buffer's foot overstressed its input NMOS (RR-11).** The buffer's first NMOS stood on a PD-gated foot
(MNH), which opened within about 50 ps of PD, while the converter kept switching until VCM had decayed. Each falling
edge then pumped the node between MNI and MNH below ground, and MNI held 1.374 V from drain to source at tt (soa
bench, power-down entry) against 1.32 V. The converter holds the buffer's input low in power-down, so the foot was
taken out: MNI goes to ground, and MPH alone holds the first stage's output high. Without the stack the buffer no
longer loses the point of duty that the converter's OUT leads by, so the input stage is 14/0.13 um over 8/0.13 um
(against 12 and 10 um over a 14 um foot): CLK reads 50.11 (tt), 49.55 (ss_hot) and 50.27% (ff_cold) in the scratch
deck without mismatch, against 50.11, 49.56 and 50.10% for the buffer before, and the rising edge spreads 1.67 ps
against 1.72 ps over the same 30 samples.

**A first duty correction in the output buffer.** The clock's mean, taken through two rhigh sections (about 8
kohm each, with a 5 x 5 um cap_cmim between them), is compared with VREF, half of VDD12 from two rhigh resistors
shared by every buffer, in a PMOS-input transconductor whose output VT drives two trim branches in the buffer's
input stage (a PMOS in series with the pull-up, an NMOS in series with the pull-down, both gated by VT). The input
stage's input rests at a rail when the divider stops, so no value of VT can make the clock move then. In the scratch
s2c deck (schematic, tt) a 5-transistor NMOS version first settled too slowly and then, with a stronger tail, had no
headroom, the first PMOS version had its inputs the wrong way round, and with a PMOS pair of 8/1 um and an NMOS
mirror of 8/1 um the clock settled from its start within about 15 ns at 49.3%. Over 30 mismatch samples the rising
edge at CLK spread 1.29 ps against 1.62 ps without the loop, and the duty sigma fell from 0.49 to 0.26 points only,
with the transconductor's mismatch switched off too (0.30 points over 16 samples). The loop leaves 5 to 20 mV
between the clock's mean and VREF from sample to sample: the transconductor's gain is about 10, so a trim that
differs by sample needs an input error to hold it. Trim devices twice as wide did not help (0.27 points). The
correction needs an integrator with a gain of a few hundred (a cascode or a second stage) that still settles within
the iq bench's 24 ns, and it is not in the product. A telescopic version, PMOS and NMOS cascodes with their gates on
VREF, left the clock at 49.65 and 51.64% after 40 ns from the bench's start, since the deck's operating point puts
VT at a rail with the clock not yet running and the cascodes leave little current near the rails; a reset of VT to
VREF in power-down helps the product's start but not a deck that starts with PD low. The servo now in the buffer
(Quadrature and duty, section The output buffer) trims with branches beside the first stage instead of in series
with it, and integrates in a five-transistor stage of long devices.

**Two converters drawn: the extracted spread grew (open).** With the converter drawn again for two outputs and its
header (2347.8 um2 before the last compaction), the iq bench on the extracted cells (signoff sim, 30 samples at tt)
gave 7.82 deg worst, 5 samples over 4, with a median of 3.16 deg, where the schematics had given 4.41 deg and the
four drawn converters before it 4.57 deg (median 2.63, CI run of 6a05e26). Without mismatch the extracted macro sits
0.45 deg from quadrature at tt against 0.03 deg on the schematic. In the worst sample (5) the converters' MOS
mismatch alone makes the error: switched off there (mm_ok=0 on every converter device) the sample reads 0.53 deg,
and switched on by group it reads 3.11 deg from the first inverters and DRIVE pair, 2.02 deg from the deciding pairs
and mirrors, 1.87 deg from the CML stages and 0.47 deg from the output stage, errors that add in that sample. With
every extracted capacitance taken out of the converter and the same draws, it reads 5.32 deg, and with only the
coupling capacitances taken out 6.34 deg. The extracted netlist lists the devices in another order than the
schematic, so one seed gives each device another draw, and the two figures are different samples of the same spread.
On the final drawing (1987 um2) the CI runs of 01f8da7 and 59b795b gave 5.62 and 6.54 deg worst, 2 and 8 samples
over 4, the second only because two resistors added to the level shifter renumber every later device. COMPB carries
1.25 fF more than COMP and D1N 1.1 fF more than D1P in the extraction, but those loads added to the schematic
converter left its rising-edge spread at 1.64 against 1.62 ps (scratch s2c deck, 30 samples).

**OUTB rested high in power-down.** With OUTB as a clock, the foot-less buffer of IB would have seen its input high
in power-down, since the VCM-driven clamps leave DRIVEB low and OUTB high, and MPH alone cannot hold the first
stage's output against MNI. The converter now has a PD input: a 60 um header (MPHO) feeds the output inverters and
the OUT pair and turns off with PD, and MNCO and MNCOB pull OUT and OUTB low. No output can rise after PD, the four
clocks rest low, and the power-down bench reads 1.64 (tt), 7.62 (ss_hot) and 2.11 uA (ff_cold) with every output low
(signoff sim --schematic). These figures hold with the bench's 10 Gohm from every node to ground. Left to leakage,
the floating nodes of blq_tspc and blq_ratio take the current past 20 uA at ff_cold. The header's drop cost CLK about 0.7 points of duty at tt, which the buffer's input stage
(12 over 8 um instead of 14 over 8 um) takes back.

**Duty still moved after 15 ns with mismatch.** In the same run 8 of the 30 samples failed the iq
testbench's settling check (0.055 to 0.070 points between the halves of the 15 to 60 ns window), while the runs
without mismatch settled (0.014 to 0.037). VCM and the divider's outputs drift over the first tens of ns (VCM by
7 mV after 15 ns at tt, IP and IN by 16 mV at ss_hot), with a time constant of about 10 ns, and the converter turns
that into duty. The iq testbench ran 48 ns and read from 28 ns, where the worst of those 30 samples moved by
0.030 points, and the s2c testbench reads from 25 ns. To fit CI, the iq testbench now runs 40 ns and reads from
24 ns. Read again over 24 to 40 ns, the 30 tt samples of the 48 ns runs moved by at most 0.032 points between the
window's halves, and their worst duty and quadrature moved by at most 0.03 points and 0.03 deg.

**Output buffer's first stage at 0.2 um did not narrow the duty spread.** With the duty rows resting on a margin of
0.3 points over 150 mismatch draws at tt, the buffer's input stage was tried at 18/0.2 um over 12/0.2 um, to lower
the share of the kit's 2 nm length draw. Over the sign-off run's 30 draws (``signoff sim`` of the iq testbench,
both cells extracted) every output's duty moved up by about 2.7 points (51.41 to 54.09%, and 52.1 to 52.8% at the
corners without mismatch), while the spread of the lowest output stayed at 1.21 points against 1.24, and the worst
quadrature rose from 5.85 deg (4 samples over 4) to 6.26 deg (9 over). The stage's length draw is not what spreads
the duty, so the buffer stayed at 0.13 um.

**The duty servo's reference crept after the start.** The buffer's duty servo first took VREF from two rhigh of 200
kohm (2 x 288 um) and a 10 x 10 um cap_cmim in blq_s2cbias. In the iq testbench (``signoff sim``, 30 samples at tt)
every sample failed the settling check, sample 1 by 0.076 points over the window. The deck starts without a clock, so
each integrator starts with VT at a rail, and as the four of them slew their tails kick VREF through the pairs' gate
capacitance, here by 15 mV, which then decayed with the divider's 16 ns. Divider resistors of 50 kohm (4 x 144 um,
the same area, so the same mismatch) at 12 uA take VREF back within about 25 ns, and every sample settled (at most
0.019 points). The divider's power-down header is 20 um wide, so that its drop moves VREF by about 1 mV.

**The duty servo settled slowly at ss_hot.** With each integrator's tail at about 21 uA (15 uA at ss_hot) from a 1:1
mirror, 7 of 30 mismatch samples at ss_hot (``signoff sim --corner ss_hot``, outside sign-off) still moved 0.052 to
0.074 points over the window, while VT crept down from the rail where it started. The bias diode is now a quarter of
the tail's width, which puts about 30 uA in the tail (19 uA at ss_hot) for 41 uA in all against 46 uA, and a run of
the same 30 samples at ss_hot then settled every one (at most 0.024 points), with duty from 49.23 to 50.70%.

**The trim branches' middle nodes floated past the rails.** Without keepers the soa bench at ff_cold (``signoff
sim``) read 0.130 V of excess, all of it new: with VT high MPTV is off, and the node between it and MPTI took the
charge that the input's edges coupled in and held it, so MPTI saw 1.45 V from drain to source in the start-up ramp,
and MNTI 1.42 V on entering power-down, against 1.32 V. Keepers of 0.15/4 um on both nodes (1 to 9 uA at a full drop)
were too weak: each input edge still coupled in more than they took out within a cycle, and the excess was 0.102 V,
at the PMOS keeper and MPTI in the start-up ramp. With MPK at 0.3/0.5 um and MNK at 0.15/1 um (12 to 33 uA at a full
drop) the same run lists no buffer device over its rating (the closest 0.021 V under it), and the excess is the
TSPC's, 0.0645 V against 0.0637 V before the servo.

Feedback divider
----------------

**Divided by 6.** A reused net name tied the precharged nodes of the TSPC flops to static outputs. Every net now
has a name of its own.

**No inverting-only /3/4 machine.** Three inverting TSPC flops settle into a period of 2, so one static inverter
feeds flop B.

**Glitch on the counter clock.** A TSPC output that stays high dips at a clock edge, which a kit flop can count.
The counter is clocked by a flop that is high for exactly one input cycle.

**Flop output 0.36 V above the supply.** At ff_cold a floating output was lifted by channel coupling in the stack
above it. The device gated by that output now sits at the bottom of the stack, and the overshoot is 0.14 V.

Ratio prescaler
---------------

Figures are the cell alone behind its CLK_Q tap, with its input held low after 40 to 43 cycles so that every state
of the two TSPC stages is held once.

**A stopped clock left a stage at mid-level.** With its clock stopped, the bare output of a TSPC toggle stage drifts
to mid-level, and the next toggle stage then runs as a ring oscillator. Each TSPC stage now has a weak keeper
(0.15/0.5 um) on its output.

**Held nodes coupled past the rails.** With the clock held, an edge lifted stage 2's pull-up series node above VDD
(1.447 V across a data PMOS at ff_cold) and pulled stage 1's foot to -0.22 V (1.477 V across its evaluate NMOS),
against the 1.32 V held rating. A 2.6 um cap_cmim on the series node and PMOS gate capacitors on both precharged
feet fixed those. Stage 2's data node, held low with its clock high, then went to -0.085 V (1.346 V), fixed by a
2.0 um cap_cmim and a pull-down narrowed to 0.15 um, and its precharged node to -0.062 V (1.322 V), fixed by a
0.5/0.5 um PMOS gate capacitor. The worst held voltage of the cell alone was then 1.303 V at ff_cold. These
capacitors raised its current at 1.6 GHz from 72 to 88.8 uA at tt and cut its highest input at tt from 4.0 to
3.5 GHz.

**Stage 1 coupled past the rails in the macro.** In the soa bench at ff_cold (band 0 at 0.30 V, so CLK_Q near
1 GHz) stage 1's series node went to -0.17 V, 1.494 V across its data PMOS, which the cell's own deck had not shown.
A 2.6 um cap_cmim on that node left its data node at -0.054 V (1.374 V across the clock PMOS), and a 2.0 um cap_cmim
there, as in stage 2, brought every device of the cell under its rating in all six soa modes at ff_cold. The highest
input at ss_hot went from 2.97 to 2.81 GHz (tspc bench).

**A smaller foot capacitor failed.** 0.6/1.0 um in place of 1.0/1.5 um on stage 1's foot would have saved 4.7 uA
but gave 1.325 V, so it stays as in blq_tspc.

Loop
----

**Behavioural loop started with a false DN pulse.** The feedback waveform started exactly at its threshold, so the
detector took the start of the run as a feedback edge and VCTRL fell 0.4 V before the first reference edge. The
divider's phase now starts a quarter period before its first rising edge.

**Operating point of the whole macro did not converge.** The dynamic nodes of the divider and the coupled
converter inputs left gmin and source stepping without a solution, and an initial condition on a ring node made it
worse. The loop deck gives every node 10 Gohm to ground (rshunt), leaves the ring to start by itself and tips only
the divider.

**Reference driver and next stages wired backwards.** The first loop runs never saw a reference edge, and the clock
outputs were driven by the buffers meant to load them. The kit's buffer cells list their output before their
input. The loop deck now instantiates them as X then A, as blq_quad already did.

**The feedback divider's first count reached the filter.** With the pump enabled from the start, the TSPC divider's
first output edge, 2.3 ns into the run and well short of a full count, set DN six reference-free nanoseconds before
the first reference edge, and VCTRL fell from 0.557 to 0.33 V. The divider starts from whatever state the operating
point gives, so its first period is arbitrary. The pump is now enabled half a reference period after the first
reference edge, as the sequencer does at loop close, and the reference is aligned to the first regular feedback edge.

**The transient ran twice.** A deck with ``.tran``, ``.meas`` and a control-block ``run`` makes ``ngspice -b`` run
the transient a second time, so the old loop bench paid double. The analysis and measures now sit in the control
block.

**Free and closed runs disagreed on the first feedback edge.** That edge follows the operating point, which moved
whenever the two decks differed. The free run now uses exactly the closed run's deck up to the window.

**Count error of 2.** The divider's first edge after the operating point ends a partial count (29.77 ring cycles).
The reference is aligned to the first feedback edge after 3 ns, and any earlier feedback edge gets a reference edge
of its own, because an unpaired one leaves DN set.

**Applied step only 380 ps.** The reference was aligned at the ideal source. A copy of the driver now measures its
delay (88 ps at tt, 124 ps at ss_hot, 65 ps at ff_cold).

**Behavioural ring fitted 1% slow.** Ring points at 23 steps a cycle run slow, so the fit uses fine-step points
alone.

**Written time stopped increasing.** At ``numdgt=10`` the times near 0.1 us repeated after breakpoints. The loop
decks write 15 digits.

**DN latched by the operating point.** At ff_cold the macro's operating point leaves FB high and the detector's
DN latched. Every reference edge then cleared it and the next feedback edge set it again, so the pump pumped DN
after enable and VCTRL fell from 0.58 to 0.47 V before the ten cycles. The free run now reads DN at its start, and
when it is latched a reference edge of its own clears it well ahead of the first aligned one.

**No room to clear DN ahead of an early feedback edge.** With the drawn divider, the converter's duty loop and the
new output buffer, the operating point at ff_cold gave the first feedback edge at 1.34 ns, too early for a clearing
reference edge 1 ns ahead of the aligned one, and the loop bench stopped. DN is already set then, so that feedback
edge changes nothing, and the clearing edge now follows it by 1 ns.

**A 150 ps reference low pulse left DN set at ss_hot.** DN was latched by the operating point at ss_hot too, and the
clearing edge at 1 ns stayed high until 150 ps before the first aligned edge. DN then stayed set from the pump's
enable at 6 ns to the next reference edge, VCTRL fell by 157 mV, and lock_correction read 0.21 mV against 1. Each
early reference edge now stays high for at most half the gap to the next one.

**Settling run aborted.** The squared VPG term of the fitted ring overflowed on a solver trial value, so the source
clamps VPG.

Charge pump
-----------

**Bias collapsed on enable.** The enable grounded the mirror gates and pulled the source side's gates to VDD, so
after enable only the 10 uA reference recharged them and the first 50 to 90 ns gave DN kicks alone. The bias now
runs all the time and the enable gates the switch drive, which steers both currents into the dummies.

**Floating cascode source.** With the switch between mirror and cascode, the cascode source leaked towards VCTRL
while off, so the first UP pulse after a long disable carried 14.1 fC against 21.8 fC settled. The switches now sit
at the cascode drains.

**Narrow complementary pulses.** The detector makes UPB and DNB narrower than UP and DN on short pulses (62 to
104 ps against 152 ps at tt), and a DN switch driven through a NOR reached only 0.42 V of gate drive. Each switch
pair is now driven from UP or DN alone.

**Sink out of headroom at 0.30 V.** UP/DN mismatch reached 5.65% at ss_hot. A shorter source resistor and a longer
sink cascode bring it to 1.7%.

**Static offset from the dummies.** With the diode dummies up to 0.13 V away from VCTRL at the corners, the net
charge at zero phase error was -0.8 fC at tt and +2.8 fC at ff_cold, about +10 and -68 ps of static phase offset.

**Plan's pump current too high.** The ring's measured relative tuning is 0.56/V against the plan's 0.357/V, so
55 uA would give 1.57 of the nominal loop gain. Band 3 ran at about 37 uA, and at 21 uA once the V-to-I's
gain rose and the detector lost its shrink.

Feedback divider bench
----------------------

**Window too short at ff_cold.** The TSPC bench saw three of four periods and reported two errors. It now runs
1.2 periods past the measured ones.

Logic
-----

**A railed loop reported lock.** Two exact windows cover 128 reference cycles, shorter than the 143 cycles between
slips of a loop 0.7% slow. Lock now takes three contiguous windows, and two feedback counters take turns so that no
gap between windows can hide a slip.

**Loss of lock with a band override started a search.** A loss now relocks through a short bias step that keeps the
override.

**Stale band windows in the bench.** The cocotb runner did not rebuild after an include file changed. It now
rebuilds every time.

Jitter estimate
---------------

**ISF mean from kicks was unreliable.** A score of kicks gave the tail's mean sensitivity as +1.1e12 rad/C
interpolated and -0.8e12 unweighted, against 2.1e12 from a DC current. The mean is now measured with a DC current
into the node.

**Holding the tail overstated the ring's noise.** It removes the pair's degeneration and added about 7 dB. The part
near the carrier uses the stage held with its tail free.

**Dynamic nodes without a DC point.** The TSPC and the converter chain have no DC point at their threshold, so a
20 fF load stands in for the TSPC and the converter is read at its internal comparator node.

**Jitter over its row (open).** The estimate gives 14.2 to 14.4 ps against 8 ps. The V-to-I's input noise (83 to
136 nV/rtHz at 20 MHz) carries 63 to 80% of the variance, the ring tails' bias 14 to 33%, and the ring itself
3 to 5%.

Bias, level shifter and power-down
----------------------------------

**Ring bias held VBT up without IREF.** With no tail current, the amplifier's input devices passed current from the
diode node to the output, which held VBT at 0.75 V and about 600 uA in the ring tails. A sense path now switches
the load off and grounds the output node when IREF is missing.

**Mirror node floated up in power-down.** Leakage lifted the level shifter's mirror node to 1.3 V and its helper
device drew 12 uA. The NMOS diode reference of the new MOS tails gives that node a path to ground.

**Bipolar follower tails broke 1.4 V on every bias edge.** Cascodes and larger resistors still left 1.6 to 2.6 V
while the bias rose or fell. The follower tails are MOS devices now.

**VMID divider drew 185 uA in power-down.** Its top resistor stayed on VDD12 while VMID was grounded. A switch opens
the top of the divider.

**Power-down current caught a detector edge.** With FB still, the detector's DN flop can start in either state.
Started with DN set, it clears on the first REF_CLK edge, and UP sets on that edge or the next one by a race that
the solver decides. In the CI run of 120f5c2 the second edge fell inside the 10 to 20 ns window and the bench read
6.87 uA at tt against 1.66 uA once the detector is still. The bench now runs both start states to 30 ns and reads
the last 10 ns; both give 1.66 uA at tt.

**Safe-area bench flagged the kit's own cells.** Their floating internal nodes sit about 0.2 V outside the rails at
nominal supply, so standard cells are held to the 1.65 V peak rating only.

End-band presets
----------------

**An end gate on its own signal clamped the filter in loop close.** The logic holds PRE_LOW or PRE_HIGH through
loop close with PRE low, so a gate driven by PRE_LOW alone would have held C1 at 0.30 V with the pump running. Each
end gate now needs PRE as well, and the VMID gate stays off while either end signal is set.

**The low tap settled late.** At the divider's first current the 0.30 V step was still about 3.6 mV off after the
200 ns preset at tt. The divider now draws about 203 uA, which costs 0.12 mW in run and nothing in power-down.

**Ring bias woke on the supply ramp.** With IREF absent, IB trailed VDD25 by 0.5 V, so MPT passed current and
the sense path powered the amplifier, which charged the follower's base. QH carried 7.7 uA at 2.3 V (ss_hot). A
200 fF capacitor from VDD to IB now carries IB up with the supply, and MPDN is 4 um wide so that it holds the base
while the sense node catches up.

**Level-shifter followers at 1.42 V.** QF1 and QF2 have their collectors on VDD25. A shared 171 ohm
collector resistor with 1 pF to ground took 0.2 V off, but it left the clock path's noise deck without an operating
point at ss_hot at most ring levels tried (2.05 and 2.099 V failed with 100 and 171 ohm), so the jitter estimate lost
its ss_hot figure, and the resistor was taken out again. Each follower now has its own rppd of about 130 ohm
(4 x 1.7 um) and no capacitor, which takes about 0.08 V off at 0.6 mA: the soa bench reads 1.378 V peak at ff_cold
against 1.422 V, tt is within every rating, and the model bench's noise decks found their operating points at
ss_hot (jitter 7.29 against 7.32 ps; signoff sim, schematic).

**TSPC nodes past the rails (partly open).** Charge injection and gate coupling held floating nodes up to 0.4 V
past a rail for a whole clock phase, which put 1.69 V across thin oxide at ff_cold. Gate and MIM capacitors now sit
on the floating nodes, and the latch's clock device sits at the foot. Capacitors on the latch feet pulled a held-high
output down by charge sharing, and capacitors on every internal node stopped the divider at 2 GHz at ss_hot, so
neither was kept. The highest input fell from 2.5 to 2.25 GHz at ss_hot, and 23 mV of excess remains at ff_cold.

**HBTs driven from VBT cross their rating while the bias moves (open).** The soa bench stops 29 ns after IREF and
10 ns after PD. A 1.6 us deck of the ring and its bias shows every HBT driven from VBT at 1.5 to 2.6 V collector to
emitter while its current passes 1 uA, on start-up and on entering power-down. Cascodes whose bias rises with VBT
would mend it, which needs a new bias port on blq_ring_stage.

Detector and pump together
--------------------------

**Dead zone at ss_hot.** The detector and pump gave no charge from -50 to +10 ps at ss_hot, band 7, so the
loop rested near -55 ps. The four-inverter pulse shrink cut the reset pulse to runts of about 90 ps at zero error,
and the pump's gate logic filtered them out. Removing the shrink and cutting the reset resistor to 2 um gave a
shortest pulse of 146 to 266 ps at the switch gates and a charge curve that is linear through zero at every corner
(slope within 20 ps of zero 1.14 to 1.16 of the slope at 200 ps). The pump then delivered 16% less charge on UP
than on DN (34 against 40 uA of gain at tt), a static offset of 57 ps at tt and 99 ps at ss_hot, and wider DN
switches brought tt only to 48 ps. That would have broken lock at tt, so the shrink stayed until the pump's UP and DN charge
were matched on full-width pulses (below), and the detector now has none.

**UP charge short of DN on full-width pulses.** SWU switched on its enable NAND directly and SWUD one inverter
later, while SWD switched one inverter after its NAND and SWDD directly. The two pairs changed over out of step at
each edge, and UP lost about 2 fC a pulse against DN (56.6 ps of static offset at tt). Each pair is now driven from
its NAND through two inverters on one side and through a pass gate and an inverter on the other, whose delays match,
and the offset is within 7 ps at every corner. A NOR drive for DN was tried and left 22 to 112 ps.

**Slope near zero still above the pump current.** Without the shrink the detector widens the UP-DN difference by
1.15 to 1.2 ps per ps of phase error within 50 ps, and the slope near zero is about 1.36 times the pump current
(2.6 times with the shrink). The model takes the measured slope. The pump's output devices went from seven units to
four (21 uA at band 3), which puts the loop at 3.45 to 6.49 MHz over every band, N and corner.

**A 5 ps step in the charge curve that is not a gap.** About 0.1 fC of the charge of the preceding 200 ps cycle
reaches the filter in the next cycle, so the curve's point at 0 ps sat high at tt and ss_hot and the model bench
printed a 5 ps dead zone. The loop's model took that step as a slope of 47 uA from -5 to 0 ps against 8.5 uA from
0 to 5 ps. A run with 1 ps steps from -5 to 5 ps (band 3, tt, schematic) put every point but the one after the
200 ps cycle on a line of about 27 uA. The pump runs now give the 200 ps cycle a recovery cycle at zero error, which
is left out of the curve. At band 3, tt, the charge at 0 ps went from 0.148 to 0.049 fC, the dead zone from 5.0
to 0 ps, the lock point from -3.1 to -1.8 ps and the gain from 27.6 to 27.4 uA.

**Excess gain near zero.** With the shrink, the UP-DN width difference grew 1.43 ps per ps of phase error within
35 ps at tt, so the charge slope near lock was about twice the pump current and the model's bandwidth at tt was
twice the plan's.

Solver
------

**KLU lost operating points.** With KLU set for every deck, a clean-clone CI run found no operating point for the
small-signal deck at ss_hot (singular matrix at an internal noise node of an sg13_hv_nmos in the V-to-I, then
"timestep too small" at the ring bias's QR) or for one ring point of the loop bench's band search at ff_cold, while
the Sparse solver finds both. KLU now serves only the iq and divider decks, which ran clean at every corner, and
.noise needs the Sparse solver in any case.

Ring drift and noise
--------------------

**Drift margin below zero.** The bands drifted 7.4 to 8.3% from -40 to 125 C against 12.8 to 17.8% of overlap. At
tt the ring core drifts 7.6% in band 3 with its PMOS gate held, and the V-to-I brought that to 4.6%. A V-to-I with
1.34 times the gain (degeneration 8.4 instead of 14 kohm) widens the overlap faster than the drift, and the margin
is now +6.9% at tt, +1.2% at ss_hot and +9.6% at ff_cold (ring bench). The loop gain rises with it, so the pump's
band-3 current must follow.

**V-to-I noise is a matter of scale.** A quiet input needs low fractional current noise on the replica node. Four
times the replica current cut VPG noise at 20 MHz from 39 to 30 nV/rtHz, and MND, MS2 and the OTA now set the
floor. Doubling the OTA tail made it worse.

**Tail-bias noise came from its reference.** The reference current from blq_bias and RIB dominated VBT near 10 MHz.
A 1 pF capacitor across RIB filters it outside the loop. Slowing the VBT loop itself filtered more but delayed VPG
settling past 1 us at ss_hot, so it was not kept. VPG now settles within 0.4 mV in 817 ns at tt and 941 ns at
ss_hot, inside the 1.0 us bias step.

**Drift read at the middle of a band only.** The ring bench and the first hold runs scaled a band by its drift at
0.55 V, but a band's top drifts about twice as much as its middle (tt, band 3: 12.8% at 0.80 V against 5.7% at
0.55 V, and nothing at 0.30 V). That overstated the tuning left hot. The model bench now measures every band at
0.30, 0.55 and 0.80 V at both temperature ends and spreads the factors along VCTRL. The ring bench's
ring_drift_margin still reads the middle alone.

**The V-to-I's reference filter let VBT noise into VPG.** The 50 ns filter on the target lagged it behind the
replica's fixed share, so the tail bias's noise reached VPG at 1 to 4 MHz, near the loop bandwidth, at 2.3 times the
V-to-I's 20 MHz level. The filter resistor is gone, so target and replica follow VBT together, and the reference runs
at eight times the current to lower its own noise.

**Base current through the bias filter.** The larger QX, QRF and QOT drew enough base current through RBF to lower
their base node by about 50 mV and move VPG by 22 mV at ss_hot. RBF is now four resistors in parallel, and the shift
is 4 mV.

**Amplifier peaking.** Inputs of 320 um, or a 1:2 output mirror at twice the tail, peaked 1.7 to 2.3 times near
160 to 220 MHz at ff_cold. The amplifier keeps 160 um inputs with its 1:2 output mirror.

**The replica's load sets the V-to-I's noise gain.** A voltage error at the replica node or the target reaches
VCTRL 3.4 to 4.5 times larger, the ratio of the replica's load conductance to the amplifier's gain times MR's gm. No
resizing removes that ratio, so the amplifier and reference noise must fall on their own. The V-to-I now carries
3.6 ps of the estimate at ff_cold, and the ring tails' bias 6.8 ps.

Drawn divide-by-2
-----------------

Figures in this section are div2 bench runs of ``signoff run signoff/blq_div2.toml`` on the extracted layout unless
marked schematic.

**Too slow after extraction.** The first drawing reached 2.9 GHz at ss_hot against 4.6 GHz on the schematic. Each
output carried about 40 fF of wiring against the 5 fF estimate, and each tail node 24 fF against 2 fF. The output
now leaves from the middle diffusion column of each unit, vias sit only at column ends, the sample taps moved to the
inner end so the cross-coupling bus shrank from 25 to 11 um, the straps are narrower, the dummies are tied to VSS,
the tails share source columns, and each finger has two contacts in its middle. Total wiring fell from 185 to 86 fF
and ss_hot rose through 3.5, 3.6 and 3.7 to 3.9 GHz.

**N-well enclosure of the tap (NW.e).** The n-tap ran to 0.23 um from the well edge at the cell ends, where 0.24 um is
required. The tap now starts 0.6 um in.

**Clock track pitch (M3.b).** Tracks at 0.5 um pitch with 0.4 um via pads left gaps of 0.15 um. The pitch is 0.7 um.

**Notches beside via pads (M4.b).** A 0.3 um riser between 0.4 um pads left 0.05 um notches. Risers are as wide as
the pads, and so is every wire that joins a pad.

**Gate strap against a dummy tie (M1.b).** Tightening the unit pitch brought the bottom gate strap 0.155 um from the
dummy's tie. The tap gap is 1.8 um.

**Bench without the standard cells.** blq_bias holds an sg13g2_inv_1, so the first div2 run stopped on an unknown
subcircuit. The deck includes the kit's standard cells.

**Internal net names lost.** xschem ignores ``lab=`` on a wire, so the tail nodes came out as net1 to net4. A net
that a probe needs gets a label.

**Generated cell names changed every build.** Magic names its generated devices from a random seed. The layout
scripts set ``random seed 1``.

Drawn converter
---------------

The first drawing of the converter (with its duty loop) taught the traps that the current script still avoids:
Magic's GDS needs EXTBlock over every rppd and rhigh (layout/extblock.py adds it), the build deletes the old .mag
before ``load -force``, gate vias stay off in the generator, and every via landing is 0.4 um. That drawing was
39.4 x 233.5 um, and its internal nets carried 9.5 to 19 fF of wiring, so the duty loop rang at ss_hot and the
circuit was redesigned without it. The redesigned converter is drawn in 48.7 x 59.9 um (2917 um2), with the
inverters, cross-coupled pairs, dummy load and power-down chain in an NMOS and a PMOS row under the deciding stage.
Drawn again for two outputs (no dummy load) with the power-down header and clamps, it is 43.0 x 46.2 um (1987
um2): the supply trunks moved in to the mirror wells, the CML tails turned horizontal between the pairs, the
deciding stage's bias resistors moved between the pairs, and the inverter rows sit closer to their rails. Two
things failed on the way: the clamps' wires to OUT and OUTB crossed the header's metal2 and shorted OUT to VDD until
OUT and OUTB ran above the header, and VCM on metal5 shorted to the bottom plate of the G3P capacitor until it
crossed under it on metal4.

**The repository's schematic can't pass LVS yet (open).** It carries its wire estimates as cparasitic elements
(XCW1 to XCW25), and signoff's LVS refuses a schematic that holds ideal elements, before any matching. Without
them the drawing matches (57 devices, 6 ports), so the estimates are moved out of the schematic now that the
drawing exists.

**The iq testbench with four drawn converters was twice as slow as with their schematic.** Magic writes each
finger of a transistor as a device of its own, so the extracted converter holds 146 PSP instances against the
schematic's 41, and a 48 ns iq run took about 6.5 CPU minutes against about 3 (30 samples and three corners took
213 CPU minutes, 33 minutes on 8 cores). The earlier drawn converter was slower still for the same reason, with its
resistors in segments too. layout/merge_fingers.py merges the parallel fingers of Magic's extraction into one device
with the summed width, junction areas and perimeters and ng set to the finger count, which is how the kit models a
multi-finger device, and blaquad.toml simulates that netlist (make extracted). The same 9 runs took 27.9 CPU
minutes merged. Without mismatch the two netlists agree within 0.07 points of duty at tt and ff_cold, but at ss_hot
the merged one gives 49.00% against 48.40%. Why has not been traced. The per-finger lines model every finger as
an isolated device, and the converter's duty is most sensitive at ss_hot, but no run has split the two. A DC check
of one group, four 2 um fingers as Magic writes them against the merged 8 um device with ng=4 and the summed areas
(ss, 125 C, 0.3 to 1.2 V on the gate), gave the same drain current to six digits, so the difference is not in the
devices' DC model.

**The drawn nets carry more than the estimates (open).** Every internal net of the extracted cell is above the
3 to 6 fF that the schematic puts on it, for example COMP 16.5 fF against 5, DRIVE 15.6 against 6, MIRA 19.2
against 4 and G3P 9.6 against 6. Much of it sits inside the generated devices (strips beside VDD strips and
gates), which no routing removes. The s2c bench on the extracted cell still meets its rows at tt, ss_hot and
ff_cold.

**The duty did not settle at ss_hot (s2c bench).** With COMP 0.7 um from MIRA, G3P 0.7 um from G3N, and
DRIVE beside DRIVEB and OUT beside OUTB in the inverter channel, the duty still moved by 0.077 points over the
measured cycles. Lines that swing against each other are now 1.4 um apart or more, which brings the drift to
0.046 points, under the 0.05 that the bench allows. Little margin is left, so any added coupling between these
pairs should be checked with the bench.

**The two mirror rows' NWells were 0.5 um apart on the axis (NW.b, 0.62 um).** The rows now abut, so their wells
merge.

**The deciding pairs shorted MIRA to COMP (LVS).** Centred under its mirror row, each pair raised its MIRA
drains on the same x as the mirror's COMP drains coming down, and the two metal2 strips overlapped between the
drain lines. Each pair now sits one finger pitch (0.58 um) towards the axis, so its drains rise on the mirror's
VDD strips, which leave upwards.

**The two VCM trunks were not joined (LVS).** Each half's bias chains reach their own metal5 trunk, and only the
left one carried the label, so three rhigh ends were off VCM. The trunks are joined on metal5 in the inverter
channel.

**MPL and MNL were drawn with 1 um fingers (LVS).** The finger width was computed as 12 / 8 in Tcl, which is an
integer division. The script divides a double now.

**A metal2 jog from a tail strip to a resistor head left a notch (M2.b).** The jog is drawn 0.4 um wide, as wide as
the via landing it meets. The same notch came back at the G2N exit (M2.b) and between the RG3 gate terminal and
the G3N line (M3.b), both now 0.4 um wide.

**Stacked coupling capacitors need 1.64 um between TopMetal1 shapes (TM1.b).** The tab of the second capacitor
reached up towards the input capacitor's top plate. It now points south, and it is shifted 2 um towards the axis,
because straight below the plate its island would meet the metal4 drop from D2 to the third capacitor.

**Unused gate pads were too small (M1.d).** The generator puts a poly contact at both ends of every finger, and
the far one of a row device is a 0.04 um2 metal1 island. The far contacts are turned off (topc or botc 0).

**MNLH came 0.23 um from the VDD trunk (M2.e).** A 0.6 um wide line needs 0.24 um, so the cell is 0.05 um wider
on each side.
