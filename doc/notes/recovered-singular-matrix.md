# A recovered singular matrix voided a crossing

The first `make crossings` on the extracted core lost the rx bench at ff devices, 85 C and 1.43 V. ngspice printed "singular matrix: check node q.xchip.xmixer.x45.qnpn13g2#emitter" while it stepped gmin to find the operating point of the high-range transient, then completed the stepping and ran the transient. The benches counted any singular matrix as a failure and voided the run.

Cause: X45 is one of the drawn core's shorted dummies, an npn13G2 with every terminal on vss. Its internal emitter node has no path but its own resistances to vss, and the matrix went singular for one gmin step.

Fix: the log check in `rutmix/spice_data.py` (`log_failures`) passes over a singular matrix whose next line says that gmin stepping completed, and still counts every other singular matrix, error, abort and too-small timestep. It has tests both ways. The rx bench at that crossing then gave 14.66 dB (`signoff sim records/crossings.toml rx --corner ff_85c_1v43`, extracted core).

The trim loop record met the same warning on X45's internal base (`baseBI`) in the chain's high-range transient at hbt_typ_rc_bcs_85c_1v43 and hbt_typ_rc_bcs_85c_1v57. There ngspice printed "Starting dynamic gmin stepping" between the warning and "Dynamic gmin stepping completed", and the transient ran to its end, but the check reads only the next line and voided both runs. The check now looks past a line that starts the stepping for its completion, and still counts a stepping that does not complete. Its tests hold both layouts of the log.
