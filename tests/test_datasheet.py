import pytest

from measure import datasheet

SPEC = {"name": "thd_500k", "figure": "thd_500k.thd_db", "max": -50, "unit": "dB"}
GAIN = {"name": "gain", "figure": "thd_500k.gain_db", "min": -0.5, "max": 0.5, "unit": "dB"}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_read_values_keeps_corners_and_samples(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nthd_500k,tt,-50.9,dB,schematic\n"
                           "thd_500k_mismatch,tt sample 1,-49.2,dB,schematic\n")
    assert datasheet.read_values(path) == {"thd_500k": {"tt": -50.9}, "thd_500k_mismatch": {"tt sample 1": -49.2}}


@pytest.mark.parametrize("text", ["", "row,where\nthd,tt\n", "row,where,value\nthd,tt,loud\n", "row,where,value\nthd,tt,nan\n",
                                  "row,where,value,unit\n"])
def test_read_values_refuses_garbled_files(tmp_path, text):
    with pytest.raises(ValueError):
        datasheet.read_values(write(tmp_path, text))


def test_read_values_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(tmp_path / "values.csv")


def test_worst_is_nearest_the_limit_in_either_order():
    assert datasheet.worst(SPEC, {"a": -55.0, "b": -49.0}) == ("b", -49.0)
    assert datasheet.worst(SPEC, {"b": -49.0, "a": -55.0}) == ("b", -49.0)
    # a window: the value nearest either bound
    assert datasheet.worst(GAIN, {"a": 0.1, "b": -0.45}) == ("b", -0.45)
    assert datasheet.worst(GAIN, {"b": -0.45, "a": 0.1}) == ("b", -0.45)
    margin = {"name": "pm", "figure": "cmfb.pm_in_deg", "min": 55.0}
    assert datasheet.worst(margin, {"a": 60.0, "b": 58.0}) == ("b", 58.0)


def test_row_cells_take_the_worst_sample_and_mark_corners_not_run():
    cells = datasheet.row_cells(SPEC, {"tt sample 1": -50.6, "tt sample 2": -49.0, "tt sample 3": -49.7})
    assert cells[0] == "-49 (sample 2 of 3)"
    assert cells[1:] == ["not run"] * 4
    with pytest.raises(ValueError):
        datasheet.row_cells(SPEC, {"nokit_corner": -50.0})


def test_status_and_limits():
    assert datasheet.status(SPEC, {"tt": -50.5, "ss_cold": -41.4}) == "missed"
    assert datasheet.status(SPEC, {"tt": -50.5}) == "met"
    assert datasheet.status({**SPEC, "stretch": True}, {"tt": -45.0}) == "stretch, missed"
    assert datasheet.status(SPEC, {}) == "not measured"
    assert datasheet.limit_text(SPEC) == "at most -50 dB"
    assert datasheet.limit_text(GAIN) == "-0.5 to 0.5 dB"
    assert datasheet.source({"figure": "model.fc_error_pct"}) == "model against the extracted cell"
    assert datasheet.source(SPEC).startswith("extracted")


def test_figures_read_every_log_and_refuse_an_empty_folder(tmp_path):
    (tmp_path / "command.log").write_text("fc_20mv_khz = 25.7\nnoise\nfc_400mv_khz = 2175\nfc_low_khz not printed: x\n")
    assert datasheet.figures(tmp_path) == {"fc_20mv_khz": 25.7, "fc_400mv_khz": 2175.0}
    with pytest.raises(FileNotFoundError):
        datasheet.figures(tmp_path / "none")


def test_specification_reads_rows_in_order(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "b"\nfigure = "x.b"\nmax = 1\n[[spec]]\nname = "a"\nfigure = "x.a"\nmin = 0\n')
    assert list(datasheet.specification(path)) == ["b", "a"]
    path.write_text('[[spec]]\nname = "b"\n')
    with pytest.raises(ValueError):
        datasheet.specification(path)
