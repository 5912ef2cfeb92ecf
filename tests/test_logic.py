# ============================================================================
# test_logic.py   logic bench records, figures and expected outcomes
# ============================================================================
import pytest

from benches.logic import checks, results
from benches.logic.results import BenchError

# ----------------------------------------------------------------------------
# Figure lines
# ----------------------------------------------------------------------------


def test_figures_read_by_name():
    text = "unknown output bit 3\nchecked_cycles = 533\nunknown_outputs = 2\n"
    assert results.read_figures(text, ["unknown_outputs", "checked_cycles"]) == {
        "unknown_outputs": 2, "checked_cycles": 533}


def test_figure_missing_fails():
    with pytest.raises(BenchError, match="unknown_outputs"):
        results.read_figures("checked_cycles = 533\n", ["unknown_outputs", "checked_cycles"])


def test_figure_garbled_fails():
    with pytest.raises(BenchError, match="whole number"):
        results.read_figures("unknown_outputs = x\n", ["unknown_outputs"])
    with pytest.raises(BenchError, match="whole number"):
        results.read_figures("unknown_outputs = 1.5\n", ["unknown_outputs"])


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        results.read_figures("unknown_outputs = 0\nunknown_outputs = 0\n", ["unknown_outputs"])


# ----------------------------------------------------------------------------
# Case records
# ----------------------------------------------------------------------------


def test_records_count_failures_and_missing_cases(tmp_path):
    path = tmp_path / "records.jsonl"
    results.write_record(path, "cold", True, "band 9")
    results.write_record(path, "slip", False, "no FALSELOCK")
    outcomes = results.read_records(path, ["cold", "slip", "stuck"])
    assert outcomes["cold"] == (True, "band 9")
    assert outcomes["slip"] == (False, "no FALSELOCK")
    assert outcomes["stuck"] == (False, "did not run")
    assert results.failures(outcomes) == 2


def test_records_missing_file_fails_every_case(tmp_path):
    outcomes = results.read_records(tmp_path / "none.jsonl", ["cold", "slip"])
    assert results.failures(outcomes) == 2


def test_records_garbled_or_unplanned_fail(tmp_path):
    path = tmp_path / "records.jsonl"
    path.write_text('{"case": "cold", "passed": true\n')
    with pytest.raises(BenchError, match="not a case record"):
        results.read_records(path, ["cold"])
    path.write_text('{"case": "other", "passed": true, "detail": ""}\n')
    with pytest.raises(BenchError, match="not one of the bench cases"):
        results.read_records(path, ["cold"])
    path.write_text('{"case": "cold", "passed": "yes", "detail": ""}\n')
    with pytest.raises(BenchError, match="no pass or fail"):
        results.read_records(path, ["cold"])


def test_record_twice_fails(tmp_path):
    path = tmp_path / "records.jsonl"
    results.write_record(path, "cold", True, "")
    results.write_record(path, "cold", False, "")
    with pytest.raises(BenchError, match="twice"):
        results.read_records(path, ["cold"])


# ----------------------------------------------------------------------------
# Register fields
# ----------------------------------------------------------------------------


def test_status_fields_known_word():
    fields = checks.status_fields(0b10_0001_0101)
    assert fields["LOCKED"] == 1 and fields["CALDONE"] == 1 and fields["FALSELOCK"] == 1
    assert fields["DUTYHI"] == 0 and fields["OUTRANGE"] == 1
    assert fields["LOSTLOCK"] == 0 and fields["CALFAIL"] == 0
    assert checks.status_fields(1 << 10)["STANDBY"] == 1 and fields["STANDBY"] == 0


def test_status_unused_bits_or_bad_word_fail():
    with pytest.raises(ValueError, match="unused"):
        checks.status_fields(1 << 12)
    with pytest.raises(ValueError):
        checks.status_fields(0x10000)
    with pytest.raises(ValueError):
        checks.status_fields(None)


def test_ctrl_word():
    assert checks.ctrl_word(ENABLE=1, BANDOVR=1) == 0x9
    assert checks.ctrl_word(ENABLE=1, SELFTEST=1) == 0x5
    assert checks.ctrl_word(ENABLE=1, STANDBY=1) == 0x11
    with pytest.raises(ValueError):
        checks.ctrl_word(ENABLED=1)


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------


def monotone(last_early):
    return [band <= last_early for band in range(checks.BANDS)]


def test_search_keeps_longest_early_band():
    band, end, trials = checks.search_outcome(monotone(9))
    assert band == 9 and not end
    assert trials == [8, 12, 10, 9]


def test_search_tests_band_zero():
    assert checks.search_outcome(monotone(0)) == (0, False, [8, 4, 2, 1, 0])
    assert checks.search_outcome(monotone(-1)) == (0, True, [8, 4, 2, 1, 0])


def test_search_end_band_fifteen():
    assert checks.search_outcome(monotone(15)) == (15, True, [8, 12, 14, 15])
    assert checks.search_outcome(monotone(14)) == (14, False, [8, 12, 14, 15])


def test_search_wrong_length_fails():
    with pytest.raises(ValueError):
        checks.search_outcome([True] * 15)


# ----------------------------------------------------------------------------
# Moving synchroniser
# ----------------------------------------------------------------------------


def square(cycles, half=2):
    return [(cycle // half) % 2 for cycle in range(cycles)]


def rises(levels):
    return [n for n in range(1, len(levels)) if levels[n] and not levels[n - 1]]


def test_mover_moves_edges_by_at_most_one_cycle():
    source = square(400)
    mover = checks.EdgeMover(seed=7)
    moved = [mover(level) for level in source]
    original, shifted = rises(source), rises(moved)
    assert len(shifted) == len(original)
    delays = [late - early for late, early in zip(shifted, original)]
    assert set(delays) == {0, 1}
    assert 0.3 < mover.moved / mover.edges < 0.7


def test_mover_keeps_one_cycle_pulses():
    source = [0, 1, 0, 0, 1, 0, 0, 0, 1, 1, 0] * 20
    for seed in range(5):
        mover = checks.EdgeMover(seed=seed)
        moved = [mover(level) for level in source]
        assert len(rises(moved)) == len(rises(source))


def test_mover_fixed_seed_repeats():
    source = square(100)
    one, two = checks.EdgeMover(seed=3), checks.EdgeMover(seed=3)
    assert [one(level) for level in source] == [two(level) for level in source]


# ----------------------------------------------------------------------------
# Level histories and control traces
# ----------------------------------------------------------------------------


def test_first_difference():
    reference = [(1, 0), (1, 1), (0, 0)]
    assert checks.first_difference(list(reference), reference) is None
    assert checks.first_difference([(1, 0), (1, 0), (0, 0)], reference) == 1
    assert checks.first_difference(reference[:2], reference) == 2
    assert checks.first_difference(reference + [(0, 0)], reference) == 3


def test_trailing_run():
    assert checks.trailing_run([1, 1, 0, 1, 1, 1]) == 3
    assert checks.trailing_run([1, 1, 1, 0]) == 0
    assert checks.trailing_run([1, 1]) == 2
    assert checks.trailing_run([]) == 0


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

def test_listed_misses_read_with_reasons(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# known\ncase_b   the line reaches it\n\n")
    assert results.read_misses(path, ["case_a", "case_b"]) == {"case_b": "the line reaches it"}


def test_listed_miss_counted_apart():
    outcomes = {"case_a": (False, "x"), "case_b": (False, "y"), "case_c": (True, "z")}
    misses = {"case_b": "reason"}
    assert results.failures(outcomes, misses) == 1
    assert results.listed_failures(outcomes, misses) == 1
    assert results.failures(outcomes) == 2
    passing = {"case_a": (True, ""), "case_b": (True, "")}
    assert results.listed_failures(passing, misses) == 0


@pytest.mark.parametrize("text, message", [
    ("case_b\n", "needs a case and a reason"),
    ("case_x   no such case\n", "not one of the bench cases"),
    ("case_b  one\ncase_b  two\n", "listed twice"),
])
def test_listed_misses_garbled_fail(tmp_path, text, message):
    path = tmp_path / "misses.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        results.read_misses(path, ["case_a", "case_b"])


def test_listed_misses_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        results.read_misses(tmp_path / "none.txt", ["case_a"])
