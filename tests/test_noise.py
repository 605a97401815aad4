import math

import pytest

from measure.noise import device_sources, group_noise, is_flicker

TRIODE = "n.xf.xcore.xgin.xm1p.nsg13_lv_pmos"
SINK = "n.xf.xcore.xgin.xm1pp.nsg13_lv_nmos"
RESISTOR = "n.xf.xcore.xvs.xrref.nr1"

NAMES = [
    "onoise_total", "inoise_total",
    f"onoise_total_{TRIODE} ", f"onoise_total_{TRIODE}_idid", f"onoise_total_{TRIODE}_flicker",
    f"onoise_total_{TRIODE}_flicker", f"inoise_total_{TRIODE}_idid",
    f"onoise_total_{SINK} ", f"onoise_total_{SINK}_idid", f"onoise_total_{SINK}_flicker",
    f"onoise_total_{RESISTOR} ", f"onoise_total_{RESISTOR}_end 1 resistance thermal noise",
    f"onoise_total_{RESISTOR}_body 1/f noise",
]

# the device totals read wrong on purpose, as ngspice's do
VALUES = {
    f"onoise_total_{TRIODE}_idid": 3e-6, f"onoise_total_{TRIODE}_flicker": 4e-6,
    f"onoise_total_{SINK}_idid": 12e-6, f"onoise_total_{SINK}_flicker": 0.0,
    f"onoise_total_{RESISTOR}_end 1 resistance thermal noise": 2e-6, f"onoise_total_{RESISTOR}_body 1/f noise": 1e-6,
}


def classify(device):
    return {TRIODE: "triode", SINK: "sinks"}.get(device, "references")


def test_sources_by_device():
    sources = device_sources(NAMES)
    assert sorted(sources[TRIODE]) == [f"onoise_total_{TRIODE}_flicker", f"onoise_total_{TRIODE}_idid"]
    assert sorted(sources[SINK]) == [f"onoise_total_{SINK}_flicker", f"onoise_total_{SINK}_idid"]
    assert len(sources[RESISTOR]) == 2
    assert is_flicker("x_body 1/f noise") and is_flicker("x_flicker") and not is_flicker("x_idid")


def test_groups_add_by_power():
    total = math.sqrt(3**2 + 4**2 + 12**2 + 2**2 + 1**2) * 1e-6
    groups = group_noise(device_sources(NAMES), VALUES.__getitem__, classify, total)
    assert groups.rms("triode") == pytest.approx(5e-6)
    assert groups.rms("sinks") == pytest.approx(12e-6)
    assert groups.rms("references") == pytest.approx(math.sqrt(5) * 1e-6)
    assert groups.flicker_total() == pytest.approx(math.sqrt(17) * 1e-6)
    assert groups.thermal_total() == pytest.approx(math.sqrt(157) * 1e-6)
    assert groups.names() == ["references", "sinks", "triode"]


def test_groups_must_match_the_total():
    with pytest.raises(ValueError, match="add up"):
        group_noise(device_sources(NAMES), VALUES.__getitem__, classify, 20e-6)
    bad = dict(VALUES)
    bad[f"onoise_total_{SINK}_idid"] = math.nan
    with pytest.raises(ValueError, match="nan"):
        group_noise(device_sources(NAMES), bad.__getitem__, classify, 14e-6)


def test_single_source_devices_and_garbled_names():
    sources = device_sources(NAMES + ["onoise_total_rsp"])
    assert sources["rsp"] == ["onoise_total_rsp"]
    with pytest.raises(ValueError, match="no noise source"):
        device_sources(["onoise_total", "inoise_total", "frequency"])


def test_longest_device_name_wins():
    names = ["onoise_total_n.x.r1 ", "onoise_total_n.x.r1_b ", "onoise_total_n.x.r1_b_idid", "onoise_total_n.x.r1_idid"]
    sources = device_sources(names)
    assert sources == {"n.x.r1_b": ["onoise_total_n.x.r1_b_idid"], "n.x.r1": ["onoise_total_n.x.r1_idid"]}
