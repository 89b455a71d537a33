"""Write build/gds/ota_aux.gds and, where its module is present, build/gds/ota_main.gds."""

import importlib
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import devices  # noqa: E402

OUT = HERE.parent / "build" / "gds"


def write(name):
    try:
        module = importlib.import_module(name)
    except ModuleNotFoundError as error:
        if error.name != name:
            raise
        return None
    layout = db.Layout()
    layout.dbu = 0.001
    top = module.draw(layout, devices)
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{name}.gds"
    layout.write(str(path), db.SaveLayoutOptions())
    print(f"{path.relative_to(HERE.parent)}: {top.name}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
    return path


if __name__ == "__main__":
    # python3 layout/draw_otas.py [CELL ...]: ota_aux and, where it exists, ota_main by default
    named = sys.argv[1:]
    for name in named or ["ota_aux", "ota_main"]:
        if write(name) is None and (named or name == "ota_aux"):
            sys.exit(f"layout/{name}.py is missing")
