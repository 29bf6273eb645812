"""The benches' figures, from the waveforms their decks saved.

    python3 -m bittap.measure BENCH FOLDER [--vdd V] [--latency N] [--edges N] [--period-ns T]

BENCH is lock, codes, step, dnl or line; FOLDER holds the files the deck wrote.
Figures go to stdout as `name = value`, one a line; notes and errors go to
stderr. The exit status is 1 when a figure can't be measured (a missing file or
column, a garbled value, too few edges): the figures before it are printed, it
and the rest are not, and none is ever printed as a zero or a default.

Definitions used throughout:
    T       the clock period, median spacing of CK's rising edges; LSB = T/8.
    D_k     line delay of cycle k: PHI8 rising edge k - PHI0 rising edge k, edges
            counted from the start of the file (so D > T reads as such); PHI8
            edges before the first PHI0 edge are dropped.
    locked  |D_k - T| <= 150 ps.
    cycle   one clock period; a cycle's start is its PHI0 rising edge, and a count
            of cycles between two instants is the number of PHI0 edges between them.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from bittap import MeasureError
from bittap.decode import BITS, END, SHORT, decode, is_thermometric, word_bits
from bittap.waves import Waves, clock_period, column_name, crossings, read_table

LOCK_BAND = 150e-12      # s, |D - T| that counts as locked (the row's band)
LAST_CYCLES = 32         # cycles averaged by delay_periods, and the settled figures' span
LOCK_WINDOW = 64         # cycles after the lock event that the lock rows read (benches/lock.inc: window)
BOOST_STEPS = 12         # the controller's up-steps after the climb, before it tracks UP (rtl/dll_ctrl.sv)
Q_COLUMNS = [f"q{i}" for i in range(BITS)]
TAP_COLUMNS = [f"phi{i}" for i in range(BITS)]
CODES = 41               # register positions 0..40
LINE_NEAR_LOCK = 2       # lock_step_ps looks at codes within this many of lock_code


def note(text):
    print(f"note: {text}", file=sys.stderr)


# ---- line delay and lock -------------------------------------------------------

def line_delays(phi0_rises, phi8_rises):
    """Line delay of each cycle, D_k = PHI8 edge k - PHI0 edge k.

    Edges are counted from the start of the file; PHI8 edges before the first
    PHI0 edge are dropped. Returns (PHI0 edge times, D), both of the length of
    the shorter edge list.
    """
    if len(phi0_rises) == 0:
        raise MeasureError("phi0 has no rising edge")
    phi8_rises = phi8_rises[phi8_rises >= phi0_rises[0]]
    count = min(len(phi0_rises), len(phi8_rises))
    return phi0_rises[:count], phi8_rises[:count] - phi0_rises[:count]


def first_settled_cycle(delays, period, band=LOCK_BAND):
    """Index of the first cycle from which |D - T| <= band to the end of the
    delays given; None when the last one is outside the band."""
    outside = np.nonzero(np.abs(delays - period) > band)[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(delays) - 1:
        return None
    return int(outside[-1]) + 1


def reset_release(waves):
    """Time of the reset release: the one rising crossing of rst_n."""
    rises = waves.rising_edges("rst_n")
    if len(rises) != 1:
        raise MeasureError(f"{waves.name}: rst_n rises {len(rises)} times; one reset release expected")
    return float(rises[0])


def first_cycle_after(starts, instant):
    """Index of the first cycle that starts after `instant` (len(starts) if none does)."""
    return int(np.searchsorted(starts, instant))


def mid_cycle_times(waves, starts, period):
    """Each cycle's middle (PHI0 edge + T/2), where the controller's outputs are read, up to the file's end."""
    times = starts + period / 2
    return times[times <= waves.time[-1]]


def cycle_codes(waves, starts, period):
    """The register code of each cycle, read at mid-cycle (PHI0 edge + T/2).

    The code column is the number of units on, 0..40; each reading is rounded
    and must lie within 0.25 of an integer in that range. Cycles whose middle
    lies past the end of the file are left out, so the result may be shorter
    than `starts`.
    """
    times = mid_cycle_times(waves, starts, period)
    if len(times) == 0:
        raise MeasureError(f"{waves.name}: no mid-cycle instant to read the code at")
    values = waves.value_at("code", times)
    codes = np.rint(values)
    bad = np.nonzero((np.abs(values - codes) > 0.25) | (codes < 0) | (codes > CODES - 1))[0]
    if len(bad):
        raise MeasureError(
            f"{waves.name}: code reads {values[bad[0]]:.3f} at {times[bad[0]] * 1e9:.3f} ns,"
            " not a register position 0..40")
    return codes.astype(int)


# ---- retimed words -------------------------------------------------------------

class RetimedWords:
    """Q[7:0] of each sample cycle, read from the waveforms when asked for.

    The word of sample cycle n is read at the falling CK edge that follows rising
    CK edge n + latency (it is valid after that rising edge); cycle n is counted
    from the first rising CK edge of the file. Only the words asked for are read,
    and each of their bits must be at a clear logic level there.
    """

    def __init__(self, waves, ck_rises, latency):
        self.waves = waves
        falls = waves.falling_edges("ck")
        after = np.searchsorted(falls, ck_rises, side="right")
        times = []
        for index, rise in enumerate(ck_rises):
            if after[index] >= len(falls):
                break
            fall = falls[after[index]]
            if index + 1 < len(ck_rises) and fall >= ck_rises[index + 1]:
                raise MeasureError(
                    f"{waves.name}: ck has no falling edge after its rise at {rise * 1e9:.3f} ns")
            times.append(fall)
        self.times = np.array(times[latency:])

    def __len__(self):
        return len(self.times)

    def window(self, first, count, edge):
        """The words of cycles first .. first + count - 1, as an array (count, 8);
        all must be in the file (`edge`, the in_src edge they are read for, names
        the failure)."""
        if first < 0 or first + count > len(self.times):
            raise MeasureError(
                f"{self.waves.name}: the words around the in_src edge at {edge * 1e9:.3f} ns"
                " are not all in the file")
        times = self.times[first:first + count]
        return np.column_stack([self.waves.logic_at(q, times) for q in Q_COLUMNS])


def phi0_cycles(phi0_rises, ck_rises):
    """The clock cycle (index of the nearest rising CK edge) of each PHI0 edge."""
    right = np.clip(np.searchsorted(ck_rises, phi0_rises), 1, len(ck_rises) - 1)
    left = right - 1
    nearer_left = np.abs(phi0_rises - ck_rises[left]) <= np.abs(ck_rises[right] - phi0_rises)
    return np.where(nearer_left, left, right)


def edge_cycle(edge, phi0_rises, cycles, name):
    """The clock cycle whose PHI0 edge is the last one at or before `edge`."""
    index = int(np.searchsorted(phi0_rises, edge, side="right")) - 1
    if index < 0:
        raise MeasureError(f"{name}: in_src edge at {edge * 1e9:.3f} ns comes before the first PHI0 edge")
    return int(cycles[index])


# ---- bench: lock ---------------------------------------------------------------

def conversion_errors(waves, period, ck_rises, phi0_rises, words, edges):
    """Error of each decoded in_src edge, common offset removed, in LSB.

    Each edge (its in_src crossing is the true time) is decoded from the words of
    the cycle before its PHI0 cycle to two cycles after it; exactly one rising
    edge, a full period long, must come out. Its decoded time is the first CK
    rising edge + (c + z/8 - 1/16) T; error = decoded - true; the mean error over
    the edges is removed. A mean beyond T/2 means the words are read at the wrong
    latency, and is an error.
    """
    cycles = phi0_cycles(phi0_rises, ck_rises)
    errors = []
    for edge in edges:
        cycle = edge_cycle(edge, phi0_rises, cycles, waves.name)
        window = words.window(cycle - 1, 4, edge)
        found = decode(window, first_cycle=cycle - 1)
        if len(found) != 1:
            raise MeasureError(
                f"{waves.name}: in_src edge at {edge * 1e9:.3f} ns decodes to {len(found)} rising edges")
        time, flags = found[0]
        if SHORT in flags or END in flags:
            raise MeasureError(
                f"{waves.name}: in_src edge at {edge * 1e9:.3f} ns decodes as a pulse shorter than T")
        errors.append(ck_rises[0] + time * period - edge)
    errors = np.array(errors)
    offset = errors.mean()
    if abs(offset) > period / 2:
        raise MeasureError(
            f"{waves.name}: decoded edges lie {offset * 1e9:.3f} ns from the true ones on average;"
            " is the retime latency right?")
    return (errors - offset) / (period / BITS)


def locked_cycle(waves, starts, period):
    """The first cycle whose mid-cycle reading of `locked` (where the code is read) is high, or None. Each reading
    must be at a clear logic level."""
    high = np.nonzero(waves.logic_at("locked", mid_cycle_times(waves, starts, period)))[0]
    return int(high[0]) if len(high) else None


def register_steps(codes):
    """(cycle, direction) of each change of the register code from one cycle to the next, direction +1 or -1.

    The register moves one position a step, so a change of more than one between two cycles is an error.
    """
    changes = np.diff(codes)
    jumps = np.nonzero(np.abs(changes) > 1)[0]
    if len(jumps):
        raise MeasureError(f"the code moves from {codes[jumps[0]]} to {codes[jumps[0] + 1]} in one cycle"
                           f" (cycle {jumps[0] + 1}); the register steps one position at a time")
    moved = np.nonzero(changes)[0]
    return [(int(k) + 1, int(np.sign(changes[k]))) for k in moved]


def lock_event(steps, half_low):
    """Cycle of the lock event, or None: the first reversal of the register's direction among its tracking steps.

    steps: (cycle, direction) as register_steps gives them. half_low(cycle) tells whether HALF read low at that
    cycle's PHI0 edge. The controller reads its synchronised HALF, captured one clock edge before the step, so the
    boost's first step is the first step at cycle k with HALF low at cycle k - 1; it and the next BOOST_STEPS - 1
    are the boost, and the steps after them track UP. The event is the first tracking step after the first whose
    direction differs from the step before it (the boost's last up-step against the first tracking step is not a
    reversal: an overshoot tracked back is not yet lock).
    """
    first = next((i for i, (cycle, _) in enumerate(steps) if half_low(cycle - 1)), None)
    if first is None:
        return None
    tracking = steps[first + BOOST_STEPS:]
    for (_, before), (cycle, direction) in zip(tracking, tracking[1:]):
        if direction != before:
            return cycle
    return None


def measure_lock(folder, vdd=None, latency=2, edges=16):
    """Figures of the `lock` bench (file lock.txt), yielded as (name, value).

    Every figure but lock_event_cycles is read over the window: the LOCK_WINDOW cycles after the lock event
    (lock_event), the run's own end a fixed count of cycles after it. Fewer than LOCK_WINDOW cycles after the
    event, or no event, is an error.

    lock_event_cycles cycles from the reset release (rst_n rising) to the lock event.
    locked_cycles     cycles from the reset release to the first cycle whose mid-cycle reading of the
                      controller's locked output is high (the run's length if it never is).
    locked_error_cycles  |locked_cycles - lock_event_cycles|: the pin must rise with the event.
    lock_cycles       cycles from the reset release to the first cycle from which
                      |D - T| <= 150 ps to the window's end; an error if its last
                      cycle is outside that band.
    delay_periods     mean D over the window's last 32 cycles, in periods.
    delay_error_ps    largest |D - T| over the window.
    codes_after_lock  distinct register codes read mid-cycle over the window.
    codes_settled     distinct register codes over the window's last 32 cycles:
                      the limit cycle that the loop settles into (DR-4: two).
    settled_error_ps  largest |D - T| over the window's last 32 cycles.
    conv_error_lsb    largest |error| of the first `edges` in_src rising edges
                      after the lock event, decoded from Q (see
                      conversion_errors), in LSB. The bench's pulses run from
                      reset on; the others are not read.
    edges_decoded     how many edges that was (must be `edges`).
    """
    waves = Waves(Path(folder) / "lock.txt",
                  ["ck", "phi0", "phi8", "rst_n", "in_src", "half", *Q_COLUMNS, "code", "locked"], vdd)
    ck_rises = waves.rising_edges("ck")
    period = clock_period(ck_rises)
    phi0_rises = waves.rising_edges("phi0")
    starts, delays = line_delays(phi0_rises, waves.rising_edges("phi8"))
    if len(delays) < LAST_CYCLES:
        raise MeasureError(f"{waves.name}: {len(delays)} cycles of line delay; at least {LAST_CYCLES} needed")
    released = first_cycle_after(starts, reset_release(waves))

    codes = cycle_codes(waves, starts, period)
    event = lock_event(register_steps(codes),
                       lambda cycle: not waves.logic_at("half", [starts[cycle]])[0])
    if event is None:
        yield "delay_periods", float(np.mean(delays[-LAST_CYCLES:]) / period)
        raise MeasureError(f"{waves.name}: no lock event (the register never reverses while it tracks UP)")
    yield "lock_event_cycles", event - released
    flag = locked_cycle(waves, starts, period)
    if flag is None:
        note(f"{waves.name}: locked never reads high by the run's end")
        flag = len(codes)
    yield "locked_cycles", flag - released
    yield "locked_error_cycles", abs(flag - event)
    end = event + 1 + LOCK_WINDOW
    if end > min(len(delays), len(codes)):
        raise MeasureError(f"{waves.name}: {min(len(delays), len(codes)) - event - 1} cycles after the lock"
                           f" event at cycle {event}; the window needs {LOCK_WINDOW}")
    window = delays[event + 1:end]
    settled = window[-LAST_CYCLES:]
    yield "delay_periods", float(np.mean(settled) / period)
    yield "delay_error_ps", float(np.max(np.abs(window - period)) * 1e12)
    yield "codes_after_lock", len(set(codes[event + 1:end].tolist()))
    yield "codes_settled", len(set(codes[end - LAST_CYCLES:end].tolist()))
    yield "settled_error_ps", float(np.max(np.abs(settled - period)) * 1e12)

    locked = first_settled_cycle(delays[:end], period)
    if locked is None:
        raise MeasureError(f"{waves.name}: |D - T| is over 150 ps at the window's last cycle; the line never"
                           " stays locked")
    yield "lock_cycles", max(0, locked - released)

    in_rises = waves.rising_edges("in_src")
    in_rises = in_rises[in_rises > starts[event]]
    if len(in_rises) < edges:
        raise MeasureError(f"{waves.name}: {len(in_rises)} in_src rising edges after the lock event;"
                           f" {edges} expected")
    if len(in_rises) > edges:
        note(f"{waves.name}: {len(in_rises) - edges} in_src rising edge(s) from {in_rises[edges] * 1e9:.3f} ns on"
             f" come after the first {edges} after the lock event and are not read")
    in_rises = in_rises[:edges]
    words = RetimedWords(waves, ck_rises, latency)
    errors = conversion_errors(waves, period, ck_rises, phi0_rises, words, in_rises)
    yield "conv_error_lsb", float(np.max(np.abs(errors)))
    yield "edges_decoded", len(errors)


# ---- bench: codes --------------------------------------------------------------

def transition_cycle(window, first_cycle, rising=True):
    """Cycle of the first 0-to-1 (rising) or 1-to-0 (falling) transition, read
    raw (no vote) in sampling order over the window's words; None when there is none."""
    before, after = (0, 1) if rising else (1, 0)
    stream = [int(bit) for word in window for bit in word]
    for j in range(1, len(stream)):
        if stream[j - 1] == before and stream[j] == after:
            return first_cycle + j // BITS
    return None


def is_falling_thermometric(word):
    """True if the word reads 1..10..0 in bit order 0..7 (all ones or all zeros included):
    what a falling edge leaves, the taps before it reading 1 and those after it 0."""
    bits = word_bits(word)
    return all(low >= high for low, high in zip(bits, bits[1:]))


def skews(ck_rises, phi0_rises):
    """CK rising edge - PHI0 rising edge, for each PHI0 edge and its nearest CK edge."""
    return ck_rises[phi0_cycles(phi0_rises, ck_rises)] - phi0_rises


def sweep_edges(waves, column, edges):
    """The first `edges` edges of `column`, in time order, as (time, rising) pairs.

    The sweep starts with a rising edge, so rising and falling edges alternate
    (one threshold's crossings always do). Fewer edges than `edges` is an
    error; edges after them (a pulse source starts its next period before the
    run ends) are not part of the sweep and are left out, with a note.
    """
    if edges < 1:
        raise MeasureError(f"{waves.name}: a sweep of {edges} {column} edges")
    rises, falls = waves.rising_edges(column), waves.falling_edges(column)
    found = sorted([(float(t), True) for t in rises] + [(float(t), False) for t in falls])
    if len(found) < edges:
        raise MeasureError(f"{waves.name}: {len(found)} {column} edges ({len(rises)} rising,"
                           f" {len(falls)} falling); {edges} expected")
    if found and not found[0][1]:
        raise MeasureError(f"{waves.name}: {column} starts high (its first edge, at"
                           f" {found[0][0] * 1e9:.3f} ns, falls); the sweep starts with a rising edge")
    if len(found) > edges:
        note(f"{waves.name}: {len(found) - edges} {column} edge(s) from {found[edges][0] * 1e9:.3f} ns on"
             f" come after the sweep's {edges} and are not read")
    return found[:edges]


def measure_codes(folder, vdd=None, latency=2, edges=64):
    """Figures of the `codes` bench (file codes.txt), yielded as (name, value).

    The sweep is the first `edges` in_src edges, rising and falling alternately
    (the bench's 32 pulses give 64, 62.5 ps of phase apart; see sweep_edges).

    bubbles          number of edges, of both kinds, with a non-thermometric word
                     among the cycle holding the edge's transition and its two
                     neighbours, a neighbour that holds another edge's transition
                     left out. The transition is the first 0-to-1 (rising edge)
                     or 1-to-0 (falling edge) transition in the words of the
                     edge's PHI0 cycle and the cycle after it. A word is
                     thermometric for a rising edge if it reads 0..01..1 in bit
                     order 0..7, for a falling edge if it reads 1..10..0 (all
                     zeros and all ones are both).
    bubbles_rising   how many of them are rising edges;
    bubbles_falling  and how many falling.
    skew_ps          mean of (CK rising - PHI0 rising) over the run.
    skew_max_ps      largest |CK rising - PHI0 rising| over the run.
    """
    waves = Waves(Path(folder) / "codes.txt", ["ck", "phi0", "in_src", *Q_COLUMNS], vdd)
    ck_rises = waves.rising_edges("ck")
    clock_period(ck_rises)
    phi0_rises = waves.rising_edges("phi0")
    if len(phi0_rises) == 0:
        raise MeasureError(f"{waves.name}: phi0 has no rising edge")
    sweep = sweep_edges(waves, "in_src", edges)
    words = RetimedWords(waves, ck_rises, latency)
    cycles = phi0_cycles(phi0_rises, ck_rises)

    # holding cycles
    # An edge is read in its own PHI0 cycle by a tap after it, or in the next cycle: IN lags in_src by the edge
    # receiver's delay and never leads it. The cycle before is not searched, where the word of a bubble could
    # pass for the transition and then be left out of the edge's neighbours (DR-22).
    held = []
    for edge, rising in sweep:
        cycle = edge_cycle(edge, phi0_rises, cycles, waves.name)
        holding = transition_cycle(words.window(cycle, 2, edge), cycle, rising)
        if holding is None:
            raise MeasureError(f"{waves.name}: no {'0-to-1' if rising else '1-to-0'} transition in the words"
                               f" around the in_src {'rising' if rising else 'falling'} edge at {edge * 1e9:.3f} ns")
        held.append(holding)

    # words judged
    # Two edges come two cycles apart, so a wrap-bin edge's neighbour can be the next edge's transition, a word
    # of the other form (DR-22): it is judged for the edge whose transition it holds only.
    bubbles = {True: 0, False: 0}
    for index, ((edge, rising), holding) in enumerate(zip(sweep, held)):
        others = set(held[:index] + held[index + 1:])
        around = words.window(holding - 1, 3, edge)
        judged = [word for cycle, word in zip(range(holding - 1, holding + 2), around)
                  if cycle == holding or cycle not in others]
        thermometric = is_thermometric if rising else is_falling_thermometric
        if not all(thermometric(word) for word in judged):
            bubbles[rising] += 1
            # DR-19: each bubble's edge and its words (bit 0 first), so that its cause can be read
            words_text = " ".join("".join(str(int(bit)) for bit in word_bits(word)) for word in around)
            left_out = [cycle for cycle in (holding - 1, holding + 1) if cycle in others]
            note(f"bubble: {'rising' if rising else 'falling'} in_src edge at {edge * 1e9:.3f} ns, words of cycles"
                 f" {holding - 1} to {holding + 1}: {words_text}"
                 + (f" (cycle {left_out[0]}, another edge's transition, not judged)" if left_out else ""))
    yield "bubbles", bubbles[True] + bubbles[False]
    yield "bubbles_rising", bubbles[True]
    yield "bubbles_falling", bubbles[False]

    skew = skews(ck_rises, phi0_rises)
    yield "skew_ps", float(np.mean(skew) * 1e12)
    yield "skew_max_ps", float(np.max(np.abs(skew)) * 1e12)


# ---- bench: step ---------------------------------------------------------------

DETECTOR_OFFSET = 15e-12   # s, the phase detector's offset budget, mismatch included
# A further 15 ps before a decision is judged: the step deck's time step (xtrtol 7, 40 ps limit) reads D up to
# 17 ps off a 10 ps-step reference, and the detector's inputs switch at their own inverters' trip points, not
# at the vdd/2 that the edges here are read at.
DECISION_MARGIN = 15e-12   # s


def first_crossing(time, level, rising, after, what):
    """The first crossing of `level` through zero later than `after`."""
    found = crossings(time, level, rising)
    found = found[found > after]
    if len(found) == 0:
        raise MeasureError(f"vdd: {what} not found")
    return float(found[0])


def supply_edges(time, vdd):
    """Start times of the supply's two edges (the step and its return).

    The step runs from the first value v0 to the plateau v1 (median of the samples
    more than half-way to the extreme) and back. Each edge is a linear ramp: its
    start is its 10 % crossing less one eighth of its 10-90 % time.
    """
    v0 = vdd[0]
    extreme = vdd[np.argmax(np.abs(vdd - v0))]
    if abs(extreme - v0) < 0.02:
        raise MeasureError("vdd does not step (less than 20 mV from its first value)")
    v1 = np.median(vdd[np.abs(vdd - v0) > abs(extreme - v0) / 2])
    fraction = (vdd - v0) / (v1 - v0)
    t10a = first_crossing(time, fraction - 0.1, True, -np.inf, "the step's 10 % point")
    t90a = first_crossing(time, fraction - 0.9, True, t10a, "the step's 90 % point")
    t90b = first_crossing(time, fraction - 0.9, False, t90a, "the return's 90 % point")
    t10b = first_crossing(time, fraction - 0.1, False, t90b, "the return's 10 % point")
    return t10a - (t90a - t10a) / 8, t90b - (t10b - t90b) / 8


def recovery(starts, delays, period, begin, end):
    """Cycles from `begin` until |D - T| <= 150 ps and stays so until `end`.

    Counts the cycles starting in [begin, end) before the first one from which
    every later one in that span is locked; None if the last one is not.
    """
    span = (starts >= begin) & (starts < end)
    if not np.any(span):
        raise MeasureError(f"no cycle between {begin * 1e9:.3f} ns and {end * 1e9:.3f} ns")
    return first_settled_cycle(delays[span], period)


def pair_spacings(phi0_rises, starts, delays):
    """REF - FB of each phase-detector pair n (FB = PHI8 edge n, REF = PHI0 edge n+1).

    It is T - D_n plus the change of PHI0's own period (PHI0 edge n+1 - PHI0 edge n - T).
    Returns (REF edge times, spacings), one a cycle that has a next PHI0 edge.
    """
    count = min(len(delays), len(phi0_rises) - 1)
    refs = phi0_rises[1:count + 1]
    return refs, refs - (starts[:count] + delays[:count])


def up_reading_times(waves, refs, period):
    """When UP holds the decision on the pair whose REF edge is at each of `refs`.

    The UP flop takes the hold latch on the first falling CK edge after REF and
    keeps it until the next falling edge; it is read half a period after the
    first, at the rising CK edge where the controller's synchroniser takes it.
    NaN where that instant lies past the end of the file.
    """
    falls = waves.falling_edges("ck")
    index = np.searchsorted(falls, refs, side="right")
    times = np.full(len(refs), np.nan)
    inside = index < len(falls)
    times[inside] = falls[index[inside]] + period / 2
    times[times > waves.time[-1]] = np.nan
    return times


def measure_step(folder, vdd=None):
    """Figures of the `step` bench (file step.txt, with vdd, up and code columns), yielded
    as (name, value). Every figure but out_before_step reads the cycles from the start
    of the first supply edge to the end of the run.

    slips              cycles with a slip: a wrong decision on the cycle's pair of
                       edges, or D outside 0.5 T .. 1.5 T, or both (counted once).
    wrong_decisions    pairs n (FB = PHI8 edge n, REF = PHI0 edge n+1) whose UP
                       disagrees with the sign of REF - FB (UP = 1 for FB first,
                       the line short), among those judged.
    out_of_range       cycles whose D lies outside 0.5 T .. 1.5 T.
    decisions_judged   pairs with |REF - FB| above the offset budget plus the margin
                       (15 + 15 ps); closer pairs may go either way and are not read.
    out_before_step    cycles outside 0.5 T .. 1.5 T before the step starts, judged by
                       no row: the bench's first cycles run at code 0 until `load`
                       presets the register, and at ff_cold D(0) is under T/2
                       (docs/notes/step-slips.md).
    recovery_cycles    for each supply edge, cycles from its start until
                       |D - T| <= 150 ps and stays so until the next edge starts
                       (or the run ends); the larger of the two. If an edge never
                       recovers, its count is its span's cycles + 1.
    step_error_max_ps  largest |D - T|.
    phi0_period_change_max_ps
                       largest |PHI0 edge n+1 - PHI0 edge n - T|: how far REF - FB
                       strays from T - D_n.
    code_min, code_max the register's range.

    A decision is judged against its own pair's spacing, REF - FB, not against
    T - D_n: that is the pair the detector is given, and while the supply moves the
    lead-in stage changes PHI0's period, so T - D_n can ask for one sign while the
    edges show the other. A UP that disagrees with its own pair is then the
    detector's fault (a wrong pair of edges, or a wrong decision), not the loop's.
    """
    waves = Waves(Path(folder) / "step.txt", ["ck", "phi0", "phi8", "vdd", "up", "code"], vdd)
    period = clock_period(waves.rising_edges("ck"))
    phi0_rises = waves.rising_edges("phi0")
    starts, delays = line_delays(phi0_rises, waves.rising_edges("phi8"))
    first, second = supply_edges(waves.time, waves.column("vdd"))

    stepped = starts >= first   # the cycles from the first supply edge's start: the span the rows read
    out = (delays < 0.5 * period) | (delays > 1.5 * period)

    # decisions
    refs, spacing = pair_spacings(phi0_rises, starts, delays)
    readings = up_reading_times(waves, refs, period)
    judged = np.nonzero(stepped[:len(refs)] & (np.abs(spacing) > DETECTOR_OFFSET + DECISION_MARGIN)
                        & np.isfinite(readings))[0]
    if len(judged) == 0:
        raise MeasureError(f"{waves.name}: no phase-detector decision from the supply step on has |REF - FB|"
                           f" above {(DETECTOR_OFFSET + DECISION_MARGIN) * 1e12:.0f} ps to be judged by")
    up = np.zeros(len(starts), dtype=int)
    up[judged] = waves.logic_at("up", readings[judged])
    wrong = np.zeros(len(starts), dtype=bool)
    wrong[judged] = up[judged] != (spacing[judged] > 0)
    for n in np.nonzero(wrong)[0]:
        note(f"{waves.name}: wrong decision on PHI8 edge at {(starts[n] + delays[n]) * 1e9:.3f} ns against PHI0"
             f" edge at {refs[n] * 1e9:.3f} ns (REF - FB {spacing[n] * 1e12:.1f} ps): UP reads {up[n]}"
             f" at {readings[n] * 1e9:.3f} ns")

    yield "slips", int(np.sum((out | wrong)[stepped]))
    yield "wrong_decisions", int(np.sum(wrong[stepped]))
    yield "out_of_range", int(np.sum(out[stepped]))
    yield "decisions_judged", len(judged)
    yield "out_before_step", int(np.sum(out[~stepped]))

    worst = 0
    for begin, end in ((first, second), (second, np.inf)):
        span = int(np.sum((starts >= begin) & (starts < end)))
        cycles = recovery(starts, delays, period, begin, end)
        if cycles is None:
            note(f"{waves.name}: no recovery after the supply edge at {begin * 1e9:.3f} ns")
            cycles = span + 1
        worst = max(worst, cycles)
    yield "recovery_cycles", worst

    disturbed = delays[stepped]
    if len(disturbed) == 0:
        raise MeasureError(f"{waves.name}: no cycle after the supply step starts")
    yield "step_error_max_ps", float(np.max(np.abs(disturbed - period)) * 1e12)

    periods = (refs - starts[:len(refs)])[stepped[:len(refs)]]
    if len(periods) == 0:
        raise MeasureError(f"{waves.name}: no PHI0 period after the supply step starts")
    yield "phi0_period_change_max_ps", float(np.max(np.abs(periods - period)) * 1e12)

    codes = cycle_codes(waves, starts[stepped], period)
    yield "code_min", int(np.min(codes))
    yield "code_max", int(np.max(codes))


# ---- bench: dnl ----------------------------------------------------------------

def bin_widths(waves, skip=0):
    """The eight code bins of each cycle, averaged over the cycles of the file.

    Bin i (i = 0..6) is tap i+1 - tap i; bin 7 is the next PHI0 edge - tap 7.
    Tap edges are counted from the start of the file, those before the first
    PHI0 edge dropped; a cycle counts when all its taps and the next PHI0 edge
    are in the file. The first `skip` cycles are left out (a trim run's first
    cycle starts from the operating point). Every bin must be positive.
    """
    taps = [waves.rising_edges(name) for name in TAP_COLUMNS]
    if len(taps[0]) < 2:
        raise MeasureError(f"{waves.name}: phi0 has fewer than two rising edges")
    taps = [taps[0]] + [edges[edges >= taps[0][0]] for edges in taps[1:]]
    cycles = min([len(taps[0]) - 1] + [len(edges) for edges in taps[1:]])
    if cycles < 1:
        raise MeasureError(f"{waves.name}: no whole cycle of tap edges")
    if cycles <= skip:
        raise MeasureError(f"{waves.name}: {cycles} whole cycles of tap edges; more than {skip} needed")
    times = np.array([edges[skip:cycles] for edges in taps] + [taps[0][skip + 1:cycles + 1]])
    widths = np.diff(times, axis=0)
    if np.any(widths <= 0):
        raise MeasureError(f"{waves.name}: tap edges out of order")
    return widths.mean(axis=1)


def dnl_of_file(path, vdd):
    """(largest |bin/LSB - 1| over the 8 bins, |wrap bin/LSB - 1|) of one file."""
    waves = Waves(path, ["ck", *TAP_COLUMNS], vdd)
    lsb = clock_period(waves.rising_edges("ck")) / BITS
    dnl = bin_widths(waves, skip=1) / lsb - 1
    return float(np.max(np.abs(dnl))), float(abs(dnl[-1]))


def trim_codes(folder):
    """(lo, hi) from the trim search's trim.txt: lo is the highest code whose phase-detector decision was
    UP = 1 (line short), hi = lo + 1 the lowest with UP = 0: the two codes of the locked limit cycle.

    trim.txt is one line of names (trim_lo trim_hi trim_runs; wrdata may repeat the first as its scale)
    and one line of values. Fails on a missing or garbled file, and when the search did not bracket the
    lock (lo = -1: D(0) above one period; hi = 41: D(40) below it; hi - lo != 1: the run limit).
    """
    path = Path(folder) / "trim.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MeasureError(f"{path}: not one line of names and one of values")
    found = {}
    for name, word in zip(lines[0], lines[1]):
        try:
            value = float(word)
        except ValueError:
            value = np.nan
        if not np.isfinite(value):
            raise MeasureError(f"{path}: garbled value {word!r}")
        name = column_name(name)
        if found.get(name, value) != value:
            raise MeasureError(f"{path}: two different values named {name}")
        found[name] = value
    if not {"trim_lo", "trim_hi"} <= set(found):
        raise MeasureError(f"{path}: no trim_lo and trim_hi")
    lo, hi = found["trim_lo"], found["trim_hi"]
    if lo != int(lo) or hi != int(hi) or not (0 <= lo < hi <= 40) or hi - lo != 1:
        raise MeasureError(f"{path}: the trim search did not bracket the lock (lo = {lo:g}, hi = {hi:g})")
    return int(lo), int(hi)


def measure_dnl(folder, vdd=None):
    """Figures of the `dnl` bench, yielded as (name, value): the trim search's two codes of the limit cycle
    (trim.txt, see trim_codes) and their tap waveforms (trim_c<lo>.txt, trim_c<hi>.txt; the files of the
    search's other codes are not read).

    trim_lo, trim_hi      the two codes.

    dnl_a_lsb, dnl_b_lsb  largest |bin/LSB - 1| over the 8 bins at the lower (a) and upper (b) code.
    dnl_lsb               the worse of the two.
    wrap_bin_lsb          the worse |wrap bin/LSB - 1| (tap 7 to the next PHI0).
    """
    lo, hi = trim_codes(folder)
    yield "trim_lo", lo
    yield "trim_hi", hi
    dnl_a, wrap_a = dnl_of_file(Path(folder) / f"trim_c{lo}.txt", vdd)
    dnl_b, wrap_b = dnl_of_file(Path(folder) / f"trim_c{hi}.txt", vdd)
    yield "dnl_lsb", max(dnl_a, dnl_b)
    yield "dnl_a_lsb", dnl_a
    yield "dnl_b_lsb", dnl_b
    yield "wrap_bin_lsb", max(wrap_a, wrap_b)


# ---- bench: line ---------------------------------------------------------------

def read_line_table(path):
    """D(code) in ns for codes 0..40, from a file with columns code and d_ns."""
    columns = read_table(path)
    for name in ("code", "d_ns"):
        if name not in columns:
            raise MeasureError(f"{Path(path).name}: column {name} missing")
    codes = np.rint(columns["code"])
    if np.any(np.abs(columns["code"] - codes) > 0.01):
        raise MeasureError(f"{Path(path).name}: a code that is not an integer")
    if sorted(codes.astype(int).tolist()) != list(range(CODES)):
        raise MeasureError(f"{Path(path).name}: codes are not 0..40, each once")
    delays = np.empty(CODES)
    delays[codes.astype(int)] = columns["d_ns"]
    if np.any(delays <= 0):
        raise MeasureError(f"{Path(path).name}: a line delay that is not positive")
    return delays


def measure_line(folder, period_ns=4.0):
    """Figures of the `line` bench (file line.txt: code, d_ns), yielded as (name, value).

    d0_ns, d40_ns  D at codes 0 and 40.
    max_step_ps    largest |D(c+1) - D(c)|.
    lock_code      the code whose D is nearest T.
    lock_step_ps   largest |D(c+1) - D(c)| among the steps with c or c+1 within
                   2 codes of lock_code. If D never reaches T, lock_code is the
                   code nearest T all the same, and a note says so.
    """
    path = Path(folder) / "line.txt"
    delays = read_line_table(path)
    steps = np.abs(np.diff(delays)) * 1e3
    lock_code = int(np.argmin(np.abs(delays - period_ns)))
    if not delays.min() <= period_ns <= delays.max():
        note(f"{path.name}: D never reaches T = {period_ns} ns;"
             f" lock_step_ps is taken around code {lock_code}, nearest T")
    low = max(0, lock_code - LINE_NEAR_LOCK - 1)
    high = min(CODES - 2, lock_code + LINE_NEAR_LOCK)
    yield "d0_ns", float(delays[0])
    yield "d40_ns", float(delays[-1])
    yield "max_step_ps", float(steps.max())
    yield "lock_code", lock_code
    yield "lock_step_ps", float(steps[low:high + 1].max())


# ---- command line --------------------------------------------------------------

BENCHES = {
    "lock": lambda args: measure_lock(args.folder, args.vdd, args.latency,
                                      16 if args.edges is None else args.edges),
    "codes": lambda args: measure_codes(args.folder, args.vdd, args.latency,
                                        64 if args.edges is None else args.edges),
    "step": lambda args: measure_step(args.folder, args.vdd),
    "dnl": lambda args: measure_dnl(args.folder, args.vdd),
    "line": lambda args: measure_line(args.folder, args.period_ns),
}


def format_value(value):
    """A figure as a plain number: integers as they are, floats to 6 significant
    digits in positional notation."""
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if not np.isfinite(value):
        raise MeasureError(f"figure is {value}")
    return np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="-")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bittap.measure",
                                     description="Figures of a bittap bench from its saved waveforms.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", type=Path, help="the folder the deck wrote its files in")
    parser.add_argument("--vdd", type=float, default=None,
                        help="supply for the logic threshold when a file has no vdd column"
                             " (default: the largest value of ck)")
    parser.add_argument("--latency", type=int, default=2,
                        help="cycles from a word's sample cycle to the rising CK edge after which"
                             " it is valid (default 2)")
    parser.add_argument("--edges", type=int, default=None,
                        help="in_src edges expected: lock, rising edges after lock (default 16);"
                             " codes, rising and falling edges of the sweep (default 64)")
    parser.add_argument("--period-ns", type=float, default=4.0,
                        help="clock period for the line bench (default 4.0)")
    args = parser.parse_args(argv)
    if args.latency < 0:
        parser.error("--latency must not be negative")
    if args.edges is not None and args.edges < 1:
        parser.error("--edges must be at least 1")
    try:
        for name, value in BENCHES[args.bench](args):
            print(f"{name} = {format_value(value)}", flush=True)
    except MeasureError as error:
        print(f"bittap.measure {args.bench}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
