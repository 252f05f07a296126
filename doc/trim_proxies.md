# Comparator readings for the trim search

This file is written by `make trim_proxies` from the committed trim cases in `tests/cases/trim`, which are the trim sweep at the locked corners and the crossings with the LNA and mixer core extracted. For each reading it gives the threshold, chosen over a grid, whose first crossing lies closest to the routine's code at every case, and how many codes it then misses by at the worst case. The search needs a reading that picks within one code.

| Reading | Worst miss (codes) | Best threshold |
|---|---|---|
| Current into vdd_lna against a fixed current | 9 | 7.095 mA |
| Q1's Vbe against a reference with a linear temperature slope | 9 | 0.8652 V -0.70 mV/K |
| Q1's Vbe less the vdd_lna current on a resistor, against a sloped reference | 8 | 2.3200 V, -200 ohm, -0.40 mV/K |

A comparator that reads the law itself compares I_Q1 (target - 3.6 r_series) with Vt at the trial code, where the target follows the kit resistor. The table gives how far one code moves that difference at the routine's code, and the 3.6 r_series drop that the comparator's side must build from Q1's Vbe.

| Case | Routine's code | Law moved by one code (mV) | 3.6 r_series drop (mV) |
|---|---|---|---|
| ff_0c_1v43 | 2 | 2.73 | 37.5 |
| ff_85c_1v43 | 2 | 3.56 | 52.4 |
| ff_hot | 2 | 3.60 | 61.2 |
| ff_wcs_passives | 2 | 2.83 | 41.0 |
| pad_20ff | 6 | 2.88 | 83.8 |
| pad_40ff | 6 | 2.88 | 83.8 |
| ss_0c_1v43 | 14 | 2.77 | 212.8 |
| ss_85c_1v57 | 14 | 3.51 | 296.0 |
| ss_bcs_passives | 15 | 2.99 | 294.6 |
| ss_cold | 13 | 2.62 | 175.7 |
| tt | 6 | 2.88 | 83.8 |
