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
gain, so two latches in a loop can hold a common-mode state. The replica holds VBCK inside the window.

**Slow and cold crossing (open).** At ss, -40 C and 1.14 V the divider stops at 3.3 GHz once the real converters
load it, since each divider output carries two coupled converter inputs and 10 fF of route. A wider latch reached
3.6 GHz. It is listed as a crossing miss.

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

**Quadrature with mismatch (open).** The iq bench gives 1.38 to 6.52 degrees over 30 samples at tt, 12 above the
4 degree limit. A sensitivity sweep puts 1.7 ps of a 2.0 ps spread in the comparator pair and its mirror. Longer
devices, wider devices, a faster second stage, clamps and a cross-coupled inverter pair did not help.

**Duty at ss_hot.** All four outputs sit at 46.4% at ss_hot without mismatch (50.2% at tt). The comparator's
balance level and the first inverter's threshold track only in part. The duty rows are judged with mismatch at tt,
where they pass, but the corner spread is worth a fix.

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
