# Substrate ties of the drawn core were not on vss

The first match of the drawn mixer core (`signoff extract signoff/mixer_core.toml mixer_core`) failed. The substrate with every ptap1, the collectors and bases of the end dummies and the lower end of RREF formed one net apart from vss, and one dummy stayed in the layout as an extra npn13G2.

Cause: the vss spines and the bottom bar were drawn in Metal1 and Metal2 over each other with no Via1 between them. The ties and the dummies' strips met the Metal1, while the vss pin, the MOS sources and the dummies' emitters met the Metal2.

Fix: the layout script fills the spines and the bottom bar with Via1 arrays. The match then passed, and both dummies, shorted to vss, were dropped by the matcher.
