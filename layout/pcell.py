"""Kit PCell export"""
import os
import sys
from pathlib import Path

import klayout.db as db

# Register the kit's PCell library
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: pcell.py DEVICE OUT.gds NAME=VALUE ...")
    device, output = sys.argv[1], sys.argv[2]
    parameters = dict(argument.split("=", 1) for argument in sys.argv[3:])

    # Draw one variant and flatten it
    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(device, "SG13_dev", parameters)
    if variant is None:
        sys.exit(f"pcell: the kit has no PCell {device}")
    top = layout.create_cell(Path(output).stem)
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)

    # Write only the flat cell
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(output, options)
    print(f"pcell: {device} {' '.join(sys.argv[3:])} -> {output}")


if __name__ == "__main__":
    main()
