import math

import pytest

from sizing import estimates


def test_load_line_from_two_load_points():
    # Voc 10 V and Rout 1 MOhm give 9.25 V at 0.75 uA and 7.75 V at 2.25 uA.
    voc, rout = estimates.load_line(9.25, 7.75)
    assert voc == pytest.approx(10.0)
    assert rout == pytest.approx(1.0)
    assert estimates.output_at(voc, rout, 1.25) == pytest.approx(8.75)
    assert estimates.max_current_ua(voc, rout) == pytest.approx(3.0)


def test_wakeup_estimate():
    # Ceff = 11.5 pF + 4 pF at 1 pF, final value 8 V
    time = estimates.wakeup_us(9.25, 1.0, 1.0)
    assert time == pytest.approx(15.5 * math.log(8.0 / 1.35))
    assert estimates.wakeup_us(7.0, 1.0, 1.0) == math.inf
    assert estimates.wakeup_us(10.0, 2.0, 1.0) > estimates.wakeup_us(10.0, 1.0, 1.0)


def test_wakeup_margin_agrees_with_the_estimate():
    for rout, cpump in ((0.8, 0.5), (1.6, 1.5), (2.5, 1.0)):
        for voc in (8.5, 10.0, 13.0):
            time = estimates.wakeup_us(voc, rout, cpump)
            margin = estimates.wakeup_margin_v(voc, rout, cpump)
            assert (time <= estimates.WAKEUP_MAX_US) == (margin >= 0)
            limit = estimates.wakeup_margin_v(voc, rout, cpump, limit_us=time) if math.isfinite(time) else None
            if limit is not None:
                assert limit == pytest.approx(0.0, abs=1e-9)


def test_ripple_estimate():
    # Imax 3 uA at Voc 10 V, Rout 1 MOhm, T 200 ns, Cout 11.5 pF, a stop
    # latency of 100 ns and one period, or half a period in today's gate
    expected = (3 * 200 / 2 + (3 - 1.25) * (100 + 200) + 1.25 * 200) / 11.5
    assert estimates.ripple_mv(10.0, 1.0, 200.0) == pytest.approx(expected)
    today = (3 * 200 / 2 + (3 - 1.25) * (100 + 100) + 1.25 * 200) / 11.5
    assert estimates.ripple_mv(10.0, 1.0, 200.0, later_gate=False) == pytest.approx(today)
    assert estimates.ripple_mv(10.0, 1.0, 300.0) > estimates.ripple_mv(10.0, 1.0, 200.0)


def test_regulated_supply_current():
    # I_SUNK = 10 uA + 7 I, Imax 3 uA, so 1.25 x (10 / 3 + 7)
    low, high = 10 + 7 * 0.75, 10 + 7 * 2.25
    assert estimates.supply_line(low, high) == pytest.approx((10.0, 7.0))
    assert estimates.regulated_supply_ua(low, high, 10.0, 1.0) == pytest.approx(1.25 * (10 / 3 + 7))


def test_rout_floor():
    # 6 stages, 250 ns, 1 pF: N / (2 f C) = 0.75 MOhm, 0.3 of it the floor
    assert estimates.ideal_rout_mohm(1.0, 250.0) == pytest.approx(0.75)
    assert estimates.rout_floor_mohm(1.0, 250.0) == pytest.approx(0.225)
    assert estimates.rout_floor_mohm(2.0, 250.0) == pytest.approx(0.1125)
