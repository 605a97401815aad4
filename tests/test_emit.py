import io
import math

import numpy as np
import pytest

from measure.emit import emit, format_figure


def test_line_form(capsys):
    assert emit("fc_500k", 512345.678) == "fc_500k = 512345.678"
    assert capsys.readouterr().out == "fc_500k = 512345.678\n"


def test_signs_and_exponents():
    assert format_figure("thd", -62.5) == "thd = -62.5"
    assert format_figure("noise", 3.2e-6) == "noise = 3.2e-06"
    assert format_figure("count", np.int64(2048)) == "count = 2048"
    assert format_figure("gain", np.float64(0.5)) == "gain = 0.5"


def test_to_a_file():
    stream = io.StringIO()
    emit("pm", 61.25, file=stream)
    assert stream.getvalue() == "pm = 61.25\n"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, np.nan, None, "1.0", True, 1 + 2j])
def test_refused_values(value, capsys):
    with pytest.raises(ValueError):
        emit("figure", value)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["", "1fc", "fc 500k", "fc=1", "fc\n"])
def test_refused_names(name):
    with pytest.raises(ValueError, match="name"):
        format_figure(name, 1.0)
