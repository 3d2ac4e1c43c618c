#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Drawing, Kit, Mos  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# tank buses on TopMetal1, either side of the centre column
BUS = (22.0, 25.0)

# varactor gate bias on Metal4 above the vdd rail
VVAR = (1.6, 2.6)


def supply_taps(d, kit, kind, x0, y0, x1, y1):
    """A row of 1 um ties along a strip, joined on Metal1."""
    tie = kit.cell(kind, w="1u", l="1u")
    count = max(1, int((x1 - x0 + 1.0) // 2.0))
    step = (x1 - x0 - 1.0) / max(1, count - 1) if count > 1 else 0.0
    for k in range(count):
        d.place(tie, x0 + k * step, y0)
    d.rect("Metal1", x0 + 0.08, y0 + 0.03, x1 - 0.08, y0 + 0.97)


def tie_column(d, kit, x, y0, y1):
    """ptap1 ties up a column, on one Metal1 strip."""
    tie = kit.cell("ptap1", w="1u", l="1u")
    count = max(1, int((y1 - y0) // 3.0) + 1)
    step = (y1 - y0 - 1.0) / max(1, count - 1)
    for k in range(count):
        d.place(tie, x, y0 + k * step)
    d.rect("Metal1", x + 0.08, y0 + 0.03, x + 0.92, y1 - 0.03)


def pair_halves(d, kit, kind, w, l, ng, y, gap):
    """A pair's four halves as A B B A, A gated on top, with their roles and top, left and right edges."""
    width = ng * (l + 0.38) + 0.3
    xs = [-(2 * width + 1.5 * gap), -(width + 0.5 * gap), 0.5 * gap, width + 1.5 * gap]
    roles = ["A", "B", "B", "A"]
    pieces = [Mos(d, kit, kind, w, l, ng, x, y, gate="top" if r == "A" else "bottom")
              for x, r in zip(xs, roles)]
    return pieces, roles, y + w / ng, xs[0], xs[-1] + width


def pmos_pair(d, kit):
    """xmp1 (a, b) and xmp2 (a, b) as A B B A, dummies at the ends, in one vdd well."""
    w, l, ng = 75.0, 0.13, 10
    y = -12.0
    gap = 1.0
    pieces, roles, top, left, right = pair_halves(d, kit, "pmos", w, l, ng, y, gap)

    # drains of A reach tank_p below, drains of B reach tank_n above
    tank_n_band = (top + 0.20, top + 1.20)
    tank_p_band = (y - 1.20, y - 0.20)
    vdd_band = (y + 2.5, y + 5.0)
    for piece, role in zip(pieces, roles):
        for i in range(ng + 1):
            if i % 2 == 0:
                piece.pad(i, *vdd_band)
            elif role == "A":
                piece.extend(i, tank_p_band[0], y)
                piece.pad(i, tank_p_band[0], tank_p_band[0] + 0.6)
            else:
                piece.extend(i, top, tank_n_band[1])
                piece.pad(i, tank_n_band[1] - 0.6, tank_n_band[1])
        piece.gate_vias()

    # dummies, drain, gate and source on vdd
    for x in (left - gap - 0.81, right + gap):
        dummy = Mos(d, kit, "pmos", w / ng, l, 1, x, y, gate="top")
        dummy.tie_gate()
        for i in (0, 1):
            dummy.pad(i, *vdd_band)
    d.rect("Metal2", left - 0.05, tank_n_band[0], BUS[1], tank_n_band[1])
    d.rect("Metal2", -BUS[1], tank_p_band[0], right + 0.05, tank_p_band[1])
    edge = right + gap + 0.81 + 0.8
    d.rect("Metal2", -edge, vdd_band[0], edge, vdd_band[1])

    # vdd rail with the well ties above the row; the bus climbs to it on Metal3
    rail = (top + 2.6, top + 4.8)
    supply_taps(d, kit, "ntap1", -edge + 1.0, top + 3.2, edge - 1.0, top + 4.2)
    d.rect("Metal2", -82.0, rail[0], 82.0, rail[1])
    d.vias("Via1", -edge + 1.1, top + 3.25, edge - 1.1, top + 4.15)
    for sign in (-1, 1):
        x0, x1 = sorted((sign * (edge - 1.2), sign * (edge - 0.2)))
        d.stack("Metal2", "Metal3", x0, vdd_band[0], x1, vdd_band[1])
        d.stack("Metal2", "Metal3", x0, rail[0], x1, rail[1])
        d.rect("Metal3", x0, vdd_band[0], x1, rail[1])
    d.rect("NWell", -edge - 0.5, y - 0.6, edge + 0.5, top + 5.7)
    d.rect("pSD", left - gap - 0.81 - 0.18, y - 0.3, right + gap + 0.81 + 0.18, top + 0.3)

    # into the tank buses
    d.stack("Metal2", "TopMetal1", -BUS[1], tank_p_band[0], -BUS[0], tank_p_band[1])
    d.stack("Metal2", "TopMetal1", BUS[0], tank_n_band[0], BUS[1], tank_n_band[1])
    d.label("vdd", "Metal2", 0.0, (rail[0] + rail[1]) / 2)


def cap(d, kit, side, x, y):
    """cap_cmim with its MIM's lower left corner at x, y; returns the plates."""
    d.place(kit.cell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y)
    return {"top": (x + 0.46, y + 0.46, x + side - 0.46, y + side - 0.46),
            "bottom": (x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)}


def nmos_pair(d, kit):
    """xmn1 (a, b) and xmn2 (a, b) as A B B A between vss ties, gates on separate bands."""
    w, l, ng = 32.0, 0.13, 4
    y = -24.5
    gap = 1.0
    pieces, roles, top, left, right = pair_halves(d, kit, "nmos", w, l, ng, y, gap)

    bands = {"tank_p": (y + 5.6, y + 7.4), "common": (y + 3.1, y + 4.9), "tank_n": (y + 0.6, y + 2.4)}
    for piece, role in zip(pieces, roles):
        for i in range(ng + 1):
            if i % 2 == 0:
                piece.pad(i, *bands["common"])
            else:
                piece.pad(i, *bands["tank_p" if role == "A" else "tank_n"])
        piece.gate_vias()
    gate_n1 = (top + 0.20, top + 0.60)
    gate_n2 = (y - 0.60, y - 0.20)
    d.rect("Metal2", -BUS[1], *bands["tank_p"][:1], right + 0.05, bands["tank_p"][1])
    d.rect("Metal2", left - 0.05, bands["tank_n"][0], BUS[1], bands["tank_n"][1])
    d.rect("Metal2", left - 0.05, bands["common"][0], right + 0.05, bands["common"][1])
    d.rect("Metal2", left - 0.05, gate_n1[0], 29.6, gate_n1[1])
    d.rect("Metal2", -29.6, gate_n2[0], right + 0.05, gate_n2[1])
    d.stack("Metal2", "TopMetal1", -BUS[1], bands["tank_p"][0], -BUS[0], bands["tank_p"][1])
    d.stack("Metal2", "TopMetal1", BUS[0], bands["tank_n"][0], BUS[1], bands["tank_n"][1])

    # dummies on the vss ties
    for x, column in ((left - gap - 0.81, -10.0), (right + gap, 9.0)):
        dummy = Mos(d, kit, "nmos", w / ng, l, 1, x, y, gate="top")
        dummy.tie_gate()
        near = dummy.strip(0) if column > 0 else dummy.strip(1)
        d.rect("Metal1", min(near, column + 0.5), y + 3.5, max(near, column + 0.5), y + 4.5)
    return {"common": bands["common"], "gate_n1": gate_n1, "gate_n2": gate_n2, "y": y}


def tail(d, kit, common_band):
    """xtail under the pair's common source, with Metal3 straps between them."""
    w, l, ng = 150.0, 0.3, 15
    y = -36.5
    width = ng * (l + 0.38) + 0.3
    device = Mos(d, kit, "nmos", w, l, ng, -width / 2, y, gate="bottom")
    bands = {"common": (y + 6.0, y + 9.6), "tail_source": (y + 0.4, y + 4.0)}
    for i in range(ng + 1):
        device.pad(i, *bands["tail_source" if i % 2 == 0 else "common"])
    device.gate_vias()
    left, right = -width / 2 - 0.05, width / 2 + 0.05
    for name, band in bands.items():
        d.rect("Metal2", left, band[0], right, band[1])
    gate = (y - 0.60, y - 0.20)
    d.rect("Metal2", left, gate[0], right, gate[1])

    # 1.5 mA in four straps, each 1.2 um wide on Metal3
    for centre in (-3.9, -1.3, 1.3, 3.9):
        x0, x1 = centre - 0.6, centre + 0.6
        d.stack("Metal2", "Metal3", x0, bands["common"][0], x1, bands["common"][1])
        d.stack("Metal2", "Metal3", x0, common_band[0], x1, common_band[1])
        d.rect("Metal3", x0, bands["common"][0], x1, common_band[1])
    return {"common": bands["common"], "tail_source": bands["tail_source"], "tail_gate": gate, "y": y}


def pair_gates(d, kit, nmos):
    """Coupling caps, gate resistors and enable clamps of the nmos pair, mirrored."""
    side = 25.8
    cap(d, kit, side, -30.6 - side, -30.0)
    cap(d, kit, side, 30.6, -30.0)
    for sign, band in ((-1, nmos["gate_n2"]), (1, nmos["gate_n1"])):
        # bottom plate to the gate band
        x0, x1 = sorted((sign * 28.4, sign * 29.6))
        centre = (band[0] + band[1]) / 2
        d.stack("Metal2", "Metal5", x0, centre - 0.7, x1, centre + 0.7)
        d.rect("Metal5", x0, centre - 0.7, sign * 30.2, centre + 0.7)
        # top plate to the tank bus
        x0, x1 = sorted((sign * 31.5, sign * BUS[0]))
        d.rect("TopMetal1", x0, -12.0, x1, -8.0)

        # 3 kohm to vgn, its upper head on the gate band
        rx = sign * 16.25 - 0.25
        d.place(kit.cell("rppd", w="0.5u", l="5.7u"), rx, -31.8)
        d.rect("Via1", rx + 0.155, -25.915, rx + 0.345, -25.725)
        d.rect("Metal2", rx, -26.02, rx + 0.5, -24.7 if sign < 0 else -24.3)
        d.rect("Via1", rx + 0.155, -32.175, rx + 0.345, -31.985)
        d.rect("Metal2", rx, -32.6, rx + 0.5, -31.88)
        d.stack("Metal2", "Metal4", rx - 0.1, -33.2, rx + 0.6, -32.2)

        # clamp, drain on the gate band, source on the vss ties
        cx = sign * 13.6 - 0.405
        clamp = Mos(d, kit, "nmos", 1.0, 0.13, 1, cx, -31.0, gate="bottom")
        # source on the strip nearer the tie column
        drain, source = (clamp.strip(0), clamp.strip(1)) if sign < 0 else (clamp.strip(1), clamp.strip(0))
        d.rect("Metal1", drain - 0.105, -30.3, drain + 0.105, -24.0)
        d.rect("Via1", drain - 0.095, -24.6, drain + 0.095, -24.41)
        d.rect("Metal2", drain - 0.2, -24.7, drain + 0.2, -24.3)
        tie = -10.0 + 0.5 if sign < 0 else 9.5
        d.rect("Metal1", min(source, tie), -30.7, max(source, tie), -30.3)
        gx = clamp.finger_centre(0)
        clamp.gate_vias()
        d.rect("Metal2", gx - 0.2, -35.2, gx + 0.2, -31.1)
        d.stack("Metal2", "Metal4", gx - 0.35, -35.2, gx + 0.35, -34.2)
        if sign > 0:
            # gate_n1 runs above the tank_n band, so the right side climbs on Metal3
            d.rect("Metal2", drain - 0.2, -24.7, rx + 0.5, -24.3)
            d.stack("Metal2", "Metal3", 14.6, -24.7, 15.4, -24.3)
            d.stack("Metal2", "Metal3", 14.6, band[0], 15.4, band[1])
            d.rect("Metal3", 14.6, -24.7, 15.4, band[1])
    d.rect("Metal4", -16.6, -33.2, 16.6, -32.2)
    d.rect("Metal4", -13.6, -35.2, 13.6, -34.2)
    d.label("vgn", "Metal2", 16.25, -32.4)
    d.label("en_n", "Metal2", 13.6, -34.8)


def tail_caps(d, kit, tail_nets):
    """xctg and xcts side by side below the tail, xccs below them, bottom plates on vss."""
    xctg = cap(d, kit, 18.0, -20.4, -60.6)
    xcts = cap(d, kit, 11.0, 3.1, -53.6)
    xccs = cap(d, kit, 36.0, -18.0, -100.6)

    # tail_gate and tail_source leave their bands at the side, common climbs through the middle
    gate = tail_nets["tail_gate"]
    d.rect("Metal2", -9.0, -40.3, -5.3, gate[1])
    d.stack("Metal2", "TopMetal1", -9.0, -40.3, -6.5, -38.6)
    d.rect("TopMetal1", -9.0, xctg["top"][3] - 1.0, -6.5, -38.6)
    source = tail_nets["tail_source"]
    d.rect("Metal2", 5.0, source[0], 8.5, source[1])
    d.rect("Metal2", 6.0, -40.3, 8.5, source[1])
    d.stack("Metal2", "TopMetal1", 6.0, -40.3, 8.5, -38.6)
    d.rect("TopMetal1", 6.0, xcts["top"][3] - 1.0, 8.5, -38.6)
    common = tail_nets["common"]
    d.rect("Metal3", -1.9, -41.2, 1.9, common[1])
    d.stack("Metal3", "TopMetal1", -1.9, -41.2, 1.9, -39.2)
    d.rect("TopMetal1", -0.82, xccs["top"][3] - 1.0, 0.82, -39.2)

    # vss: ties under the tail, joined to the three bottom plates
    supply_taps(d, kit, "ptap1", -16.0, -39.5, 16.0, -38.5)
    d.rect("Metal5", -12.0, xctg["bottom"][1] + 0.2, -5.0, xccs["bottom"][3] - 0.2)
    d.rect("Metal5", 5.0, xcts["bottom"][1] + 0.2, 12.0, xccs["bottom"][3] - 0.2)
    for x0 in (-15.0, 11.5):
        d.stack("Metal1", "Metal5", x0, -39.45, x0 + 3.0, -38.55)
        d.rect("Metal5", x0, -39.45, x0 + 3.0, -41.0)
    d.label("vss", "Metal1", 0.0, -39.0)
    d.label("tail_gate", "Metal2", -7.75, -39.5)
    d.label("tail_source", "Metal2", 7.25, -39.5)
    return xccs["bottom"][1]


def varactors(d, kit, sign):
    """One side's varactor in two rows above its coupling cap, and the gate resistor to vvar; returns its riser."""
    w, l, ng = 200.0, 0.5, 40
    width = ng * (l + 0.38) + 0.3
    xcv = cap(d, kit, 55.5, -30.6 - 55.5 if sign < 0 else 30.6, -106.0)
    centre = (xcv["bottom"][0] + xcv["bottom"][2]) / 2
    x = centre - width / 2
    rows = [Mos(d, kit, "pmos", w, l, ng, x, y, gate="bottom") for y in (-40.0, -47.0)]
    inner = x + width + 0.6 if sign < 0 else x - 0.6
    outer = x - 0.6 if sign < 0 else x + width + 0.6
    link = sorted((inner, inner - sign * 0.8))
    riser = sorted((outer, outer + sign * 0.8))
    for row in rows:
        for i in range(ng + 1):
            row.pad(i, row.y + 1.0, row.y + 4.0)
        row.gate_vias()
        d.rect("Metal2", min(x - 0.05, link[0]), row.y + 1.0, max(x + width + 0.05, link[1]), row.y + 4.0)
        gx0, gx1 = row.gate_line[0], row.gate_line[2]
        d.rect("Metal2", min(gx0, riser[0]), row.y - 0.5, max(gx1, riser[1]), row.y - 0.14)
        d.stack("Metal2", "Metal3", riser[0], row.y - 0.5, riser[1], row.y - 0.14)
    d.rect("Metal3", riser[0], -47.5, riser[1], -40.14)

    # vtune: well ties above the rows, joined to both rows at the inner end
    d.rect("NWell", x - 1.8, -48.9, x + width + 1.8, -32.0)
    supply_taps(d, kit, "ntap1", x + 0.5, -34.3, x + width - 0.5, -33.3)
    d.vias("Via1", x + 0.6, -34.25, x + width - 0.6, -33.35)
    d.rect("Metal2", min(x + 0.5, link[0]), -34.3, max(x + width - 0.5, link[1]), -33.3)
    d.rect("Metal2", link[0], -46.0, link[1], -33.3)
    d.stack("Metal2", "Metal4", link[0], -37.8, link[1], -36.8)
    d.label("vtune", "Metal2", (link[0] + link[1]) / 2, -35.0)

    # gate to the cap's bottom plate
    d.stack("Metal2", "Metal5", centre - 1.5, -48.6, centre + 1.5, -47.14)
    d.rect("Metal5", centre - 1.5, -48.6, centre + 1.5, xcv["bottom"][3] - 0.2)

    # 2.5 kohm to vvar beyond the outer end
    rx = outer + sign * 3.0 - 0.25
    d.place(kit.cell("rppd", w="0.5u", l="4.75u"), rx, -45.0)
    d.rect("Via1", rx + 0.155, -45.375, rx + 0.345, -45.185)
    d.rect("Metal2", min(rx, riser[0]), -45.5, max(rx + 0.5, riser[1]), -45.05)
    d.stack("Metal2", "Metal3", riser[0], -45.5, riser[1], -45.05)
    d.rect("Via1", rx + 0.155, -40.065, rx + 0.345, -39.875)
    vx = sorted((rx + 0.25 - 0.5, rx + 0.25 + 0.5))
    d.stack("Metal2", "Metal3", vx[0], -40.2, vx[1], -39.4)
    d.rect("Metal3", vx[0], -40.2, vx[1], VVAR[1])
    d.stack("Metal2", "Metal4", vx[0], VVAR[0], vx[1], VVAR[1])

    # top plate to the tank bus
    x0, x1 = sorted((sign * 31.5, sign * BUS[0]))
    d.rect("TopMetal1", x0, -80.0, x1, -76.0)
    return vx


def bank_unit(library, kit):
    """One lsb: a cap_cmim each side, the nmos switch between, three rppd segments each side."""
    cell = library.new_cell("bank_unit")
    d = Drawing(cell)
    cap(d, kit, 11.0, -20.4, 1.0)
    cap(d, kit, 11.0, 9.4, 1.0)
    switch = Mos(d, kit, "nmos", 20.0, 0.13, 2, -0.66, 1.5, gate="bottom")
    top = switch.top
    line = (13.17, 13.57)

    # side_a on the middle strip, side_b on the outer strips, both to their cap and rppd at the top
    switch.extend(1, top, line[1])
    switch.pad(1, line[0], line[1])
    d.rect("Metal2", -8.6, line[0], switch.strip(1) + 0.2, line[1])
    for i in (0, 2):
        switch.pad(i, 5.0, 6.0)
    d.rect("Metal2", switch.strip(0) - 0.2, 5.0, 1.6, 6.0)
    d.stack("Metal2", "Metal3", 1.0, 5.0, 1.6, 6.0)
    d.stack("Metal2", "Metal3", 1.0, line[0], 1.6, line[1])
    d.rect("Metal3", 1.0, 5.0, 1.6, line[1])
    d.rect("Metal2", 1.0, line[0], 8.6, line[1])
    for sign in (-1, 1):
        x0, x1 = sorted((sign * 7.6, sign * 8.6))
        d.stack("Metal2", "Metal5", x0, line[0] - 0.4, x1, line[1])
        d.rect("Metal5", x0, 12.0, sign * 9.0, line[1])
        x0, x1 = sorted((sign * BUS[1], sign * 19.5))
        d.rect("TopMetal1", x0, 4.0, x1, 9.0)

    # bias resistors, segments joined head to head on Metal1
    segment = kit.cell("rppd", w="0.5u", l="12.66u")
    for sign in (-1, 1):
        xs = [sign * 3.0, sign * 4.5, sign * 6.0]
        for x in xs:
            d.place(segment, x - 0.25, 0.43)
        low, high = 0.0, 0.43 + 12.66 + 0.13
        d.rect("Metal1", min(xs[0], xs[1]) - 0.23, low, max(xs[0], xs[1]) + 0.23, low + 0.3)
        d.rect("Metal1", min(xs[1], xs[2]) - 0.23, high, max(xs[1], xs[2]) + 0.23, high + 0.3)
        d.rect("Via1", xs[0] - 0.095, high + 0.055, xs[0] + 0.095, high + 0.245)
        d.rect("Via1", xs[2] - 0.095, low + 0.055, xs[2] + 0.095, low + 0.245)
    d.rect("Metal2", -6.25, -0.05, 6.25, 0.35)

    # gate pad toward the bit lines
    switch.gate_vias()
    d.rect("Metal2", -2.5, 1.0, switch.strip(2), 1.36)

    # substrate tie, up to the vss line on Metal4
    d.place(kit.cell("ptap1", w="1u", l="1u"), -0.5, 14.0)
    d.stack("Metal1", "Metal4", -0.35, 14.1, 0.35, 14.9)
    return cell


BITS = [2, 1, 2, 0, 2, 1, 2]
BANK_LINES = {0: -2.2, 1: -1.5, 2: -0.8}
BANKN_LINES = {0: 2.1, 1: 2.8, 2: 3.5}


def bank(d, library, kit, top):
    unit = bank_unit(library, kit)
    pitch = 16.0
    bottoms = [top - pitch * (k + 1) for k in range(len(BITS))]
    for bit, y in zip(BITS, bottoms):
        d.place(unit, 0.0, y)
        d.stack("Metal2", "Metal3", BANK_LINES[bit] - 0.2, y + 1.0, BANK_LINES[bit] + 0.2, y + 1.36)
        d.stack("Metal2", "Metal3", BANKN_LINES[bit] - 0.2, y - 0.05, BANKN_LINES[bit] + 0.2, y + 0.35)
    low = bottoms[-1] - 2.0
    for bit in range(3):
        for name, x in ((f"bank{bit}", BANK_LINES[bit]), (f"bankn{bit}", BANKN_LINES[bit])):
            d.rect("Metal3", x - 0.2, low, x + 0.2, top)
            d.stack("Metal2", "Metal3", x - 0.2, low, x + 0.2, low + 0.6)
            d.label(name, "Metal2", x, low + 0.3)
    d.rect("Metal4", -0.35, bottoms[-1] + 14.1, 0.35, top + 2.0)
    return bottoms[-1] - 3.0


def fixed_caps(d, kit, top):
    """xcfix as two halves, plates crossed, so each tank net sees one top and one bottom plate."""
    side = 15.8
    for k, sign in enumerate((-1, 1)):
        y = top - (side + 2.5) * (k + 1)
        cap(d, kit, side, -side / 2, y)
        x0, x1 = sorted((sign * BUS[1], sign * (side / 2 - 1.0)))
        d.rect("TopMetal1", x0, y + 4.0, x1, y + side - 4.0)
        x0, x1 = sorted((-sign * BUS[1], -sign * (side / 2)))
        d.rect("Metal5", x0, y + 4.0, x1, y + side - 4.0)
        x0, x1 = sorted((-sign * BUS[1], -sign * BUS[0]))
        d.stack("Metal5", "TopMetal1", x0, y + 4.0, x1, y + side - 4.0)
    return top - 2 * (side + 2.5)


def build(path):
    library = gdstk.Library("hyalo", unit=1e-6, precision=1e-9)
    kit = Kit(library, Path(path).parent / "pcells")
    top = library.new_cell("core")
    d = Drawing(top)
    pmos_pair(d, kit)
    nmos = nmos_pair(d, kit)
    tail_nets = tail(d, kit, nmos["common"])
    bank_top = tail_caps(d, kit, tail_nets) - 3.0
    risers = [varactors(d, kit, sign) for sign in (-1, 1)]
    d.rect("Metal4", risers[0][0], VVAR[0], risers[1][1], VVAR[1])
    d.label("vvar", "Metal2", (risers[0][0] + risers[0][1]) / 2, (VVAR[0] + VVAR[1]) / 2)
    d.rect("Metal4", -80.0, -37.8, 80.0, -36.8)
    # bank ties reach vss through a tab under the common-source cap's bottom plate
    d.rect("Metal5", -1.0, bank_top - 1.0, 1.0, bank_top + 3.5)
    d.stack("Metal4", "Metal5", -0.35, bank_top - 1.0, 0.35, bank_top + 0.5)
    bottom = bank(d, library, kit, bank_top)
    bottom = fixed_caps(d, kit, bottom)
    for sign, name in ((-1, "tank_p"), (1, "tank_n")):
        x0, x1 = sorted((sign * BUS[0], sign * BUS[1]))
        d.rect("TopMetal1", x0, bottom, x1, -3.0)
        d.label(name, "TopMetal1", (x0 + x1) / 2, -4.0)
    pair_gates(d, kit, nmos)
    for x in (-10.0, 9.0):
        tie_column(d, kit, x, -37.0, -15.5)
        d.rect("Metal1", x + 0.08, -39.0, x + 0.92, -36.9)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/gds/core.gds")
