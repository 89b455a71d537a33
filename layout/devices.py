"""Small klayout.db helpers shared by the drawn OTA cells."""

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# GDS layers of sky130A
DIFF = (65, 20)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"


def box(layout, cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(layout, cell, layer, points, width):
    """Orthogonal path through (x, y) points, each segment with square ends."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire from ({x0}, {y0}) to ({x1}, {y1}) is not orthogonal")
        box(layout, cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def square(layout, cell, layer, x, y, size):
    box(layout, cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# vias with pads that meet the enclosure rules on every side

def via1(layout, cell, x, y):
    square(layout, cell, VIA1, x, y, 0.15)
    square(layout, cell, MET1, x, y, 0.32)
    square(layout, cell, MET2, x, y, 0.32)


def via2(layout, cell, x, y):
    square(layout, cell, VIA2, x, y, 0.2)
    square(layout, cell, MET2, x, y, 0.4)
    square(layout, cell, MET3, x, y, 0.4)


def via3(layout, cell, x, y):
    square(layout, cell, VIA3, x, y, 0.2)
    square(layout, cell, MET3, x, y, 0.4)
    square(layout, cell, MET4, x, y, 0.4)


def label(layout, cell, text, x, y):
    """Port label on met1; the metal under it must be drawn in this cell."""
    cell.shapes(layout.layer(*MET1_LABEL)).insert(db.DText(text, db.DTrans(x, y)))


# devices from Magic's own generator

def _key(model, params):
    return model.split("__")[-1] + "_" + "_".join(f"{k}{v}" for k, v in params.items()).replace(".", "p")


def generate(requests, folder):
    """Write one GDS per (model, params) request with Magic in batch and return {request: path}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script, paths = ["drc off"], {}
    for model, params in dict.fromkeys(requests):
        key = _key(model, dict(params))
        paths[(model, params)] = folder / f"{key}.gds"
        words = " ".join(f"{k} {v}" for k, v in params)
        script += [f"cellname create {key}", f"load {key}", "box 0 0 0 0",
                   f"magic::gencell sky130::{model} dev {words}", f"gds write {key}.gds"]
    script.append("quit -noprompt")
    (folder / "gen.tcl").write_text("\n".join(script) + "\n")
    with open(folder / "gen.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "gen.tcl"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    missing = [str(path) for path in paths.values() if not path.exists()]
    if missing:
        raise RuntimeError(f"Magic wrote no {', '.join(missing)}; see {folder / 'gen.log'}")
    return paths


def mos_request(model, finger, l, nf):
    params = (("w", round(finger, 3)), ("l", l), ("nf", nf), ("m", 1), ("guard", 1),
              ("full_metal", 1), ("botc", 0), ("viagl", 100))
    return "sky130_fd_pr__" + model, params


def mim_request(w, l):
    return "sky130_fd_pr__cap_mim_m3_1", (("w", w), ("l", l))


def load(layout, path, name):
    """Copy the generated device (not Magic's wrapper) into layout as cell name."""
    source = db.Layout()
    source.read(str(path))
    wrapper = source.cell(Path(path).stem)
    device = source.cell(next(wrapper.each_child_cell()))
    cell = layout.create_cell(name)
    cell.copy_tree(device)
    return cell


def build(layout, requests, folder, prefix=""):
    """Generate and load every requested device once, and return {unit: cell}."""
    paths = generate(list(requests.values()), folder)
    cells = {}
    for request in requests.values():
        key = paths[request].stem
        if key not in cells:
            cells[key] = load(layout, paths[request], prefix + key)
    return {unit: cells[paths[request].stem] for unit, request in requests.items()}


@dataclass
class Stripe:
    x: float
    bottom: float
    top: float
    width: float


@dataclass
class Mos:
    """A placed transistor: its met1 source/drain stripes, gate pads and guard-ring strip."""
    name: str
    box: db.DBox
    stripes: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    ring: Stripe = None


def _boxes(layout, cell, layer, trans):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [shape.dbox.transformed(trans) for shape in cell.shapes(index).each()]


def place_mos(layout, top, cell, name, x, y, mirror=False):
    """Place a generated transistor centred at (x, y); mirror flips it about its vertical axis."""
    centre = cell.dbbox().center()
    origin = db.DVector(x + centre.x if mirror else x - centre.x, y - centre.y)
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, origin)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    diff = _boxes(layout, cell, DIFF, trans)[0]
    placed = Mos(name, cell.dbbox().transformed(trans))
    for metal in _boxes(layout, cell, MET1, trans):
        if metal.bottom >= diff.top:
            placed.gates.append(metal)
        elif metal.left < diff.left or metal.right > diff.right:
            placed.ring = Stripe(metal.center().x, metal.bottom, metal.top, metal.width())
        else:
            placed.stripes.append(Stripe(metal.center().x, metal.bottom, metal.top, metal.width()))
    placed.stripes.sort(key=lambda stripe: stripe.x)
    placed.gates.sort(key=lambda pad: pad.left)
    return placed


def place_cell(top, cell, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell.dbbox().transformed(trans)


def shapes_of(layout, cell, layer, x=0, y=0, mirror=False):
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    return _boxes(layout, cell, layer, trans)


@dataclass
class Mim:
    """A placed cap_mim_m3_1: its met3 bottom plate and met4 top plate."""
    name: str
    box: db.DBox
    bottom: db.DBox
    top: db.DBox


def place_mim(layout, top, cell, name, x, y, mirror=False):
    box_ = place_cell(top, cell, x, y, mirror)
    capm = shapes_of(layout, cell, CAPM, x, y, mirror)[0]
    plate = max(shapes_of(layout, cell, MET3, x, y, mirror), key=lambda b: b.area())
    upper = [b for b in shapes_of(layout, cell, MET4, x, y, mirror) if capm.contains(b.center())]
    return Mim(name, box_, plate, upper[0])
