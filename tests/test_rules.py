import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from hyalo import rules

ROOT = Path(__file__).parents[1]
STEP = 0.01

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)
IND = (27, 0)

# a ptap on the origin and a lone Metal1 square, which every cell needs
BASE = [(ACTIV, (0, 0), (1, 1)), (PSD, (0, 0), (1, 1)), (METAL1, (-30, -30), (-29.5, -29.5))]
FIGURES = (["lu_b_violations"] + [f"wide_space_metal{n}" for n in range(1, 6)]
           + [f"wide10_space_metal{n}" for n in range(1, 6)] + ["wide_space_topmetal2", "wide_space_violations"])


def draw(path, shapes, rotation=0.0, base=True):
    """Rectangles (layer, low, high) in a cell placed in "core", so that every check flattens a reference."""
    part = gdstk.Cell("part")
    for (layer, datatype), low, high in (BASE if base else []) + shapes:
        part.add(gdstk.rectangle(low, high, layer=layer, datatype=datatype))
    core = gdstk.Cell("core")
    core.add(gdstk.Reference(part, (100, 50), rotation=rotation))
    library = gdstk.Library()
    library.add(part, core)
    library.write_gds(path)
    return path


def counts(path):
    found, _, _ = rules.check(path, "core")
    return found


def only(**expected):
    """All figures zero but the ones named, with the spacing total."""
    result = dict.fromkeys(FIGURES, 0)
    result.update(expected)
    result["wide_space_violations"] = sum(value for name, value in expected.items() if name.startswith("wide"))
    return result


def run_module(*arguments):
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "hyalo.rules", *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


# latch-up

@pytest.mark.parametrize("distance, expected", [(20 + STEP, 1), (20 - STEP, 0)])
def test_far_corner_of_nplus(tmp_path, distance, expected):
    # the far corner lies off the tie's corner along a 3-4-5 line, so the reach is measured round
    corner = (1 + 0.6 * distance, 1 + 0.8 * distance)
    shapes = [(ACTIV, (corner[0] - 2, corner[1] - 2), corner)]
    assert counts(draw(tmp_path / "core.gds", shapes)) == only(lu_b_violations=expected)


@pytest.mark.parametrize("end, expected", [(21 + STEP, 1), (21 - STEP, 0)])
def test_far_end_of_a_long_strip(tmp_path, end, expected):
    shapes = [(ACTIV, (2, 0.2), (end, 0.8))]
    assert counts(draw(tmp_path / "core.gds", shapes, rotation=0.5)) == only(lu_b_violations=expected)


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    shapes = [(ACTIV, (40, 40), (42, 42)), (NWELL, (38, 38), (44, 44))]
    assert counts(draw(tmp_path / "core.gds", shapes)) == only()


@pytest.mark.parametrize("in_nwell, expected", [(True, 1), (False, 0)])
def test_pactiv_in_nwell_is_no_tie(tmp_path, in_nwell, expected):
    shapes = [(ACTIV, (30, 30), (31, 31)), (ACTIV, (32, 30), (33, 31)), (PSD, (32, 30), (33, 31))]
    if in_nwell:
        shapes.append((NWELL, (31.6, 29), (34, 32)))
    assert counts(draw(tmp_path / "core.gds", shapes)) == only(lu_b_violations=expected)


def test_each_far_piece_counts_once(tmp_path):
    shapes = [(ACTIV, (30, 0), (32, 2)), (ACTIV, (0, 30), (2, 32)), (ACTIV, (-40, 0), (-30, 30))]
    found, worst, _ = rules.check(draw(tmp_path / "core.gds", shapes), "core")
    assert found == only(lu_b_violations=3)
    assert re.fullmatch(r"worst lu_b_violations: N\+ at \(60\.000, 80\.000\) lies 49\.406 um from the nearest ptap",
                        worst[0])


def test_no_ptap_leaves_all_nplus_far(tmp_path):
    shapes = [(ACTIV, (0, 0), (1, 1)), (METAL1, (-30, -30), (-29.5, -29.5))]
    found, worst, _ = rules.check(draw(tmp_path / "core.gds", shapes, base=False), "core")
    assert found == only(lu_b_violations=1)
    assert worst == ["worst lu_b_violations: N+ at (100.500, 50.500) and no ptap in the cell"]


# wide-line spacing

# figure, layer, space, width, run and the neighbour's width
SPACE_CASES = [
    ("wide_space_metal1", METAL1, 0.22, 0.3, 1.0, 0.16),
    *[(f"wide_space_metal{n}", layer, 0.24, 0.39, 1.0, 0.2)
      for n, layer in zip(range(2, 6), [METAL2, (30, 0), (50, 0), (67, 0)])],
    *[(f"wide10_space_metal{n}", layer, 0.6, 10.0, 10.0, 0.5)
      for n, layer in zip(range(1, 6), [METAL1, METAL2, (30, 0), (50, 0), (67, 0)])],
    ("wide_space_topmetal2", TOPMETAL2, 5.0, 5.0, 50.0, 2.0),
]
VARIANTS = {
    "violation": (STEP, -STEP, STEP, 1),
    "gap_at_limit": (STEP, 0.0, STEP, 0),
    "narrow_line": (-STEP, -STEP, STEP, 0),
    "short_run": (STEP, -STEP, -STEP, 0),
}


def beside(layer, width, gap, run, neighbour):
    """A wide line and a narrower one beside it over a run, which the narrow line sets."""
    return [(layer, (0, 0), (width, run + 2)), (layer, (width + gap, 1), (width + gap + neighbour, 1 + run))]


@pytest.mark.parametrize("rotation", [0.0, math.pi / 2], ids=["upright", "turned"])
@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("figure, layer, space, width, run, neighbour", SPACE_CASES, ids=[case[0] for case in SPACE_CASES])
def test_wide_line_space(tmp_path, figure, layer, space, width, run, neighbour, variant, rotation):
    wider, gap, longer, expected = VARIANTS[variant]
    shapes = beside(layer, width + wider, space + gap, run + longer, neighbour)
    assert counts(draw(tmp_path / "core.gds", shapes, rotation)) == only(**{figure: expected})


def test_gap_between_two_wide_lines_counts_once(tmp_path):
    shapes = [(METAL2, (0, 0), (1, 5)), (METAL2, (1.23, 0), (2.23, 5))]
    found, worst, _ = rules.check(draw(tmp_path / "core.gds", shapes), "core")
    assert found == only(wide_space_metal2=1)
    assert re.fullmatch(r"worst wide_space_metal2: 0\.230 um gap over a 5\.000 um run at \(101\.115, 5\d\.\d+\), "
                        r"limit 0\.24 um", worst[0])


def test_neighbours_on_both_sides_count_apart(tmp_path):
    shapes = [(METAL2, (0, 0), (1, 5)), (METAL2, (1.2, 0), (1.4, 5)), (METAL2, (-0.43, 0), (-0.23, 5))]
    assert counts(draw(tmp_path / "core.gds", shapes)) == only(wide_space_metal2=2)


def test_wide_part_of_a_wider_polygon(tmp_path):
    # a narrow line leaves the pad, so only the neighbour above the pad counts
    shapes = [(METAL1, (0, 0), (2, 2)), (METAL1, (2, 0.8), (6, 1)), (METAL1, (2.21, 1.2), (4, 1.4)),
              (METAL1, (0, 2.21), (1.5, 2.41))]
    assert counts(draw(tmp_path / "core.gds", shapes)) == only(wide_space_metal1=1)


@pytest.mark.parametrize("gap, expected", [(0.24 - STEP, 1), (0.24, 0)])
def test_notch_of_one_polygon(tmp_path, gap, expected):
    # a narrow line joined to the wide one by a short stub faces it across a notch
    shapes = [(METAL2, (0, 0), (5, 1)), (METAL2, (0, 1 + gap), (5, 1.2 + gap)), (METAL2, (2, 1), (2.3, 1 + gap))]
    assert counts(draw(tmp_path / "core.gds", shapes)) == only(wide_space_metal2=2 * expected)


def test_inductor_is_not_a_wide_topmetal2_line(tmp_path):
    shapes = beside(TOPMETAL2, 5 + STEP, 5 - STEP, 50 + STEP, 2.0) + [(IND, (-1, -1), (6, 53))]
    assert counts(draw(tmp_path / "core.gds", shapes)) == only()


# command line

def test_command_prints_every_figure(tmp_path):
    path = draw(tmp_path / "core.gds", beside(METAL1, 0.3 + STEP, 0.22 - STEP, 1 + STEP, 0.16))
    result = run_module(path, "core")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:len(FIGURES)] == [f"{name} = {only(wide_space_metal1=1)[name]}" for name in FIGURES]
    assert lines[len(FIGURES)].startswith("worst wide_space_metal1: 0.210 um gap over a 1.010 um run at ")
    assert not any(re.fullmatch(r"\w+ = \S+", line) for line in lines[len(FIGURES):])


def test_missing_file_fails(tmp_path):
    result = run_module(tmp_path / "core.gds", "core")
    assert result.returncode != 0 and "no such file" in result.stderr and not result.stdout


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "core.gds"
    path.write_bytes(b"not a layout\n" * 8)
    result = run_module(path, "core")
    assert result.returncode != 0 and "not a readable GDS file" in result.stderr and not result.stdout


def test_missing_cell_fails(tmp_path):
    result = run_module(draw(tmp_path / "core.gds", []), "top")
    assert result.returncode != 0 and "no cell top" in result.stderr and not result.stdout


def test_empty_cell_fails(tmp_path):
    result = run_module(draw(tmp_path / "core.gds", [], base=False), "core")
    assert result.returncode != 0 and "has no Activ" in result.stderr and not result.stdout


def test_cell_without_metal1_fails(tmp_path):
    result = run_module(draw(tmp_path / "core.gds", [(ACTIV, (0, 0), (1, 1))], base=False), "core")
    assert result.returncode != 0 and "has no Metal1" in result.stderr and not result.stdout


def test_missing_argument_fails(tmp_path):
    result = run_module(draw(tmp_path / "core.gds", []))
    assert result.returncode != 0 and "usage" in result.stderr


def labelled(path, names):
    library = gdstk.read_gds(str(path))
    [core] = [cell for cell in library.cells if cell.name == "core"]
    for k, name in enumerate(names):
        core.add(gdstk.Label(name, (k, 0), layer=8, texttype=25))
    library.write_gds(str(path))
    return path


def test_labels_equal_to_the_netlist_ports_pass(tmp_path):
    path = labelled(draw(tmp_path / "core.gds", []), ["vdd", "vss", "out"])
    netlist = tmp_path / "core.spice"
    netlist.write_text("* extracted\n.subckt core vdd out vss\nR1 vdd out 1k\n.ends core\n")
    result = run_module(path, "core", netlist)
    assert result.returncode == 0, result.stderr
    assert "lu_b_violations = 0" in result.stdout.splitlines()


@pytest.mark.parametrize("text", [
    ".subckt core vdd vss\n.ends core\n",
    ".subckt core vdd vss out extra\n.ends core\n",
    ".subckt other vdd vss out\n.ends other\n",
])
def test_labels_unlike_the_netlist_ports_fail(tmp_path, text):
    path = labelled(draw(tmp_path / "core.gds", []), ["vdd", "vss", "out"])
    netlist = tmp_path / "core.spice"
    netlist.write_text(text)
    result = run_module(path, "core", netlist)
    assert result.returncode != 0 and not result.stdout
