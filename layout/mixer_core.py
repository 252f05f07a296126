"""Layout of mixer_core: kit PCells placed and wired in KLayout, written as build/mixer_core.gds."""
import argparse
import pathlib

from drawing import TRACK, Drawing, Npn, box, legs, mos, riser, shapes, tap, track

# Floorplan: the centre line is x = 0
PITCH = 8.9                                       # quad slots: 8.55 of cell and 0.35 between pSD
SLOTS = [(k - 2.5) * PITCH for k in range(6)]     # dummy Q1 Q3 Q2 Q4 dummy
PAIR_X = 8.0                                      # RF pair and LO buffer, either side of the line
QUAD_Y, LO_Y, RF_Y, REF_Y = 0.0, 10.2, -14.5, -28.5
TAIL_Y = 15.0                                     # bottom of MTAIL's active
LOB_Y = 5.0
OUT_N_Y, OUT_P_Y, X_P_Y, X_N_Y = -5.0, -6.0, -7.5, -9.0
SPINE_X, SPINE_W = 28.5, 1.5
BOTTOM_Y = REF_Y - 8.75                           # centre of the bottom vss bar


def quad(d, wiring):
    """Dummy Q1 Q3 Q2 Q4 dummy in one row, bases up towards the LO buffer."""
    out_tracks = {"out_n": OUT_N_Y, "out_p": OUT_P_Y}
    x_tracks = {"x_p": X_P_Y, "x_n": X_N_Y}
    for x, nets in zip(SLOTS, wiring):
        device = Npn(d, 2, x, QUAD_Y, flip=True)
        if nets is None:
            dummy_ties(d, device)
            continue
        _device, collector, emitter = nets
        # collector down to its out track, every column as long
        column, end = riser(d, device.c, -1)
        d.rect("Metal2", column - 0.45, end, column + 0.45, OUT_P_Y - TRACK / 2)
        d.via("Via2", column - 0.45, out_tracks[collector] - TRACK / 2, column + 0.45, out_tracks[collector] + TRACK / 2)
        # emitter legs down to its x track, every leg to the lowest track
        for left, right in legs(device.e):
            d.rect("Metal2", left, device.e.center().y, right, X_N_Y - TRACK / 2)
            d.via("Via2", left, x_tracks[emitter] - TRACK / 2, right, x_tracks[emitter] + TRACK / 2)
        # base up to its LO track
        column, end = riser(d, device.b, +1)
        d.rect("Metal2", column - 0.45, end, column + 0.45, LOB_Y + TRACK / 2)
        d.via("Via2", column - 0.45, LOB_Y - TRACK / 2, column + 0.45, LOB_Y + TRACK / 2)
    # out tracks across all four, x tracks over the three devices that each joins
    for y in (OUT_N_Y, OUT_P_Y):
        track(d, y, SLOTS[1] - 2.0, SLOTS[4] + 2.0)
    track(d, X_P_Y, SLOTS[1] - 2.0, SLOTS[3] + 2.0)
    track(d, X_N_Y, SLOTS[2] - 2.0, SLOTS[4] + 2.0)


def dummy_ties(d, device):
    """Collector, base and emitter of an end dummy to the vss spine beside it."""
    side = 1 if device.x > 0 else -1
    spine = side * (SPINE_X - SPINE_W / 2)
    for strip in (device.c, device.b):
        d.rect("Metal1", strip.right if side > 0 else strip.left, strip.bottom, spine, strip.top)
    d.rect("Metal2", device.e.right if side > 0 else device.e.left, device.e.center().y - 0.3,
           spine, device.e.center().y + 0.3)


def pairs(d):
    """RF pair below the quad and LO buffer above it, each mirrored about the centre line."""
    for side, rf, e, lo, lob in ((-1, "rf_p", "e_p", "lo_p", "lob_p"), (1, "rf_n", "e_n", "lo_n", "lob_n")):
        x = side * PAIR_X

        # RF pair: collector up to its x track, stubs as long on both sides
        device = Npn(d, 4, x, RF_Y)
        column, end = riser(d, device.c, +1)
        d.rect("Metal2", column - 0.45, end, column + 0.45, X_P_Y + TRACK / 2)
        own = X_P_Y if side < 0 else X_N_Y
        d.via("Via2", column - 0.45, own - TRACK / 2, column + 0.45, own + TRACK / 2)
        # base down to the RF pin just below
        column, end = riser(d, device.b, -1)
        d.rect("Metal2", column - 0.45, end, column + 0.45, RF_Y - 4.5)
        d.pin(rf, "Metal2", column, RF_Y - 4.5)
        # The emitter plate runs straight out to the degeneration pin: every fF
        # here detunes the degeneration coil and costs conversion gain.
        outside = x + side * 6.5
        edge = device.e.right if side > 0 else device.e.left
        d.rect("Metal2", edge - side * 0.1, RF_Y - 0.3, outside, RF_Y + 0.3)
        d.pin(e, "Metal2", outside, RF_Y)

        # LO buffer, collector down to the LO track of its quad bases
        device = Npn(d, 4, x, LO_Y, flip=True)
        column, end = riser(d, device.c, -1)
        d.rect("Metal2", column - 0.45, end, column + 0.45, LOB_Y - TRACK / 2)
        d.via("Via2", column - 0.45, LOB_Y - TRACK / 2, column + 0.45, LOB_Y + TRACK / 2)
        inner = side * (SLOTS[3] - 0.8)
        track(d, LOB_Y, side * 16.5, inner)
        d.pin(lob, "Metal3", side * 15.5, LOB_Y)
        # base up and out on Metal4 to the LO pin
        column, end = riser(d, device.b, +1)
        top = end + 0.55
        d.stack("Metal2", "Metal4", column - 0.45, end, column + 0.45, top)
        d.rect("Metal4", column, end, side * 17.0, top)
        d.pin(lo, "Metal4", side * 17.0, (end + top) / 2)
        # emitter legs up into the tail band of MTAIL
        for left, right in legs(device.e):
            d.rect("Metal2", left, device.e.center().y, right, TAIL_Y + 4.4)


def tail(d):
    """MTAIL across the centre line with MREF beside it, gates joined along the top."""
    cell, strips, gates = mos(d, "nmos_tail", "390u", "0.5u", 39)
    left = -cell.dbbox().width() / 2
    d.place(cell, left, TAIL_Y)
    mirror, mirror_strips, mirror_gates = mos(d, "nmos_ref", "20u", "0.5u", 2)
    ref_left = left + cell.dbbox().width() + 1.0
    d.place(mirror, ref_left, TAIL_Y)

    tail_band = (TAIL_Y + 1.0, TAIL_Y + 4.4)
    vss_band = (TAIL_Y + 5.6, TAIL_Y + 9.0)
    d.rect("Metal2", left, tail_band[0], -left, tail_band[1])
    d.rect("Metal2", -SPINE_X, vss_band[0], SPINE_X, vss_band[1])

    def finger_via(strip, offset, band):
        middle = strip.center().x + offset
        d.via("Via1", middle - 0.105, band[0], middle + 0.105, band[1], side=0.01)

    # MTAIL: even fingers are sources, odd ones drains
    for index, strip in enumerate(strips):
        finger_via(strip, left, vss_band if index % 2 == 0 else tail_band)
    # MREF: sources to vss, the drain up into the gate bar
    for index, strip in enumerate(mirror_strips):
        if index % 2 == 0:
            finger_via(strip, ref_left, vss_band)
        else:
            middle = strip.center().x + ref_left
            d.rect("Metal1", middle - 0.08, TAIL_Y + 9.9, middle + 0.08, TAIL_Y + 10.5)

    # gate bar in GatPoly with a row of contacts under a Metal1 bar
    first = min(g.left for g in gates) + left
    last = max(g.right for g in mirror_gates) + ref_left
    d.rect("GatPoly", first, TAIL_Y + 10.1, last, TAIL_Y + 10.7)
    x = first + 0.15
    while x + 0.16 <= last - 0.15:
        d.rect("Cont", x, TAIL_Y + 10.32, x + 0.16, TAIL_Y + 10.48)
        x += 0.4
    d.rect("Metal1", first, TAIL_Y + 10.27, 24.5, TAIL_Y + 10.53)
    d.pin("i_lo", "Metal1", 23.5, TAIL_Y + 10.4)

    # substrate ties above the gates
    d.rect("Metal1", -SPINE_X, TAIL_Y + 11.3, 21.0, TAIL_Y + 12.1)
    for x in (-15.0, -5.0, 5.0, 15.0):
        tap(d, x, TAIL_Y + 11.7)


def reference(d):
    """QREF with RREF and RSER below the RF pair, on the centre line."""
    device = Npn(d, 1, 0.0, REF_Y)
    # collector and base joined on the left: i_rf
    wrap = -1.7, -1.3
    d.rect("Metal1", wrap[0], device.b.bottom, wrap[1], device.c.top)
    d.rect("Metal1", wrap[0], device.c.bottom, device.c.left + 0.1, device.c.top)
    d.rect("Metal1", wrap[0], device.b.bottom, device.b.left + 0.1, device.b.top)

    # RREF from the emitter to vss, on the right
    resistor = d.device("rppd_ref", "rppd", {"w": "2u", "l": "2.8u", "b": 0})
    origin = 5.0, REF_Y - 1.4
    d.place(resistor, *origin)
    low, high = [box(b.left + origin[0], b.bottom + origin[1], b.right + origin[0], b.top + origin[1])
                 for b in sorted(shapes(d, resistor, "Metal1"), key=lambda b: b.bottom)]
    d.rect("Metal2", device.e.center().x, REF_Y - 0.3, high.center().x + 0.5, REF_Y + 0.3)
    d.rect("Metal2", high.center().x - 0.5, REF_Y - 0.3, high.center().x + 0.5, high.top)
    d.via("Via1", high.left, high.bottom, high.right, high.top)
    d.rect("Metal1", low.center().x - 0.5, BOTTOM_Y, low.center().x + 0.5, low.top)

    # RSER from i_rf to the vb_rf pin, on the left
    resistor = d.device("rppd_ser", "rppd", {"w": "2u", "l": "1.4u", "b": 0})
    origin = -7.0, REF_Y - 0.7
    d.place(resistor, *origin)
    low, high = [box(b.left + origin[0], b.bottom + origin[1], b.right + origin[0], b.top + origin[1])
                 for b in sorted(shapes(d, resistor, "Metal1"), key=lambda b: b.bottom)]
    d.rect("Metal1", -12.5, high.bottom, wrap[1], high.top)
    d.pin("i_rf", "Metal1", -12.5, high.center().y)
    d.rect("Metal1", low.center().x - 0.5, REF_Y - 5.5, low.center().x + 0.5, low.top)
    d.pin("vb_rf", "Metal1", low.center().x, REF_Y - 5.5)


def supplies(d):
    """vss spines at both sides, the bottom bar with the vss pin, and the vdd strap."""
    top = TAIL_Y + 12.1
    for side in (-1, 1):
        x = side * SPINE_X
        d.via("Via1", x - SPINE_W / 2, BOTTOM_Y - 0.75, x + SPINE_W / 2, top)
        for y in range(-30, 21, 10):
            tap(d, x, y)
    d.via("Via1", -SPINE_X + SPINE_W / 2, BOTTOM_Y - 0.75, SPINE_X - SPINE_W / 2, BOTTOM_Y + 0.75)
    for x in (-15.0, 0.0, 15.0):
        tap(d, x, BOTTOM_Y)
    d.pin("vss", "Metal2", 12.0, BOTTOM_Y)
    # No device of the core is on vdd. The strap carries it across for the
    # loads of the level above, and gives the port its pin.
    d.rect("TopMetal2", -SPINE_X, TAIL_Y + 14.0, SPINE_X, TAIL_Y + 17.0)
    d.label("vdd", 0.0, TAIL_Y + 15.5)


# The quad slots, left to right, as (device, collector, emitter). The bases of
# the left half meet lob_p and those of the right half lob_n on the LO track
# above, so the slot also sets a device's LO phase.
QUAD = [None, ("Q1", "out_p", "x_p"), ("Q3", "out_n", "x_n"),
        ("Q2", "out_n", "x_p"), ("Q4", "out_p", "x_n"), None]


def build(d, wiring=QUAD):
    quad(d, wiring)
    track(d, OUT_N_Y, -17.5, SLOTS[1])
    d.pin("out_n", "Metal3", -17.5, OUT_N_Y)
    track(d, OUT_P_Y, SLOTS[4], 17.5)
    d.pin("out_p", "Metal3", 17.5, OUT_P_Y)
    pairs(d)
    tail(d)
    reference(d)
    supplies(d)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=pathlib.Path)
    target = parser.parse_args().gds
    d = Drawing("mixer_core")
    build(d)
    target.parent.mkdir(parents=True, exist_ok=True)
    d.write(target)


if __name__ == "__main__":
    main()
