import subprocess
import sys
from pathlib import Path

import pytest

from measure.noise import noise_terms
from measure.runlog import BenchError, read_values

ROOT = Path(__file__).resolve().parents[1]

# the plan's own case: Cx 450 fF, Cu 75 fF, 85 C
LOG = """td_ns = 5
cx_ff = 450
unit_ff = 75
fstop_mhz = 100
preamp_in_uv = 200
ramp_p_ua = 1.2483
ramp_n_ua = 1.2483
"""


def test_known_answer():
    terms = noise_terms(read_values(LOG), 85.0)
    assert terms["top_ktc_uv"] == pytest.approx(222.4, rel=0.01)
    assert terms["preamp_uv"] == pytest.approx(300.0, rel=0.001)
    assert terms["switch_ktc_uv"] == pytest.approx(111.2, rel=0.01)
    assert terms["sources_uv"] == pytest.approx(35.8, rel=0.01)
    assert terms["noise_uv"] == pytest.approx(391.7, rel=0.01)


def test_kelvin_not_celsius():
    cold = noise_terms(read_values(LOG), -20.0)["top_ktc_uv"]
    hot = noise_terms(read_values(LOG), 85.0)["top_ktc_uv"]
    assert hot / cold == pytest.approx((358.15 / 253.15) ** 0.5, rel=1e-6)


def test_doubled_capacitor_halves_the_referred_terms():
    doubled = LOG.replace("unit_ff = 75", "unit_ff = 150").replace("cx_ff = 450", "cx_ff = 900")
    ratio = noise_terms(read_values(doubled), 85.0)["preamp_uv"] / 300.0
    assert ratio == pytest.approx(1.0)
    assert noise_terms(read_values(doubled), 85.0)["top_ktc_uv"] == pytest.approx(222.4 / 2 ** 0.5, rel=0.01)


def test_missing_term_fails():
    with pytest.raises(BenchError):
        noise_terms(read_values(LOG.replace("td_ns = 5\n", "")), 27.0)


def test_negative_density_fails():
    with pytest.raises(BenchError):
        noise_terms(read_values(LOG.replace("ramp_n_ua = 1.2483", "ramp_n_ua = -1.2")), 27.0)


def test_garbled_value_fails():
    with pytest.raises(BenchError):
        noise_terms(read_values(LOG.replace("cx_ff = 450", "cx_ff = 4.5.0")), 27.0)


def test_virtual_ground_no_larger_than_its_capacitors_fails():
    # Cx holds C1 and C2 (five units) and the pair's gates, so five units or less is wrong
    with pytest.raises(BenchError):
        noise_terms(read_values(LOG.replace("cx_ff = 450", "cx_ff = 375")), 27.0)
    assert noise_terms(read_values(LOG.replace("cx_ff = 450", "cx_ff = 376")), 27.0)["cx_ff"] == pytest.approx(376)


def test_script_needs_temperature(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    missing = subprocess.run([sys.executable, "-m", "measure.noise"], cwd=ROOT, env=env,
                             capture_output=True, text=True)
    assert missing.returncode != 0
    env["SIGNOFF_TEMP"] = "85"
    done = subprocess.run([sys.executable, "-m", "measure.noise"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "estimate from .noise and kT/C" in done.stdout
    assert "noise_uv = 39" in done.stdout
