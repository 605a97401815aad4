import math

import numpy as np
import pytest

from measure import model


def test_line_and_quadratic_fits_give_known_coefficients():
    x = np.array([0.0, 0.1, 0.2, 0.4])
    assert model.line_fit(x, 0.33 * x + 0.01) == pytest.approx((0.33, 0.01))
    assert model.quadratic_fit(x, 0.005 + 0.4 * x - 0.1 * x ** 2) == pytest.approx((0.005, 0.4, -0.1))


def test_knee_fit_recovers_its_curve():
    vsd = np.array([0.02, 0.04, 0.07, 0.1, 0.15])
    g = 1e-3 * vsd ** 2 / (vsd + 0.075)
    scale, knee = model.knee_fit(vsd, g, 2)
    assert knee == pytest.approx(0.075, abs=2e-4)
    assert scale == pytest.approx(1e-3, rel=5e-3)
    assert model.knee_curve(scale, knee, 0.05, 2) == pytest.approx(1e-3 * 0.05 ** 2 / 0.125, rel=5e-3)


def test_knee_fit_refuses_bad_input():
    with pytest.raises(ValueError):
        model.knee_fit([0.02, 0.04, 0.07], [1e-6, -1e-6, 2e-6], 2)
    with pytest.raises(ValueError):
        model.knee_fit([0.02, 0.04], [1e-6, 2e-6], 2)
    with pytest.raises(ValueError):
        model.knee_fit([0.02, 0.04, float("nan")], [1e-6, 2e-6, 3e-6], 2)


def test_compression_recovers_c3():
    drives = np.array([0.15, 0.3])
    g = 40e-6
    odd = g * (drives - 0.2 * drives ** 3)
    assert model.compression(drives, odd, g) == pytest.approx(0.2)
    # an expanding cell gives a negative c3, not a silent zero
    assert model.compression(drives, g * (drives + 0.2 * drives ** 3), g) == pytest.approx(-0.2)
    with pytest.raises(ValueError):
        model.compression(drives, odd, -g)


def rows(points=4):
    vsd = np.linspace(0.02, 0.15, points)
    g = 1e-3 * vsd ** 2 / (vsd + 0.075)
    return np.column_stack([vsd, g, 8e-6 * vsd + 3e-7, np.full(points, 0.2e-12), np.full(points, 0.5e-12),
                            0.8e-12 * vsd / (vsd + 0.19)])


def ladders():
    vtune = np.array([0.04, 0.1, 0.2, 0.4])
    return {name: (vtune, 0.005 + 0.4 * vtune - 0.1 * vtune ** 2) for name in (*model.CELLS, "test")}


def test_fit_adds_up_the_node_capacitances():
    parameters = model.fit(ladders(), rows(), 0.15, {"a": 3.8e-12, "b": 8.7e-12}, {"a": 0.15e-12, "b": 0.08e-12}, 1e-12)
    assert parameters["CA"] == pytest.approx(3.8e-12 + 0.15e-12 + 3 * 0.2e-12 + 2 * 0.5e-12)
    assert parameters["CB"] == pytest.approx(8.7e-12 + 0.08e-12 + 1e-12 + 0.2e-12 + 0.5e-12)
    assert parameters["VSD_FB_SLOPE"] == pytest.approx(0.4)
    assert parameters["VSD_KNEE"] == pytest.approx(0.075, abs=2e-4)
    assert parameters["LAG_KNEE"] == pytest.approx(0.19, abs=2e-4)
    assert parameters["GO1"] == pytest.approx(8e-6)


def test_fit_refuses_a_missing_ladder_or_short_rows():
    partial = ladders()
    del partial["test"]
    with pytest.raises(ValueError, match="test"):
        model.fit(partial, rows(), 0.15, {"a": 1e-12, "b": 1e-12}, {"a": 0, "b": 0}, 1e-12)
    with pytest.raises(ValueError):
        model.fit(ladders(), rows()[:, :5], 0.15, {"a": 1e-12, "b": 1e-12}, {"a": 0, "b": 0}, 1e-12)


def test_defparams_writes_each_parameter():
    text = model.defparams("dut", {"CA": 5.6e-12, "G1": 1e-3})
    assert text == "defparam dut.CA = 5.6e-12;\ndefparam dut.G1 = 0.001;\n"
    with pytest.raises(ValueError):
        model.defparams("dut", {"ca; $finish": 1.0})
    with pytest.raises(ValueError):
        model.defparams("dut", {"CA": math.inf})


def test_read_figure_needs_exactly_one_number():
    assert model.read_figure("dc_gain = 1.02\nfc_hz = 957856\n", "fc_hz") == 957856
    with pytest.raises(ValueError):
        model.read_figure("dc_gain = 1.02\n", "fc_hz")
    with pytest.raises(ValueError):
        model.read_figure("fc_hz = 1\nfc_hz = 2\n", "fc_hz")
    with pytest.raises(ValueError):
        model.read_figure("fc_hz = nan\n", "fc_hz")
    with pytest.raises(ValueError):
        model.read_figure("fc_hz = 9.5e5x\n", "fc_hz")


def test_error_is_signed_and_the_worst_is_its_magnitude():
    assert model.error_pct(1.05e6, 1e6) == pytest.approx(5.0)
    assert model.error_pct(0.5e6, 1e6) == pytest.approx(-50.0)
    assert model.worst_error(model.worst_error(None, -3.0), 2.0) == pytest.approx(3.0)
    assert model.worst_error(model.worst_error(None, 2.0), -3.0) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        model.error_pct(1e6, 0)
    with pytest.raises(ValueError):
        model.worst_error(None, math.nan)
