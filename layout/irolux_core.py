#!/usr/bin/env python3
# ============================================================================
# irolux_core.py    hand-drawn cells of the irolux core
# ============================================================================
import os
import sys

import klayout.db as db

# ---------------------------------------------------------------- layers
LAYERS = {
    "dnwell": (64, 18),
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via1":   (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "hvi":    (75, 20),
    "photo":  (81, 81),
    "capm":   (89, 44),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "hvntm":  (125, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ---------------------------------------------------------------- rules (um)
DBU         = 0.001
LICON       = 0.17
LICON_PITCH = 0.34
MCON_PITCH  = 0.36
LI_END      = 0.08      # li past a licon, along the strip
POLY_END    = 0.08      # poly past a poly licon
GATE_END    = 0.13      # poly past the channel
PAD_GAP     = 0.30      # channel edge to the gate licon (0.235 needed to p diffusion)
IMPLANT     = 0.125     # nsdm, psdm past diffusion
THICK_MARK  = 0.185     # hvi, hvntm past thick diffusion
TAP_WIDTH   = 0.41      # licon with 0.12 of tap each side
NPC_MARGIN  = 0.10
MIM_METAL3  = 0.14      # met3 bottom plate past capm
MIM_VIA     = 0.30      # capm edge to the first via3 of the top plate
MIM_PITCH   = 1.00

# cut: size, lower layer, upper layer, lower pad, upper pad
CUTS = {
    "mcon": (0.17, "li",   "met1", 0.17, 0.32),
    "via1": (0.15, "met1", "met2", 0.32, 0.32),
    "via2": (0.20, "met2", "met3", 0.37, 0.50),
    "via3": (0.20, "met3", "met4", 0.50, 0.50),
}
METALS = ["li", "met1", "met2", "met3", "met4"]

# diffusion beyond the gate, as the schematics assume for ad, as, pd, ps
DEVICES = {
    "nfet_01v8":      {"type": "n", "thick": False, "ext": 0.29},
    "pfet_01v8":      {"type": "p", "thick": False, "ext": 0.29},
    "nfet_g5v0d10v5": {"type": "n", "thick": True,  "ext": 0.50},
    "pfet_g5v0d10v5": {"type": "p", "thick": True,  "ext": 0.50},
}


# ============================================================================
# primitives
# ============================================================================
def snap(value):
    return int(round(value / DBU / 5.0)) * 5


def rect(cell, layer, x1, y1, x2, y2):
    box = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box


def row_of_cuts(length, size, pitch, margin):
    """Offsets of the cuts that fit along length with margin at both ends, centred."""
    count = max(1, int((length - 2 * margin + pitch - size) / pitch + 1e-9))
    start = (length - (count - 1) * pitch - size) / 2
    return [start + index * pitch for index in range(count)]


def wire(cell, layer, points, width):
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    polygon = path.polygon().to_itype(DBU)
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(polygon)


def label(cell, layer, x, y, text):
    position = db.Trans(snap(x), snap(y))
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(db.Text(text, position))


def via_stack(cell, x, y, bottom, top):
    """Cuts and pads from bottom up to top, centred on x, y."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pads = {level: 0.0 for level in levels}
    for cut, (size, lower, upper, lower_pad, upper_pad) in CUTS.items():
        if lower in levels and upper in levels:
            rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            pads[lower] = max(pads[lower], lower_pad)
            pads[upper] = max(pads[upper], upper_pad)
    for level, pad in pads.items():
        rect(cell, level, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def tap(cell, kind, x1, y1, x2, y2, thick=False, metal=True):
    """A contacted tap strip under li and met1, of kind "n" (in an n-well) or "p"."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "nsdm" if kind == "n" else "psdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    if thick:
        rect(cell, "hvi", x1 - THICK_MARK, y1 - THICK_MARK, x2 + THICK_MARK, y2 + THICK_MARK)
    along_x = (x2 - x1) >= (y2 - y1)
    length, across = (x2 - x1, y2 - y1) if along_x else (y2 - y1, x2 - x1)
    layers = [("licon", LICON_PITCH)] + ([("mcon", MCON_PITCH)] if metal else [])
    for cut, pitch in layers:
        for offset in row_of_cuts(length, LICON, pitch, 0.12):
            side = (across - LICON) / 2
            if along_x:
                rect(cell, cut, x1 + offset, y1 + side, x1 + offset + LICON, y1 + side + LICON)
            else:
                rect(cell, cut, x1 + side, y1 + offset, x1 + side + LICON, y1 + offset + LICON)
    rect(cell, "li", x1, y1, x2, y2)
    if metal:
        rect(cell, "met1", x1, y1, x2, y2)


def ring(cell, kind, x1, y1, x2, y2, width=TAP_WIDTH, thick=False, metal=True):
    """Guard ring of four tap strips whose outer edge is the box given."""
    tap(cell, kind, x1, y1, x2, y1 + width, thick, metal)
    tap(cell, kind, x1, y2 - width, x2, y2, thick, metal)
    tap(cell, kind, x1, y1 + width, x1 + width, y2 - width, thick, metal)
    tap(cell, kind, x2 - width, y1 + width, x2, y2 - width, thick, metal)


def mosfet(cell, device, x, y, w, l, gates=1, pads="below", turn=0, ext=None, gap=None, inner=True):
    """
    One transistor, or several gates sharing diffusion in a row, contacted to li.
    The channel runs along x from the diffusion corner x, y, before the device
    is turned by turn degrees about that corner. Gates are gap apart (default
    2 ext), and inner=False leaves the strips between them without contacts.
    Returns the li centres of the source and drain strips and of the gate
    pads, in drawing order.
    """
    kind = DEVICES[device]
    ext = kind["ext"] if ext is None else ext
    gap = 2 * ext if gap is None else gap
    turned = db.DCplxTrans(1.0, turn, False, x, y)
    shapes = []

    def draw(layer, x1, y1, x2, y2):
        shapes.append((layer, db.DBox(x1, y1, x2, y2)))

    # diffusion, implant and thick-oxide marks
    length = 2 * ext + gates * l + (gates - 1) * gap
    draw("diff", 0, 0, length, w)
    implant = "nsdm" if kind["type"] == "n" else "psdm"
    draw(implant, -IMPLANT, -IMPLANT, length + IMPLANT, w + IMPLANT)
    if kind["thick"]:
        draw("hvi", -THICK_MARK, -THICK_MARK, length + THICK_MARK, w + THICK_MARK)
        if kind["type"] == "n":
            draw("hvntm", -THICK_MARK, -THICK_MARK, length + THICK_MARK, w + THICK_MARK)

    # source and drain strips
    starts = [ext + index * (l + gap) for index in range(gates)]
    centres = [ext / 2] + [start - gap / 2 for start in starts[1:]] + [starts[-1] + l + ext / 2]
    offsets = row_of_cuts(w, LICON, LICON_PITCH, 0.06)
    for index, centre in enumerate(centres):
        if not inner and 0 < index < len(centres) - 1:
            continue
        for offset in offsets:
            draw("licon", centre - LICON / 2, offset, centre + LICON / 2, offset + LICON)
        draw("li", centre - LICON / 2, offsets[0] - LI_END, centre + LICON / 2, offsets[-1] + LICON + LI_END)

    # gates and their contacts
    sides = pads if isinstance(pads, list) else [pads] * gates
    gate_points = []
    for start, side in zip(starts, sides):
        pad_width = max(l, LICON + 2 * POLY_END)
        pad_left = start + (l - pad_width) / 2
        reach = PAD_GAP + LICON + POLY_END
        if side == "below":
            draw("poly", start, -reach, start + l, w + GATE_END)
            cut_low = -PAD_GAP - LICON
        else:
            draw("poly", start, -GATE_END, start + l, w + reach)
            cut_low = w + PAD_GAP
        draw("poly", pad_left, cut_low - POLY_END, pad_left + pad_width, cut_low + LICON + POLY_END)
        cuts = [pad_left + offset for offset in row_of_cuts(pad_width, LICON, LICON_PITCH, POLY_END)]
        for left in cuts:
            draw("licon", left, cut_low, left + LICON, cut_low + LICON)
        draw("li", cuts[0], cut_low - LI_END, cuts[-1] + LICON, cut_low + LICON + LI_END)
        draw("npc", cuts[0] - NPC_MARGIN, cut_low - NPC_MARGIN,
             cuts[-1] + LICON + NPC_MARGIN, cut_low + LICON + NPC_MARGIN)
        gate_points.append(db.DPoint(start + l / 2, cut_low + LICON / 2))

    for layer, box in shapes:
        box = box.transformed(turned)
        rect(cell, layer, box.left, box.bottom, box.right, box.top)
    middle = (offsets[0] + offsets[-1] + LICON) / 2
    strips = [turned * db.DPoint(centre, middle) for centre in centres]
    return {"sd": strips, "gates": [turned * point for point in gate_points]}


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 of w by l, with a via3 array from capm to the met4 top plate."""
    rect(cell, "capm", x, y, x + w, y + l)
    rect(cell, "met3", x - MIM_METAL3, y - MIM_METAL3, x + w + MIM_METAL3, y + l + MIM_METAL3)
    size = CUTS["via3"][0]
    for column in row_of_cuts(w, size, MIM_PITCH, MIM_VIA):
        for row in row_of_cuts(l, size, MIM_PITCH, MIM_VIA):
            rect(cell, "via3", x + column, y + row, x + column + size, y + row + size)
    rect(cell, "met4", x, y, x + w, y + l)


# ============================================================================
# cells
# ============================================================================
def photodiode(layout):
    cell = layout.create_cell("photodiode")
    size = 6.24
    nwell_edge, ntap_edge, junction, side = 0.71, 0.91, 1.62, 3.0

    # junction under the photo marker
    rect(cell, "dnwell", junction, junction, junction + side, junction + side)
    rect(cell, "photo", junction, junction, junction + side, junction + side)

    # cathode
    # The n-well covers the whole junction. A ring needs 1.03 um of overlap
    # inside the deep n-well, which on 3 um leaves a hole below the 1.27 um
    # n-well spacing.
    rect(cell, "nwell", nwell_edge, nwell_edge, size - nwell_edge, size - nwell_edge)
    ring(cell, "n", ntap_edge, ntap_edge, size - ntap_edge, size - ntap_edge)

    # anode
    ring(cell, "p", 0.0, 0.0, size, size)

    # ports
    label(cell, "met1", ntap_edge + TAP_WIDTH / 2, ntap_edge + TAP_WIDTH / 2, "pd")
    label(cell, "met1", TAP_WIDTH / 2, TAP_WIDTH / 2, "vss")
    return cell


def buffer(layout):
    cell = layout.create_cell("buffer")
    width, height, centre = 18.4, 16.3, 8.55
    tail_y, pair_y, load_y, vdd_y = 1.01, 6.9, 8.9, 10.7
    row_half = 6.4
    thick_n, thick_p = "nfet_g5v0d10v5", "pfet_g5v0d10v5"

    # ---------------------------------------------------------------- wells and rails
    rect(cell, "hvi", 0.0, 0.0, width, height)
    ring(cell, "p", 0.0, 0.0, width, height, thick=True)
    rect(cell, "nwell", centre - row_half - 0.35, load_y - 0.35, centre + row_half + 0.35, vdd_y + TAP_WIDTH + 0.35)
    tap(cell, "n", centre - row_half, vdd_y, centre + row_half, vdd_y + TAP_WIDTH, thick=True)

    # ---------------------------------------------------------------- devices
    # tail upright under the shared source of the pair
    tail = mosfet(cell, thick_n, centre + 0.5, tail_y, 1.0, 4.0, pads="above", turn=90)
    pair = mosfet(cell, thick_n, centre - 5.0, pair_y, 1.0, 4.0, gates=2, pads="below")
    load = mosfet(cell, thick_p, centre - 5.0, load_y, 1.0, 4.0, gates=2, pads="below")
    rect(cell, "hvntm", centre - row_half - THICK_MARK, tail_y - THICK_MARK,
         centre + row_half + THICK_MARK, pair_y + 1.0 + THICK_MARK)

    # ---------------------------------------------------------------- dummies
    # Short dummies at the row ends put the outer gates' poly neighbour at
    # about the inner gates' distance. All their terminals are on the rail.
    for row_y, device, implant in ((pair_y, thick_n, "nsdm"), (load_y, thick_p, "psdm")):
        rect(cell, implant, centre - row_half - IMPLANT, row_y - IMPLANT,
             centre + row_half + IMPLANT, row_y + 1.0 + IMPLANT)
        for left in (centre - row_half, centre + row_half - 1.1):
            dummy = mosfet(cell, device, left, row_y, 1.0, 0.5, pads="above", ext=0.3)
            gate = dummy["gates"][0]
            top = vdd_y if device == thick_p else gate.y + 0.165
            rect(cell, "li", dummy["sd"][0].x - 0.085, row_y + 0.9, dummy["sd"][1].x + 0.085, top)
            if device == thick_n:
                edge = TAP_WIDTH if left < centre else width - TAP_WIDTH
                rect(cell, "li", edge, gate.y - 0.165, gate.x, gate.y + 0.165)

    # ---------------------------------------------------------------- device wiring
    mir, tail_node, vsf = pair["sd"]
    load_mir, vdd, load_vsf = load["sd"]
    vb_sf, = tail["gates"]
    vamp, vfb = pair["gates"]
    mirror_gates = load["gates"]
    wire(cell, "li", [(mir.x, mir.y), (load_mir.x, load_mir.y)], 0.17)
    wire(cell, "li", [(mir.x, mirror_gates[0].y), (mirror_gates[1].x, mirror_gates[1].y)], 0.33)
    wire(cell, "li", [(vsf.x, vsf.y), (load_vsf.x, load_vsf.y)], 0.17)
    wire(cell, "li", [(tail["sd"][1].x, tail["sd"][1].y), (tail_node.x, tail_node.y)], 0.17)
    wire(cell, "li", [(tail["sd"][0].x, tail["sd"][0].y), (tail["sd"][0].x, TAP_WIDTH / 2)], 0.17)
    wire(cell, "li", [(vdd.x, vdd.y), (vdd.x, vdd_y + TAP_WIDTH / 2)], 0.17)

    # ---------------------------------------------------------------- load capacitor over the devices
    mim_x, mim_y, mim_side = 0.8, 0.4, 15.5
    mim(cell, mim_x, mim_y, mim_side, mim_side)
    rect(cell, "met3", 0.0, mim_y - MIM_METAL3, mim_x, mim_y + mim_side + MIM_METAL3)
    for rail_y in (1.5, 5.0, 9.5, 12.0, 14.5):
        via_stack(cell, 0.25, rail_y, "met1", "met3")

    # top plate down to vsf
    # The stack stands clear of the plate, because met3 that is not the plate
    # must stay 1.34 um from capm.
    island_x, island_y = 17.95, 8.4
    via_stack(cell, vsf.x, island_y, "li", "met2")
    via_stack(cell, island_x, island_y, "met2", "met4")
    wire(cell, "met4", [(mim_x + mim_side - 0.3, island_y), (island_x, island_y)], 0.5)

    # ---------------------------------------------------------------- ports
    for point in (vb_sf, vamp, vfb):
        via_stack(cell, point.x, point.y, "li", "met2")
    via_stack(cell, vdd.x, vdd_y + TAP_WIDTH / 2, "met1", "met2")
    wire(cell, "met2", [(0.15, vb_sf.y), (vb_sf.x, vb_sf.y)], 0.3)
    wire(cell, "met2", [(0.15, vamp.y), (vamp.x, vamp.y)], 0.3)
    wire(cell, "met2", [(vfb.x, vfb.y), (width - 0.15, vfb.y)], 0.3)
    wire(cell, "met2", [(vsf.x, island_y), (width - 0.15, island_y)], 0.3)
    wire(cell, "met2", [(vdd.x, vdd_y + TAP_WIDTH / 2), (vdd.x, height - 0.15)], 0.3)

    label(cell, "met2", 0.15, vamp.y, "vamp")
    label(cell, "met2", width - 0.15, island_y, "vsf")
    label(cell, "met2", width - 0.15, vfb.y, "vfb")
    label(cell, "met2", 0.15, vb_sf.y, "vb_sf")
    label(cell, "met2", vdd.x, height - 0.15, "vdd")
    label(cell, "met1", TAP_WIDTH / 2, TAP_WIDTH / 2, "vss")
    return cell


def amp(layout):
    cell = layout.create_cell("amp")
    width, height = 33.31, 21.76
    thin_n, thin_p = "nfet_01v8", "pfet_01v8"

    # ---------------------------------------------------------------- substrate ring
    # Bottom and top sides are li only, so that vfb and the top pins cross on met1.
    tap(cell, "p", 0.0, 0.0, width, TAP_WIDTH, metal=False)
    tap(cell, "p", 0.0, height - TAP_WIDTH, width, height, metal=False)
    tap(cell, "p", 0.0, TAP_WIDTH, TAP_WIDTH, height - TAP_WIDTH)
    tap(cell, "p", width - TAP_WIDTH, TAP_WIDTH, width, height - TAP_WIDTH)

    # ---------------------------------------------------------------- matched rows
    # Eleven columns at one gate pitch, the amplifier in the middle of the ON
    # row and an OFF half of seven in series above and below it.
    pitch, first, unit = 2.85, 0.8, 2.0
    off_a_y, on_y, off_b_y = 0.8, 4.15, 7.05
    island = unit + 2 * DEVICES[thin_n]["ext"]
    columns = [first + index * pitch for index in range(11)]
    middle = columns[5] + island / 2

    for row_y, ends in ((off_a_y, (1, 9)), (on_y, (0, 10)), (off_b_y, (1, 9))):
        left, right = columns[ends[0]], columns[ends[1]] + island
        rect(cell, "nsdm", left - IMPLANT, row_y - IMPLANT, right + IMPLANT, row_y + unit + IMPLANT)

    on_units = [mosfet(cell, thin_n, x, on_y, unit, unit, pads="below") for x in columns]
    off_a_chain = mosfet(cell, thin_n, columns[2], off_a_y, unit, unit, gates=7, pads="above",
                         gap=pitch - unit, inner=False)
    off_b_chain = mosfet(cell, thin_n, columns[2], off_b_y, unit, unit, gates=7, pads="below",
                         gap=pitch - unit, inner=False)
    off_a_dummies = [mosfet(cell, thin_n, columns[k], off_a_y, unit, unit, pads="above") for k in (1, 9)]
    off_b_dummies = [mosfet(cell, thin_n, columns[k], off_b_y, unit, unit, pads="below") for k in (1, 9)]

    def pad_span(k):
        return columns[k] + 0.525, columns[k] + 2.055

    def strip(point, y1, y2):
        rect(cell, "li", point.x - LICON / 2, y1, point.x + LICON / 2, y2)

    # ---------------------------------------------------------------- gate band A (vdiff, vfb)
    lower = (off_a_y + unit + 0.22, off_a_y + unit + 0.55)
    upper = (on_y - 0.55, on_y - 0.22)
    rect(cell, "li", pad_span(2)[0], lower[0], pad_span(8)[1], lower[1])
    rect(cell, "li", pad_span(1)[0], upper[0], pad_span(4)[1], upper[1])
    amp_drain = on_units[5]["sd"][1]
    rect(cell, "li", amp_drain.x - LICON / 2, upper[0], pad_span(9)[1], upper[1])
    strip(amp_drain, upper[0], on_y + 0.05)
    for k in (2, 3, 4, 6, 7, 8):
        rect(cell, "li", pad_span(k)[0], lower[0], pad_span(k)[1], upper[1])
    rect(cell, "npc", columns[0], lower[0] - 0.02, columns[10] + island, upper[1] + 0.02)

    # ---------------------------------------------------------------- gate band B (vdiff)
    band_b = (off_b_y - 0.55, off_b_y - 0.22)
    link_x = columns[1] + island + (columns[2] - columns[1] - island) / 2
    rect(cell, "li", link_x - 0.11, band_b[0], pad_span(8)[1], band_b[1])
    band_a_y, band_b_y = sum(upper) / 2, sum(band_b) / 2
    via_stack(cell, link_x, band_a_y, "li", "met2")
    via_stack(cell, link_x, band_b_y, "li", "met2")
    wire(cell, "met2", [(link_x, band_a_y), (link_x, band_b_y)], 0.3)

    # ---------------------------------------------------------------- ON row tracks
    vss_y, onraw_y = on_y + 0.6, on_y + 1.4
    wire(cell, "met1", [(0.2, vss_y), (width - 0.2, vss_y)], 0.23)
    # The ON drains face away from the amplifier, and onraw steps over its
    # gate, which would otherwise take a kick from every ON event.
    onraw_channel, onraw_jog = 3.0, off_b_y + 1.0
    left_onraw, right_onraw = on_units[4]["sd"][0].x, columns[6] + 1.7
    wire(cell, "met1", [(onraw_channel, onraw_y), (left_onraw, onraw_y), (left_onraw, onraw_jog),
                        (right_onraw, onraw_jog), (right_onraw, onraw_y), (on_units[9]["sd"][1].x, onraw_y)], 0.23)
    for k, device in enumerate(on_units):
        source, drain = device["sd"]
        if k in (0, 10):
            contacts = [(source, vss_y), (drain, vss_y)]
        elif k < 5:
            contacts = [(source, onraw_y), (drain, vss_y)]
        elif k == 5:
            contacts = [(source, vss_y)]
        else:
            contacts = [(source, vss_y), (drain, onraw_y)]
        for point, y in contacts:
            via_stack(cell, point.x, y, "li", "met1")

    # ON dummies: gate pad to the outer strip
    for k, outer in ((0, 0), (10, 1)):
        point = on_units[k]["sd"][outer]
        pad_left, pad_right = pad_span(k)
        reach = (point.x - LICON / 2, pad_right) if outer == 0 else (pad_left, point.x + LICON / 2)
        rect(cell, "li", reach[0], upper[0], reach[1], upper[1])
        strip(point, upper[0], on_y + 0.05)

    # ---------------------------------------------------------------- OFF-A row
    # offraw leaves on the left, off7 on the right; the dummies tie to the ring in li
    track_a = off_a_y + 1.0
    offraw_channel = 1.2
    offraw_end, off7_a = off_a_chain["sd"][0], off_a_chain["sd"][-1]
    via_stack(cell, offraw_end.x, track_a, "li", "met1")
    wire(cell, "met1", [(offraw_channel, track_a), (offraw_end.x, track_a)], 0.23)
    via_stack(cell, offraw_channel, track_a, "met1", "met2")
    via_stack(cell, off7_a.x, track_a, "li", "met2")
    for k, dummy in zip((1, 9), off_a_dummies):
        for point in dummy["sd"]:
            strip(point, 0.2, off_a_y + 0.05)
        point = dummy["sd"][0]
        rect(cell, "li", point.x - LICON / 2, off_a_y + unit - 0.05, pad_span(k)[0] + 0.1, lower[1])

    # ---------------------------------------------------------------- OFF-B row
    track_b, dummy_track = off_b_y + 1.0, off_b_y + 1.55
    vss_end, off7_b = off_b_chain["sd"][0], off_b_chain["sd"][-1]
    off7_y = off_b_y + 0.55
    via_stack(cell, vss_end.x, track_b, "li", "met1")
    wire(cell, "met1", [(0.2, track_b), (vss_end.x, track_b)], 0.23)
    via_stack(cell, off7_b.x, off7_y, "li", "met2")
    wire(cell, "met2", [(off7_a.x, track_a), (off7_b.x, off7_y)], 0.3)
    right_dummy = off_b_dummies[1]["sd"]
    wire(cell, "met1", [(right_dummy[0].x, dummy_track), (width - 0.2, dummy_track)], 0.23)
    for dummy, y in ((off_b_dummies[0], track_b), (off_b_dummies[1], dummy_track)):
        for point in dummy["sd"]:
            via_stack(cell, point.x, y, "li", "met1")
    for k, dummy in zip((1, 9), off_b_dummies):
        point = dummy["sd"][0]
        rect(cell, "li", point.x - LICON / 2, band_b[0], pad_span(k)[0] + 0.1, off_b_y + 0.05)

    # ---------------------------------------------------------------- amplifier gate out
    # vfb runs down through the middle of the OFF-A chain, which has no wiring
    # there, and along the bottom ring to the right edge.
    vfb_x, vfb_y, vfb_turn = 32.5, 0.2, 10.3
    via_stack(cell, middle, band_a_y, "li", "met1")
    wire(cell, "met1", [(middle, band_a_y), (middle, vfb_y), (vfb_x, vfb_y)], 0.23)
    via_stack(cell, vfb_x, vfb_y, "met1", "met2")
    wire(cell, "met2", [(vfb_x, vfb_y), (vfb_x, vfb_turn), (width - 0.15, vfb_turn)], 0.3)

    # ---------------------------------------------------------------- n-well band
    load_y = 10.45
    rect(cell, "nwell", 0.72, 9.56, 28.5, 12.2)
    tap(cell, "n", 0.9, 9.74, 20.6, 10.15, metal=False)
    rect(cell, "psdm", 0.3, load_y - IMPLANT, 5.555, load_y + 0.84 + IMPLANT)
    rect(cell, "psdm", 6.175, load_y - IMPLANT, 20.605, load_y + 0.84 + IMPLANT)
    loads = mosfet(cell, thin_p, 6.3, load_y, 0.84, 4.0, gates=2, pads="above")
    load = mosfet(cell, thin_p, 15.9, load_y, 0.84, 4.0, pads="above")
    offraw_load, load_vdd, onraw_load = loads["sd"]
    load_vdd2, vdiff_load = load["sd"]
    for point in (load_vdd, load_vdd2):
        strip(point, 10.1, load_y + 0.1)

    # load gates and supply to the top edge
    gate_y = loads["gates"][0].y
    for x, name in ((8.0, "vb_off"), (13.0, "vb_on"), (17.5, "vb_diff")):
        via_stack(cell, x, gate_y, "li", "met1")
        wire(cell, "met1", [(x, gate_y), (x, height - 0.115)], 0.23)
        label(cell, "met1", x, height - 0.2, name)
    via_stack(cell, load_vdd.x, load_vdd.y, "li", "met1")
    wire(cell, "met1", [(load_vdd.x, load_vdd.y), (load_vdd.x, height - 0.115)], 0.23)
    label(cell, "met1", load_vdd.x, height - 0.2, "vdd")

    # onraw up from its step, offraw along the band from its channel
    via_stack(cell, onraw_load.x, onraw_load.y, "li", "met1")
    wire(cell, "met1", [(left_onraw, onraw_jog), (left_onraw, onraw_load.y), (onraw_load.x, onraw_load.y)], 0.23)
    offraw_y = 9.95
    via_stack(cell, offraw_channel, offraw_y, "met1", "met2")
    via_stack(cell, offraw_load.x, offraw_load.y, "li", "met1")
    wire(cell, "met1", [(offraw_channel, offraw_y), (offraw_load.x, offraw_y),
                        (offraw_load.x, offraw_load.y)], 0.23)

    # vdiff from band B through the load drain to the top edge
    via_stack(cell, vdiff_load.x, band_b_y, "li", "met1")
    via_stack(cell, vdiff_load.x, vdiff_load.y, "li", "met1")
    wire(cell, "met1", [(vdiff_load.x, band_b_y), (vdiff_load.x, height - 0.115)], 0.23)
    label(cell, "met1", vdiff_load.x, height - 0.2, "vdiff")

    # ---------------------------------------------------------------- comparator inverters
    # Outside the capacitor array, so that on and off stay clear of vfg.
    inverter_y = 12.9
    rect(cell, "nsdm", 0.775, inverter_y - IMPLANT, 5.555, inverter_y + 0.42 + IMPLANT)
    tap(cell, "p", TAP_WIDTH, 13.75, 5.9, 14.16, metal=False)
    inverters = []
    for x, l, wp in ((0.9, 1.0, 0.42), (2.8, 1.0, 0.42), (4.7, 0.15, 0.84)):
        pull_down = mosfet(cell, thin_n, x, inverter_y, 0.42, l, pads="below")
        pull_up = mosfet(cell, thin_p, x, load_y, wp, l, pads="above")
        gate_x = pull_up["gates"][0].x
        half = 0.255 if l > 0.5 else LICON / 2
        rect(cell, "li", gate_x - half, pull_up["gates"][0].y - 0.165,
             gate_x + half, pull_down["gates"][0].y + 0.165)
        strip(pull_up["sd"][0], 10.1, load_y + 0.1)
        strip(pull_down["sd"][0], inverter_y + 0.3, 13.8)
        inverters.append((pull_up, pull_down, gate_x))

    input_y = 11.9
    for (pull_up, pull_down, gate_x), channel in zip(inverters[:2], (offraw_channel, onraw_channel)):
        via_stack(cell, channel, input_y, "li", "met2")
        rect(cell, "li", channel - LICON / 2, input_y - LICON / 2, gate_x, input_y + LICON / 2)
    wire(cell, "met2", [(offraw_channel, track_a), (offraw_channel, input_y)], 0.3)
    via_stack(cell, onraw_channel, onraw_y, "met1", "met2")
    wire(cell, "met2", [(onraw_channel, onraw_y), (onraw_channel, input_y)], 0.3)

    outputs = []
    for pull_up, pull_down, gate_x in inverters:
        bottom, top = pull_up["sd"][1], pull_down["sd"][1]
        via_stack(cell, bottom.x, bottom.y, "li", "met1")
        via_stack(cell, top.x, top.y, "li", "met1")
        outputs.append((bottom, top))

    # off and on to the left edge on met2, onb into the second ON inverter
    for (bottom, top), y, name in ((outputs[0], 13.9, "off"), (outputs[2], 14.6, "on")):
        wire(cell, "met1", [(bottom.x, bottom.y), (bottom.x, y)], 0.23)
        via_stack(cell, bottom.x, y, "met1", "met2")
        wire(cell, "met2", [(bottom.x, y), (0.15, y)], 0.3)
        label(cell, "met2", 0.15, y, name)
    bottom, top = outputs[1]
    wire(cell, "met1", [(bottom.x, bottom.y), (top.x, top.y)], 0.23)
    onb_y = 12.0
    via_stack(cell, bottom.x, onb_y, "li", "met1")
    rect(cell, "li", bottom.x - LICON / 2, onb_y - LICON / 2, inverters[2][2], onb_y + LICON / 2)

    # ---------------------------------------------------------------- reset switch in its own p-well
    well = (27.3, 11.6, 32.36, 16.86)
    hole = (28.73, 13.03, 30.93, 15.43)
    rect(cell, "dnwell", well[0] + 0.4, well[1] + 0.4, well[2] - 0.4, well[3] - 0.4)
    rect(cell, "nwell", well[0], well[1], well[2], hole[1])
    rect(cell, "nwell", well[0], hole[3], well[2], well[3])
    rect(cell, "nwell", well[0], hole[1], hole[0], hole[3])
    rect(cell, "nwell", hole[2], hole[1], well[2], hole[3])
    switch = mosfet(cell, thin_n, 29.1, 13.5, 0.42, 0.15, pads="above")
    tap(cell, "p", 30.3, 13.3, 30.71, 15.2)
    vdiff_switch, vfg_switch = switch["sd"]
    rst_gate = switch["gates"][0]
    via_stack(cell, rst_gate.x, rst_gate.y, "li", "met1")
    wire(cell, "met1", [(rst_gate.x, rst_gate.y), (rst_gate.x, height - 0.115)], 0.23)
    label(cell, "met1", rst_gate.x, height - 0.2, "rst_ca")
    wire(cell, "met1", [(30.505, 15.0), (30.505, height - 0.115)], 0.23)
    label(cell, "met1", 30.505, height - 0.2, "vb_rst")

    # ---------------------------------------------------------------- capacitor array
    # Nine equal units, C2 in the middle. The C1 bottom plates are one vsf
    # sheet with a hole round C2, whose own plate leaves at a corner tab.
    side, space = 5.4, 2.1
    xs = [middle - side / 2 + (index - 1) * (side + space) for index in range(3)]
    ys = [0.75 + index * (side + space) for index in range(3)]
    sheet = (xs[0] - MIM_METAL3, ys[0] - MIM_METAL3, xs[2] + side + MIM_METAL3, ys[2] + side + MIM_METAL3)
    opening = (xs[1] - 1.9, ys[1] - 1.9, xs[1] + side + 1.9, ys[1] + side + 1.9)
    rect(cell, "met3", sheet[0], sheet[1], sheet[2], opening[1])
    rect(cell, "met3", sheet[0], opening[3], sheet[2], sheet[3])
    rect(cell, "met3", sheet[0], opening[1], opening[0], opening[3])
    rect(cell, "met3", opening[2], opening[1], sheet[2], opening[3])
    for x in xs:
        for y in ys:
            mim(cell, x, y, side, side)
    for x in xs:
        for y in ys[:2]:
            rect(cell, "met4", x + side / 2 - 0.5, y + side, x + side / 2 + 0.5, y + side + space)
    for x in xs[:2]:
        for y in ys:
            rect(cell, "met4", x + side, y + side / 2 - 0.5, x + side + space, y + side / 2 + 0.5)

    # C2 bottom plate down to vdiff, on to the switch
    tab_x, tab_y = xs[1] + side + 0.34, ys[1] + side + 0.06
    via_stack(cell, tab_x, tab_y, "met1", "met3")
    via_stack(cell, vdiff_switch.x, vdiff_switch.y, "li", "met1")
    wire(cell, "met1", [(tab_x, tab_y), (vdiff_switch.x, tab_y)], 0.23)

    # vsf sheet to the left edge
    via_stack(cell, 5.55, 1.0, "met2", "met3")
    rect(cell, "met3", 5.3, 0.75, sheet[0] + 0.1, 1.25)
    wire(cell, "met2", [(5.55, 1.0), (0.15, 1.0)], 0.3)
    label(cell, "met2", 0.15, 1.0, "vsf")

    # top plates to the switch and the vfg pin
    # The stack stands 1.34 um clear of capm, as Magic asks of unrelated met3.
    stack_x, stack_y = 28.4, 11.0
    rect(cell, "met4", xs[2] + side - 0.5, stack_y - 0.25, stack_x + 0.25, stack_y + 0.25)
    via_stack(cell, stack_x, stack_y, "met1", "met4")
    rect(cell, "li", vfg_switch.x - LICON / 2, 13.1, vfg_switch.x + LICON / 2, 13.6)
    via_stack(cell, vfg_switch.x, 13.2, "li", "met1")
    wire(cell, "met1", [(stack_x, stack_y), (vfg_switch.x, stack_y), (vfg_switch.x, 13.2)], 0.23)
    wire(cell, "met2", [(stack_x, stack_y), (width - 0.15, stack_y)], 0.3)
    label(cell, "met2", width - 0.15, stack_y, "vfg")
    label(cell, "met2", width - 0.15, vfb_turn, "vfb")

    # ---------------------------------------------------------------- vss plane under the array
    # met2 everywhere under the array but a clearance round other met2,
    # tied down to the ON row's vss track.
    met2 = layout.layer(*LAYERS["met2"])
    others = db.Region(cell.shapes(met2)).sized(snap(0.3))
    apron = db.Box(snap(sheet[0] - 0.5), snap(sheet[1] - 0.5), snap(sheet[2] + 0.5), snap(sheet[3] + 0.4))
    plane = db.Region(apron) - others
    cell.shapes(met2).insert(plane)
    for x in (9.0, 13.0, 19.5, 23.5):
        via_stack(cell, x, vss_y, "met1", "met2")

    label(cell, "met1", TAP_WIDTH / 2, 10.0, "vss")
    return cell


CELLS = [photodiode, buffer, amp]


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    for draw in CELLS:
        layout = db.Layout()
        layout.dbu = DBU
        cell = draw(layout)
        box = cell.dbbox()
        layout.write(os.path.join(folder, cell.name + ".gds"))
        print(f"{cell.name:12s} {box.width():7.3f} x {box.height():7.3f} um  {box.area():8.2f} um2")


if __name__ == "__main__":
    main()
