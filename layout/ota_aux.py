"""Layout of ota_aux: telescopic cascode OTA with its switched-capacitor CMFB."""

import os

import routing

# device sizes, as in ip/ota_aux.sp: model, total w, l, fingers, drawn units
SIZES = {
    "xm1": ("nfet_01v8_lvt", 60, 0.35, 10, 2),
    "xm2": ("nfet_01v8_lvt", 60, 0.35, 10, 2),
    "xm3": ("nfet_01v8_lvt", 40, 0.5, 5, 1),
    "xm4": ("nfet_01v8_lvt", 40, 0.5, 5, 1),
    "xm5": ("pfet_01v8_lvt", 100, 0.7, 5, 1),
    "xm6": ("pfet_01v8_lvt", 100, 0.7, 5, 1),
    "xm7": ("pfet_01v8_lvt", 160, 1, 5, 1),
    "xm8": ("pfet_01v8_lvt", 160, 1, 5, 1),
    "xm9": ("nfet_01v8", 120, 0.5, 10, 2),
    "xm10": ("nfet_01v8", 40, 0.5, 10, 2),
    "xb1": ("nfet_01v8", 4, 0.5, 1, 1),
    "xb2": ("nfet_01v8", 8, 0.5, 2, 1),
    "xb3": ("pfet_01v8_lvt", 16, 1, 1, 1),
    "xb4": ("pfet_01v8_lvt", 8, 1, 1, 1),
    "xb5": ("nfet_01v8_lvt", 0.42, 2, 1, 1),
    "xb6": ("nfet_01v8", 4, 0.5, 1, 1),
    "xb7": ("pfet_01v8_lvt", 4.7, 0.7, 1, 1),
    "xb10": ("pfet_01v8_lvt", 0.8, 0.7, 1, 1),
    "dummy": ("nfet_01v8_lvt", 24, 0.35, 4, 2),  # ends of the input pair, not in the schematic
    "xr7": ("pfet_01v8_lvt", 32, 1, 1, 1),
    "xr5": ("pfet_01v8_lvt", 20, 0.7, 1, 1),
    "xr3": ("nfet_01v8_lvt", 8, 0.5, 1, 1),
    "xr1": ("nfet_01v8_lvt", 12, 0.35, 2, 1),
    "xr9": ("nfet_01v8", 12, 0.5, 1, 1),
    "xr10": ("nfet_01v8", 4, 0.5, 1, 1),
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


def draw(layout, devices, folder="build/layout/ota_aux"):
    top = layout.create_cell("ota_aux")
    dv = devices
    rows = routing.halves(ROWS)

    # generated cells
    requests = routing.transistor_requests(rows, _model)
    requests.update({c: dv.mim_request(*SIZES[c]) for c in CAPS})
    cell_of = dv.build(layout, requests, os.path.join(folder, "devices"))

    router = routing.Router(layout, top, PAIRS, p_left=False, paths=True, mirror_right=True, left_gaps=2, via3_drop=1.8)

    # transistor rows, the hold capacitor beside pcas
    for index, (name, left, core, right) in enumerate(rows):
        # nwells apart by more than their 1.27 um spacing
        gap = 1.4 if _model(core[0])[0].startswith("pfet") else 0.4
        placement, half = router.place_row((left, core, right), cell_of, gap)
        extra_nets = reversed(CAPS[CAP_BESIDE[name]]) if name in CAP_BESIDE else ()
        row = router.open_row(2 * index, placement, half, cell_of, lambda unit: _model(unit)[4], extra_nets)

        if name in CAP_BESIDE:
            cap = CAP_BESIDE[name]
            cell = cell_of[cap]
            x_cap = max(placed.box.right for _, placed, _ in row.units) + 1.0 + cell.dbbox().width() / 2
            mim = dv.place_mim(layout, top, cell, cap, x_cap - cell.dbbox().center().x, row.y + CAP_LIFT - cell.dbbox().bottom)
            router.plates.append(mim.bottom)
            router.join_mim(2 * index, CAPS[cap], mim)
            row.height = max(row.height, CAP_LIFT + cell.dbbox().height())
            router.beside.append(mim.box)
        router.close_row(row)

    # capacitor row, the right half mirrored
    router.cap_row(2 * len(rows), CAP_ORDER, cell_of, CAPS, lift=2.4,
                   mirrored=CAP_ORDER[len(CAP_ORDER) // 2:], centred=len(CAP_ORDER))

    router.finish(PORTS)
    return top
