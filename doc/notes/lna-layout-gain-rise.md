# The drawn LNA took the trimmed gain over 15 dB

With the extracted LNA in the chain, `signoff sim signoff/rutmix.toml rx --corner tt` gave 16.02 dB of trimmed conversion gain in the high range at code 6, over the specification's 15 dB. The last whole run before the layout, with the LNA's schematic and its three 5 fF wire-load estimates, gave 13.96 dB at the same code.

Cause: the drawn wiring adds capacitance to the stage-1 tank, which is tuned above the band, and pulls it towards 60 GHz. The extraction holds 6.78 fF at c1 and 8.42 fF at out, against 5 fF each in the estimates, and 12.27 fF at b3 behind Ccouple, which the schematic never carried. By the architecture's sensitivities c1 and out account for about 0.8 dB of the 2.06 dB. The rest has not been traced node by node, and b3 is the likeliest part. The same run of the stress bench gave 1.596 V on a main cascode unit at tt, 4 mV under its limit.

Fix: the stage-1 coil, 113.5 pH in that run, was retuned on the extracted chain to 106 pH, together with the retune for Vce in the note 'Q3 and Q4 as units took the main cascode over 1.6 V', and the trimmed gain at tt is 13.97 dB in the last whole run.
