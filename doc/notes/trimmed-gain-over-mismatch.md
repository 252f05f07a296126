# Trimmed gain spreads under mismatch

`make trim_mismatch` ran the trimmed chain over 20 fixed-seed mismatch samples at tt and ss_cold, each sample with its own trim sweep. The gain spread with 0.70 dB sigma at tt and 0.76 dB at ss_cold. One sample at tt gave 15.94 dB and two at ss_cold gave 11.41 and 11.98 dB, outside 12 to 15 dB.

Cause: not traced in full. Most of the spread is in the LNA at the code that the sample picked, not in the code itself. At tt the LNA and balun gave 21.09 to 23.64 dB across the samples, while the mixer moved by 0.7 dB and the IF buffer by 0.3 dB. The sample with 15.94 dB picked code 5, one below the nominal code, and still had 1.8 dB more LNA gain than the nominal chain. We have not yet run the LNA alone over mismatch at a fixed code to find which devices move it.

Fix: none yet. Splitting Q1 into four separate units halved the mismatch of the series resistance that the trim reads, which the review of the corner change asked for, but it does not touch the LNA's own spread. The case stays in `signoff/pending`, since no row of the specification holds the trimmed gain under mismatch, and the figures are in `doc/trim_mismatch.md` (extracted mixer core, other cells from their schematics).
