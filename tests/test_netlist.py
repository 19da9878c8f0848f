import pytest

from sawlm.netlist import NetlistError, extend_instance, open_gate, subckt

BLOCK = """* a block
.subckt amp in out vdd vss
xn out in mid vss sg13_lv_nmos w=2u l=0.13u ; driver
xp out bias vdd vdd sg13_lv_pmos w=4u l=0.13u
xr mid vss vss rppd w=0.5u l=10u
.ends amp
.subckt top a b vdd vss
xamp a b vdd vss amp ; the amplifier
xload b vss vss rppd w=1u l=1u
.ends top
"""


def test_open_gate_moves_one_gate_to_a_new_pin():
    copy, pins, gate = open_gate(BLOCK, "amp", "xp", "amp_open")
    lines = copy.splitlines()
    assert gate == "bias"
    assert pins == ["in", "out", "vdd", "vss", "bias", "gate_open"]
    assert lines[0] == ".subckt amp_open in out vdd vss bias gate_open"
    assert lines[2].split()[:6] == ["xp", "out", "gate_open", "vdd", "vdd", "sg13_lv_pmos"]
    assert lines[1] == "xn out in mid vss sg13_lv_nmos w=2u l=0.13u ; driver"
    assert lines[-1] == ".ends amp_open"


def test_open_gate_on_a_pin_adds_only_the_open_pin():
    copy, pins, gate = open_gate(BLOCK, "amp", "xn", "amp_open")
    assert gate == "in"
    assert pins == ["in", "out", "vdd", "vss", "gate_open"]
    assert copy.splitlines()[1].split()[:3] == ["xn", "out", "gate_open"]


@pytest.mark.parametrize("device", ["xq", "x"])
def test_open_gate_rejects_a_missing_device(device):
    with pytest.raises(NetlistError, match="0 instances"):
        open_gate(BLOCK, "amp", device, "amp_open")


def test_open_gate_rejects_a_short_line():
    with pytest.raises(NetlistError, match="fields"):
        open_gate(BLOCK.replace("xp out bias vdd vdd sg13_lv_pmos w=4u l=0.13u", "xp out bias"), "amp", "xp", "a")


def test_subckt_needs_one_definition_and_its_end():
    assert subckt(BLOCK, "top")[0].startswith(".subckt top ")
    with pytest.raises(NetlistError, match="0 definitions"):
        subckt(BLOCK, "am")
    with pytest.raises(NetlistError, match="2 definitions"):
        subckt(BLOCK + BLOCK, "amp")
    with pytest.raises(NetlistError, match="no .ends"):
        subckt(BLOCK.replace(".ends amp\n", ""), "amp")


def test_extend_instance_adds_nets_to_the_instance_and_the_pins():
    copy = extend_instance(BLOCK, "top", "xamp", "amp_open", ["gate_open"], "top_open", pins=["bias", "gate_open"])
    lines = copy.splitlines()
    assert lines[0] == ".subckt top_open a b vdd vss bias gate_open"
    assert lines[1] == "xamp a b vdd vss gate_open amp_open"
    assert lines[2] == "xload b vss vss rppd w=1u l=1u"
    parameters = extend_instance(BLOCK, "top", "xload", "rppd_open", ["n"], "top_open").splitlines()[2]
    assert parameters == "xload b vss vss n rppd_open w=1u l=1u"
    with pytest.raises(NetlistError, match="0 instances"):
        extend_instance(BLOCK, "top", "xamp2", "amp_open", ["n"], "top_open")
