# Ring tables for the logic bench and the start-up model

Each file is the `ring_table.csv` that the ring bench (`bench/ring.py`) writes, copied unchanged from its run
folder: the frequency of every band at VCTRL 0.30, 0.425, 0.55, 0.675 and 0.80 V, on schematics with estimated wire
loads. They were made with `signoff sim signoff/dev_logic.toml ring --corner CORNER` at tt, ss_hot and ff_cold on
the working tree of commit fd7a3ff, where each corner took about 4 CPU minutes. `make ring-tables` makes them again
from the present design.

| Corner | Band 0 at 0.30 V | Band 7 at 0.80 V | Smallest overlap |
|---|---|---|---|
| tt | 1.84 GHz | 4.36 GHz | 17.8% |
| ss_hot | 1.51 GHz | 3.35 GHz | 12.8% |
| ff_cold | 2.28 GHz | 5.64 GHz | 22.3% |

The band windows in `rtl/blq_params.svh` come from these tables, and `tests/test_startup.py` checks that they
still agree.
