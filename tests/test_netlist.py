import pytest

from rutmix.netlist import hbt_terminals, parse_subckts, vce_expression

CELLS = """
.subckt pair c1 c2 b e vss
XQa c1 b e vss npn13G2 Nx=2
XQb c2 b tail vss npn13G2
+ Nx=4
XR tail vss vss rppd w=1e-6 l=1e-6
.ends
.subckt top out vdd vss
Xp out inner vdd vdd vss pair
XQc vdd inner vss vss npn13G2 Nx=1
.ends top
"""


def test_nodes_follow_the_hierarchy():
    found = hbt_terminals(CELLS, ["Xchip if vdd 0 top"])
    assert found == [
        ("xchip.xp.xqa", "if", "vdd"),
        ("xchip.xp.xqb", "xchip.inner", "xchip.xp.tail"),
        ("xchip.xqc", "vdd", "0"),
    ]


def test_continuation_lines_and_parameters_are_read():
    ports, body = parse_subckts(CELLS)["pair"]
    assert ports == ["c1", "c2", "b", "e", "vss"]
    assert body[1][-1] == "nx=4"


def test_wrong_node_count_fails():
    with pytest.raises(ValueError, match="2 nodes for top"):
        hbt_terminals(CELLS, ["Xchip if vdd top"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        parse_subckts(".subckt open a b\nXQ a b 0 0 npn13G2\n")


def test_vce_of_nodes_and_ground():
    assert vce_expression("xchip.c", "xchip.e") == "v(xchip.c) - v(xchip.e)"
    assert vce_expression("xchip.c", "0") == "v(xchip.c) - 0"
    assert vce_expression("0", "xchip.e") == "0 - v(xchip.e)"


def test_shorted_dummy_has_no_vce():
    assert vce_expression("0", "0") is None
    assert vce_expression("0", "gnd") is None
    assert vce_expression("xchip.n", "xchip.n") is None
