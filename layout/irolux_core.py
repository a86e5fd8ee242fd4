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


def mosfet(cell, device, x, y, w, l, gates=1, pads="below", turn=0, ext=None):
    """
    One transistor, or several gates sharing diffusion in a row, contacted to li.
    The channel runs along x from the diffusion corner x, y, before the device
    is turned by turn degrees about that corner. Returns the li centres of the
    source and drain strips and of the gate pads, in drawing order.
    """
    kind = DEVICES[device]
    ext = kind["ext"] if ext is None else ext
    turned = db.DCplxTrans(1.0, turn, False, x, y)
    shapes = []

    def draw(layer, x1, y1, x2, y2):
        shapes.append((layer, db.DBox(x1, y1, x2, y2)))

    # diffusion, implant and thick-oxide marks
    length = 2 * ext + gates * l + (gates - 1) * 2 * ext
    draw("diff", 0, 0, length, w)
    implant = "nsdm" if kind["type"] == "n" else "psdm"
    draw(implant, -IMPLANT, -IMPLANT, length + IMPLANT, w + IMPLANT)
    if kind["thick"]:
        draw("hvi", -THICK_MARK, -THICK_MARK, length + THICK_MARK, w + THICK_MARK)
        if kind["type"] == "n":
            draw("hvntm", -THICK_MARK, -THICK_MARK, length + THICK_MARK, w + THICK_MARK)

    # source and drain strips
    starts = [ext + index * (l + 2 * ext) for index in range(gates)]
    centres = [ext / 2] + [start - ext for start in starts[1:]] + [starts[-1] + l + ext / 2]
    offsets = row_of_cuts(w, LICON, LICON_PITCH, 0.06)
    for centre in centres:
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


CELLS = [photodiode, buffer]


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
