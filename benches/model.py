"""model bench: trim, block runs for the model's parameters, the Verilog-A chain, the transistor chain."""
import re

import numpy as np

from chain import IF_FREQ, LO_EMF, LO_FREQ, RECORD, RF_FREQ, ROOT, STEP_RECORDS, Run, chip_lines, trimmed_code
from rutmix.measure import conversion_gain_db, emf_peak, settled_tone, settling_ratio, tone
from rutmix.model_fit import (
    MODEL_PARAMETERS,
    equivalent_resistance,
    loaded_two_port,
    mixer_transconductance,
    open_circuit_gain,
    parallel_rlc,
    switching_fundamental,
    tank_impedance,
    tanh_knee,
    z_from_s,
)
from rx import RF_DBM, SETTLE_RECORDS, chain

OSDI = ROOT / "build/rutmix_rx.osdi"
LOAD_OHM = 100.0

# LNA block: RF levels, each held for one record and read over its second half. The
# small-signal gain comes from the first level of the same run, since in the low range at
# the fast corners an AC run at the operating point reads up to 2 dB under the settled steps.
LNA_LEVELS_DBM = {True: list(range(-44, -7, 3)), False: list(range(-32, 5, 3))}
LNA_SETTLE = RECORD

# Mixer block: the chain's RF-pair level sets the small-signal conversion once the IF tank
# has settled from the start, then shares of 1.4 times the LNA's output limit set the knee,
# since the chain cannot drive the RF pair much beyond that limit. The first of those steps
# is read in three records, which give the tank's settling ratio, and each later one in two,
# extrapolated with that ratio, since only the tank settles here and it does so alike at each step.
MIXER_DRIVE_SHARES = [0.35, 0.7, 1.0]
MIXER_TOP = 1.4
MIXER_SETTLE_RECORDS = 6
MIXER_STEP_RECORDS = 2

# IF tank and buffer: two-port over the IF band
TANK_SWEEP = "sp lin 41 3g 7g"

# Model chain, read as the rx bench reads the transistors
MODEL_SETTLE_RECORDS = SETTLE_RECORDS
MODEL_MEASURE_RECORDS = 2


def rutmix_variant(name, ports, swaps=(), extra=()):
    """The rutmix subcircuit under another name, with inner nets as extra ports and lines changed."""
    text = (ROOT / "spice/rutmix.spice").read_text()
    header = re.compile(r"^\.subckt rutmix (.*)$", re.MULTILINE)
    if len(header.findall(text)) != 1:
        raise SystemExit("spice/rutmix.spice must define the rutmix subcircuit once")
    text = header.sub(lambda match: f".subckt {name} {' '.join(ports)} {match.group(1)}", text)
    text = re.sub(r"^\.ends rutmix\b", f".ends {name}", text, flags=re.MULTILINE)
    for old, new in swaps:
        if text.count(old) != 1:
            raise SystemExit(f"{old!r} is not in spice/rutmix.spice exactly once")
        text = text.replace(old, new)
    if extra:
        text = text.replace(f".ends {name}", "\n".join(extra) + f"\n.ends {name}")
    return text


def instance_parameters(line):
    return dict(re.findall(r"(\w+)=(\S+)", line))


def records_window(settle, count):
    return settle * RECORD, (settle + count) * RECORD


# LNA

def lna_block(run, code, gain_hi):
    """LNA, pad and RF balun into the mixer's RF pair, LO port terminated, RF stepped at 60 GHz."""
    levels = LNA_LEVELS_DBM[gain_hi]
    label = "lna_high" if gain_hi else "lna_low"
    lines = [line for line in run.chip(code=code, gain_hi=gain_hi, lo_on=False) if not line.startswith("Vrf ")]

    # Envelope steps at record edges, each level read over the second half of its record
    points = ["0 0", f"{LNA_SETTLE:g} {emf_peak(levels[0]):.6g}"]
    windows = []
    for k, level in enumerate(levels):
        begin = LNA_SETTLE + k * RECORD
        if k:
            points += [f"{begin:g} {emf_peak(levels[k - 1]):.6g}", f"{begin + 2e-12:g} {emf_peak(level):.6g}"]
        windows.append((begin + RECORD / 2, begin + RECORD))
    stop = windows[-1][1]
    vectors = ["v(rf_in)", "v(xchip.rf_p)", "v(xchip.rf_n)"]
    lines += [
        f"Venvelope envelope 0 pwl({' '.join(points)} {stop:g} {emf_peak(levels[-1]):.6g})",
        f"Brf rf_src 0 v = v(envelope)*sin(2*pi*{RF_FREQ:g}*time)",
        ".control",
        "save " + " ".join(vectors),
        f"tran 0.5p {stop:g} {windows[0][0] - 2e-12:g} 0.5p",
        f"wrdata {label}.txt " + " ".join(vectors),
        ".endc",
    ]
    run.simulate(label, lines)
    data = run.data(label, vectors)
    t = data["x"]
    rf = data["v(xchip.rf_p)"] - data["v(xchip.rf_n)"]
    pad, out = [], []
    for start, end in windows:
        pad.append(abs(tone(t, data["v(rf_in)"], RF_FREQ, start, end)))
        out.append(abs(tone(t, rf, RF_FREQ, start, end)))

    # The model's pad voltage is linear in the EMF, so gains are taken from that
    r_in = equivalent_resistance(pad[0], emf_peak(levels[0]))
    share = r_in / (r_in + 50)
    drive = np.array([share * emf_peak(level) for level in levels])
    knee, gain = tanh_knee(drive, np.array(out) / drive)
    return {"r_in": r_in, "gain": gain, "limit": gain * knee, "levels": levels, "out": out, "drive": drive}


# Mixer core

def mixer_variant():
    """The chip with the RF balun's primary brought out, and the LNA on a coil of that primary's size."""
    text = (ROOT / "spice/rutmix.spice").read_text()
    balun = [line for line in text.splitlines() if line.startswith("Xbalun_rf lna_out ")]
    if len(balun) != 1:
        raise SystemExit("no single RF balun on lna_out in spice/rutmix.spice")
    size = instance_parameters(balun[0])
    idle = f"Xidle lna_idle vdd_lna coil l={size['l']} f={size['f']} q={size['q']}"
    return rutmix_variant(
        "rutmix_mixer_block", ["rf_drive"],
        swaps=[("Xfront rf_in lna_out ", "Xfront rf_in lna_idle "), ("Xbalun_rf lna_out ", "Xbalun_rf rf_drive ")],
        extra=[idle],
    )


def mixer_lines(run, code):
    (run.dir / "mixer_block.spice").write_text(mixer_variant())
    lines = chip_lines(run.header, run.netlist, code, True, run.vdd_ctrl)
    lines = [line.replace(f"{ROOT}/spice/rutmix.spice", str(run.dir / "mixer_block.spice")) for line in lines]
    lines = [line.replace("Xchip rf_in ", "Xchip rf_drive rf_in ").replace(" rutmix", " rutmix_mixer_block")
             if line.startswith("Xchip ") else line for line in lines]
    # The idle LNA's input stays on its pad and source resistor
    return lines + ["Vrf rf_src 0 0", "Rdrive drive_src rf_drive 50"]


def mixer_block(run, code, rf_peak, lna_limit):
    """RF pair, quad and LO path with the real LO, driven through 50 ohm at the balun's primary."""
    # Drive from the balun's transfer at 60 GHz
    lines = mixer_lines(run, code) + [
        "Vlo lo_src 0 0",
        "Vdrive drive_src 0 dc {vdd} ac 1",
        ".control",
        f"ac lin 1 {RF_FREQ:g} {RF_FREQ:g}",
        "wrdata mixer_ac.txt v(xchip.rf_p) v(xchip.rf_n)",
        ".endc",
    ]
    run.simulate("mixer_ac", lines)
    bases = run.data("mixer_ac", ["v(xchip.rf_p)", "v(xchip.rf_n)"], complex_names=["v(xchip.rf_p)", "v(xchip.rf_n)"])
    transfer = abs(bases["v(xchip.rf_p)"][0] - bases["v(xchip.rf_n)"][0])
    drives = [rf_peak] + [share * MIXER_TOP * lna_limit for share in MIXER_DRIVE_SHARES]
    emfs = [drive / transfer for drive in drives]

    # Stepped drive with the real LO, each step read in each of its records
    small_signal = records_window(MIXER_SETTLE_RECORDS, 1)
    points = ["0 0", f"{RECORD:g} {emfs[0]:.6g}"]
    reads = [[small_signal]]
    begin = small_signal[1]
    for k in range(1, len(emfs)):
        points += [f"{begin:g} {emfs[k - 1]:.6g}", f"{begin + 2e-12:g} {emfs[k]:.6g}"]
        count = STEP_RECORDS if k == 1 else MIXER_STEP_RECORDS
        reads.append([(begin + j * RECORD, begin + (j + 1) * RECORD) for j in range(count)])
        begin += count * RECORD
    stop = reads[-1][-1][1]
    nodes = ["xchip.rf_p", "xchip.rf_n", "xchip.if_tank_p", "xchip.if_tank_n", "xchip.lob_p", "xchip.lob_n", "lo_in"]
    vectors = [f"v({node})" for node in nodes]
    lines = mixer_lines(run, code) + [
        f"Venvelope envelope 0 pwl({' '.join(points)} {stop:g} {emfs[-1]:.6g})",
        f"Bdrive drive_src 0 v = {run.vdd:g} + v(envelope)*sin(2*pi*{RF_FREQ:g}*time)",
        f"Blo lo_src 0 v = {LO_EMF:g}*min(time/{RECORD:g},1)*sin(2*pi*{LO_FREQ:g}*time)",
        ".control",
        "save " + " ".join(vectors),
        f"tran 0.5p {stop:g} {small_signal[0] - 2e-12:g} 0.5p",
        "wrdata mixer.txt " + " ".join(vectors),
        ".endc",
    ]
    run.simulate("mixer", lines)
    data = run.data("mixer", vectors)
    t = data["x"]

    def phasor(a, b, freq, window):
        return tone(t, data[f"v({a})"] - data[f"v({b})"], freq, *window)

    # The RF pair's bases follow a step at once, and the tank is extrapolated to where it settles
    rf = [abs(phasor("xchip.rf_p", "xchip.rf_n", RF_FREQ, windows[-1])) for windows in reads]
    tank_reads = [[phasor("xchip.if_tank_p", "xchip.if_tank_n", IF_FREQ, window) for window in windows]
                  for windows in reads]
    ratio = settling_ratio(tank_reads[1])
    tank = [abs(tank_reads[0][0]), abs(settled_tone(tank_reads[1]))]
    tank += [abs(settled_tone(readings, ratio=ratio)) for readings in tank_reads[2:]]
    lo_quad = abs(phasor("xchip.lob_p", "xchip.lob_n", LO_FREQ, small_signal))
    lo_port = abs(tone(t, data["v(lo_in)"], LO_FREQ, *small_signal))
    conversion = tank[0] / rf[0]
    knee, _ = tanh_knee(np.array(rf[1:]), np.array(tank[1:]) / np.array(rf[1:]), small_signal=conversion)
    return {"rf": rf, "tank": tank, "lo_quad": lo_quad, "lo_port": lo_port, "knee": knee, "conversion": conversion}


# IF tank and buffer

def tank_block(run, code):
    """Two-port from the IF tank to the 100 ohm load, the chip biased with both sources at rest."""
    (run.dir / "tank_block.spice").write_text(rutmix_variant("rutmix_tank_block", ["if_tank_p", "if_tank_n"]))
    lines = chip_lines(run.header, run.netlist, code, True, run.vdd_ctrl)
    lines = [line.replace(f"{ROOT}/spice/rutmix.spice", str(run.dir / "tank_block.spice")) for line in lines]
    lines = [line.replace("Xchip rf_in ", "Xchip if_tank_p if_tank_n rf_in ").replace(" rutmix", " rutmix_tank_block")
             if line.startswith("Xchip ") else line for line in lines]
    # Port 2 is the 100 ohm load
    lines = [line for line in lines if not line.startswith("Rif ")]
    lines += [
        "Vrf rf_src 0 0",
        "Vlo lo_src 0 0",
        f"Vport1 if_tank_p if_tank_n dc 0 ac 1 portnum 1 z0 {LOAD_OHM:g}",
        f"Vport2 if_p if_n dc 0 ac 0 portnum 2 z0 {LOAD_OHM:g}",
        ".control",
        TANK_SWEEP,
        "wrdata tank.txt S_1_1 S_1_2 S_2_1 S_2_2",
        ".endc",
    ]
    run.simulate("tank", lines)
    names = ["S_1_1", "S_1_2", "S_2_1", "S_2_2"]
    data = run.data("tank", names, complex_names=names)
    freq = np.real(data["x"])
    z_in, gains, z_out = [], [], []
    for k in range(len(freq)):
        s = np.array([[data["S_1_1"][k], data["S_1_2"][k]], [data["S_2_1"][k], data["S_2_2"][k]]])
        loaded = loaded_two_port(z_from_s(s, LOAD_OHM), LOAD_OHM)
        z_in.append(loaded[0])
        gains.append(loaded[1])
        z_out.append(loaded[2])
    r, l, c = parallel_rlc(freq, np.array(z_in))
    at_if = int(np.argmin(np.abs(freq - IF_FREQ)))
    r_out = z_out[at_if].real
    return {"r": r, "l": l, "c": c, "r_out": r_out,
            "buffer_gain": open_circuit_gain(gains[at_if], r_out, LOAD_OHM),
            "freq": freq, "z_in": np.array(z_in), "loaded_gain": np.array(gains)}


# Model

def parameters(run, code):
    """Every model parameter from block runs at this code and corner."""
    high = lna_block(run, code, True)
    low = lna_block(run, code, False)
    tank = tank_block(run, code)

    # The mixer is driven at the level that the LNA gives at the chain's RF level
    chain_rf = high["gain"] * high["r_in"] / (high["r_in"] + 50) * emf_peak(RF_DBM)
    mixer = mixer_block(run, code, chain_rf, high["limit"])
    fundamental = switching_fundamental(mixer["lo_quad"], run.temp)
    z_if = tank_impedance(tank["r"], tank["l"], tank["c"], IF_FREQ)
    gm = mixer_transconductance(mixer["conversion"], z_if, fundamental)
    return {
        "r_in_high": high["r_in"], "r_in_low": low["r_in"],
        "lna_gain_high": high["gain"], "lna_gain_low": low["gain"],
        "lna_limit_high": high["limit"], "lna_limit_low": low["limit"],
        "r_lo": equivalent_resistance(mixer["lo_port"], LO_EMF),
        "lo_gain": mixer["lo_quad"] / mixer["lo_port"],
        "mixer_gm": gm, "mixer_limit": gm * mixer["knee"],
        "tank_r": tank["r"], "tank_l": tank["l"], "tank_c": tank["c"],
        "buffer_gain": tank["buffer_gain"], "buffer_r_out": tank["r_out"],
    }


def model_card(values, gain_hi):
    if tuple(values) != MODEL_PARAMETERS:
        raise SystemExit(f"model parameters {sorted(values)} are not the model's {sorted(MODEL_PARAMETERS)}")
    settings = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    return f".model rx rutmix_rx gain_hi={int(gain_hi)} {settings}"


def model_chain(run, values, gain_hi, name="model", rf_dbm=RF_DBM, rf_freq=RF_FREQ, lo_freq=LO_FREQ,
                measure_records=MODEL_MEASURE_RECORDS):
    """The Verilog-A chain with the rx bench's sources and load; returns the IF peak at rf - lo."""
    if not OSDI.exists():
        raise SystemExit(f"{OSDI} is missing; make model builds it")
    if_freq = abs(rf_freq - lo_freq)
    start, stop = records_window(MODEL_SETTLE_RECORDS, measure_records)
    lines = [
        ".control",
        f"pre_osdi {OSDI}",
        ".endc",
        f".temp {run.temp:g}",
        model_card(values, gain_hi),
        "Nrx rf_in lo_in if_p if_n rx",
        "Rif if_p if_n 100",
        "Rrf rf_src rf_in 50",
        "Rlo lo_src lo_in 50",
        f"Brf rf_src 0 v = {emf_peak(rf_dbm):.6g}*min(time/{RECORD:g},1)*sin(2*pi*{rf_freq:g}*time)",
        f"Blo lo_src 0 v = {LO_EMF:g}*min(time/{RECORD:g},1)*sin(2*pi*{lo_freq:g}*time)",
        ".control",
        "save v(if_p) v(if_n)",
        f"tran 0.5p {stop:g} {start - 2e-12:g} 0.5p",
        f"wrdata {name}.txt v(if_p) v(if_n)",
        ".endc",
    ]
    run.simulate(name, lines)
    data = run.data(name, ["v(if_p)", "v(if_n)"])
    return abs(tone(data["x"], data["v(if_p)"] - data["v(if_n)"], if_freq, start, stop))


def main():
    run = Run()
    code = trimmed_code(run)

    values = parameters(run, code)
    for name, value in values.items():
        print(f"model_{name} = {value:.5g}")

    emf = emf_peak(RF_DBM)
    model_gain = conversion_gain_db(model_chain(run, values, True), emf)
    transistor_gain = conversion_gain_db(chain(run, code, True)["out"], emf)
    print(f"model_gain_db = {model_gain:.4g}")
    print(f"gain_high_db = {transistor_gain:.4g}")
    print(f"gain_error_db = {abs(model_gain - transistor_gain):.4g}")


if __name__ == "__main__":
    main()
