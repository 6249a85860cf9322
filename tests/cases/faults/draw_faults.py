"""Write the schematic fault patches from the unit tables of draw.py: python tests/cases/faults/draw_faults.py"""

import difflib
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
BLOCK = ROOT / "blocks/zc_cdta"
FAULTS = Path(__file__).resolve().parent


def load_draw():
    spec = importlib.util.spec_from_file_location("draw", BLOCK / "draw.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def diff(name, old, new):
    lines = difflib.unified_diff(old.splitlines(keepends=True), new.splitlines(keepends=True),
                                 f"a/blocks/zc_cdta/{name}", f"b/blocks/zc_cdta/{name}")
    return "".join(lines)


def feedback_over_unity(draw, cell):
    """The cell's M4 at twice its units, in a copy of the input cell that only XCP or XCN uses."""
    units = draw.M4_UNITS
    draw.M4_UNITS = 2 * units
    patched = draw.input_cell()
    draw.M4_UNITS = units

    top = draw.zc_cdta()
    old = f"C {{input_cell.sym}} {600 if cell == 'XCP' else 1200} 0 0 0 {{name={cell}}}"
    assert top.count(old) == 1, f"no instance line for {cell}"
    symbol = (BLOCK / "input_cell.sym").read_text()
    return diff("input_cell_fb.sch", "", patched) + diff("input_cell_fb.sym", "", symbol) + \
        diff("zc_cdta.sch", top, top.replace(old, old.replace("input_cell.sym", "input_cell_fb.sym")))


def output_mirror_width(draw):
    """One more unit of the Z source, with its own cascode, far below the rest of the sheet."""
    top = draw.zc_cdta()
    extra = draw.Sheet("")
    extra.lines = []
    extra.labels = 900
    name = f"MZP_{draw.FOLD_UNITS}"
    extra.mos(f"MZPC_{draw.FOLD_UNITS}", "pfet", 2000, 6000, "Z", "VCP", "ZP3", "VDD", draw.FOLD_CASCODE)
    extra.stack(name, "pfet", 2000, 6150, "ZP3", "F", "VDD", "VDD", draw.FOLD)
    return diff("zc_cdta.sch", top, top + "\n".join(extra.lines) + "\n")


PATCHES = {
    "feedback_over_unity_p": (
        "Deliberate test bug: the P input cell is drawn with M4 doubled, which takes its loop gain\n"
        "above one at every corner. The real-part row re_zin_p must fail.\n",
        lambda draw: feedback_over_unity(draw, "XCP")),
    "feedback_over_unity_n": (
        "Deliberate test bug: the N input cell is drawn with M4 doubled, which takes its loop gain\n"
        "above one at every corner. The real-part row re_zin_n must fail.\n",
        lambda draw: feedback_over_unity(draw, "XCN")),
    "output_mirror_width": (
        "Deliberate test bug: the Z source of the P path gets one more unit than the fold diode,\n"
        "which makes that output copy 10 % wider. The gain row gain_p must fail.\n",
        output_mirror_width),
}


def main(argv):
    folder = Path(argv[0]) if argv else FAULTS
    draw = load_draw()
    for name, (head, build) in PATCHES.items():
        (folder / f"{name}.patch").write_text(f"{head}\n{build(draw)}")


if __name__ == "__main__":
    main(sys.argv[1:])
