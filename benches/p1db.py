"""p1db bench: trim, then one low-range transient with the RF stepped in 2 dB steps."""
from chain import IF_FREQ, LO_EMF, LO_FREQ, RECORD, RF_FREQ, Run, trimmed_code
from rutmix.measure import conversion_gain_db, emf_peak, p1db_input_dbm, tone

LEVELS = list(range(-36, 6, 2))
SETTLE = 10
STEP = 3


def main():
    run = Run()
    code = trimmed_code(run)
    lines = run.chip(code=code, gain_hi=False, lo_on=False)
    lines = [line for line in lines if not line.startswith(("Vrf ", "Vlo "))]

    # Envelope steps at record edges, and each level is read in its last record
    points = ["0 0", f"{RECORD:g} {emf_peak(LEVELS[0]):.6g}"]
    windows = []
    for k, level in enumerate(LEVELS):
        begin = (SETTLE + k * STEP) * RECORD
        if k:
            points.append(f"{begin:g} {emf_peak(LEVELS[k - 1]):.6g}")
            points.append(f"{begin + 2e-12:g} {emf_peak(level):.6g}")
        windows.append((begin + (STEP - 1) * RECORD, begin + STEP * RECORD))
    stop = windows[-1][1]
    lines += [
        f"Venvelope envelope 0 pwl({' '.join(points)} {stop:g} {emf_peak(LEVELS[-1]):.6g})",
        f"Brf rf_src 0 v = v(envelope)*sin(2*pi*{RF_FREQ:g}*time)",
        f"Blo lo_src 0 v = {LO_EMF:g}*min(time/{RECORD:g},1)*sin(2*pi*{LO_FREQ:g}*time)",
        ".control",
        "save v(if_p) v(if_n)",
        f"tran 0.5p {stop:g} {windows[0][0] - 2e-12:g} 0.5p",
        "wrdata p1db.txt v(if_p) v(if_n)",
        ".endc",
    ]
    run.simulate("p1db", lines)
    data = run.data("p1db", ["v(if_p)", "v(if_n)"])
    out = data["v(if_p)"] - data["v(if_n)"]
    gains = []
    for level, (start, end) in zip(LEVELS, windows):
        amplitude = abs(tone(data["x"], out, IF_FREQ, start, end))
        gains.append(conversion_gain_db(amplitude, emf_peak(level)))
    print("levels_dbm " + " ".join(f"{x:g}" for x in LEVELS))
    print("gains_db " + " ".join(f"{x:.3f}" for x in gains))
    print(f"p1db_low_dbm = {p1db_input_dbm(LEVELS, gains):.4g}")


if __name__ == "__main__":
    main()
