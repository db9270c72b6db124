import re

import pytest

from measure import MeasureError
from measure.nodesets import CORNERS, read_nodes, table


def evaluate(expression, vdd, range_level=0, levels=(0, 1, 0)):
    names = {"vdd": vdd, "range_level": range_level, "k0_level": levels[0], "k1_level": levels[1], "k2_level": levels[2]}
    return eval(expression.strip("{}"), {}, names)


def points(law):
    """Operating points of made-up nodes that follow law(node, vdd, setting) at the three corners."""
    nodes = ["xdut.vq", "xdut.vbp", "xdut.xbias.kx2", "xdut.xbias.ky2", "xdut.xbias.kz2", "xdut.xbias.qx2",
             "xdut.xbias.ky4", "xdut.xbias.k0b", "vdd"]
    return {(corner, setting): {node: law(node, vdd, setting) for node in nodes}
            for corner, vdd in CORNERS for setting in (0, 1)}


def law(node, vdd, setting):
    return 0.39 + 0.1 * setting - 0.3 * (vdd - 1.8) + 0.2 * (vdd - 1.8) ** 2 + 0.01 * len(node)


def lines_by_node(found):
    return {re.match(r"\.nodeset v\((\S+)\)=(.*)", line)[1]: re.match(r"\.nodeset v\((\S+)\)=(.*)", line)[2] for line in found}


def test_fit_passes_through_every_corner_and_range():
    found = lines_by_node(table(points(law)))
    for _, vdd in CORNERS:
        for setting in (0, 1):
            assert evaluate(found["xdut.vq"], vdd, setting) == pytest.approx(law("xdut.vq", vdd, setting), abs=2e-4)
    # halfway between corners the quadratic holds too
    assert evaluate(found["xdut.vbp"], 1.7, 1) == pytest.approx(law("xdut.vbp", 1.7, 1), abs=2e-4)


def test_pins_the_decks_set_are_left_out():
    assert "vdd" not in lines_by_node(table(points(law)))


def test_switched_branch_follows_its_bit():
    found = lines_by_node(table(points(law)))
    on = law("xdut.xbias.ky2", 1.98, 0)
    # bit 2's branch takes bit 1's value when its bit is set, vdd when it is not, in either order of codes
    assert evaluate(found["xdut.xbias.ky4"], 1.98, 0, (0, 0, 1)) == pytest.approx(on, abs=2e-4)
    assert evaluate(found["xdut.xbias.ky4"], 1.98, 0, (0, 1, 0)) == pytest.approx(1.98)
    assert evaluate(found["xdut.xbias.k0b"], 1.62, 0, (1, 0, 0)) == pytest.approx(0)
    assert evaluate(found["xdut.xbias.k0b"], 1.62, 0, (0, 1, 0)) == pytest.approx(1.62)


def test_missing_node_at_one_corner_fails():
    found = points(law)
    del found[("ff_hot", 1)]["xdut.vbp"]
    with pytest.raises(MeasureError, match="xdut.vbp is missing at ff_hot"):
        table(found)


def test_reads_wrnodev_file(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("* Intermediate Transient Solution\n.ic v(xdut.vq) = 0.392446\n.ic v(iin) = -1e-3\n")
    assert read_nodes(path) == {"xdut.vq": pytest.approx(0.392446), "iin": pytest.approx(-1e-3)}


@pytest.mark.parametrize("text, reason", [
    ("* nothing\n", "no node voltages"),
    (".ic v(xdut.vq) = 0.39x\n", "unreadable"),
    (".ic v(xdut.vq) =\n", "unreadable"),
])
def test_broken_file_fails(tmp_path, text, reason):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        read_nodes(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        read_nodes(tmp_path / "none.txt")
