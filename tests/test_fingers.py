"""Merging of parallel fingers in an extracted netlist."""

import pytest

from aalsig.fingers import main, merge, value

NETLIST = """* detector, extracted by Magic
.subckt detector VDD VSS OUT
X0 VSS VSS VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=2.06n ps=2.8m w=5u l=1u pre_layout=0
X1 tail bias VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X2 VDD bias tail VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X3 tail bias VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=2u l=4u pre_layout=0
X4 other bias VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X5 tail bias VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X6 OUT tail VSS rsil l=10u w=0.5u
Cw0 tail VSS 1.5e-15
.ends detector
"""


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_value_reads_spice_suffixes():
    assert value("2.68u") == pytest.approx(2.68e-6)
    assert value("0.34p") == pytest.approx(0.34e-12)
    assert value("1e15") == pytest.approx(1e15)
    assert value("3meg") == pytest.approx(3e6)
    with pytest.raises(ValueError):
        value("2.68x")


def test_parallel_fingers_add_up_from_the_first_drain():
    merged, fingers, dropped = merge(NETLIST.splitlines())
    found = devices(merged)
    assert (fingers, dropped) == (5, 1)

    # X2 is X1 turned round, so its source area counts as drain
    tail = found["X1"].split()
    assert tail[1:6] == ["tail", "bias", "VDD", "VDD", "sg13_lv_pmos"]
    sizes = dict(token.split("=") for token in tail[6:])
    assert sizes["ng"] == "3"
    assert value(sizes["w"]) == pytest.approx(4e-6)
    assert value(sizes["ad"]) == pytest.approx(0.19e-12 * 3)
    assert value(sizes["as"]) == pytest.approx(0.34e-12 * 3)
    assert value(sizes["pd"]) == pytest.approx(1.38e-6 * 3)
    assert value(sizes["ps"]) == pytest.approx(2.68e-6 * 3)
    assert "X2" not in found and "X3" not in found


def test_other_nets_and_lengths_stay_apart_and_the_rest_is_kept():
    merged, _, _ = merge(NETLIST.splitlines())
    found = devices(merged)
    assert set(found) == {"X1", "X4", "X5", "X6"}
    assert "ng=1" in found["X4"] and "l=0.5u" in found["X5"]
    assert found["X6"] == "X6 OUT tail VSS rsil l=10u w=0.5u"
    assert "Cw0 tail VSS 1.5e-15" in merged
    assert merged.index(found["X1"]) < merged.index(".ends detector")


def test_device_without_width_fails():
    with pytest.raises(ValueError, match="X1 has no w"):
        merge(NETLIST.replace("w=1u l=4u pre_layout=0\nX2", "l=4u pre_layout=0\nX2").splitlines())


def test_command_writes_the_merged_netlist(tmp_path):
    source, out = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(NETLIST)
    assert main([str(source), str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* detector, extracted by Magic, parallel fingers merged")
    assert text.count("sg13_lv_pmos") == 3


def test_command_refuses_a_schematic(tmp_path):
    source, out = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(NETLIST.replace("extracted by Magic", "schematic"))
    assert main([str(source), str(out)]) == 1
    assert not out.exists()


def test_command_fails_on_a_missing_file(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
