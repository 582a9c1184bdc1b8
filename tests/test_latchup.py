import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from mystank.latchup import LatchupError, main, tie_distance

ROOT = Path(__file__).resolve().parents[1]
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

# 1 x 1 um ptap at the origin
TIE = [(PSD, (-0.2, -0.2, 1.2, 1.2)), (ACTIV, (0, 0, 1, 1))]


def write_gds(path, shapes, name=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name or path.stem)
    for (number, datatype), box in shapes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


# known answers

def test_box_takes_its_farthest_corner(tmp_path):
    # nearest edge 5 um, farthest corner 15 by 20 um off the tie's corner
    gds = write_gds(tmp_path / "box.gds", TIE + [(ACTIV, (6, 1, 16, 21))])
    assert tie_distance(gds) == pytest.approx(25.0, abs=0.01)


def test_l_shape_ignores_its_missing_corner(tmp_path):
    # the bounding box's far corner (25, 21) would read 31.2 um
    arms = [(ACTIV, (12, 0, 16, 21)), (ACTIV, (12, 0, 25, 3))]
    gds = write_gds(tmp_path / "ell.gds", TIE + arms)
    assert tie_distance(gds) == pytest.approx(25.0, abs=0.01)


def test_farthest_point_between_two_ties_is_inside_an_edge(tmp_path):
    # the top edge's midpoint is 20 by 15 um off both ties, every vertex is nearer than 16 um
    ties = TIE + [(PSD, (40.8, -0.2, 42.2, 1.2)), (ACTIV, (41, 0, 42, 1))]
    gds = write_gds(tmp_path / "bar.gds", ties + [(ACTIV, (2, 0, 40, 16))])
    assert tie_distance(gds) == pytest.approx(25.0, abs=0.01)


def test_n_well_areas_are_ignored(tmp_path):
    ntap = [(NWELL, (80, 0, 90, 10)), (ACTIV, (84, 4, 86, 6))]
    gds = write_gds(tmp_path / "well.gds", TIE + [(ACTIV, (6, 1, 16, 21))] + ntap)
    assert tie_distance(gds) == pytest.approx(25.0, abs=0.01)


def test_p_plus_in_an_n_well_is_no_tie(tmp_path):
    # P+ in an n-well 2 um beside the N+, whose far corner is 15 by 8 um off the tie
    pfet = [(NWELL, (17.5, -3, 25, 12)), (PSD, (18.8, 1.8, 21.2, 6.2)), (ACTIV, (19, 2, 21, 6))]
    gds = write_gds(tmp_path / "pfet.gds", TIE + pfet + [(ACTIV, (6, 1, 16, 9))])
    assert tie_distance(gds) == pytest.approx(17.0, abs=0.01)


def test_no_n_plus_gives_none(tmp_path):
    gds = write_gds(tmp_path / "ties.gds", TIE)
    assert tie_distance(gds) is None


# largest over cells, in both orders

def test_largest_of_two_cells_in_either_order(tmp_path, capsys):
    far = write_gds(tmp_path / "far.gds", TIE + [(ACTIV, (6, 1, 16, 21))])
    near = write_gds(tmp_path / "near.gds", TIE + [(ACTIV, (2, 0, 4, 5))])
    for order in ([far, near], [near, far]):
        assert main([str(path) for path in order]) == 0
        lines = capsys.readouterr().out.splitlines()
        assert "far_tie_distance_um = 25.00" in lines
        assert "near_tie_distance_um = 5.00" in lines
        assert lines[-1] == "tie_distance_um = 25.00"


# failures

def test_n_plus_without_a_tie_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "untied.gds", [(ACTIV, (6, 1, 16, 21))])
    with pytest.raises(LatchupError, match="no substrate tie"):
        tie_distance(gds)
    assert main([str(gds)]) == 1
    assert "tie_distance_um" not in capsys.readouterr().out


def test_missing_layout_fails(tmp_path, capsys):
    good = write_gds(tmp_path / "good.gds", TIE + [(ACTIV, (6, 1, 16, 21))])
    assert main([str(good), str(tmp_path / "absent.gds")]) == 1
    captured = capsys.readouterr()
    assert "no such layout" in captured.err
    assert not any(line.startswith("tie_distance_um") for line in captured.out.splitlines())


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(LatchupError):
        tie_distance(garbled)


def test_nothing_to_measure_fails(tmp_path):
    assert main([]) == 1
    assert main([str(write_gds(tmp_path / "ties.gds", TIE))]) == 1


def test_netlist_cells_must_all_be_measured(tmp_path):
    good = write_gds(tmp_path / "good.gds", TIE + [(ACTIV, (6, 1, 16, 21))])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt good a b\n.ends\n")
    assert main(["--netlist", str(netlist), str(good)]) == 0
    netlist.write_text(".subckt good a b\n.ends\n.SUBCKT other a\n.ends\n")
    assert main(["--netlist", str(netlist), str(good)]) == 1
    assert main(["--netlist", str(tmp_path / "absent.spice"), str(good)]) == 1


def test_command_line_exit_codes(tmp_path):
    good = write_gds(tmp_path / "good.gds", TIE + [(ACTIV, (6, 1, 16, 21))])
    command = [sys.executable, "-m", "mystank.latchup"]
    run = subprocess.run(command + [str(good)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout.splitlines()[-1] == "tie_distance_um = 25.00"
    run = subprocess.run(command + [str(good), str(tmp_path / "absent.gds")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
