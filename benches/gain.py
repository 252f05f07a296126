"""gain bench: trim, then the high range at 60 GHz alone."""
from chain import Run, trimmed_code
from rx import RF_DBM, chain
from rutmix.measure import conversion_gain_db, emf_peak


def main():
    run = Run()
    code = trimmed_code(run)
    tones = chain(run, code, True)
    print(f"gain_high_db = {conversion_gain_db(tones['out'], emf_peak(RF_DBM)):.4g}")


if __name__ == "__main__":
    main()
