# Comparator readings for the trim search

This file is written by `make trim_proxies` from the committed trim cases in `tests/cases/trim`, which are the trim sweep at the locked corners and the crossings with the mixer core extracted. For each reading it gives the threshold, chosen over a grid, whose first crossing lies closest to the routine's code at every case, and how many codes it then misses by at the worst case. The search needs a reading that picks within one code.

| Reading | Worst miss (codes) | Best threshold |
|---|---|---|
| Current into vdd_lna against a fixed current | 6 | 7.668 mA |
| Q1's Vbe against a reference with a linear temperature slope | 6 | 0.8702 V -0.70 mV/K |
| Q1's Vbe less the vdd_lna current on a resistor, against a sloped reference | 4 | 1.6860 V, -107 ohm, +1.00 mV/K |

A comparator that reads the law itself compares I_Q1 (23.9 ohm - 1.55 r_series) with Vt at the trial code. The table gives how far one code moves that difference at the routine's code, and the 1.55 r_series drop that the comparator's side must build from Q1's Vbe.

| Case | Routine's code | Law moved by one code (mV) | 1.55 r_series drop (mV) |
|---|---|---|---|
| ff_0c_1v43 | 6 | 2.60 | 25.4 |
| ff_85c_1v43 | 6 | 3.53 | 35.6 |
| ff_hot | 5 | 3.53 | 37.1 |
| ff_wcs_passives | 7 | 3.00 | 31.1 |
| pad_20ff | 9 | 2.97 | 50.8 |
| pad_40ff | 9 | 2.97 | 50.8 |
| ss_0c_1v43 | 13 | 2.57 | 81.8 |
| ss_85c_1v57 | 13 | 3.67 | 113.8 |
| ss_bcs_passives | 12 | 2.92 | 90.2 |
| ss_cold | 14 | 2.60 | 84.8 |
| tt | 9 | 2.97 | 50.8 |
