"""Tests of bittap.plot_lock (the generator of docs/lock_tt.png) on synthetic lock.txt files."""

import struct
import subprocess
import sys

import numpy as np
import pytest

from bittap import MeasureError
from bittap.measure import measure_lock
from bittap.plot_lock import find_lock_file, lock_traces, main
from synthetic import CYCLES, LOCK_CYCLE, PS, RELEASE_CYCLE, ROOT, T, lock_codes, lock_delays, write_lock

FIRST_AFTER_RELEASE = RELEASE_CYCLE + 1   # rst_n rises within cycle 6: cycle 7 is counted as 0


def png_size(path):
    """(width, height) from a PNG's IHDR chunk."""
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n" and head[12:16] == b"IHDR"
    return struct.unpack(">II", head[16:24])


def run_folders(root, *names, content="stub"):
    """Sign-off-like run folders root/<bench>/<point>, each with a file: a synthetic lock.txt
    ('lock'), a lock.txt that only the search looks at ('stub'), or another bench's trim.txt."""
    for name in names:
        folder = root / name
        folder.mkdir(parents=True, exist_ok=True)
        if content == "lock":
            write_lock(folder)
        elif content == "stub":
            (folder / "lock.txt").write_text(" time ck\n")
        else:
            (folder / "trim.txt").write_text(" trim_lo trim_hi trim_runs\n 22 23 4\n")
    return root


# ---- finding the file ------------------------------------------------------------

def test_finds_the_one_tt_lock_file_among_corners_and_other_benches(tmp_path):
    run_folders(tmp_path, "lock/ss_hot", "lock/ss_cold", "lock/ff_cold", "lock/tt", "lock_d45/ff_cold",
                "xtt/ss_hot")
    run_folders(tmp_path, "dnl/tt", "dnl/tt_sample_1", content="other")
    assert find_lock_file(tmp_path) == tmp_path / "lock" / "tt" / "lock.txt"


def test_a_folder_name_must_start_with_tt(tmp_path):
    run_folders(tmp_path, "lock/ff_cold", "lock/stt")
    with pytest.raises(MeasureError, match="0 lock.txt files"):
        find_lock_file(tmp_path)


def test_two_tt_lock_files_fail_and_are_named(tmp_path):
    run_folders(tmp_path, "lock/tt", "lock_d45/tt")
    with pytest.raises(MeasureError, match="2 lock.txt files") as caught:
        find_lock_file(tmp_path)
    assert "lock_d45" in str(caught.value) and str(tmp_path / "lock" / "tt") in str(caught.value)


def test_the_file_itself_is_accepted_whatever_its_folder(tmp_path):
    path = write_lock(tmp_path / "elsewhere")
    assert find_lock_file(path) == path


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file or folder"):
        find_lock_file(tmp_path / "nothing")


# ---- what is plotted -------------------------------------------------------------

def test_traces_count_cycles_from_the_reset_release(tmp_path):
    path = write_lock(tmp_path)
    traces = lock_traces(path)
    delays = lock_delays()
    assert traces["period_ns"] == pytest.approx(4.0, abs=1e-6)
    assert traces["cycle"][0] == -FIRST_AFTER_RELEASE
    assert np.array_equal(traces["cycle"], np.arange(CYCLES) - FIRST_AFTER_RELEASE)
    assert traces["delay_ns"] == pytest.approx(delays * 1e9, abs=1e-6)
    assert np.array_equal(traces["code"], lock_codes()[:len(traces["code"])])
    assert len(traces["code"]) >= CYCLES - 1
    assert traces["locked"] == LOCK_CYCLE - FIRST_AFTER_RELEASE


def test_traces_agree_with_the_lock_bench_figures(tmp_path):
    path = write_lock(tmp_path)
    traces = lock_traces(path)
    got = dict(measure_lock(tmp_path))
    assert traces["locked"] == got["lock_cycles"]
    assert np.mean(traces["delay_ns"][-32:]) / traces["period_ns"] == pytest.approx(got["delay_periods"])


def test_traces_when_the_line_never_locks(tmp_path):
    delays = lock_delays()
    delays[-1] = T + 200 * PS
    traces = lock_traces(write_lock(tmp_path, delays=delays))
    assert traces["locked"] is None


@pytest.mark.parametrize("column", ["v(phi8)", "rst_n", "code"])
def test_traces_fail_on_a_missing_column(tmp_path, column):
    with pytest.raises(MeasureError, match="missing"):
        lock_traces(write_lock(tmp_path, drop=[column]))


# ---- the command -----------------------------------------------------------------

def run_plot(*args):
    return subprocess.run([sys.executable, "-m", "bittap.plot_lock", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_writes_a_small_png_of_900_by_600(tmp_path):
    run_folders(tmp_path / "spec", "lock/tt", content="lock")
    run_folders(tmp_path / "spec", "lock/ss_hot")
    out = tmp_path / "lock_tt.png"
    result = run_plot(tmp_path / "spec", out)
    assert result.returncode == 0, result.stderr
    assert png_size(out) == (900, 600)
    assert out.stat().st_size < 150_000


def test_main_draws_a_run_that_never_locks(tmp_path):
    delays = lock_delays()
    delays[-1] = T + 200 * PS
    write_lock(tmp_path / "tt", delays=delays)
    out = tmp_path / "never.png"
    assert main([str(tmp_path), str(out)]) == 0
    assert png_size(out) == (900, 600)


@pytest.mark.parametrize("damage", ["none", "two", "garbled", "out_folder", "not_png"])
def test_main_fails_plainly(tmp_path, damage, capsys):
    out = tmp_path / "out.png"
    if damage == "two":
        run_folders(tmp_path, "lock/tt", "lock/tt_vdd_1.7")
    elif damage == "garbled":
        path = write_lock(tmp_path / "lock" / "tt")
        lines = path.read_text().splitlines()
        lines[500] = lines[500].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "out_folder":
        run_folders(tmp_path, "lock/tt", content="lock")
        out = tmp_path / "no" / "out.png"
    elif damage == "not_png":
        run_folders(tmp_path, "lock/tt", content="lock")
        out = tmp_path / "out.svg"
    assert main([str(tmp_path), str(out)]) == 1
    assert capsys.readouterr().err.startswith("bittap.plot_lock: error:")
    assert not out.exists()


def test_command_fails_plainly_without_a_traceback(tmp_path):
    result = run_plot(tmp_path, tmp_path / "out.png")
    assert result.returncode == 1
    assert result.stderr.startswith("bittap.plot_lock: error:")
    assert "0 lock.txt files" in result.stderr and "Traceback" not in result.stderr


def test_command_needs_two_arguments(tmp_path):
    result = run_plot(tmp_path)
    assert result.returncode == 2
    assert "usage" in result.stderr
