import math

import pytest

from ossicle import trim


def test_law_is_monotonic_and_zero_at_nominal():
    assert trim.LAW_DB[8] == 0.0
    assert all(later > earlier for earlier, later in zip(trim.LAW_DB, trim.LAW_DB[1:]))


def test_predict_on_target_stays_at_nominal():
    assert trim.predict(24.1) == 8


def test_predict_low_gain_raises_code():
    assert trim.predict(23.1) > 8
    assert trim.predict(25.1) < 8


def test_predict_known_answer():
    # 1.2 dB low: code 11 gives +0.96 dB and code 12 +1.28 dB
    assert trim.predict(22.9) == 12


def test_choose_keeps_a_close_measurement():
    assert trim.choose(10, 24.05) == (10, 24.05)


def test_choose_takes_neighbour_in_either_direction():
    low_code, low_gain = trim.choose(10, 23.85)
    assert low_code == 11
    assert low_gain == pytest.approx(23.85 + trim.LAW_DB[11] - trim.LAW_DB[10])
    high_code, _ = trim.choose(10, 24.35)
    assert high_code == 9


def test_choose_at_the_end_of_the_range():
    assert trim.choose(15, 23.0) == (15, 23.0)
    assert trim.choose(0, 25.2) == (0, 25.2)


def test_garbled_gain_fails():
    with pytest.raises(trim.TrimError):
        trim.predict(math.nan)
    with pytest.raises(trim.TrimError):
        trim.choose(16, 24.0)
