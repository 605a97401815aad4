import numpy as np
import pytest

from measure.working import working_point


def test_working_point_known_answer():
    point = working_point((-0.05, -0.0514), (-0.0025, -0.0025), [-0.05, -0.0514, -0.0025, 0.03])
    assert point.offset_a == pytest.approx(-0.0507)
    assert point.offset_b == pytest.approx(-0.0025)
    assert point.forward == pytest.approx(0.0514)
    assert point.faults() == []


def test_latched_state_is_refused():
    # the latched state at ss_cold: node a 136 mV above vs, node b 399 mV below
    point = working_point((0.136, 0.136), (-0.399, -0.399), [0.136, -0.399])
    faults = point.faults()
    assert point.offset_a == pytest.approx(0.136) and point.offset_b == pytest.approx(-0.399)
    assert any("node A sits +136 mV" in fault for fault in faults)
    assert any("node B sits -399 mV" in fault for fault in faults)
    assert any("forward biased by 399 mV" in fault for fault in faults)


def test_offset_limit_is_both_ways():
    assert working_point((0.099, 0.099), (0, 0), [0]).faults() == []
    assert working_point((0.101, 0.101), (0, 0), [0]).faults() == ["node A sits +101 mV from vs"]
    assert working_point((0, 0), (-0.101, -0.101), [0]).faults() == ["node B sits -101 mV from vs"]


def test_forward_limit():
    assert working_point((0, 0), (0, 0), [-0.199]).faults() == []
    assert working_point((0, 0), (0, 0), [-0.2]).faults() == ["a well is forward biased by 200 mV"]
    # a well above vs is reverse biased, whatever its size
    assert working_point((0, 0), (0, 0), [0.5]).faults() == []


def test_common_mode_not_differential():
    # 0.3 V of differential swing around vs is the working point
    time = np.linspace(0, 1, 101)
    swing = 0.15 * np.sin(2 * np.pi * 3 * time)
    point = working_point((swing, -swing), (swing, -swing), [swing, -swing])
    assert abs(point.offset_a) < 1e-12 and abs(point.offset_b) < 1e-12
    assert point.forward == pytest.approx(0.15, rel=1e-3)


def test_worst_sample_in_either_order():
    rising = np.array([0.0, 0.05, 0.12])
    falling = rising[::-1].copy()
    for record in (rising, falling):
        point = working_point((record, record), (-record, -record), [record])
        assert point.offset_a == pytest.approx(0.12)
        assert point.offset_b == pytest.approx(-0.12)
        assert point.forward == pytest.approx(0.0)


def test_bad_input_fails():
    with pytest.raises(ValueError):
        working_point((0, np.nan), (0, 0), [0])
    with pytest.raises(ValueError):
        working_point((np.zeros(3), np.zeros(2)), (0, 0), [0])
    with pytest.raises(ValueError):
        working_point((0, 0), (0, 0), [])
    with pytest.raises(ValueError):
        working_point(("high", 0), (0, 0), [0])
    with pytest.raises(ValueError):
        working_point(([], []), (0, 0), [0])
