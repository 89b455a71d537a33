"""Layout of ota_main: two-stage Miller OTA with its switched-capacitor CMFB."""

import os
from collections import defaultdict

# device sizes, as in ip/ota_main.sp
# transistors: model, total w, l, total fingers, drawn units
SIZES = {
    "xmb": ("nfet_01v8", 4, 0.5, 2, 1),
    "xmb1": ("nfet_01v8", 4, 0.5, 2, 1),
    "xmb2": ("nfet_01v8", 4, 0.5, 2, 1),
    "xpb": ("pfet_01v8_lvt", 32, 1, 4, 1),
    "xpb1": ("pfet_01v8_lvt", 32, 1, 4, 1),
    "xpb2": ("pfet_01v8_lvt", 32, 1, 4, 1),
    "xpc": ("pfet_01v8_lvt", 1, 1, 1, 1),
    "xnc1": ("nfet_01v8_lvt", 3.2, 0.5, 2, 1),
    "xnc2": ("nfet_01v8_lvt", 16, 0.5, 4, 1),
    "xmbt": ("nfet_01v8", 8, 1, 2, 1),
    "xmt": ("nfet_01v8", 160, 1, 16, 1),
    "xm1": ("nfet_01v8_lvt", 16, 0.35, 8, 4),
    "xm2": ("nfet_01v8_lvt", 16, 0.35, 8, 4),
    "dummy": ("nfet_01v8_lvt", 4, 0.35, 2, 1),
    "xm11": ("nfet_01v8_lvt", 16, 0.5, 4, 1),
    "xm12": ("nfet_01v8_lvt", 16, 0.5, 4, 1),
    "xm3": ("pfet_01v8_lvt", 42, 0.5, 6, 1),
    "xm4": ("pfet_01v8_lvt", 42, 0.5, 6, 1),
    "xm13": ("pfet_01v8_lvt", 42, 0.5, 6, 1),
    "xm14": ("pfet_01v8_lvt", 42, 0.5, 6, 1),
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
TWINS = {**PAIRS, **{n: p for p, n in PAIRS.items()}}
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

# routing grid, um
TRACK = 0.32
PITCH = 0.7
MARGIN = 0.6
TRUNK = 0.4
TRUNK_PITCH = 0.8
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


def _mos_request(unit):
    model, finger, l, nf, _ = _model(unit)
    params = (("w", round(finger, 3)), ("l", l), ("nf", nf), ("m", 1), ("guard", 1),
              ("full_metal", 1), ("botc", 0), ("viagl", 100))
    return "sky130_fd_pr__" + model, params


def _resistor_request(name):
    model, w, l, segments = RESISTOR_SIZES[name]
    params = (("w", w), ("l", round(l / segments, 4)), ("nx", segments), ("m", 1), ("guard", 1),
              ("full_metal", 1), ("viagl", 100))
    return "sky130_fd_pr__" + model, params


def _mim_request(name):
    w, l = MIM_SIZES[name]
    return "sky130_fd_pr__cap_mim_m3_1", (("w", w), ("l", l))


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

    def box(layer, x0, y0, x1, y1):
        dv.box(layout, top, layer, x0, y0, x1, y1)

    # unit lists per row, switches split into their two halves
    rows = []
    for name, left, core, right in ROWS:
        half = ".n" if name == "tg_n" else ".p" if name == "tg_p" else ""
        rows.append((name, [u + half for u in left], [u + half for u in core], [u + half for u in right]))

    # generated cells
    units = sorted({u for _, left, core, right in rows for u in left + core + right})
    requests = {u: _mos_request(u) for u in units}
    requests.update({r: _resistor_request(r) for r in RESISTOR_ORDER})
    requests.update({c: _mim_request(c) for c in CAP_ORDER})
    paths = dv.generate(list(requests.values()), os.path.join(folder, "devices"))
    cells = {}
    for unit, request in requests.items():
        key = paths[request].stem
        if key not in cells:
            cells[key] = dv.load(layout, paths[request], "om_" + key)
    cell_of = {unit: cells[paths[request].stem] for unit, request in requests.items()}

    points = defaultdict(list)   # (channel, net) -> x of every via on that track
    tracks = {}                  # (channel, net) -> y
    first_pad = {}               # net -> (x, y) of a met1 pad in the top cell
    stacked = defaultdict(int)   # p net -> channels so far in which its pair could not share a lane
    met3 = []                    # (x, y0, y1) of every vertical met3 piece
    cores = []                   # (y0, y1, half width) of the mirrored core of every row
    beside = []                  # boxes of the units left and right of the cores
    y = 0.0

    def channel(index, nets, spans, row_above):
        """Lanes of one channel, those of pairs next to the row so that both nets see the same neighbours."""
        nonlocal y
        nets = list(dict.fromkeys(nets))
        lanes, paired = [], []
        for net in nets:
            twin = TWINS.get(net)
            if twin not in nets:
                lanes.append([net])
            elif net in PAIRS:
                # twins on opposite halves share one lane
                if spans[net][1] < 0 < spans[twin][0]:
                    paired.append([net, twin])
                else:
                    # stacked twins take turns on the upper lane from one channel to the next
                    stacked[net] += 1
                    paired += [[net], [twin]] if stacked[net] % 2 else [[twin], [net]]
        lanes = lanes + paired if row_above else paired + lanes
        for k, lane in enumerate(lanes):
            for net in lane:
                tracks[(index, net)] = y + MARGIN + k * PITCH
        y += 2 * MARGIN + max(len(lanes) - 1, 0) * PITCH

    def widen(spans, net, x0, x1):
        low, high = spans.get(net, (x0, x1))
        spans[net] = (min(low, x0), max(high, x1))

    def drop(index, net, x, y_from, width):
        """met1 from a device terminal to its track, with a via1 on the track."""
        y_track = tracks[(index, net)]
        box(dv.MET1, x - width / 2, y_track, x + width / 2, y_from)
        dv.via1(layout, top, x, y_track)
        points[(index, net)].append(x)
        first_pad.setdefault(net, (x, y_track))

    def place_row(units, gap):
        """x centre and mirror flag of every unit, the core centred on x = 0."""
        left, core, right = units
        width = {u: cell_of[u].dbbox().width() for u in left + core + right}
        x_left = -(sum(width[u] for u in core) + gap * (len(core) - 1)) / 2
        placement, x = [], x_left
        for k, unit in enumerate(core):
            placement.append((unit, x + width[unit] / 2, k >= (len(core) + 1) // 2))
            x += width[unit] + gap
        for unit in right:
            x += gap
            placement.append((unit, x + width[unit] / 2, False))
            x += width[unit] + gap
        x = x_left - gap
        for unit in reversed(left):
            x -= gap + width[unit]
            placement.insert(0, (unit, x + width[unit] / 2, False))
        return placement, -x_left

    def centred(cell, x):
        """Origin that puts the cell's box centre at x."""
        return x - cell.dbbox().center().x

    # transistor rows: S/D channel below, gate channel above
    for index, (name, left, core, right) in enumerate(rows):
        pfet = name in ("load", "tg_p")
        placement, half = place_row((left, core, right), GAP_P if pfet else GAP_N)
        sd_nets, gate_nets, sd_spans, gate_spans = [], [], {}, {}
        for unit, x, _ in placement:
            a, b, g, body = _model(unit)[4]
            x0, x1 = x - cell_of[unit].dbbox().width() / 2, x + cell_of[unit].dbbox().width() / 2
            sd_nets += [a, b, body]
            for net in (a, b, body):
                widen(sd_spans, net, x0, x1)
            if g not in (a, b):
                gate_nets.append(g)
                widen(gate_spans, g, x0, x1)
        channel(2 * index, sd_nets, sd_spans, True)
        y_row = y + 0.3
        height = max(cell_of[u].dbbox().height() for u, _, _ in placement)
        cores.append((y_row, y_row + height, half))
        mos = []
        for k, (unit, x, mirror) in enumerate(placement):
            y_centre = y_row + cell_of[unit].dbbox().height() / 2
            mos.append((unit, dv.place_mos(layout, top, cell_of[unit], f"{unit}.{k}", x, y_centre, mirror)))
        beside.extend(placed.box for _, placed in mos if abs(placed.box.center().x) > half)
        y = y_row + height + 0.3
        channel(2 * index + 1, gate_nets, gate_spans, False)

        for unit, placed in mos:
            a, b, g, body = _model(unit)[4]
            gates = placed.gates
            bar_left, bar_right = gates[0].left, gates[-1].right
            # A diode's gate bar is stretched over its own stripes, because a single gate pad
            # ends short of the drain stripe.
            for k, stripe in enumerate(placed.stripes):
                if (a if k % 2 == 0 else b) == g:
                    bar_left = min(bar_left, stripe.x - stripe.width / 2)
                    bar_right = max(bar_right, stripe.x + stripe.width / 2)
            bar = (bar_left, gates[0].bottom, bar_right, gates[0].top)
            box(dv.MET1, *bar)
            for k, stripe in enumerate(placed.stripes):
                net = a if k % 2 == 0 else b
                drop(2 * index, net, stripe.x, stripe.bottom + 0.1, stripe.width)
                if net == g:
                    box(dv.MET1, stripe.x - stripe.width / 2, stripe.top - 0.1, stripe.x + stripe.width / 2, bar[1] + 0.1)
            drop(2 * index, body, placed.ring.x, placed.ring.bottom + 0.1, placed.ring.width)
            if g not in (a, b):
                x_gate = (bar[0] + bar[2]) / 2
                y_track = tracks[(2 * index + 1, g)]
                box(dv.MET1, x_gate - 0.13, bar[1], x_gate + 0.13, y_track)
                dv.via1(layout, top, x_gate, y_track)
                points[(2 * index + 1, g)].append(x_gate)
                first_pad.setdefault(g, (x_gate, y_track))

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
            widen(below_spans, net, x, x + width)
        if segments == 1:
            above.append(last)
            widen(above_spans, last, x, x + width)
        centres.append(x + width / 2)
        x += width + gap
    channel(index, below, below_spans, True)
    y_row = y + 0.3
    placed_resistors = []
    for k, name in enumerate(RESISTOR_ORDER):
        cell = cell_of[name]
        mirror = k >= len(RESISTOR_ORDER) // 2
        x0 = centres[k] + cell.dbbox().center().x if mirror else centred(cell, centres[k])
        y0 = y_row - cell.dbbox().bottom
        dv.place_cell(top, cell, x0, y0, mirror)
        heads = sorted(dv.shapes_of(layout, cell, dv.MET1, x0, y0, mirror), key=lambda b: (b.center().x, b.bottom))
        placed_resistors.append((name, heads, mirror))
    height = max(cell_of[name].dbbox().height() for name in RESISTOR_ORDER)
    cores.append((y_row, y_row + height, (sum(widths) + gap * (len(widths) - 1)) / 2))
    y = y_row + height + 0.3
    channel(index + 1, above, above_spans, False)

    for name, heads, mirror in placed_resistors:
        first, last, body = RESISTORS[name]
        ring = heads[-1] if mirror else heads[0]
        heads = [h for h in heads if h is not ring]
        drop(index, body, ring.center().x, ring.bottom + 0.1, ring.width())
        pairs = [(heads[k], heads[k + 1]) for k in range(0, len(heads), 2)]
        if mirror:
            pairs.reverse()
        if len(pairs) == 1:
            low, high = pairs[0]
            drop(index, first, low.center().x, low.bottom + 0.1, low.width())
            x_head = high.center().x
            y_track = tracks[(index + 1, last)]
            box(dv.MET1, x_head - high.width() / 2, high.top - 0.1, x_head + high.width() / 2, y_track)
            dv.via1(layout, top, x_head, y_track)
            points[(index + 1, last)].append(x_head)
            continue
        # series joints alternate top and bottom, so both ends stay at the bottom
        for k in range(len(pairs) - 1):
            end = 1 if k % 2 == 0 else 0
            one, other = pairs[k][end], pairs[k + 1][end]
            y0 = max(one.bottom, other.bottom) + 0.3
            box(dv.MET1, min(one.left, other.left), y0, max(one.right, other.right), y0 + 0.5)
        for net, (low, _) in ((first, pairs[0]), (last, pairs[-1])):
            drop(index, net, low.center().x, low.bottom + 0.1, low.width())

    # capacitor row, with its own channel below
    cap_channel = index + 2
    cap_cells = [cell_of[name] for name in CAP_ORDER]
    widths = [cell.dbbox().width() for cell in cap_cells]
    gap = 1.5
    x = -(sum(widths[:-1]) + gap * (len(widths) - 2)) / 2
    cap_spans, centres = {}, []
    for name, width in zip(CAP_ORDER, widths):
        for net in CAPS[name]:
            widen(cap_spans, net, x, x + width)
        centres.append(x + width / 2)
        x += width + gap
    cap_nets = [net for name in CAP_ORDER for net in reversed(CAPS[name])]
    channel(cap_channel, cap_nets, cap_spans, True)
    y += 1.6
    for k, (name, cell) in enumerate(zip(CAP_ORDER, cap_cells)):
        mirror = name in CAP_MIRRORED
        x0 = centres[k] + cell.dbbox().center().x if mirror else centred(cell, centres[k])
        mim = dv.place_mim(layout, top, cell, name, x0, y - cell.dbbox().bottom, mirror)
        top_net, bottom_net = CAPS[name]
        # bottom plate: met3 down from the side away from the top plate
        x_bottom = mim.bottom.right - 0.5 if mim.top.center().x < mim.bottom.center().x else mim.bottom.left + 0.5
        y_track = tracks[(cap_channel, bottom_net)]
        box(dv.MET3, x_bottom - 0.2, y_track, x_bottom + 0.2, mim.bottom.bottom + 0.1)
        dv.via2(layout, top, x_bottom, y_track)
        met3.append((x_bottom, y_track - 0.2, mim.bottom.top))
        points[(cap_channel, bottom_net)].append(x_bottom)
        # top plate: met4 past the bottom plate's edge, then via3 and met3
        x_top = mim.top.center().x
        y_via3 = mim.bottom.bottom - 1.9
        box(dv.MET4, x_top - 0.2, y_via3 - 0.2, x_top + 0.2, mim.top.bottom + 0.1)
        dv.via3(layout, top, x_top, y_via3)
        y_track = tracks[(cap_channel, top_net)]
        box(dv.MET3, x_top - 0.2, y_track, x_top + 0.2, y_via3)
        dv.via2(layout, top, x_top, y_track)
        met3.append((x_top, y_track - 0.2, y_via3 + 0.2))
        points[(cap_channel, top_net)].append(x_top)

    # met3 trunks between channels, each near the mean x of its net's vias; the two nets of a
    # differential pair get trunks mirrored about the axis, the p net's on the left
    # Any other trunk runs on the axis or outside the core of every row it passes, because one beside a
    # single branch loads that branch alone. Supplies reach every row anyway and leave the axis to signals.
    channels_of = defaultdict(list)
    for (index, net), xs in points.items():
        channels_of[net].append(index)

    def span(net):
        indexes = channels_of[net]
        return min(tracks[(i, net)] for i in indexes) - 0.2, max(tracks[(i, net)] for i in indexes) + 0.2

    def free(x, y0, y1):
        return all(abs(x - x3) >= TRUNK + 0.3 or y1 + 0.3 <= a or y0 - 0.3 >= b for x3, a, b in met3)

    def clear(x, y0, y1):
        """No unit beside a core and no one-sided lane of a single net under a pair trunk at x."""
        for unit in beside:
            if unit.left - TRUNK / 2 - 0.3 < x < unit.right + TRUNK / 2 + 0.3 and y0 < unit.top and y1 > unit.bottom:
                return False
        for (index, net), xs in points.items():
            if net not in TWINS and not min(xs) <= 0 <= max(xs) and y0 < tracks[(index, net)] < y1:
                if min(xs) - TRUNK < x < max(xs) + TRUNK:
                    return False
        return True

    def outside(y0, y1):
        half = max([h for a, b, h in cores if a < y1 and b > y0], default=0)
        return (half + TRUNK + 0.3) // TRUNK_PITCH * TRUNK_PITCH + TRUNK_PITCH

    for net in sorted(channels_of, key=lambda n: (n in TWINS, n in ("vdd", "vss"), -len(channels_of[n]), n)):
        if len(channels_of[net]) < 2 or net in PAIRS.values():
            continue
        group = [net, PAIRS[net]] if net in PAIRS else [net]
        xs = [x for index in channels_of[net] for x in points[(index, net)]]
        centre = round(sum(xs) / len(xs) / TRUNK_PITCH) * TRUNK_PITCH
        if len(group) == 2:
            candidates = [centre + (step + 1) // 2 * TRUNK_PITCH * (1 if step % 2 else -1) for step in range(400)]
            candidates = [x for x in candidates if x <= -TRUNK]
            candidates.sort(key=lambda x: not (clear(x, *span(net)) and clear(-x, *span(net))))
        else:
            edge = outside(*span(net))
            candidates = sorted((side * (edge + k * TRUNK_PITCH) for k in range(100) for side in (-1, 1)),
                                key=lambda x: abs(x - centre))
            if min(xs) < 0 < max(xs):
                candidates.insert(0, 0.0)
        for x_trunk in candidates:
            places = list(zip(group, (x_trunk, -x_trunk)))
            if all(free(x, *span(name)) for name, x in places):
                break
        else:
            raise RuntimeError(f"no room for the met3 trunk of {net}")
        for name, x in places:
            y0, y1 = span(name)
            met3.append((x, y0, y1))
            box(dv.MET3, x - TRUNK / 2, y0, x + TRUNK / 2, y1)
            for index in channels_of[name]:
                dv.via2(layout, top, x, tracks[(index, name)])
                points[(index, name)].append(x)

    # met2 tracks, those of a pair in one channel mirrored to equal length and any other across the
    # axis made symmetric about it as far as the pairs reach
    reach = defaultdict(float)
    for (index, net), xs in points.items():
        if net in TWINS:
            reach[index] = max([reach[index]] + [abs(x) for x in xs])
    for (index, net), xs in points.items():
        low, high = min(xs), max(xs)
        twin = points.get((index, TWINS.get(net)))
        if twin:
            low, high = min(low, -max(twin)), max(high, -min(twin))
        elif low <= 0 <= high:
            low, high = min(low, -min(high, reach[index])), max(high, min(-low, reach[index]))
        if high > low:
            y_track = tracks[(index, net)]
            box(dv.MET2, low - TRACK / 2, y_track - TRACK / 2, high + TRACK / 2, y_track + TRACK / 2)

    for port in PORTS:
        dv.label(layout, top, port, *first_pad[port])
    return top
