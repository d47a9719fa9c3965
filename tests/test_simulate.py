import shutil

import pytest

from ossicle import simulate
from ossicle.measure import MeasureError

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def rc_deck(name, resistance):
    return "\n".join([
        f"rc {name}",
        "vstep in 0 pwl(0 0 1n 1)",
        f"r1 in out {resistance}",
        "c1 out 0 1n",
        ".tran 10n 2u",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(out)",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("parallel", [1, 2])
def test_every_deck_returns_its_own_table(tmp_path, parallel):
    decks = {"slow": rc_deck("slow", "1k"), "fast": rc_deck("fast", "100"), "mid": rc_deck("mid", "300")}
    tables = simulate.run_all(decks, tmp_path, parallel, required=["v(out)"])
    assert set(tables) == {"slow", "fast", "mid"}
    at_one_tau = {name: float(table["v(out)"][abs(table["time"] - 1e-6).argmin()]) for name, table in tables.items()}
    # 1 us is one tau of the 1 kOhm run and ten of the 100 Ohm run
    assert at_one_tau["slow"] == pytest.approx(0.63, abs=0.02)
    assert at_one_tau["fast"] > 0.99
    assert at_one_tau["slow"] < at_one_tau["mid"] < at_one_tau["fast"]


def test_a_failing_deck_fails(tmp_path):
    decks = {"good": rc_deck("good", "1k"), "bad": "broken\nr1 a\n.tran 1n 1u\n.end\n"}
    with pytest.raises(MeasureError):
        simulate.run_all(decks, tmp_path, 2, required=["v(out)"])


def test_no_slot_fails(tmp_path):
    with pytest.raises(MeasureError):
        simulate.run_all({"good": rc_deck("good", "1k")}, tmp_path, 0)
