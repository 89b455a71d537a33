"""Layout of ota_aux: telescopic cascode OTA with its switched-capacitor CMFB."""

import os
from collections import defaultdict

# device sizes, as in ip/ota_aux.sp: model, total w, l, fingers, drawn units
SIZES = {
    "xm1": ("nfet_01v8_lvt", 60, 0.35, 10, 2),
    "xm2": ("nfet_01v8_lvt", 60, 0.35, 10, 2),
    "xm3": ("nfet_01v8_lvt", 40, 0.5, 10, 1),
    "xm4": ("nfet_01v8_lvt", 40, 0.5, 10, 1),
    "xm5": ("pfet_01v8_lvt", 100, 0.7, 10, 1),
    "xm6": ("pfet_01v8_lvt", 100, 0.7, 10, 1),
    "xm7": ("pfet_01v8_lvt", 160, 1, 10, 1),
    "xm8": ("pfet_01v8_lvt", 160, 1, 10, 1),
    "xm9": ("nfet_01v8", 120, 0.5, 20, 2),
    "xm10": ("nfet_01v8", 40, 0.5, 20, 2),
    "xb1": ("nfet_01v8", 4, 0.5, 1, 1),
    "xb2": ("nfet_01v8", 8, 0.5, 2, 1),
    "xb3": ("pfet_01v8_lvt", 16, 1, 2, 1),
    "xb4": ("pfet_01v8_lvt", 8, 1, 2, 1),
    "xb5": ("nfet_01v8_lvt", 0.42, 2, 1, 1),
    "xb6": ("nfet_01v8", 4, 0.5, 1, 1),
    "xb7": ("pfet_01v8_lvt", 4.7, 0.7, 1, 1),
    "xb10": ("pfet_01v8_lvt", 0.8, 0.7, 1, 1),
    "dummy": ("nfet_01v8_lvt", 24, 0.35, 4, 2),  # ends of the input pair, not in the schematic
    "xr7": ("pfet_01v8_lvt", 32, 1, 2, 1),
    "xr5": ("pfet_01v8_lvt", 20, 0.7, 2, 1),
    "xr3": ("nfet_01v8_lvt", 8, 0.5, 2, 1),
    "xr1": ("nfet_01v8_lvt", 12, 0.35, 2, 1),
    "xr9": ("nfet_01v8", 12, 0.5, 2, 1),
    "xr10": ("nfet_01v8", 4, 0.5, 2, 1),
    "xs1": (0.42, 0.84), "xs2": (0.42, 0.84), "xs3": (0.42, 0.84), "xs4": (0.42, 0.84),
    "xs5": (0.42, 0.84), "xs6": (0.42, 0.84), "xs7": (0.42, 0.84), "xs8": (0.42, 0.84),
    "xs9": (0.42, 0.84),
    "xc1": (4.85, 4.85), "xc2": (4.85, 4.85), "xc3": (4.85, 4.85), "xc4": (4.85, 4.85),
    "xcrf": (4.85, 4.85),
}
SWITCH_L = 0.35

# terminals: even stripes, odd stripes, gate, body
NETS = {
    "xm1": ("tail", "xn", "inp", "vss"),
    "xm2": ("tail", "xp", "inn", "vss"),
    "xm3": ("xn", "outn", "vbnc", "vss"),
    "xm4": ("xp", "outp", "vbnc", "vss"),
    "xm5": ("yn", "outn", "vbpc", "vdd"),
    "xm6": ("yp", "outp", "vbpc", "vdd"),
    "xm7": ("vdd", "yn", "vbp", "vdd"),
    "xm8": ("vdd", "yp", "vbp", "vdd"),
    "xm9": ("vss", "tail", "ib", "vss"),
    "xm10": ("vss", "tail", "cmctl", "vss"),
    "xb1": ("vss", "ib", "ib", "vss"),
    "xb2": ("vss", "vbp", "ib", "vss"),
    "xb3": ("vdd", "vbp", "vbp", "vdd"),
    "xb4": ("vdd", "vbnc", "vbp", "vdd"),
    "xb5": ("vss", "vbnc", "vbnc", "vss"),
    "xb6": ("vss", "vbpc", "ib", "vss"),
    "xb7": ("pb", "vbpc", "vbpc", "vdd"),
    "xb10": ("vdd", "pb", "vbpc", "vdd"),
    "dummy": ("vss", "vss", "vss", "vss"),
    "xr7": ("vdd", "yr", "vbp", "vdd"),
    "xr5": ("yr", "cmref", "vbpc", "vdd"),
    "xr3": ("xr", "cmref", "vbnc", "vss"),
    "xr1": ("tr", "xr", "vcm", "vss"),
    "xr9": ("vss", "tr", "ib", "vss"),
    "xr10": ("vss", "tr", "cmref_gate", "vss"),
}
# transmission gates: a, b, en, enb
SWITCHES = {
    "xs1": ("rtp", "vcm", "p2", "p2b"),
    "xs2": ("rtn", "vcm", "p2", "p2b"),
    "xs3": ("rbp", "cmref", "p2", "p2b"),
    "xs4": ("rbn", "cmref", "p2", "p2b"),
    "xs5": ("rtp", "outp", "p1", "p1b"),
    "xs6": ("rtn", "outn", "p1", "p1b"),
    "xs7": ("rbp", "cmctl", "p1", "p1b"),
    "xs8": ("rbn", "cmctl", "p1", "p1b"),
    "xs9": ("cmctl", "cmctl", "p1b", "p1"),
}
# capacitors: top plate, bottom plate
CAPS = {
    "xc1": ("cmctl", "outp"),
    "xc2": ("cmctl", "outn"),
    "xc3": ("rbp", "rtp"),
    "xc4": ("rbn", "rtn"),
    "xcrf": ("cmref", "vss"),
}
# differential pairs, p net to n net; the n side is drawn left of the axis
PAIRS = {"inp": "inn", "outp": "outn", "xp": "xn", "yp": "yn", "rtp": "rtn", "rbp": "rbn"}
TWINS = {**PAIRS, **{n: p for p, n in PAIRS.items()}}
PORTS = "inp inn outp outn vcm ib p1 p1b p2 p2b cmref cmref_gate vdd vss".split()

# rows from the bottom: bias devices at the left, the mirrored core, replica at the right
TG_ORDER = ["xs8", "xs6", "xs4", "xs2", "xs9", "xs1", "xs3", "xs5", "xs7"]
ROWS = [
    ("tail", ["xb6", "xb2", "xb1"], ["xm10", "xm9", "xm9", "xm10"], ["xr9", "xr10"]),
    ("pair", [], ["dummy", "xm1", "xm2", "xm2", "xm1", "dummy"], ["xr1"]),
    ("ncas", ["xb5"], ["xm3", "xm4"], ["xr3"]),
    ("pcas", ["xb10", "xb7"], ["xm5", "xm6"], ["xr5"]),
    ("load", ["xb4", "xb3"], ["xm7", "xm8"], ["xr7"]),
    ("tg_n", [], TG_ORDER, []),
    ("tg_p", [], TG_ORDER, []),
]
CAP_ORDER = ["xc4", "xc2", "xc1", "xc3"]
# The hold capacitor on cmref sits right of the replica's cascode, lifted so that its top-plate via3
# clears the channel below by the MiM spacing to other met3.
CAP_BESIDE = {"pcas": "xcrf"}
CAP_LIFT = 2.1

# routing grid, um
TRACK = 0.32
PITCH = 0.7
MARGIN = 0.6
TRUNK = 0.4
TRUNK_PITCH = 0.8
CAP_GAP = 1.5


def _model(unit):
    """(model, finger width, l, fingers, nets) of one drawn unit, such as xm1 or xs3.n."""
    name, _, half = unit.partition(".")
    if name in SWITCHES:
        a, b, en, enb = SWITCHES[name]
        wn, wp = SIZES[name]
        if half == "n":
            return "nfet_01v8_lvt", wn, SWITCH_L, 1, (a, b, en, "vss")
        return "pfet_01v8_lvt", wp, SWITCH_L, 1, (a, b, enb, "vdd")
    model, w, l, nf, units = SIZES[name]
    if nf % units:
        raise ValueError(f"{name}: {nf} fingers do not split into {units} units")
    return model, w / nf, l, nf // units, NETS[name]


def _request(unit):
    model, finger, l, nf, _ = _model(unit)
    params = (("w", round(finger, 3)), ("l", l), ("nf", nf), ("m", 1), ("guard", 1),
              ("full_metal", 1), ("botc", 0), ("viagl", 100))
    return "sky130_fd_pr__" + model, params


def _mim_request(name):
    w, l = SIZES[name]
    return "sky130_fd_pr__cap_mim_m3_1", (("w", w), ("l", l))


def draw(layout, devices, folder="build/layout/ota_aux"):
    top = layout.create_cell("ota_aux")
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
    requests = {u: _request(u) for u in units}
    requests.update({c: _mim_request(c) for c in CAPS})
    paths = dv.generate(list(requests.values()), os.path.join(folder, "devices"))
    cells = {}
    for unit, request in requests.items():
        key = paths[request].stem
        if key not in cells:
            cells[key] = dv.load(layout, paths[request], key)
    cell_of = {unit: cells[paths[request].stem] for unit, request in requests.items()}

    points = defaultdict(list)   # (channel, net) -> x of every via on that track
    tracks = {}                  # (channel, net) -> y
    first_pad = {}               # net -> (x, y) of a met1 pad in the top cell
    stacked = defaultdict(int)   # p net -> channels so far in which its pair could not share a lane
    met3 = []                    # (x, y0, y1) of every vertical met3 piece
    plates = []                  # met3 bottom plates that trunks pass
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
                if spans[twin][1] < 0 < spans[net][0]:
                    paired.append([twin, net])
                else:
                    # stacked twins take turns on the upper lane from one channel to the next
                    stacked[net] += 1
                    paired += [[twin], [net]] if stacked[net] % 2 else [[net], [twin]]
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
        dv.wire(layout, top, dv.MET1, [(x, y_track), (x, y_from)], width)
        dv.via1(layout, top, x, y_track)
        points[(index, net)].append(x)
        first_pad.setdefault(net, (x, y_track))

    def join_mim(index, name, mim):
        """Bottom and top plate of a placed MIM down to their tracks in channel index."""
        top_net, bottom_net = CAPS[name]

        # bottom plate: met3 down from the side away from the top plate
        x_bottom = mim.bottom.right - 0.5 if mim.top.center().x < mim.bottom.center().x else mim.bottom.left + 0.5
        y_track = tracks[(index, bottom_net)]
        box(dv.MET3, x_bottom - 0.2, y_track, x_bottom + 0.2, mim.bottom.bottom + 0.1)
        dv.via2(layout, top, x_bottom, y_track)
        met3.append((x_bottom, y_track - 0.2, mim.bottom.top))
        points[(index, bottom_net)].append(x_bottom)

        # top plate: met4 past the bottom plate's edge, then via3 and met3
        x_top = mim.top.center().x
        y_via3 = mim.bottom.bottom - 1.8
        box(dv.MET4, x_top - 0.2, y_via3 - 0.2, x_top + 0.2, mim.top.bottom + 0.1)
        dv.via3(layout, top, x_top, y_via3)
        y_track = tracks[(index, top_net)]
        box(dv.MET3, x_top - 0.2, y_track, x_top + 0.2, y_via3)
        dv.via2(layout, top, x_top, y_track)
        met3.append((x_top, y_track - 0.2, y_via3 + 0.2))
        points[(index, top_net)].append(x_top)

    for index, (name, left, core, right) in enumerate(rows):
        # nwells apart by more than their 1.27 um spacing
        gap = 1.4 if _model(core[0])[0].startswith("pfet") else 0.4

        # x placement: mirrored core centred on x = 0
        width = {u: cell_of[u].dbbox().width() for u in left + core + right}
        x_left = -(sum(width[u] for u in core) + gap * (len(core) - 1)) / 2
        placement, x = [], x_left
        for k, unit in enumerate(core):
            placement.append((unit, x + width[unit] / 2, k >= (len(core) + 1) // 2))
            x += width[unit] + gap
        x -= gap
        for unit in right:
            x += 2 * gap
            placement.append((unit, x + width[unit] / 2, True))
            x += width[unit]
        x = x_left
        for unit in reversed(left):
            x -= 2 * gap + width[unit]
            placement.insert(0, (unit, x + width[unit] / 2, False))

        # S/D channel below the row, gate channel above
        sd_nets, gate_nets, sd_spans, gate_spans = [], [], {}, {}
        for unit, x, _ in placement:
            a, b, g, body = _model(unit)[4]
            sd_nets += [a, b, body]
            for net in (a, b, body):
                widen(sd_spans, net, x - width[unit] / 2, x + width[unit] / 2)
            if g not in (a, b):
                gate_nets.append(g)
                widen(gate_spans, g, x - width[unit] / 2, x + width[unit] / 2)
        if name in CAP_BESIDE:
            sd_nets += reversed(CAPS[CAP_BESIDE[name]])
        channel(2 * index, sd_nets, sd_spans, True)
        y_row = y + 0.3
        height = max(cell_of[u].dbbox().height() for u, _, _ in placement)
        # transistors, bottoms aligned
        mos = []
        counts = defaultdict(int)
        for unit, x, mirror in placement:
            cell = cell_of[unit]
            label = f"{unit}.{counts[unit]}"
            counts[unit] += 1
            placed = dv.place_mos(layout, top, cell, label, x, y_row + cell.dbbox().height() / 2, mirror)
            mos.append((unit, placed))
        if name in CAP_BESIDE:
            cap = CAP_BESIDE[name]
            cell = cell_of[cap]
            x_cap = max(placed.box.right for _, placed in mos) + 1.0 + cell.dbbox().width() / 2
            mim = dv.place_mim(layout, top, cell, cap, x_cap - cell.dbbox().center().x, y_row + CAP_LIFT - cell.dbbox().bottom)
            plates.append(mim.bottom)
            join_mim(2 * index, cap, mim)
            height = max(height, CAP_LIFT + cell.dbbox().height())
        cores.append((y_row, y_row + height, -x_left))
        beside.extend(placed.box for _, placed in mos if abs(placed.box.center().x) > -x_left)
        if name in CAP_BESIDE:
            beside.append(mim.box)
        y = y_row + height + 0.3
        channel(2 * index + 1, gate_nets, gate_spans, False)

        # gate bar, diode ties, drops to the tracks below and the gate rise
        for unit, placed in mos:
            a, b, g, body = _model(unit)[4]
            gates = placed.gates
            tied = [s for k, s in enumerate(placed.stripes) if (a, b)[k % 2] == g]
            x0 = min([gates[0].left] + [s.x - s.width / 2 for s in tied])
            x1 = max([gates[-1].right] + [s.x + s.width / 2 for s in tied])
            bar = (x0, gates[0].bottom, x1, gates[0].top)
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
                dv.wire(layout, top, dv.MET1, [(x_gate, bar[3]), (x_gate, y_track)], 0.26)
                dv.via1(layout, top, x_gate, y_track)
                points[(2 * index + 1, g)].append(x_gate)
                first_pad.setdefault(g, (x_gate, y_track))

    # capacitor row, with its own channel below
    cap_channel = 2 * len(rows)
    cap_cells = [cell_of[name] for name in CAP_ORDER]
    widths = [cell.dbbox().width() for cell in cap_cells]
    centres, cap_spans = [], {}
    x = -(sum(widths) + CAP_GAP * (len(widths) - 1)) / 2
    for name, width in zip(CAP_ORDER, widths):
        centres.append(x + width / 2)
        for net in CAPS[name]:
            widen(cap_spans, net, x, x + width)
        x += width + CAP_GAP
    cap_nets = [net for name in CAP_ORDER for net in reversed(CAPS[name])]
    channel(cap_channel, cap_nets, cap_spans, True)
    y += 2.4
    for k, (name, cell) in enumerate(zip(CAP_ORDER, cap_cells)):
        mirror = k >= len(CAP_ORDER) // 2
        mim = dv.place_mim(layout, top, cell, name, centres[k], y - cell.dbbox().bottom, mirror)
        join_mim(cap_channel, name, mim)

    # met3 trunks between channels, near the mean x of each net's vias; a p-side net mirrors its n-side twin
    # Any other trunk runs on the axis or outside the core of every row it passes, because one beside a
    # single branch loads that branch alone. Supplies reach every row anyway and leave the axis to signals.
    channels_of = defaultdict(list)
    for (index, net), xs in points.items():
        channels_of[net].append(index)
    shared = [net for net in channels_of if len(channels_of[net]) > 1]

    def span(net):
        ys = [tracks[(index, net)] for index in channels_of[net]]
        return min(ys) - 0.2, max(ys) + 0.2

    def free(x, y0, y1):
        apart = all(abs(x - other) >= TRUNK + 0.3 or y1 + 0.3 <= a or y0 - 0.3 >= b for other, a, b in met3)
        return apart and all(x + TRUNK / 2 + 0.3 <= plate.left or x - TRUNK / 2 - 0.3 >= plate.right
                             or y1 + 0.3 <= plate.bottom or y0 - 0.3 >= plate.top for plate in plates)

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

    trunk_x = {}
    for net in sorted(shared, key=lambda n: (n in TWINS, n in ("vdd", "vss"), -len(channels_of[n]), n)):
        if PAIRS.get(net) in shared:
            continue
        twin = TWINS[net] if TWINS.get(net) in shared else None
        xs = [x for index in channels_of[net] for x in points[(index, net)]]
        centre = round(sum(xs) / len(xs) / TRUNK_PITCH) * TRUNK_PITCH
        if twin:
            candidates = [centre + (step + 1) // 2 * TRUNK_PITCH * (1 if step % 2 else -1) for step in range(400)]
            candidates = [x for x in candidates if x < 0 and free(-x, *span(twin))]
            candidates.sort(key=lambda x: not (clear(x, *span(net)) and clear(-x, *span(net))))
        else:
            edge = outside(*span(net))
            candidates = sorted((side * (edge + k * TRUNK_PITCH) for k in range(100) for side in (-1, 1)),
                                key=lambda x: abs(x - centre))
            if min(xs) < 0 < max(xs):
                candidates.insert(0, 0.0)
        x = next((x for x in candidates if free(x, *span(net))), None)
        if x is None:
            raise RuntimeError(f"no room for the met3 trunk of {net}")
        for name, position in [(net, x)] + ([(twin, -x)] if twin else []):
            trunk_x[name] = position
            met3.append((position, *span(name)))

    for net, x in trunk_x.items():
        dv.wire(layout, top, dv.MET3, [(x, span(net)[0] + TRUNK / 2), (x, span(net)[1] - TRUNK / 2)], TRUNK)
        for index in channels_of[net]:
            dv.via2(layout, top, x, tracks[(index, net)])
            points[(index, net)].append(x)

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
            dv.wire(layout, top, dv.MET2, [(low, y_track), (high, y_track)], TRACK)

    # port labels
    for port in PORTS:
        dv.label(layout, top, port, *first_pad[port])
    return top
