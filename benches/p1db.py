"""p1db bench: trim, then a low-range transient with the RF stepped in 2 dB steps across the 1 dB point."""
from chain import IF_FREQ, LO_EMF, LO_FREQ, RECORD, RF_FREQ, STEP_RECORDS, Run, trimmed_code
from rutmix.measure import conversion_gain_db, emf_peak, p1db_input_dbm, settled_tone, settling_ratio, tone

# The small-signal gain is extrapolated from records 3 to 5 after the start, by when the chain
# settles by a nearly fixed ratio a record, at a level where the low range's slow early
# compression is still under 0.01 dB
REFERENCE_DBM = -36
REFERENCE_RECORDS = (3, 4, 5)

# A ladder of 2 dB steps that holds the 1 dB point at every locked corner and crossing
# (-13.2 to -1.9 dBm). One that misses it is moved by its span less one step, at most twice.
LADDER_DBM = list(range(-14, 2, 2))
LADDER_STEP_DB = 2
LADDERS = 3

# Every other step is read in three records, which give its own settling ratio, and the
# steps between in two, extrapolated with the ratio of the step before. The ratio drifts
# slowly through compression, so it is renewed every second step.
SHORT_STEP_RECORDS = 2


def ladder(run, code, levels, name):
    """One transient: the reference level, then the ladder. Returns the reference gain and each step's settled gain."""
    lines = run.chip(code=code, gain_hi=False, lo_on=False)
    lines = [line for line in lines if not line.startswith(("Vrf ", "Vlo "))]

    # Envelope steps at hold edges, after the reference's reads
    reference = [(k * RECORD, (k + 1) * RECORD) for k in REFERENCE_RECORDS]
    points = ["0 0", f"{RECORD:g} {emf_peak(REFERENCE_DBM):.6g}"]
    reads = []
    previous = REFERENCE_DBM
    begin = reference[-1][1]
    for k, level in enumerate(levels):
        points += [f"{begin:g} {emf_peak(previous):.6g}", f"{begin + 2e-12:g} {emf_peak(level):.6g}"]
        count = STEP_RECORDS if k % 2 == 0 else SHORT_STEP_RECORDS
        reads.append([(begin + j * RECORD, begin + (j + 1) * RECORD) for j in range(count)])
        begin += count * RECORD
        previous = level
    stop = reads[-1][-1][1]
    lines += [
        f"Venvelope envelope 0 pwl({' '.join(points)} {stop:g} {emf_peak(levels[-1]):.6g})",
        f"Brf rf_src 0 v = v(envelope)*sin(2*pi*{RF_FREQ:g}*time)",
        f"Blo lo_src 0 v = {LO_EMF:g}*min(time/{RECORD:g},1)*sin(2*pi*{LO_FREQ:g}*time)",
        ".control",
        "save v(if_p) v(if_n)",
        f"tran 0.5p {stop:g} {reference[0][0] - 2e-12:g} 0.5p",
        f"wrdata {name}.txt v(if_p) v(if_n)",
        ".endc",
    ]
    run.simulate(name, lines)
    data = run.data(name, ["v(if_p)", "v(if_n)"])
    t = data["x"]
    out = data["v(if_p)"] - data["v(if_n)"]
    small_signal = conversion_gain_db(abs(settled_tone([tone(t, out, IF_FREQ, *window) for window in reference])),
                                      emf_peak(REFERENCE_DBM))
    gains = []
    for level, windows in zip(levels, reads):
        readings = [tone(t, out, IF_FREQ, start, end) for start, end in windows]
        if len(readings) == STEP_RECORDS:
            ratio = settling_ratio(readings)
            amplitude = abs(settled_tone(readings))
        else:
            amplitude = abs(settled_tone(readings, ratio=ratio))
        gains.append(conversion_gain_db(amplitude, emf_peak(level)))
    return small_signal, gains


def main():
    run = Run()
    code = trimmed_code(run)

    # Search: move the ladder until its steps straddle the 1 dB point
    levels = LADDER_DBM
    shift = (len(LADDER_DBM) - 1) * LADDER_STEP_DB
    for attempt in range(LADDERS):
        small_signal, gains = ladder(run, code, levels, "p1db" if attempt == 0 else f"p1db_{attempt}")
        print("levels_dbm " + " ".join(f"{x:g}" for x in levels))
        print("gains_db " + " ".join(f"{x:.3f}" for x in gains))
        if gains[0] <= small_signal - 1:
            levels = [level - shift for level in levels]
        elif gains[-1] > small_signal - 1:
            levels = [level + shift for level in levels]
        else:
            break
    else:
        raise SystemExit(f"no ladder of {LADDERS} straddles the 1 dB point")
    print(f"p1db_small_signal_gain_db = {small_signal:.4g}")
    print(f"p1db_low_dbm = {p1db_input_dbm(levels, gains, reference_db=small_signal):.4g}")


if __name__ == "__main__":
    main()
