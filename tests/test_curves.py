import numpy as np
import pytest

from measure.curves import read_curve, write_curve


def test_a_curve_reads_back(tmp_path):
    path = tmp_path / "response.csv"
    write_curve(path, {"frequency": [1e3, 1e4, 1e5], "gain_db": [0.0, -0.01, -3.01]})
    curve = read_curve(path)
    assert list(curve) == ["frequency", "gain_db"]
    assert curve["frequency"] == pytest.approx([1e3, 1e4, 1e5])
    assert curve["gain_db"] == pytest.approx([0.0, -0.01, -3.01])


def test_write_refuses_ragged_or_bad_columns(tmp_path):
    with pytest.raises(ValueError):
        write_curve(tmp_path / "a", {"f": [1, 2, 3], "g": [1, 2]})
    with pytest.raises(ValueError):
        write_curve(tmp_path / "a", {"f": [1, 2], "g": [1, np.nan]})
    with pytest.raises(ValueError):
        write_curve(tmp_path / "a", {"f x": [1, 2]})


@pytest.mark.parametrize("text", ["", "f g\n1 2\n", "f g\n1 2\n3\n", "f g\n1 2\n3 four\n", "f f\n1 2\n3 4\n",
                                  "f g\n1 2\n3 nan\n"])
def test_read_refuses_short_or_garbled_files(tmp_path, text):
    path = tmp_path / "curve.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_curve(path)


def test_read_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_curve(tmp_path / "none.csv")
