# ==================================================================
# test_faults.py  Fault patches and the halved-L design
# ==================================================================

import shutil
import subprocess

import pytest

from bedcol import BedcolError, kits, sizing

from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


# ------------------------------------------------------------------
# Patches
# ------------------------------------------------------------------

@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug_and_applies_to_a_copy(patch, tmp_path):
    assert patch.read_text().startswith(f"Deliberate test bug for the signoff faults check: {patch.stem}.")
    for folder in ("bedcol", "benches"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout, result.stdout


def test_halved_patch_writes_the_halved_design(tmp_path):
    shutil.copytree(ROOT / "bedcol", tmp_path / "bedcol")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "inverter_l_halved.patch")],
                   cwd=tmp_path, check=True)
    text = (tmp_path / "bedcol" / "sizing.py").read_text()
    assert 'result["slice"] = halved(result["slice"], config.kit)' in text


# ------------------------------------------------------------------
# Halved amplifier lengths
# ------------------------------------------------------------------

def _design(kit_name, lengths):
    models = {"sky130": ("nfet_lvt", "pfet_lvt"), "sg13g2": ("nmos_lv", "pmos_lv")}[kit_name]
    sizes = {role: {"model": models[role.endswith("_p")], "w": 1.0, "l": length, "fingers": 1}
             for role, length in lengths.items()}
    sizes["sw_x"] = {"model": models[1], "w": 1.0, "l": 0.5, "fingers": 1}
    return {"topology": "cascode", "units": {}, "sizes": sizes}


@pytest.mark.parametrize("kit_name, lengths, expected", [
    ("sky130", {"inv_n": 0.7, "inv_p": 2.0, "cas_n": 2.0, "cas_p": 2.0},
     {"inv_n": 0.35, "inv_p": 1.0, "cas_n": 1.0, "cas_p": 1.0}),
    ("sky130", {"inv_n": 0.5, "inv_p": 0.6, "cas_n": 2.0, "cas_p": 0.71},
     {"inv_n": 0.35, "inv_p": 0.35, "cas_n": 1.0, "cas_p": 0.355}),
    ("sg13g2", {"inv_n": 0.5, "inv_p": 2.0, "cas_n": 1.0, "cas_p": 1.0},
     {"inv_n": 0.25, "inv_p": 1.0, "cas_n": 0.5, "cas_p": 0.5}),
    ("sg13g2", {"inv_n": 0.2, "inv_p": 0.27, "cas_n": 0.25, "cas_p": 0.13},
     {"inv_n": 0.13, "inv_p": 0.135, "cas_n": 0.13, "cas_p": 0.13}),
])
def test_halved_shortens_every_amplifier_device_down_to_the_kit_minimum(kit_name, lengths, expected):
    design = _design(kit_name, lengths)
    short = sizing.halved(design, kits.load(kit_name))
    assert {role: short["sizes"][role]["l"] for role in expected} == pytest.approx(expected)
    assert short["sizes"]["sw_x"]["l"] == 0.5
    assert design["sizes"]["inv_n"]["l"] == lengths["inv_n"]


def test_halved_leaves_a_plain_inverter_without_cascodes():
    design = _design("sky130", {"inv_n": 1.0, "inv_p": 2.0})
    short = sizing.halved(design, kits.load("sky130"))
    assert sorted(short["sizes"]) == ["inv_n", "inv_p", "sw_x"]
    assert (short["sizes"]["inv_n"]["l"], short["sizes"]["inv_p"]["l"]) == (0.5, 1.0)


def test_halved_refuses_a_device_the_kit_does_not_have():
    design = _design("sky130", {"inv_n": 1.0, "inv_p": 2.0})
    design["sizes"]["inv_n"]["model"] = "nmos_03v3"
    with pytest.raises(BedcolError, match="kit 'sky130' has no device 'nmos_03v3' for inv_n"):
        sizing.halved(design, kits.load("sky130"))
