# ==================================================================
# test_cli.py  Refusals and outputs of the bedcol command
# ==================================================================

from pathlib import Path

import pytest

from bedcol import BedcolError, config as config_file, kits, netlist, slice as slice_devices
from bedcol.cli import main

from conftest import CASES


def _refused(capsys, tmp_path, monkeypatch, argv, cause):
    monkeypatch.chdir(tmp_path)
    assert main(argv) == 2
    message = capsys.readouterr().err.strip()
    assert len(message.splitlines()) == 1
    assert cause in message
    build = tmp_path / "build"
    assert not build.exists() or not any(build.rglob("*.*"))


# ------------------------------------------------------------------
# Kits
# ------------------------------------------------------------------

def test_kit_names_map_to_signoff():
    assert kits.signoff_name("sky130") == "sky130"
    assert kits.signoff_name("sg13g2") == "ihp-sg13g2"


def test_unknown_kit_is_refused():
    with pytest.raises(BedcolError, match="unknown kit 'nokit'"):
        kits.signoff_name("nokit")


def test_unknown_kit_in_configuration(capsys, tmp_path, monkeypatch):
    _refused(capsys, tmp_path, monkeypatch, ["build", str(CASES / "nokit.toml")], "unknown kit 'nokit'")


# ------------------------------------------------------------------
# Configuration files
# ------------------------------------------------------------------

def test_garbled_configuration(capsys, tmp_path, monkeypatch):
    _refused(capsys, tmp_path, monkeypatch, ["build", str(CASES / "garbled.toml")], "not a valid TOML file")


def test_missing_configuration(capsys, tmp_path, monkeypatch):
    _refused(capsys, tmp_path, monkeypatch, ["netlist", str(tmp_path / "absent.toml")], "no such configuration file")


def test_cs_must_be_twice_cf(capsys, tmp_path, monkeypatch, write_config):
    path = write_config(cs_units=5)
    _refused(capsys, tmp_path, monkeypatch, ["netlist", str(path)], "exactly twice cf_units")


def test_size_below_model_minimum(write_config):
    path = write_config(sw_az_n='{ model = "nfet_lvt", w = 0.42, l = 0.34 }')
    with pytest.raises(BedcolError, match="below the model's minimum"):
        config_file.load(path)


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

def test_netlist_repeats_instances(write_config):
    config = config_file.load(write_config(inv_n='{ model = "nfet_lvt", w = 1.0, l = 1.0, fingers = 3 }'))
    text = netlist.slice_file(config, slice_devices.devices(config))
    assert " m=" not in text
    assert sum(line.startswith("Xinv_n_") for line in text.splitlines()) == 3
    assert sum(line.startswith("Xcs_") for line in text.splitlines()) == config.units["cs"]
    assert sum(line.startswith("Xcf_") for line in text.splitlines()) == config.units["cf"]


def test_netlist_ports_in_order(write_config):
    config = config_file.load(write_config())
    text = netlist.slice_file(config, slice_devices.devices(config))
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == slice_devices.ports(config)


def test_netlist_written_to_build(tmp_path, monkeypatch, write_config):
    path = write_config()
    monkeypatch.chdir(tmp_path)
    assert main(["netlist", str(path)]) == 0
    assert (tmp_path / "build" / "sky130" / "col_slice.spice").is_file()


@pytest.mark.parametrize("value, kept", [("14", 14), ("13.5", None), ("0", None), ('"many"', None)])
def test_inverter_units_held_by_the_configuration(tmp_path, value, kept):
    text = (Path("configs/sky130.toml")).read_text()
    path = tmp_path / "held.toml"
    path.write_text(text.replace("inverter_units = 14", f"inverter_units = {value}"))
    if kept is None:
        with pytest.raises(BedcolError, match="inverter_units"):
            config_file.load(path, need_design=False)
    else:
        assert config_file.load(path, need_design=False).inverter_units == kept


def test_inverter_units_only_with_the_sizing(tmp_path):
    path = tmp_path / "fixed.toml"
    path.write_text('kit = "sky130"\ncolumns = 1\npitch_um = 10.0\n[slice]\nsizing = "fixed"\ninverter_units = 14\n')
    with pytest.raises(BedcolError, match="inverter_units"):
        config_file.load(path, need_design=False)


def test_size_of_a_missing_design_record_is_refused(capsys, tmp_path, monkeypatch):
    (tmp_path / "configs").mkdir()
    (tmp_path / "configs" / "sg13g2.toml").write_text(Path("configs/sg13g2.toml").read_text())
    _refused(capsys, tmp_path, monkeypatch, ["size", "configs/sg13g2.toml", "--design", "absent.json"],
             "absent.json: not a design record")
