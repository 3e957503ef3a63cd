"""Tests of the layout rule check."""
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

RULES = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
RULE_LINE = re.compile(r"^(LU\.b|M\d\.[ef]|TM2\.bR)\s+(?:(\d+) violations?|(nothing to check))")

# Kit layer numbers, written out here so that the script's reading of the kit is checked too
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)


def draw(folder, boxes, name="top", more_tops=()):
    """Write a GDS of one top cell with BOXES, a list of ((layer, datatype), (x1, y1, x2, y2)) in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for (layer, datatype), box in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(kdb.DBox(*box))
    for other in more_tops:
        layout.create_cell(other).shapes(layout.layer(*METAL[1])).insert(kdb.DBox(0, 0, 1, 1))
    path = folder / "test.gds"
    layout.write(str(path))
    return path


def run(path, *options, env=None):
    """Run the check; return (exit code, {rule: count or None for nothing to check}, output)."""
    proc = subprocess.run([sys.executable, str(RULES), str(path), *options], capture_output=True,
                          text=True, timeout=60, env=env)
    out = proc.stdout + proc.stderr
    counts = {}
    for line in proc.stdout.splitlines():
        m = RULE_LINE.match(line)
        if m:
            counts[m.group(1)] = None if m.group(3) else int(m.group(2))
    print(f"{path.name} {' '.join(options)}: exit {proc.returncode}, "
          f"{proc.stdout.strip().splitlines()[-1] if proc.stdout.strip() else 'no output'}")
    return proc.returncode, counts, out


def tie_and_nplus(x_left, x_right, y=(0, 1)):
    """A 1 um square substrate tie at the origin and N+ from X_LEFT to X_RIGHT."""
    return [(ACTIV, (-1, 0, 0, 1)), (PSD, (-1, 0, 0, 1)), (ACTIV, (x_left, y[0], x_right, y[1]))]


def lines(layer, width, run, space, other_width=None):
    """Two parallel lines of WIDTH (the second OTHER_WIDTH) over RUN, SPACE apart."""
    other = width if other_width is None else other_width
    return [(layer, (0, 0, run, width)), (layer, (0, width + space, run, width + space + other))]


# ---- LU.b: N+ outside a well within 20 um of a substrate tie, every part ----

@pytest.mark.parametrize("distance,violations", [(15, 0), (19.9, 0), (20.0, 0), (20.1, 1), (25, 1)])
def test_tie_reach_distance(tmp_path, distance, violations):
    # The N+ square's far side is DISTANCE from the tie.
    rc, counts, out = run(draw(tmp_path, tie_and_nplus(distance - 1, distance)))
    assert counts["LU.b"] == violations, out
    assert rc == (1 if violations else 0), out


def test_tie_reach_diagonal(tmp_path):
    # A corner 14 um along each axis is 19.8 um away, 14.5 um is 20.5 um.
    tie = [(ACTIV, (-1, -1, 0, 0)), (PSD, (-1, -1, 0, 0))]
    for corner, violations in ((14, 0), (14.5, 1)):
        rc, counts, out = run(draw(tmp_path, tie + [(ACTIV, (corner - 1, corner - 1, corner, corner))]))
        assert counts["LU.b"] == violations, out


def test_tie_reach_every_part_of_a_long_strip(tmp_path):
    # One end 5 um from the tie, the far end 30 um: the kit's deck, which flags a shape only when
    # no part touches the grown ties, passes this strip.
    boxes = tie_and_nplus(5, 30)
    strip = kdb.Region(kdb.Box(5000, 0, 30000, 1000))
    grown = kdb.Region(kdb.Box(-1000, 0, 0, 1000)).sized(20000)
    assert not strip.interacting(grown).is_empty()
    rc, counts, out = run(draw(tmp_path, boxes))
    assert counts["LU.b"] == 1 and rc == 1, out
    assert "at (25.000, 0.500)" in out, out


def test_tie_reach_nplus_inside_nwell_not_checked(tmp_path):
    boxes = [(ACTIV, (-1, 0, 0, 1)), (PSD, (-1, 0, 0, 1)),
             (NWELL, (40, -5, 60, 10)), (ACTIV, (45, 0, 50, 1))]
    rc, counts, out = run(draw(tmp_path, boxes))
    assert counts["LU.b"] is None and rc == 0, out
    assert "LU.b    nothing to check" in out, out


def test_tie_reach_pplus_inside_nwell_is_no_tie(tmp_path):
    boxes = [(NWELL, (-5, -5, 5, 5)), (ACTIV, (-1, 0, 0, 1)), (PSD, (-1, 0, 0, 1)),
             (ACTIV, (10, 0, 11, 1))]
    rc, counts, out = run(draw(tmp_path, boxes))
    assert counts["LU.b"] == 1 and rc == 1, out
    assert "no substrate tie at all" in out, out


# ---- Wide-line spacing ----

@pytest.mark.parametrize("space,run_length,other_width,violations", [
    (0.21, 2.0, 0.5, 1), (0.22, 2.0, 0.5, 0), (0.21, 0.8, 0.5, 0), (0.21, 2.0, 0.2, 1),
    (0.21, 1.0, 0.5, 0), (0.21, 1.01, 0.5, 1)])
def test_metal1_wide_space(tmp_path, space, run_length, other_width, violations):
    rc, counts, out = run(draw(tmp_path, lines(METAL[1], 0.5, run_length, space, other_width)))
    assert counts["M1.e"] == violations and counts["M1.f"] is None, out
    assert rc == (1 if violations else 0), out


def test_metal1_lines_not_wider_than_limit(tmp_path):
    rc, counts, out = run(draw(tmp_path, lines(METAL[1], 0.3, 5.0, 0.2)))
    assert counts["M1.e"] is None and rc == 0, out
    assert "M1.e    nothing to check (no Metal1 wider than 0.3 um)" in out, out


def test_metal1_one_shape_wide_and_narrow(tmp_path):
    # A wide bar with narrow legs in one shape, 1.8 um apart: nothing is near.
    boxes = [(METAL[1], (0, 0, 5, 0.5)), (METAL[1], (0, 0.5, 0.2, 5)), (METAL[1], (2, 0.5, 2.2, 5))]
    rc, counts, out = run(draw(tmp_path, boxes))
    assert counts["M1.e"] == 0 and rc == 0, out


@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("space,violations", [(0.23, 1), (0.24, 0)])
def test_metaln_wide_space(tmp_path, number, space, violations):
    rc, counts, out = run(draw(tmp_path, lines(METAL[number], 0.4, 2.0, space)))
    assert counts[f"M{number}.e"] == violations and counts[f"M{number}.f"] is None, out
    assert rc == (1 if violations else 0), out


def test_metal2_lines_not_wider_than_limit(tmp_path):
    rc, counts, out = run(draw(tmp_path, lines(METAL[2], 0.39, 2.0, 0.23)))
    assert counts["M2.e"] is None and rc == 0, out


@pytest.mark.parametrize("space,violations", [(0.5, 1), (0.6, 0)])
def test_metal3_very_wide_space(tmp_path, space, violations):
    rc, counts, out = run(draw(tmp_path, lines(METAL[3], 12.0, 12.0, space)))
    assert counts["M3.f"] == violations and counts["M3.e"] == 0, out
    assert rc == (1 if violations else 0), out


def test_metal1_very_wide_space(tmp_path):
    rc, counts, out = run(draw(tmp_path, lines(METAL[1], 12.0, 12.0, 0.5)))
    assert counts["M1.f"] == 1 and counts["M1.e"] == 0 and rc == 1, out


def test_metal3_very_wide_short_run(tmp_path):
    # A 9 um long neighbour of the wide line is 9 um wide itself.
    boxes = [(METAL[3], (0, 0, 20, 12)), (METAL[3], (0, 12.5, 9, 24.5))]
    rc, counts, out = run(draw(tmp_path, boxes))
    assert counts["M3.f"] == 0 and rc == 0, out


@pytest.mark.parametrize("space,run_length,violations", [(4.9, 60, 1), (5.0, 60, 0), (4.9, 40, 0)])
def test_topmetal2_wide_space(tmp_path, space, run_length, violations):
    rc, counts, out = run(draw(tmp_path, lines(TOPMETAL2, 6.0, run_length, space)))
    assert counts["TM2.bR"] == violations, out
    assert rc == (1 if violations else 0), out


def test_counts_add_up(tmp_path):
    boxes = tie_and_nplus(25, 26) + [
        (layer, (x, y + 10, x2, y2 + 10)) for layer, (x, y, x2, y2) in lines(METAL[1], 0.5, 2, 0.21)
    ] + [(layer, (x, y + 20, x2, y2 + 20)) for layer, (x, y, x2, y2) in lines(METAL[2], 0.4, 2, 0.2)]
    rc, counts, out = run(draw(tmp_path, boxes))
    assert (counts["LU.b"], counts["M1.e"], counts["M2.e"]) == (1, 1, 1), out
    assert rc == 1 and out.strip().endswith("rules: FAIL (3 violations)"), out


# ---- A check that cannot run fails ----

def test_missing_file_fails(tmp_path):
    rc, counts, out = run(tmp_path / "absent.gds")
    assert rc == 2 and not counts and "no such file" in out, out


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    rc, counts, out = run(path)
    assert rc == 2 and not counts and "cannot run" in out, out


def test_garbled_gds_body_fails(tmp_path):
    # A true GDS header followed by random records.
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(8).randbytes(4096))
    rc, counts, out = run(path)
    assert rc == 2 and not counts and "cannot run" in out, out


def test_unknown_cell_fails(tmp_path):
    rc, counts, out = run(draw(tmp_path, lines(METAL[1], 0.5, 2, 0.3)), "--cell", "nocell")
    assert rc == 2 and not counts and "no cell nocell" in out, out


def test_two_top_cells_need_a_name(tmp_path):
    path = draw(tmp_path, lines(METAL[1], 0.5, 2, 0.21), more_tops=["other"])
    rc, counts, out = run(path)
    assert rc == 2 and not counts and "2 top cells" in out, out
    rc, counts, out = run(path, "--cell", "top")
    assert rc == 1 and counts["M1.e"] == 1, out
    rc, counts, out = run(path, "--cell", "other")
    assert rc == 0 and counts["M1.e"] == 0, out


def test_cell_without_rule_layers_fails(tmp_path):
    rc, counts, out = run(draw(tmp_path, [((126, 0), (0, 0, 5, 5))]))
    assert rc == 2 and not counts and "has no shapes on" in out, out


def test_missing_kit_fails(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    rc, counts, out = run(draw(tmp_path, lines(METAL[1], 0.5, 2, 0.3)), env=env)
    assert rc == 2 and not counts and "no layer properties" in out, out
