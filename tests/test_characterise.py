import math

import numpy as np
import pytest

from model.characterise import (
    COARSE_STEP, HELD_LEVELS, LAG_EXPONENT, LSB, OVERDRIVES, ROOT, CharacteriseError, DeckError, bus_levels,
    check_log, check_parameters, compose_deck, comparator_delays, first_order_fit, format_parameters,
    hold_error, ideal_coarse, ideal_fine, main, need, parameter_ranges, parse_values, read_parameters,
    rppd_mismatch_percent, sampler_errors, slice_gamma, spice_number, string_sigmas, string_units,
    trip_offset, unit_sigma)

LOG = """
Circuit: a deck
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1702
held_7 = 1.2528640000e+00
b_read_7 = 1.4675860000e+00
vin_sampled             =  1.500135e+00
Index   time            v(ramp)
0       0.000000e+00    1.500000e+00
OSDI(debug) n.xstring.xrc22_1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
held_7 = 1.2528650000e+00
"""


def test_printed_values_are_read_and_the_last_one_kept():
    values = parse_values(LOG)
    assert values["held_7"] == pytest.approx(1.252865)
    assert values["b_read_7"] == pytest.approx(1.467586)
    assert values["vin_sampled"] == pytest.approx(1.500135)
    assert "index" not in values and "0" not in values


def test_missing_or_nan_value_fails():
    values = parse_values(LOG + "gamma = nan\n")
    assert need(values, ["held_7"], "hold") == [pytest.approx(1.252865)]
    with pytest.raises(CharacteriseError, match="printed no held_16"):
        need(values, ["held_16"], "hold")
    with pytest.raises(CharacteriseError, match="gamma = nan"):
        need(values, ["gamma"], "gamma")


@pytest.mark.parametrize("line", [
    "Error: measure  crossing  when(WHEN) : out of interval",
    "error: the bus is not on level 7",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "tran simulation(s) aborted",
    "Error on line 12 : xfoo a b unknown",
])
def test_error_lines_fail_the_deck(line):
    with pytest.raises(DeckError, match="deck hold"):
        check_log(LOG + line + "\n", "hold")


def test_warnings_and_names_with_error_do_not_fail_the_deck():
    check_log(LOG + "sampler_error_4 = -8.1e-03\nNote: Starting dynamic gmin stepping\n", "sampler")


def write(path, text):
    path.write_text(text)
    return str(path)


def test_deck_is_composed_from_its_template(tmp_path):
    header = write(tmp_path / "header.spice", ".param vdd=3.3\n")
    netlist = write(tmp_path / "cells.spice", ".subckt slice a b\n.ends slice\n.subckt bias n vss\n.ends\n")
    template = write(tmp_path / "deck.sp", "A title line\n.include cells/slice.sp\n.include cells/bias.sp\n"
                     ".include cells/adc.sp\nv1 a 0 1\n.model d d_cosim sim_args=[\"$ROOT/build/x\"]\n"
                     ".control\nop\n.endc\n.end\n")
    text = compose_deck(template, {"level": 7, "span": 2.5e-3}, header=header, netlist=netlist)
    lines = text.splitlines()
    assert lines[:3] == ["A title line", f".include {header}", f".include {netlist}"]
    assert ".include cells/slice.sp" not in text and ".include cells/bias.sp" not in text
    assert f".include {ROOT}/cells/adc.sp" in lines
    assert f'sim_args=["{ROOT}/build/x"]' in text
    assert lines[-3:] == [".param level=7.0", ".param span=0.0025", ".end"]


def test_deck_without_title_or_end_or_with_a_bad_name_fails(tmp_path):
    header = write(tmp_path / "header.spice", "\n")
    netlist = write(tmp_path / "cells.spice", ".subckt slice a\n.ends\n")
    untitled = write(tmp_path / "untitled.sp", ".include cells/slice.sp\n.end\n")
    endless = write(tmp_path / "endless.sp", "Title\nv1 a 0 1\n")
    good = write(tmp_path / "good.sp", "Title\nv1 a 0 1\n.end\n")
    with pytest.raises(CharacteriseError, match="title"):
        compose_deck(untitled, {}, header=header, netlist=netlist)
    with pytest.raises(CharacteriseError, match="no .end"):
        compose_deck(endless, {}, header=header, netlist=netlist)
    with pytest.raises(CharacteriseError, match="bad parameter name"):
        compose_deck(good, {"level 7": 1}, header=header, netlist=netlist)
    with pytest.raises(CharacteriseError, match="no netlist"):
        compose_deck(good, {}, header=header, netlist=str(tmp_path / "missing.spice"))


def test_spice_numbers():
    assert spice_number("42.85u") == pytest.approx(42.85e-6)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("5p") == pytest.approx(5e-12)
    assert spice_number("3.5") == pytest.approx(3.5)
    with pytest.raises(CharacteriseError):
        spice_number("w42")


def step_response(delay, tau, start, final, edge=10e-9, stop=60e-9, points=20001):
    times = np.linspace(0, stop, points)
    elapsed = np.clip(times - edge - delay, 0, None)
    return times, final + (start - final) * np.exp(-elapsed / tau)


@pytest.mark.parametrize("start, final", [(1.0, 1.0 - COARSE_STEP), (0.5, 0.5 + COARSE_STEP)])
def test_first_order_step_is_fitted(start, final):
    times, volts = step_response(3e-9, 2e-9, start, final)
    delay, tau, settled = first_order_fit(times, volts, 10e-9, final)
    assert delay == pytest.approx(3e-9, abs=5e-12)
    assert tau == pytest.approx(2e-9, rel=1e-3)
    assert settled - 10e-9 == pytest.approx(3e-9 + 2e-9 * math.log(COARSE_STEP / (0.5 * LSB)), rel=1e-3)


def test_settling_is_the_last_entry_into_the_band():
    times, volts = step_response(3e-9, 2e-9, 1.0, 1.0 - COARSE_STEP)
    bump = (times > 30e-9) & (times < 31e-9)
    volts = volts + np.where(bump, 2 * LSB, 0.0)
    _, _, settled = first_order_fit(times, volts, 10e-9, 1.0 - COARSE_STEP)
    assert settled == pytest.approx(31e-9, abs=0.01e-9)


def test_step_that_does_not_settle_fails():
    times, volts = step_response(3e-9, 20e-9, 1.0, 1.0 - COARSE_STEP)
    with pytest.raises(CharacteriseError, match="does not settle"):
        first_order_fit(times, volts, 10e-9, 1.0 - COARSE_STEP)
    with pytest.raises(CharacteriseError, match="not inside"):
        first_order_fit(times, volts, 70e-9, 1.0 - COARSE_STEP)


def sweep_values():
    values = {f"bus_{point}": ideal_coarse(point) for point in range(32)}
    values.update({f"bus_{32 + level}": ideal_fine(level) for level in range(64)})
    values["bus_96"] = 1.4989
    values["vref_az"] = 1.4677
    return values


def test_levels_come_from_their_sweep_points():
    levels = bus_levels(sweep_values())
    assert levels["vref_v"] == pytest.approx(1.4677)
    assert levels["az_level_v"] == pytest.approx(1.03125)
    assert levels["park_level_v"] == pytest.approx(1.4989)
    assert levels["coarse_level_v"][31] == pytest.approx(0.5)
    assert levels["fine_level_v"][0] == pytest.approx(1.46875 + 47 * LSB * 32 / 31)
    assert len(levels["fine_level_v"]) == 64
    values = sweep_values()
    del values["bus_40"]
    with pytest.raises(CharacteriseError, match="bus_40"):
        bus_levels(values)


def test_gamma_is_the_step_of_vcomp_over_the_step_of_b():
    step = -32 * LSB * 32 / 31
    values = {"vcomp_first": 1.5, "b_first": 1.5, "vcomp_second": 1.5 + 0.97 * step, "b_second": 1.5 + step}
    assert slice_gamma(values) == pytest.approx(0.97)
    values["b_second"] = 1.5
    with pytest.raises(CharacteriseError, match="B stepped"):
        slice_gamma(values)


def hold_values(level, held, bus, vcomp=None, b=1.4676, vref=1.4676):
    return {f"held_{level}": held, f"b_read_{level}": b, f"vref_read_{level}": vref,
            f"vcomp_open_{level}": bus if vcomp is None else vcomp, f"bus_open_{level}": bus}


def test_hold_error_against_the_dc_level():
    coarse = [ideal_coarse(level) + 1e-3 for level in range(32)]
    values = hold_values(7, coarse[7] + 3.4e-3, coarse[7])
    assert hold_error(values, 7, coarse) == pytest.approx(3.4e-3)
    with pytest.raises(CharacteriseError, match="off the bus"):
        hold_error(hold_values(7, coarse[7], coarse[7], vcomp=coarse[7] + 0.02), 7, coarse)
    with pytest.raises(CharacteriseError, match="off VREF"):
        hold_error(hold_values(7, coarse[7], coarse[7], b=1.5), 7, coarse)
    with pytest.raises(CharacteriseError, match="not on level 7"):
        hold_error(hold_values(7, coarse[8], coarse[8]), 7, coarse)


def test_sampler_error_is_held_charge_against_the_sampled_input():
    values = {}
    for index in range(9):
        vin = 1.0 + 0.125 * index - 0.5e-3
        values.update({f"vin_{index}": vin, f"gi_{index}": 0.92, f"held_{index}": vin - 0.92 - 1e-3 * index})
    assert sampler_errors(values) == pytest.approx([-1e-3 * index for index in range(9)])
    values["vin_4"] = 1.3
    with pytest.raises(CharacteriseError, match="VIN is 1.30000 V"):
        sampler_errors(values)
    del values["gi_3"]
    with pytest.raises(CharacteriseError, match="gi_3"):
        sampler_errors(values)


def test_trip_offset_extrapolates_the_lag_of_the_slow_ramp():
    vaz, vin, vref = 1.03125, 1.5, 1.46875
    trip = vaz + vref - vin
    # lags of 0.6 mV and 0.6 mV / 4**0.6 about a static trip at -0.5 mV
    slow_lag = 0.6e-3 / 4 ** LAG_EXPONENT
    values = {"tripped": 1, "vcomp_fast": trip - 1.1e-3, "vref_fast": vref,
              "vcomp_slow": trip - 0.5e-3 - slow_lag + 0.1e-3, "vref_slow": vref + 0.1e-3}
    assert trip_offset(values, vin, vaz, 4.0, "offset") == pytest.approx(-0.5e-3)
    assert trip_offset(values, vin + 1e-3, vaz, 4.0, "offset") == pytest.approx(0.5e-3)
    values["vcomp_slow"] = trip - 1.5e-3
    with pytest.raises(CharacteriseError, match="below the fast one"):
        trip_offset(values, vin, vaz, 4.0, "offset")
    assert trip_offset({"tripped": 0}, vin, vaz, 4.0, "offset") is None
    with pytest.raises(CharacteriseError, match="printed no tripped"):
        trip_offset({}, vin, vaz, 4.0, "offset")


def test_delays_and_steps_that_did_not_trip():
    values = {"logic_rail": 1.2}
    values.update({f"cmp_before_{index}": 1.2 for index in range(6)})
    values.update({f"delay_{index}": 20e-9 / (index + 1) for index in range(1, 6)})
    delays = comparator_delays(values, "delay")
    assert delays[0] is None and delays[5] == pytest.approx(20e-9 / 6)
    values["cmp_before_2"] = 0.3
    with pytest.raises(CharacteriseError, match="CMP is low"):
        comparator_delays(values, "delay")


LIBRARY = """
.model res_rsil r3_cmc
+rsh=rsh_rsil
+smm_rsh=1.2 ; relative standard deviation for rsh [%]
.ends rsil
.subckt rppd 1 2 bn
NR1 1 bn 2 dt res_rppd L=leff W=weff m=m
+nsmm_rsh=1 ; number of standard deviations for rsh
.model res_rppd r3_cmc
+rsh=rsh_rppd
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute standard deviation for w [um]
.ends rppd
"""


def string_netlist(coarse_units, fine_units):
    lines = [".subckt bias nbias vss", "xr_other a b vss rppd w=0.5u l=70u", ".ends bias",
             ".subckt ramp_string vrt vrb sel vss"]
    for index, unit in enumerate(coarse_units):
        for segment, (width, length) in enumerate(unit):
            lines.append(f"xrc{index}_{segment} n{index}_{segment} n{index}_{segment + 1} vss rppd "
                         f"w={width}u l={length}u")
    for index, (width, length) in enumerate(fine_units):
        lines.append(f"xrf{index} f{index} f{index + 1} vss rppd w={width}u l={length}u")
    lines += ["xtree1 a b c vss sg13_hv_nmos w=2u l=0.45u", ".ends ramp_string"]
    return "\n".join(lines) + "\n"


def test_rppd_mismatch_is_read_from_its_own_model():
    assert rppd_mismatch_percent(LIBRARY) == pytest.approx(1.5)
    with pytest.raises(CharacteriseError, match="res_rppd"):
        rppd_mismatch_percent(LIBRARY.replace("res_rppd r3_cmc", "res_other r3_cmc"))


def test_units_of_the_string_in_series():
    netlist = string_netlist([[(42.85, 3.5)] * 6] * 2, [(221.44, 3.5)] * 3)
    coarse, fine = string_units(netlist)
    assert len(coarse) == 2 and len(coarse[0]) == 6 and len(fine) == 3
    sigma_coarse, sigma_fine = string_sigmas(netlist, LIBRARY)
    assert sigma_coarse == pytest.approx(0.015 / math.sqrt(6 * 42.85 * 3.5))
    assert sigma_fine == pytest.approx(0.015 / math.sqrt(221.44 * 3.5))


def test_series_devices_of_unequal_size():
    # a 4 square and a 1 square device, 1 um wide: sigmas 0.75 % and 1.5 % weighted by 4 and 1
    assert unit_sigma([(1.0, 4.0), (1.0, 1.0)], 1.5) == pytest.approx(math.sqrt((4 * 0.0075) ** 2 + 0.015 ** 2) / 5)


def test_largest_unit_sigma_is_taken_in_either_order():
    small, large = [(42.85, 3.5)] * 6, [(10.0, 3.5)] * 6
    expected = 0.015 / math.sqrt(6 * 10.0 * 3.5)
    for units in ([small, large], [large, small]):
        sigma, _ = string_sigmas(string_netlist(units, [(221.44, 3.5)]), LIBRARY)
        assert sigma == pytest.approx(expected)


def test_string_without_units_fails():
    with pytest.raises(CharacteriseError, match="ramp_string"):
        string_units(".subckt bias a\n.ends\n")
    with pytest.raises(CharacteriseError, match="0 fine units"):
        string_units(string_netlist([[(42.85, 3.5)]], []))


def nominal_parameters():
    parameters = {}
    for name, bounds in parameter_ranges().items():
        parameters[name] = [0.5 * (low + high) for low, high in bounds]
    return parameters


def test_parameters_in_range_pass_and_round_trip():
    parameters = nominal_parameters()
    check_parameters(parameters)
    text = format_parameters(parameters, ["corner tt"])
    assert text.startswith("# corner tt\n")
    assert "hold_level 4 31\n" in text
    back = read_parameters(text)
    assert back.keys() == parameters.keys()
    for name in parameters:
        assert back[name] == pytest.approx(parameters[name], rel=1e-9)


def test_parameter_out_of_range_names_itself():
    parameters = nominal_parameters()
    parameters["gamma"] = [1.02]
    with pytest.raises(CharacteriseError, match=r"gamma 0 = 1.02 is outside 0.8 .. 1"):
        check_parameters(parameters)
    parameters = nominal_parameters()
    parameters["comparator_offset_v"][2] = -25e-3
    with pytest.raises(CharacteriseError, match="comparator_offset_v 2"):
        check_parameters(parameters)


def test_missing_short_or_unknown_parameter_fails():
    parameters = nominal_parameters()
    del parameters["noise_v"]
    with pytest.raises(CharacteriseError, match="noise_v was not derived"):
        check_parameters(parameters)
    parameters = nominal_parameters()
    parameters["hold_error_v"] = parameters["hold_error_v"][:4]
    with pytest.raises(CharacteriseError, match="4 values, expected 5"):
        check_parameters(parameters)
    parameters = nominal_parameters()
    parameters["hold_error_v"][1] = None
    with pytest.raises(CharacteriseError, match="hold_error_v 1 is None"):
        check_parameters(parameters)
    parameters = nominal_parameters()
    parameters["extra"] = [1.0]
    with pytest.raises(CharacteriseError, match="unknown"):
        check_parameters(parameters)


@pytest.mark.parametrize("text, message", [
    ("gamma 0\n", "expected 'name index value'"),
    ("gamma zero 0.97\n", "unparsable"),
    ("gamma 0 0.97\ngamma 0 0.96\n", "given twice"),
    ("hold_level 0 0\nhold_level 2 16\n", "not 0..1"),
])
def test_garbled_parameter_file_fails(text, message):
    with pytest.raises(CharacteriseError, match=message):
        read_parameters(text)


def test_ranges_cover_every_index():
    ranges = parameter_ranges()
    assert len(ranges["coarse_level_v"]) == 32 and len(ranges["fine_level_v"]) == 64
    assert len(ranges["comparator_delay_s"]) == 18
    assert [low for low, _ in ranges["comparator_overdrive_v"]] == list(OVERDRIVES)
    assert [low for low, _ in ranges["hold_level"]] == list(HELD_LEVELS)


def test_run_outside_signoff_fails_with_a_message(monkeypatch, tmp_path, capsys):
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(variable, raising=False)
    assert main(["--out", str(tmp_path / "parameters.txt")]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert not (tmp_path / "parameters.txt").exists()
