"""Model parameter files"""

from pathlib import Path

import pytest

from model import params

TYPICAL = Path(__file__).parent / "cases" / "model_typical.toml"


def edited(tmp_path, old, new):
    """Copy of the typical file with one line replaced."""
    text = TYPICAL.read_text()
    assert old in text
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_typical_file_loads():
    p = params.load(TYPICAL)
    print(f"beta {p.ota.beta}, REFP rout {p.refp.rout_ohm} ohm, seed {p.mismatch.seed}")
    assert p.capacitors.cc == pytest.approx(0.5e-12)
    assert p.refn.c_dec == pytest.approx(20e-12)
    assert p.mismatch.seed == 1


@pytest.mark.parametrize("old, new, key", [
    ("dc_gain = 3200.0\n", "", "ota.dc_gain"),
    ("[mismatch]\ncap_sigma = 0.001\nseed = 1\n", "", "mismatch"),
    ("rout_ohm = 260.0\n", "", "refp.rout_ohm"),
])
def test_missing_key_fails(tmp_path, old, new, key):
    with pytest.raises(ValueError, match=key):
        params.load(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, key", [
    ("dc_gain = 3200.0\n", "dc_gain = 3200.0\ngain_db = 70.1\n", "ota.gain_db"),
    ("[timing]\n", "[clock]\nrate = 1e7\n\n[timing]\n", "clock"),
])
def test_unknown_key_fails(tmp_path, old, new, key):
    with pytest.raises(ValueError, match=key):
        params.load(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, key", [
    ("dc_gain = 3200.0", 'dc_gain = "3k2"', "ota.dc_gain"),
    ("beta = 0.27", "beta = nan", "ota.beta"),
    ("c_dec = 20e-12", "c_dec = inf", "refp.c_dec"),
    ("seed = 1", "seed = 1.5", "mismatch.seed"),
    ("slew_a = 2e-3", "slew_a = true", "refp.slew_a"),
    ("rout_ohm = 260.0", "rout_ohm = -260.0", "refp.rout_ohm"),
])
def test_garbled_number_fails(tmp_path, old, new, key):
    with pytest.raises(ValueError, match=key):
        params.load(edited(tmp_path, old, new))


@pytest.mark.parametrize("text", [
    "dc_gain = 3.2.0\n",
    "* fermdac deck\n.tran 1n 1u\n.end\n",
    "[ota\nbeta = 0.27\n",
])
def test_file_that_is_not_toml_fails(tmp_path, text):
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="not a TOML file"):
        params.load(path)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(ValueError):
        params.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="unreadable"):
        params.load(tmp_path / "absent.toml")


def test_update_checks_its_values():
    p = params.load(TYPICAL)
    assert params.update(p, ota={"dc_gain": 1e3}).ota.dc_gain == 1e3
    with pytest.raises(ValueError, match="ota.gain"):
        params.update(p, ota={"gain": 1e3})


def test_written_file_reads_back(tmp_path):
    p = params.load(TYPICAL)
    path = tmp_path / "written.toml"
    path.write_text(params.dumps(p))
    assert params.load(path) == p
