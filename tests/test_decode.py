"""Tests of the first-transition decode (bittap.decode) against tests/cases/decode_cases.json."""

import json
from pathlib import Path

import numpy as np
import pytest

from bittap import MeasureError
from bittap.decode import BUBBLE, END, SHORT, decode, is_thermometric, word_bits

CASES_FILE = Path(__file__).parent / "cases" / "decode_cases.json"
CASES = json.loads(CASES_FILE.read_text())
PERIOD_NS = CASES["period_ns"]
GOOD = [case for case in CASES["cases"] if case["expect"] != "error"]
GARBLED = [case for case in CASES["cases"] if case["expect"] == "error"]


def sampled_words(pulses, cycles, flips=()):
    """Words of an ideal sampler: bit i of cycle c is 1 when IN is high at c*T + i*T/8."""
    words = []
    for cycle in range(cycles):
        taps = cycle * PERIOD_NS + np.arange(8) * PERIOD_NS / 8
        words.append([int(any(rise <= tap < fall for rise, fall in pulses)) for tap in taps])
    for cycle, bit in flips:
        words[cycle][bit] ^= 1
    return ["".join(map(str, word)) for word in words]


def test_case_file_has_every_kind():
    names = {case["name"] for case in CASES["cases"]}
    assert {f"long_bin{k}" for k in range(8)} <= names
    assert any(case.get("flips") for case in GOOD)
    assert len(GARBLED) >= 1


@pytest.mark.parametrize("case", [c for c in GOOD if "pulses_ns" in c], ids=lambda c: c["name"])
def test_case_words_follow_their_pulses(case):
    """The hand-written words of each case are what its pulses give (a check on the case file)."""
    words = sampled_words(case["pulses_ns"], len(case["words"]), case.get("flips", ()))
    assert words == case["words"]


@pytest.mark.parametrize("case", GOOD, ids=lambda c: c["name"])
def test_decode_case(case):
    edges = decode(case["words"], period=PERIOD_NS)
    assert len(edges) == len(case["expect"])
    for (time, flags), expected in zip(edges, case["expect"]):
        assert time == pytest.approx(expected["time_ns"], abs=1e-9)
        assert set(flags) == set(expected["flags"])


@pytest.mark.parametrize("case", GARBLED, ids=lambda c: c["name"])
def test_decode_garbled_fails(case):
    with pytest.raises(MeasureError):
        decode(case["words"], period=PERIOD_NS)


def test_decode_counts_cycles_from_first_cycle_in_periods():
    # bin 3 of cycle 1 of the list, which starts at cycle 10: (11 + 4/8 - 1/16) periods
    edges = decode(["00000000", "00001111", "11111111"], first_cycle=10)
    assert edges == [(pytest.approx(11.4375), ())]


def test_decode_flags_a_rise_cut_by_the_end_of_the_words():
    edges = decode(["00000000", "00000111"])
    assert edges == [(pytest.approx(1 + 5 / 8 - 1 / 16), (END,))]


def test_decode_accepts_integer_rows():
    rows = np.array([[0] * 8, [0, 0, 0, 0, 1, 1, 1, 1], [1] * 8])
    assert decode(rows, period=4.0) == [(pytest.approx(5.75), ())]


def test_first_transition_rule_differs_from_zero_count_rule():
    """DR-8: a 1 ns pulse 0.7 ns after PHI0 reads 00110000; counting its zeros
    would place it in bin 5 (4 LSB late); the decode places it in bin 1."""
    (time, flags), = decode(["00110000", "00000000"], period=4.0)
    zero_count_time = (6 - 0.5) * 0.5
    assert time == pytest.approx(0.75)
    assert (zero_count_time - time) / 0.5 == pytest.approx(4.0)
    assert flags == (SHORT,)


def test_lone_bubble_flag_only_near_the_rise():
    far = decode(["00000000", "00001111", "11111111", "11111111", "11111111", "11011111"])
    near = decode(["00000000", "00011011", "11111111"])
    assert far[0][1] == ()
    assert near[0][1] == (BUBBLE,)


@pytest.mark.parametrize("word, expected", [
    ("00000000", True), ("11111111", True), ("00011111", True), ("00000001", True),
    ("00011011", False), ("11100000", False), ("01000000", False), ("10000001", False),
])
def test_is_thermometric(word, expected):
    assert is_thermometric(word) is expected


@pytest.mark.parametrize("word", ["0000000", "000000000", "0000 000", [0, 1, 0, 1, 0, 1, 0], [0.0] * 8, None])
def test_word_bits_rejects_garbled_words(word):
    with pytest.raises(MeasureError):
        word_bits(word)
