import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from mystank.antenna import AntennaError, main, read_report

ROOT = Path(__file__).resolve().parents[1]


def write_report(path, categories, items, top="vco_macro"):
    """A report database as the kit's deck writes it, items naming their category quoted."""
    listed = "".join(f"  <category>\n   <name>{name}</name>\n   <description>rule {name}</description>\n"
                     "   <categories>\n   </categories>\n  </category>\n" for name in categories)
    markers = "".join(f"  <item>\n   <tags/>\n   <category>'{name}'</category>\n   <cell>{top}</cell>\n"
                      "   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n"
                      "    <value>polygon: (0,0;0,1;1,1;1,0)</value>\n   </values>\n  </item>\n"
                      for name, count in items.items() for _ in range(count))
    path.write_text('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
                    " <description>DRC Run Report at</description>\n"
                    f" <top-cell>{top}</top-cell>\n <categories>\n{listed} </categories>\n"
                    f" <cells>\n  <cell>\n   <name>{top}</name>\n  </cell>\n </cells>\n"
                    f" <items>\n{markers} </items>\n</report-database>\n")
    return path


RULES = ["Ant.a", "Ant.b_Metal1", "Ant.b_Metal2", "Ant.g"]


# counts from written reports

def test_items_counted_in_each_category(tmp_path):
    report = write_report(tmp_path / "two.lyrdb", RULES, {"Ant.b_Metal1": 3, "Ant.g": 2})
    counts, top = read_report(report)
    assert counts == {"Ant.a": 0, "Ant.b_Metal1": 3, "Ant.b_Metal2": 0, "Ant.g": 2}
    assert sum(counts.values()) == 5
    assert top == "vco_macro"


def test_clean_report_lists_every_category_at_zero(tmp_path):
    counts, _ = read_report(write_report(tmp_path / "clean.lyrdb", RULES, {}))
    assert counts == dict.fromkeys(RULES, 0)


def test_nested_category_by_its_path(tmp_path):
    report = tmp_path / "nested.lyrdb"
    report.write_text("<report-database><top-cell>t</top-cell><categories><category><name>Ant</name>"
                      "<categories><category><name>b</name></category></categories></category></categories>"
                      "<items><item><category>Ant.b</category></item></items></report-database>")
    assert read_report(report)[0] == {"Ant": 0, "Ant.b": 1}


# reports that must fail

def test_missing_report_fails(tmp_path):
    with pytest.raises(AntennaError, match="no such report"):
        read_report(tmp_path / "absent.lyrdb")


def test_garbled_report_fails(tmp_path):
    report = write_report(tmp_path / "cut.lyrdb", RULES, {"Ant.g": 2})
    report.write_text(report.read_text()[:400])
    with pytest.raises(AntennaError, match="unreadable"):
        read_report(report)


def test_other_xml_fails(tmp_path):
    report = tmp_path / "other.lyrdb"
    report.write_text("<netlist><categories/><items/></netlist>")
    with pytest.raises(AntennaError, match="not a report database"):
        read_report(report)


def test_report_without_categories_fails(tmp_path):
    with pytest.raises(AntennaError, match="no rule categories"):
        read_report(write_report(tmp_path / "empty.lyrdb", [], {}))


def test_item_of_an_unlisted_category_fails(tmp_path):
    report = write_report(tmp_path / "stray.lyrdb", ["Ant.a"], {"Ant.a": 1, "Ant.z": 1})
    with pytest.raises(AntennaError, match="unknown category"):
        read_report(report)


# the command

def write_gate(path, metal_width):
    """One 0.13 by 0.5 um gate with no diode, its poly contacted to a Metal1 plate 10 um tall."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(path.stem)
    shapes = [((1, 0), (0, 0, 1, 0.5)), ((5, 0), (0.4, -0.2, 0.53, 1.0)), ((6, 0), (0.39, 0.7, 0.55, 0.86)),
              ((8, 0), (0.3, 0.6, 0.3 + metal_width, 10.6))]
    for (number, datatype), box in shapes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_deck_flags_a_long_wire_on_a_gate(tmp_path, capsys):
    # 200 um2 of Metal1 on 0.065 um2 of gate exceeds Ant.b at Metal1 and at every cumulative level above it
    gds = write_gate(tmp_path / "gate.gds", 20)
    netlist = tmp_path / "gate.spice"
    netlist.write_text(".subckt gate g\n.ends\n")
    assert main([str(gds), "--netlist", str(netlist), "--out", str(tmp_path / "run")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "antenna_violations = 7"
    assert "ant_b_metal1 = 1" in lines
    assert "ant_b_topmetal2 = 1" in lines
    assert "ant_a = 0" in lines


def test_cell_missing_from_the_netlist_fails(tmp_path, capsys):
    gds = write_gate(tmp_path / "gate.gds", 20)
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other g\n.ends\n")
    assert main([str(gds), "--netlist", str(netlist), "--out", str(tmp_path / "run")]) == 1
    assert "antenna_violations" not in capsys.readouterr().out


def test_missing_layout_or_deck_fails(tmp_path, capsys):
    gds = write_gate(tmp_path / "gate.gds", 1)
    assert main([str(tmp_path / "absent.gds"), "--out", str(tmp_path / "run")]) == 1
    assert main([str(gds), "--pdk-root", str(tmp_path), "--out", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "no such layout" in captured.err and "no such deck" in captured.err
    assert "antenna_violations" not in captured.out


def test_command_line_fails_on_a_garbled_layout(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    command = [sys.executable, "-m", "mystank.antenna", str(garbled), "--out", str(tmp_path / "run")]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "antenna deck failed" in run.stderr
    assert "antenna_violations" not in run.stdout
