import pytest

from scripts import gates_to_spice as gates

PINS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_buf_1": ["X", "A", "VDD", "VSS"]}

INVERTER = """
module top(a, y, z);
  input a;
  output y;
  output z;
  sg13g2_inv_1 _1_ (.A(a), .Y(y));
  sg13g2_buf_1 _2_ (.A(y), .X(z));
endmodule
"""


def test_pins_follow_the_kit_order():
    top, ports, aliases, instances = gates.parse(INVERTER)
    text = gates.write(top, ports, aliases, instances, PINS)
    assert ".subckt top_gates a y z vdd vss" in text
    assert "X1 y a vdd vss sg13g2_inv_1" in text
    assert "X2 z y vdd vss sg13g2_buf_1" in text


def test_ports_on_one_net_are_refused():
    source = INVERTER.replace("sg13g2_buf_1 _2_ (.A(y), .X(z));", "assign z = y;")
    with pytest.raises(ValueError, match="port z"):
        gates.write(*gates.parse(source), PINS)


def test_no_netlist_element_joins_nets():
    top, ports, aliases, instances = gates.parse(INVERTER)
    lines = gates.write(top, ports, aliases, instances, PINS).splitlines()
    assert not [line for line in lines if line[:1] in "VvRrEe"]


def test_garbled_statement_fails():
    with pytest.raises(ValueError, match="unparsed"):
        gates.parse(INVERTER.replace("endmodule", "always @(a) y = a;\nendmodule"))


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="not in the kit"):
        gates.write(*gates.parse(INVERTER.replace("sg13g2_buf_1 _2_", "sg13g2_nokit_1 _2_")), PINS)
