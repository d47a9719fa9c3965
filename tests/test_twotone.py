import math

import numpy as np
import pytest

from ossicle import twotone
from ossicle.measure import MeasureError


def output_table(levels, offset=0.0, stop=twotone.STOP):
    time = np.linspace(0, stop, int(stop / 2e-9) + 1)
    output = np.full_like(time, offset)
    for frequency, (peak, phase) in levels.items():
        output += peak * np.sin(2 * math.pi * frequency * time + phase)
    return {"time": time, "v(outp)": 0.9 + output / 2, "v(outn)": 0.9 - output / 2}


def products(im3_low, im3_high, im2_low, im2_high):
    peak = 0.05
    return {
        375e3: (peak, 0.0), 500e3: (peak, 0.4),
        250e3: (peak * 10 ** (im3_low / 20), 1.0), 625e3: (peak * 10 ** (im3_high / 20), 2.0),
        125e3: (peak * 10 ** (im2_low / 20), 0.5), 875e3: (peak * 10 ** (im2_high / 20), 1.5),
    }


def test_known_products():
    figures = twotone.products(output_table(products(-60, -66, -50, -56)), twotone.QUIET_AT)
    assert figures["im3_dbc"] == pytest.approx(-60, abs=0.05)
    assert figures["im2_dbc"] == pytest.approx(-50, abs=0.05)
    assert figures["output_mvpp"] == pytest.approx(200, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-3)


def test_worst_product_in_either_order():
    figures = twotone.products(output_table(products(-66, -60, -56, -50)), twotone.PRESENT_AT)
    assert figures["im3_dbc"] == pytest.approx(-60, abs=0.05)
    assert figures["im2_dbc"] == pytest.approx(-50, abs=0.05)


def test_offset_keeps_its_sign():
    table = output_table(products(-60, -66, -50, -56), offset=-0.012)
    assert twotone.products(table, twotone.QUIET_AT)["offset_mv"] == pytest.approx(-12, abs=0.01)


def test_second_release_is_off_the_tones_zero():
    since = twotone.SECOND_RELEASE_AT - twotone.RELEASE_AT
    assert math.sin(2 * math.pi * twotone.HIGH_HZ * since) == pytest.approx(-1, abs=1e-9)
    assert twotone.PRESENT_AT - twotone.SECOND_RELEASE_AT == pytest.approx(twotone.SETTLE)


def test_no_tone_fails():
    with pytest.raises(MeasureError):
        twotone.products(output_table({}), twotone.QUIET_AT)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        twotone.products(output_table(products(-60, -66, -50, -56), stop=10e-6), twotone.PRESENT_AT)
