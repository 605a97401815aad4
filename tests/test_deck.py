import numpy as np
import pytest

from measure.deck import device_value, flag, read_table, report, show_table, start_ups

ANALYSIS = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Transient op started
Note: Transient op finished successfully

No. of Data Rows : 1
"""

SHOW = """ PSP103VA: A simulator independent device loaded with OSDI
     device n.xcell.x332.nsg13_lv n.xcell.x14.nsg13_lv_ n.xcell.x140.nsg13_lv
      model xcell.x332:sg13g2_lv_ xcell.x14:sg13g2_lv_p xcell.x140:sg13g2_lv_
         gm           1.14335e-09           0.000320619           2.07094e-05
        gmb           2.18664e-10           6.21813e-05           2.78457e-06

 r3_cmc: A simulator independent device loaded with OSDI
     device      n.xcell.x287.nr1      n.xcell.x285.nr1
      model   xcell.x287:res_rppd   xcell.x285:res_rppd
         gm             ?????????             ?????????
        gmb             ?????????             ?????????
"""


def test_start_ups_count_every_analysis():
    assert start_ups("Circuit: * run\n" + ANALYSIS * 3 + "offset_a_low_mv = 1\n") == 3


def test_an_analysis_without_start_up_fails():
    plain = ANALYSIS.replace("Note: Transient op started\nNote: Transient op finished successfully\n", "")
    for log in (plain + ANALYSIS, ANALYSIS + plain):
        with pytest.raises(ValueError, match="did not take its operating point"):
            start_ups(log)
    unfinished = ANALYSIS.replace("Note: Transient op finished successfully\n", "")
    with pytest.raises(ValueError):
        start_ups(ANALYSIS + unfinished)


def test_a_log_without_analysis_fails():
    with pytest.raises(ValueError, match="no analysis"):
        start_ups("")
    with pytest.raises(ValueError):
        start_ups("Note: Transient op started\nNote: Transient op finished successfully\n")


def test_table_with_real_and_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(b) v(b) working\n"
                    " 1.0e+03  9.0e-01 -6.0e-03  1.0e+00\n"
                    " 1.0e+04  5.0e-01 -2.0e-01  1.0e+00\n")
    table = read_table(path, ("frequency", "v(b)"))
    assert np.allclose(table["frequency"], [1e3, 1e4])
    assert np.allclose(table["v(b)"], [0.9 - 0.006j, 0.5 - 0.2j])
    assert flag(table) is True


@pytest.mark.parametrize("text", [
    "",
    " time a\n",
    " time a\n 0 1\n 1\n",
    " time a\n 0 1\n 1 x\n",
    " time a\n 0 nan\n",
    " time a b a\n 0 1 2 3\n",
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_table(path)


def test_missing_table_or_column_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "absent.txt")
    path = tmp_path / "table.txt"
    path.write_text(" time a\n 0 1\n")
    with pytest.raises(ValueError, match="no column b"):
        read_table(path, ("time", "b"))


def test_flag():
    assert flag({"working": np.zeros(3)}) is False
    for values in (np.array([1.0, 0.0]), np.array([0.5, 0.5])):
        with pytest.raises(ValueError):
            flag({"working": values})
    with pytest.raises(ValueError):
        flag({"time": np.zeros(3)})


def test_show_table_and_device_values():
    table = show_table(SHOW)
    assert device_value(table, "n.xcell.x14.nsg13_lv_pmos", "gm") == pytest.approx(3.20619e-4)
    assert device_value(table, "n.xcell.x14.nsg13_lv_pmos", "gmb") == pytest.approx(6.21813e-5)
    assert device_value(table, "n.xcell.x140.nsg13_lv_pmos", "gm") == pytest.approx(2.07094e-5)
    # a resistor has no gm
    with pytest.raises(ValueError, match="no gm"):
        device_value(table, "n.xcell.x287.nr1", "gm")
    with pytest.raises(ValueError, match="0 listed devices"):
        device_value(table, "n.xcell.x15.nsg13_lv_pmos", "gm")


def test_ambiguous_or_garbled_show_fails():
    with pytest.raises(ValueError, match="2 listed devices"):
        device_value({"n.xcell.x1": {"gm": 1.0}, "n.xcell.x14": {"gm": 2.0}}, "n.xcell.x14.nsg13_lv_pmos", "gm")
    with pytest.raises(ValueError):
        show_table(SHOW.replace("0.000320619", "0.00032o619"))
    with pytest.raises(ValueError):
        show_table(SHOW.replace("6.21813e-05", ""))
    with pytest.raises(ValueError):
        show_table(SHOW + SHOW)
    with pytest.raises(ValueError):
        show_table("No matching instances or models\n")


def test_report(capsys):
    report([("damping_min", 0.5651), ("pm_in_deg", "node A, low case: away from the working point")])
    captured = capsys.readouterr()
    assert captured.out == "damping_min = 0.5651\n"
    assert captured.err == "pm_in_deg not printed: node A, low case: away from the working point\n"
    with pytest.raises(ValueError):
        report([("damping_min", float("nan"))])


def test_an_analysis_without_data_fails():
    lines = ANALYSIS.splitlines()
    cut = "\n".join(line for line in lines if not line.startswith("No. of Data Rows")) + "\n"
    with pytest.raises(ValueError, match="analysis 1 of 1 gave no data"):
        start_ups(cut)
    with pytest.raises(ValueError, match="analysis 1 of 2 gave no data"):
        start_ups(cut + ANALYSIS)
    assert start_ups(ANALYSIS + "figure = 1\n" + ANALYSIS) == 2
