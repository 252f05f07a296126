# Q3 and Q4 as units took the main cascode over 1.6 V

Q3 and Q4 became eight separate Nx=1 units each, so that the stage-1 tank carries eight area draws of each, and the stage-1 coil went from 115 to 113.5 pH to give back their extra capacitance. The stress bench at the crossings then gave these largest Vce figures at 1.57 V, all on a main cascode unit (`signoff sim records/crossings.toml stress --corner ... -j 3` on the schematic LNA with the mixer core extracted, at f96eb2a).

| Crossing | Largest Vce |
|---|---|
| ss_0c_1v43 | 1.508 V |
| ff_85c_1v43 | 1.572 V |
| ss_bcs_passives | 1.465 V |
| ff_wcs_passives | 1.694 V |
| ss_85c_1v57 | 1.380 V |
| ff_0c_1v43 | 1.706 V |

The first cut had 1.567 and 1.593 V at the two fast crossings. At code 15 and -10 dBm the stage-1 swing is set by Q1's current times the tank's resistance, and the main cascode's Vce is its Vbe plus that swing. We did not trace why the units raise that swing. A lighter load on the tank from the eight small bases is the likely path.

## Fix

The stage-1 tank's resistance came down and the gain moved into stage 2 and the IF tank. Each step below was run with the stress bench at ff_0c_1v43 and ff_wcs_passives and with the trim sweep and the chain at tt, ss_cold and ff_hot (the exploration bench `codemap`, which reads the gain at every code, run outside the project). Gains are at the codes that the linear DAC's law picked (6, 13, 3).

| Step | Stage-1 shunt | Stage-2 load | RF balun | Largest Vce | Worst device | Gain tt, ss_cold, ff_hot (dB) |
|---|---|---|---|---|---|---|
| Units alone | 1.42 kohm | 110 ohm | 150 pH | 1.706 V | main cascode | 13.94, 13.11, 13.78 |
| A | 322 ohm | 149 ohm | 190 pH | 1.578 V | main cascode | 14.53, 13.06, 14.82 |
| B | 200 ohm | 170 ohm | 150 pH | 1.689 V | Q4 | not run |
| C, Q3 at 3 mA and 25 ohm degeneration | 252 ohm | 149 ohm | 150 pH | 1.623 V | Q4 | 12.98, 11.67, 13.18 |
| D | 252 ohm | 149 ohm | 190 pH | 1.543 V | main cascode | 14.07, 12.55, 14.39 |

Step B showed that stage 2 has its own limit. Q4's Vce is its Vbe plus the swing at the LNA output, so a larger stage-2 load or a less degenerated Q3 moves the stress from the main cascode to Q4. A larger RF balun inductance tunes the LNA output below the band, which lowers the output swing at 60 GHz and also takes out the tilt that the stage-1 tank puts on the band. It costs the slow corners gain, because their extra capacitance moves that resonance further below the band, so the balun went back to 175 pH with the stage-1 coil at 110 pH and the IF tank shunt at 150 ohm.

With the LNA drawn, its wiring pulled the stage-1 tank towards the band and added 0.9 dB at every locked corner (1.564 V at ff_0c_1v43). The coil went to 106 pH, which gave 1.572 V, and the stage-1 shunt to 236 ohm, which gave 1.546 V at ff_0c_1v43 and 1.531 V at ff_wcs_passives. The IF tank shunt then went to 173 ohm, because the slow corners reach their highest LNA gain below code 15 and cannot take more from the trim.

The lower tank resistance weakens the stage-1 tank's pull towards the band at the slow corners, so the corner spread that the trim must take out grew. The worst-combination record and the held-out conditions of the trim law show what is left.
