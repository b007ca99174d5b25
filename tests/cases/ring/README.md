# Ring tables for the logic bench and the start-up model

Each file is the `ring_table.csv` that the ring bench (`bench/ring.py`) writes, copied unchanged from its run
folder: the frequency of every band at VCTRL 0.30, 0.425, 0.55, 0.675 and 0.80 V, on schematics with estimated wire
loads. They were made by the ring bench of `signoff run signoff/blaquad.toml` at tt, ss_hot and ff_cold in
the clean-clone CI run of commit effe608, whose circuits are those of e7296ca. Each corner took about 4 CPU
minutes. `make ring-tables` makes them again from the present design.

| Corner | Band 0 at 0.30 V | Band 7 at 0.80 V | Smallest overlap |
|---|---|---|---|
| tt | 1.71 GHz | 4.45 GHz | 28.5% |
| ss_hot | 1.40 GHz | 3.34 GHz | 20.3% |
| ff_cold | 2.12 GHz | 5.83 GHz | 35.2% |

The band windows in `rtl/blq_params.svh` come from these tables, and `tests/test_startup.py` checks that they
still agree.
