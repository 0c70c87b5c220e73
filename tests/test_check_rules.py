import importlib.util
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "check_rules.py")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
PDK_ROOT = os.environ["PDK_ROOT"]

spec = importlib.util.spec_from_file_location("check_rules", SCRIPT)
check_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_rules)

# A substrate tie with an N+ area beside it and one narrow Metal1 line, well away
# from the cases, so that every case carries the layers both rules need.
BASE = [
    ("Activ", (-60, -60, -58, -59)),
    ("pSD", (-60, -60, -59, -59)),
    ("Metal1", (-60, -55, -59.8, -54)),
]


def draw(path, shapes, base=True, cell="amux_array"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, box in (BASE if base else []) + shapes:
        top.shapes(layout.layer(*check_rules.LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *options):
    return subprocess.run([PYTHON, SCRIPT, str(path), *options], capture_output=True, text=True)


def violations(result):
    found = re.findall(r"^rule_violations = (\d+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout + result.stderr
    return int(found[0])


def rule_line(result, rule):
    lines = [line for line in result.stdout.splitlines() if line.startswith(rule + ":")]
    assert len(lines) == 1, result.stdout
    return lines[0]


def worst(result, rule):
    return float(re.search(r"worst ([\d.]+) um", rule_line(result, rule)).group(1))


def assert_fails(result, rule):
    assert result.returncode == 1, result.stdout + result.stderr
    assert violations(result) == 1
    assert rule_line(result, rule).endswith(", 1 violation")
    assert re.search(rf"^  {re.escape(rule)} at \(", result.stdout, re.MULTILINE)


def assert_passes(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert violations(result) == 0


# LU.b

def latchup_case(far_edge, in_nwell=False):
    # tie at x 0..1, N+ area whose far edge lies far_edge um from the tie
    shapes = [
        ("Activ", (0, 0, 1, 1)),
        ("pSD", (0, 0, 1, 1)),
        ("Activ", (far_edge - 3, 0, far_edge + 1, 1)),
    ]
    if in_nwell:
        shapes.append(("NWell", (far_edge - 4, -1, far_edge + 2, 2)))
    return shapes


def test_latchup_too_far(tmp_path):
    result = run(draw(tmp_path / "far.gds", latchup_case(21)))
    assert_fails(result, "LU.b")
    assert worst(result, "LU.b") == pytest.approx(21, abs=0.003)


def test_latchup_within_reach(tmp_path):
    result = run(draw(tmp_path / "near.gds", latchup_case(19)))
    assert_passes(result)
    assert worst(result, "LU.b") == pytest.approx(19, abs=0.003)


def test_latchup_inside_nwell(tmp_path):
    assert_passes(run(draw(tmp_path / "nwell.gds", latchup_case(21, in_nwell=True))))


def test_latchup_tie_inside_nwell_does_not_count(tmp_path):
    shapes = latchup_case(19) + [("NWell", (-1, -1, 2, 2))]
    assert_fails(run(draw(tmp_path / "ptie.gds", shapes)), "LU.b")


def test_latchup_nsd_block_is_not_nplus(tmp_path):
    shapes = latchup_case(21) + [("nSD.block", (17, -1, 23, 2))]
    assert_passes(run(draw(tmp_path / "block.gds", shapes)))


# wide-metal spacing

def pair_of_lines(metal, width, gap, run, neighbour):
    return [
        (metal, (0, 100, width, 100 + run)),
        (metal, (width + gap, 100, width + gap + neighbour, 100 + run)),
    ]


SPACING_CASES = [
    # rule, metal, wide line, neighbour, run, failing gap, passing gap
    ("M1.e", "Metal1", 0.5, 0.2, 2, 0.21, 0.23),
    ("M2.e", "Metal2", 0.5, 0.2, 2, 0.23, 0.25),
    ("M1.f", "Metal1", 12, 0.5, 12, 0.59, 0.61),
    ("M3.f", "Metal3", 12, 0.5, 12, 0.59, 0.61),
    ("TM2.bR", "TopMetal2", 6, 2, 60, 4.9, 5.1),
]


@pytest.mark.parametrize("rule, metal, width, neighbour, run_length, failing, passing", SPACING_CASES)
def test_spacing_beside_wide_line(tmp_path, rule, metal, width, neighbour, run_length, failing, passing):
    result = run(draw(tmp_path / "fail.gds", pair_of_lines(metal, width, failing, run_length, neighbour)))
    assert_fails(result, rule)
    assert worst(result, rule) == pytest.approx(failing, abs=1e-6)

    result = run(draw(tmp_path / "pass.gds", pair_of_lines(metal, width, passing, run_length, neighbour)))
    assert_passes(result)
    assert worst(result, rule) == pytest.approx(passing, abs=1e-6)


@pytest.mark.parametrize("rule, metal, gap", [("M1.e", "Metal1", 0.21), ("M2.e", "Metal2", 0.23)])
def test_spacing_beside_narrow_line(tmp_path, rule, metal, gap):
    result = run(draw(tmp_path / "narrow.gds", pair_of_lines(metal, 0.25, gap, 2, 0.25)))
    assert_passes(result)
    assert "no line wider" in rule_line(result, rule)


def test_spacing_notch_beside_wide_line(tmp_path):
    # one polygon, a narrow branch folded back along its own 0.5 um line
    shapes = [
        ("Metal1", (0, 100, 0.5, 103)),
        ("Metal1", (0.5, 102.8, 0.91, 103)),
        ("Metal1", (0.71, 100.5, 0.91, 103)),
    ]
    result = run(draw(tmp_path / "notch.gds", shapes))
    assert_fails(result, "M1.e")
    assert worst(result, "M1.e") == pytest.approx(0.21, abs=1e-6)


def test_spacing_short_run(tmp_path):
    result = run(draw(tmp_path / "short.gds", pair_of_lines("Metal1", 0.5, 0.21, 1, 0.2)))
    assert_passes(result)


# files that must not pass

def assert_error(result):
    assert result.returncode not in (0, 1), result.stdout + result.stderr
    assert "rule_violations" not in result.stdout
    assert "error" in result.stderr


def test_missing_file(tmp_path):
    assert_error(run(tmp_path / "absent.gds"))


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n" * 50)
    assert_error(run(path))


def test_truncated_gds(tmp_path):
    path = draw(tmp_path / "whole.gds", latchup_case(19))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:100])
    assert_error(run(cut))


def test_missing_cell(tmp_path):
    assert_error(run(draw(tmp_path / "cell.gds", []), "--cell", "amux_other"))


def test_named_cell(tmp_path):
    assert_passes(run(draw(tmp_path / "cell.gds", []), "--cell", "amux_array"))


def test_no_active_layers(tmp_path):
    result = run(draw(tmp_path / "metal.gds", pair_of_lines("Metal1", 0.5, 0.23, 2, 0.2), base=False))
    assert_error(result)


def test_no_metal_layers(tmp_path):
    assert_error(run(draw(tmp_path / "front.gds", latchup_case(19), base=False)))


# layer numbers against the kit

def test_layers_match_kit():
    with open(os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")) as stream:
        text = stream.read()
    kit = {name: (int(layer), int(datatype)) for name, layer, datatype
           in re.findall(r"<name>([^<]*)</name>\s*<source>(\d+)/(\d+)", text)}
    for name, numbers in check_rules.LAYERS.items():
        assert kit[name if "." in name else name + ".drawing"] == numbers, name
