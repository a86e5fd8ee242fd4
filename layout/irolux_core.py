#!/usr/bin/env python3
# ============================================================================
# irolux_core.py    hand-drawn cells of the irolux core
# ============================================================================
import argparse
import os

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
    "lvtn":   (125, 44),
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


def cmos_pair(cell, x, y, band, contacts):
    """
    Thin p and n devices of w 0.42 and l 0.5 in two rows that share their gates,
    the p row at y and the n row band above it. Each gate has one contact, "p"
    beside the p row or "n" beside the n row, as contacts lists them. Returns
    the li centres of the p and n strips and of the gate contacts.
    """
    w, l, ext = 0.42, 0.5, DEVICES["pfet_01v8"]["ext"]
    gates = len(contacts)
    length = 2 * ext + gates * l + (gates - 1) * 2 * ext
    n_y = y + w + band
    starts = [x + ext + index * (l + 2 * ext) for index in range(gates)]
    centres = [x + ext / 2] + [start - ext for start in starts[1:]] + [starts[-1] + l + ext / 2]
    offsets = row_of_cuts(w, LICON, LICON_PITCH, 0.06)

    # diffusion and strips
    for row_y in (y, n_y):
        rect(cell, "diff", x, row_y, x + length, row_y + w)
        for centre in centres:
            for offset in offsets:
                rect(cell, "licon", centre - LICON / 2, row_y + offset, centre + LICON / 2, row_y + offset + LICON)
            rect(cell, "li", centre - LICON / 2, row_y + offsets[0] - LI_END,
                 centre + LICON / 2, row_y + offsets[-1] + LICON + LI_END)

    # common gates and their contacts
    gate_points = []
    for start, side in zip(starts, contacts):
        rect(cell, "poly", start, y - GATE_END, start + l, n_y + w + GATE_END)
        low = y + w + PAD_GAP if side == "p" else n_y - PAD_GAP - LICON
        left = start + (l - LICON) / 2
        rect(cell, "licon", left, low, left + LICON, low + LICON)
        rect(cell, "li", left, low - LI_END, left + LICON, low + LICON + LI_END)
        rect(cell, "npc", left - NPC_MARGIN, low - NPC_MARGIN, left + LICON + NPC_MARGIN, low + LICON + NPC_MARGIN)
        gate_points.append(db.DPoint(start + l / 2, low + LICON / 2))

    return {"p": [db.DPoint(centre, y + w / 2) for centre in centres],
            "n": [db.DPoint(centre, n_y + w / 2) for centre in centres],
            "gates": gate_points}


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


def front(layout):
    cell = layout.create_cell("front")
    width, height = 27.5, 17.0
    top_pin = height - 0.15
    right_pin = width - 0.15

    # ---------------------------------------------------------------- substrate ring
    ring(cell, "p", 0.0, 0.0, width, height)

    # ---------------------------------------------------------------- diode stack
    # Six lvt diodes in twelve fingers, ABCDEF FEDCBA, so each shared strip
    # is the node between two diodes. The end fingers are dummies on vss.
    stack_x, stack_y, stack_w = 0.71, 1.45, 10.0
    stack = mosfet(cell, "nfet_01v8", stack_x, stack_y, stack_w, 0.5, gates=14, pads="below")
    strips, gates = stack["sd"], stack["gates"]
    stack_right = strips[-1].x + 0.145
    rect(cell, "lvtn", stack_x - 0.18, stack_y - 0.18, stack_right + 0.18, stack_y + stack_w + 0.18)

    # each gate to its drain strip
    drains = [0] + list(range(2, 8)) + list(range(7, 13)) + [14]
    for gate, index in zip(gates, drains):
        strip = strips[index]
        rect(cell, "li", min(gate.x, strip.x) - 0.085, gate.y - 0.165, max(gate.x, strip.x) + 0.085, gate.y + 0.165)
        rect(cell, "li", strip.x - 0.085, gate.y - 0.165, strip.x + 0.085, stack_y + 0.3)

    # vss at both ends
    for outer, inner in ((0, 1), (14, 13)):
        rect(cell, "li", strips[outer].x - 0.085, TAP_WIDTH, strips[outer].x + 0.085, stack_y + 0.3)
        rect(cell, "li", min(strips[outer].x, strips[inner].x) - 0.085, stack_y + stack_w - 0.245,
             max(strips[outer].x, strips[inner].x) + 0.085, stack_y + stack_w - 0.075)

    # s1 to s5 across the two halves
    for level in range(1, 6):
        track_y = stack_y + 0.7 + 0.8 * (level - 1)
        left, right = strips[1 + level], strips[13 - level]
        via_stack(cell, left.x, track_y, "li", "met1")
        via_stack(cell, right.x, track_y, "li", "met1")
        wire(cell, "met1", [(left.x, track_y), (right.x, track_y)], 0.3)

    # vamp out of the top
    vamp_x, vamp_y = strips[7].x, 11.75
    rect(cell, "li", vamp_x - 0.085, stack_y + stack_w - 0.3, vamp_x + 0.085, vamp_y + 0.085)
    via_stack(cell, vamp_x, vamp_y, "li", "met2")

    # ---------------------------------------------------------------- n-well band
    band_bottom, band_top, ntap_y = 11.85, 16.41, 15.8
    rect(cell, "nwell", 0.56, band_bottom, 26.3, band_top)
    tap(cell, "n", 0.9, ntap_y, 26.1, ntap_y + TAP_WIDTH)
    rect(cell, "psdm", 0.3, 12.375, 26.005, 15.395)

    # ---------------------------------------------------------------- pFET mirror
    # Common centroid: xpd left on the lower row and right on the upper one.
    # The two rows face each other, so their gate pads share one contact row.
    row_low, row_high = 12.5, 14.27
    low = mosfet(cell, "pfet_01v8", 2.2, row_low, 1.0, 8.0, gates=2, pads="above")
    high = mosfet(cell, "pfet_01v8", 2.2, row_high, 1.0, 8.0, gates=2, pads="below")
    pad_y = low["gates"][0].y
    pdrn_low, vdd_low, vamp_low = low["sd"]
    vamp_high, vdd_high, pdrn_high = high["sd"]
    rect(cell, "li", vdd_low.x - 0.5, pad_y - 0.165, vdd_low.x + 0.5, pad_y + 0.165)
    rect(cell, "li", pdrn_low.x - 0.085, row_low + 0.9, pdrn_low.x + 0.4, pad_y + 0.165)
    rect(cell, "li", pdrn_high.x - 0.4, pad_y - 0.165, pdrn_high.x + 0.085, row_high + 0.1)

    # sources
    rect(cell, "li", vdd_high.x - 0.085, row_high + 0.9, vdd_high.x + 0.085, ntap_y + 0.05)
    via_stack(cell, vdd_low.x, vdd_low.y, "li", "met1")
    wire(cell, "met1", [(vdd_low.x, vdd_low.y), (vdd_low.x, ntap_y + 0.1)], 0.3)

    # dummies at the row ends, every terminal on vdd
    for row_y, side in ((row_low, "above"), (row_high, "below")):
        for left in (0.8, 19.9):
            mosfet(cell, "pfet_01v8", left, row_y, 1.0, 0.5, pads=side, ext=0.3)
    for left in (0.8, 19.9):
        rect(cell, "li", left + 0.065, row_low + 0.9, left + 1.035, ntap_y + 0.05)

    # vamp to both rows and out to the left edge
    via_stack(cell, vamp_high.x, vamp_high.y, "li", "met2")
    via_stack(cell, vamp_low.x, vamp_low.y, "li", "met2")
    wire(cell, "met2", [(vamp_x, vamp_y), (vamp_x, vamp_high.y), (0.15, vamp_high.y)], 0.3)
    wire(cell, "met2", [(vamp_x, vamp_low.y), (vamp_low.x, vamp_low.y)], 0.3)

    # ---------------------------------------------------------------- photoreceptor bias
    pr = mosfet(cell, "pfet_01v8", 21.3, row_low, 0.84, 4.0, pads="above")
    pr_vdd, pr_vpr = pr["sd"]
    vb_pr, = pr["gates"]
    rect(cell, "li", pr_vdd.x - 0.085, row_low + 0.6, pr_vdd.x + 0.085, ntap_y + 0.05)
    via_stack(cell, vb_pr.x, vb_pr.y, "li", "met2")
    wire(cell, "met2", [(vb_pr.x, vb_pr.y), (vb_pr.x, top_pin)], 0.3)

    # ---------------------------------------------------------------- nFET row
    # M_mirr stands beside M_fb in the same orientation. Their sizes differ,
    # so a common centroid is not possible.
    row_y = 7.6
    mirr = mosfet(cell, "nfet_01v8", 17.2, row_y, 2.0, 2.0, pads="below")
    fb = mosfet(cell, "nfet_01v8", 20.3, row_y, 3.0, 0.15, pads="below")
    amp = mosfet(cell, "nfet_01v8", 21.6, row_y, 2.0, 1.0, pads="above")
    cas = mosfet(cell, "nfet_01v8", 22.89, row_y, 2.0, 0.5, pads="above")
    rect(cell, "nsdm", 17.075, row_y - IMPLANT, 24.385, row_y + 3.0 + IMPLANT)
    mirr_vss, mirr_pdrn = mirr["sd"]
    fb_vdd, fb_pd = fb["sd"]
    amp_vss, ncas = amp["sd"]
    vpr = cas["sd"][1]
    vmirr_gate, = mirr["gates"]
    vfb, = fb["gates"]
    pd_gate, = amp["gates"]
    vb_cas, = cas["gates"]

    # vss: M_mirr to the stack's end strip, M_n to the right ring
    rect(cell, "li", strips[14].x - 0.085, 8.415, mirr_vss.x + 0.085, 8.585)
    rect(cell, "li", amp_vss.x - 0.085, 6.9, amp_vss.x + 0.085, row_y + 0.2)
    via_stack(cell, amp_vss.x, 7.0, "li", "met1")
    wire(cell, "met1", [(amp_vss.x, 7.0), (width - TAP_WIDTH / 2, 7.0)], 0.3)

    # M_fb drain up into the right dummies, which sit on vdd
    rect(cell, "li", fb_vdd.x - 0.085, row_y + 2.7, fb_vdd.x + 0.085, row_low + 0.95)

    # pdrn straight up into the mirror's gate row
    rect(cell, "li", mirr_pdrn.x - 0.085, row_y + 1.9, mirr_pdrn.x + 0.085, pad_y + 0.165)
    rect(cell, "li", pdrn_high.x, pad_y - 0.165, mirr_pdrn.x + 0.085, pad_y + 0.165)

    # vfb out of the top edge
    via_stack(cell, vfb.x, vfb.y, "li", "met2")
    vfb_x = 21.6
    wire(cell, "met2", [(vfb.x, vfb.y), (vfb_x, vfb.y), (vfb_x, top_pin)], 0.3)

    # vb_cas out of the right edge
    via_stack(cell, vb_cas.x, vb_cas.y, "li", "met1")
    via_stack(cell, 26.5, vb_cas.y, "met1", "met2")
    wire(cell, "met1", [(vb_cas.x, vb_cas.y), (26.5, vb_cas.y)], 0.3)
    wire(cell, "met2", [(26.5, vb_cas.y), (right_pin, vb_cas.y)], 0.3)

    # vpr up to M_pr
    vpr_y = 11.6
    rect(cell, "li", vpr.x - 0.085, row_y + 1.9, vpr.x + 0.085, vpr_y + 0.085)
    rect(cell, "li", vpr.x - 0.085, vpr_y - 0.085, pr_vpr.x + 0.085, vpr_y + 0.085)
    rect(cell, "li", pr_vpr.x - 0.085, vpr_y - 0.085, pr_vpr.x + 0.085, row_low + 0.2)

    # ---------------------------------------------------------------- reset switch in its own p-well
    # The n-well ring reaches 0.4 um outside the deep n-well and 1.03 um inside.
    x1, y1, x2, y2 = 17.8, 0.94, 22.26, 5.2
    rect(cell, "dnwell", x1, y1, x2, y2)
    hole = (x1 + 1.03, y1 + 1.03, x2 - 1.03, y2 - 1.03)
    rect(cell, "nwell", x1 - 0.4, y1 - 0.4, x2 + 0.4, hole[1])
    rect(cell, "nwell", x1 - 0.4, hole[3], x2 + 0.4, y2 + 0.4)
    rect(cell, "nwell", x1 - 0.4, hole[1], hole[0], hole[3])
    rect(cell, "nwell", hole[2], hole[1], x2 + 0.4, hole[3])
    rect(cell, "nwell", 22.4, 1.9, 23.75, 3.7)
    ring_tap_x = 21.905
    tap(cell, "n", ring_tap_x - TAP_WIDTH / 2, 1.3, ring_tap_x + TAP_WIDTH / 2, 4.8, metal=False)

    switch = mosfet(cell, "nfet_01v8", 19.2, 3.3, 0.42, 0.15, pads="below")
    sw_vmirr, sw_source = switch["sd"]
    sw_gate, = switch["gates"]
    well_tap_x = 20.705
    tap(cell, "p", well_tap_x - TAP_WIDTH / 2, 2.3, well_tap_x + TAP_WIDTH / 2, 3.9, metal=False)
    rect(cell, "li", sw_source.x, sw_source.y - 0.09, well_tap_x, sw_source.y + 0.09)

    # ---------------------------------------------------------------- reset inverter
    invp = mosfet(cell, "pfet_01v8", 22.6, 2.6, 0.42, 0.15, pads="below")
    invn = mosfet(cell, "nfet_01v8", 24.3, 2.6, 0.42, 0.15, pads="below")
    invp_vdd, invp_out = invp["sd"]
    invn_out, invn_vss = invn["sd"]
    rect(cell, "li", invp_out.x - 0.085, 3.1, invn_out.x + 0.085, 3.27)
    for strip in (invp_out, invn_out):
        rect(cell, "li", strip.x - 0.085, 2.8, strip.x + 0.085, 3.27)
    rect(cell, "li", ring_tap_x, 3.3, invp_vdd.x + 0.085, 3.47)
    rect(cell, "li", invp_vdd.x - 0.085, 2.8, invp_vdd.x + 0.085, 3.47)
    rect(cell, "li", invn_vss.x, 2.72, width - TAP_WIDTH, 2.89)

    # rst_mirr: switch gate and inverter gates
    rst_y = invp["gates"][0].y
    via_stack(cell, sw_gate.x, sw_gate.y, "li", "met1")
    for gate in (invp["gates"][0], invn["gates"][0]):
        via_stack(cell, gate.x, gate.y, "li", "met1")
    via_stack(cell, 26.6, rst_y, "met1", "met2")
    wire(cell, "met1", [(sw_gate.x, sw_gate.y), (sw_gate.x, rst_y), (26.6, rst_y)], 0.3)
    wire(cell, "met2", [(26.6, rst_y), (right_pin, rst_y)], 0.3)

    # rst_mirr_b down between the inverters and along the bottom to xcomp
    rst_b_x, rst_b_y = 23.8, 1.0
    rect(cell, "li", rst_b_x - 0.085, rst_b_y - 0.085, rst_b_x + 0.085, 3.27)
    via_stack(cell, rst_b_x, rst_b_y, "li", "met1")

    # vb_mirr: switch source and p-well tap
    vb_mirr_y = 3.75
    via_stack(cell, well_tap_x, vb_mirr_y, "li", "met1")
    via_stack(cell, 26.6, vb_mirr_y, "met1", "met2")
    wire(cell, "met1", [(well_tap_x, vb_mirr_y), (26.6, vb_mirr_y)], 0.3)
    wire(cell, "met2", [(26.6, vb_mirr_y), (right_pin, vb_mirr_y)], 0.3)

    # vdd down the right side to the ring tap and the inverter
    rail_x = 26.0
    via_stack(cell, ring_tap_x, 4.4, "li", "met2")
    via_stack(cell, rail_x, ntap_y + TAP_WIDTH / 2, "met1", "met2")
    wire(cell, "met2", [(ring_tap_x, 4.4), (rail_x, 4.4), (rail_x, ntap_y + TAP_WIDTH / 2)], 0.3)

    # ---------------------------------------------------------------- injection compensation
    comp = mosfet(cell, "nfet_01v8", 16.3, 4.3, 0.48, 0.15, pads="above")
    rect(cell, "nsdm", stack_right, 4.3 - IMPLANT, 16.3, 4.78 + IMPLANT)
    comp_left, comp_right = comp["sd"]
    comp_gate, = comp["gates"]
    join_y = 3.3
    rect(cell, "li", comp_left.x - 0.085, join_y - 0.085, comp_right.x + 0.085, join_y + 0.085)
    for strip in (comp_left, comp_right):
        rect(cell, "li", strip.x - 0.085, join_y - 0.085, strip.x + 0.085, 4.5)
    comp_mid = (comp_left.x + comp_right.x) / 2
    via_stack(cell, comp_mid, join_y, "li", "met1")
    wire(cell, "met1", [(rst_b_x, rst_b_y), (comp_mid, rst_b_y), (comp_mid, join_y)], 0.3)

    # ---------------------------------------------------------------- capacitors over the devices
    mim(cell, 5.2, 0.6, 10.0, 10.0)        # C_c, top plate vmirr
    mim(cell, 11.2, 11.9, 4.0, 4.0)        # C_m, top plate pd
    mim(cell, 19.0, 0.8, 7.0, 7.0)         # C_o, bottom plate vss
    rect(cell, "met3", 9.5, 10.6, 15.34, 12.0)

    # vss shields under C_c and C_m (C_o's own bottom plate is vss)
    rect(cell, "met2", 5.06, 0.46, 15.34, 10.74)
    rect(cell, "met2", 11.3, 10.74, 15.3, 12.5)
    rect(cell, "met1", 11.25, 11.7, 15.34, 15.5)
    via_stack(cell, strips[13].x, 6.0, "li", "met2")
    for shield_x in (12.0, 14.5):
        via_stack(cell, shield_x, 12.1, "met1", "met2")

    # C_o bottom plate to the ring
    rect(cell, "met3", 25.4, 0.05, 26.14, 0.7)
    via_stack(cell, 25.87, 0.3, "met1", "met3")

    # vpr: C_c and C_m bottom plate, C_o top plate, M_cas and M_pr
    # The met4 link is 0.34 um wide, which keeps it 0.4 um from both wide top
    # plates and still encloses its via3.
    rect(cell, "via3", 13.2, 11.13, 13.4, 11.33)
    vpr_stack_x = 25.0
    wire(cell, "met4", [(13.1, 11.23), (vpr_stack_x, 11.23), (vpr_stack_x, vpr_y)], 0.34)
    rect(cell, "met4", vpr_stack_x - 0.25, 7.8, vpr_stack_x + 0.25, vpr_y + 0.25)
    via_stack(cell, vpr_stack_x, vpr_y, "li", "met4")
    vpr_pin_x = 22.3
    wire(cell, "met2", [(vpr_stack_x, vpr_y), (vpr_pin_x, vpr_y), (vpr_pin_x, top_pin)], 0.3)

    # vmirr: C_c top plate down beside the capacitor, to M_mirr, xcomp and the switch
    plate_x = 16.8
    vmirr_y = 6.5
    wire(cell, "met4", [(15.0, vmirr_y), (plate_x + 0.25, vmirr_y)], 0.5)
    via_stack(cell, plate_x, vmirr_y, "met1", "met4")
    via_stack(cell, comp_gate.x, comp_gate.y, "li", "met1")
    via_stack(cell, 17.9, vmirr_gate.y, "li", "met1")
    rect(cell, "li", sw_vmirr.x - 0.085, sw_vmirr.y, sw_vmirr.x + 0.085, 4.4)
    via_stack(cell, sw_vmirr.x, 4.3, "li", "met1")
    wire(cell, "met1", [(plate_x, vmirr_y), (plate_x, comp_gate.y), (comp_gate.x, comp_gate.y)], 0.3)
    wire(cell, "met1", [(plate_x, 6.2), (sw_vmirr.x, 6.2), (sw_vmirr.x, 4.3)], 0.3)
    wire(cell, "met1", [(17.9, 6.2), (17.9, vmirr_gate.y)], 0.3)

    # pd: C_m top plate along met4 to a stack beside M_fb, then M_n and the top edge
    pd_x, pd_y = fb_pd.x, 13.2
    wire(cell, "met4", [(15.0, pd_y), (pd_x + 0.25, pd_y)], 0.5)
    via_stack(cell, pd_x, pd_y, "met1", "met4")
    via_stack(cell, fb_pd.x, 10.2, "li", "met1")
    via_stack(cell, pd_gate.x, pd_gate.y, "li", "met1")
    wire(cell, "met1", [(pd_x, pd_y), (pd_x, 10.2), (pd_gate.x, 10.2), (pd_gate.x, pd_gate.y)], 0.3)
    wire(cell, "met2", [(pd_x, pd_y), (pd_x, top_pin)], 0.3)

    # ---------------------------------------------------------------- ports
    label(cell, "met1", TAP_WIDTH / 2, TAP_WIDTH / 2, "vss")
    label(cell, "met1", 5.0, ntap_y + TAP_WIDTH / 2, "vdd")
    label(cell, "met2", 0.15, vamp_high.y, "vamp")
    label(cell, "met2", pd_x, top_pin, "pd")
    label(cell, "met2", vfb_x, top_pin, "vfb")
    label(cell, "met2", vpr_pin_x, top_pin, "vpr")
    label(cell, "met2", vb_pr.x, top_pin, "vb_pr")
    label(cell, "met2", right_pin, vb_cas.y, "vb_cas")
    label(cell, "met2", right_pin, rst_y, "rst_mirr")
    label(cell, "met2", right_pin, vb_mirr_y, "vb_mirr")
    return cell


def handshake(layout):
    cell = layout.create_cell("handshake")
    width = 27.4
    thin_n, thick_n, thick_p = "nfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5"
    row_x, bridge = 1.0, 2 * PAD_GAP + LICON

    # ---------------------------------------------------------------- rows
    # Thin logic lies at the bottom. Above it, thick devices that share a gate
    # (each long inverter, and the two pull-downs) face each other across a
    # gap that holds one contact for both.
    vdd_y, pair_y, band = 0.25, 0.96, 1.02
    pair_n_y = pair_y + 0.42 + band
    band_y = pair_y + 0.42 + 0.21
    track_a, track_b = pair_n_y + 0.8, pair_n_y + 1.28
    vss_y = track_b + 0.32
    tn4_y = vss_y + TAP_WIDTH + 0.37
    tp4_y = tn4_y + 0.42 + bridge
    tp3_y = tp4_y + 0.42 + 0.50
    well_b = (tp4_y - 0.38, tp3_y + 0.42 + 0.36)
    tnm_y = well_b[1] + 0.36
    tnr_y = tnm_y + 0.42 + bridge
    well_a_bottom = tnr_y + 0.42 + 0.35
    tp2_y = well_a_bottom + 0.54
    ntap_y = tp2_y + 0.42 + 0.30
    tp1_y = ntap_y + TAP_WIDTH + 0.30
    tn1_y = tp1_y + 0.42 + bridge
    well_a = (well_a_bottom, tp1_y + 0.42 + 0.38)
    top_y = tn1_y + 0.42 + 0.37
    charger_y = top_y + TAP_WIDTH + 0.76
    charger_tap_y = charger_y + 1.0 + 0.30
    well_c = (charger_y - 0.33, charger_tap_y + TAP_WIDTH + 0.33)
    notch_x = 21.75

    def middle(row_y):
        return row_y + 0.21

    def gap(row_y):
        return row_y + 0.42 + PAD_GAP + LICON / 2

    def at_band(point):
        return db.DPoint(point.x, band_y)

    # ---------------------------------------------------------------- wells, marks and taps
    rect(cell, "nwell", 0.0, 0.0, 20.5, pair_y + 0.84)
    tap(cell, "n", 0.4, vdd_y, 20.2, vdd_y + TAP_WIDTH)
    tap(cell, "p", 0.4, vss_y, 27.0, vss_y + TAP_WIDTH)

    # emn is thin, so the marker leaves a notch for it between the wells. The
    # marker starts THICK_MARK below the lowest thick row, 0.185 clear of the
    # vss tap that it does not mark (0.18 needed).
    rect(cell, "hvi", 0.0, tn4_y - THICK_MARK, width, well_b[1])
    rect(cell, "hvi", 0.0, well_b[1], notch_x, well_a[0])
    rect(cell, "hvi", 0.0, well_a[0], width, well_c[1] + 0.2)
    rect(cell, "nwell", 0.07, well_b[0], 26.83, well_b[1])
    rect(cell, "nwell", 0.07, well_a[0], 26.83, well_a[1])
    rect(cell, "nwell", 0.07, well_c[0], 26.83, well_c[1])
    tap(cell, "n", 0.4, tp3_y, 20.7, tp3_y + TAP_WIDTH, thick=True)
    tap(cell, "n", 0.4, ntap_y, 26.5, ntap_y + TAP_WIDTH, thick=True)
    tap(cell, "p", 0.4, top_y, 26.5, top_y + TAP_WIDTH, thick=True)

    # The core drops a vss riser on met1 at x = 24 onto the top p-tap, so the
    # charger well above it keeps met1 clear of that column and taps on li.
    tap(cell, "n", 0.4, charger_tap_y, 26.5, charger_tap_y + TAP_WIDTH, thick=True, metal=False)

    # The wells nearly span the cell, so the pull-downs between them get a
    # p-tap of their own to stay within latch-up reach of one.
    tap(cell, "p", 1.0, gap(tnm_y) - TAP_WIDTH / 2, 12.0, gap(tnm_y) + TAP_WIDTH / 2, thick=True, metal=False)

    # ---------------------------------------------------------------- thin logic
    requests = cmos_pair(cell, 1.0, pair_y, band, ["n", "p", "p", "n"])
    clear_path = cmos_pair(cell, 6.0, pair_y, band, ["n", "n", "p"])
    mirror_gate = cmos_pair(cell, 9.9, pair_y, band, ["n", "n"])
    held_gate = cmos_pair(cell, 12.7, pair_y, band, ["p", "p", "n"])
    set_gate = cmos_pair(cell, 16.6, pair_y, band, ["n", "p", "n"])
    rect(cell, "psdm", 1.0 - IMPLANT, pair_y - IMPLANT, 19.84 + IMPLANT, pair_y + 0.42 + IMPLANT)
    rect(cell, "nsdm", 1.0 - IMPLANT, pair_n_y - IMPLANT, 19.84 + IMPLANT, pair_n_y + 0.42 + IMPLANT)

    # ---------------------------------------------------------------- thick rows
    oi1n = mosfet(cell, thick_n, row_x, tn1_y, 0.42, 4.0, pads="below")
    rf1n = mosfet(cell, thick_n, row_x + 4.5, tn1_y, 0.42, 20.0, pads="below")
    oi1p = mosfet(cell, thick_p, row_x, tp1_y, 0.42, 4.0, pads="above")
    rf1p = mosfet(cell, thick_p, row_x + 4.5, tp1_y, 0.42, 20.0, pads="above")
    emp = mosfet(cell, thick_p, row_x, tp2_y, 0.42, 20.0, pads="below")
    fi1p = mosfet(cell, thick_p, row_x, tp4_y, 0.42, 4.0, pads="below")
    mr1p = mosfet(cell, thick_p, row_x + 4.5, tp4_y, 0.42, 20.0, pads="below")
    fi1n = mosfet(cell, thick_n, row_x, tn4_y, 0.42, 4.0, pads="above")
    mr1n = mosfet(cell, thick_n, row_x + 4.5, tn4_y, 0.42, 20.0, pads="above")
    mrpd = mosfet(cell, thick_n, 12.5, tnm_y, 0.42, 8.0, pads="above")
    rfpd = mosfet(cell, thick_n, 12.5, tnr_y, 0.42, 8.0, pads="below")
    emn = mosfet(cell, thin_n, 26.3, well_b[1] + 0.53, 4.0, 0.5, pads="above", turn=90)

    # The matched chargers share the top well with their drains facing. One
    # implant box covers both, because their diffusions are only 0.3 apart.
    mrchg = mosfet(cell, thick_p, 4.2, charger_y, 1.0, 10.0, pads="below")
    rfchg = mosfet(cell, thick_p, 15.5, charger_y, 1.0, 10.0, pads="below")
    rect(cell, "psdm", 4.2 - IMPLANT, charger_y - IMPLANT, 26.5 + IMPLANT, charger_y + 1.0 + IMPLANT)
    rect(cell, "hvntm", 12.5 - THICK_MARK, tnm_y - THICK_MARK, 21.5 + THICK_MARK, tnr_y + 0.42 + THICK_MARK)
    rect(cell, "nsdm", 12.5 - IMPLANT, tnm_y - IMPLANT, 21.5 + IMPLANT, tnr_y + 0.42 + IMPLANT)

    # ---------------------------------------------------------------- supplies
    vdd_rail, vss_rail = vdd_y + TAP_WIDTH / 2, vss_y + TAP_WIDTH / 2
    well_b_rail, well_a_rail = tp3_y + TAP_WIDTH / 2, ntap_y + TAP_WIDTH / 2
    top_rail, charger_rail = top_y + TAP_WIDTH / 2, charger_tap_y + TAP_WIDTH / 2
    for point in (requests["p"][2], clear_path["p"][2], mirror_gate["p"][1], held_gate["p"][1], set_gate["p"][1]):
        wire(cell, "li", [(point.x, point.y), (point.x, vdd_rail)], 0.17)
    for point in (requests["n"][0], requests["n"][2], requests["n"][4], clear_path["n"][0], clear_path["n"][2],
                  mirror_gate["n"][0], held_gate["n"][1], held_gate["n"][3], set_gate["n"][1], set_gate["n"][3]):
        wire(cell, "li", [(point.x, point.y), (point.x, vss_rail)], 0.17)
    for point, rail_y in ((oi1n["sd"][1], top_rail), (oi1p["sd"][1], well_a_rail), (emp["sd"][1], well_a_rail),
                          (fi1p["sd"][1], well_b_rail), (fi1n["sd"][1], vss_rail),
                          (mrchg["sd"][0], charger_rail), (rfchg["sd"][1], charger_rail)):
        wire(cell, "li", [(point.x, point.y), (point.x, rail_y)], 0.17)

    # vdd up the left edge to the thick wells
    for rail_y in (vdd_rail, well_b_rail, well_a_rail):
        via_stack(cell, 0.55, rail_y, "met1", "met2")
    via_stack(cell, 0.55, charger_rail, "li", "met2")
    wire(cell, "met2", [(0.55, vdd_rail), (0.55, charger_rail)], 0.2)

    # vss of the pull-downs and of emn
    pull_down_vss = mrpd["sd"][0]
    wire(cell, "li", [(pull_down_vss.x, pull_down_vss.y), (pull_down_vss.x, rfpd["sd"][0].y)], 0.17)
    wire(cell, "li", [(11.9, gap(tnm_y)), (pull_down_vss.x, gap(tnm_y))], 0.17)
    emn_vss, emn_empty = emn["sd"]
    for x, y in ((pull_down_vss.x, pull_down_vss.y), (23.3, emn_vss.y)):
        via_stack(cell, x, y, "li", "met2")
        via_stack(cell, x, vss_rail, "met1", "met2")
        wire(cell, "met2", [(x, y), (x, vss_rail)], 0.2)

    # ---------------------------------------------------------------- thin logic wiring
    # outputs cross the band on li, below the gate contacts on the n side
    def join(points):
        wire(cell, "li", [(point.x, point.y) for point in points], 0.17)

    refr_ok_pad, clear_b_pad = set_gate["gates"][1], clear_path["gates"][2]
    join([requests["p"][0], at_band(requests["p"][0]), at_band(requests["n"][1]), requests["n"][1]])
    join([requests["p"][4], at_band(requests["p"][4]), at_band(requests["n"][3]), requests["n"][3]])
    join([clear_path["p"][0], at_band(clear_path["p"][0]), at_band(clear_b_pad), clear_b_pad])
    join([clear_path["n"][1], at_band(clear_path["n"][1])])
    join([clear_path["p"][3], clear_path["n"][3]])
    join([mirror_gate["p"][0], at_band(mirror_gate["p"][0]), at_band(mirror_gate["p"][2])])
    join([mirror_gate["p"][2], mirror_gate["n"][2]])
    join([held_gate["p"][0], held_gate["n"][0]])
    join([held_gate["p"][3], at_band(held_gate["p"][3]), at_band(held_gate["n"][2]), held_gate["n"][2]])
    join([set_gate["p"][0], set_gate["n"][0]])
    join([at_band(set_gate["p"][0]), at_band(refr_ok_pad), refr_ok_pad])
    join([set_gate["p"][3], at_band(set_gate["p"][3]), at_band(set_gate["n"][2]), set_gate["n"][2]])

    # two met1 tracks between the n row and the vss rail
    def track(track_y, points):
        for point in points:
            wire(cell, "li", [(point.x, point.y), (point.x, track_y)], 0.17)
            via_stack(cell, point.x, track_y, "li", "met1")
        wire(cell, "met1", [(points[0].x, track_y), (points[-1].x, track_y)], 0.23)

    track(track_a, [clear_b_pad, mirror_gate["gates"][0]])
    track(track_a, [mirror_gate["gates"][1], held_gate["n"][0]])
    track(track_a, [held_gate["n"][2], set_gate["gates"][2]])
    track(track_b, [requests["gates"][0], requests["gates"][3], held_gate["gates"][2], set_gate["n"][2]])

    # ---------------------------------------------------------------- drains across the bridges
    for upper, lower in ((oi1n["sd"][0], oi1p["sd"][0]), (rf1n["sd"][1], rf1p["sd"][1]),
                         (fi1p["sd"][0], fi1n["sd"][0]), (mr1p["sd"][1], mr1n["sd"][1])):
        wire(cell, "li", [(upper.x, upper.y), (lower.x, lower.y)], 0.17)

    # ---------------------------------------------------------------- on, off and the inverter outputs
    for pad_y in (gap(tp1_y), gap(tn4_y)):
        via_stack(cell, 3.0, pad_y, "li", "met1")
        wire(cell, "met1", [(0.115, pad_y), (3.0, pad_y)], 0.23)

    def down(strip, pad):
        """Strip to met1, across to a met2 drop, and down to a thin gate contact."""
        via_stack(cell, strip.x, strip.y, "li", "met1")
        wire(cell, "met1", [(strip.x, strip.y), (pad.x, strip.y)], 0.23)
        via_stack(cell, pad.x, strip.y, "met1", "met2")
        wire(cell, "met2", [(pad.x, strip.y), (pad.x, pad.y)], 0.2)
        via_stack(cell, pad.x, pad.y, "li", "met2")

    down(oi1p["sd"][0], requests["gates"][1])
    down(fi1n["sd"][0], requests["gates"][2])
    down(rf1p["sd"][1], set_gate["gates"][0])
    down(mr1n["sd"][1], held_gate["gates"][0])
    down(emp["sd"][0], held_gate["gates"][1])

    # empty from emn joins the same drop
    empty_x = held_gate["gates"][1].x
    wire(cell, "li", [(23.0, emn_empty.y), (23.0, middle(tnr_y))], 0.17)
    via_stack(cell, 23.0, middle(tnr_y), "li", "met1")
    wire(cell, "met1", [(23.0, middle(tnr_y)), (empty_x, middle(tnr_y))], 0.23)
    via_stack(cell, empty_x, middle(tnr_y), "met1", "met2")

    # ---------------------------------------------------------------- clear and clear_b
    clear, clear_y = clear_path["n"][3], gap(tnm_y)
    via_stack(cell, clear.x, clear.y, "li", "met2")
    wire(cell, "met2", [(clear.x, clear.y), (clear.x, clear_y)], 0.2)
    via_stack(cell, clear.x, clear_y, "met1", "met2")
    wire(cell, "met1", [(clear.x, clear_y), (13.5, clear_y)], 0.23)
    via_stack(cell, 13.5, clear_y, "li", "met1")

    clear_b_y = tp2_y - PAD_GAP - LICON / 2
    via_stack(cell, 9.6, track_a, "met1", "met2")
    wire(cell, "met2", [(9.6, track_a), (9.6, clear_b_y)], 0.2)
    via_stack(cell, 9.6, clear_b_y, "li", "met2")

    # ---------------------------------------------------------------- refr and mirr
    refr_x, mirr_x = 21.915, mrpd["sd"][1].x
    refr_pd, emn_gate = rfpd["sd"][1], emn["gates"][0]
    wire(cell, "li", [(refr_pd.x, refr_pd.y), (refr_x, refr_pd.y)], 0.17)
    wire(cell, "li", [(refr_x, emn_gate.y), (refr_x, clear_b_y)], 0.17)
    via_stack(cell, refr_x, clear_b_y, "li", "met2")
    via_stack(cell, refr_x, gap(tp1_y), "li", "met2")
    mirr_track, refr_track = charger_y + 0.29, charger_y + 0.74
    wire(cell, "met2", [(refr_x, clear_b_y), (refr_x, refr_track)], 0.2)

    via_stack(cell, mirr_x, gap(tn4_y), "li", "met2")
    via_stack(cell, mirr_x, middle(tnm_y), "li", "met2")

    # charger drains on two met1 tracks
    for drain, x, track_y in ((mrchg["sd"][1], mirr_x, mirr_track), (rfchg["sd"][0], refr_x, refr_track)):
        via_stack(cell, drain.x, track_y, "li", "met1")
        wire(cell, "met1", [(drain.x, track_y), (x, track_y)], 0.23)
        via_stack(cell, x, track_y, "met1", "met2")

    # ---------------------------------------------------------------- vb_refr
    chargers_y = mrchg["gates"][0].y
    wire(cell, "li", [(mrchg["gates"][0].x, chargers_y), (rfchg["gates"][0].x, chargers_y)], 0.17)
    via_stack(cell, 25.0, chargers_y, "li", "met2")
    via_stack(cell, 25.0, clear_b_y, "met1", "met2")
    wire(cell, "met2", [(25.0, clear_b_y), (25.0, chargers_y)], 0.2)
    wire(cell, "met1", [(25.0, clear_b_y), (width - 0.115, clear_b_y)], 0.23)

    # ---------------------------------------------------------------- capacitors over the devices
    # Each top plate comes down beside its capacitor, because met3 that is not
    # a plate must stay 1.34 um from capm. The bottom plates are one piece of
    # met3, tied to both vss rails in the gap between the capacitors.
    mim(cell, 0.3, 0.3, 17.0, 17.0)
    mim(cell, 20.2, 0.3, 7.0, 7.0)
    refr_stack_y, mirr_stack_y = 10.9, 9.1
    wire(cell, "met2", [(mirr_x, gap(tn4_y)), (mirr_x, mirr_track)], 0.2)
    via_stack(cell, refr_x, refr_stack_y, "met2", "met4")
    via_stack(cell, mirr_x, mirr_stack_y, "met2", "met4")
    wire(cell, "met4", [(17.0, refr_stack_y), (refr_x + 0.25, refr_stack_y)], 0.5)
    wire(cell, "met4", [(mirr_x, 7.0), (mirr_x, mirr_stack_y)], 0.5)
    rect(cell, "met3", 17.3, 0.3 - MIM_METAL3, 20.2, 7.3 + MIM_METAL3)
    rect(cell, "met3", 17.3, top_rail - 0.4, 19.1, top_rail + 0.4)
    via_stack(cell, 19.5, vss_rail, "met1", "met3")
    via_stack(cell, 18.75, top_rail, "met1", "met3")

    # ---------------------------------------------------------------- ports
    # requests, acknowledge and resets leave at the bottom, on and off at the left
    for name, point in (("req_on", requests["p"][0]), ("req_off", requests["p"][4]),
                        ("arst", clear_path["gates"][0]), ("ack", clear_path["gates"][1]),
                        ("rst_mirr", mirror_gate["p"][0])):
        via_stack(cell, point.x, point.y, "li", "met2")
        wire(cell, "met2", [(point.x, point.y), (point.x, 0.1)], 0.2)
        label(cell, "met2", point.x, 0.15, name)
    rst_ca = set_gate["n"][2]
    via_stack(cell, rst_ca.x, track_b, "met1", "met2")
    wire(cell, "met2", [(rst_ca.x, track_b), (rst_ca.x, 0.1)], 0.2)
    label(cell, "met2", rst_ca.x, 0.15, "rst_ca")
    label(cell, "met1", 0.15, gap(tp1_y), "on")
    label(cell, "met1", 0.15, gap(tn4_y), "off")
    label(cell, "met1", width - 0.15, clear_b_y, "vb_refr")
    label(cell, "met1", 1.0, vdd_rail, "vdd")
    label(cell, "met1", 1.0, vss_rail, "vss")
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
    # At L = 8 the three loads take 26 um, more than the band holds beside the
    # inverters. offl and onl share a vdd strip in the band, and the vdiff load
    # stands in a second row above them, under the C2 tab line.
    load_y, upper_y = 10.45, 13.1
    load_w, load_l = 1.68, 8.0
    top_edge = height - 0.115
    rect(cell, "nwell", 0.72, 9.56, 28.5, 12.35)
    rect(cell, "nwell", 11.7, 12.0, 20.7, 15.0)
    tap(cell, "n", 0.9, 9.74, 20.6, 10.15, metal=False)
    rect(cell, "psdm", 0.3, load_y - IMPLANT, 5.555, load_y + 0.84 + IMPLANT)
    rect(cell, "psdm", 6.175, load_y - IMPLANT, 23.585, load_y + load_w + IMPLANT)
    rect(cell, "psdm", 11.775, upper_y - IMPLANT, 20.605, upper_y + load_w + IMPLANT)
    loads = mosfet(cell, thin_p, 6.3, load_y, load_w, load_l, gates=2, pads="above")
    load = mosfet(cell, thin_p, 11.9, upper_y, load_w, load_l, pads="above")
    offraw_load, load_vdd, onraw_load = loads["sd"]
    upper_vdd, vdiff_load = load["sd"]
    strip(load_vdd, 10.1, load_y + 0.1)

    # load gates to the top edge, vb_on over the off gate
    off_gate, on_gate = loads["gates"]
    diff_gate, = load["gates"]
    for pin_x, pad_x, gate_y, name in ((8.0, 8.0, off_gate.y, "vb_off"), (13.0, 15.7, on_gate.y, "vb_on"),
                                       (17.5, 17.5, diff_gate.y, "vb_diff")):
        via_stack(cell, pad_x, gate_y, "li", "met1")
        points = [(pad_x, gate_y)] + ([(pin_x, gate_y)] if pad_x != pin_x else []) + [(pin_x, top_edge)]
        wire(cell, "met1", points, 0.23)
        label(cell, "met1", pin_x, height - 0.2, name)

    # vdd from the n-tap and the upper load to the top edge
    vdd_x = 10.88
    via_stack(cell, vdd_x, 9.945, "li", "met1")
    via_stack(cell, upper_vdd.x, upper_vdd.y, "li", "met1")
    wire(cell, "met1", [(vdd_x, 9.945), (vdd_x, top_edge)], 0.23)
    wire(cell, "met1", [(upper_vdd.x, upper_vdd.y), (vdd_x, upper_vdd.y)], 0.23)
    label(cell, "met1", vdd_x, height - 0.2, "vdd")

    # onraw on from its step, offraw along the band from its channel
    via_stack(cell, onraw_load.x, onraw_load.y, "li", "met1")
    wire(cell, "met1", [(right_onraw, onraw_jog), (onraw_load.x, onraw_jog), (onraw_load.x, onraw_load.y)], 0.23)
    offraw_y = 9.95
    via_stack(cell, offraw_channel, offraw_y, "met1", "met2")
    via_stack(cell, offraw_load.x, offraw_load.y, "li", "met1")
    wire(cell, "met1", [(offraw_channel, offraw_y), (offraw_load.x, offraw_y),
                        (offraw_load.x, offraw_load.y)], 0.23)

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
    # off leaves above on, so the two nest with the handshake's pins one level up.
    for (bottom, top), y, name in ((outputs[0], 14.6, "off"), (outputs[2], 13.9, "on")):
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
    # rst_ca leaves at the right edge, clear of the bias pins along the top
    rst_y = 19.3
    via_stack(cell, rst_gate.x, rst_gate.y, "li", "met1")
    via_stack(cell, rst_gate.x, rst_y, "met1", "met2")
    wire(cell, "met1", [(rst_gate.x, rst_gate.y), (rst_gate.x, rst_y)], 0.23)
    wire(cell, "met2", [(rst_gate.x, rst_y), (width - 0.15, rst_y)], 0.3)
    label(cell, "met2", width - 0.15, rst_y, "rst_ca")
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

    # vdiff from band B right of the loads, the load drain under the tab line
    band_b_x = 25.3
    via_stack(cell, band_b_x, band_b_y, "li", "met1")
    wire(cell, "met1", [(band_b_x, band_b_y), (band_b_x, tab_y)], 0.23)
    via_stack(cell, vdiff_load.x, tab_y, "li", "met1")
    wire(cell, "met1", [(vdiff_load.x, tab_y), (vdiff_load.x, top_edge)], 0.23)
    label(cell, "met1", vdiff_load.x, height - 0.2, "vdiff")

    # vsf sheet to the left edge, above on and off
    vsf_y = 19.0
    via_stack(cell, 5.55, vsf_y, "met2", "met3")
    rect(cell, "met3", 5.3, vsf_y - 0.25, sheet[0] + 0.1, vsf_y + 0.25)
    wire(cell, "met2", [(5.55, vsf_y), (0.15, vsf_y)], 0.3)
    label(cell, "met2", 0.15, vsf_y, "vsf")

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


def irolux_pixel(layout):
    cell = layout.create_cell("irolux_pixel")
    leaves = {draw.__name__: draw(layout) for draw in (photodiode, front, buffer, amp, handshake)}

    def place(name, x, y):
        """Places a leaf cell and returns its pins, read from its labels, in core coordinates."""
        leaf = leaves[name]
        cell.insert(db.CellInstArray(leaf.cell_index(), db.Trans(snap(x), snap(y))))
        pins = {}
        for layer in TEXT.values():
            for shape in leaf.shapes(layout.layer(*layer)).each(db.Shapes.STexts):
                pins[shape.text_string] = db.DPoint(shape.dtext.x + x, shape.dtext.y + y)
        return pins

    def route(layer, points):
        wire(cell, layer, points, 0.3)

    # ---------------------------------------------------------------- floorplan
    # Buffer under the front end on the left, amplifier over the handshake on
    # the right. The photodiode's deep n-well stands 4.5 um clear of the
    # front's n-well, which Magic asks of every n-well outside it.
    left, right = 2.3, 35.2
    buffer_y, front_y = 0.8, 18.1
    handshake_y, amp_y = 2.0, 20.6
    buffer_top, handshake_top, amp_top = buffer_y + 16.3, handshake_y + 17.44, amp_y + 21.76
    diode_x, diode_y = left + 16.5, front_y + 19.4
    north, east = diode_y + 6.24 + 1.0, right + 35.9
    buf = place("buffer", left, buffer_y)
    fe = place("front", left, front_y)
    place("photodiode", diode_x, diode_y)
    ca = place("amp", right, amp_y)
    hs = place("handshake", right, handshake_y)

    # ---------------------------------------------------------------- lanes
    west_vdd, west_vb_sf, west_shield, west_vamp = 0.2, 0.35, 1.05, 1.75
    (lane_rst_mirr, lane_vb_cas, lane_vb_mirr, lane_vsf, lane_shield, lane_off,
     lane_on) = [left + 28.0 + 0.7 * index for index in range(7)]
    east_vb_refr, east_vss, east_rst_ca = east - 1.7, east - 1.0, east - 0.3
    south_vdd, south_track = 0.2, 1.25
    north_vdd = north - 0.2
    gap_y = (buffer_top + front_y) / 2
    spine_y = (handshake_top + amp_y) / 2
    edge = north - 0.15

    # ---------------------------------------------------------------- vdd
    # rails along the north, west and south edges
    riser_x = right + 19.6
    rect(cell, "met1", 0.0, north - 0.4, east, north)
    rect(cell, "met1", 0.0, 0.0, 0.4, north)
    rect(cell, "met1", 0.0, 0.0, riser_x + 0.15, 0.4)
    label(cell, "met1", 0.2, north_vdd, "vdd")

    # handshake from below, between its two capacitors
    rect(cell, "met1", riser_x - 0.15, south_vdd, riser_x + 0.15, hs["vdd"].y)

    # buffer across the gap under the front to the west rail
    route("met2", [(buf["vdd"].x, buf["vdd"].y), (buf["vdd"].x, gap_y)])
    via_stack(cell, buf["vdd"].x, gap_y, "met1", "met2")
    route("met1", [(buf["vdd"].x, gap_y), (west_vdd, gap_y)])

    # front up its own strap, amplifier straight up
    strap_x = left + 26.0
    route("met2", [(strap_x, fe["vdd"].y), (strap_x, north_vdd)])
    via_stack(cell, strap_x, north_vdd, "met1", "met2")
    rect(cell, "met1", ca["vdd"].x - 0.115, ca["vdd"].y, ca["vdd"].x + 0.115, north_vdd)

    # ---------------------------------------------------------------- vss
    # One spine: the buffer and front rings, across the centre channel,
    # between the handshake and the amplifier, up the east side to the port.
    spine_x = right - 0.35
    rect(cell, "met1", left + 10.0, buffer_top, left + 27.5, front_y)
    rect(cell, "met1", left + 27.0, gap_y - 0.2, spine_x + 0.15, gap_y + 0.2)
    rect(cell, "met1", spine_x - 0.15, gap_y - 0.2, spine_x + 0.15, spine_y + 0.2)
    rect(cell, "met1", spine_x - 0.15, spine_y - 0.2, east_vss + 0.15, spine_y + 0.2)
    for x in (right + 0.2, right + 33.1):
        rect(cell, "met1", x - 0.15, spine_y, x + 0.15, amp_y + 0.6)
    rect(cell, "met1", right + 23.85, handshake_top - 3.3, right + 24.15, spine_y)
    rect(cell, "met1", diode_x + 0.05, front_y + 16.8, diode_x + 0.35, diode_y + 0.2)
    via_stack(cell, east_vss, spine_y, "met1", "met2")
    route("met2", [(east_vss, hs["vb_refr"].y - 0.6), (east_vss, edge)])

    # The refractory node ramps by about 1.5 V after each event, and its top
    # plate faced the amplifier's vfg plates across 2 um of met4 (0.39 fF,
    # a 4 mV drift of vdiff towards ON). A vss strip on met4 stands between.
    shield_x = right + 30.3
    rect(cell, "met4", right + 0.3, handshake_top + 0.3, shield_x + 0.25, spine_y + 0.45)
    via_stack(cell, shield_x, spine_y, "met1", "met4")
    label(cell, "met2", east_vss, edge, "vss")

    # ---------------------------------------------------------------- photodiode and photoreceptor
    # pd leaves by the north edge, where the DAC joins it
    cathode_y = diode_y + 0.91 + TAP_WIDTH / 2
    route("met2", [(fe["pd"].x, fe["pd"].y), (fe["pd"].x, cathode_y)])
    via_stack(cell, fe["pd"].x, cathode_y, "met1", "met2")
    port_x, port_y = diode_x + 3.12, diode_y + 6.24 - 0.91 - TAP_WIDTH / 2
    via_stack(cell, port_x, port_y, "met1", "met2")
    route("met2", [(port_x, port_y), (port_x, edge)])
    label(cell, "met2", port_x, edge, "pd")

    # vpr onto the feedback gate, at the front's top edge
    rect(cell, "met2", fe["vfb"].x - 0.15, fe["vfb"].y - 0.15, fe["vpr"].x + 0.15, fe["vfb"].y + 0.15)

    # ---------------------------------------------------------------- west channel
    # vb_sf carries picoamperes, so a vdd lane keeps vamp off it
    route("met2", [(buf["vamp"].x, buf["vamp"].y), (west_vamp, buf["vamp"].y), (west_vamp, fe["vamp"].y),
                   (fe["vamp"].x, fe["vamp"].y)])
    route("met2", [(buf["vb_sf"].x, buf["vb_sf"].y), (west_vb_sf, buf["vb_sf"].y), (west_vb_sf, edge)])
    route("met2", [(west_shield, buf["vb_sf"].y + 0.6), (west_shield, fe["vamp"].y + 0.6)])
    via_stack(cell, west_shield, gap_y, "met1", "met2")

    # ---------------------------------------------------------------- vsf
    # vsf passes under rst_mirr on met1, and a vss lane keeps it from off
    join_x = left + 18.8
    route("met2", [(buf["vfb"].x, buf["vfb"].y), (join_x, buf["vfb"].y), (join_x, buf["vsf"].y),
                   (buf["vsf"].x, buf["vsf"].y)])
    via_stack(cell, join_x, buf["vsf"].y, "met1", "met2")
    route("met1", [(join_x, buf["vsf"].y), (lane_vsf, buf["vsf"].y)])
    via_stack(cell, lane_vsf, buf["vsf"].y, "met1", "met2")
    route("met2", [(lane_vsf, buf["vsf"].y), (lane_vsf, ca["vsf"].y), (ca["vsf"].x, ca["vsf"].y)])
    route("met2", [(lane_shield, buf["vsf"].y - 0.6), (lane_shield, ca["off"].y + 1.0)])
    via_stack(cell, lane_shield, gap_y, "met1", "met2")

    # ---------------------------------------------------------------- on and off, nested
    for name, lane in (("on", lane_on), ("off", lane_off)):
        route("met2", [(ca[name].x, ca[name].y), (lane, ca[name].y), (lane, hs[name].y)])
        via_stack(cell, lane, hs[name].y, "met1", "met2")
        route("met1", [(lane, hs[name].y), (hs[name].x, hs[name].y)])

    # ---------------------------------------------------------------- rst_mirr under the handshake
    route("met2", [(fe["rst_mirr"].x, fe["rst_mirr"].y), (lane_rst_mirr, fe["rst_mirr"].y),
                   (lane_rst_mirr, south_track)])
    via_stack(cell, lane_rst_mirr, south_track, "met1", "met2")
    route("met1", [(lane_rst_mirr, south_track), (hs["rst_mirr"].x, south_track)])
    via_stack(cell, hs["rst_mirr"].x, south_track, "met1", "met2")
    route("met2", [(hs["rst_mirr"].x, south_track), (hs["rst_mirr"].x, hs["rst_mirr"].y)])

    # ---------------------------------------------------------------- rst_ca round the east side
    # the vss lane stands between rst_ca and vb_refr
    stub_x = ca["rst_ca"].x + 0.55
    route("met2", [(ca["rst_ca"].x, ca["rst_ca"].y), (stub_x, ca["rst_ca"].y)])
    via_stack(cell, stub_x, ca["rst_ca"].y, "met1", "met2")
    route("met1", [(stub_x, ca["rst_ca"].y), (east_rst_ca, ca["rst_ca"].y)])
    via_stack(cell, east_rst_ca, ca["rst_ca"].y, "met1", "met2")
    route("met2", [(east_rst_ca, ca["rst_ca"].y), (east_rst_ca, south_track), (hs["rst_ca"].x, south_track),
                   (hs["rst_ca"].x, hs["rst_ca"].y)])

    # ---------------------------------------------------------------- amplifier gate onto vfg
    rect(cell, "met2", ca["vfg"].x - 0.15, ca["vfb"].y - 0.15, ca["vfg"].x + 0.15, ca["vfg"].y + 0.15)

    # ---------------------------------------------------------------- bias lines to the north edge
    ports = [("vb_sf", west_vb_sf), ("vb_pr", fe["vb_pr"].x), ("vb_cas", lane_vb_cas),
             ("vb_mirr", lane_vb_mirr), ("vb_refr", east_vb_refr)]
    route("met2", [(fe["vb_pr"].x, fe["vb_pr"].y), (fe["vb_pr"].x, edge)])
    for name, lane in (("vb_cas", lane_vb_cas), ("vb_mirr", lane_vb_mirr)):
        route("met2", [(fe[name].x, fe[name].y), (lane, fe[name].y), (lane, edge)])
    above_amp = amp_top + 0.4
    for name in ("vb_off", "vb_on", "vb_diff", "vb_rst"):
        point = ca[name]
        rect(cell, "met1", point.x - 0.115, point.y, point.x + 0.115, above_amp)
        via_stack(cell, point.x, above_amp, "met1", "met2")
        route("met2", [(point.x, above_amp), (point.x, edge)])
        ports.append((name, point.x))
    route("met1", [(hs["vb_refr"].x, hs["vb_refr"].y), (east_vb_refr, hs["vb_refr"].y)])
    via_stack(cell, east_vb_refr, hs["vb_refr"].y, "met1", "met2")
    route("met2", [(east_vb_refr, hs["vb_refr"].y), (east_vb_refr, edge)])
    for name, x in ports:
        label(cell, "met2", x, edge, name)

    # ---------------------------------------------------------------- array signals to the south edge
    for name in ("req_on", "req_off", "arst", "ack"):
        route("met2", [(hs[name].x, hs[name].y), (hs[name].x, 0.15)])
        label(cell, "met2", hs[name].x, 0.15, name)
    return cell


CELLS = [photodiode, front, buffer, amp, handshake, irolux_pixel]


def picture(gds, path, width=800):
    """The top cell of gds, in the kit's layer colours, as a PNG width pixels wide."""
    import klayout.lay as lay
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(path, width, round(width * box.height() / box.width()))


def main():
    parser = argparse.ArgumentParser(description="Draws the irolux core cells, one GDS each.")
    parser.add_argument("folder", nargs="?", default="build/gds")
    parser.add_argument("--png", metavar="PATH", help="also picture the core")
    arguments = parser.parse_args()
    os.makedirs(arguments.folder, exist_ok=True)
    for draw in CELLS:
        layout = db.Layout()
        layout.dbu = DBU
        cell = draw(layout)
        box = cell.dbbox()
        layout.write(os.path.join(arguments.folder, cell.name + ".gds"))
        print(f"{cell.name:12s} {box.width():7.3f} x {box.height():7.3f} um  {box.area():8.2f} um2")
    if arguments.png:
        picture(os.path.join(arguments.folder, "irolux_pixel.gds"), arguments.png)


if __name__ == "__main__":
    main()
