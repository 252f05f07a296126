import pytest

from rutmix.netlist import break_loop, parse_subckts

CELLS = """
.subckt follower vdd vss ref out
XMF fold ref out out sg13_hv_pmos w=40u l=1u ng=4 m=1
XMN fold bias vss vss sg13_hv_nmos w=10u l=3u ng=1 m=1
XMO out fold vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 m=1
.ends
.subckt other a b
XMO a b a a sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
"""


def test_gate_moves_to_the_injection_node():
    text = break_loop(CELLS, "follower", "xmo", 1, "fold")
    body = parse_subckts(text)["follower"][1]
    assert ["xmo", "out", "loop_forward", "vdd", "vdd"] == body[2][:5]
    assert "Vloop loop_forward fold dc 0 ac 0" in text
    assert "Iloop 0 loop_forward dc 0 ac 0" in text

    # The other subcircuit's XMO and the fold node's other users stay as they were
    assert "XMO a b a a" in text
    assert body[0][1] == "fold" and body[1][1] == "fold"


@pytest.mark.parametrize(
    "arguments",
    [
        ("missing", "xmo", 1, "fold"),
        ("follower", "xmq", 1, "fold"),
        ("follower", "xmo", 1, "out"),
        ("follower", "xmo", 4, "sg13_hv_pmos"),
        ("follower", "xmo", -1, "fold"),
    ],
)
def test_unexpected_netlist_fails(arguments):
    with pytest.raises(ValueError):
        break_loop(CELLS, *arguments)


def test_existing_injection_node_fails():
    with pytest.raises(ValueError, match="already exists"):
        break_loop(CELLS.replace("bias", "loop_forward"), "follower", "xmo", 1, "fold")


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError):
        break_loop(CELLS.split(".ends")[0], "follower", "xmo", 1, "fold")
