import math
import subprocess
import sys

import pytest

from measure.boundary import (boundary_errors_lsb, comparator_threshold, crossing_edge, fractional_input,
                              ideal_code, read_conversions, trip_bracket, trip_margin)
from measure.readings import MeasureError

STEP_VOLTS = 0.9e-3


def conversion(x, offset=0.0, threshold=0.0, coarse_shift=0, sync_shift=0, slope=STEP_VOLTS):
    """One conversion of a column with an input-referred OFFSET in LSB.

    Its comparator trips once the input difference is THRESHOLD LSB past zero. COARSE_SHIFT moves
    the coarse decision by whole steps inside the redundancy, and SYNC_SHIFT moves the edge at which
    the fine trip is taken.
    """
    d1 = min(max(math.floor((x + offset) / 32), 0), 31) + coarse_shift
    y = x + offset - 32 * d1 + 16
    differences = {edge: (y - 1 - max(edge - 65, 0)) * slope for edge in range(64, 129)}
    d2 = next(edge - 65 for edge in range(65, 129) if differences[edge] < -threshold * slope) + sync_shift
    code = 32 * d1 + d2 - 16
    return (x, code, 25 + d1, differences)


def test_ideal_converter_resolves_its_input():
    for x in (527.5, 383.46, 992.44, 31.5, 32.5, 1004.5):
        resolved, _, _ = fractional_input(*conversion(x))
        assert resolved == pytest.approx(x, abs=1e-9)


def test_counts_of_a_known_conversion():
    resolved, d1, d2 = fractional_input(*conversion(527.5))
    assert (d1, d2) == (16, 31)
    assert resolved == pytest.approx(527.5)


def test_column_offset_is_removed():
    rows = [conversion(x, offset=2.7) for x in (527.5, 980.5, 992.5, 1004.5)]
    assert boundary_errors_lsb(rows) == pytest.approx([0, 0, 0], abs=1e-9)


def test_common_comparator_threshold_is_an_offset_wherever_the_crossings_fall():
    rows = [conversion(x, offset=1.1, threshold=0.3) for x in (527.46, 980.2, 992.75, 1004.95)]
    assert boundary_errors_lsb(rows) == pytest.approx([0, 0, 0], abs=1e-9)
    threshold, agreed = comparator_threshold(rows)
    assert agreed
    assert -0.45 * STEP_VOLTS < threshold < -0.25 * STEP_VOLTS


def test_threshold_is_bracketed_by_every_trip():
    rows = [conversion(x, threshold=0.3) for x in (527.5, 980.2, 992.9)]
    threshold, agreed = comparator_threshold(rows)
    assert agreed
    for low, high in (trip_bracket(row) for row in rows):
        assert low < threshold <= high


def test_coarse_decision_inside_the_redundancy_costs_nothing():
    rows = [conversion(527.5), conversion(992.5, coarse_shift=-1), conversion(984.7, coarse_shift=1)]
    assert boundary_errors_lsb(rows) == pytest.approx([0, 0], abs=1e-9)


def test_trip_taken_one_edge_early_reads_one_lsb_low():
    rows = [conversion(527.5), conversion(992.9, sync_shift=-1)]
    assert boundary_errors_lsb(rows) == pytest.approx([-1], abs=1e-9)


def test_trip_taken_one_edge_late_reads_one_lsb_high():
    rows = [conversion(527.5), conversion(383.46, sync_shift=1)]
    assert boundary_errors_lsb(rows) == pytest.approx([1], abs=1e-9)


def test_early_trip_that_a_common_threshold_explains_is_an_offset():
    # 992.44 tripped one edge early, but a comparator that trips 0.47 LSB early gives the same two
    # codes, and its boundary error is that of an offset
    rows = [conversion(527.5), conversion(992.44, sync_shift=-1)]
    assert comparator_threshold(rows)[1]
    assert boundary_errors_lsb(rows) == pytest.approx([0], abs=0.1)


def test_planted_fractional_error():
    rows = [conversion(527.5), conversion(980.5), conversion(992.44, offset=-0.3)]
    assert boundary_errors_lsb(rows) == pytest.approx([0, -0.3], abs=1e-9)


def test_early_trip_is_found_beside_a_common_threshold():
    rows = [conversion(x, threshold=0.3) for x in (527.5, 980.5, 1004.5)]
    rows.append(conversion(992.5, threshold=0.3, sync_shift=-1))
    errors = boundary_errors_lsb(rows)
    assert not comparator_threshold(rows)[1]
    assert errors == pytest.approx([0, 0, -1], abs=0.35)
    assert errors[2] < -0.65


def test_slope_of_the_difference_does_not_matter():
    rows = [conversion(527.5, slope=0.45e-3), conversion(992.5, slope=1.8e-3)]
    assert boundary_errors_lsb(rows) == pytest.approx([0], abs=1e-9)


def test_crossing_between_edges():
    differences = {edge: 3.25 - (edge - 65) for edge in range(64, 129)}
    crossing, first = crossing_edge(differences)
    assert crossing == pytest.approx(68.25)
    assert first == 69


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_worst_is_kept_in_either_order(order):
    low = conversion(980.5, offset=-0.7)
    high = conversion(1004.5, offset=0.4)
    judged = [low, high] if order == "low first" else [high, low]
    errors = boundary_errors_lsb([conversion(527.5)] + judged)
    assert max(errors, key=abs) == pytest.approx(-0.7)
    assert sorted(errors) == pytest.approx([-0.7, 0.4])


def test_ideal_code_clamps():
    assert ideal_code(0.3) == 0
    assert ideal_code(176.5) == 176
    assert ideal_code(1023.5) == 1023
    assert ideal_code(-3) == 0
    assert ideal_code(1030) == 1023


def test_difference_that_never_changes_sign_fails():
    x, code, edge, differences = conversion(527.5)
    flat = {key: 1e-3 for key in differences}
    with pytest.raises(MeasureError, match="never changes sign"):
        fractional_input(x, code, edge, flat)


def test_swapped_sign_fails():
    x, code, edge, differences = conversion(527.5)
    with pytest.raises(MeasureError):
        fractional_input(x, code, edge, {key: -value for key, value in differences.items()})


def test_missing_edge_fails():
    x, code, edge, differences = conversion(527.5)
    del differences[90]
    with pytest.raises(MeasureError, match="no input difference"):
        fractional_input(x, code, edge, differences)


@pytest.mark.parametrize("fbsw_edge", [24, 57, 30.5])
def test_fbsw_outside_the_coarse_window_fails(fbsw_edge):
    x, code, _, differences = conversion(527.5)
    with pytest.raises(MeasureError, match="FBSW"):
        fractional_input(x, code, fbsw_edge, differences)


def test_clamped_code_fails():
    x, _, edge, differences = conversion(527.5)
    with pytest.raises(MeasureError, match="D2"):
        fractional_input(x, 1023, edge, differences)


def test_one_conversion_is_not_enough():
    with pytest.raises(MeasureError):
        boundary_errors_lsb([conversion(527.5)])


def write_run(folder, conversions, edges_text=None):
    (folder / "conversion.txt").write_text("".join(f"{x} {code} {edge}\n" for x, code, edge, _ in conversions))
    if edges_text is None:
        edges_text = "".join(f"{index} {edge} {value:.9e}\n"
                             for index, (_, _, _, differences) in enumerate(conversions)
                             for edge, value in sorted(differences.items()))
    (folder / "conversion_edges.txt").write_text(edges_text)


def run_script(folder, *arguments, env_dir=True):
    env = {"PATH": "/usr/bin:/bin"}
    if env_dir:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "measure/boundary.py", *arguments], capture_output=True, text=True, env=env)


def test_read_back_what_was_written(tmp_path):
    rows = [conversion(527.5), conversion(992.5)]
    write_run(tmp_path, rows)
    read = read_conversions(str(tmp_path))
    assert [row[:3] for row in read] == [row[:3] for row in rows]
    assert read[1][3][100] == pytest.approx(rows[1][3][100])


def test_script_prints_the_figures(tmp_path):
    write_run(tmp_path, [conversion(527.5, offset=1.2), conversion(980.5, offset=1.2),
                         conversion(992.5, offset=0.6), conversion(1004.5, offset=1.2)])
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["boundary_error_lsb"]) == pytest.approx(0.6, abs=1e-3)
    assert float(figures["boundary_signed_error_lsb"]) == pytest.approx(-0.6, abs=1e-3)
    assert figures["ideal_code_2"] == "992"
    assert figures["trips_agree"] == "1"
    assert float(figures["resolved_x_3"]) == pytest.approx(1004.5 + 1.2, abs=0.5)


def test_table_lists_every_conversion(tmp_path):
    write_run(tmp_path, [conversion(527.5), conversion(383.46)])
    result = run_script(tmp_path, "--table", str(tmp_path), env_dir=False)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 5
    assert lines[1].split()[:6] == ["0", "527.50", "527", "527", "16", "31"]
    assert lines[2].split()[:6] == ["1", "383.46", "383", "383", "11", "47"]
    # y = 47.46: level 46 is 0.46 LSB above zero and level 47 trips on time; the two trips agree on a
    # threshold 0.02 LSB below zero (middle of -0.5 and +0.46), so level 46 is 0.48 LSB short of it
    assert lines[2].split()[7:] == ["46", "0.480", "+0"]
    assert lines[3].startswith("short:")
    assert "agreed by every trip" in lines[4]


@pytest.mark.parametrize("edges_text", ["", "0 65 x\n", "0 65 1e-3 4\n", "0 65 1e-3\n0 65 1e-3\n"])
def test_script_fails_on_garbled_edges(tmp_path, edges_text):
    write_run(tmp_path, [conversion(527.5), conversion(992.5)], edges_text=edges_text)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_script_fails_on_a_missing_file(tmp_path):
    write_run(tmp_path, [conversion(527.5), conversion(992.5)])
    (tmp_path / "conversion_edges.txt").unlink()
    assert run_script(tmp_path).returncode != 0


def test_script_fails_without_a_folder(tmp_path):
    assert run_script(tmp_path, env_dir=False).returncode != 0


def test_script_fails_on_a_lone_conversion(tmp_path):
    write_run(tmp_path, [conversion(527.5)])
    assert run_script(tmp_path).returncode != 0


def test_margin_of_the_level_just_short_of_the_trip():
    # y = 17.2: fine level 16 sits 0.2 LSB short of the threshold and level 17 trips on time
    short, margin, late = trip_margin(conversion(513.2))
    assert (short, late) == (16, 0)
    assert margin == pytest.approx(0.2, abs=1e-9)


def test_margin_of_a_trip_taken_one_edge_early():
    short, margin, late = trip_margin(conversion(529.05, sync_shift=-1))
    assert (short, late) == (32, -1)
    assert margin == pytest.approx(0.05, abs=1e-9)
