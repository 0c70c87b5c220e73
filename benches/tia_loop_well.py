"""tia_loop on the extracted TIA with the input pair's well junction, which Magic does not extract."""

import os
import re
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    os.execv(os.environ["PYTHON_EXE"], [os.environ["PYTHON_EXE"]] + sys.argv)

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.bench import BenchError, environment, simulate, write_deck  # noqa: E402

GDS = ROOT / "build" / "gds" / "amux_tia.gds"
NWELL = (31, 0)
LABEL_METAL1 = (8, 25)
FIGURE = re.compile(r"^phase_margin_deg\s*=\s*(\S+)", re.MULTILINE)


def tail_well(path):
    """Width and length in um of the n-well that does not hold the VDD label, which must be a rectangle."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    wells = list(db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).merged().each())
    labels = [shape.text for shape in top.shapes(layout.layer(*LABEL_METAL1)).each() if shape.is_text()]
    vdd = [db.Point(text.trans.disp.x, text.trans.disp.y) for text in labels if text.string == "VDD"]
    if len(vdd) != 1:
        raise BenchError(f"{path}: expected one VDD label on Metal1, found {len(vdd)}")
    others = [well for well in wells if not well.inside(vdd[0])]
    if len(wells) != 2 or len(others) != 1:
        raise BenchError(f"{path}: expected the VDD well and one other n-well, found {len(wells)} wells")
    well = others[0]
    box = well.bbox()
    if well.area() != box.area():
        raise BenchError(f"{path}: the pair's well is not a rectangle")
    return box.width() * layout.dbu, box.height() * layout.dbu


def with_junction(netlist, width, length):
    """The netlist with the well junction from the tail to VSS inside amux_tia."""
    lines = netlist.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt amux_tia ")]
    if len(starts) != 1:
        raise BenchError("the netlist has no single .subckt amux_tia")
    junction = f"xwell tail tail VSS isolbox w={width:.3f}u l={length:.3f}u\n"
    return "".join(lines[:starts[0] + 1] + [junction] + lines[starts[0] + 1:])


def main():
    env = environment()
    work = Path(env["SIGNOFF_DIR"])
    width, length = tail_well(GDS)
    netlist = work / "cells_with_well.spice"
    netlist.write_text(with_junction(Path(env["SIGNOFF_NETLIST"]).read_text(), width, length))

    deck = write_deck("tia_loop", work, env["SIGNOFF_HEADER"], netlist)
    simulate([deck])
    figures = FIGURE.findall(deck.with_suffix(".log").read_text(errors="replace"))
    if len(figures) != 1:
        raise BenchError(f"{deck.with_suffix('.log')}: no phase margin printed")
    print(f"well_width_um = {width:.3f}")
    print(f"well_length_um = {length:.3f}")
    print(f"phase_margin_deg = {float(figures[0]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"tia_loop_well: {error}")
