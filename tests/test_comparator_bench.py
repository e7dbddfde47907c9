import numpy as np
import pytest

from benches.comparator import LEVELS, RECORD_END, check_record, thresholds
from model.characterise import CharacteriseError


def levels_log(vref=1.47, top=1.46875, step=1 / 32):
    # every point of the levels deck: coarse 0 to 31, fine 0 to 63, parking
    values = {f"bus_{level}": top - level * step for level in range(32)}
    values.update({f"bus_{32 + level}": 1.51 - level / 1024 for level in range(64)})
    values["bus_96"] = 1.5
    values["vref_az"] = vref
    return values


def test_threshold_is_vref_plus_az_level_minus_bus():
    values = levels_log()
    threshold = thresholds(values)
    assert sorted(threshold) == sorted(LEVELS)
    # level 0 sits 14 steps above the auto-zero level, level 31 17 steps below it
    assert threshold[0] == pytest.approx(1.47 - 14 / 32)
    assert threshold[31] == pytest.approx(1.47 + 17 / 32)


def test_unequal_levels_move_their_own_threshold_alone():
    values = levels_log()
    values["bus_1"] += 2e-3
    values["bus_28"] -= 3e-3
    threshold = thresholds(values)
    base = thresholds(levels_log())
    assert threshold[1] - base[1] == pytest.approx(-2e-3)
    assert threshold[28] - base[28] == pytest.approx(3e-3)
    assert threshold[2] == pytest.approx(base[2])


def test_a_level_off_its_step_or_missing_fails():
    values = levels_log()
    values["bus_16"] = values["bus_15"]
    with pytest.raises(CharacteriseError):
        thresholds(values)
    values = levels_log()
    del values["vref_az"]
    with pytest.raises(CharacteriseError):
        thresholds(values)


def write_record(path, end=RECORD_END + 1e-9, rows=2000, columns=3):
    time = np.linspace(0, end, rows)
    data = np.column_stack([time] + [np.full(rows, 1.0)] * (columns - 1))
    np.savetxt(path, data)


def test_a_whole_record_passes(tmp_path):
    path = tmp_path / "bus.txt"
    write_record(path)
    check_record(path)


def test_repeated_times_are_dropped_and_rising_ones_kept(tmp_path):
    path = tmp_path / "bus.txt"
    write_record(path)
    lines = path.read_text().splitlines()
    lines[10:10] = [lines[9], lines[9]]
    path.write_text("\n".join(lines) + "\n")
    check_record(path)
    data = np.loadtxt(path)
    assert len(data) == 2000
    assert np.all(np.diff(data[:, 0]) > 0)


@pytest.mark.parametrize("kind", ["short", "columns", "garbled", "missing", "backwards"])
def test_a_bad_record_fails(tmp_path, kind):
    path = tmp_path / "bus.txt"
    if kind == "short":
        write_record(path, end=RECORD_END / 2)
    elif kind == "columns":
        write_record(path, columns=2)
    elif kind == "garbled":
        path.write_text("0 1.0 1.4\nnot a number\n")
    elif kind == "backwards":
        write_record(path)
        lines = path.read_text().splitlines()
        lines[5], lines[6] = lines[6], lines[5]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacteriseError):
        check_record(path)
