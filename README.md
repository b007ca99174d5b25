# Blaquad

Blaquad is a 1.2 to 1.6 GHz quadrature clock generator for a system on chip, built on IHP SG13G2. An integer-N
charge-pump PLL multiplies a 100 MHz reference to 2.4 to 3.2 GHz in a three-stage npn13G2 CML ring, and a dynamic
source-coupled logic (DSCL) divide-by-2 splits it into I and Q. The master latch gives I and the slave gives Q, so four
CMOS clocks at 0, 90, 180 and 270 degrees leave the macro with 50% duty and 90 degree spacing without trim. The ring
runs on 2.5 V and everything else on 1.2 V.

```
REF_CLK --> PFD --UP/DN--> CP --> LPF --VCTRL--> V-to-I --> RING (3 x CML, 8 bands)
             ^              ^ band                                 |
             |              |                                     emitter followers + AC coupling
             FB <-- TSPC /12..16 <-- buffer <-- CLK_I               |
                                                                   DSCL /2 --> 2 x SCL-to-CMOS --> 4 x output buffer
                                                                   (master: I, IB; slave: Q, QB)
             RCK <-- /16 <-- buffer <-- CLK_Q (ratio check in the logic)
```

## Results

The figures below come from runs on schematics with estimated wire loads, so each is a schematic figure, or a model
figure where the model bench makes it, except where the quadrature path's drawn cells take part: blq_div2 and blq_s2c
are drawn, and every bench that holds them simulates their extracted netlists (capacitance only, with their
parallel fingers merged, see Drawn cells). "Worst" is over tt, ss_hot and ff_cold unless the row names
fewer. Every row not met stands on the pending list, `signoff/pending`, with its reason.

Figures come from the clean-clone `bash .ci/run` of commit 3bda270 (empty HOME, 8 cores), whose
`signoff run signoff/blaquad.toml` at tt, ss_hot and ff_cold passed 40 of 43 spec items, every miss on the
pending list. signoff's own table words every row "on the schematic", because most cells are still schematics; the
rows marked "extracted" ran the drawn cells' extracted netlists, as each run's cells file shows.

| Row | Limit | Figure | Run (schematic unless marked) | Status |
|---|---|---|---|---|
| ring_low_end | at most 2.4 GHz | 2.111 GHz worst (ff_cold) | ring bench, divider extracted as its load | met |
| ring_high_end | at least 3.2 GHz | 3.350 GHz worst (ss_hot) | ring bench, divider extracted as its load | met |
| ring_band_overlap | at least 3% | 20.4% worst (ss_hot) | ring bench | met |
| ring_drift_margin (own row) | at least 0% | +1.69% worst (ss_hot) | ring bench | met |
| divider_low_end | at most 1.8 GHz | 1.15 GHz worst (ff_cold), 1.0 GHz (sweep limit) at tt and ss_hot; 1.0 GHz at ss, -40 C, 1.14 V (doc/crossings.rst) | divider bench, divider and converters extracted | met |
| divider_high_end | at least 4.0 GHz | 5.625 GHz worst (ff_cold), 5.875 (tt), 6.0 GHz (sweep limit) at ss_hot; 4.375 GHz at ss, -40 C, 1.14 V, where the divider before its separate load bias stopped under 4.0 GHz (doc/crossings.rst, signoff/pending) | divider bench, divider and converters extracted | met |
| divider_fast_hot (own) | 0 steps missed, 1.8 to 4.0 GHz | 0 at ff, 125 C, 1.26 V | divider_hot bench, 0.125 V drive, divider extracted | met |
| quadrature_error | at most 4 deg, 30 samples | 6.98 deg, 3 of 30 over | iq bench, tt, divider and converters extracted, buffers schematic | open |
| quadrature_error_corners | at most 4 deg | 0.34 deg worst (ss_hot) | iq bench, divider and converters extracted | met |
| quadrature_error_stretch | at most 2 deg, 30 samples | 6.98 deg, 18 of 30 over | iq bench, tt, divider and converters extracted | stretch, missed |
| duty_cycle_low, duty_cycle_high | 48 to 52%, 30 samples | 49.54 to 50.62%; 49.31 to 50.84% over 119 further draws, one of 120 found no operating point (make iq-samples) | iq bench, tt, divider and converters extracted | met |
| duty_cycle_low_corners | at least 48% | 49.99% (ss_hot) | iq bench, divider and converters extracted | met |
| duty_cycle_high_corners | at most 52% | 50.06% (ss_hot) | iq bench, divider and converters extracted | met |
| lock_typical | at most 50 ps | 7.32 ps | loop bench, tt, settling run | met |
| lock | at most 50 ps | 7.32 (tt), 6.67 (ss_hot), 7.88 ps (ff_cold) | loop bench, settling run | met |
| lock_count | 0 cycles | 0 at every corner | loop bench, ten transistor cycles, divider and converters extracted | met |
| lock_correction | at least 1 mV | 2.70 (tt), 3.12 (ss_hot), 2.56 mV (ff_cold) | loop bench, ten transistor cycles, divider and converters extracted | met |
| reference_spur | at most -35 dBc | -68.01 (tt), -71.52 (ss_hot), -68.00 dBc (ff_cold) | loop bench, settling run | met |
| power | at most 30 mW | 25.58 mW | loop bench, tt, ten transistor cycles, divider and converters extracted | met |
| model_agreement | at most 20% | 3.29 (tt), 10.32 (ss_hot), 3.37% (ff_cold), the worst of both steps | loop bench, model at the lock band against the settling run's 0.5 ns and 20 ps steps | met |
| bandwidth_low | at least 2.5 MHz | 3.43 MHz worst (ss_hot) | model bench (model) | met |
| bandwidth_high | at most 8 MHz | 6.46 MHz worst (ff_cold) | model bench (model) | met |
| phase_margin | at least 55 deg | 62.7 deg worst (ff_cold) | model bench (model) | met |
| jitter | at most 8 ps rms | 7.90 (tt), 7.28 (ss_hot), 8.19 ps (ff_cold) | model bench (model, estimate from simulated sensitivities and device noise) | open |
| lock_time | at most 10 us | 9.33 us at every corner, with the temperature holds | model bench (model) | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | rtl bench | met |
| logic_route | 0 | 0 violations | flow bench, stock OpenROAD flow | met |
| logic_setup_slack, logic_hold_slack | at least 0 ns | 1.646 ns (slow), 0.099 ns (fast), with a 5% derate | flow bench, slow and fast libraries | met |
| pump rows (own) | mismatch 5%, law 1%, enable 5%, offset 20 ps | 1.69%, 0.20%, 2.16%, -6.9 to +3.7 ps | pump bench | met |
| tspc rows (own) | 0 errors, at least 2.0 GHz | 0, 2.25 GHz (ss_hot) | tspc bench | met |
| ratio rows (own) | 0 errors, at least 2.0 GHz | 0, 2.81 GHz (ss_hot) | tspc bench, blq_ratio | met |
| soa_excess (own) | 0 V | 0 (tt), 0 (ss_hot), 0.0645 V (ff_cold) | soa bench, drawn cells extracted | open |
| powerdown rows (own) | 20 uA, outputs low | 7.73 uA worst (ss_hot), all low, both detector states, with 10 Gohm from every node to ground; with the floating nodes of blq_tspc and blq_ratio left to leakage the current fails at ff_cold | powerdown bench, drawn cells extracted | not met |
| preset rows (own) | 200 ns, one gate per state | 188.9 ns worst (ss_hot), 0 wrong states | preset bench | met |

The loop's bandwidth sits inside its 2.5 to 8 MHz window at every corner, band and N, because the detector has no
pulse shrink (its slope near zero is about 1.36 times the pump current) and the pump runs at 21 uA in band 3. The
jitter estimate then rests on the loop's own noise: at ff_cold the ring tails' bias (VBT) carries about 69% of it
and the V-to-I 19%. The attempts on each row that missed are kept in `doc/attempts.rst`. The soa bench's only excess
is at ff_cold: 0.0645 V at the gate-to-drain of the TSPC's XM9 in the start-up ramp, and 0.005 V at three converter
devices on entering power-down. The output buffer's foot, whose node the converter pumped below ground on entering power-down, is gone,
and each level-shifter follower has its own collector resistor.

The quadrature row with mismatch is missed. Each output buffer holds its clock at 50% with a duty servo: the clock's
mean, taken through two RC sections, is compared with VREF (half of VDD12 from blq_s2cbias, shared by the four
buffers) in a five-transistor integrator, whose output trims two branches beside the buffer's first inverter. It
takes the half-width errors of the converter and the buffer out of the rising edges, which keeps the duty rows met
with a margin of more than a point, but the edge centres, which are delay differences between the paths, remain: one
converter and buffer leaves about 1.5 ps (sigma) of centre spread and the divider 0.8 ps, which sets the quadrature
figure in the table. Two converters serve the four outputs (I and IB from the master latch's, Q and QB from the
slave's). Adding devices ahead of the converters renumbers every later device and so redraws every sample, which
has moved the worst sample by about a degree either way between circuits. The attempts are in doc/failures.rst, and
doc/quadrature.rst describes the converter, the buffer and the figures at every corner. Both drawn cells are judged
with their fingers merged (see Drawn cells).

The clean-clone CI run of 3bda270 took 55.5 minutes (exit 0) on 8 cores and used 413 CPU minutes (24625 s user and
173 s system, `/usr/bin/time -v`), and the runs of cea0332 and 00a9739 before it 57.6 and 49.7 minutes and 423 and
370 CPU minutes, all over the 200 CPU minutes that a 2-core CI machine can give within 120 minutes (ci_cpu on the
pending list). Each ended SIGNOFF OPEN for blaquad.toml (faults 3 of 3 caught) and SIGNOFF PASS for blq_div2.toml and
blq_s2c.toml. The macro's spec items took 3046 s and its faults 201 s in the run of 3bda270. Every bench took about
twice its wall time of the earlier runs (59b795b: 25.5 minutes and 160 CPU minutes), the logic and flow benches too,
which hold no circuit. Outside CI, one after the other on the same machine, the divider bench at tt used 438 CPU s on
the circuit before the divider's load bias and 444 CPU s after it, and the logic bench 359 CPU s against 430 in an
earlier run, so the growth comes with the fully loaded machine and not with the circuits. signoff runs up to eight
benches at once in the order of the specification's rows, and most benches run their own independent runs side by
side (one folder and one thread each). The loop, ring, divider and the drawn cells' benches run at the normal
priority, the flow at niceness 5 and the rest at niceness 10, so that the loop's chain of runs keeps its cores. The
times below are those of the run of 3bda270, each from its command's start to its log's last write:

| Bench | Runs | Wall time in CI | Time-out |
|---|---|---|---|
| ring | 40 points and 16 drift points a corner | 679 to 739 s | 30 min |
| divider | 28 inputs and the edges' bisection a corner, KLU | 604 to 732 s | 30 min |
| divider_hot | 23 inputs at ff, 125 C, 1.26 V | 128 s | 30 min |
| iq | 30 samples at tt and three corners, 40 ns in 8 ps steps each, KLU | 54 to 314 s a run | 30 min |
| model | block runs, noise decks, 24 drift points and the lock-time model on eight workers | 1547 to 1577 s | 60 min |
| loop | VMID, lock, fit, settling run with both steps, transistor runs, the lock band's pump | 1059 to 1607 s | 60 min |
| soa | six modes | 876 to 979 s | 60 min |
| rtl | fourteen groups of cocotb cases and the reset test, six at a time | 1070 s | 60 min |
| flow | the stock OpenROAD flow and its timing at two libraries | 1094 s | 60 min |
| pump, tspc, preset, powerdown | | 91 to 336 s | 30 min |
| div2 (blq_div2.toml) | coarse steps, then bisection | 159 to 227 s | 30 min |
| s2c (blq_s2c.toml) | duty and the held drive, three corners and five mismatch seeds at tt | 290 to 355 s | 30 min |

Every bench finished in under half its time-out; the closest was the loop bench (1607 of 3600 s).

Runs whose inputs are unchanged are kept in `build/runs` and taken again by any bench: the ring and model benches
share their ring and drift points, the loop bench the lock band's pump run, and the copy of the project in which
signoff plants the filter fault takes every run that the patched filter does not reach (ring and drift points,
charge kicks, pump runs into a held VCTRL). The key is a digest of the deck, the subcircuits of the cell netlist that
the deck reaches, its other included files, the kit files that those name and the simulator's version (`run_key` in
`sim/spice.py`). A taken run's log begins with the run it came from. On a patched copy at tt the fault's model bench
took 65 CPU s (signoff sim), and it is still caught (phase margin 9.3 deg at tt); CI's faults fell from 788 to 102 s.

The soa, flow, logic and loop benches have 60-minute time-outs, because none can be split further: the soa
bench's modes already run side by side and its start-up ramp is one run, the flow is one chain of steps, the logic
bench's groups already run six at a time, and the loop's settling run and its transistor chain are each one run.
The faults window_on_rising_edge, tspc_swapped_select, filter_resistor_short and the layout fault
div2_clock_via_missing (signoff/blq_div2.toml) are run by CI.

The closed loop is judged in the specification's two-run form at every corner, because the whole 1 us transistor
loop takes about 90 CPU minutes. The settling run holds the transistor detector, pump, filter, V-to-I, ring bias and
bias around a behavioural ring whose frequency is fitted to VPG from ring points at that corner, and a behavioural
feedback divider. It starts from the lock voltage with a 0.5 ns step at the driven REF_CLK node and runs 1 us, and
then the ring's phase steps by 20 ps and the run goes on for 0.4 us, which keeps the loop within 30 ps of lock. The
transistor run holds the whole macro for ten reference cycles, started in lock with the same step, and gives the
feedback count, the correction of the filter's integrating node and the power. The spur comes from the settling
run, with CLK_I made from the behavioural ring's phase. model_agreement compares both steps of the settling run with
the model at the lock band, built from that band's own pump run (its charge curve centred on its lock point), the
Kvco of the ring points around the lock voltage, and the filter and V-to-I small signal at the corner, and takes the
worst of the fitted gain and the shape of either response. `make loop-full CORNER=tt` runs the whole transistor loop.
Its last run, on commit eaed955 before the pump was mended, printed 4.82 ps of phase error over the last 20
reference cycles, -49.9 dBc and 20.97 mW at tt.

The model bench measures the ring (every band at five control voltages, and at 0.30, 0.55 and 0.80 V at -40 and
125 C), the detector and pump (net charge per reference cycle against phase error at bands 0, 3 and 7), the filter
with every capacitance on VCTRL, and the V-to-I's lag at the corner, and feeds them to the sampled z-domain loop in
`model/loop.py`. Bandwidth and margin take the charge curve's slope near zero, and the phase-step response that is
compared with the settling run takes the whole curve. Jitter is an estimate
from simulated sensitivities and device noise (`model/noise.py`): ring impulse sensitivities from charge kicks and
the sources from .noise at bias points, each shaped by the loop. The lock time runs the sequencer's steps with the
RTL's own constants from `rtl/blq_params.svh`, at every n_sel, both end bands, a relock after power-down, and a loop
calibrated at each temperature end and held over a 20 us ramp to the other.

The three plots come from the tt runs of the CI run of c1b39d9: the ring and the settling run are schematic
figures, and the phase noise is the model's estimate.

![Ring tuning at tt](doc/ring_tuning_tt.png)

![Settling run at tt](doc/lock_transient_tt.png)

![Phase noise by source at tt](doc/phase_noise_tt.png)

## Drawn cells

blq_div2 and blq_s2c are drawn in Magic by one short script each (`layout/`), from the kit's device generators,
and `make layout` builds their .mag and GDS into `build/layout/`. Magic's GDS gets EXTBlock over every rppd and rhigh
and nSD over every rhigh from `layout/extblock.py`. Each has a configuration of kind analog
(`signoff/blq_div2.toml`, `signoff/blq_s2c.toml`) with one bench on the cell alone, run on the extracted netlist with its fingers merged.
Matched devices are common-centroid with tied dummies, the divider's slave latch is the mirror image of its master,
and the converter's N half mirrors its P half.

| Cell | Area | Wiring | DRC, LVS | Own row | Figure (extracted) | Status |
|---|---|---|---|---|---|---|
| blq_div2 | 1059.2 um2 (59.3 x 17.9 um) | 108.8 fF | 0 errors, match | div2_high_end, at least 4.0 GHz | 6.0 (tt), 6.0 (ss_hot, both the sweep's end), 5.8 GHz (ff_cold) | met |
| blq_s2c | 1987.0 um2 (43.0 x 46.2 um) | 282.4 fF | 0 errors, match | s2c_duty_error, at most 2% | 0.12 (tt), 1.30 (ss_hot), 0.48% (ff_cold) | met |
| blq_s2c | | | | s2c_held_edges, 0 edges with the drive stopped | 0 at every corner | met |
| blq_s2c | | | | s2c_held_edges_mismatch (own), the same on seeds 1 to 5 at tt | 0 | met |
| blq_s2c | | | | s2c_held_current (own), held over clocked current, at most 1 | 0.71 (tt), 0.65 (ss_hot), 0.77 (ff_cold), 0.65 to 0.74 on the seeds | met |

The divider's PMOS loads take the clock through their own 0.1 pF couplings, biased at VBP from a PMOS diode
replica, and its tails at VBCK from an NMOS diode replica of the tail, so each bias follows its own device over
the corners (doc/failures.rst, fast, hot and high supply).

The converter has no servo. Two mirror-image mirror-loaded pairs and two cross-coupled inverter pairs (on DRIVE and
on OUT) make each output edge the mean of a fast and a slow path, so the duty sits near 50% by construction, and
with the divider stopped the converter settles into one state and stays there (doc/quadrature.rst). Its coupling
bias is rhigh, which with the loop's filters and integrator gone took the cell from 9200 to 2917 um2. Drawn
again with OUTB as its second clock, its power-down header and clamps, and a tighter floor plan, it is 43.0 x 46.2
um (1987 um2). The drawn nets carry 7 to 20 fF (COMP 16.0, COMPB 17.1, OUT 17.9, OUTB 17.1 fF), much of it inside
the generated devices. Magic writes each finger as a device of its own, which made the iq bench twice as slow as with the
schematic and put 140 instances of the divider's 16 devices into every ring point. `make extracted` merges the
parallel fingers of both extractions into one device each (summed width, areas and perimeters, ng set to the
count), and blaquad.toml and the cells' own configurations simulate those netlists, so each designed device takes one
mismatch draw. That is the kit's convention, and both drawn cells are judged under it. The per-finger form, where
Magic's every finger draws its own mismatch, stands as a sensitivity: in the CI run of b931f04 it gave the divider
bench's highest input as 5.0 GHz at tt and 4.625 GHz at ss_hot (5.625 GHz merged, CI run of 53e489d), band 4 at
0.55 V 0.07% slower, and 6.97 deg and 47.63 to 52.28% of duty over the 30 samples at tt against 4.57 deg and 48.42
to 51.13% merged, with the four converters and the buffer of that time. Why the two forms differ this much is not
yet traced (rr12_per_finger_sensitivity). The layout fault div2_clock_via_missing, a missing via stack on the slave latch's
clock riser, is caught by LVS.

![blq_s2c layout](doc/layout_blq_s2c.png)

![blq_div2 layout](doc/layout_blq_div2.png)

## Logic

The start-up and register logic (`rtl/`, SystemVerilog) runs the sequence on REF_CLK: bias settle with VCTRL preset
to VMID, a binary band search that counts FB over 64-cycle windows opened and closed on falling REF_CLK edges, the
end-band check at 0.30 or 0.80 V where the search ends on band 0 or 7, and loop close. At the end-band check band 0
must count 63 or less at 0.30 V, and band 7 65 or more at 0.80 V, so that a band that only just reaches is not taken.
Lock needs three exact windows in a row, because two let a loop 0.7% slow report lock. Each of those windows also
counts RCK, the ring divided by 32 through the divide-by-2, the CLK_Q tap and the blq_ratio prescaler, which leave
out the TSPC. With FB exact, RCK must count 4 x (12 + n_sel) within two, or cal_fail is raised, so a divider chain
that skips or doubles cannot report lock at the wrong frequency. A slip check takes a toggle on FB at every falling
REF_CLK edge, so a single missing or extra reference pulse while locked is a loss of lock, and a window with a slip
does not count towards lock. After a loss with relock_on_loss cleared, LOCK stays low until a restart. A watchdog on
PCLK sets ref_lost when REF_CLK stops, and LOCK is locked and not ref_lost. `make rtl` maps the logic onto
sg13g2_stdcell with Yosys and fails on a latch or a cell outside the library (1175 cells, 20218 um2 at the typical
library in the CI run of c75ab3c).

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | 0 run (reset 1), 1 restart (self-clearing), 2 relock_on_loss (reset 1) |
| 1 | DIV | 2:0 n_sel, 0 to 4 for N_tspc 12 to 16 (reset 4); other values are ignored |
| 2 | BAND | 2:0 band, 3 override_en |
| 3 | STATUS | 0 locked (LOCK), 1 loss_sticky (write 1 to clear), 2 cal_fail, 3 ref_lost, 6:4 band |
| 4 | COUNT | last feedback count of a search or lock window |

Writing DIV or BAND while running restarts the sequence. The cocotb bench (`tests/cocotb/`) closes the logic's
loops around a ring and divider model built on recorded ring tables, and its cases are named in
`doc/design_review.rst`. Its 175 cases run in fourteen groups, six at a time, which took 144 s (430 CPU s) outside
CI with `signoff sim`.

`make flow` takes the logic through the kit's stock OpenROAD-flow-scripts flow (`flow/`, doc/logic_flow.rst) and
times the routed block at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5% derate. In the CI
run of 6a05e26 it routed with no violation, 1465 cells and 24195 um2 without fillers:

| Figure | Slow | Fast |
|---|---|---|
| Setup slack | 1.646 ns | 3.045 ns |
| Hold slack | 0.303 ns | 0.099 ns |
| fmax of REF_CLK, PCLK, FB, RCK | 168.7, 175.8, 491.0, 541.6 MHz | 390.1, 207.6, 1046.6, 1140.4 MHz |

## Set-up

The tools are the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, xschem, Magic, netgen, KLayout with its Python module, Icarus Verilog, Yosys, Python 3.11 with
cocotb, and `signoff`, the project's sign-off command, which the project needs and does not build. Only a last line
of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that every failure stands on the pending list,
`signoff/pending`.

Run the typical closed loop in its two-run form, which prints its lock figures:

    pip install -e ".[test]" && make loop

Pass the tests (the command that `.ci/run` calls before it signs off every configuration in `signoff/`):

    make test

| Target | What it runs |
|---|---|
| `make loop` | the loop bench at tt (settling run and ten transistor cycles) |
| `make loop-full CORNER=tt` | the whole 1 us transistor loop, about 90 CPU minutes a corner |
| `make loop-corners` | the whole transistor loop at ss_hot and ff_cold |
| `make layout` | the drawn cells' .mag and GDS in build/layout |
| `make extracted` | the drawn cells' extractions with their fingers merged, which the macro's benches simulate |
| `make rtl` | the logic mapped onto sg13g2_stdcell |
| `make rtl-bench` | the cocotb bench and the reset test |
| `make flow` | the logic through the stock OpenROAD flow in build/flow, timed at the slow and fast libraries |
| `make flow-bench` | the same as signoff's flow bench |
| `make crossings` | the ring, divider and TSPC benches at the crossings (doc/crossings.rst) |
| `make ring-tables` | the ring tables of the logic bench, remade from the ring bench |
| `make plots` | the plots in `doc/` from the typical ring and loop runs |
| `make loop-behavioural` | the behavioural loop that served as a design aid |

## Layout

| Folder | Contents |
|---|---|
| design/ | xschem schematics of the leaf cells |
| netlist/ | hand-written SPICE levels above the leaves (ring, quadrature path, macro) |
| layout/ | Magic scripts of the drawn cells, the GDS fix that adds EXTBlock and nSD over the resistors, and the finger merge of the drawn cells' extractions |
| bench/ | ngspice decks and the command benches that signoff runs |
| sim/ | ngspice runs and waveform measurements (edges, phase error, counts, quadrature, duty, spur, overstress) |
| model/ | the sampled z-domain loop, the jitter estimate and the start-up model |
| rtl/ | SystemVerilog start-up and register logic, and its Yosys script |
| flow/ | the stock OpenROAD flow's configuration for the logic, its SDC and the script that runs and reads it |
| tests/ | pytest tests, the cocotb bench, test cases and planted faults |
| signoff/ | the configuration, the locked limits copies and the pending list |
| doc/ | design review, failure notes, crossings and plots |
