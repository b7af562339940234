import klayout.db as db
import pytest

from layout import rules

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, shapes, top="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def result(path, rule, top="case"):
    return next(found for found in rules.measure(path, top) if found.rule == rule)


def tie(x):
    return [(ACTIV, (x, 0, x + 1, 1)), (PSD, (x - 0.2, -0.2, x + 1.2, 1.2)), (CONT, (x + 0.42, 0.42, x + 0.58, 0.58))]


# LU.B

@pytest.mark.parametrize("reach, violations", [(19.9, 0), (20.1, 1)])
def test_tie_reach(tmp_path, reach, violations):
    # the far edge of the 1 um N+ area lies reach um from the tie
    path = write(tmp_path / "tie.gds", [(ACTIV, (0, 0, 1, 1))] + tie(reach))
    found = result(path, "LU.b")
    assert found.shapes == 1
    assert found.violations == violations
    assert found.margin == pytest.approx(20 - reach, abs=0.01)


def test_tie_on_either_side(tmp_path):
    path = write(tmp_path / "tie.gds", [(ACTIV, (0, 0, 1, 1))] + tie(-19.9) + tie(40.0))
    assert result(path, "LU.b").margin == pytest.approx(0.1, abs=0.01)


def test_nplus_in_a_well_is_not_examined(tmp_path):
    path = write(tmp_path / "well.gds", [(ACTIV, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2))] + tie(30))
    found = result(path, "LU.b")
    assert found.shapes == 0 and "not measured" in found.note


def test_tie_without_contact_is_no_tie(tmp_path):
    path = write(tmp_path / "open.gds", [(ACTIV, (0, 0, 1, 1)), (ACTIV, (5, 0, 6, 1)), (PSD, (4.8, -0.2, 6.2, 1.2))])
    found = result(path, "LU.b")
    assert found.violations == 1 and found.margin is None


# WIDE-LINE SPACE

def pair(layer, width, space, length=5.0, other=0.2):
    """A wide line and a narrow one beside it over the whole length."""
    return [(layer, (0, 0, length, width)), (layer, (0, width + space, length, width + space + other))]


@pytest.mark.parametrize("rule, layer, width, space, violations", [
    ("M1.e", METAL1, 0.35, 0.23, 0), ("M1.e", METAL1, 0.35, 0.21, 1),
    ("M2.e", METAL2, 0.45, 0.25, 0), ("M2.e", METAL2, 0.45, 0.23, 1),
])
def test_space_beside_a_wide_line(tmp_path, rule, layer, width, space, violations):
    path = write(tmp_path / "wide.gds", pair(layer, width, space))
    found = result(path, rule)
    assert found.shapes == 1
    assert found.violations == violations
    assert found.margin == pytest.approx(space - {"M1.e": 0.22, "M2.e": 0.24}[rule], abs=1e-6)


@pytest.mark.parametrize("space, violations", [(0.61, 0), (0.59, 1)])
def test_space_beside_a_very_wide_line(tmp_path, space, violations):
    path = write(tmp_path / "plate.gds", pair(METAL3, 12.0, space, length=12.0))
    assert result(path, "M3.f").violations == violations
    assert result(path, "M3.e").violations == 0


@pytest.mark.parametrize("space, violations", [(5.1, 0), (4.9, 1)])
def test_space_beside_a_wide_topmetal2_line(tmp_path, space, violations):
    path = write(tmp_path / "top.gds", pair(TOPMETAL2, 6.0, space, length=60.0, other=2.0))
    found = result(path, "TM2.bR")
    assert found.violations == violations
    assert found.margin == pytest.approx(space - 5.0, abs=1e-6)


def test_narrow_lines_are_not_examined(tmp_path):
    path = write(tmp_path / "narrow.gds", pair(METAL2, 0.3, 0.22))
    found = result(path, "M2.e")
    assert found.shapes == 0 and found.violations == 0 and "not measured" in found.note


def test_run_just_under_one_um(tmp_path):
    shapes = [(METAL2, (0, 0, 5, 0.45)), (METAL2, (2, 0.67, 2.95, 0.87))]
    path = write(tmp_path / "short.gds", shapes)
    assert result(path, "M2.e").violations == 0


def test_run_just_over_one_um(tmp_path):
    shapes = [(METAL2, (0, 0, 5, 0.45)), (METAL2, (2, 0.67, 3.05, 0.87))]
    path = write(tmp_path / "long.gds", shapes)
    assert result(path, "M2.e").violations == 1


@pytest.mark.parametrize("first, second", [(0.23, 0.30), (0.30, 0.23)])
def test_smallest_margin_in_both_orders(tmp_path, first, second):
    shapes = [(METAL2, (0, 0, 5, 0.45)), (METAL2, (0, 0.45 + first, 5, 0.65 + first)),
              (METAL2, (0, -second - 0.2, 5, -second))]
    path = write(tmp_path / "both.gds", shapes)
    found = result(path, "M2.e")
    assert found.violations == 1
    assert found.margin == pytest.approx(0.23 - 0.24, abs=1e-6)


# INPUT

def test_missing_gds_fails(tmp_path):
    with pytest.raises(ValueError, match="no such GDS"):
        rules.measure(tmp_path / "none.gds", "case")


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(ValueError, match="unreadable"):
        rules.measure(path, "case")


def test_missing_top_cell_fails(tmp_path):
    path = write(tmp_path / "cell.gds", pair(METAL2, 0.45, 0.3))
    with pytest.raises(ValueError, match="no top cell"):
        rules.measure(path, "other")


def test_command_line_fails_on_a_missing_gds(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        rules.main(["rules.py", str(tmp_path / "none.gds"), "case"])
    assert stop.value.code != 0


def test_command_line_says_what_was_not_measured(tmp_path, capsys):
    path = write(tmp_path / "wide.gds", pair(METAL2, 0.45, 0.3))
    rules.main(["rules.py", str(path), "case"])
    out = capsys.readouterr().out
    assert "m2_e_violations = 0" in out
    assert "lu_b_violations" not in out and "LU.b: no N+ area" in out
    assert "unmeasured = 11" in out


def labelled(path, names, top="case"):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(top)
    for k, name in enumerate(names):
        cell.shapes(layout.layer(*METAL2)).insert(db.Text(name, db.Trans(k * 100, 100)))
    layout.write(str(path))


def test_netlist_of_the_same_cell_passes(tmp_path):
    path = write(tmp_path / "cell.gds", pair(METAL2, 0.45, 0.3))
    labelled(path, ["a", "b"])
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt case a b\nR1 a b 1k\n.ends\n")
    rules.check_netlist(netlist, path, "case")


@pytest.mark.parametrize("text, message", [(".subckt case a b c\n.ends\n", "not labelled"),
                                           (".subckt other a b\n.ends\n", "no subcircuit")])
def test_netlist_of_another_cell_fails(tmp_path, text, message):
    path = write(tmp_path / "cell.gds", pair(METAL2, 0.45, 0.3))
    labelled(path, ["a", "b"])
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    with pytest.raises(ValueError, match=message):
        rules.check_netlist(netlist, path, "case")
