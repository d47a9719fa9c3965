import re

import numpy as np
import pytest

from ossicle import function, simulate
from ossicle.measure import MeasureError

CHANNEL = """\
.subckt channel vdd vss inp inn outp outn vcm clk en range_2m trim0 trim1 trim2 trim3 ready
xfilter vdd vss inp inn outp outn vcm clk en hold range_q trim_q0 trim_q1 trim_q2 trim_q3 filter
chold hold vss 10f
crange range_q vss 5f
ctrim0 trim_q0 vss 5f
ctrim1 trim_q1 vss 5f
ctrim2 trim_q2 vss 5f
ctrim3 trim_q3 vss 7f
.ends channel
"""


def logic_table(current=-10e-6, hold_falls_at=None, counting=True, stop=function.LOGIC_STOP):
    time = np.linspace(0, stop, int(stop / 50e-12) + 1)
    clock = np.floor(time * 64e6)
    count_0 = (clock % 2 == 1) * 1.8 if counting else np.zeros_like(time)
    hold = np.full_like(time, 1.8)
    if hold_falls_at is not None:
        hold[time > hold_falls_at] = 0.0
    return {"time": time, "i(vlogic)": np.full_like(time, current), "v(hold_logic)": hold,
            "v(ready_logic)": np.zeros_like(time), "v(xctrl.count_0)": count_0}


def test_logic_power_known_answer():
    assert function.logic_power(logic_table(-10e-6), 1.8) == pytest.approx(18e-6, rel=1e-3)
    assert function.logic_power(logic_table(-5e-6), 1.62) == pytest.approx(8.1e-6, rel=1e-3)


def test_logic_power_rejects_a_supply_that_takes_in_power():
    with pytest.raises(MeasureError):
        function.logic_power(logic_table(10e-6), 1.8)


def test_logic_power_needs_the_counter_running_with_hold_asserted():
    with pytest.raises(MeasureError):
        function.logic_power(logic_table(counting=False), 1.8)
    with pytest.raises(MeasureError):
        function.logic_power(logic_table(hold_falls_at=0.3e-6), 1.8)


def test_logic_power_rejects_a_short_or_incomplete_record():
    with pytest.raises(MeasureError):
        function.logic_power(logic_table(stop=0.3e-6), 1.8)
    table = logic_table()
    del table["i(vlogic)"]
    with pytest.raises(MeasureError):
        function.logic_power(table, 1.8)


def test_control_loads_follow_the_channel():
    loads = function.control_loads(CHANNEL)
    assert ("chold", "hold", "10f") in loads
    assert ("ctrim3", "trim_q3", "7f") in loads
    assert len(loads) == 6


def test_control_loads_missing_line_or_subcircuit_fails():
    with pytest.raises(MeasureError):
        function.control_loads(CHANNEL.replace("chold hold vss 10f\n", ""))
    with pytest.raises(MeasureError):
        function.control_loads(CHANNEL.replace(".subckt channel", ".subckt other"))


def test_the_product_channel_loads_every_control_line():
    loads = function.control_loads((simulate.ROOT / "spice" / "channel.spice").read_text())
    assert {node for _, node, _ in loads} == set(function.OUTPUTS) - {"ready"}


def test_used_cells_and_missing_cells():
    gates = "x0 a vss vss vdd vdd y sky130_fd_sc_hd__clkinv_1\nx1 a b vss vss vdd vdd y sky130_fd_sc_hd__nand2_1\n"
    cells = function.used_cells(gates)
    assert cells == ["sky130_fd_sc_hd__clkinv_1", "sky130_fd_sc_hd__nand2_1"]
    function.check_cells(".subckt sky130_fd_sc_hd__clkinv_1 A\n.subckt SKY130_FD_SC_HD__NAND2_1 A B\n", cells)
    with pytest.raises(MeasureError):
        function.check_cells(".subckt sky130_fd_sc_hd__clkinv_1 A\n", cells)


def test_cosim_vectors_match_the_wrapper_bit_order():
    wrapper = (simulate.ROOT / "benches" / "channel_ctrl_cosim.v").read_text()
    inputs = re.search(r"assign\s*\{([^}]*)\}\s*=\s*inputs", wrapper).group(1)
    outputs = re.search(r"assign\s+outputs\s*=\s*\{([^}]*)\}", wrapper).group(1)
    assert [name.strip() for name in inputs.split(",")] == function.INPUTS
    assert [name.strip() for name in outputs.split(",")] == function.OUTPUTS
    text = function.cosim()
    assert "[clk en range_2m trim0 trim1 trim2 trim3] [clk_d en_d" in text
    assert "[hold_logic ready_logic range_q_logic trim_q0_logic" in text


def test_every_output_reaches_the_filter_through_a_kit_buffer():
    text = function.buffers()
    for name in function.OUTPUTS:
        assert re.search(rf"^xbuffer_{name} {name}_logic 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_1$", text, re.MULTILINE)
    assert re.search(r"^chold hold 0 10f$", text, re.MULTILINE)


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert function.main() == 1


def test_missing_logic_build_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(function, "VVP", tmp_path / "channel_ctrl.vvp")
    with pytest.raises(MeasureError):
        function.run_bench(tmp_path, 1.8)
