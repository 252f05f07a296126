"""rx bench: trim sweep, then the trimmed chain in both gain ranges."""
from chain import LO_FREQ, RECORD, RF_FREQ, Run, trimmed_code
from rutmix.measure import block_gains_db, conversion_gain_db, emf_peak, time_average, tone, whole_period_window

RF_DBM = -40
# The IF reads within 0.001 dB of its value after ten records from the seventh on, at tt and ss_hot
SETTLE_RECORDS = 7
MEASURE_RECORDS = 2


def chain(run, code, gain_hi, rf_freq=RF_FREQ, lo_freq=LO_FREQ, name=None):
    """One trimmed transient; returns the tones and supply power of the record.

    Away from 60 and 55 GHz the ramp and the window stretch to whole periods of both
    tones, so that no mixing product leaks into the IF bin, and the settling after
    the ramp stays that of the 60 GHz run.
    """
    name = name or ("high" if gain_hi else "low")
    if_freq = abs(rf_freq - lo_freq)
    ramp, start, stop = whole_period_window([rf_freq, lo_freq], RECORD, (SETTLE_RECORDS - 1) * RECORD,
                                            MEASURE_RECORDS * RECORD)
    nodes = ["if_p", "if_n", "xchip.rf_p", "xchip.rf_n", "xchip.if_tank_p", "xchip.if_tank_n",
             "xchip.lob_p", "xchip.lob_n"]
    vectors = [f"v({node})" for node in nodes] + ["i(Vdd)", "i(Vlna)", "i(Vctrl)"]
    lines = run.chip(code=code, gain_hi=gain_hi, rf_dbm=RF_DBM, rf_freq=rf_freq, lo_freq=lo_freq, ramp=ramp)
    lines += [
        ".control",
        "save " + " ".join(vectors),
        f"tran 0.5p {stop:g} {start - 2e-12:g} 0.5p",
        f"wrdata {name}.txt " + " ".join(vectors),
        ".endc",
    ]
    run.simulate(name, lines)
    data = run.data(name, vectors)
    t = data["x"]

    def diff(a, b, freq):
        return abs(tone(t, data[f"v({a})"] - data[f"v({b})"], freq, start, stop))

    # the trim comparator's output stage draws from vdd_ctrl
    supply = -(data["i(Vdd)"] + data["i(Vlna)"])
    power = run.vdd * time_average(t, supply) - run.vdd_ctrl * time_average(t, data["i(Vctrl)"])
    return {
        "rf": diff("xchip.rf_p", "xchip.rf_n", rf_freq),
        "tank": diff("xchip.if_tank_p", "xchip.if_tank_n", if_freq),
        "out": diff("if_p", "if_n", if_freq),
        "lo": diff("xchip.lob_p", "xchip.lob_n", lo_freq),
        "power": power,
    }


def print_blocks(tones, emf, label, prefix=""):
    """Print the chain's and each block's gain and the LO swing; returns the chain's gain."""
    gain = conversion_gain_db(tones["out"], emf)
    blocks = block_gains_db(emf, tones["rf"], tones["tank"], tones["out"])
    print(f"{prefix}gain_{label}_db = {gain:.4g}")
    for block, value in blocks.items():
        print(f"{prefix}{block}_gain_{label}_db = {value:.4g}")
    print(f"{prefix}lo_swing_{label}_v = {tones['lo']:.4g}")
    return gain


def main():
    run = Run()
    code = trimmed_code(run)

    emf = emf_peak(RF_DBM)
    gains = {}
    for gain_hi in (True, False):
        tones = chain(run, code, gain_hi)
        label = "high" if gain_hi else "low"
        gains[label] = print_blocks(tones, emf, label)
        if gain_hi:
            print(f"power_mw = {tones['power'] * 1e3:.4g}")
    print(f"gain_step_db = {gains['high'] - gains['low']:.4g}")


if __name__ == "__main__":
    main()
