"""Layout of ota_main: two-stage Miller OTA with its switched-capacitor CMFB."""

import os
from collections import defaultdict

import routing

# device sizes, as in ip/ota_main.sp
# transistors: model, total w, l, total fingers, drawn units
SIZES = {
    "xmb": ("nfet_01v8", 4, 0.5, 1, 1),
    "xmb1": ("nfet_01v8", 4, 0.5, 1, 1),
    "xmb2": ("nfet_01v8", 4, 0.5, 1, 1),
    "xpb": ("pfet_01v8_lvt", 32, 1, 2, 1),
    "xpb1": ("pfet_01v8_lvt", 32, 1, 2, 1),
    "xpb2": ("pfet_01v8_lvt", 32, 1, 2, 1),
    "xpc": ("pfet_01v8_lvt", 1, 1, 1, 1),
    "xnc1": ("nfet_01v8_lvt", 3.2, 0.5, 2, 1),
    "xnc2": ("nfet_01v8_lvt", 16, 0.5, 2, 1),
    "xmbt": ("nfet_01v8", 8, 1, 1, 1),
    "xmt": ("nfet_01v8", 160, 1, 8, 1),
    "xm1": ("nfet_01v8_lvt", 16, 0.35, 4, 4),
    "xm2": ("nfet_01v8_lvt", 16, 0.35, 4, 4),
    "dummy": ("nfet_01v8_lvt", 4, 0.35, 1, 1),
    "xm11": ("nfet_01v8_lvt", 16, 0.5, 2, 1),
    "xm12": ("nfet_01v8_lvt", 16, 0.5, 2, 1),
    "xm3": ("pfet_01v8_lvt", 42, 0.5, 2, 1),
    "xm4": ("pfet_01v8_lvt", 42, 0.5, 2, 1),
    "xm13": ("pfet_01v8_lvt", 42, 0.5, 2, 1),
    "xm14": ("pfet_01v8_lvt", 42, 0.5, 2, 1),
    "xm5": ("pfet_01v8_lvt", 120, 0.5, 10, 1),
    "xm6": ("pfet_01v8_lvt", 120, 0.5, 10, 1),
    "xm7": ("nfet_01v8", 40, 0.5, 10, 1),
    "xm8": ("nfet_01v8", 40, 0.5, 10, 1),
    "xm9": ("nfet_01v8", 120, 0.5, 10, 1),
    "xm10": ("nfet_01v8", 120, 0.5, 10, 1),
    "xr5": ("pfet_01v8_lvt", 12, 0.5, 1, 1),
    "xr7": ("nfet_01v8", 4, 0.5, 1, 1),
    "xr9": ("nfet_01v8", 12, 0.5, 1, 1),
    "xa1": ("nfet_01v8_lvt", 2, 1, 1, 1),
    "xa2": ("nfet_01v8_lvt", 2, 1, 1, 1),
    "xa3": ("pfet_01v8_lvt", 2, 1, 1, 1),
    "xa4": ("pfet_01v8_lvt", 2, 1, 1, 1),
    "xa5": ("nfet_01v8", 1, 0.5, 1, 1),
}
# transmission gates: wn, wp, fingers of each half, drawn units
SWITCH_SIZES = {
    "xsf": (4, 8, 2, 2),
    "xs1": (1, 2, 1, 1), "xs2": (1, 2, 1, 1), "xs3": (1, 2, 1, 1), "xs4": (1, 2, 1, 1),
    "xs5": (1, 2, 1, 1), "xs6": (1, 2, 1, 1), "xs7": (1, 2, 1, 1), "xs8": (1, 2, 1, 1),
}
SWITCH_L = 0.35
# res_high_po: model, w, total l, straight segments
# The segments are joined in series by met1, so the extracted length equals the drawn one. Magic's
# own snake of the same resistor extracts about 0.6 % short.
RESISTOR_SIZES = {
    "xr1": ("res_high_po_0p35", 0.35, 500, 20),
    "xr2": ("res_high_po_0p35", 0.35, 500, 20),
    "xrzp": ("res_high_po_0p69", 0.69, 1, 1),
    "xrzn": ("res_high_po_0p69", 0.69, 1, 1),
}
# cap_mim_m3_1: w, l
MIM_SIZES = {
    "xcmp": (24.3, 24.3), "xcmn": (24.3, 24.3),
    "xccp": (9.85, 9.85), "xccn": (9.85, 9.85),
    "xcrp": (9.85, 9.85), "xcrn": (9.85, 9.85),
    "xcf1": (4.85, 4.85), "xcf2": (4.85, 4.85),
    "xcr": (9.85, 9.85),
}

# transistor terminals: even stripes, odd stripes, gate, body
NETS = {
    "xmb": ("vss", "ib", "ib", "vss"),
    "xmb1": ("vss", "vpb", "ib", "vss"),
    "xmb2": ("vss", "vcp", "ib", "vss"),
    "xpb": ("vdd", "vpb", "vpb", "vdd"),
    "xpb1": ("vdd", "vcn", "vpb", "vdd"),
    "xpb2": ("vdd", "vbt", "vpb", "vdd"),
    "xpc": ("vdd", "vcp", "vcp", "vdd"),
    "xnc1": ("vx", "vcn", "vcn", "vss"),
    "xnc2": ("vss", "vx", "vx", "vss"),
    "xmbt": ("vss", "vbt", "vbt", "vss"),
    "xmt": ("vss", "tail", "vbt", "vss"),
    "xm1": ("tail", "dp", "inp", "vss"),
    "xm2": ("tail", "dn", "inn", "vss"),
    "dummy": ("vss", "vss", "vss", "vss"),
    "xm11": ("dp", "fp", "vcn", "vss"),
    "xm12": ("dn", "fn", "vcn", "vss"),
    "xm3": ("vdd", "lp", "cmf", "vdd"),
    "xm4": ("vdd", "ln", "cmf", "vdd"),
    "xm13": ("lp", "fp", "vcp", "vdd"),
    "xm14": ("ln", "fn", "vcp", "vdd"),
    "xm5": ("vdd", "outp", "fp", "vdd"),
    "xm6": ("vdd", "outn", "fn", "vdd"),
    "xm7": ("vss", "outp", "ib", "vss"),
    "xm8": ("vss", "outn", "ib", "vss"),
    "xm9": ("vss", "outp", "cmg", "vss"),
    "xm10": ("vss", "outn", "cmg", "vss"),
    "xr5": ("vdd", "replica", "cmf", "vdd"),
    "xr7": ("vss", "replica", "ib", "vss"),
    "xr9": ("vss", "replica", "cmbias_gate", "vss"),
    "xa1": ("amptail", "ampd", "replica", "vss"),
    "xa2": ("amptail", "cmbias", "vcm", "vss"),
    "xa3": ("vdd", "ampd", "ampd", "vdd"),
    "xa4": ("vdd", "cmbias", "ampd", "vdd"),
    "xa5": ("vss", "amptail", "ib", "vss"),
}
# transmission gates: a, b, en, enb
SWITCHES = {
    "xsf": ("fp", "fn", "p1", "p1b"),
    "xs1": ("rpt", "vcm", "p2", "p2b"),
    "xs2": ("rpb", "cmbias", "p2", "p2b"),
    "xs3": ("rnt", "vcm", "p2", "p2b"),
    "xs4": ("rnb", "cmbias", "p2", "p2b"),
    "xs5": ("rpt", "outp", "p1", "p1b"),
    "xs6": ("rpb", "cmg", "p1", "p1b"),
    "xs7": ("rnt", "outn", "p1", "p1b"),
    "xs8": ("rnb", "cmg", "p1", "p1b"),
}
# resistors: first end, last end, body
RESISTORS = {
    "xr1": ("fp", "cmf", "vss"),
    "xr2": ("fn", "cmf", "vss"),
    "xrzp": ("fp", "zp", "vss"),
    "xrzn": ("fn", "zn", "vss"),
}
# capacitors: top plate, bottom plate
CAPS = {
    "xcmp": ("zp", "outp"), "xcmn": ("zn", "outn"),
    "xccp": ("outp", "cmg"), "xccn": ("outn", "cmg"),
    "xcrp": ("rpt", "rpb"), "xcrn": ("rnt", "rnb"),
    "xcf1": ("fp", "cmf"), "xcf2": ("fn", "cmf"),
    "xcr": ("replica", "cmbias"),
}
# differential pairs, p net to n net; the p side is drawn left of the axis
PAIRS = {"inp": "inn", "dp": "dn", "fp": "fn", "lp": "ln", "outp": "outn", "zp": "zn", "rpt": "rnt", "rpb": "rnb"}
PORTS = "inp inn outp outn vcm ib p1 p1b p2 p2b cmbias cmbias_gate vdd vss".split()

# Rows from the bottom: (name, left of the core, core, right of the core). The second half of a core
# is drawn mirrored. The input pair is four units a side over two rows, ABBA below BAAB, with dummies
# at both ends. The replica and its servo sit at the right ends, where a resize moves nothing else.
# The reset switch is two single-finger units either side of the axis. As one two-finger device it gave
# fp both outer stripes, next to the guard ring, and about 2 fF more than fn.
TG_ORDER = ["xs5", "xs1", "xs2", "xs6", "xsf", "xsf", "xs8", "xs4", "xs3", "xs7"]
ROWS = [
    ("tg_n", [], TG_ORDER, []),
    ("sink", ["xmb2", "xmb1", "xmb"], ["xm9", "xm7", "xmt", "xm8", "xm10"], ["xr7", "xr9", "xa5"]),
    ("pair_a", ["xmbt", "xnc2"], ["xm11", "dummy", "xm1", "xm2", "xm2", "xm1", "dummy", "xm12"], ["xa1", "xa2"]),
    ("pair_b", ["xnc1"], ["dummy", "xm2", "xm1", "xm1", "xm2", "dummy"], []),
    ("load", ["xpc", "xpb2", "xpb1", "xpb"], ["xm5", "xm3", "xm13", "xm14", "xm4", "xm6"], ["xr5", "xa3", "xa4"]),
    ("tg_p", [], TG_ORDER, []),
]
RESISTOR_ORDER = ["xr1", "xrzp", "xrzn", "xr2"]
CAP_ORDER = ["xcmp", "xccp", "xcrp", "xcf1", "xcf2", "xcrn", "xccn", "xcmn", "xcr"]
CAP_MIRRORED = {"xcf2", "xcrn", "xccn", "xcmn"}

GAP_N = 0.4
GAP_P = 1.4


def _model(unit):
    """(model, finger w, l, fingers, terminal nets) of a drawn unit such as xm1 or xs3.n."""
    name, _, half = unit.partition(".")
    if name in SWITCHES:
        a, b, en, enb = SWITCHES[name]
        wn, wp, nf, units = SWITCH_SIZES[name]
        if half == "n":
            return "nfet_01v8_lvt", wn / nf, SWITCH_L, nf // units, (a, b, en, "vss")
        return "pfet_01v8_lvt", wp / nf, SWITCH_L, nf // units, (a, b, enb, "vdd")
    model, w, l, nf, units = SIZES[name]
    return model, w / nf, l, nf // units, NETS[name]


def _resistor_request(name):
    model, w, l, segments = RESISTOR_SIZES[name]
    params = (("w", w), ("l", round(l / segments, 4)), ("nx", segments), ("m", 1), ("guard", 1),
              ("full_metal", 1), ("viagl", 100))
    return "sky130_fd_pr__" + model, params


def _check_units():
    drawn = defaultdict(int)
    for _, left, core, right in ROWS:
        for unit in left + core + right:
            if unit in SIZES:
                drawn[unit] += 1
    for name, (_, _, _, nf, units) in SIZES.items():
        if name != "dummy" and drawn[name] != units:
            raise ValueError(f"{name} is drawn as {drawn[name]} units, its size asks for {units}")
        if nf % units:
            raise ValueError(f"{name}: {nf} fingers do not split into {units} units")


def draw(layout, devices, folder="build/layout/ota_main"):
    _check_units()
    top = layout.create_cell("ota_main")
    dv = devices
    rows = routing.halves(ROWS)

    # generated cells
    requests = routing.transistor_requests(rows, _model)
    requests.update({r: _resistor_request(r) for r in RESISTOR_ORDER})
    requests.update({c: dv.mim_request(*MIM_SIZES[c]) for c in CAP_ORDER})
    cell_of = dv.build(layout, requests, os.path.join(folder, "devices"), prefix="om_")

    router = routing.Router(layout, top, PAIRS, p_left=True, paths=False, mirror_right=False, left_gaps=1, via3_drop=1.9)
    box = router.box

    # transistor rows
    for index, (name, left, core, right) in enumerate(rows):
        gap = GAP_P if name in ("load", "tg_p") else GAP_N
        placement, half = router.place_row((left, core, right), cell_of, gap)
        row = router.open_row(2 * index, placement, half, cell_of, lambda unit: _model(unit)[4])
        router.close_row(row)

    # resistor row: both ends of a serpentine below, the top end of a single segment above
    index = 2 * len(rows)
    gap = 2.0
    widths = [cell_of[name].dbbox().width() for name in RESISTOR_ORDER]
    x = -(sum(widths) + gap * (len(widths) - 1)) / 2
    below, above, below_spans, above_spans, centres = [], [], {}, {}, []
    for name, width in zip(RESISTOR_ORDER, widths):
        first, last, body = RESISTORS[name]
        segments = RESISTOR_SIZES[name][3]
        below += [first, body] + ([last] if segments > 1 else [])
        for net in [first, body] + ([last] if segments > 1 else []):
            routing.widen(below_spans, net, x, x + width)
        if segments == 1:
            above.append(last)
            routing.widen(above_spans, last, x, x + width)
        centres.append(x + width / 2)
        x += width + gap
    router.channel(index, below, below_spans, True)
    y_row = router.y + 0.3
    placed_resistors = []
    for k, name in enumerate(RESISTOR_ORDER):
        cell = cell_of[name]
        mirror = k >= len(RESISTOR_ORDER) // 2
        x0 = centres[k] + cell.dbbox().center().x if mirror else centres[k] - cell.dbbox().center().x
        y0 = y_row - cell.dbbox().bottom
        dv.place_cell(top, cell, x0, y0, mirror)
        heads = sorted(dv.shapes_of(layout, cell, dv.MET1, x0, y0, mirror), key=lambda b: (b.center().x, b.bottom))
        placed_resistors.append((name, heads, mirror))
    height = max(cell_of[name].dbbox().height() for name in RESISTOR_ORDER)
    router.cores.append((y_row, y_row + height, (sum(widths) + gap * (len(widths) - 1)) / 2))
    router.y = y_row + height + 0.3
    router.channel(index + 1, above, above_spans, False)

    for name, heads, mirror in placed_resistors:
        first, last, body = RESISTORS[name]
        ring = heads[-1] if mirror else heads[0]
        heads = [h for h in heads if h is not ring]
        router.drop(index, body, ring.center().x, ring.bottom + 0.1, ring.width())
        pairs = [(heads[k], heads[k + 1]) for k in range(0, len(heads), 2)]
        if mirror:
            pairs.reverse()
        if len(pairs) == 1:
            low, high = pairs[0]
            router.drop(index, first, low.center().x, low.bottom + 0.1, low.width())
            x_head = high.center().x
            y_track = router.tracks[(index + 1, last)]
            box(dv.MET1, x_head - high.width() / 2, high.top - 0.1, x_head + high.width() / 2, y_track)
            dv.via1(layout, top, x_head, y_track)
            router.points[(index + 1, last)].append(x_head)
            continue
        # series joints alternate top and bottom, so both ends stay at the bottom
        for k in range(len(pairs) - 1):
            end = 1 if k % 2 == 0 else 0
            one, other = pairs[k][end], pairs[k + 1][end]
            y0 = max(one.bottom, other.bottom) + 0.3
            box(dv.MET1, min(one.left, other.left), y0, max(one.right, other.right), y0 + 0.5)
        for net, (low, _) in ((first, pairs[0]), (last, pairs[-1])):
            router.drop(index, net, low.center().x, low.bottom + 0.1, low.width())

    # capacitor row, xcr right of the centred ones
    router.cap_row(index + 2, CAP_ORDER, cell_of, CAPS, lift=1.6, mirrored=CAP_MIRRORED, centred=len(CAP_ORDER) - 1)

    router.finish(PORTS)
    return top
