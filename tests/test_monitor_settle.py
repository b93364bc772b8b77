# =============================================================================
# tests/test_monitor_settle.py
# Monitor bias settling, ringing and start-up from waveforms
# =============================================================================

import os
import subprocess
import sys

import pytest

from taclight.monitor import settle

HEADER = "time iptat iconst v(VRING) v(VGN) vgp_drop"
FINALS = (200e-9, 330e-9, 1.38, 0.8, 0.8)


def write(path, rows, header=HEADER):
    """A wrdata file: header, then one line of whitespace-separated values per sample."""
    lines = [header] + [" ".join(value if isinstance(value, str) else f"{value:.8e}" for value in row)
                        for row in rows]
    path.write_text("\n".join(f" {line}" for line in lines) + "\n")
    return path


def startup(settle_at=(3, 3, 3, 3, 3), finals=FINALS, samples=21):
    """Columns of a start-up at 1 us a sample; each output ramps to its final value at its index."""
    columns = {"time": [index * 1e-6 for index in range(samples)]}
    for signal, at, final in zip(settle.STARTUP_SIGNALS, settle_at, finals):
        columns[signal] = [final * min(index / at, 1.0) for index in range(samples)]
    return columns


def response(final, peak=0.05, rings=0):
    """A step between 9 and 10 us (of 0 to 30 us): a kick of peak, then rings exits from a 1 % band."""
    values = [final] * 31
    values[10] = final * (1 + peak)
    for ring in range(rings):
        values[12 + 2 * ring] = final * (1 - peak / 2)
    return values


def stepped(worst):
    """Step columns with one output, at index worst, ringing twice with a 20 % kick."""
    columns = {"time": [index * 1e-6 for index in range(31)]}
    for index, (signal, final) in enumerate(zip(settle.STARTUP_SIGNALS, FINALS)):
        columns[signal] = response(final, 0.2, 2) if index == worst else response(final)
    return columns


def rows(count=12):
    return [[index * 1e-6, *FINALS] for index in range(count)]


# -----------------------------------------------------------------------------
# Waveform file
# -----------------------------------------------------------------------------

def test_waveforms_are_read_by_column_name(tmp_path):
    columns = settle.read_waveforms(write(tmp_path / "w.txt", rows()), settle.STARTUP_SIGNALS)
    assert set(columns) == {"time", *settle.STARTUP_SIGNALS}
    assert columns["time"][:2] == [0.0, 1e-6] and len(columns["time"]) == 12
    assert columns["v(VRING)"][-1] == 1.38 and columns["iptat"][0] * 1e9 == pytest.approx(200)


def test_ten_rows_are_enough_and_nine_are_not(tmp_path):
    assert len(settle.read_waveforms(write(tmp_path / "w.txt", rows(10)), settle.STARTUP_SIGNALS)["time"]) == 10
    with pytest.raises(settle.SettleError, match="9 rows, at least 10 needed"):
        settle.read_waveforms(write(tmp_path / "w.txt", rows(9)), settle.STARTUP_SIGNALS)


def text(path, content):
    path.write_text(content)
    return path


def garble(row_edit=None, header=HEADER):
    def make(path):
        table = rows()
        if row_edit:
            row_edit(table)
        return write(path, table, header)
    return make


@pytest.mark.parametrize("make, message", [
    (lambda path: path, "not found"),
    (lambda path: text(path, ""), "empty file"),
    (lambda path: text(path, "\n  \n"), "empty file"),
    (garble(lambda t: [row.pop(4) for row in t], "time iptat iconst v(VRING) vgp_drop"), "no column v\\(VGN\\)"),
    (garble(lambda t: [row.pop(0) for row in t], "iptat iconst v(VRING) v(VGN) vgp_drop"), "no column time"),
    (garble(lambda t: t[3].__setitem__(2, "1.2e-7x")), "line 5: '1.2e-7x' is not a number"),
    (garble(lambda t: t[3].pop()), "line 5 has 5 fields, the header 6"),
    (garble(lambda t: t[3].append(1.0)), "line 5 has 7 fields, the header 6"),
    (garble(lambda t: t[4].__setitem__(0, 2e-6)), "not in ascending order"),
    (garble(lambda t: t[4].__setitem__(0, 3e-6)), "time does not increase"),
    (garble(lambda t: t[3].__setitem__(1, "nan")), "line 5: nan is not finite"),
    (garble(lambda t: t[3].__setitem__(3, "inf")), "not finite"),
])
def test_missing_or_garbled_waveforms_fail(tmp_path, make, message):
    path = make(tmp_path / "w.txt")
    with pytest.raises(settle.SettleError, match=message):
        settle.read_waveforms(path, settle.STARTUP_SIGNALS)


# -----------------------------------------------------------------------------
# Settling time
# -----------------------------------------------------------------------------

TIMES = [float(index) for index in range(21)]


def test_step_response_settles_at_the_first_sample_back_in_the_band():
    values = [0.0, 0.5, 0.9, 0.99] + [1.0] * 17
    assert settle.settle_time(TIMES, values, 0.02, 0.0, 5.0) == 3.0


@pytest.mark.parametrize("early, late", [(2.0, 1.1), (1.1, 2.0)])
def test_the_last_excursion_sets_the_time_whatever_its_size(early, late):
    values = [1.0] * 21
    values[2], values[7] = early, late
    assert settle.settle_time(TIMES, values, 0.05, 0.0, 5.0) == 8.0


def test_settling_counts_from_start_and_ignores_what_came_before():
    values = [1.0] * 21
    values[2] = 3.0
    assert settle.settle_time(TIMES, values, 0.05, 5.0, 5.0) == 0.0
    values[8] = 3.0
    assert settle.settle_time(TIMES, values, 0.05, 5.0, 5.0) == 4.0


@pytest.mark.parametrize("last_out, settled", [(14, True), (15, False), (19, False)])
def test_a_signal_still_outside_within_hold_of_the_end_has_not_settled(last_out, settled):
    values = [1.0] * 21
    values[last_out] = 2.0
    if settled:
        assert settle.settle_time(TIMES, values, 0.05, 0.0, 5.0) == last_out + 1
    else:
        with pytest.raises(settle.SettleError, match="not settled"):
            settle.settle_time(TIMES, values, 0.05, 0.0, 5.0)


@pytest.mark.parametrize("tolerance", [0, 1, -0.01, 1.5])
def test_tolerance_outside_zero_to_one_fails(tolerance):
    with pytest.raises(settle.SettleError, match="not a fraction"):
        settle.settle_time(TIMES, [1.0] * 21, tolerance, 0.0, 5.0)


@pytest.mark.parametrize("tolerance", [1e-9, 0.999])
def test_tolerance_just_inside_zero_to_one_passes(tolerance):
    assert settle.settle_time(TIMES, [1.0] * 21, tolerance, 0.0, 5.0) == 0.0


def test_a_zero_final_value_fails():
    with pytest.raises(settle.SettleError, match="final value is zero"):
        settle.settle_time(TIMES, [1.0] * 20 + [0.0], 0.01, 0.0, 5.0)


@pytest.mark.parametrize("final, edge, past", [(1.0, 1.25, 1.2500001), (1.0, 0.75, 0.7499999),
                                               (-1.0, -1.25, -1.2500001)])
def test_a_value_on_the_band_edge_is_inside(final, edge, past):
    values = [final] * 21
    values[6] = edge
    assert settle.settle_time(TIMES, values, 0.25, 0.0, 5.0) == 0.0
    values[6] = past
    assert settle.settle_time(TIMES, values, 0.25, 0.0, 5.0) == 7.0


# -----------------------------------------------------------------------------
# Ringing and peak
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values, exits", [
    ([0.0, 0.5, 0.9, 0.97] + [1.0] * 17, 0),                        # no ringing
    ([0.0, 0.5, 1.0, 1.3] + [1.0] * 17, 1),                         # in, overshoot, back
    ([0.0, 0.5, 1.0, 1.3, 1.0, 0.8] + [1.0] * 15, 2),               # two returns
    ([1.0] * 5 + [1.5] + [1.0] * 15, 0),                            # the kick alone
    ([1.0] * 5 + [1.5, 1.0, 0.7, 1.0, 1.2] + [1.0] * 11, 2),        # kick, then two returns
])
def test_band_exits_count_returns_out_of_the_band_after_the_kick(values, exits):
    assert settle.band_exits(TIMES, values, 0.1, 0.0) == exits


@pytest.mark.parametrize("start, exits", [(0.0, 2), (2.0, 1), (4.0, 0)])
def test_band_exits_before_start_are_not_counted(start, exits):
    values = [0.0, 1.0, 1.5, 1.0, 1.0, 1.0, 1.5] + [1.0] * 14
    assert settle.band_exits(TIMES, values, 0.1, start) == exits


@pytest.mark.parametrize("first, second", [(1.3, 0.5), (0.5, 1.3), (1.5, 0.7), (0.7, 1.5)])
def test_peak_deviation_is_the_largest_in_either_sense_and_order(first, second):
    values = [2.0] + [1.0] * 20
    values[4], values[9] = first, second
    assert settle.peak_deviation(TIMES, values, 1.0) == pytest.approx(0.5)


def test_peak_deviation_fails_on_a_zero_final_value():
    with pytest.raises(settle.SettleError, match="final value is zero"):
        settle.peak_deviation(TIMES, [1.0] * 20 + [0.0], 0.0)


# -----------------------------------------------------------------------------
# Start-up figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("index, final, started", [
    (0, 49e-9, False), (0, 51e-9, True), (1, 49e-9, False), (1, 51e-9, True), (2, 0.99, False), (2, 1.01, True),
])
def test_a_bias_left_in_its_leakage_state_fails(index, final, started):
    finals = list(FINALS)
    finals[index] = final
    columns = startup(finals=finals)
    if started:
        assert settle.startup_figures(columns)["bias_settle_us"] == pytest.approx(3.0)
    else:
        with pytest.raises(settle.SettleError, match="leakage state"):
            settle.startup_figures(columns)


@pytest.mark.parametrize("settle_at, worst", [((9, 3, 4, 5, 6), "iptat"), ((6, 5, 4, 3, 9), "vgp")])
def test_startup_settling_is_the_slowest_output(settle_at, worst):
    figures = settle.startup_figures(startup(settle_at))
    assert figures["bias_settle_us"] == pytest.approx(9.0) and figures[f"{worst}_settle_us"] == pytest.approx(9.0)
    assert [figures[f"{name}_settle_us"] for name in settle.STARTUP_NAMES] == pytest.approx(settle_at)


def test_startup_still_moving_at_the_end_fails():
    with pytest.raises(settle.SettleError, match="not settled"):
        settle.startup_figures(startup((3, 3, 3, 3, 17)))


# -----------------------------------------------------------------------------
# Supply-step figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("step_time", [0.0, -1e-6, 30e-6, 31e-6])
def test_a_step_outside_the_run_fails(step_time):
    with pytest.raises(settle.SettleError, match="outside the run"):
        settle.step_figures(stepped(0), step_time)


def test_a_step_just_inside_the_run_passes():
    flat = {"time": [index * 1e-6 for index in range(31)],
            **{signal: [final] * 31 for signal, final in zip(settle.STARTUP_SIGNALS, FINALS)}}
    assert settle.step_figures(flat, 0.1e-6)["step_settle_us"] == 0.0
    assert settle.step_figures(flat, 29.9e-6, hold=0)["step_rings"] == 0


@pytest.mark.parametrize("worst", [0, 4])
def test_step_maxima_come_from_the_worst_output(worst):
    figures = settle.step_figures(stepped(worst), 9.5e-6)
    name, other = settle.STARTUP_NAMES[worst], settle.STARTUP_NAMES[4 - worst]
    assert figures[f"{name}_step_settle_us"] == pytest.approx(5.5)
    assert figures[f"{other}_step_settle_us"] == pytest.approx(1.5)
    assert figures[f"{name}_step_rings"] == 2 and figures[f"{other}_step_rings"] == 0
    assert figures[f"{other}_step_peak_pct"] == pytest.approx(5.0)
    assert figures["step_settle_us"] == pytest.approx(5.5)
    assert figures["step_rings"] == 2
    assert figures["step_peak_pct"] == pytest.approx(20.0)


# -----------------------------------------------------------------------------
# Post-processing script
# -----------------------------------------------------------------------------

def post(root, folder, *args):
    return subprocess.run([sys.executable, str(root / "benches" / "monitor" / "settle_post.py"), *args],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def test_settle_post_prints_the_startup_figures(root, tmp_path):
    columns = startup((3, 4, 5, 6, 7))
    write(tmp_path / "bias_startup.txt", zip(*(columns[name] for name in ("time", *settle.STARTUP_SIGNALS))))
    result = post(root, tmp_path, "bias_startup")
    assert result.returncode == 0, result.stderr
    assert "bias_settle_us = 7\n" in result.stdout and "iptat_settle_us = 3\n" in result.stdout


def test_settle_post_fails_on_a_missing_file(root, tmp_path):
    result = post(root, tmp_path, "supply_step")
    assert result.returncode == 1 and "not found" in result.stderr


@pytest.mark.parametrize("args", [("settle",), (), ("startup", "extra")])
def test_settle_post_refuses_a_bad_mode(root, tmp_path, args):
    result = post(root, tmp_path, *args)
    assert result.returncode == 2 and "usage" in result.stderr
