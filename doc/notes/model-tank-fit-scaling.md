# The IF tank fit returned no inductance

The first model bench at tt stopped in the tank block with "no passive parallel tank fits: G=0.00544, C=3.51e-14, 1/L=-3.37e-35", although the two-port run had given a clean tank of 190 ohm at 4.9 GHz.

Cause: the least-squares fit of the admittance's imaginary part took omega and 1/omega as its two columns. They differ by about 21 orders of magnitude, so the solver's cut-off on small singular values dropped the 1/L column and left it at zero.

Fix: `parallel_rlc` in `rutmix/model_fit.py` fits on a frequency normalised to the middle of the sweep and scales C and 1/L back. It also takes the conductance where the fitted tank resonates, not as the band's mean, because the coil's series loss makes the real part of the admittance fall over 3 to 7 GHz. The mean had given 184 ohm against 190 ohm at the peak. The fit now gives 189 ohm, 2.98 nH and 0.358 pF at tt, and its tests cover a lossy coil and a sign slip.
