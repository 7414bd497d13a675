from pathlib import Path

import pytest

from andros import AndrosError
from andros.layout import centroid_order, gyrator_tcl, read_devices

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(params=["gyrator_ngd", "gyrator_tee"])
def cell(request):
    return request.param


@pytest.fixture
def devices(cell):
    return read_devices(ROOT / "cells" / f"{cell}.spice", cell)


def test_schematic_is_read():
    devices = read_devices(ROOT / "tests" / "cases" / "gyrator_variant.spice")
    assert sorted(devices) == ["MA", "MB", "MC", "MPP", "MPX", "MT"]
    assert devices["MT"] == {"type": "nfet_01v8", "d": "S", "g": "NB", "s": "VSS", "b": "VSS",
                             "w": 3.0, "l": 1.0, "m": 12}


def test_committed_schematic_is_read(devices):
    assert sorted(devices) == ["MA", "MB", "MC", "MPP", "MPX", "MT"]
    assert devices["MA"]["type"] == "nfet_01v8_lvt"


def test_script_places_every_device_and_labels_every_port(devices, cell):
    script = gyrator_tcl(devices, f"build/gds/{cell}.gds", cell)
    for name in devices:
        assert f" device {name} " in script
    for port in ("P", "NB", "PB", "VR", "VDD", "VSS"):
        assert f"layout::pin {port} " in script
    assert f"gds write {{build/gds/{cell}.gds}}" in script
    assert f"set layout::top {cell}" in script


def test_cell_name_must_be_a_name(devices):
    with pytest.raises(AndrosError, match="cannot name a cell"):
        gyrator_tcl(devices, "build/gds/x.gds", "gyrator ngd")


def test_other_subcircuit_is_not_read(cell):
    other = "gyrator_tee" if cell == "gyrator_ngd" else "gyrator_ngd"
    with pytest.raises(AndrosError, match=f"no transistors found in subcircuit {other}"):
        read_devices(ROOT / "cells" / f"{cell}.spice", other)


def test_pair_order_is_common_centroid():
    for outer, inner in [(4, 4), (3, 4), (1, 2), (12, 3)]:
        order = centroid_order("A", outer, "B", inner)
        assert order == order[::-1]
        assert sum(count for name, count in order if name == "A") == outer
    assert centroid_order("A", 4, "B", 4) == [("A", 2), ("B", 4), ("A", 2)]


@pytest.mark.parametrize("change", [
    lambda device: device.update(type="nfet_g5v0d10v5"),
    lambda device: device.update(m=0),
    lambda device: device.pop("g"),
])
def test_malformed_device_is_refused(devices, change):
    change(devices["MB"])
    with pytest.raises(AndrosError, match="MB"):
        gyrator_tcl(devices, "build/gds/gyrator.gds")


def test_netlist_missing_or_cell_defined_twice_is_refused(tmp_path):
    with pytest.raises(AndrosError, match="does not exist"):
        read_devices(tmp_path / "absent.spice", "gyrator_ngd")
    text = (ROOT / "cells" / "gyrator_ngd.spice").read_text()
    twice = tmp_path / "twice.spice"
    twice.write_text(text + text)
    with pytest.raises(AndrosError, match="subcircuit gyrator_ngd is defined twice"):
        read_devices(twice, "gyrator_ngd")
