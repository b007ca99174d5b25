Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and who worked concrete
cases through it by hand. A second reading of the plan later added five more cases (R2-1 to R2-5). Each finding below
is kept with its failing case, the fix taken and the test or run that covers it. "Not yet built" marks a covering test
that does not exist yet; every such item is on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - ss_hot, N = 32: the corners lower the ring about 19%, so band 7 tops out near 3.08 GHz; ff_cold raises it 25%,
       so band 0 bottoms out near 2.56 GHz.
     - serious
     - The band set at tt spans 1.9 to 4.0 GHz with wire loads.
     - ring_low_end and ring_high_end at every corner (ring bench).
   * - DR-2
     - tt: binary cap weights step the period evenly, so the top band steps are widest and their overlap falls to 1.3%.
     - serious
     - Cap weights chosen for nearly equal frequency ratios, and each band tunes at least 18%.
     - ring_band_overlap at every corner (ring bench).
   * - DR-3
     - ss_hot, band 7: the triode PMOS loses beta hot, so a band tunes only 7.8%; a loop calibrated at 27 C rails
       VCTRL at 125 C.
     - serious
     - V-to-I with a replica load (rppd in parallel with the same PMOS), at least 18% tuning at the weakest corner.
     - ring_band_overlap at ss_hot (ring bench), and lock_time with temperature_hold_lost (model bench), which
       calibrate at one temperature end and ramp to the other at every n_sel and corner (RL-12).
   * - DR-4
     - The DSCL divider has no tail, so its speed follows sg13_lv; centred at tt it needs a 4.5:1 range around
       self-oscillation.
     - serious
     - VBCK for the tails and VBP for the loads, each from a diode replica fed by IREF, at least 0.5 V
       peak-to-peak differential clock, divider bench run at ss_hot and ff_cold first.
     - divider_low_end and divider_high_end at every corner (divider bench), and the crossing runs.
   * - DR-5
     - ff_cold, N = 24: 0.6 pF of V-to-I input beside C2 = 0.65 pF drops the sampled phase margin to 54.6 degrees.
     - serious
     - C2 counts every capacitance on VCTRL, and the V-to-I input is at most 0.15 pF.
     - phase_margin at every corner (model bench, not yet built).
   * - DR-6
     - Icp proportional to 1/Kvco(band) adds a 1/N spread: 7.3 MHz at ff_cold, N = 24, band 0 and 2.8 MHz at
       ss_hot, N = 32, band 7.
     - serious
     - Icp scales as f_c(band)/Kvco(band), which corrects only the band's relative tuning.
     - bandwidth_low, bandwidth_high and phase_margin over corners, bands and N (model bench, not yet built).
   * - DR-7
     - ff_cold, N = 24: the search ends at band 0, which counts fast at VMID although it would lock at 0.38 V.
     - serious
     - At band 0 or 7, count again with VCTRL preset to 0.30 or 0.80 V before setting cal_fail.
     - cocotb cases end_band_low, end_band_high and their out-of-reach twins (rtl bench), the start-up model's
       end bands at every corner (model bench), and preset_settle and preset_gates at every corner (preset bench),
       which take VCTRL to each tap within the 20-cycle preset and check the gate of every control state.
   * - DR-8
     - A window of 32 counts cannot separate adjacent bands near their midpoint and lets a railed loop report lock.
     - serious
     - Windows of 64 reference cycles opened and closed on falling REF_CLK edges; lock is two exact windows in a row.
     - cocotb cases target_between_bands and railed_loop at 0.7% and 2.0% short (rtl bench), and lock_time. The
       railed case at 0.7% raised LOCK after two exact windows, because 128 cycles can pass without a slip, so lock
       now needs three contiguous windows (192 cycles), which catch any loop more than 0.52% off.
   * - DR-9
     - tt, locked, REF_CLK stops: LOCK is made on REF_CLK and never falls.
     - serious
     - A watchdog on PCLK sets ref_lost; LOCK is locked and not ref_lost; REF_CLK and FB flops reset asynchronously.
     - cocotb case reference_stopped_while_locked (rtl bench).
   * - DR-10
     - 150 MHz reference at n_sel = 0: the loop locks on band 7 with the outputs at 1.8 GHz and no error flag.
     - serious
     - cal_fail also when the chosen band lies outside the window that the ring bench gives for that N.
     - cocotb cases reference_out_of_range at 20, 50 and 150 MHz and reference_absent, each at every n_sel (rtl
       bench), and a test that the RTL's band windows agree with the recorded ring tables.
   * - DR-11
     - A 2 ns phase step puts 200 fC on C2 and moves VCTRL about 0.28 V, which is large-signal.
     - minor
     - A 0.5 ns step, about 40 mV on VCTRL.
     - The loop bench applies 0.5 ns; model_agreement at every corner is not yet built.
   * - DR-12
     - The plan's runs took about 140 minutes of CI against 120.
     - serious
     - A 1.0 us loop run with its CPU time measured at tt, the two-run form where a corner takes over 30 minutes,
       blocks measured once a run, faults on short benches.
     - The loop bench's CPU time in the README, and the CI run's own time.
   * - DR-13
     - 333 uA per emitter follower drives only about 38 fF at 4 GHz, about the divider's clock input alone.
     - minor
     - 0.6 mA per follower.
     - The divider bench's clock swing at every corner, and the power row.
   * - R2-1
     - ss_hot, N = 32, band 7: a 16 kohm preset gate and R1 give C1 a 520 ns time constant, so the end-band count
       starts before VCTRL has settled and about half the attempts set cal_fail.
     - serious
     - The preset gate acts on C1's own node and measures 60 to 340 ohm at tt over 0.3 to 0.8 V, so C1 settles in
       tens of ns and not through R1.
     - The filter is built so. The start-up model covers band 7 at ss_hot with the 340 ohm gate (count 67 at the
       0.80 V check) and lock_time at every corner (model bench).
   * - R2-2
     - A target midway between two bands has half their overlap left; one count of error leaves under 2% for the
       drift from -40 to 125 C, and no row checks it.
     - serious
     - Each band's drift from -40 to 125 C at fixed process is measured, and the overlap must be at least twice the
       sum of that drift and 1.6%.
     - ring_drift_margin (ring bench) at every corner. The case holds: the bands drift 7.8% at tt against 17.8% of
       overlap, so the margin is -1.0% and the row is open.
   * - R2-3
     - tt, N = 32, 20 MHz reference: an 8-bit feedback counter wraps, the search picks band 5 and cal_fail stays clear.
     - serious
     - The feedback counter saturates at 255, which counts as too fast.
     - cocotb case reference_out_of_range at 20 MHz, where the count reaches 255 (rtl bench).
   * - R2-4
     - A loop gain 60% high moves the phase-error response by at most 18% of the step, so model_agreement passes a
       model whose bandwidth is 1.5 times off.
     - serious
     - Fit the loop gain or bandwidth to both step responses and print the larger of that relative difference and
       the response difference as model_error_pct.
     - model_agreement (not yet built).
   * - R2-5
     - Locked, then the ring or a divider stops: a counter cleared on FB edges keeps its last 64, so LOCK stays high.
     - serious
     - Clear the feedback counter asynchronously from the REF_CLK domain before each window and read it after a fixed
       number of REF_CLK cycles.
     - cocotb case feedback_stopped_after_lock (rtl bench).

Review of the first transistor loop
-----------------------------------

After the loop first locked on transistors at tt, a reviewer with no part in the design read the netlists, benches
and waveforms of a sign-off run. Each finding is kept below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RL-1
     - tt, N = 32: the whole 1 us transistor loop took about 90 CPU minutes, and CI used 104 of its 120 minutes.
     - serious
     - The two-run form at every corner: a settling run with the transistor detector, pump, filter, V-to-I and
       bias around a behavioural ring fitted at the corner, and ten cycles of the whole macro started in lock. The
       whole run stays as ``make loop-full``. The old deck also ran its transient twice, which is mended.
     - lock_typical, lock, lock_count and lock_correction at every corner (loop bench), and CI's recorded wall time.
   * - RL-2
     - Any loop close: the disabled pump grounded its own bias, so after enable it gave only DN kicks for 50 to
       90 ns.
     - serious
     - The bias runs while disabled, and the enable steers both currents into the dummies.
     - pump_enable at every corner (pump bench, first cycle after enable against a settled one), and
       lock_correction.
   * - RL-3
     - ss_hot and ff_cold: the step was aligned at the ideal source, so 335 to 407 ps reached REF_CLK instead of
       0.5 ns, and VCTRL was read on top of the last kick.
     - serious
     - A copy of the reference driver measures its delay, so the step is aligned at the driven REF_CLK node and the
       measured first error goes to the model. The correction is judged on the integrating node 50 ps before each
       reference edge.
     - lock_correction and model_agreement (loop bench).
   * - RL-4
     - n_sel 0 to 3 at ss_hot: the TSPC's divide-by-3 state was never simulated, so a swapped mode input would pass.
     - serious
     - A TSPC bench counts exact periods at every n_sel at the highest input that the search can produce at the
       corner, and the ten-cycle loop was run once at N = 24.
     - tspc_count and tspc_input_range at every corner (tspc bench), and the fault tspc_swapped_select.
   * - RL-5
     - Power-down at ff_cold: sg13_lv PMOS mirror devices of blq_lshift on VDD25 held 1.5 to 2.0 V.
     - serious
     - sg13_hv mirror devices, and MOS follower tails in place of the bipolar ones.
     - soa_excess at every corner in run, power-down and start-up (soa bench).
   * - RL-6
     - tt and ff_cold: QR of blq_ringbias and QX and QRF of blq_vtoi ran at 1.64 to 1.94 V collector to emitter,
       above the 1.4 V minimum BVceo.
     - serious
     - Cascodes hold QR, QX and QRF near 1.05 V, and a collector resistor serves QH. A 200 fF capacitor from VDD
       carries the ring bias's IB up with the supply, so the bias stays off on the VDD25 ramp. The TSPC's floating
       nodes are held by gate and MIM capacitors. QF1 and QF2 of the level shifter still reach 1.42 V in run.
     - soa_excess (soa bench): within ratings at tt and ss_hot, 23 mV over at ff_cold in the TSPC, listed. The
       bench stops 29 ns after IREF and 10 ns after PD, and a longer deck of the ring and its bias shows every
       HBT driven from VBT at 1.5 to 2.6 V while its current passes 1 uA, which is listed as soa_transitions.
   * - RL-7
     - tt, 30 samples: quadrature error 6.45 degrees with mismatch against 4.
     - serious
     - A skew budget of the path (doc/quadrature.rst) showed that half of the spread moved rising edges against
       falling ones. Each converter now has a duty loop around its deciding stage, an OTA that compares the
       low-passed output with its complement inside the converter and trims the deciding pair's gate bias, so an
       offset there no longer moves the edge centre. The divider's centre spread and the output buffer remain.
     - quadrature_error (iq bench, 30 samples at tt), listed while it misses. The drawn converter (blq_s2c.toml)
       is not yet in the macro's benches, because its duty loop rings at ss_hot with the drawn wiring.
   * - RL-8
     - Without mismatch all four outputs give 46.4% duty at ss_hot and 51.5% at ff_cold.
     - serious
     - The duty loop holds each converter's output, and its output inverter falls slowly by design, so that it
       offsets the duty that the output buffer loses (1.5% at ff_cold to 2.6% at ss_hot). The output edges are
       still set by a threshold.
     - duty_cycle_low_corners and duty_cycle_high_corners (iq bench at every corner), and s2c_duty_error on the
       drawn converter alone (blq_s2c.toml), which misses at ss_hot and is listed.
   * - RL-9
     - Power-down at any corner: blq_vbck and the V-to-I kept drawing, VBCK was not pulled low, and the VMID divider
       drew about 185 uA.
     - serious
     - blq_vbck has a PD input that cuts its replica and grounds VBCK, the ring bias and V-to-I stop when their bias
       current goes, and a switch opens the VMID divider.
     - powerdown_current and powerdown_outputs_high at every corner (powerdown bench), the cocotb case
       power_down_while_locked, and the start-up model's case "relock after power-down", which lock_time includes
       (model bench, tests/test_startup.py).
   * - RL-10
     - ss_hot against ff_cold: the pulse shrink after the reset delay can leave the pump with pulses too short to
       switch.
     - serious
     - The detector has no pulse shrink, so its shortest pulse is the full reset pulse, and the pump drives each
       switch pair through matched paths so that UP and DN give the same charge on full-width pulses.
     - pump_offset at every corner (pump bench), the model bench's charge curve at bands 0, 3 and 7 with
       bandwidth_low, bandwidth_high and phase_margin at every corner, and lock at every corner (loop bench).
   * - RL-11
     - A failing window between 2.2 and 2.7 GHz would pass the divider bench's ten coarse points.
     - minor
     - Steps of 100 MHz from 1.8 to 4.0 GHz.
     - divider_low_end and divider_high_end (divider bench), a test of the grid, and div2_high_end on the drawn
       divider alone (div2 bench, every 100 MHz from 1.8 GHz).
   * - RL-12
     - ss_hot: the bands drift 7.4% from -40 to 125 C against 12.8% of overlap, so a loop calibrated at one end
       rails at the other.
     - serious
     - At tt the ring core alone drifts 7.6% at a fixed PMOS gate voltage in band 3, and the V-to-I brings that to
       4.6%. A V-to-I with 1.34 times the gain widens the overlap faster than the drift, for a margin of +1.2% at
       ss_hot and more elsewhere.
     - ring_drift_margin at every corner (ring bench), and lock_time with temperature_hold_lost (model bench): every
       n_sel calibrates at -40 C and at 125 C on ring points measured at both ends (0.30, 0.55 and 0.80 V in every
       band) and must keep exact lock windows over a 20 us ramp to the other end (tests/test_startup.py for the
       model). All 30 runs held, the worst with 0.41% of tuning left (ff_cold, n_sel 3, band 1).
   * - RL-13
     - ss, 1.14 V, -40 C: the divider stops at 3.3 GHz, so a faster band counts too slow and the search can end on
       a wrong band.
     - serious
     - A failed or erratic count counts as too fast.
     - cocotb cases divider_fails_in_search (stop and erratic): the right band is chosen, and the lock timeout then
       raises cal_fail because the loop runs past the divider's range. Listed.
   * - RL-14
     - Every leaf was drawn as a grid of devices joined by labels.
     - minor
     - blq_cp, blq_lshift, blq_ringbias, blq_vtoi, blq_vbck and blq_bias are redrawn as circuits, and so are
       blq_div2 and blq_s2c ahead of their layouts. The layouts follow the drawings: the divider's slave latch is
       the mirror image of its master, and the converter's N half mirrors its P half.
     - Reading the schematics at the next review.

Review of the logic, model, corners and first drawn cells
---------------------------------------------------------

A third reader ran a clean-clone sign-off, held the converter's clock at ss_hot, tried held-out logic cases in Icarus
and compared the model with an independent event-driven loop. RR-1 to RR-5 concern the quadrature path and CI, and
RR-6 to RR-9 the logic and the model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR-1
     - Clean clone, 8 cores: the model bench passed its 25-minute time-out at every corner in the ring's charge-kick
       run (74 ns of the ring and the whole quadrature path), so CI ended SIGNOFF FAIL after 122 minutes.
     - serious
     - The model and loop benches run their decks as jobs, each job one ngspice run in its own folder, started as soon
       as the jobs it needs are done. The charge kicks drive only the level shifter and divider, the ring's real load,
       and a separate 12 ns run of the whole path gives the bias points and slopes. At tt alone the model bench fell
       from 896 to 414 s and the loop bench from 649 to 549 s, with the same figures (jitter 7.871 to 7.880 ps from the
       lighter kick deck). The loop bench then dropped the model bench's full set of block runs and measures only the
       lock band's own pump, beside band 3's for VMID and the small signal (26 to 15 CPU minutes at tt). The kicks into
       the ring output and into the tail run as two decks side by side on six workers (jitter 7.87966 to 7.87908 ps at
       tt). The ring, divider, soa, pump and TSPC benches run their points side by side, the logic bench runs its cases
       in groups side by side (fourteen groups, six at a time, since the ratio check's cases), the iq bench runs 40 ns
       instead of 48, the divider's points settle for 10 input cycles instead of 16, and the model and loop time-outs
       are 60 minutes. The iq and divider decks solve with ngspice's KLU, which takes an iq sample in 60% of the time
       with the same figures; the other decks keep the Sparse solver, because KLU found no operating point for the
       small-signal deck at ss_hot and for a ring point at ff_cold. On shortened copies of the loop's tt settling and
       closed decks from the CI run of d2630ee, KLU was 3% slower and 6% faster, so they keep Sparse too. The iq bench
       takes 8 ps steps (39 an input cycle), which moved no figure by more than 0.012 points of duty or 0.004 deg. The
       divider bench keeps 60 steps a cycle, since 30 lowered its highest input at ff_cold by one bisection step. The
       loop bench's chain of lock search, free runs and transistor cycles ends the spec items. ngspice's analysis time
       is wall time, so its long runs were slowed by the model bench's workers beside them, not by their own work. The
       loop, ring, divider and drawn cells' benches now run at the normal priority, the flow at niceness 5 and the other
       benches at niceness 10. On the machine of the runs before, the clean-clone run of c75ab3c took 52.3 minutes with
       the loop at 1221 to 1593 s, but the cells' div2 and s2c benches and the logic bench, niced then, passed half of
       their time-outs. With the drawn cells' benches at the normal priority and the logic bench at 60 minutes, the
       clean-clone run of 6a05e26 took 24.2 minutes and 171 CPU minutes on this machine, which is faster, and every
       bench finished in under half its time-out (the loop 544 to 737 s of 3600, the div2 bench 191 to 204 s of 1800).
       The soa, flow, logic and loop benches have 60-minute time-outs, because none can be split further.
     - Each bench's wall time in the CI run, recorded in the README, and CI's own wall time.
   * - RR-2
     - The macro simulated a bare converter schematic, neither drawn nor given wire estimates.
     - serious
     - The redesigned converter carried cparasitic estimates on every internal net until its drawing passed DRC and
       LVS, and now has its layout key in blaquad.toml, so every macro bench that holds it simulates it extracted.
     - quadrature_error, duty_cycle_low, duty_cycle_high and their corner rows (iq bench, both cells extracted).
   * - RR-3
     - ss_hot, inputs held at their mean: the duty loop oscillated at about 21 MHz, so all four outputs would carry
       an unwanted clock whenever the divide-by-2 stops.
     - serious
     - A converter with no servo. Two mirror-image mirror-loaded pairs and cross-coupled inverter pairs on DRIVE and
       on OUT make each edge the mean of a fast and a slow path, so the duty sits near 50% by construction and
       nothing can oscillate.
     - s2c_held_edges at every corner (s2c bench, extracted): no edge at OUT or CLK over the last 50 ns of a 260 ns
       hold.
   * - RR-4
     - All 120 outputs of the 30 tt samples still drifted 0.06 to 0.12% per 10 ns at 60 ns, and the duty was a
       window mean.
     - serious
     - Duty is the lowest and highest of any whole cycle, and a run whose mean duty moves by more than 0.05 points
       between the halves of its window fails (sim/measure.py settled_duty). Without a loop the outputs settle in
       about 20 ns, so the iq bench runs 40 ns and reads from 24 ns.
     - The iq and s2c benches, tests/test_measure.py, tests/test_iq_post.py and tests/test_s2c_bench.py.
   * - RR-5
     - The drawn duty-loop converter was 9200 um2, and its tall stack gave the inner nets 9.5 to 19 fF.
     - serious
     - No 40 kohm low-pass filters or integrator, rhigh for the coupling bias, and a drawing folded about its axis.
     - The cell's area and its extracted net capacitances in the README (blq_s2c.toml).
   * - RR-6
     - tt, locked: one missing REF_CLK pulse stretches the window and drops one FB edge, so the count stays 64 and
       LOCK stays high while the outputs lose a reference period.
     - serious
     - A cycle-by-cycle slip check in TRACK. A toggle on FB is taken on every falling REF_CLK edge through two
       flops, and two equal samples in a row while locked are a loss. During acquisition a window with a slip is
       not exact.
     - cocotb cases missing_reference_pulse at window cycles 0, 1, 33 and 62 at tt (n_sel 4), ss_hot (n_sel 0) and
       ff_cold (n_sel 2), and no_relock_without_restart with a missing and with an extra pulse (rtl bench). LOCK
       falls within 0.5 us and loss_sticky is set. Run against the logic without the check, the tt cases at
       cycles 0, 1 and 33 failed, and the one at cycle 62 passed on its short count.
   * - RR-7
     - A loss with relock_on_loss = 0: LOCK rises again after three exact windows without a restart.
     - serious
     - Only the acquisition that follows bias settle sets LOCK. After a loss without relock the windows keep
       counting for COUNT, and LOCK waits for a restart.
     - cocotb cases no_relock_without_restart with a missing REF_CLK pulse, an extra one and FB still for 300 ns,
       at tt (n_sel 4) and ss_hot (n_sel 2) (rtl bench). LOCK stays low for 10 us with the loop closed while the
       windows count 64 again, and CTRL.restart raises it.
   * - RR-8
     - ss_hot tables, N = 28, FB at twice its rate: the end-band check at 0.30 V passes and the loop locks at half
       frequency with cal_fail clear.
     - serious
     - The end-band check needs band 0 to count at least END_MARGIN (one count) under 64 at 0.30 V, and band 7
       one count over it at 0.80 V. With the recorded tables the search ends on band 0 at every n_sel, the margin
       fails it at n_sel 0 to 2, and the band window at n_sel 3 and 4. The ratio check of RR-14 covers the rest.
     - cocotb cases double_rate_feedback at every n_sel on the tt, ss_hot and ff_cold tables, and
       feedback_doubles_while_locked at tt (n_sel 4) and ss_hot (n_sel 2) (rtl bench), and
       test_double_rate_feedback_fails for the start-up model.
   * - RR-9
     - The 0.5 ns step spends little time near lock, so model_agreement cannot see a detector slope 1.6 times off
       within 30 ps of lock.
     - serious
     - The kink was the pump run's: its zero-error cycle came right after the 200 ps cycle and collected about
       0.1 fC of that cycle's charge. A recovery cycle now follows the 200 ps cycle, and the curve runs straight
       through zero at about 27 uA (dead zone 5.0 to 0 ps at every band, tt). The settling run then steps the ring's
       phase by 20 ps at 1 us and runs 0.4 us more, and model_agreement takes the worst of the gain and shape
       errors of both steps, with the model's charge curve centred on its own lock point. At tt the small step
       gives a gain scale of 1.015 and a shape error of 3.3% (loop bench, schematic, working tree of this change).
     - model_agreement at every corner (loop bench), tests/test_blocks.py.

Review of the extracted quadrature path and the logic flow
----------------------------------------------------------

A fourth reader ran three clean-clone sign-offs of the extracted quadrature path and the logic flow, timed one as a
whole, moved single devices of the extracted converter by their mismatch, and tried more logic cases in Icarus.
Most findings are still open and stand on the pending list under their own keys.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR-10
     - 30 samples at tt on the extracted cells: 6.97 deg worst and duty 47.63 to 52.28%. Each converter and buffer
       spreads its rising edge by about 2.9 ps (sigma), set by 0.13 um PMOS length draws and a slow deciding stage.
     - serious
     - Partly built (rr10_edge_budget). One converter now gives I and IB, and the other Q and QB, from their two
       outputs, and the buffer has no foot. On the schematics the iq bench gave 4.22 deg worst of 30 with that
       arrangement against 5.13 deg with four converters (signoff sim --schematic, same seeds), and 4.41 deg once
       the power-down header of RR-11 was added. In a scratch copy of the s2c deck the rising edge of one converter
       and buffer spreads 1.72 ps, 1.57 ps of it half-width; 0.2 um PMOS on the edge path, wider deciding pairs,
       a faster second stage, scaled stages and longer cross-coupled pairs were each no better (doc/failures.rst).
       A duty servo in each output buffer now removes the half-width: 49.54 to 50.62% of duty over the 30 samples
       at tt (signoff sim); the spread of the edge centres remains.
     - quadrature_error, duty_cycle_low and duty_cycle_high (iq bench); quadrature_error stays pending.
   * - RR-11
     - ff_cold, PD rising while the divider runs: the converter gives four or five more edges after the buffer's foot
       opens, and MNI holds up to 1.46 V from drain to source.
     - serious
     - The buffer's foot is gone, and the converter takes PD itself: a 60 um header on its output stage turns off
       and two small NMOS pull OUT and OUTB low, so no output rises after PD and MNI's source is ground. The soa
       bench's power-down entry no longer lists any converter or buffer device (tt and ff_cold, signoff sim
       --schematic); what remains at ff_cold is the TSPC's and the level shifter's followers'.
     - soa_excess (soa bench), still pending for the TSPC and the followers; powerdown_current and
       powerdown_outputs_high (powerdown bench).
   * - RR-12
     - The converter's extraction was simulated with its fingers merged and the divider's finger by finger, so the
       two cells took their mismatch under different conventions.
     - serious
     - Both extractions are merged (one device, and one mismatch draw, for each group of parallel fingers), which is
       how the kit models a multi-finger device. In the CI run of 53e489d the divider's highest input rose from 5.0 to
       5.625 GHz at tt and from 4.625 to 5.625 GHz at ss_hot, and the 30 samples at tt went from 6.97 to 4.57 deg and
       from 47.63 to 52.28% to 48.42 to 51.13% of duty. The cells' own configurations now simulate the merged
       netlists too (library.extracted), so both cells are judged under one convention everywhere, and the README
       quotes the per-finger figures as a sensitivity. The cause of the difference is not yet traced
       (rr12_per_finger_sensitivity).
     - Every bench that holds the drawn cells (blaquad.toml's cell entries, and blq_div2.toml and blq_s2c.toml).
   * - RR-13
     - Four converters take 7.5 mW at tt, the loop's power is 28.91 mW against 30, and with the divider stopped the
       first inverters sit at threshold.
     - serious
     - Two converters with two outputs each instead of four: the loop bench's power at tt fell from 29.15 to
       24.92 mW (signoff sim --schematic). With the drive held, a converter draws 0.69 to 0.83 of its clocked
       current (s2c bench, tt, ss_hot, ff_cold and five mismatch seeds at tt, schematic).
     - power (loop bench); s2c_held_current and s2c_held_edges_mismatch (blq_s2c.toml).
   * - RR-14
     - FB at twice its rate with the ring 1 to 3% slow passes the end-band check and locks at half frequency.
     - serious
     - A ratio check that leaves out the TSPC. The CLK_Q tap drives blq_ratio, a divide-by-16 of TSPC toggle
       stages, and its output RCK is counted over the same lock windows as FB. A window whose FB count is exact
       must give RCK within RATIO_MARGIN (2) of 64 x 2 x (12 + n_sel) / 32, else the sequencer raises cal_fail and
       LOCK never rises. A TSPC off by one count moves RCK by 4, and FB at twice its rate by 24 to 32. On the
       ss_hot table 2% slow at n_sel 2 the start-up model without the check locked at 9.33 us on band 0.
     - cocotb double_rate_scaled_ring at every n_sel on the three tables scaled by 0.97 to 1.03 (90 cases), and
       ratio_check_quiet with the ring 1% under and 3% over each table at every n_sel, which must lock (rtl bench);
       test_double_rate_on_scaled_ring_fails and test_ratio_check_quiet_on_scaled_ring for the start-up model.
   * - RR-15
     - The divider's own bench stepped up from 1.8 GHz one 100 MHz run at a time, about 35 runs in a row, and reached
       its time-out at ff_cold on a busier machine; `make loop` on a fresh clone failed at once for want of the
       drawn cells' layout; and a bench could import another checkout's sim and model through the editable install.
     - serious
     - Every fourth 100 MHz step runs side by side, then the steps between the last passing and the first failing
       one are bisected, and the drawn cells' benches run at the normal priority beside the macro's. Every make
       target that simulates (loop, loop-full, loop-corners, plots, crossings, ring-tables, signoff) builds the
       drawn cells' layouts and merged extractions first, and every bench puts the project root at the head of its
       path before it imports sim or model. The clean-clone run of 01f8da7 took 19.4 minutes, the div2 bench 59 to
       69 s and the s2c bench 70 to 95 s of their 30-minute time-outs. The step-up's and the bisection's figures of
       the runs of b931f04 and 53e489d still differ unexplained (div2_search_figures).
     - div2_high_end (blq_div2.toml), tests/test_div2_check.py, tests/test_make_targets.py (make -n -B of each
       simulating target, and each bench's path), and the bench times in the clean-clone run.
   * - RR-16
     - A run pulse of two PCLK cycles gives a false LOCK pulse, and a commanded power-down can set loss_sticky.
     - serious
     - Not yet built (rr16_short_powerdown).
     - cocotb cases to come.
   * - RR-17
     - With PCLK at 10 MHz, LOCK stays high for microseconds after the reference stops.
     - serious
     - Not yet built (rr17_reference_loss_delay).
     - cocotb cases to come.
   * - RR-18
     - A clean-clone CI used 386 CPU minutes, which a 2-core machine cannot give within CI's 120 minutes.
     - serious
     - Bench workers are sized from the run's cores. The model bench runs the drift points in four bands and fits the
       other four, reads the ISF's mean against the kicked run's own frequency before its first kick, settles for
       8 ns instead of 12 before the kicks, runs the ring output's kicks as two halves, and runs its lock-time model
       beside the noise decks. The loop bench reads VMID from a pump deck stopped at the pump's enable instead of a
       whole pump run. Both drawn cells simulate with merged fingers (RR-12). Runs whose inputs are unchanged are
       kept in build/runs under a digest of the deck, the subcircuits it reaches, its other included files, the kit
       files they name and the simulator's version, so the model bench takes the ring bench's points and the
       filter fault's copy of the project reruns only what the filter reaches (CI's faults 788 to 102 s). The
       model now takes the ring bench's chain of time steps: giving the ring bench the model's fixed guesses
       instead moved its band 7 top at tt from 4.4494 to 4.4368 GHz (about 32 steps a cycle), and jitter at
       ff_cold moved from 8.24 to 8.20 ps with the finer ring table. The start-up model steps in plain floats,
       with the same outcomes (the tests from 212 to 44 s), and the logic bench runs six groups at a time (161 s
       in CI against 1139). The clean-clone run of 4350d33 used 381 CPU minutes, still over the limit, on the machine of that time; on
       this machine the clean-clone runs of 6a05e26, 01f8da7 and 59b795b used 171, 140 and 160 CPU minutes, under 200.
     - CI's CPU time, recorded in the README.
   * - RR-19
     - ff, 125 C, 1.26 V, ring drive 0.125 V: no step from 1.8 to 4.0 GHz divides.
     - serious
     - Loads clocked through their own coupling at VBP from a PMOS replica, and tails at VBCK from an NMOS replica.
     - divider_fast_hot (divider_hot bench).
