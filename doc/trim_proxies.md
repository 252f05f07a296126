# Comparator readings for the trim search

This file is written by `make trim_proxies` from the committed trim cases in `tests/cases/trim`, which are the trim sweep at the locked corners and the crossings with the mixer core extracted. For each reading it gives the threshold, chosen over a grid, whose first crossing lies closest to the routine's code at every case, and how many codes it then misses by at the worst case. The search needs a reading that picks within one code.

| Reading | Worst miss (codes) | Best threshold |
|---|---|---|
| Current into vdd_lna against a fixed current | 6 | 7.935 mA |
| Q1's Vbe against a reference with a linear temperature slope | 7 | 0.8698 V -0.75 mV/K |
| Q1's Vbe less the vdd_lna current on a resistor, against a sloped reference | 5 | 2.4730 V, -200 ohm, +0.70 mV/K |

A comparator that reads the law itself compares I_Q1 (23.9 ohm - 1.55 r_series) with Vt at the trial code. The table gives how far one code moves that difference at the routine's code, and the 1.55 r_series drop that the comparator's side must build from Q1's Vbe.

| Case | Routine's code | Law moved by one code (mV) | 1.55 r_series drop (mV) |
|---|---|---|---|
| ff_0c_1v43 | 4 | 3.60 | 27.2 |
| ff_85c_1v43 | 4 | 4.76 | 37.4 |
| ff_hot | 3 | 5.32 | 38.2 |
| ff_wcs_passives | 4 | 3.67 | 29.5 |
| pad_20ff | 6 | 2.92 | 49.4 |
| pad_40ff | 6 | 2.92 | 49.4 |
| ss_0c_1v43 | 12 | 1.63 | 82.5 |
| ss_85c_1v57 | 11 | 2.25 | 107.5 |
| ss_bcs_passives | 10 | 2.05 | 90.0 |
| ss_cold | 13 | 1.49 | 81.0 |
| tt | 6 | 2.92 | 49.4 |
