import math

import numpy as np
import pytest

from conftest import CASES, ROOT, run, tool

MEASURE = ROOT / "benches" / "measure.tcl"
BOLTZMANN = 1.380649e-23


def call(tmp_path, command):
    script = tmp_path / "call.tcl"
    script.write_text(f"source {MEASURE}\n"
                      f"if {{[catch {{{command}}} result]}} {{puts stderr $result; exit 1}}\n"
                      "puts $result\n")
    return run([tool("tclsh"), str(script)])


def value(tmp_path, command):
    result = call(tmp_path, command)
    assert result.returncode == 0, result.stderr
    return float(result.stdout)


def refusal(tmp_path, command):
    result = call(tmp_path, command)
    assert result.returncode != 0
    assert result.stdout == ""
    return result.stderr


def table(tmp_path, columns, name="data.txt"):
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    path = tmp_path / name
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows) + "\n")
    return path


def settle_of(tmp_path, times, values, final=1.0, band=0.01, start=0.0, stop=None):
    path = table(tmp_path, {"time": times, "v(vout)": values})
    stop = times[-1] if stop is None else stop
    return (f"set t [measure::table {path}]; "
            f"measure::settle [measure::column $t time] [measure::column $t v(vout)] {final} {band} {start} {stop}")


def test_settle_of_an_exponential_matches_its_time_constant(tmp_path):
    times = np.linspace(0, 1e-3, 20001)
    values = 1 - 0.5 * np.exp(-times / 20e-6)
    expected = 20e-6 * math.log(0.5 / 0.01)
    assert value(tmp_path, settle_of(tmp_path, times, values)) == pytest.approx(expected, rel=1e-3)


def test_settle_counts_from_the_start_time(tmp_path):
    times = np.linspace(0, 1e-3, 20001)
    values = np.where(times < 100e-6, 0.0, 1 - np.exp(-(times - 100e-6) / 20e-6))
    expected = 20e-6 * math.log(1 / 0.01)
    assert value(tmp_path, settle_of(tmp_path, times, values, start=100e-6)) == pytest.approx(expected, rel=1e-3)


def test_settle_is_zero_inside_the_band_throughout(tmp_path):
    times = np.linspace(0, 1e-3, 101)
    assert value(tmp_path, settle_of(tmp_path, times, 1 + 0.005 * np.sin(times * 1e4))) == 0


@pytest.mark.parametrize("first, second", [(0.5, 0.05), (0.05, 0.5)])
def test_settle_takes_the_last_of_two_excursions_in_either_order(tmp_path, first, second):
    times = np.linspace(0, 1e-3, 10001)
    values = np.ones_like(times)
    values[(times > 100e-6) & (times < 200e-6)] += first
    values[(times > 500e-6) & (times < 600e-6)] -= second
    assert value(tmp_path, settle_of(tmp_path, times, values)) == pytest.approx(600e-6, abs=0.2e-6)


def test_settle_enters_the_band_from_above_and_from_below(tmp_path):
    times = np.linspace(0, 1e-3, 10001)
    above = 1 + 0.1 * np.exp(-times / 50e-6)
    below = 1 - 0.1 * np.exp(-times / 50e-6)
    expected = 50e-6 * math.log(0.1 / 0.01)
    assert value(tmp_path, settle_of(tmp_path, times, above)) == pytest.approx(expected, rel=1e-3)
    assert value(tmp_path, settle_of(tmp_path, times, below)) == pytest.approx(expected, rel=1e-3)


def test_settle_just_inside_and_just_past_the_band(tmp_path):
    times = np.linspace(0, 1e-3, 101)
    inside = np.where(times == times[50], 1.0099, 1.0)
    past = np.where(times == times[50], 1.0101, 1.0)
    assert value(tmp_path, settle_of(tmp_path, times, inside)) == 0
    assert value(tmp_path, settle_of(tmp_path, times, past)) == pytest.approx(times[50] + 0.5 * (times[51] - times[50]), rel=0.02)


def test_settle_fails_for_a_waveform_that_never_settles(tmp_path):
    times = np.linspace(0, 1e-3, 1001)
    values = 1 - 0.5 * np.exp(-times / 1e-3)
    assert "not settled" in refusal(tmp_path, settle_of(tmp_path, times, values))


def test_settle_fails_for_a_ringing_waveform_still_outside_at_the_end(tmp_path):
    times = np.linspace(0, 1e-3, 10001)
    values = 1 + 0.05 * np.sin(2 * math.pi * 20e3 * times)
    assert "not settled" in refusal(tmp_path, settle_of(tmp_path, times, values))


@pytest.mark.parametrize("leaves, settles", [(0.89e-3, True), (0.91e-3, False)])
def test_settle_needs_the_last_tenth_of_the_window_inside_the_band(tmp_path, leaves, settles):
    times = np.linspace(0, 1e-3, 10001)
    values = np.where(times < leaves, 1.1, 1.0)
    command = settle_of(tmp_path, times, values)
    if settles:
        assert value(tmp_path, command) == pytest.approx(leaves, abs=0.2e-6)
    else:
        assert "last tenth" in refusal(tmp_path, command)


def test_settle_refuses_a_band_of_zero(tmp_path):
    times = np.linspace(0, 1e-3, 11)
    assert "not positive" in refusal(tmp_path, settle_of(tmp_path, times, np.ones_like(times), band=0))


def test_settle_refuses_a_window_with_no_samples(tmp_path):
    times = np.linspace(0, 1e-3, 11)
    assert "fewer than two samples" in refusal(tmp_path, settle_of(tmp_path, times, np.ones_like(times), start=2e-3, stop=3e-3))


def largest_of(tmp_path, columns, names):
    path = table(tmp_path, columns)
    return f"measure::largest [measure::table {path}] {{{' '.join(names)}}}"


@pytest.mark.parametrize("first, second", [(1.2, 1.45), (1.45, 1.2)])
def test_largest_vce_picks_the_greater_unit_in_either_order(tmp_path, first, second):
    times = np.linspace(0, 1e-5, 11)
    columns = {"time": times, "vce_1": np.full_like(times, 0.9), "vce_2": np.full_like(times, 0.9)}
    columns["vce_1"][3] = first
    columns["vce_2"][7] = second
    assert value(tmp_path, largest_of(tmp_path, columns, ["vce_1", "vce_2"])) == pytest.approx(1.45)


def test_largest_vce_fails_on_a_missing_unit(tmp_path):
    times = np.linspace(0, 1e-5, 11)
    columns = {"time": times, "vce_1": np.full_like(times, 0.9)}
    assert "no column vce_2" in refusal(tmp_path, largest_of(tmp_path, columns, ["vce_1", "vce_2"]))


def test_largest_vce_fails_with_no_units(tmp_path):
    times = np.linspace(0, 1e-5, 11)
    assert "no columns" in refusal(tmp_path, largest_of(tmp_path, {"time": times, "vce_1": times}, []))


def rise_of(tmp_path, times, values, start):
    path = table(tmp_path, {"time": times, "v(vout)": values})
    return f"set t [measure::table {path}]; measure::rise [measure::column $t time] [measure::column $t v(vout)] {start}"


def test_rise_of_a_single_pole_step_is_2_2_time_constants(tmp_path):
    times = np.linspace(0, 300e-6, 30001)
    tau = 10e-6
    values = np.where(times <= 20e-6, 1.6, 1.6 + 0.1 * (1 - np.exp(-(times - 20e-6) / tau)))
    assert value(tmp_path, rise_of(tmp_path, times, values, 20e-6)) == pytest.approx(tau * math.log(9), rel=1e-3)


def test_rise_refuses_a_falling_step(tmp_path):
    times = np.linspace(0, 300e-6, 3001)
    values = np.where(times <= 20e-6, 1.7, 1.6)
    assert "falls" in refusal(tmp_path, rise_of(tmp_path, times, values, 20e-6))


def test_rise_refuses_a_step_that_has_not_settled(tmp_path):
    times = np.linspace(0, 300e-6, 3001)
    values = np.where(times <= 20e-6, 1.6, 1.6 + 0.1 * (1 - np.exp(-(times - 20e-6) / 100e-6)))
    assert "not settled" in refusal(tmp_path, rise_of(tmp_path, times, values, 20e-6))


def test_rise_refuses_a_step_outside_the_data(tmp_path):
    times = np.linspace(0, 300e-6, 31)
    assert "both sides" in refusal(tmp_path, rise_of(tmp_path, times, times, 400e-6))


def integral_of(tmp_path, frequencies, densities):
    path = table(tmp_path, {"frequency": frequencies, "density": densities})
    return f"set t [measure::table {path}]; measure::integrate [measure::column $t frequency] [measure::column $t density]"


def test_integral_of_a_flat_spectrum(tmp_path):
    frequencies = np.logspace(0, 4, 81)
    density = 4 * BOLTZMANN * 300 * 25e3
    assert value(tmp_path, integral_of(tmp_path, frequencies, np.full_like(frequencies, density))) == pytest.approx(density * 9999, rel=1e-6)


def test_integral_of_a_one_over_f_spectrum(tmp_path):
    frequencies = np.logspace(0, 4, 21)
    corner = 1e-12
    assert value(tmp_path, integral_of(tmp_path, frequencies, corner / frequencies)) == pytest.approx(corner * math.log(1e4), rel=1e-6)


def test_integral_of_a_flicker_corner_adds_both_parts(tmp_path):
    frequencies = np.logspace(0, 4, 401)
    densities = 1e-15 * (1 + 100 / frequencies)
    expected = 1e-15 * (9999 + 100 * math.log(1e4))
    assert value(tmp_path, integral_of(tmp_path, frequencies, densities)) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("frequencies, densities, message", [
    ([1, 10, 10], [1, 1, 1], "do not rise"),
    ([10, 1], [1, 1], "do not rise"),
    ([1, 10], [1, -1], "density of zero or more"),
    ([0, 10], [1, 1], "positive frequency"),
    ([1], [1], "two or more"),
])
def test_integral_refuses_a_bad_spectrum(tmp_path, frequencies, densities, message):
    command = f"measure::integrate {{{' '.join(map(str, frequencies))}}} {{{' '.join(map(str, densities))}}}"
    assert message in refusal(tmp_path, command)


def test_reaching_interpolates_the_ramp(tmp_path):
    path = table(tmp_path, {"time": np.array([0, 5e-6, 10e-6, 20e-6]), "v(vdd)": np.array([0, 1.65, 3.3, 3.3])})
    command = f"set t [measure::table {path}]; measure::reaching [measure::column $t time] [measure::column $t v(vdd)] 2.97"
    assert value(tmp_path, command) == pytest.approx(9e-6)


def test_reaching_fails_when_the_level_is_never_reached(tmp_path):
    path = table(tmp_path, {"time": np.array([0, 5e-6, 10e-6]), "v(vdd)": np.array([0, 1.0, 2.0])})
    command = f"set t [measure::table {path}]; measure::reaching [measure::column $t time] [measure::column $t v(vdd)] 2.97"
    assert "never reaches" in refusal(tmp_path, command)


@pytest.mark.parametrize("case, message", [
    ("table_garbled.txt", "not a number"),
    ("table_short_row.txt", "has 2 values for 3 columns"),
    ("table_one_row.txt", "fewer than two rows"),
    ("table_twice_named.txt", "names a column twice"),
    ("table_empty.txt", "no column names"),
    ("table_absent.txt", "no data file"),
])
def test_table_refuses_a_missing_or_garbled_file(tmp_path, case, message):
    assert message in refusal(tmp_path, f"measure::table {CASES / case}")
