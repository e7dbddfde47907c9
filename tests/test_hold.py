import subprocess
import sys

import pytest

from measure.hold import hold_spread_lsb, ideal_level
from measure.readings import LSB, MeasureError

VRT = 1.53125
VRB = 0.5


def rows_with(errors_lsb, levels=(0, 7, 16, 24, 31), vrt=VRT, vrb=VRB):
    return [(level, ideal_level(level, vrt, vrb) + error * LSB, vrt, vrb) for level, error in zip(levels, errors_lsb)]


def test_ideal_levels():
    assert ideal_level(0) == pytest.approx(1.46875)
    assert ideal_level(14) == pytest.approx(1.03125)
    assert ideal_level(31) == pytest.approx(0.5)


def test_levels_follow_the_references():
    assert ideal_level(31, 1.53, 0.501) == pytest.approx(0.501)
    assert ideal_level(-1, 1.53, 0.501) == pytest.approx(0.501 + 32 * (1.53 - 0.501) / 33)


def test_common_offset_is_excluded():
    spread, offset = hold_spread_lsb(rows_with([2.0, 2.0, 2.0, 2.0, 2.0]))
    assert spread == pytest.approx(0.0, abs=1e-9)
    assert offset == pytest.approx(2.0)


def test_spread_of_known_errors_in_both_orders():
    spread, offset = hold_spread_lsb(rows_with([0.1, -0.2, 0.0, 0.15, 0.05]))
    assert spread == pytest.approx(0.35)
    reverse, _ = hold_spread_lsb(rows_with([0.05, 0.15, 0.0, -0.2, 0.1]))
    assert reverse == pytest.approx(0.35)
    assert offset == pytest.approx(0.02)


def test_compressed_references_are_not_a_hold_error():
    vrt, vrb = VRT - 0.6e-3, VRB + 0.6e-3
    spread, _ = hold_spread_lsb(rows_with([0.0] * 5, vrt=vrt, vrb=vrb))
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_held_levels_against_the_nominal_references_do_show_compression():
    rows = [(level, ideal_level(level, VRT - 0.6e-3, VRB + 0.6e-3), VRT, VRB) for level in (0, 7, 16, 24, 31)]
    spread, _ = hold_spread_lsb(rows)
    assert spread == pytest.approx(1.2e-3 * 31 / 33 / LSB, rel=1e-6)


def test_offset_sign_follows_held_level():
    _, low = hold_spread_lsb(rows_with([-1.0] * 5))
    assert low == pytest.approx(-1.0)


@pytest.mark.parametrize("rows", [[(32, 0.5, VRT, VRB)], [(-1, 1.5, VRT, VRB)], [(2.5, 1.4, VRT, VRB)],
                                  [(3, 1.4, VRT, VRB), (3, 1.4, VRT, VRB)], [(3, 1.4, 1.5, 1.5)]])
def test_bad_rows_fail(rows):
    with pytest.raises(MeasureError):
        hold_spread_lsb(rows)


def write(tmp_path, rows):
    text = "".join(f"{level} {(held - ideal_level(level)) * 1e6:.4f} {(vrt - VRT) * 1e6:.4f} {(vrb - VRB) * 1e6:.4f}\n"
                   for level, held, vrt, vrb in rows)
    (tmp_path / "hold.txt").write_text(text)
    return subprocess.run([sys.executable, "measure/hold.py", str(tmp_path / "hold.txt")], capture_output=True, text=True)


def test_script(tmp_path):
    result = write(tmp_path, rows_with([0.3, 0, 0, 0, -0.1]))
    assert result.returncode == 0, result.stderr
    assert "hold_spread_lsb = 0.4000" in result.stdout
    assert "hold_error_0_lsb = 0.3000" in result.stdout


def test_script_with_compressed_references(tmp_path):
    result = write(tmp_path, rows_with([0.3, 0, 0, 0, -0.1], vrt=VRT - 0.5e-3, vrb=VRB + 0.7e-3))
    assert result.returncode == 0, result.stderr
    assert "hold_spread_lsb = 0.4000" in result.stdout


def test_deviations_are_microvolts(tmp_path):
    (tmp_path / "hold.txt").write_text("0 976.5625 0 0\n7 0 0 0\n16 0 0 0\n24 0 0 0\n31 0 0 0\n")
    result = subprocess.run([sys.executable, "measure/hold.py", str(tmp_path / "hold.txt")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "hold_error_0_lsb = 1.0000" in result.stdout
    assert "hold_spread_lsb = 1.0000" in result.stdout


@pytest.mark.parametrize("text", ["", "0 1.46875 1.53125 0.5\n", "0 x 1 1\n1 1 1 1\n2 1 1 1\n3 1 1 1\n4 1 1 1\n",
                                  "0 1.46875\n7 1.25\n16 1\n24 0.75\n31 0.5\n"])
def test_script_fails_on_bad_input(tmp_path, text):
    (tmp_path / "hold.txt").write_text(text)
    result = subprocess.run([sys.executable, "measure/hold.py", str(tmp_path / "hold.txt")], capture_output=True, text=True)
    assert result.returncode != 0
