"""stress bench: code 15, RF at -10 dBm, LO on, both ranges; largest HBT collector-emitter voltage."""
from chain import ROOT, RECORD, Run
from rutmix.measure import worst
from rutmix.netlist import hbt_terminals, vce_expression

RF_DBM = -10
SETTLE = 10
MEASURE = 2


def main():
    run = Run()
    text = open(run.netlist).read() + (ROOT / "spice/rutmix.spice").read_text()
    found = hbt_terminals(text, ["Xchip rf_in lo_in if_p if_n trim0 trim1 trim2 trim3 gain_hi auto_zero far_top higher vdd_lna vdd vdd_ctrl 0 rutmix"])
    # the drawn core's end dummies have every terminal on vss
    hbts = [(path, c, e, vce_expression(c, e)) for path, c, e in found if vce_expression(c, e)]
    if not hbts:
        raise SystemExit("no HBT found under the chip")
    peaks = {}
    for gain_hi in (True, False):
        name = "stress_high" if gain_hi else "stress_low"
        lines = run.chip(code=15, gain_hi=gain_hi, rf_dbm=RF_DBM)
        nodes = dict.fromkeys(node for _, c, e, _ in hbts for node in (c, e) if node not in ("0", "gnd"))
        lines += [".control", "save " + " ".join(f"v({node})" for node in nodes)]
        lines.append(f"tran 0.5p {(SETTLE + MEASURE) * RECORD:g} {SETTLE * RECORD:g} 0.5p")
        for k, (_, _, _, vce) in enumerate(hbts):
            lines.append(f"let vce{k} = {vce}")
            lines.append(f"meas tran peak{k} max vce{k}")
            lines.append(f"echo {k} $&peak{k} >> {name}.txt")
        lines.append(".endc")
        (run.dir / f"{name}.txt").write_text("")
        run.simulate(name, lines)
        rows = (run.dir / f"{name}.txt").read_text().split()
        if len(rows) != 2 * len(hbts):
            raise SystemExit(f"{name}: {len(rows) // 2} of {len(hbts)} HBTs measured")
        for k in range(len(hbts)):
            peaks[f"{name}:{hbts[k][0]}"] = float(rows[2 * k + 1])
    where, value = worst(peaks, "max")
    print(f"worst HBT {where}")
    print(f"vce_max_v = {value:.4g}")


if __name__ == "__main__":
    main()
