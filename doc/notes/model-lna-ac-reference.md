# The model bench's AC reference failed at the fast corners

To halve the model bench for CI, its LNA block took the input resistance and the small-signal gain from one AC run a range and fitted the knee from four compressed steps against that gain. It agreed with the stepped bench within 0.3 % at tt and ss_hot. In the first whole `.ci/run` on five corners the bench stopped at ff_cold and ff_hot, because a compressed step of the low range read 2.02 dB (ff_cold) and 0.88 dB (ff_hot) above the AC gain, and the knee fit refuses a step above its small-signal gain. model_agreement and model_gain then had no value at those corners.

## Cause

In the low range at the fast corners the settled transient does not sit at the AC run's operating point, so the two small-signal gains disagree. The tanh describing function cannot follow a gain that rises with drive either, so a fit against the AC gain would have been wrong even if it had been allowed.

## Fix

The LNA block reads the input resistance and the small-signal gain from the first of its stepped levels again (-44 dBm in the high range and -32 dBm in the low range, one record each), as it did before, and fits the knee against that gain. The mixer block keeps its shorter steps. `signoff sim signoff/rutmix.toml model --corner ff_cold,ff_hot,tt` then gave model_agreement of 0.14 dB at worst and 5.25 CPU-minutes a corner, against about 3 with the AC reference and 6.5 before the bench was shortened.
