"""Writes build/gds/BLOCK.gds for every core block that has a layout/BLOCK.py."""

import importlib
import os
import sys

BLOCKS = ["zcd", "ramp_source", "out_switch"]

here = os.path.dirname(os.path.abspath(__file__)) if "__file__" in globals() else os.path.join(os.getcwd(), "layout")
if here not in sys.path:
    sys.path.insert(0, here)

import kit  # noqa: E402


def chosen():
    # a subset from `klayout -zz -rd blocks=zcd,out_switch -r layout/core.py` or from Python's arguments
    names = globals().get("blocks") or ",".join(sys.argv[1:] if __name__ == "__main__" else [])
    names = [name for name in names.replace(",", " ").split() if name]
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        print(f"unknown block: {' '.join(unknown)}")
        sys.exit(2)
    return names or BLOCKS


def write(name, folder):
    module = importlib.import_module(name)
    layout = kit.new_layout()
    cell = module.draw(layout)
    if cell.name != name:
        raise ValueError(f"layout/{name}.py drew a top cell named {cell.name}")

    # one top cell a file
    for other in [top for top in layout.top_cells() if top.cell_index() != cell.cell_index()]:
        other.delete()
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


def main():
    root = os.path.dirname(here)
    folder = os.path.join(root, "build", "gds")
    os.makedirs(folder, exist_ok=True)
    failed = []
    for name in chosen():
        if not os.path.exists(os.path.join(here, f"{name}.py")):
            print(f"{name}: no layout/{name}.py, skipped")
            continue
        # one broken block must not keep the others from being written
        try:
            print(f"{name}: {os.path.relpath(write(name, folder), root)}")
        except Exception as error:
            print(f"{name}: failed: {error!r}")
            failed.append(name)
    if failed:
        print(f"layout failed: {' '.join(failed)}")
        sys.exit(1)


main()
