"""Tests of bittap.measure and bittap.waves on synthetic waveforms with known answers.

Each waveform is built here with numpy: logic signals are linear ramps of finite
edge time between 0 and vdd, sampled on an uneven time grid (fixed seed) whose
steps are shorter than half of every edge, so that a crossing interpolated
between two samples is exact. Files are written in ngspice's wrdata format
(wr_singlescale, wr_vecnames) to pytest's tmp_path.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bittap import MeasureError
from bittap.measure import (format_value, main, measure_codes, measure_dnl, measure_line,
                            measure_lock, measure_step)
from bittap.waves import Waves, clock_period, column_name, crossings, read_table

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
T = 4e-9
LSB = T / 8
T0 = 1e-9            # first rising CK edge
CK_EDGE = 100e-12    # 0-100 % ramps: clock, input, Q
TAP_EDGE = 400e-12   # line taps: slow RC-shaped edges
MAX_STEP = 45e-12    # longest sample step: below half of the fastest ramp
PS = 1e-12


# ---- waveform building -----------------------------------------------------------

def time_grid(t_end, seed=1):
    """Uneven sample times from 0 to t_end, steps drawn from 3 ps to MAX_STEP."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(3e-12, MAX_STEP, size=int(t_end / 3e-12) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < t_end]
    return np.append(t, t_end)


def logic(t, rises, falls=None, edge=CK_EDGE, supply=VDD):
    """A logic signal low at the start, crossing mid-swing at each rise and fall
    with a linear ramp of `edge`. Without falls, each pulse falls half-way to the
    next rise (the last one T/2 after it)."""
    rises = np.sort(np.asarray(rises, dtype=float))
    if falls is None:
        falls = np.append((rises[:-1] + rises[1:]) / 2, rises[-1] + T / 2) if len(rises) else []
    events = sorted([(r, 1.0) for r in rises] + [(f, 0.0) for f in np.asarray(falls, dtype=float)])
    xs, ys, level = [-1.0], [0.0], 0.0
    for when, new in events:
        assert new != level, "edges must alternate"
        xs += [when - edge / 2, when + edge / 2]
        ys += [level, new]
        level = new
    xs.append(10.0)
    ys.append(level)
    assert np.all(np.diff(xs) > 0), "edges closer than their ramps"
    return supply * np.interp(t, xs, ys)


def steps_signal(t, change_times, values, edge=CK_EDGE):
    """A staircase: values[0] at the start, values[i] from change_times[i-1] on."""
    xs, ys = [-1.0], [values[0]]
    for when, before, after in zip(change_times, values[:-1], values[1:]):
        xs += [when - edge / 2, when + edge / 2]
        ys += [before, after]
    xs.append(10.0)
    ys.append(values[-1])
    return np.interp(t, xs, ys)


def write_wrdata(path, columns):
    """Write columns {name: array} as ngspice's wrdata does with wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(path, data, fmt="%.8e", header=header, comments="")
    return path


def replace_value(path, row, column, text):
    """Replace one value of a written file (row 0 is the first data row)."""
    lines = path.read_text().splitlines()
    fields = lines[row + 1].split()
    fields[column] = text
    lines[row + 1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def ideal_words(phi0, taps, pulses):
    """Words of ideal samplers: bit i of cycle n is 1 when in_src is high at phi0[n] + taps[i]."""
    words = np.zeros((len(phi0), 8), dtype=int)
    for n, start in enumerate(phi0):
        for i, tap in enumerate(taps):
            at = start + tap
            words[n, i] = any(rise <= at < fall for rise, fall in pulses)
    return words


def q_columns(t, words, ck, latency, clk_to_q=200e-12):
    """Q[7:0]: the word of cycle n from rising CK edge n + latency (plus clock-to-Q) on."""
    columns = {}
    for i in range(8):
        bits = np.concatenate([[0], words[:len(ck) - latency, i]])
        changes = ck[latency:latency + len(bits) - 1] + clk_to_q
        columns[f"q{i}"] = VDD * steps_signal(t, changes, bits)
    return columns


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

LOCK_SKEW = -70 * PS          # CK - PHI0: PHI0 lags CK by 70 ps
RELEASE_CYCLE = 6             # rst_n rises 1.3 ns after CK edge 6: first cycle after is 7
LOCK_CYCLE = 44               # first cycle of the locked run
CYCLES = LOCK_CYCLE + 70      # cycles with a line delay
IDEAL_TAPS = np.arange(8) * LSB
UNEVEN_TAPS = IDEAL_TAPS + np.array([0, 150, -30, 0, 60, 0, -50, 80]) * PS


def lock_delays(peak=+123 * PS):
    """Line delay per cycle: 2.9 ns until the release, a climb whose last cycle
    outside the band is LOCK_CYCLE - 1 (one cycle inside the band before it),
    then the limit cycle +60/-55 ps with one cycle at `peak` from T."""
    delays = np.full(CYCLES, 2.9e-9)
    climb = np.arange(RELEASE_CYCLE + 1, LOCK_CYCLE)
    delays[climb] = np.linspace(2.9e-9, T - 160 * PS, len(climb))
    delays[LOCK_CYCLE - 6] = T + 10 * PS
    locked = np.arange(LOCK_CYCLE, CYCLES)
    delays[locked] = T + np.where(locked % 2, 60 * PS, -55 * PS)
    delays[LOCK_CYCLE + 10] = T + peak
    return delays


def lock_codes():
    codes = np.zeros(CYCLES + 10, dtype=int)
    climb = np.arange(RELEASE_CYCLE + 1, LOCK_CYCLE)
    codes[climb] = np.minimum((climb - RELEASE_CYCLE) // 4 + 12, 21)
    codes[LOCK_CYCLE:] = np.where((np.arange(LOCK_CYCLE, CYCLES + 10) // 4) % 2, 23, 22)
    return codes


def lock_pulses(count=16, width=2 * T + 0.3e-9):
    """(cycle, phase after PHI0, width) of in_src pulses, one every 4 cycles after lock,
    phases spread over every bin."""
    return [(LOCK_CYCLE + 2 + 4 * j, (0.13e-9 + 0.4217e-9 * j) % T, width) for j in range(count)]


def write_lock(folder, delays=None, codes=None, pulses=None, taps=IDEAL_TAPS, latency=2,
               phi8_early=False, drop=(), extra=None, seed=2):
    """A synthetic lock.txt; returns its path."""
    delays = lock_delays() if delays is None else delays
    codes = lock_codes() if codes is None else codes
    pulses = lock_pulses() if pulses is None else pulses
    ck = T0 + T * np.arange(CYCLES + 8)
    phi0 = ck - LOCK_SKEW
    t = time_grid(ck[-1] + 0.75 * T, seed)
    phi8 = phi0[:CYCLES] + delays
    if phi8_early:
        phi8 = np.concatenate([[0.4e-9], phi8])
    in_pulses = [(phi0[n] + phase, phi0[n] + phase + width) for n, phase, width in pulses]
    words = ideal_words(phi0, taps, in_pulses)
    columns = {
        "time": t,
        "ck": logic(t, ck),
        "v(phi0)": logic(t, phi0, edge=TAP_EDGE),
        "v(phi8)": logic(t, phi8, edge=TAP_EDGE),
        "rst_n": logic(t, [ck[RELEASE_CYCLE] + 1.3e-9], []),
        "in_src": logic(t, [r for r, _ in in_pulses], [f for _, f in in_pulses]),
        **q_columns(t, words, ck, latency),
        "code": steps_signal(t, ck[1:len(codes)] + 1e-9, codes),
    }
    columns.update(extra(t, columns) if extra else {})
    for name in drop:
        del columns[name]
    folder.mkdir(parents=True, exist_ok=True)
    return write_wrdata(folder / "lock.txt", columns)


def test_lock_figures_known_answer(tmp_path):
    write_lock(tmp_path)
    got = figures(measure_lock(tmp_path))
    delays = lock_delays()
    assert got["lock_cycles"] == LOCK_CYCLE - (RELEASE_CYCLE + 1)
    assert got["delay_periods"] == pytest.approx(np.mean(delays[-32:]) / T, abs=1e-6)
    assert got["delay_error_ps"] == pytest.approx(123, abs=0.01)
    assert got["codes_after_lock"] == 2
    pulses = [(phase, width) for _, phase, width in lock_pulses()]
    assert got["conv_error_lsb"] == pytest.approx(expected_conv_error(pulses, IDEAL_TAPS, LOCK_SKEW),
                                                  abs=1e-4)
    assert got["edges_decoded"] == 16


def test_lock_delay_error_takes_the_worst_of_either_sign(tmp_path):
    write_lock(tmp_path, delays=lock_delays(peak=-137 * PS))
    assert figures(measure_lock(tmp_path))["delay_error_ps"] == pytest.approx(137, abs=0.01)


def test_lock_counts_edges_from_the_start_so_long_delays_read_long(tmp_path):
    delays = lock_delays()
    delays[LOCK_CYCLE:] = T + 100 * PS
    write_lock(tmp_path, delays=delays, phi8_early=True)
    got = figures(measure_lock(tmp_path))
    assert got["delay_periods"] == pytest.approx(1.025, abs=1e-6)
    assert got["delay_error_ps"] == pytest.approx(100, abs=0.01)
    assert got["lock_cycles"] == LOCK_CYCLE - (RELEASE_CYCLE + 1)


def test_lock_delay_periods_averages_the_last_32_cycles(tmp_path):
    delays = lock_delays()
    delays[LOCK_CYCLE:] = T + 100 * PS
    delays[-33] = T - 140 * PS   # one cycle before the last 32: not averaged
    delays[-32] = T + 132 * PS   # the first of the last 32
    write_lock(tmp_path, delays=delays)
    got = figures(measure_lock(tmp_path))
    assert got["delay_periods"] == pytest.approx(1 + (31 * 100 + 132) / 32 * PS / T, abs=1e-7)


def test_lock_counts_every_code_seen_after_lock(tmp_path):
    codes = lock_codes()
    codes[LOCK_CYCLE + 30] = 24
    write_lock(tmp_path, codes=codes)
    assert figures(measure_lock(tmp_path))["codes_after_lock"] == 3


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


def test_lock_never_locked_prints_run_length_plus_one_then_fails(tmp_path):
    delays = lock_delays()
    delays[-1] = T + 200 * PS
    write_lock(tmp_path, delays=delays)
    result = run_cli("lock", tmp_path)
    assert result.returncode == 1
    assert f"lock_cycles = {CYCLES + 1}" in result.stdout.splitlines()
    assert "never stays within 150 ps" in result.stderr
    assert "delay_error_ps" not in result.stdout


def test_lock_fails_with_fewer_than_32_cycles_after_lock(tmp_path):
    delays = lock_delays()
    delays[CYCLES - 32] = T - 151 * PS
    write_lock(tmp_path, delays=delays)
    with pytest.raises(MeasureError, match="31 cycles after lock"):
        figures(measure_lock(tmp_path))


def test_lock_fails_on_a_short_pulse(tmp_path):
    pulses = lock_pulses()
    cycle, phase, _ = pulses[5]
    pulses[5] = (cycle, phase, 0.6 * T)
    write_lock(tmp_path, pulses=pulses)
    with pytest.raises(MeasureError, match="shorter than T"):
        figures(measure_lock(tmp_path))


def test_lock_needs_the_expected_number_of_edges(tmp_path):
    write_lock(tmp_path, pulses=lock_pulses(count=15))
    with pytest.raises(MeasureError, match="15 in_src rising edges after lock; 16 expected"):
        figures(measure_lock(tmp_path))
    assert figures(measure_lock(tmp_path, edges=15))["edges_decoded"] == 15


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
        return {"q3": np.where(t < T0 + (LOCK_CYCLE - 5) * T, 0.9, columns["q3"])}
    write_lock(tmp_path, extra=mid_level_until_lock)
    assert figures(measure_lock(tmp_path))["edges_decoded"] == 16


@pytest.mark.parametrize("column", ["v(phi8)", "rst_n", "in_src", "q5", "code"])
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


def codes_pulses(count=64):
    """(cycle, phase, width): one pulse every 4 cycles, phases 20 ps + j x 62.5 ps, 2T long."""
    return [(2 + 4 * j, 20 * PS + j * 62.5 * PS, 2 * T) for j in range(count)]


def write_codes(folder, skews=None, flips=(), count=64, drop=(), seed=3):
    """A synthetic codes.txt; skews: CK - PHI0 per cycle; flips: (cycle, bit) of Q words inverted."""
    pulses = codes_pulses(count)
    cycles = pulses[-1][0] + 8
    ck = T0 + T * np.arange(cycles)
    skews = np.zeros(cycles) if skews is None else skews(np.arange(cycles))
    phi0 = ck - skews
    t = time_grid(ck[-1] + 0.75 * T, seed)
    in_pulses = [(phi0[n] + phase, phi0[n] + phase + width) for n, phase, width in pulses]
    words = ideal_words(phi0, CODES_TAPS, in_pulses)
    for cycle, bit in flips:
        words[cycle, bit] ^= 1
    columns = {
        "time": t,
        "ck": logic(t, ck),
        "v(phi0)": logic(t, phi0, edge=TAP_EDGE),
        "in_src": logic(t, [r for r, _ in in_pulses], [f for _, f in in_pulses]),
        **q_columns(t, words, ck, 2),
    }
    for name in drop:
        del columns[name]
    folder.mkdir(parents=True, exist_ok=True)
    return write_wrdata(folder / "codes.txt", columns)


def test_codes_ideal_sampler_has_no_bubbles(tmp_path):
    """Pulses exactly 2T long make the word two cycles after the transition read
    1..10..0 for some edges (edge 56 is read by the late tap 7, so its falling
    word is 11111110): it is not one of the three words checked."""
    write_codes(tmp_path)
    got = figures(measure_codes(tmp_path))
    assert got["bubbles"] == 0
    assert got["skew_ps"] == pytest.approx(0, abs=0.01)


def test_codes_counts_edges_with_a_non_thermometric_word(tmp_path):
    n = {j: 2 + 4 * j for j in range(64)}
    flips = [
        (n[5], 6),          # in the transition word of edge 5 (01111111 -> 01111101)
        (n[20] - 1, 3),     # in the word before edge 20 (00000000 -> 00010000)
        (n[40] + 1, 2),     # in the word after edge 40 (11111111 -> 11011111)
        (n[41], 7), (n[41] + 1, 0),  # two words of edge 41: counted once
        (n[56] + 2, 3),     # two cycles after edge 56, which is read by tap 7 of its own
                            # cycle: a word no edge looks at
    ]
    write_codes(tmp_path, flips=flips)
    assert figures(measure_codes(tmp_path))["bubbles"] == 4


@pytest.mark.parametrize("low, high", [(-120, 90), (-90, 120)])
def test_codes_skew_mean_and_largest_magnitude_of_either_sign(tmp_path, low, high):
    def skews(k):
        pattern = np.array([low, high, 10, -20, 30]) * PS
        return pattern[k % 5]
    write_codes(tmp_path, skews=skews, count=8)
    got = figures(measure_codes(tmp_path, edges=8))
    cycles = 2 + 4 * 7 + 8
    expected = skews(np.arange(cycles)) / PS
    assert got["skew_ps"] == pytest.approx(np.mean(expected), abs=0.01)
    assert got["skew_max_ps"] == pytest.approx(120, abs=0.01)


def test_codes_skew_sign_is_ck_minus_phi0(tmp_path):
    write_codes(tmp_path, skews=lambda k: np.full(len(k), 150 * PS), count=4)
    got = figures(measure_codes(tmp_path, edges=4))
    assert got["skew_ps"] == pytest.approx(150, abs=0.01)


def test_codes_needs_64_edges_and_its_columns(tmp_path):
    write_codes(tmp_path, count=8)
    with pytest.raises(MeasureError, match="8 in_src rising edges; 64 expected"):
        figures(measure_codes(tmp_path))
    write_codes(tmp_path, count=8, drop=["q0"])
    with pytest.raises(MeasureError, match="q0 missing"):
        figures(measure_codes(tmp_path, edges=8))


def test_codes_fails_when_an_edge_gives_no_transition(tmp_path):
    n = 2 + 4 * 3           # edge 3 reads 01111111, 11111111: clear both
    flips = [(n, bit) for bit in range(1, 8)] + [(n + 1, bit) for bit in range(8)]
    write_codes(tmp_path, count=6, flips=flips)
    with pytest.raises(MeasureError, match="no 0-to-1 transition"):
        figures(measure_codes(tmp_path, edges=6))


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


def write_step(folder, delays, vstep=-0.1, ripple=3e-3, drop=(), seed=4):
    ck = T0 + T * np.arange(STEP_CYCLES + 3)
    phi0 = ck + 30 * PS
    t = time_grid(ck[-1] + 0.75 * T, seed)
    starts = [phi0[k] - 1e-9 for k in STEP_EDGES]
    supply = VDD + vstep * np.interp(t, [starts[0], starts[0] + 10e-9, starts[1], starts[1] + 10e-9],
                                     [0, 1, 1, 0])
    supply = supply + ripple * np.sin(2 * np.pi * t / 3.3e-9)
    columns = {
        "time": t,
        "ck": logic(t, ck, supply=supply),
        "v(phi0)": logic(t, phi0, edge=TAP_EDGE, supply=supply),
        "v(phi8)": logic(t, phi0[:STEP_CYCLES] + delays, edge=TAP_EDGE, supply=supply),
        "vdd": supply,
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


def test_step_counts_slips_over_the_run(tmp_path):
    delays = step_delays(slip_cycles=[(5, 0.45 * T), (95, 1.55 * T), (120, 1.45 * T)])
    write_step(tmp_path, delays)
    got = figures(measure_step(tmp_path))
    assert got["slips"] == 2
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


@pytest.mark.parametrize("first, second, dnl_a, dnl_b", [(OFFSETS_A, OFFSETS_B, 0.15, 0.12),
                                                          (OFFSETS_B, OFFSETS_A, 0.12, 0.15)])
def test_dnl_takes_the_worse_file(tmp_path, first, second, dnl_a, dnl_b):
    write_taps(tmp_path / "dnl_a.txt", first, early_tap=3)
    write_taps(tmp_path / "dnl_b.txt", second)
    got = figures(measure_dnl(tmp_path))
    assert got["dnl_a_lsb"] == pytest.approx(dnl_a, abs=1e-4)
    assert got["dnl_b_lsb"] == pytest.approx(dnl_b, abs=1e-4)
    assert got["dnl_lsb"] == pytest.approx(0.15, abs=1e-4)
    assert got["wrap_bin_lsb"] == pytest.approx(0.12, abs=1e-4)


def test_dnl_wrap_bin_ends_at_the_next_phi0_not_phi8(tmp_path):
    write_taps(tmp_path / "dnl_a.txt", [0] * 8)
    write_taps(tmp_path / "dnl_b.txt", [0] * 8)
    got = figures(measure_dnl(tmp_path))
    assert got["dnl_lsb"] == pytest.approx(0, abs=1e-4)
    assert got["wrap_bin_lsb"] == pytest.approx(0, abs=1e-4)


def test_dnl_fails_on_a_missing_file_or_column(tmp_path):
    write_taps(tmp_path / "dnl_a.txt", OFFSETS_A)
    with pytest.raises(MeasureError, match="dnl_b.txt: file missing"):
        figures(measure_dnl(tmp_path))
    path = write_taps(tmp_path / "dnl_b.txt", OFFSETS_B)
    text = path.read_text().replace("v(phi5)", "v(phx5)", 1)
    path.write_text(text)
    with pytest.raises(MeasureError, match="phi5 missing"):
        figures(measure_dnl(tmp_path))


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
    assert "error" in result.stderr and "dnl_a.txt" in result.stderr


def test_main_returns_nonzero_on_error(tmp_path, capsys):
    assert main(["codes", str(tmp_path)]) == 1
    assert "codes.txt: file missing" in capsys.readouterr().err


# ---- every bench: a missing or garbled file fails --------------------------------

def write_bench(bench, folder):
    """A good file set for `bench`, small; returns the paths written."""
    if bench == "lock":
        return [write_lock(folder)]
    if bench == "codes":
        return [write_codes(folder, count=64)]
    if bench == "step":
        return [write_step(folder, step_delays())]
    if bench == "dnl":
        return [write_taps(folder / "dnl_a.txt", OFFSETS_A), write_taps(folder / "dnl_b.txt", OFFSETS_B)]
    return [write_line(folder, line_delays_ns())]


@pytest.mark.parametrize("bench", ["lock", "codes", "step", "dnl", "line"])
def test_every_bench_fails_on_a_missing_or_garbled_file(tmp_path, bench, capsys):
    paths = write_bench(bench, tmp_path)
    assert main([bench, str(tmp_path)]) == 0
    capsys.readouterr()
    for path in paths:
        good = path.read_text()
        replace_value(path, 7, 1, "0.9.1")
        assert main([bench, str(tmp_path)]) == 1
        assert "garbled" in capsys.readouterr().err
        path.unlink()
        assert main([bench, str(tmp_path)]) == 1
        assert "file missing" in capsys.readouterr().err
        path.write_text(good)
