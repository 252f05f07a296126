"""Layout of lna: kit PCells placed and wired in KLayout, written as build/lna.gds."""
import argparse
import pathlib

from drawing import PIN, TRACK, Drawing, Mim, Npn, Resistor, legs, riser, shapes, tap, track

# Every size comes from the schematic's netlist, so a retune is one line in
# xschem/lna.sch. The floorplan below moves with the devices' outlines.
NETLIST = pathlib.Path("build/lna.spice")
UNITS = {"Q1": 4, "Qmain": 2, "Qtwin": 10, "Q3": 8, "Q4": 8}

# Floorplan: the centre line is x = 0, the cascode row's emitters y = 0
GAP = 0.35                  # between the pSD of neighbouring HBT cells
Q1_Y = -10.0
N1_Y = -4.6                 # Metal3 track of Q1's collectors and the cascode emitters
ROUTE_Y = 5.5               # Metal4 of vcas and twin out to their capacitors
STAGE2_ROWS = 8.0           # Q3 emitters to Q4 emitters
N3_RISE = 4.3               # Q3 emitters to the n3 track
CAP_CLEAR = 0.4             # Metal5 between a plate and a foreign stack
RES_CLEAR = 0.5             # resistor outline to an HBT cell (pSD and EXTBlock rules)
MARGIN = 1.5                # around the devices, to the supply spines
SPINE_W = 1.5


def read_devices(path):
    """Instance name (without the X) to its parameters, from the lna subcircuit."""
    devices = {}
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "lna"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].startswith("X"):
            params = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words if "=" not in w]
            devices[words[0][1:]] = {"model": plain[-1], **params}
    for prefix, count in UNITS.items():
        found = [name for name in devices if name.startswith(prefix) and devices[name]["model"] == "npn13G2"]
        if len(found) != count:
            raise SystemExit(f"{path}: {len(found)} units {prefix}*, the floorplan has {count}")
    return devices


def nx(devices, prefix):
    sizes = {int(devices[name]["Nx"]) for name in devices if name.startswith(prefix)}
    if len(sizes) != 1:
        raise SystemExit(f"units {prefix}* differ in Nx: {sorted(sizes)}")
    return sizes.pop()


def extent(d, emitters):
    """The outline of an npn13G2 cell about its emitters' centre."""
    cell = d.device(f"npn13G2_nx{emitters}", "npn13G2", {"Nx": emitters})
    middle = shapes(d, cell, "Metal2")[0].center().x
    return cell.dbbox().moved(-middle, 0)


def pitch(d, emitters):
    return extent(d, emitters).width() + GAP


def row(d, emitters, count, y, centre=0.0, step=None):
    step = step or pitch(d, emitters)
    return [Npn(d, emitters, centre + (k - (count - 1) / 2) * step, y) for k in range(count)]


def resistor(d, devices, name, x, y):
    return Resistor(d, devices[name]["w"], devices[name]["l"], x, y)


def mim_size(d, devices, name):
    """The Metal5 outline of a capacitor's cell, placed at the origin."""
    cell = d.device(f"cmim_w{devices[name]['w']}_l{devices[name]['l']}", "cmim",
                    {"w": devices[name]["w"], "l": devices[name]["l"]})
    return shapes(d, cell, "Metal5")[0]


def mim(d, devices, name, x, y):
    return Mim(d, devices[name]["w"], devices[name]["l"], x, y)


def bar(d, layer, first, last, y0, y1):
    d.rect(layer, first.left, y0, last.right, y1)


def join_down(d, devices_row, track_y):
    """Metal2 legs from each emitter plate down to a Metal3 track: returns their x spans."""
    spans = []
    for device in devices_row:
        for left, right in legs(device.e):
            d.rect("Metal2", left, device.e.center().y, right, track_y - TRACK / 2)
            spans.append((left, right))
    return spans


def join_up(d, devices_row, track_y):
    """Collector risers up to a Metal3 track: returns their x spans."""
    spans = []
    for device in devices_row:
        column, end = riser(d, device.c, +1)
        d.rect("Metal2", column - 0.45, end, column + 0.45, track_y + TRACK / 2)
        spans.append((column - 0.45, column + 0.45))
    return spans


def land(d, track_y, spans):
    """Via2 onto a track, one array where Metal2 columns touch or nearly do."""
    merged = []
    for left, right in sorted(spans):
        if merged and left < merged[-1][1] + 0.6:
            merged[-1][1] = max(merged[-1][1], right)
        else:
            merged.append([left, right])
    for left, right in merged:
        d.via("Via2", left, track_y - TRACK / 2, right, track_y + TRACK / 2)


def cascode_row(d, devices):
    """Five twin units, the two main cascode units and five twin units, emitters on n1."""
    emitters = nx(devices, "Qtwin")
    if nx(devices, "Qmain") != emitters:
        raise SystemExit("the twin and main cascode units must share one slot size")
    slots = row(d, emitters, 12, 0.0)
    left, main, right = slots[:5], slots[5:7], slots[7:]
    track(d, N1_Y, slots[0].e.left, slots[-1].e.right)
    # The trim sweep probes n1 by name, and under a layout fault only labelled nets keep theirs
    d.label("n1", 0.0, N1_Y, "Metal3")

    # base bars: twin on each side, vcas in the middle
    strip = main[0].b
    for group in (left, right):
        bar(d, "Metal1", group[0].b, group[-1].b, strip.bottom, strip.top)
    bar(d, "Metal1", main[0].b, main[-1].b, strip.bottom, strip.top)

    # The twin halves meet on a Metal4 bridge under the main cascode, and the
    # twin net leaves upwards through the gap right of it; vcas leaves through
    # the gap on the left. Both gaps hold no Metal1 of the devices.
    gap = (main[-1].x + right[0].x) / 2
    column, end = riser(d, left[-1].b, -1)
    low = end - 0.55
    d.stack("Metal2", "Metal4", column - 0.45, low, column + 0.45, end)
    d.rect("Metal1", gap - 0.45, strip.bottom, right[0].b.left, strip.top)
    d.rect("Metal1", gap - 0.45, low, gap + 0.45, strip.top)
    d.stack("Metal1", "Metal4", gap - 0.45, low, gap + 0.45, end)
    d.rect("Metal4", column - 0.45, low, gap + 0.45, end)
    d.rect("Metal4", gap - 0.45, low, gap + 0.45, ROUTE_Y + 0.5)

    d.rect("Metal1", -gap - 0.45, strip.bottom, main[0].b.left, strip.top)
    d.stack("Metal1", "Metal4", -gap - 0.45, strip.bottom, -gap + 0.45, strip.bottom + 0.9)
    d.rect("Metal4", -gap - 0.45, strip.bottom, -gap + 0.45, ROUTE_Y + 0.5)

    # collector bars: vdd_lna over the twins, c1 over the main cascode kept to the strips
    collector = main[0].c
    for group in (left, right):
        bar(d, "Metal1", group[0].c, group[-1].c, collector.bottom, collector.bottom + 0.9)
    bar(d, "Metal1", main[0].c, main[-1].c, collector.bottom, collector.top)
    return {"left": left, "main": main, "right": right, "gap": gap, "legs": join_down(d, slots, N1_Y)}


def input_stage(d, devices, cascode):
    """Q1's units under the main cascode, with their base feed and the input capacitor."""
    units = row(d, nx(devices, "Q1"), 4, Q1_Y)
    land(d, N1_Y, cascode["legs"] + join_up(d, units, N1_Y))
    strip = units[0].b
    bar(d, "Metal1", units[0].b, units[-1].b, strip.bottom, strip.top)

    # e1: the plates joined at their full height and run out to the pin
    plate = units[0].e
    e1_x = units[-1].x + 6.5
    d.rect("Metal2", plate.left, plate.bottom, e1_x, plate.top)
    d.pin("e1", "Metal2", e1_x, Q1_Y)

    # b1 pin right under the bar, Rfeed1 beside it to vb_q1
    bottom = units[0].outline.bottom
    b1_y = bottom - PIN / 2 - 0.2
    d.rect("Metal1", -0.5, b1_y, 0.5, strip.top)
    d.pin("b1", "Metal1", 0.0, b1_y)
    feed_x = units[2].b.center().x
    feed_l = float(devices["Rfeed1"]["l"]) * 1e6
    feed = resistor(d, devices, "Rfeed1", feed_x, bottom - RES_CLEAR - 0.61 - feed_l)
    d.rect("Metal1", feed.high.left, feed.high.bottom, feed.high.right, strip.top)
    vb_y = feed.low.bottom - PIN / 2 - 1.0
    d.rect("Metal1", feed.low.left, vb_y, feed.low.right, feed.low.top)
    d.pin("vb_q1", "Metal1", feed.low.center().x, vb_y)

    # Cin left of the row, rf on its top plate and rf_c on its bottom plate
    plate = mim_size(d, devices, "Cin")
    x = units[0].outline.left - 8.0 - plate.right
    y = Q1_Y - 5.0 - plate.height() / 2 - plate.bottom
    cin = mim(d, devices, "Cin", x, y)
    middle = cin.top.center().y
    d.rect("TopMetal1", cin.top.left - 4.0, middle - 1.0, cin.top.left + 1.0, middle + 1.0)
    d.pin("rf", "TopMetal1", cin.top.left - 3.0, middle)
    d.rect("Metal5", cin.bottom.right - 1.0, middle - 1.0, cin.bottom.right + 4.5, middle + 1.0)
    d.pin("rf_c", "Metal5", cin.bottom.right + 3.5, middle)
    return min(cin.bottom.bottom, vb_y - PIN / 2)


def interstage(d, devices, cascode):
    """c1 from the main collectors to Rload1, Ccouple's top plate and its pin."""
    main = cascode["main"]
    collector = main[0].c
    # c1 pin stacked on the collector bar, TopMetal1 from it onto Ccouple
    d.pin("c1", "Metal1", 0.0, collector.bottom + PIN / 2)
    stack_top = collector.bottom + PIN
    plate = mim_size(d, devices, "Ccouple")
    x = -plate.center().x
    y = stack_top + CAP_CLEAR - plate.bottom
    couple = mim(d, devices, "Ccouple", x, y)
    d.rect("TopMetal1", -1.0, collector.bottom, 1.0, couple.top.bottom + 1.0)

    # Rload1 left of Ccouple, its c1 head on the collector bar's end
    width = float(devices["Rload1"]["w"]) * 1e6
    load = resistor(d, devices, "Rload1", couple.bottom.left - 0.8 - width, main[0].outline.top + RES_CLEAR + 0.61)
    d.rect("Metal1", load.low.right - 0.6, collector.bottom, main[0].c.left, collector.top)
    d.rect("Metal1", load.low.right - 0.6, collector.bottom, load.low.right, load.low.top)
    return couple, load


def second_stage(d, devices, couple, load):
    """Q3 above Ccouple with its feed and degeneration, Q4 above Q3, Rload2 and the out pin."""
    y3 = max(couple.bottom.top + 3.4, load.outline.top + RES_CLEAR - extent(d, nx(devices, "Q3")).bottom)
    q3 = row(d, nx(devices, "Q3"), 8, y3)
    y4 = y3 + STAGE2_ROWS
    q4 = row(d, nx(devices, "Q4"), 8, y4)
    n3 = y3 + N3_RISE
    land(d, n3, join_up(d, q3, n3) + join_down(d, q4, n3))
    track(d, n3, q4[0].e.left, q4[-1].e.right)
    cell_bottom = q3[0].outline.bottom

    # b3: Ccouple's bottom plate straight up into the base bar
    strip = q3[0].b
    bar(d, "Metal1", q3[0].b, q3[-1].b, strip.bottom, strip.top)
    # The stack's upper metals stop under the strip and Metal1 alone goes on,
    # since Metal2 level with the strip would lie 0.235 um from the wide emitter bar (M2.e).
    d.stack("Metal1", "Metal5", -1.0, couple.bottom.top - 0.5, 1.0, strip.bottom)
    d.rect("Metal1", -1.0, couple.bottom.top - 0.5, 1.0, strip.top)

    # Rfeed3 right of Ccouple, up into the base bar, vb_q3 pin below it
    feed_l = float(devices["Rfeed3"]["l"]) * 1e6
    feed = resistor(d, devices, "Rfeed3", couple.bottom.right + 1.2, cell_bottom - RES_CLEAR - 0.61 - feed_l)
    d.rect("Metal1", feed.high.left, feed.high.bottom, feed.high.right, strip.top)
    vb_x = max(feed.low.center().x, couple.top.right + 1.64 + PIN / 2 + 0.1)
    vb_y = feed.low.bottom - PIN / 2 - 0.5
    d.rect("Metal1", feed.low.left, feed.low.bottom, vb_x, feed.low.top)
    d.rect("Metal1", vb_x - 0.5, vb_y, vb_x + 0.5, feed.low.top)
    d.pin("vb_q3", "Metal1", vb_x, vb_y)

    # e3: the plates joined, down between two units to Rdegen3
    plate = q3[0].e
    bar(d, "Metal2", q3[0].e, q3[-1].e, plate.bottom, plate.top)
    degen_l = float(devices["Rdegen3"]["l"]) * 1e6
    degen = resistor(d, devices, "Rdegen3", feed.outline.right + 1.5, cell_bottom - RES_CLEAR - 0.61 - degen_l)
    middle = degen.high.center().x
    gaps = [(a.e.right + b.e.left) / 2 for a, b in zip(q3, q3[1:])]
    drop = min(gaps, key=lambda x: abs(x - middle))
    d.rect("Metal2", drop - 0.5, degen.high.bottom, drop + 0.5, plate.top)
    d.via("Via1", degen.high.left + 0.2, degen.high.bottom, degen.high.right - 0.2, degen.high.top)

    # Q4: vcas bar under the bases, out bar over the collectors
    strip = q4[0].b
    bar(d, "Metal1", q4[0].b, q4[-1].b, strip.bottom, strip.top)
    collector = q4[0].c
    bar(d, "Metal1", q4[0].c, q4[-1].c, collector.bottom, collector.top + 0.25)
    width = float(devices["Rload2"]["w"]) * 1e6
    load2 = resistor(d, devices, "Rload2", 1.0, q4[0].outline.top + RES_CLEAR + 0.61)
    d.rect("Metal1", load2.low.left + width / 2 - 0.5, collector.bottom, load2.low.left + width / 2 + 0.5,
           load2.low.top)
    d.pin("out", "Metal1", -2.0, collector.top + PIN / 2)
    return {"q3": q3, "q4": q4, "degen": degen, "load2": load2, "vcas_y": strip.center().y,
            "edge": q4[-1].outline.right}


def bypass(d, devices, cascode, stage2):
    """Ccascode on the left and Ctwin on the right, above the twins and beside stage 2."""
    inner = stage2["edge"] + 0.3 + PIN + CAP_CLEAR
    caps = {}
    for name, side in (("Ccascode", -1), ("Ctwin", 1)):
        plate = mim_size(d, devices, name)
        y = ROUTE_Y + 1.0 + CAP_CLEAR - plate.bottom
        x = inner - plate.left if side > 0 else -inner - plate.right
        caps[name] = mim(d, devices, name, x, y)

    # vcas and twin along Metal4 to a stack under the plate's inner corner
    for name, net, side in (("Ccascode", "vcas", -1), ("Ctwin", "twin", 1)):
        cap = caps[name]
        corner = cap.top.left if side > 0 else cap.top.right
        x = corner + side * (PIN / 2 - 0.05)
        d.rect("Metal4", side * (cascode["gap"] - 0.45), ROUTE_Y - 0.5, x, ROUTE_Y + 0.5)
        d.pin(net, "Metal4", x, ROUTE_Y)
        d.rect("TopMetal1", x - PIN / 2, ROUTE_Y - PIN / 2, x + PIN / 2, cap.top.bottom + 1.0)

    # Q4's bases into Ccascode's top plate from the right
    cap = caps["Ccascode"]
    x = -stage2["edge"] - 0.3 - PIN / 2
    y = stage2["vcas_y"]
    q4 = stage2["q4"]
    d.rect("Metal1", x, q4[0].b.bottom, q4[0].b.left, q4[0].b.top)
    d.stack("Metal1", "TopMetal1", x - PIN / 2, y - PIN / 2, x + PIN / 2, y + PIN / 2)
    d.rect("TopMetal1", cap.top.right - 1.0, y - PIN / 2, x + PIN / 2, y + PIN / 2)

    # Rdegen3 to Ctwin's bottom plate, which is vss
    cap = caps["Ctwin"]
    degen = stage2["degen"]
    x = cap.bottom.left + CAP_CLEAR - PIN
    d.rect("Metal1", degen.low.left, degen.low.bottom - 0.6, x + PIN / 2, degen.low.top)
    d.stack("Metal1", "Metal5", x, degen.low.top - PIN, x + PIN, degen.low.top)
    d.rect("Metal5", x, degen.low.top - PIN, cap.bottom.left + 0.5, degen.low.top)
    return caps


def supplies(d, cascode, load, stage2, caps, bottom):
    """vdd_lna spines and top bar inside a vss ring with substrate ties."""
    outer = max(caps["Ctwin"].bottom.right, cascode["right"][-1].outline.right, -caps["Ccascode"].bottom.left)
    vdd_x = outer + MARGIN + SPINE_W / 2
    vss_x = vdd_x + SPINE_W + 1.0
    top = max(caps["Ctwin"].bottom.top, caps["Ccascode"].bottom.top, stage2["load2"].high.top)
    vdd_y = top + MARGIN + SPINE_W / 2
    vss_top = vdd_y + SPINE_W + 1.0
    vss_bottom = bottom - MARGIN - SPINE_W / 2
    collector = cascode["main"][0].c

    # vdd_lna: spines from the twin collector bars up to the top bar
    half = SPINE_W / 2
    for side in (-1, 1):
        x = side * vdd_x
        d.via("Via1", x - half, collector.bottom, x + half, vdd_y - half)
        group = cascode["left"] if side < 0 else cascode["right"]
        far = group[0].c if side < 0 else group[-1].c
        edge = far.left if side < 0 else far.right
        d.rect("Metal1", x, collector.bottom, edge, collector.bottom + 0.9)
    d.via("Via1", -vdd_x - half, vdd_y - half, vdd_x + half, vdd_y + half)
    load2 = stage2["load2"]
    d.rect("Metal1", load2.high.left, load2.high.bottom, load2.high.right, vdd_y)
    d.pin("vdd_lna", "Metal2", load2.high.right + 8.0, vdd_y)
    # Rload1's supply head along Metal2 to the left spine
    d.via("Via1", load.high.left, load.high.bottom, load.high.right, load.high.top)
    d.rect("Metal2", -vdd_x, load.high.bottom - 0.2, load.high.right, load.high.top + 0.2)

    # vss ring, filled with Via1, with a tie every 10 um
    for side in (-1, 1):
        x = side * vss_x
        d.via("Via1", x - half, vss_bottom + half, x + half, vss_top - half)
        for k in range(int((vss_top - vss_bottom) // 10) + 1):
            tap(d, x, vss_bottom + 2.0 + k * 10)
    for y in (vss_bottom, vss_top):
        d.via("Via1", -vss_x - half, y - half, vss_x + half, y + half)
        for k in range(int(2 * vss_x // 10)):
            tap(d, -vss_x + 5.0 + k * 10, y)
    d.pin("vss", "Metal2", -10.0, vss_bottom)

    # the capacitors' bottom plates out to the ring on Metal5
    for cap, side in ((caps["Ccascode"], -1), (caps["Ctwin"], 1)):
        middle = cap.bottom.center().y
        edge = cap.bottom.left if side < 0 else cap.bottom.right
        d.rect("Metal5", edge - side * 0.5, middle - 2.0, side * (vss_x + half), middle + 2.0)
        d.stack("Metal2", "Metal5", side * vss_x - half, middle - 2.0, side * vss_x + half, middle + 2.0)


def build(d, devices):
    cascode = cascode_row(d, devices)
    bottom = input_stage(d, devices, cascode)
    couple, load = interstage(d, devices, cascode)
    stage2 = second_stage(d, devices, couple, load)
    caps = bypass(d, devices, cascode, stage2)
    supplies(d, cascode, load, stage2, caps, bottom)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    args = parser.parse_args()
    d = Drawing("lna")
    build(d, read_devices(args.netlist))
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    d.write(args.gds)


if __name__ == "__main__":
    main()
