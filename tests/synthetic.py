"""Synthetic bench files for the tests: waveforms with known edges, in ngspice's wrdata format.

Logic signals are linear ramps of finite edge time between 0 and vdd, sampled on an
uneven time grid (fixed seed) whose steps are shorter than half of every edge, so
that a crossing interpolated between two samples is exact. Files are written as
wrdata writes them with wr_singlescale and wr_vecnames.
"""

from pathlib import Path

import numpy as np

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


# ---- the lock bench's file (lock.txt) ---------------------------------------------

LOCK_SKEW = -70 * PS          # CK - PHI0: PHI0 lags CK by 70 ps
RELEASE_CYCLE = 6             # rst_n rises 1.3 ns after CK edge 6: first cycle after is 7
HALF_LOW_CYCLE = 17           # HALF reads low at PHI0 edges from this cycle on
CLIMB_STEPS = (11, 15)        # steps while HALF read high at the edge before: codes 1, 2
BOOST_FIRST = 19              # the boost's first step (HALF low at cycle 18): codes 3 .. 14 at 19 .. 63
EVENT_CYCLE = 75              # tracking: 67 up, 71 up, 75 down (the first reversal), then alternating
WINDOW = 64                   # cycles the lock rows read after the event
WINDOW_END = EVENT_CYCLE + 1 + WINDOW
LOCK_CYCLE = 60               # first cycle from which |D - T| stays within 150 ps
CYCLES = WINDOW_END + 3       # cycles with a line delay: the run ends a few cycles after the window
IDEAL_TAPS = np.arange(8) * LSB
UNEVEN_TAPS = IDEAL_TAPS + np.array([0, 150, -30, 0, 60, 0, -50, 80]) * PS


def lock_delays(peak=+123 * PS):
    """Line delay per cycle: 2.9 ns until the release, a climb whose last cycle
    outside the band is LOCK_CYCLE - 1 (one cycle inside the band before it),
    then the limit cycle +60/-55 ps with one cycle at `peak` from T, inside the window."""
    delays = np.full(CYCLES, 2.9e-9)
    climb = np.arange(RELEASE_CYCLE + 1, LOCK_CYCLE)
    delays[climb] = np.linspace(2.9e-9, T - 160 * PS, len(climb))
    delays[LOCK_CYCLE - 6] = T + 10 * PS
    locked = np.arange(LOCK_CYCLE, CYCLES)
    delays[locked] = T + np.where(locked % 2, 60 * PS, -55 * PS)
    delays[EVENT_CYCLE + 10] = T + peak
    return delays


def lock_codes(tracking=(+1, +1, -1), cycles=CYCLES + 10):
    """The register's code per cycle: two climb steps, twelve boost steps, then tracking steps every 4 cycles from
    cycle 67 with the directions given, and after them the limit cycle, alternating (up first)."""
    codes = np.zeros(cycles, dtype=int)
    steps = [(cycle, +1) for cycle in CLIMB_STEPS]
    steps += [(BOOST_FIRST + 4 * i, +1) for i in range(12)]
    cycle = BOOST_FIRST + 4 * 12
    for direction in tracking:
        steps.append((cycle, direction))
        cycle += 4
    direction = +1
    while cycle < cycles:
        steps.append((cycle, direction))
        direction, cycle = -direction, cycle + 4
    for cycle, direction in steps:
        codes[cycle:] += direction
    return codes


def half_signal(t, ck, low_cycle=HALF_LOW_CYCLE):
    """HALF: high until half a cycle before the PHI0 edge of low_cycle (None: never low)."""
    if low_cycle is None:
        return np.full_like(t, VDD)
    return VDD - logic(t, [ck[low_cycle] - T / 2], [])


def lock_pulses(count=16, width=2 * T + 0.3e-9):
    """(cycle, phase after PHI0, width) of in_src pulses, one every 4 cycles after lock,
    phases spread over every bin."""
    return [(EVENT_CYCLE + 2 + 4 * j, (0.13e-9 + 0.4217e-9 * j) % T, width) for j in range(count)]


def write_lock(folder, delays=None, codes=None, pulses=None, taps=IDEAL_TAPS, latency=2,
               phi8_early=False, drop=(), extra=None, half_low=HALF_LOW_CYCLE, seed=2, locked_at=EVENT_CYCLE):
    """A synthetic lock.txt; returns its path. The controller's locked output rises with the code's change of cycle
    locked_at (None: never)."""
    delays = lock_delays() if delays is None else delays
    codes = lock_codes() if codes is None else codes
    pulses = lock_pulses() if pulses is None else pulses
    ck = T0 + T * np.arange(len(delays) + 8)
    phi0 = ck - LOCK_SKEW
    t = time_grid(ck[-1] + 0.75 * T, seed)
    phi8 = phi0[:len(delays)] + delays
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
        "half": half_signal(t, ck, half_low),
        **q_columns(t, words, ck, latency),
        "code": steps_signal(t, ck[1:len(codes)] + 1e-9, codes),
        "locked": logic(t, [] if locked_at is None else [ck[locked_at] + 1e-9], []),
    }
    columns.update(extra(t, columns) if extra else {})
    for name in drop:
        del columns[name]
    folder.mkdir(parents=True, exist_ok=True)
    return write_wrdata(folder / "lock.txt", columns)
