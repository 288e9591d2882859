# ==================================================================
# test_layout.py  Column slice layout from the device list
# ==================================================================

from collections import Counter

import klayout.db as db
import pytest

from bedcol import BedcolError, config as config_file, slice as slice_devices
from bedcol.cli import main
from bedcol.layout import slice_layout


def _draw(path, tmp_path):
    config = config_file.load(path)
    devices = slice_devices.devices(config)
    target = tmp_path / "col_slice.gds"
    slice_layout.write(config, devices, target)
    layout = db.Layout()
    layout.read(str(target))
    return config, devices, layout


def _region(layout, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


@pytest.fixture
def drawn(tmp_path, write_config):
    return _draw(write_config(), tmp_path)


# ------------------------------------------------------------------
# Outline
# ------------------------------------------------------------------

def test_width_equals_pitch(drawn):
    config, _, layout = drawn
    box = layout.top_cell().dbbox()
    assert layout.top_cell().name == "col_slice"
    assert box.left == 0 and box.bottom == 0
    assert box.width() == pytest.approx(config.pitch_um, abs=1e-6)
    assert box.area() < 2000


def test_wider_pitch_is_drawn_to_width(tmp_path, write_config):
    config, _, layout = _draw(write_config(pitch_um=12.5), tmp_path)
    assert layout.top_cell().dbbox().width() == pytest.approx(12.5, abs=1e-6)


def test_pitch_just_below_narrowest_is_refused(capsys, tmp_path, monkeypatch, write_config):
    narrowest = slice_layout.narrowest_pitch(config_file.load(write_config()))
    path = write_config(pitch_um=round(narrowest - 0.005, 3))
    with pytest.raises(BedcolError, match=r"^pitch \S+ um is below the narrowest slice \S+ um that can be drawn$"):
        slice_layout.check_pitch(config_file.load(path))

    monkeypatch.chdir(tmp_path)
    assert main(["build", str(path)]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
    build = tmp_path / "build"
    assert not build.exists() or not any(build.rglob("*.*"))


def test_narrowest_pitch_is_accepted(tmp_path, write_config):
    narrowest = slice_layout.narrowest_pitch(config_file.load(write_config()))
    config, _, layout = _draw(write_config(pitch_um=narrowest), tmp_path)
    assert layout.top_cell().dbbox().width() == pytest.approx(narrowest, abs=1e-6)


# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

def test_every_port_is_labelled_on_metal(drawn):
    config, _, layout = drawn
    found = {}
    for name, (number, purpose) in config.kit["labels"].items():
        index = layout.find_layer(number, purpose)
        if index is None:
            continue
        metal = _region(layout, config.kit["layers"][name])
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count(), shape.text.string
                found[shape.text.string] = name
    assert set(slice_devices.ports(config)) <= set(found)


def test_shared_lines_cross_both_edges(drawn):
    config, _, layout = drawn
    width = round(config.pitch_um * 1000)
    met1 = _region(layout, config.kit["layers"]["met1"]).merged()
    crossing = [shape for shape in met1.each() if shape.bbox().left == 0 and shape.bbox().right == width]
    shared = [port for port in slice_devices.ports(config) if port not in ("col", "out")]
    assert len(crossing) == len(shared)


# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

def test_gates_match_the_device_list(drawn):
    config, devices, layout = drawn
    layers = config.kit["layers"]
    gates = _region(layout, layers["poly"]) & _region(layout, layers["diff"])
    drawn_sizes = Counter()
    for gate in gates.each():
        box = gate.bbox()
        drawn_sizes[(box.height(), box.width())] += 1
    wanted = Counter((round(device.w * 1000), round(device.l * 1000)) for device in devices if device.kind != "mim")
    assert drawn_sizes == wanted


def test_capacitor_units_per_plate(drawn):
    config, devices, layout = drawn
    layers = config.kit["layers"]
    capm = _region(layout, layers["capm"])
    plates = _region(layout, layers["met3"]).merged()
    per_plate = sorted(capm.inside(db.Region(plate)).count() for plate in plates.each() if capm.interacting(db.Region(plate)).count())
    wanted = sorted(Counter(device.role for device in devices if device.kind == "mim").values())
    assert per_plate == wanted
    unit = config.kit["devices"]["mim"]
    for shape in capm.each():
        assert (shape.bbox().width(), shape.bbox().height()) == (round(unit["unit_w"] * 1000), round(unit["unit_l"] * 1000))


def test_more_fingers_fold_into_rows(tmp_path, write_config):
    path = write_config(sw_az_n='{ model = "nfet_lvt", w = 0.42, l = 0.35, fingers = 14 }')
    config, devices, layout = _draw(path, tmp_path)
    gates = _region(layout, config.kit["layers"]["poly"]) & _region(layout, config.kit["layers"]["diff"])
    assert gates.count() == sum(device.kind != "mim" for device in devices)
    assert layout.top_cell().dbbox().width() == pytest.approx(config.pitch_um, abs=1e-6)
