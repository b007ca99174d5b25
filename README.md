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

RESULTS_TABLE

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
