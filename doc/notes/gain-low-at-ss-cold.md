# Conversion gain low at ss_cold

The whole run of `signoff/rutmix.toml` on the schematic gives 13.46 dB at tt, 14.12 dB at ff_hot and 10.58 dB at ss_cold, against 12 to 15 dB. The trim routine clipped at both extremes, at code 15 for ss_cold and code 0 for ff_hot.

Cause: at ss_cold the LNA and balun give 18.8 dB against 21.1 dB at tt, and the IF buffer 0.3 dB less. The target of the routine is re + 1/gm of Q1 held at its tt value over temperature, and the wcs HBT's re is larger than the whole DAC range can make up for with 1/gm. The gain of stage 1 follows fT, which the target does not read.

Attempt 1 of 3 (this run): the first cut as built, with a flat temperature law. The row stays in `signoff/pending` with 10.58 dB as its best figure. The next attempts belong to the corner work, which will give the target a temperature law, weigh the DAC range against the kit's re and fT spread, and keep the per-corner gain table in `doc/`.
