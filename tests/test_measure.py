"""Tests of bittap.measure and bittap.waves on synthetic waveforms with known answers.

The waveforms are built with numpy (tests/synthetic.py: linear ramps sampled on an
uneven grid, so that interpolated crossings are exact) and written in ngspice's
wrdata format to pytest's tmp_path.
"""

import subprocess
import sys

import numpy as np
import pytest

from bittap import MeasureError
from bittap.measure import (format_value, is_falling_thermometric, main, measure_codes, measure_dnl,
                            measure_line, measure_lock, measure_step, trim_codes)
from bittap.waves import Waves, clock_period, column_name, crossings, read_table
from synthetic import (CYCLES, EVENT_CYCLE, WINDOW_END, IDEAL_TAPS, LOCK_CYCLE, LOCK_SKEW, LSB, PS, RELEASE_CYCLE, ROOT, T, T0,
                       TAP_EDGE, UNEVEN_TAPS, VDD, ideal_words, lock_codes, lock_delays, lock_pulses, logic,
                       q_columns, replace_value, steps_signal, time_grid, write_lock, write_wrdata)


def first_tap_at_or_after(phase, taps):
    """z: the first tap that reads an edge at `phase` (8 = tap 0 of the next cycle)."""
    later = [i for i, tap in enumerate(taps) if tap >= phase]
    return later[0] if later else 8


def expected_conv_error(pulses_rel, taps, skew):
    """Largest |decoded - true| in LSB, mean removed, worked from the tap positions.

    pulses_rel: (phase after PHI0, width); skew: CK - PHI0. An edge read first by
    tap z decodes to (z/8 - 1/16) T after its cycle's CK edge; it truly lies at
    phase - skew after it.
    """
    errors = np.array([(first_tap_at_or_after(phase, taps) / 8 - 1 / 16) * T - (phase - skew)
                       for phase, _ in pulses_rel])
    return np.max(np.abs(errors - errors.mean())) / LSB


def figures(generator):
    return dict(generator)


# ---- waves: reading and edges ----------------------------------------------------

def test_column_name_strips_v_wrapper_and_case():
    assert column_name("v(phi0)") == "phi0"
    assert column_name("V(PHI8)") == "phi8"
    assert column_name("ck") == "ck"
    assert column_name("Q3") == "q3"


def test_read_table_reads_wrdata_and_keeps_a_repeated_scale(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text(" code            code            d_ns\n"
                    " 0.00000000e+00  0.00000000e+00  3.00000000e+00\n"
                    " 1.00000000e+00  1.00000000e+00  3.03000000e+00\n")
    columns = read_table(path)
    assert list(columns) == ["code", "d_ns"]
    assert columns["d_ns"] == pytest.approx([3.0, 3.03])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0.0 1.0\n 1.0 2.0\n", "no column names"),
    (" time ck\n 0.0 0.0\n 1.0\n", "line 3"),
    (" time ck\n 0.0 0.0\n 1.0 1.8 0.3\n", "line 3"),
    (" time ck\n 0.0 0.0\n 1.0 1.8.0\n", "garbled"),
    (" time ck\n 0.0 0.0\n 1.0 nan\n", "garbled"),
    (" time ck\n 0.0 0.0\n 1.0 inf\n", "garbled"),
    (" time ck\n 0.0 0.0\n", "two rows"),
    (" time ck ck\n 0.0 0.0 1.0\n 1.0 1.8 1.0\n", "two different columns"),
])
def test_read_table_fails_on_bad_files(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_table(path)


def test_read_table_fails_on_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(tmp_path / "nothing.txt")


def test_waves_fails_on_missing_column_and_backward_time(tmp_path):
    t = time_grid(20e-9)
    path = write_wrdata(tmp_path / "w.txt", {"time": t, "ck": logic(t, T0 + T * np.arange(4))})
    with pytest.raises(MeasureError, match="phi0 missing"):
        Waves(path, ["ck", "phi0"])
    path.write_text(" time ck\n 0.0 0.0\n 2.0e-9 1.8\n 1.0e-9 1.8\n")
    with pytest.raises(MeasureError, match="backwards"):
        Waves(path, ["ck"])
    path.write_text(" ck time\n 0.0 0.0\n 1.8 1.0e-9\n")
    with pytest.raises(MeasureError, match="first column"):
        Waves(path, ["ck"])


def test_crossings_interpolate_linearly_between_uneven_samples():
    t = np.array([0.0, 1.0, 1.5, 4.0, 4.2, 9.0])
    y = np.array([-1.0, -1.0, 0.5, 0.5, -0.5, -0.5])
    assert crossings(t, y, rising=True) == pytest.approx([1.0 + 0.5 * 1 / 1.5])
    assert crossings(t, y, rising=False) == pytest.approx([4.1])


def test_threshold_from_vdd_column_from_option_and_from_ck(tmp_path):
    t = time_grid(30e-9)
    rises = T0 + T * np.arange(6)
    # a 1.2 V swing with a 1.2 V supply column: the crossing lies mid-ramp
    supply = np.full_like(t, 1.2)
    path = write_wrdata(tmp_path / "v.txt", {"time": t, "ck": logic(t, rises, supply=1.2),
                                             "vdd": supply})
    assert Waves(path, ["ck"]).rising_edges("ck") == pytest.approx(rises, abs=0.01 * PS)
    # no vdd column: default is the largest value of ck, so mid-swing again
    path = write_wrdata(tmp_path / "c.txt", {"time": t, "ck": logic(t, rises, supply=1.2)})
    assert Waves(path, ["ck"]).rising_edges("ck") == pytest.approx(rises, abs=0.01 * PS)
    # --vdd 1.8 puts the threshold at 0.9 V: 3/4 up a 1.2 V ramp of 100 ps, 25 ps late
    # (within 1 ps: off mid-ramp, a sample step may straddle the ramp's corner)
    late = Waves(path, ["ck"], vdd=1.8).rising_edges("ck") - rises
    assert late == pytest.approx(np.full(6, 25 * PS), abs=1 * PS)


def test_clock_period_is_median_spacing_and_needs_a_clock():
    rises = T0 + T * np.arange(10) + np.array([0, 1, 0, -1, 0, 2, 0, 0, 1, 0]) * PS
    assert clock_period(rises) == pytest.approx(T, abs=0.01 * PS)
    assert clock_period(rises[:2]) == pytest.approx(T + 1 * PS, abs=0.01 * PS)
    with pytest.raises(MeasureError, match="at least 2"):
        clock_period(rises[:1])
    with pytest.raises(MeasureError, match="not periodic"):
        clock_period(np.delete(rises, 4))


def test_format_value_prints_plain_numbers():
    assert format_value(123) == "123"
    assert format_value(np.int64(7)) == "7"
    assert format_value(87.123456789) == "87.1235"
    assert format_value(1.234e-5) == "0.00001234"
    with pytest.raises(MeasureError):
        format_value(float("nan"))




# ---- bench: lock -----------------------------------------------------------------

def test_lock_figures_known_answer(tmp_path):
    write_lock(tmp_path)
    got = figures(measure_lock(tmp_path))
    delays = lock_delays()
    assert got["lock_event_cycles"] == EVENT_CYCLE - (RELEASE_CYCLE + 1)
    assert got["locked_cycles"] == EVENT_CYCLE - (RELEASE_CYCLE + 1)
    assert got["locked_error_cycles"] == 0
    assert got["lock_cycles"] == LOCK_CYCLE - (RELEASE_CYCLE + 1)
    assert got["delay_periods"] == pytest.approx(np.mean(delays[WINDOW_END - 32:WINDOW_END]) / T, abs=1e-6)
    assert got["delay_error_ps"] == pytest.approx(123, abs=0.01)
    assert got["codes_after_lock"] == 2
    assert got["codes_settled"] == 2
    assert got["settled_error_ps"] == pytest.approx(60, abs=0.01)
    pulses = [(phase, width) for _, phase, width in lock_pulses()]
    assert got["conv_error_lsb"] == pytest.approx(expected_conv_error(pulses, IDEAL_TAPS, LOCK_SKEW),
                                                  abs=1e-4)
    assert got["edges_decoded"] == 16


def test_lock_delay_error_takes_the_worst_of_either_sign(tmp_path):
    write_lock(tmp_path, delays=lock_delays(peak=-137 * PS))
    assert figures(measure_lock(tmp_path))["delay_error_ps"] == pytest.approx(137, abs=0.01)


@pytest.mark.parametrize("first, second", [(+151, -100), (-100, +151), (-151, +100), (+100, -151)])
def test_lock_an_excursion_of_151_ps_in_the_window_fails_the_row(tmp_path, first, second):
    """DR-20: the window is fixed by the lock event, so an excursion past the band inside it is read as it is, in
    either order with a smaller one; the first settled cycle then moves past it too."""
    delays = lock_delays(peak=0)
    delays[EVENT_CYCLE + 5] = T + first * PS
    delays[EVENT_CYCLE + 40] = T + second * PS
    write_lock(tmp_path, delays=delays)
    got = figures(measure_lock(tmp_path))
    assert got["delay_error_ps"] == pytest.approx(151, abs=0.01)
    late = EVENT_CYCLE + 5 if abs(first) == 151 else EVENT_CYCLE + 40
    assert got["lock_cycles"] == late + 1 - (RELEASE_CYCLE + 1)


def test_lock_window_starts_after_the_event_and_ends_64_cycles_later(tmp_path):
    """Cycles outside the window (the event's own, and those after the window that end the run) are not read."""
    delays = lock_delays(peak=0)
    delays[EVENT_CYCLE] = T + 149 * PS
    delays[WINDOW_END] = T - 149 * PS
    delays[EVENT_CYCLE + 1] = T + 88 * PS
    delays[WINDOW_END - 1] = T - 91 * PS
    write_lock(tmp_path, delays=delays)
    got = figures(measure_lock(tmp_path))
    assert got["delay_error_ps"] == pytest.approx(91, abs=0.01)
    assert got["settled_error_ps"] == pytest.approx(91, abs=0.01)


def test_lock_event_skips_the_boost_and_its_overshoot(tmp_path):
    """An overshoot tracked back (down, down after the boost's up-steps) is not the event; the first reversal
    among the tracking steps is (up at cycle 75)."""
    write_lock(tmp_path, codes=lock_codes(tracking=(-1, -1, +1)))
    assert figures(measure_lock(tmp_path))["lock_event_cycles"] == EVENT_CYCLE - (RELEASE_CYCLE + 1)


def test_lock_event_waits_for_half_low_before_counting_the_boost(tmp_path):
    """With HALF low only from cycle 40, the steps up to 39 are the climb, so the boost runs from cycle 43 to 87
    and the first reversal after it is later: at cycle 95 (tracking 91 down, 95 up), too late for this file's
    window, which then fails the bench."""
    write_lock(tmp_path, half_low=40)
    result = run_cli("lock", tmp_path)
    assert result.returncode == 1
    assert f"lock_event_cycles = {95 - (RELEASE_CYCLE + 1)}" in result.stdout.splitlines()
    assert "the window needs 64" in result.stderr


def test_lock_fails_without_a_lock_event(tmp_path, capsys):
    write_lock(tmp_path, codes=lock_codes(tracking=(+1,) * 30))
    assert run_cli("lock", tmp_path).returncode == 1
    write_lock(tmp_path, half_low=None)
    result = run_cli("lock", tmp_path)
    assert result.returncode == 1
    assert "no lock event" in result.stderr
    assert "delay_periods" in result.stdout and "delay_error_ps" not in result.stdout


def test_lock_fails_on_a_code_jump(tmp_path):
    codes = lock_codes()
    codes[EVENT_CYCLE + 20:] += 2
    write_lock(tmp_path, codes=codes)
    with pytest.raises(MeasureError, match="one position at a time"):
        figures(measure_lock(tmp_path))


def test_lock_fails_with_a_window_short_of_64_cycles(tmp_path):
    write_lock(tmp_path, delays=lock_delays()[:WINDOW_END - 1])
    with pytest.raises(MeasureError, match="63 cycles after the lock event at cycle 75; the window needs 64"):
        figures(measure_lock(tmp_path))


def test_lock_counts_edges_from_the_start_so_long_delays_read_long(tmp_path):
    delays = lock_delays()
    delays[LOCK_CYCLE:] = T + 100 * PS
    write_lock(tmp_path, delays=delays, phi8_early=True)
    got = figures(measure_lock(tmp_path))
    assert got["delay_periods"] == pytest.approx(1.025, abs=1e-6)
    assert got["delay_error_ps"] == pytest.approx(100, abs=0.01)
    assert got["lock_cycles"] == LOCK_CYCLE - (RELEASE_CYCLE + 1)


def test_lock_delay_periods_averages_the_window_s_last_32_cycles(tmp_path):
    delays = lock_delays()
    delays[LOCK_CYCLE:] = T + 100 * PS
    delays[WINDOW_END - 33] = T - 140 * PS   # one cycle before the last 32: not averaged
    delays[WINDOW_END - 32] = T + 132 * PS   # the first of the last 32
    write_lock(tmp_path, delays=delays)
    got = figures(measure_lock(tmp_path))
    assert got["delay_periods"] == pytest.approx(1 + (31 * 100 + 132) / 32 * PS / T, abs=1e-7)


def test_lock_counts_every_code_seen_in_the_window(tmp_path):
    codes = lock_codes()
    assert codes[EVENT_CYCLE + 30] == codes.max()
    codes[EVENT_CYCLE + 30] += 1
    write_lock(tmp_path, codes=codes)
    got = figures(measure_lock(tmp_path))
    assert got["codes_after_lock"] == 3
    assert got["codes_settled"] == 2


@pytest.mark.parametrize("low, high", [(-97, +80), (-80, +97)])
def test_lock_settled_error_takes_the_worst_of_either_sign(tmp_path, low, high):
    delays = lock_delays()
    delays[WINDOW_END - 10] = T + low * PS
    delays[WINDOW_END - 20] = T + high * PS
    write_lock(tmp_path, delays=delays)
    assert figures(measure_lock(tmp_path))["settled_error_ps"] == pytest.approx(97, abs=0.01)


def test_lock_settled_figures_take_the_last_32_cycles_only(tmp_path):
    # A third code and a 140 ps cycle just before the window's last 32 cycles are not part of the settled limit
    # cycle; a third code inside them is.
    codes = lock_codes()
    top = codes.max()
    early = next(k for k in range(WINDOW_END - 40, WINDOW_END - 32) if codes[k - 1] == codes[k] == codes[k + 1] == top)
    codes[early] += 1
    delays = lock_delays()
    delays[WINDOW_END - 33] = T - 140 * PS
    delays[WINDOW_END - 5] = T + 77 * PS
    write_lock(tmp_path, codes=codes, delays=delays)
    got = figures(measure_lock(tmp_path))
    assert got["codes_after_lock"] == 3
    assert got["codes_settled"] == 2
    assert got["settled_error_ps"] == pytest.approx(77, abs=0.01)
    late = next(k for k in range(WINDOW_END - 8, WINDOW_END) if codes[k - 1] == codes[k] == codes[k + 1] == top)
    codes[late] += 1
    write_lock(tmp_path, codes=codes, delays=delays)
    assert figures(measure_lock(tmp_path))["codes_settled"] == 3


def test_lock_conversion_error_with_uneven_taps(tmp_path):
    write_lock(tmp_path, taps=UNEVEN_TAPS)
    got = figures(measure_lock(tmp_path))
    pulses = [(phase, width) for _, phase, width in lock_pulses()]
    expected = expected_conv_error(pulses, UNEVEN_TAPS, LOCK_SKEW)
    assert expected > 0.6  # the ideal taps give 0.486
    assert got["conv_error_lsb"] == pytest.approx(expected, abs=1e-4)


def test_lock_latency_is_a_parameter(tmp_path):
    write_lock(tmp_path, latency=3)
    with pytest.raises(MeasureError, match="latency"):
        figures(measure_lock(tmp_path))
    got = figures(measure_lock(tmp_path, latency=3))
    pulses = [(phase, width) for _, phase, width in lock_pulses()]
    assert got["conv_error_lsb"] == pytest.approx(expected_conv_error(pulses, IDEAL_TAPS, LOCK_SKEW),
                                                  abs=1e-4)


def test_lock_never_settled_at_the_window_s_end_fails(tmp_path):
    delays = lock_delays()
    delays[WINDOW_END - 1] = T + 200 * PS
    write_lock(tmp_path, delays=delays)
    result = run_cli("lock", tmp_path)
    assert result.returncode == 1
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["delay_error_ps"]) == pytest.approx(200, abs=0.01)
    assert "never stays locked" in result.stderr
    assert "lock_cycles" not in result.stdout


def test_lock_fails_on_a_short_pulse(tmp_path):
    pulses = lock_pulses()
    cycle, phase, _ = pulses[5]
    pulses[5] = (cycle, phase, 0.6 * T)
    write_lock(tmp_path, pulses=pulses)
    with pytest.raises(MeasureError, match="shorter than T"):
        figures(measure_lock(tmp_path))


def test_lock_needs_the_expected_number_of_edges(tmp_path):
    write_lock(tmp_path, pulses=lock_pulses(count=15))
    with pytest.raises(MeasureError, match="15 in_src rising edges after the lock event; 16 expected"):
        figures(measure_lock(tmp_path))
    assert figures(measure_lock(tmp_path, edges=15))["edges_decoded"] == 15


def test_lock_reads_the_first_16_edges_after_lock_and_no_later_one(tmp_path, capsys):
    """The bench's pulses run from reset to the end of the run: a 17th edge after lock (here a short
    pulse, which would fail if it were read) is left out with a note, and the figure is the first 16's."""
    pulses = lock_pulses(count=17)
    cycle, phase, _ = pulses[16]
    pulses[16] = (cycle, phase, 0.6 * T)
    write_lock(tmp_path, pulses=pulses)
    got = figures(measure_lock(tmp_path))
    first = [(phase, width) for _, phase, width in lock_pulses()]
    assert got["edges_decoded"] == 16
    assert got["conv_error_lsb"] == pytest.approx(expected_conv_error(first, IDEAL_TAPS, LOCK_SKEW), abs=1e-4)
    assert "1 in_src rising edge(s)" in capsys.readouterr().err


def bench_lock_pulses(first_cycle, count):
    """The lock bench's pulses as (cycle, phase after PHI0, width): one every 3 T + 5 T/16, each 2.125 T high
    (1.19 T low), the first rising T/32 after a PHI0 edge, so 16 in a row cover the phases (k + 1/2) T/16."""
    pulses = []
    for m in range(count):
        start = (first_cycle + 1 / 32 + m * (3 + 5 / 16)) * T
        pulses.append((int(start // T), start % T, 2.125 * T))
    return pulses


def test_lock_converts_the_bench_pulses_with_a_short_low(tmp_path):
    """Pulses with only 1.19 T low still decode one rise each. With ideal taps each phase (k + 1/2) T/16 lies a
    quarter of a bin from a tap, +1/4 LSB for even k and -1/4 for odd k once the mean is removed: 0.25 LSB."""
    pulses = bench_lock_pulses(EVENT_CYCLE + 1, 17)
    write_lock(tmp_path, pulses=pulses)
    got = figures(measure_lock(tmp_path))
    first = [(phase, width) for _, phase, width in pulses[:16]]
    phases = sorted(round((phase / T) * 32) for phase, _ in first)
    assert phases == list(range(1, 32, 2))
    assert got["edges_decoded"] == 16
    assert got["conv_error_lsb"] == pytest.approx(0.25, abs=1e-4)
    assert expected_conv_error(first, IDEAL_TAPS, LOCK_SKEW) == pytest.approx(0.25, abs=1e-4)


def test_lock_fails_when_q_is_not_at_a_logic_level(tmp_path):
    write_lock(tmp_path, extra=lambda t, columns: {"q3": np.full_like(t, 0.9)})
    with pytest.raises(MeasureError, match="not a logic level"):
        figures(measure_lock(tmp_path))


def test_lock_ignores_input_edges_before_lock(tmp_path):
    early = [(20, 1.1e-9, 2 * T), (28, 3.9e-9, 3 * T)]
    write_lock(tmp_path, pulses=early + lock_pulses())
    got = figures(measure_lock(tmp_path))
    pulses = [(phase, width) for _, phase, width in lock_pulses()]
    assert got["edges_decoded"] == 16
    assert got["conv_error_lsb"] == pytest.approx(expected_conv_error(pulses, IDEAL_TAPS, LOCK_SKEW),
                                                  abs=1e-4)


def test_lock_reads_only_the_words_it_decodes(tmp_path):
    """Q at a mid level through the climb (a start-up state) is never read."""
    def mid_level_until_lock(t, columns):
        return {"q3": np.where(t < T0 + (EVENT_CYCLE - 5) * T, 0.9, columns["q3"])}
    write_lock(tmp_path, extra=mid_level_until_lock)
    assert figures(measure_lock(tmp_path))["edges_decoded"] == 16


@pytest.mark.parametrize("locked_at, error", [(EVENT_CYCLE + 3, 3), (EVENT_CYCLE - 2, 2), (EVENT_CYCLE - 40, 40)])
def test_lock_locked_output_late_or_early_counts_its_cycles(tmp_path, locked_at, error):
    write_lock(tmp_path, locked_at=locked_at)
    got = figures(measure_lock(tmp_path))
    assert got["locked_cycles"] == locked_at - (RELEASE_CYCLE + 1)
    assert got["locked_error_cycles"] == error
    assert got["lock_event_cycles"] == EVENT_CYCLE - (RELEASE_CYCLE + 1)


def test_lock_locked_output_never_high_fails_the_row(tmp_path, capsys):
    write_lock(tmp_path, locked_at=None)
    got = figures(measure_lock(tmp_path))
    assert got["locked_error_cycles"] > 64
    assert "locked never reads high" in capsys.readouterr().err


@pytest.mark.parametrize("column", ["v(phi8)", "rst_n", "in_src", "half", "q5", "code", "locked"])
def test_lock_fails_on_a_missing_column(tmp_path, column):
    write_lock(tmp_path, drop=[column])
    with pytest.raises(MeasureError, match="missing"):
        figures(measure_lock(tmp_path))


def test_lock_fails_on_a_garbled_value_and_a_missing_file(tmp_path):
    path = write_lock(tmp_path)
    replace_value(path, 1000, 2, "1.2.3e-1")
    with pytest.raises(MeasureError, match="garbled"):
        figures(measure_lock(tmp_path))
    path.unlink()
    with pytest.raises(MeasureError, match="missing"):
        figures(measure_lock(tmp_path))


# ---- bench: codes ----------------------------------------------------------------

CODES_TAPS = IDEAL_TAPS + np.array([0, 0, 0, 0, 0, 0, 0, 40]) * PS  # tap 7 late by 40 ps
CODES_FIRST = 2               # cycle of the first edge
CODES_PHASE = 20 * PS         # its phase after PHI0
CODES_GAP = 2 * T + 62.5 * PS  # from each edge to the next: two cycles and 62.5 ps of phase


def codes_edge(i):
    """(cycle, phase after PHI0, rising) of sweep edge i, with no CK-PHI0 skew change:
    even edges rise, odd ones fall, phases 20 ps + i x 62.5 ps across one period."""
    phase = CODES_PHASE + i * 62.5 * PS
    return CODES_FIRST + 2 * i, phase, i % 2 == 0


def write_codes(folder, skews=None, flips=(), pulses=32, drop=(), trailing=False, start_high=False,
                tail=10, seed=3):
    """A synthetic codes.txt as benches/codes.sp makes it: `pulses` in_src pulses of 4T + 125 ps,
    each 2T + 62.5 ps high, so the edges alternate rise and fall, one every two cycles.

    skews: CK - PHI0 per cycle (a function of the cycle index); flips: (cycle, bit) of Q words
    inverted; trailing: the source's next period starts before the end of the file (one more
    rising edge, as the bench's pulse source gives); start_high: in_src is high from the start
    until 1 ns before the first edge of the sweep; tail: cycles after the last pulse's.
    """
    cycles = CODES_FIRST + 4 * pulses + tail
    ck = T0 + T * np.arange(cycles)
    skews = np.zeros(cycles) if skews is None else skews(np.arange(cycles))
    phi0 = ck - skews
    t = time_grid(ck[-1] + 0.75 * T, seed)
    start = phi0[CODES_FIRST] + CODES_PHASE
    rises = start + np.arange(pulses + trailing) * 2 * CODES_GAP
    falls = rises[:pulses] + CODES_GAP
    spans = list(zip(rises, list(falls) + [np.inf] * trailing))
    words = ideal_words(phi0, CODES_TAPS, spans)
    for cycle, bit in flips:
        words[cycle, bit] ^= 1
    columns = {
        "time": t,
        "ck": logic(t, ck),
        "v(phi0)": logic(t, phi0, edge=TAP_EDGE),
        "in_src": np.maximum(logic(t, rises, falls), VDD * (t < start - 1e-9) * start_high),
        **q_columns(t, words, ck, 2),
    }
    for name in drop:
        del columns[name]
    folder.mkdir(parents=True, exist_ok=True)
    return write_wrdata(folder / "codes.txt", columns)


def test_codes_sweep_edges_as_the_bench_makes_them():
    """The helper's edges are the bench's: 64 alternating edges 62.5 ps of phase apart across one
    period, and tap 7 (late by 40 ps) the only tap that reads edge 56."""
    phases = [codes_edge(i)[1] for i in range(64)]
    assert np.diff(phases) == pytest.approx(np.full(63, 62.5 * PS))
    assert phases[-1] < T
    assert [codes_edge(i)[2] for i in range(4)] == [True, False, True, False]
    assert CODES_TAPS[6] < phases[56] < CODES_TAPS[7] < phases[57]


def test_codes_ideal_sampler_has_no_bubbles(tmp_path):
    write_codes(tmp_path)
    got = figures(measure_codes(tmp_path))
    assert got["bubbles"] == 0
    assert got["bubbles_rising"] == 0
    assert got["bubbles_falling"] == 0
    assert got["skew_ps"] == pytest.approx(0, abs=0.01)
    assert got["skew_max_ps"] == pytest.approx(0, abs=0.01)


def test_codes_counts_edges_of_both_kinds_with_a_non_thermometric_word(tmp_path):
    """Each edge's words: the cycle before its transition, the transition's and the one after.
    Edges come every two cycles, so the word between two edges belongs to both."""
    n = {i: codes_edge(i)[0] for i in range(64)}
    flips = [
        (n[10], 6),          # rise 10 (bin 1) reads 00111111 -> 00111101: rising 10
        (n[21], 5),          # fall 21 (bin 2) reads 11100000 -> 11100100: falling 21
        (n[41] - 1, 0),      # the ones between rise 40 and fall 41 -> 01111111: thermometric for
                             # the rise, not for the fall: falling 41 only
        (n[20] - 1, 3),      # the zeros between fall 19 and rise 20 -> 00010000: rise 20 takes its
                             # transition there and fall 19 sees it: rising 20 and falling 19
        (n[45] - 1, 0), (n[45], 0),  # two words of fall 45 (01111111 and 01111100): counted once,
                                     # and 01111111 is thermometric for rise 44
    ]
    write_codes(tmp_path, flips=flips)
    got = figures(measure_codes(tmp_path))
    assert got["bubbles_rising"] == 2
    assert got["bubbles_falling"] == 4
    assert got["bubbles"] == 6


def test_codes_falling_word_of_rising_form_is_a_bubble(tmp_path):
    """Fall 31 (bin 3) reads 11110000, then 00000000; bit 7 of the zeros set reads 00000001, which
    a rising edge may leave and a falling one may not. Rise 32 comes in the cycle after that word
    and takes its transition in its own cycle, so the word holds no edge's transition: fall 31
    counts, and rise 32, for which the word is thermometric, does not."""
    n31 = codes_edge(31)[0]
    write_codes(tmp_path, flips=[(n31 + 1, 7)])
    got = figures(measure_codes(tmp_path))
    assert (got["bubbles_rising"], got["bubbles_falling"], got["bubbles"]) == (0, 1, 1)


def test_codes_bubble_prints_its_edge_and_words(tmp_path, capsys):
    """DR-19: a bubble's note names its edge's kind and time and its three words, bit 0 first, with the
    flipped bit where it was flipped (rise 10 reads 00111111, then 00111101 with bit 6 cleared)."""
    n = codes_edge(10)[0]
    write_codes(tmp_path, flips=[(n, 6)])
    got = figures(measure_codes(tmp_path))
    assert got["bubbles"] == 1
    notes = [line for line in capsys.readouterr().err.splitlines() if "bubble:" in line]
    assert len(notes) == 1
    assert "rising in_src edge" in notes[0]
    assert "00111101" in notes[0]


def test_codes_falling_bubble_in_the_wrap_bin(tmp_path):
    """Fall 59 lies after tap 7, so its transition is into bit 0 of the next cycle, and its words
    are that cycle's neighbours: 11111111, 00000000, 00000000. A bubble two cycles after the fall
    (00000000 -> 00100000) is in its window, but rise 60, in the wrap bin too, takes its transition
    there: the word is judged for rise 60 only, and counted once."""
    n59 = codes_edge(59)[0]
    assert codes_edge(59)[1] > CODES_TAPS[7]
    write_codes(tmp_path, flips=[(n59 + 2, 2)])
    got = figures(measure_codes(tmp_path))
    assert (got["bubbles_rising"], got["bubbles_falling"]) == (1, 0)


def test_codes_next_edge_word_is_not_a_bubble_of_the_wrap_bin_fall(tmp_path, capsys):
    """DR-22: fall 59 (wrap bin) reads 11111111, 00000000 into bit 0 of cycle n59 + 1; rise 60, two cycles
    and 62.5 ps later, is read by tap 7 of cycle n59 + 2 (00000001, then 11111111), as the bench showed. The
    word 00000001 is rise 60's own thermometric code and holds its transition: no bubble. A bubble in the
    fall's own word (00000000 -> 00010000) is still counted, for the fall alone."""
    n59 = codes_edge(59)[0]
    write_codes(tmp_path, flips=[(n59 + 2, 7)])
    got = figures(measure_codes(tmp_path))
    assert (got["bubbles_rising"], got["bubbles_falling"], got["bubbles"]) == (0, 0, 0)
    capsys.readouterr()
    write_codes(tmp_path, flips=[(n59 + 2, 7), (n59 + 1, 3)])
    got = figures(measure_codes(tmp_path))
    assert (got["bubbles_rising"], got["bubbles_falling"], got["bubbles"]) == (0, 1, 1)
    notes = [line for line in capsys.readouterr().err.splitlines() if "bubble:" in line]
    assert len(notes) == 1
    assert f"11111111 00010000 00000001 (cycle {n59 + 2}, another edge's transition, not judged)" in notes[0]


@pytest.mark.parametrize("low, high", [(-120, 90), (-90, 120)])
def test_codes_skew_mean_and_largest_magnitude_of_either_sign(tmp_path, low, high):
    def skews(k):
        pattern = np.array([low, high, 10, -20, 30]) * PS
        return pattern[k % 5]
    write_codes(tmp_path, skews=skews, pulses=4)
    got = figures(measure_codes(tmp_path, edges=8))
    cycles = CODES_FIRST + 4 * 4 + 10
    expected = skews(np.arange(cycles)) / PS
    assert got["skew_ps"] == pytest.approx(np.mean(expected), abs=0.01)
    assert got["skew_max_ps"] == pytest.approx(120, abs=0.01)
    assert got["bubbles"] == 0


def test_codes_skew_sign_is_ck_minus_phi0(tmp_path):
    write_codes(tmp_path, skews=lambda k: np.full(len(k), 150 * PS), pulses=2)
    got = figures(measure_codes(tmp_path, edges=4))
    assert got["skew_ps"] == pytest.approx(150, abs=0.01)


def test_codes_leaves_out_the_edge_after_the_sweep_and_says_so(tmp_path, capsys):
    """The bench's pulse source starts a 33rd pulse before the run ends: a 65th edge, not read."""
    write_codes(tmp_path, trailing=True)
    got = figures(measure_codes(tmp_path))
    assert got["bubbles"] == 0
    assert "1 in_src edge(s)" in capsys.readouterr().err


def test_codes_needs_64_edges_and_its_columns(tmp_path):
    write_codes(tmp_path, pulses=4)
    with pytest.raises(MeasureError, match=r"8 in_src edges \(4 rising, 4 falling\); 64 expected"):
        figures(measure_codes(tmp_path))
    write_codes(tmp_path, pulses=4, drop=["q0"])
    with pytest.raises(MeasureError, match="q0 missing"):
        figures(measure_codes(tmp_path, edges=8))
    write_codes(tmp_path, pulses=4, drop=["in_src"])
    with pytest.raises(MeasureError, match="in_src missing"):
        figures(measure_codes(tmp_path, edges=8))


def test_codes_needs_a_sweep_of_at_least_one_edge(tmp_path, capsys):
    write_codes(tmp_path, pulses=2)
    with pytest.raises(MeasureError, match="a sweep of 0 in_src edges"):
        figures(measure_codes(tmp_path, edges=0))
    with pytest.raises(SystemExit):
        main(["codes", str(tmp_path), "--edges", "0"])
    assert "--edges must be at least 1" in capsys.readouterr().err


def test_codes_fails_when_in_src_starts_high(tmp_path):
    write_codes(tmp_path, pulses=4, start_high=True)
    with pytest.raises(MeasureError, match="starts high"):
        figures(measure_codes(tmp_path, edges=8))


def test_codes_fails_when_a_rising_edge_gives_no_transition(tmp_path):
    n, phase, _ = codes_edge(2)   # rise 2 (bin 0) reads 01111111, then 11111111: clear both
    assert first_tap_at_or_after(phase, CODES_TAPS) == 1
    flips = [(n, bit) for bit in range(1, 8)] + [(n + 1, bit) for bit in range(8)]
    write_codes(tmp_path, pulses=3, flips=flips)
    with pytest.raises(MeasureError, match="no 0-to-1 transition .* rising edge"):
        figures(measure_codes(tmp_path, edges=6))


def test_codes_fails_when_a_falling_edge_gives_no_transition(tmp_path):
    n, phase, _ = codes_edge(3)   # fall 3 (bin 0) reads 10000000, then 00000000: set both
    assert first_tap_at_or_after(phase, CODES_TAPS) == 1
    flips = [(n, bit) for bit in range(1, 8)] + [(n + 1, bit) for bit in range(8)]
    write_codes(tmp_path, pulses=3, flips=flips)
    with pytest.raises(MeasureError, match="no 1-to-0 transition .* falling edge"):
        figures(measure_codes(tmp_path, edges=6))


def test_codes_fails_when_the_words_of_an_edge_are_not_in_the_file(tmp_path):
    """The last edge's words, valid two cycles after its cycle, are cut off by the end of the file."""
    write_codes(tmp_path, pulses=4, tail=1)
    with pytest.raises(MeasureError, match="not all in the file"):
        figures(measure_codes(tmp_path, edges=8))
    write_codes(tmp_path, pulses=4, tail=3)
    assert figures(measure_codes(tmp_path, edges=8))["bubbles"] == 0


@pytest.mark.parametrize("word, expected", [
    ("11111111", True), ("00000000", True), ("11100000", True), ("10000000", True),
    ("00011111", False), ("00000001", False), ("11011000", False), ("01111111", False),
])
def test_is_falling_thermometric(word, expected):
    assert is_falling_thermometric(word) is expected


# ---- bench: step -----------------------------------------------------------------

STEP_CYCLES = 150
STEP_EDGES = (30, 90)   # cycles whose PHI0 edge comes 1 ns after a supply edge starts


def step_delays(recover=(12, 25), slip_cycles=(), startup_error=400 * PS):
    """Line delays: T +-40 ps, one cycle 400 ps off near the start, and after each
    supply edge `recover` cycles 300 ps short (the last one 160 ps short)."""
    k = np.arange(STEP_CYCLES)
    delays = T + np.where(k % 2, 40 * PS, -40 * PS)
    delays[3] = T + startup_error
    for start, cycles in zip(STEP_EDGES, recover):
        delays[start:start + cycles] = T - 300 * PS
        delays[start + cycles - 1] = T - 160 * PS
    for cycle, value in slip_cycles:
        delays[cycle] = value
    return delays


STEP_CODES = (22, 23, 19, 24, 5)   # register: the limit cycle, 19 and 24 after the step, 5 before it


def step_phi0(shifts=None):
    """PHI0 edges: CK + 30 ps, each edge k moved by shifts.get(k, 0) (the lead-in's delay change)."""
    phi0 = T0 + T * np.arange(STEP_CYCLES + 3) + 30 * PS
    for k, shift in (shifts or {}).items():
        phi0[k] += shift
    return phi0


def step_spacings(delays, shifts=None):
    """REF - FB of pair n (PHI0 edge n+1 - PHI8 edge n), as write_step draws them."""
    phi0 = step_phi0(shifts)
    return phi0[1:STEP_CYCLES + 1] - (phi0[:STEP_CYCLES] + delays)


def step_code_column(t, ck):
    """The register code: 22/23 every 4 cycles, 19 on cycle 40, 24 on cycle 100 and 5 on cycle 10."""
    codes = np.where((np.arange(len(ck)) // 4) % 2, STEP_CODES[1], STEP_CODES[0])
    codes[40], codes[100], codes[10] = STEP_CODES[2], STEP_CODES[3], STEP_CODES[4]
    return steps_signal(t, ck[1:] + 1e-9, codes)


def write_step(folder, delays, vstep=-0.1, ripple=3e-3, drop=(), seed=4, shifts=None, up=None, up_level=None):
    """A synthetic step.txt. UP of pair n (PHI8 edge n against PHI0 edge n+1) is up[n], default the right
    decision (1 for PHI8 first), from the falling CK edge after PHI0 edge n+1 (+150 ps) to the next one;
    up_level: UP held at that voltage throughout."""
    ck = T0 + T * np.arange(STEP_CYCLES + 3)
    phi0 = step_phi0(shifts)
    t = time_grid(ck[-1] + 0.75 * T, seed)
    starts = [phi0[k] - 1e-9 for k in STEP_EDGES]
    supply = VDD + vstep * np.interp(t, [starts[0], starts[0] + 10e-9, starts[1], starts[1] + 10e-9],
                                     [0, 1, 1, 0])
    supply = supply + ripple * np.sin(2 * np.pi * t / 3.3e-9)
    up = (step_spacings(delays, shifts) > 0).astype(int) if up is None else np.asarray(up)
    up_column = supply * steps_signal(t, ck[1:STEP_CYCLES + 1] + T / 2 + 150 * PS, np.concatenate([[0], up]))
    columns = {
        "time": t,
        "ck": logic(t, ck, supply=supply),
        "v(phi0)": logic(t, phi0, edge=TAP_EDGE, supply=supply),
        "v(phi8)": logic(t, phi0[:STEP_CYCLES] + delays, edge=TAP_EDGE, supply=supply),
        "vdd": supply,
        "v(up)": up_column if up_level is None else np.full_like(t, up_level),
        "code": step_code_column(t, ck),
    }
    for name in drop:
        del columns[name]
    folder.mkdir(parents=True, exist_ok=True)
    return write_wrdata(folder / "step.txt", columns)


@pytest.mark.parametrize("recover, vstep", [((12, 25), -0.1), ((25, 12), -0.1), ((12, 25), 0.1)])
def test_step_recovery_is_the_larger_of_the_two_edges(tmp_path, recover, vstep):
    delays = step_delays(recover)
    write_step(tmp_path, delays, vstep=vstep)
    got = figures(measure_step(tmp_path))
    assert got["recovery_cycles"] == 25
    assert got["slips"] == 0
    assert got["step_error_max_ps"] == pytest.approx(300, abs=1)


def test_step_counts_slips_from_the_step_on(tmp_path):
    # cycle 5 is before the first supply edge (cycle 30): out of range, but not a slip through the step (the
    # bench's cycles before its preset, docs/notes/step-slips.md); it is printed on its own
    delays = step_delays(slip_cycles=[(5, 0.45 * T), (95, 1.55 * T), (120, 1.45 * T), (31, 0.49 * T)])
    write_step(tmp_path, delays)
    got = figures(measure_step(tmp_path))
    assert got["slips"] == 2
    assert got["out_before_step"] == 1
    assert got["step_error_max_ps"] == pytest.approx(0.55 * T / PS, abs=1)
    assert got["recovery_cycles"] == 120 - STEP_EDGES[1] + 1


def test_step_not_recovered_counts_its_span_plus_one(tmp_path, capsys):
    delays = step_delays()
    delays[-1] = T + 200 * PS
    write_step(tmp_path, delays)
    got = figures(measure_step(tmp_path))
    assert got["recovery_cycles"] == STEP_CYCLES - STEP_EDGES[1] + 1
    assert "no recovery" in capsys.readouterr().err


def test_step_fails_without_a_supply_step_or_column(tmp_path):
    write_step(tmp_path, step_delays(), vstep=0.0)
    with pytest.raises(MeasureError, match="does not step"):
        figures(measure_step(tmp_path))
    write_step(tmp_path, step_delays(), drop=["vdd"])
    with pytest.raises(MeasureError, match="vdd missing"):
        figures(measure_step(tmp_path))


def step_judged(delays, shifts=None):
    """Pairs from the step's first cycle on with |REF - FB| > 30 ps (every later pair's UP is in the file)."""
    spacing = step_spacings(delays, shifts)
    return np.nonzero((np.arange(STEP_CYCLES) >= STEP_EDGES[0]) & (np.abs(spacing) > 30 * PS))[0]


def test_step_right_decisions_known_answer(tmp_path):
    """T +-40 ps and the recoveries' 300 and 160 ps: every pair from cycle 30 on is judged, none wrong; the
    register's range is read from the step on (code 5 at cycle 10 is before it)."""
    delays = step_delays()
    write_step(tmp_path, delays)
    got = figures(measure_step(tmp_path))
    assert got["decisions_judged"] == STEP_CYCLES - STEP_EDGES[0] == len(step_judged(delays))
    assert (got["slips"], got["wrong_decisions"], got["out_of_range"]) == (0, 0, 0)
    assert (got["code_min"], got["code_max"]) == (19, 24)
    assert got["phi0_period_change_max_ps"] == pytest.approx(0, abs=0.01)


def test_step_counts_every_decision_of_an_inverted_up(tmp_path):
    delays = step_delays()
    up = (step_spacings(delays) <= 0).astype(int)
    write_step(tmp_path, delays, up=up)
    got = figures(measure_step(tmp_path))
    assert got["wrong_decisions"] == got["slips"] == got["decisions_judged"] == STEP_CYCLES - STEP_EDGES[0]


def test_step_reads_each_up_against_its_own_pair(tmp_path):
    """UP one pair late (the decision on PHI8 edge n - 1 read as pair n's): wrong wherever the limit cycle
    turns, which an off-by-one pairing of the measure would read as right."""
    delays = step_delays()
    right = (step_spacings(delays) > 0).astype(int)
    late = np.concatenate([[0], right[:-1]])
    write_step(tmp_path, delays, up=late)
    got = figures(measure_step(tmp_path))
    judged = step_judged(delays)
    expected = int(np.sum(late[judged] != right[judged]))
    assert expected > 60
    assert got["wrong_decisions"] == expected


def test_step_judges_decisions_beyond_the_offset_and_margin_only(tmp_path):
    """Wrong UP at 25 ps (inside 15 + 15 ps: not judged) and at 35 ps (judged), of either sign."""
    delays = step_delays(slip_cycles=[(60, T - 25 * PS), (62, T + 25 * PS), (64, T - 35 * PS), (66, T + 35 * PS)])
    up = (step_spacings(delays) > 0).astype(int)
    up[[60, 62, 64, 66]] ^= 1
    write_step(tmp_path, delays, up=up)
    got = figures(measure_step(tmp_path))
    assert got["decisions_judged"] == STEP_CYCLES - STEP_EDGES[0] - 2
    assert got["wrong_decisions"] == got["slips"] == 2


def test_step_counts_wrong_decisions_from_the_step_on(tmp_path):
    delays = step_delays()
    up = (step_spacings(delays) > 0).astype(int)
    up[[10, 29, 30, 70]] ^= 1
    write_step(tmp_path, delays, up=up)
    got = figures(measure_step(tmp_path))
    assert got["wrong_decisions"] == 2


def test_step_slips_count_a_cycle_once_and_print_their_parts(tmp_path):
    """Cycle 95 out of range with a wrong UP, cycle 70 a wrong UP only, cycle 31 out of range only."""
    delays = step_delays(slip_cycles=[(95, 1.55 * T), (31, 0.49 * T)])
    up = (step_spacings(delays) > 0).astype(int)
    up[[95, 70]] ^= 1
    write_step(tmp_path, delays, up=up)
    got = figures(measure_step(tmp_path))
    assert (got["slips"], got["wrong_decisions"], got["out_of_range"]) == (3, 2, 2)


@pytest.mark.parametrize("early, late", [(100 * PS, -120 * PS), (120 * PS, -100 * PS)])
def test_step_judges_the_pair_spacing_not_t_minus_d(tmp_path, early, late):
    """PHI0 edge 61 moved by `early` and edge 101 by `late` (the lead-in's delay change under the step). Pair 60
    with D = T + 50 ps: T - D asks for less delay, but with PHI0's period 60 to 61 long by 100 or 120 ps, PHI8
    edge 60 leads PHI0 edge 61 by 50 or 70 ps, and UP = 1 is right for that pair."""
    shifts = {61: early, 101: late}
    delays = step_delays(slip_cycles=[(60, T + 50 * PS)])
    spacing = step_spacings(delays, shifts)
    assert spacing[60] > 30 * PS
    write_step(tmp_path, delays, shifts=shifts)
    got = figures(measure_step(tmp_path))
    assert got["wrong_decisions"] == 0
    assert got["phi0_period_change_max_ps"] == pytest.approx(120, abs=0.01)
    up = (step_spacings(delays) > 0).astype(int)    # the decisions T - D would ask for
    write_step(tmp_path, delays, shifts=shifts, up=up)
    got = figures(measure_step(tmp_path))
    assert got["wrong_decisions"] == int(np.sum(up[step_judged(delays, shifts)]
                                               != (spacing[step_judged(delays, shifts)] > 0)))
    assert got["wrong_decisions"] >= 1


@pytest.mark.parametrize("column", ["up", "code"])
def test_step_fails_on_a_missing_up_or_code_column(tmp_path, column):
    write_step(tmp_path, step_delays(), drop=["v(up)" if column == "up" else column])
    with pytest.raises(MeasureError, match=f"{column} missing"):
        figures(measure_step(tmp_path))


def test_step_fails_when_up_is_not_a_logic_level_or_nothing_can_be_judged(tmp_path):
    write_step(tmp_path, step_delays(), up_level=VDD / 2)
    with pytest.raises(MeasureError, match="up = .* not a logic level"):
        figures(measure_step(tmp_path))
    write_step(tmp_path, np.full(STEP_CYCLES, T + 20 * PS))
    with pytest.raises(MeasureError, match="no phase-detector decision"):
        figures(measure_step(tmp_path))


# ---- bench: dnl ------------------------------------------------------------------

def write_taps(path, offsets_ps, cycles=10, jitter_tap=4, early_tap=None, seed=5):
    """A synthetic dnl file: taps at i x LSB + offsets, tap `jitter_tap` moving
    +-8 ps from cycle to cycle (mean zero), PHI8 at T + 60 ps."""
    ck = T0 + T * np.arange(cycles + 2)
    phi0 = ck + 200 * PS
    t = time_grid(ck[-1] + 0.75 * T, seed)
    taps = IDEAL_TAPS + np.asarray(offsets_ps) * PS
    columns = {"time": t, "ck": logic(t, ck)}
    for i in range(9):
        if i == 8:
            rises = phi0[:cycles] + T + 60 * PS
        elif i == 0:
            rises = phi0
        else:
            rises = phi0[:cycles] + taps[i]
            if i == jitter_tap:
                rises = rises + np.where(np.arange(cycles) % 2, 8 * PS, -8 * PS)
        if i == early_tap:
            rises = np.concatenate([[0.3e-9], rises])
        columns[f"v(phi{i})"] = logic(t, rises, edge=TAP_EDGE)
    return write_wrdata(path, columns)


OFFSETS_A = [0, 0, 0, 75, 0, 0, 0, 0]     # bin 2 +0.15 LSB, bin 3 -0.15 LSB, wrap bin exact
OFFSETS_B = [-60 * i / 7 for i in range(8)]  # bins 0..6 -0.017 LSB, wrap bin +0.12 LSB alone


def write_trim(folder, lo, hi, runs=4, repeat_first=True, text=None):
    """trim.txt as the dnl deck's wrdata writes it: a line of names, the first repeated as the
    scale when `repeat_first`, and a line of values; `text` replaces the whole file."""
    path = folder / "trim.txt"
    if text is None:
        names = ["trim_lo", "trim_hi", "trim_runs"]
        values = [lo, hi, runs]
        if repeat_first:
            names, values = names[:1] + names, values[:1] + values
        text = (" " + "".join(f"{name:<16}" for name in names) + "\n"
                + " " + " ".join(f"{float(value):.8e}" for value in values) + "\n")
    path.write_text(text)
    return path


def write_dnl(folder, lo=22, hi=23, offsets_lo=OFFSETS_A, offsets_hi=OFFSETS_B, others=(), **trim):
    """A dnl bench folder: trim.txt and the tap files of lo and hi (trim_c<code>.txt, seven cycles:
    the measure leaves the first out, and an even six remain so that the jittered tap averages out), and a garbled file for
    each code in `others` (the search's other runs, which are not read). Returns the paths of
    trim.txt and the two tap files."""
    folder.mkdir(parents=True, exist_ok=True)
    paths = [write_trim(folder, lo, hi, **trim),
             write_taps(folder / f"trim_c{lo}.txt", offsets_lo, cycles=7, early_tap=3),
             write_taps(folder / f"trim_c{hi}.txt", offsets_hi, cycles=7)]
    for code in others:
        (folder / f"trim_c{code}.txt").write_text(" time ck\n 0.0 nan\n")
    return paths


@pytest.mark.parametrize("at_lo, at_hi, dnl_a, dnl_b", [(OFFSETS_A, OFFSETS_B, 0.15, 0.12),
                                                         (OFFSETS_B, OFFSETS_A, 0.12, 0.15)])
def test_dnl_takes_the_worse_code_of_the_limit_cycle(tmp_path, at_lo, at_hi, dnl_a, dnl_b):
    """Known answers, the worse code first lo, then hi; the search's other runs are not read."""
    write_dnl(tmp_path, 22, 23, at_lo, at_hi, others=(20, 24))
    got = figures(measure_dnl(tmp_path))
    assert (got["trim_lo"], got["trim_hi"]) == (22, 23)
    assert got["dnl_a_lsb"] == pytest.approx(dnl_a, abs=1e-4)
    assert got["dnl_b_lsb"] == pytest.approx(dnl_b, abs=1e-4)
    assert got["dnl_lsb"] == pytest.approx(0.15, abs=1e-4)
    assert got["wrap_bin_lsb"] == pytest.approx(0.12, abs=1e-4)


def test_dnl_wrap_bin_ends_at_the_next_phi0_not_phi8(tmp_path):
    write_dnl(tmp_path, 5, 6, [0] * 8, [0] * 8)
    got = figures(measure_dnl(tmp_path))
    assert got["dnl_lsb"] == pytest.approx(0, abs=1e-4)
    assert got["wrap_bin_lsb"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("repeat_first", [True, False])
def test_trim_codes_reads_the_names_with_or_without_a_repeated_scale(tmp_path, repeat_first):
    write_trim(tmp_path, 0, 1, runs=7, repeat_first=repeat_first)
    assert trim_codes(tmp_path) == (0, 1)
    write_trim(tmp_path, 39, 40, repeat_first=repeat_first)
    lo, hi = trim_codes(tmp_path)
    assert (lo, hi) == (39, 40) and isinstance(lo, int) and isinstance(hi, int)


@pytest.mark.parametrize("text, message", [
    ("", "one line of names"),
    (" trim_lo trim_hi trim_runs\n", "one line of names"),
    (" trim_lo trim_hi trim_runs\n 22 23 4\n 22 23 4\n", "one line of names"),
    (" trim_lo trim_hi trim_runs\n 22 23\n", "one line of names"),
    (" trim_lo trim_hi trim_runs\n 22 2x3 4\n", "garbled"),
    (" trim_lo trim_hi trim_runs\n nan 23 4\n", "garbled"),
    (" trim_lo trim_hi trim_runs\n 22 inf 4\n", "garbled"),
    (" trim_lo trim_lo trim_hi trim_runs\n 22 21 23 4\n", "two different values"),
    (" trim_lo trim_runs\n 22 4\n", "no trim_lo and trim_hi"),
    (" 22 23 4\n 22 23 4\n", "no trim_lo and trim_hi"),
])
def test_trim_codes_fails_on_a_garbled_file(tmp_path, text, message):
    write_trim(tmp_path, 0, 0, text=text)
    with pytest.raises(MeasureError, match=message):
        trim_codes(tmp_path)


@pytest.mark.parametrize("lo, hi", [(-1, 0), (-1, 41), (40, 41), (20, 22), (23, 22), (22, 22),
                                    (21.5, 22.5)])
def test_dnl_fails_when_the_trim_did_not_bracket_the_lock(tmp_path, lo, hi):
    """lo = -1: D(0) is above one period; hi = 41: D(40) below it; hi - lo != 1: the run limit."""
    write_dnl(tmp_path, 22, 23)
    write_trim(tmp_path, lo, hi)
    with pytest.raises(MeasureError, match="did not bracket"):
        figures(measure_dnl(tmp_path))


@pytest.mark.parametrize("which", ["trim.txt", "trim_c22.txt", "trim_c23.txt"])
def test_dnl_fails_on_a_missing_file(tmp_path, which):
    write_dnl(tmp_path, 22, 23, others=(21, 24))
    (tmp_path / which).unlink()
    with pytest.raises(MeasureError, match=f"{which}: file missing"):
        figures(measure_dnl(tmp_path))


def test_dnl_fails_on_a_missing_column(tmp_path):
    _, _, path = write_dnl(tmp_path, 22, 23)
    path.write_text(path.read_text().replace("v(phi5)", "v(phx5)", 1))
    with pytest.raises(MeasureError, match="trim_c23.txt: column phi5 missing"):
        figures(measure_dnl(tmp_path))


def test_dnl_prints_the_trim_codes_and_no_figure_after_a_failure(tmp_path):
    write_dnl(tmp_path, 22, 23)
    (tmp_path / "trim_c23.txt").unlink()
    result = run_cli("dnl", tmp_path)
    assert result.returncode == 1
    assert result.stdout.splitlines() == ["trim_lo = 22", "trim_hi = 23"]
    assert "trim_c23.txt: file missing" in result.stderr


# ---- bench: line -----------------------------------------------------------------

def line_delays_ns(start=3.6, special=None):
    """D per code: 20 ps steps from `start`, with the steps of `special` {code: ps}."""
    steps = np.full(40, 20.0)
    for code, step in (special or {}).items():
        steps[code] = step
    return start + np.concatenate([[0], np.cumsum(steps)]) * 1e-3


def write_line(folder, delays, repeat_scale=True):
    codes = np.arange(41, dtype=float)
    columns = {"code": codes, "d_ns": delays}
    path = folder / "line.txt"
    if repeat_scale:
        # wrdata with setscale code writes the scale, then code again
        data = np.column_stack([codes, codes, delays])
        np.savetxt(path, data, fmt="%.8e", header=" code            code            d_ns", comments="")
        return path
    return write_wrdata(path, columns)


# Steps with lock at code 20 (D(20) = 4.000 ns): 16->17 (80 ps) and 23->24 (75 ps) lie
# outside the codes within 2 of lock (18..22); 22->23 (70 ps) touches code 22.
NEAR_LOCK = {16: 80.0, 22: 70.0, 23: 75.0}


@pytest.mark.parametrize("far_step", [90.0, -95.0])
def test_line_figures(tmp_path, far_step):
    delays = line_delays_ns(special={5: far_step, **NEAR_LOCK})
    delays = delays - delays[20] + 4.0
    write_line(tmp_path, delays)
    got = figures(measure_line(tmp_path))
    assert delays[20] == pytest.approx(4.0)
    assert got["d0_ns"] == pytest.approx(delays[0])
    assert got["d40_ns"] == pytest.approx(delays[40])
    assert got["max_step_ps"] == pytest.approx(abs(far_step), abs=1e-3)
    assert got["lock_code"] == 20
    assert got["lock_step_ps"] == pytest.approx(70, abs=1e-3)


def test_line_lock_step_of_either_sign(tmp_path):
    special = {16: 80.0, 18: -72.0, 23: 75.0}
    delays = line_delays_ns(special=special)
    delays = delays - delays[20] + 4.0
    write_line(tmp_path, delays, repeat_scale=False)
    got = figures(measure_line(tmp_path))
    assert got["lock_code"] == 20
    assert got["lock_step_ps"] == pytest.approx(72, abs=1e-3)


def test_line_never_reaching_t_uses_the_nearest_code_and_says_so(tmp_path, capsys):
    delays = line_delays_ns(start=2.0, special={37: 50.0, 36: 60.0})
    write_line(tmp_path, delays)
    got = figures(measure_line(tmp_path))
    assert got["lock_code"] == 40
    assert got["lock_step_ps"] == pytest.approx(50, abs=1e-3)
    assert "never reaches T" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["missing_code", "duplicate_code", "garbled", "no_file"])
def test_line_fails_on_bad_input(tmp_path, damage):
    path = write_line(tmp_path, line_delays_ns(), repeat_scale=False)
    if damage == "missing_code":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:18] + lines[19:]) + "\n")
    elif damage == "duplicate_code":
        replace_value(path, 17, 0, "1.60000000e+01")
    elif damage == "garbled":
        replace_value(path, 10, 1, "3.6x")
    else:
        path.unlink()
    with pytest.raises(MeasureError):
        figures(measure_line(tmp_path))


# ---- command line ----------------------------------------------------------------

def run_cli(bench, folder, *options):
    return subprocess.run([sys.executable, "-m", "bittap.measure", bench, str(folder), *options],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_name_equals_number_lines(tmp_path):
    write_line(tmp_path, line_delays_ns())
    result = run_cli("line", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "d0_ns", "d40_ns", "max_step_ps", "lock_code", "lock_step_ps"]
    for line in lines:
        float(line.split(" = ")[1])


def test_cli_fails_plainly_on_a_missing_file(tmp_path):
    result = run_cli("dnl", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "error" in result.stderr and "trim.txt: file missing" in result.stderr


def test_main_returns_nonzero_on_error(tmp_path, capsys):
    assert main(["codes", str(tmp_path)]) == 1
    assert "codes.txt: file missing" in capsys.readouterr().err


# ---- every bench: a missing or garbled file fails --------------------------------

def write_bench(bench, folder):
    """A good file set for `bench`, small; returns the paths written."""
    if bench == "lock":
        return [write_lock(folder)]
    if bench == "codes":
        return [write_codes(folder)]
    if bench == "step":
        return [write_step(folder, step_delays())]
    if bench == "dnl":
        return write_dnl(folder)
    return [write_line(folder, line_delays_ns())]


@pytest.mark.parametrize("bench", ["lock", "codes", "step", "dnl", "line"])
def test_every_bench_fails_on_a_missing_or_garbled_file(tmp_path, bench, capsys):
    paths = write_bench(bench, tmp_path)
    assert main([bench, str(tmp_path)]) == 0
    capsys.readouterr()
    for path in paths:
        good = path.read_text()
        replace_value(path, min(7, len(good.splitlines()) - 2), 1, "0.9.1")
        assert main([bench, str(tmp_path)]) == 1
        assert "garbled" in capsys.readouterr().err
        path.unlink()
        assert main([bench, str(tmp_path)]) == 1
        assert "file missing" in capsys.readouterr().err
        path.write_text(good)


def test_dnl_leaves_the_first_cycle_out(tmp_path):
    """A first cycle far off (from the operating point) must not move the figure; with one cycle only, it fails."""
    write_dnl(tmp_path, 5, 6, [0] * 8, [0] * 8)
    path = tmp_path / "trim_c5.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [list(map(float, line.split())) for line in lines[1:]]
    # shift every phi1 sample of the first cycle (before the second ck edge) by replacing phi1 with a later copy
    period = 4e-9
    column = names.index("v(phi1)")
    times = [row[0] for row in rows]
    import numpy as np
    values = np.array([row[column] for row in rows])
    late = np.interp(np.array(times) - 150e-12, times, values)
    for row, value in zip(rows, late):
        if row[0] < 1.0 * period:
            row[column] = value
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    assert figures(measure_dnl(tmp_path))["dnl_lsb"] == pytest.approx(0, abs=1e-4)
