import pytest

from ossicle import reduce
from ossicle.reduce import ReduceError

FLAT = """* cell, extracted by Magic
.subckt cell vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=1.4 w=1 l=0.5
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.4 as=0.7 ps=4.6 w=1 l=0.5
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=1.4 w=2 l=0.5
X3 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.5
X4 out vss vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.5
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=12.5k ps=1.2k w=1 l=0.5
X6 out vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 out vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X8 vss out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X9 vss vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 in out 1.5e-16
C1 out vss 2.25e-15
.ends
"""


def devices(text):
    netlist = reduce.parse(text)
    return {device.name: device for device in netlist.devices}, netlist


def test_equal_parallel_units_merge_with_their_areas_summed():
    merged, netlist = devices(reduce.reduce(reduce.parse(FLAT)))
    pair = merged["X0"]
    assert pair.nets == ["out", "in", "vss", "vss"]
    assert pair.params["m"] == 2 and pair.params["mult"] == 2
    # the kit's subcircuit takes areas per unit and m repeats them: X1 runs the other way, so its as
    # lies on out
    assert 2 * pair.params["ad"] == pytest.approx(0.3 + 0.7)
    assert 2 * pair.params["as"] == pytest.approx(0.2 + 0.5)
    assert 2 * pair.params["pd"] == pytest.approx(2.6 + 4.6)
    assert 2 * pair.params["ps"] == pytest.approx(1.4 + 3.4)
    assert pair.params["w"] == 1 and pair.params["l"] == 0.5
    assert netlist.name == "cell" and netlist.ports == ["vdd", "vss", "in", "out"]


def test_units_of_another_size_model_or_net_stay_apart():
    merged, _ = devices(reduce.reduce(reduce.parse(FLAT)))
    for name in ("X2", "X3", "X4"):
        assert "m" not in merged[name].params
    assert merged["X2"].params["w"] == 2
    assert merged["X4"].nets == ["out", "vss", "vss", "vss"]


def test_capacitors_kept_and_mim_plates_not_swapped():
    merged, netlist = devices(reduce.reduce(reduce.parse(FLAT)))
    assert merged["X6"].params["m"] == 2 and merged["X6"].params["mult"] == 2
    assert merged["X6"].nets == ["out", "vss"]
    assert merged["X8"].nets == ["vss", "out"] and "m" not in merged["X8"].params
    assert netlist.elements == ["C0 in out 1.5e-16", "C1 out vss 2.25e-15"]


def test_devices_with_every_node_on_one_net_dropped():
    merged, _ = devices(reduce.reduce(reduce.parse(FLAT)))
    assert "X5" not in merged and "X9" not in merged
    assert sorted(merged) == ["X0", "X2", "X3", "X4", "X6", "X8"]


def test_merging_twice_changes_nothing():
    once = reduce.reduce(reduce.parse(FLAT))
    assert reduce.reduce(reduce.parse(once)).splitlines()[2:] == once.splitlines()[2:]


def test_schematic_names_taken_where_one_instance_matches():
    schematic = """.subckt cell vdd vss in out
xpull out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xload out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2 mult=2
xtwin_a out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
xtwin_b out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
.ends
"""
    names = reduce.schematic_names(reduce.parse(schematic))
    merged, _ = devices(reduce.reduce(reduce.parse(FLAT), names))
    assert "xpull" in merged and "xload" in merged
    assert "X3" in merged and "xtwin_a" not in merged


def test_suffixes_read():
    assert reduce.number("1.36848k") == pytest.approx(1368.48)
    assert reduce.number("2.5u") == pytest.approx(2.5e-6)
    assert reduce.number("3meg") == pytest.approx(3e6)
    with pytest.raises(ReduceError):
        reduce.number("abc")


@pytest.mark.parametrize("text", [
    "",
    "* nothing\n",
    FLAT.replace(".ends\n", ""),
    FLAT.replace("w=2 l=0.5", "w=2 l=x"),
    FLAT.replace("X4 out vss vss vss", "X4 out vss vss"),
    FLAT.replace("C1 out vss 2.25e-15", "C1 out 2.25e-15"),
    FLAT.replace("C1 out vss", "M1 out vss"),
    FLAT + ".subckt other a b\n.ends\n",
    ".subckt cell a b\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ReduceError):
        reduce.parse(text)


def test_missing_input_fails(tmp_path):
    assert reduce.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_written_netlist_reads_back(tmp_path):
    flat = tmp_path / "cell.spice"
    flat.write_text(FLAT)
    assert reduce.main([str(flat), str(tmp_path / "out.spice")]) == 0
    merged, _ = devices((tmp_path / "out.spice").read_text())
    assert merged["X0"].params["m"] == 2
