import json
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import march_patterns as march  # noqa: E402
import march_post  # noqa: E402
import march_summary  # noqa: E402

VDD = 0.6


def test_operation_count():
    sequence = march.operations()
    assert len(sequence) == 640
    assert sum(kind == "read" for _, _, kind, _ in sequence) == 320
    assert sum(kind == "write" for _, _, kind, _ in sequence) == 320


def test_element_sizes():
    counts = {}
    for element, _, _, _ in march.operations():
        counts[element] = counts.get(element, 0) + 1
    assert counts == {"M0": 64, "M1": 128, "M2": 128, "M3": 128, "M4": 128, "M5": 64}


def test_address_order():
    sequence = march.operations()
    for element, order in [("M0", "up"), ("M1", "up"), ("M2", "up"), ("M3", "down"), ("M4", "down"),
                           ("M5", "up")]:
        words = [word for name, word, kind, _ in sequence if name == element and (kind == "read" or element == "M0")]
        assert words == (list(range(64)) if order == "up" else list(range(63, -1, -1)))


def test_operations_of_a_word():
    sequence = march.operations()
    assert sequence[0] == ("M0", 0, "write", 0)
    assert sequence[64:66] == [("M1", 0, "read", 0), ("M1", 0, "write", 1)]
    assert sequence[192:194] == [("M2", 0, "read", 1), ("M2", 0, "write", 0)]
    assert sequence[320:322] == [("M3", 63, "read", 0), ("M3", 63, "write", 1)]
    assert sequence[448:450] == [("M4", 63, "read", 1), ("M4", 63, "write", 0)]
    assert sequence[576] == ("M5", 0, "read", 0)
    assert sequence[-1] == ("M5", 63, "read", 0)


def test_word_address():
    # A[1:0] is the column select and A[5:2] the row; bit i sits in physical column 4i + select
    assert march.word_cells(0) == [(0, 0), (0, 4), (0, 8), (0, 12)]
    assert march.word_cells(6) == [(1, 2), (1, 6), (1, 10), (1, 14)]
    assert march.word_cells(63) == [(15, 3), (15, 7), (15, 11), (15, 15)]
    assert all(march.cell_word(*cell) == word for word in range(64) for cell in march.word_cells(word))
    assert len({cell for word in range(64) for cell in march.word_cells(word)}) == 256


def test_default_segments():
    bounds = march.segments()
    assert len(bounds) == 20
    assert bounds[0] == (0, 32) and bounds[-1] == (608, 640)
    assert all(end - start == 32 for start, end in bounds)
    assert all(bounds[index][1] == bounds[index + 1][0] for index in range(len(bounds) - 1))


@pytest.mark.parametrize("length", [4, 7, 32, 50, 640])
def test_segments_stay_within_an_element(length):
    sequence = march.operations()
    bounds = march.segments(length)
    assert bounds[0][0] == 0 and bounds[-1][1] == 640
    for start, end in bounds:
        assert 0 < end - start <= length
        assert len({sequence[index][0] for index in range(start, end)}) == 1


def test_state_before_each_segment():
    starts = {start: march.words_before(start) for start, _ in march.segments()}
    assert starts[0] == [1] * 64
    assert starts[32] == [0] * 32 + [1] * 32
    assert starts[64] == [0] * 64
    assert starts[96] == [1] * 16 + [0] * 48
    assert starts[192] == [1] * 64
    assert starts[256] == [0] * 32 + [1] * 32
    assert starts[320] == [0] * 64
    assert starts[352] == [0] * 48 + [1] * 16
    assert starts[448] == [1] * 64
    assert starts[512] == [1] * 32 + [0] * 32
    assert starts[576] == [0] * 64
    assert march.words_before(640) == [0] * 64


def test_cell_values_follow_the_words():
    words = [word % 2 for word in range(64)]
    values = march.cell_values(words)
    assert len(values) == 256
    assert values[(0, 0)] == 0 and values[(0, 1)] == 1 and values[(0, 5)] == 1 and values[(3, 14)] == 0


def test_expected_reads():
    reads = march.expected_reads((64, 96))
    assert len(reads) == 16
    assert reads[0] == (1, 64, "M1", 0, 0)
    assert reads[1] == (3, 66, "M1", 1, 0)
    assert [read[4] for read in march.expected_reads((192, 224))] == [1] * 16
    assert [read[3] for read in march.expected_reads((320, 352))] == list(range(63, 47, -1))
    assert [read[4] for read in march.expected_reads((448, 480))] == [1] * 16
    assert march.expected_reads((0, 32)) == []
    assert len(march.expected_reads((608, 640))) == 32


def test_reads_match_the_fault_free_state():
    # every expected read equals the value that the march left in that word
    for start, end in march.segments():
        for cycle, operation, element, word, value in march.expected_reads((start, end)):
            assert march.words_before(operation)[word] == value


def test_segment_cycles():
    cycles = march.segment_cycles((64, 68))
    assert cycles == [("idle", 0, 0, 0), ("read", 0, 0, 0), ("write", 0, 0, 1),
                      ("read", 0, 1, 0), ("write", 0, 1, 1), ("idle", 0, 0, 0)]
    assert march.segment_cycles((330, 332))[1:3] == [("read", 14, 2, 0), ("write", 14, 2, 1)]


# POST SCRIPT CHECKS


def plot_of(bounds, words_at_end, q_high=()):
    """Two-point waveforms: every cell at its end value, Q high only at the listed (cycle, bit) samples."""
    stop = len(march.segment_cycles(bounds)) * 500e-9
    time = np.linspace(0.0, stop, int(stop / 50e-9) + 1)
    vectors = {"time": time}
    for bit in range(4):
        level = np.zeros_like(time)
        for cycle, high_bit in q_high:
            if high_bit == bit:
                at = (cycle + 1) * 500e-9 + 150e-9
                level[np.abs(time - at) < 60e-9] = VDD
        vectors[f"v(q{bit})"] = level
    for (row, column), value in march.cell_values(words_at_end).items():
        vectors[f"v(xarray.xr{row}c{column}_q)"] = np.full_like(time, VDD * value)
    return {"plotname": "Transient Analysis", "vectors": vectors}


def test_reads_checked_bit_by_bit():
    bounds = (64, 68)
    plot = plot_of(bounds, march.words_before(68), q_high=[(3, 2)])
    reads = march_post.check_reads(plot, bounds, VDD)
    assert [read["ok"] for read in reads] == [True, False]
    assert reads[1]["word"] == 1 and reads[1]["read"] == [0, 0, 1, 0]


def test_reads_of_ones():
    bounds = (192, 196)
    plot = plot_of(bounds, march.words_before(196), q_high=[(1, bit) for bit in range(4)])
    reads = march_post.check_reads(plot, bounds, VDD)
    assert [read["ok"] for read in reads] == [True, False]


def test_cells_checked_at_the_end():
    bounds = (64, 68)
    words = march.words_before(68)
    assert march_post.check_cells(plot_of(bounds, words), bounds, VDD) == []
    words[1] = 0
    wrong = march_post.check_cells(plot_of(bounds, words), bounds, VDD)
    assert [(cell["row"], cell["column"], cell["word"]) for cell in wrong] == [(0, 1, 1), (0, 5, 1), (0, 9, 1), (0, 13, 1)]


def test_short_run_is_not_checked():
    bounds = (64, 68)
    plot = plot_of(bounds, march.words_before(68))
    keep = plot["vectors"]["time"] < 2e-6
    plot["vectors"] = {name: values[keep] for name, values in plot["vectors"].items()}
    with pytest.raises(SystemExit):
        march_post.check_cells(plot, bounds, VDD)


# SUMMARY

def write_segment(folder, name, exit_status, run_log=None, post_log=None, result=None):
    run = folder / name / "spec" / name / "typical"
    run.mkdir(parents=True)
    (folder / f"{name}.exit").write_text(f"{exit_status}\n")
    (folder / f"{name}.time").write_text("Command exited with non-zero status 1\n100.5 1.5 102.0\n")
    if run_log is not None:
        (run / "run.log").write_text(run_log)
    if post_log is not None:
        (run / "post.log").write_text(post_log)
    if result is not None:
        (run / "march.json").write_text(json.dumps(result))


def test_summary_outcomes(tmp_path):
    read = {"operation": 64, "element": "M1", "word": 0, "expected": 0, "read": [0, 0, 0, 0], "ok": True}
    write_segment(tmp_path, "seg00", 0, run_log="done\n", post_log="reads = 1\n",
                  result={"reads": [read], "cells_wrong": []})
    write_segment(tmp_path, "seg01", 1, run_log="doAnalyses: TRAN:  Timestep too small; time = 1.75236e-06, "
                  "timestep = 2.5e-20: trouble with node \"clk\"\n")
    write_segment(tmp_path, "seg02", 1, run_log="done\n", post_log="preload did not take in 3 of 256 cells\n")
    write_segment(tmp_path, "seg03", 0, run_log="done\n", post_log="reads = 1\n",
                  result={"reads": [dict(read, word=5, ok=False, read=[1, 0, 0, 0])],
                          "cells_wrong": [{"row": 3, "column": 2, "word": 14, "expected": 1, "level": 0.01}]})
    entries = [("seg00", 64, 96), ("seg01", 96, 128), ("seg02", 192, 224), ("seg03", 320, 352)]
    outcomes = [march_summary.segment_outcome(tmp_path, {"name": name, "first": first, "end": end})
                for name, first, end in entries]

    assert [outcome["status"] for outcome in outcomes] == ["finished", "stopped", "failed", "finished"]
    assert "operation 98 (read of word 17)" in outcomes[1]["reason"]
    assert "preload did not take" in outcomes[2]["reason"]
    assert outcomes[0]["times"] == (100.5, 1.5, 102.0)

    verdicts = {verdict["element"]: verdict for verdict in march_summary.element_verdicts(outcomes)}
    assert verdicts["M1"]["verdict"] == "no verdict" and verdicts["M1"]["missing"] == [(96, 127)]
    assert verdicts["M2"]["verdict"] == "no verdict"
    assert verdicts["M3"]["verdict"] == "fail" and verdicts["M3"]["words"] == [5, 14]
    assert verdicts["M0"]["verdict"] == "no verdict" and verdicts["M5"]["verdict"] == "no verdict"


def test_missing_run_is_a_failure(tmp_path):
    outcome = march_summary.segment_outcome(tmp_path, {"name": "seg00", "first": 0, "end": 32})
    assert outcome["status"] == "failed" and outcome["times"] is None
