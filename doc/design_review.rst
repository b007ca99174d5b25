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
     - ring_band_overlap at ss_hot (ring bench); the model run that calibrates cold and holds lock hot is not yet built.
   * - DR-4
     - The DSCL divider has no tail, so its speed follows sg13_lv; centred at tt it needs a 4.5:1 range around
       self-oscillation.
     - serious
     - VBCK from a replica latch fed by IREF, self-oscillation near 2.7 GHz input-referred, at least 0.5 V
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
     - cocotb cases at each end band (not yet built).
   * - DR-8
     - A window of 32 counts cannot separate adjacent bands near their midpoint and lets a railed loop report lock.
     - serious
     - Windows of 64 reference cycles opened and closed on falling REF_CLK edges; lock is two exact windows in a row.
     - cocotb cases with a target between bands and a railed loop (not yet built), and lock_time.
   * - DR-9
     - tt, locked, REF_CLK stops: LOCK is made on REF_CLK and never falls.
     - serious
     - A watchdog on PCLK sets ref_lost; LOCK is locked and not ref_lost; REF_CLK and FB flops reset asynchronously.
     - cocotb case that stops and restarts REF_CLK while locked (not yet built).
   * - DR-10
     - 150 MHz reference at n_sel = 0: the loop locks on band 7 with the outputs at 1.8 GHz and no error flag.
     - serious
     - cal_fail also when the chosen band lies outside the window that the ring bench gives for that N.
     - cocotb cases at 50 and 150 MHz at every n_sel and an absent reference (not yet built).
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
     - The filter is built so. The start-up model with the gate and C1 settling, and band 7 at ss_hot, are not yet
       built.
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
     - cocotb case with a 20 MHz reference (not yet built).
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
     - cocotb case that stops FB after lock (not yet built).
