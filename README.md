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
                                                                   DSCL /2 --> 4 x SCL-to-CMOS --> 4 x output buffer
                                                                   (master: I, IB; slave: Q, QB)
```

## Results

Every figure below comes from one `signoff run signoff/blaquad.toml` on a clean clone, on schematics with estimated
wire loads (no layout is drawn yet), so each is a schematic figure. "Worst" is over tt, ss_hot and ff_cold unless the
row names fewer. The model rows wait for the z-domain model, and every row not met stands on the pending list.

| Row | Limit | Figure | Run (signoff run, schematic) | Status |
|---|---|---|---|---|
| ring_low_end | at most 2.4 GHz | 2.28 GHz | ring bench, worst ff_cold | met |
| ring_high_end | at least 3.2 GHz | 3.35 GHz | ring bench, worst ss_hot | met |
| ring_band_overlap | at least 3% | 12.8% | ring bench, worst ss_hot | met |
| ring_drift_margin (own row) | at least 0% | -5.2% | ring bench, worst ss_hot | open |
| divider_low_end | at most 1.8 GHz | 1.0 GHz (sweep limit) | divider bench, every corner | met |
| divider_high_end | at least 4.0 GHz | 4.5 GHz | divider bench, worst ss_hot | met |
| quadrature_error | at most 4 deg, 30 samples | 6.45 deg | iq bench, tt, worst of 30 | open |
| quadrature_error_corners | at most 4 deg | 0.13 deg | iq bench, worst ss_hot | met |
| quadrature_error_stretch | at most 2 deg, 30 samples | 6.45 deg | iq bench, tt, worst of 30 | stretch, missed |
| duty_cycle_low | at least 48% | 48.88% | iq bench, tt, worst of 30 | met |
| duty_cycle_high | at most 52% | 51.92% | iq bench, tt, worst of 30 | met |
| lock_typical | at most 50 ps | not recorded here | loop bench, tt, last 20 reference cycles | run unfinished when written |
| lock | at most 50 ps | not recorded here | loop bench; ss_hot and ff_cold run ten cycles only | open |
| reference_spur | at most -35 dBc | not recorded here | loop bench, CLK_I over the last 20 reference cycles | open |
| power | at most 30 mW | about 21 mW (150 ns probe) | loop bench, tt; a 150 ns closed-loop probe drew 5.2 mA at 2.5 V and 6.6 mA at 1.2 V | run unfinished when written |
| bandwidth_low, bandwidth_high, phase_margin, jitter, lock_time | | none | model bench, not built | open |
| model_agreement | at most 20% | none | model not built | open |
| logic_bench, logic_reset, logic_route, logic_setup_slack, logic_hold_slack | | none | logic not built | open |

The closed loop runs the whole macro on transistors: bias, detector, pump, filter, V-to-I, ring, level shifter,
divide-by-2, converters, output buffers and the TSPC divider, with REF_CLK through a kit buffer, IREF from outside
and each clock output loaded by 100 fF and an sg13g2_buf_8. It starts at N = 32 in the band that the bench finds
for 3.2 GHz, from VCTRL preset to the free-running lock value and a 0.5 ns phase step, and runs 1.0 us at most
5 ps a step. The pump is enabled half a reference period after the first reference edge, as the sequencer
does at loop close. A 150 ns closed-loop probe at tt took 815 s of CPU, so the whole run takes about 90 CPU minutes, well over the 30 minutes a corner that the specification allows before its two-run form applies. The two-run form comes next. The tt run of this commit had not finished when this table was written, so its lock, spur and power figures are printed by `signoff run` only. At ss_hot and ff_cold the bench runs ten reference cycles from lock instead, and their
lock rows stay open until the two-run form exists. `make loop-corners` runs the whole loop there.

The divider bench was run at ss_hot and ff_cold as soon as the divider existed (DR-4). The first cut divided
1.81 to 2.75 GHz at ss_hot and 2.13 to 6.0 GHz at ff_cold (1.47 to 5.38 GHz at tt), because VBCK sat on the edges of
the latch's working window. The replica and latch were resized, and the divider now covers the rows at all three
corners (table above). At the crossing of ss, -40 C and 1.14 V it still stops at 3.3 GHz (listed).

![Ring tuning at tt](doc/ring_tuning_tt.png)


## Set-up

The tools are the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, xschem, Python 3.11 and `signoff`, the project's
sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that every
failure stands on the pending list, `signoff/pending`.

Run the typical closed loop, which prints its lock figures:

    pip install -e ".[test]" && make loop

Pass the tests (the command that `.ci/run` calls before it signs off every configuration in `signoff/`):

    make test

`make plots` remakes the plots in `doc/` from the typical-corner ring and loop runs, and `make loop-behavioural`
runs the behavioural loop that served as a design aid for the filter, the preset and the measurement.

## Layout

| Folder | Contents |
|---|---|
| design/ | xschem schematics of the leaf cells |
| netlist/ | hand-written SPICE levels above the leaves (ring, quadrature path, macro) |
| bench/ | ngspice decks and the command benches that signoff runs |
| model/ | Python measurement code (edges, phase error, quadrature, duty, spur) |
| tests/ | pytest tests of the measurement code |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | datasheet notes, design review, failure notes and plots |
