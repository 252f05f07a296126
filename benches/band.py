"""band bench: trim, then the high range at both band edges with the LO moved to keep a 5 GHz IF."""
from chain import Run, trimmed_code
from rx import RF_DBM, chain
from rutmix.measure import conversion_gain_db, emf_peak

# RF and LO of each edge, as during a chirp
EDGES = ((58e9, 53e9), (62e9, 57e9))


def main():
    run = Run()
    code = trimmed_code(run)
    emf = emf_peak(RF_DBM)
    for rf_freq, lo_freq in EDGES:
        label = f"{rf_freq / 1e9:g}"
        tones = chain(run, code, True, rf_freq=rf_freq, lo_freq=lo_freq, name=f"high_{label}")
        print(f"gain_{label}_db = {conversion_gain_db(tones['out'], emf):.4g}")


if __name__ == "__main__":
    main()
