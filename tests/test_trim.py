"""Known-answer tests of the sinker code search"""

import os
import sys

import pytest

from measure.errors import MeasureError
from measure.intercept import candidate_codes, choose_code, climb_codes, rank_codes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from trim_convergence import parse_trim_log  # noqa: E402

CODES = range(8)
# upper-level intercepts with 100, 011 and 101 best, all unequal
UPPER = {0: 1.9, 1: 2.4, 2: 3.1, 3: 5.6, 4: 7.2, 5: 4.8, 6: 0.7, 7: -1.3}


def shuffled(results):
    """The same intercepts with their keys in reverse order."""
    return {code: results[code] for code in sorted(results, reverse=True)}


# Ranking at the upper level
def test_ranking_is_best_first_in_both_orders():
    expected = [4, 3, 5, 2, 1, 0, 6, 7]
    assert rank_codes(UPPER, CODES) == expected
    assert rank_codes(shuffled(UPPER), reversed(CODES)) == expected
    print(f"ranking {' '.join(f'{code:03b}' for code in expected)}")


def test_ranking_follows_the_values_not_the_codes():
    swapped = {**UPPER, 4: UPPER[3], 3: UPPER[4]}
    assert rank_codes(swapped, CODES)[:2] == [3, 4]


def test_ranking_tie_keeps_the_lower_code():
    tied = {**UPPER, 5: UPPER[3]}
    assert rank_codes(tied, CODES)[:3] == [4, 3, 5]
    assert rank_codes(shuffled(tied), CODES)[:3] == [4, 3, 5]


def test_candidates_are_three_best_and_000():
    assert candidate_codes([4, 3, 5, 2, 1, 0, 6, 7]) == [4, 3, 5, 0]
    # 000 among the three best is run once
    assert candidate_codes([3, 0, 5, 2, 1, 4, 6, 7]) == [3, 0, 5]


@pytest.mark.parametrize("ranking", [[4, 3, 5, 2], [4, 3], [4, 3, 4, 0, 5]])
def test_candidates_refuse_a_bad_ranking(ranking):
    with pytest.raises(MeasureError):
        candidate_codes(ranking)


# Choice among the candidates
def test_choice_is_the_highest_two_level_intercept_in_both_orders():
    results = {4: 6.9, 3: 5.1, 5: 4.2, 0: 1.8}
    assert choose_code(results, [4, 3, 5, 0]) == 4
    assert choose_code(shuffled(results), [0, 5, 3, 4]) == 4
    lower_first = {4: 5.1, 3: 6.9, 5: 4.2, 0: 1.8}
    assert choose_code(lower_first, [4, 3, 5, 0]) == 3
    assert choose_code(shuffled(lower_first), [0, 5, 3, 4]) == 3


def test_refused_best_ranked_code_gives_the_next_valid_candidate():
    results = {4: None, 3: 5.1, 5: 4.2, 0: 1.8}
    assert choose_code(results, [4, 3, 5, 0]) == 3
    assert choose_code(shuffled(results), [4, 3, 5, 0]) == 3


def test_all_three_best_refused_keeps_000():
    results = {4: None, 3: None, 5: None, 0: 1.8}
    assert choose_code(results, [4, 3, 5, 0]) == 0


def test_000_above_every_candidate_is_kept():
    assert choose_code({4: 0.9, 3: -0.4, 5: None, 0: 1.8}, [4, 3, 5, 0]) == 0


def test_refused_000_raises():
    with pytest.raises(MeasureError, match="no reference"):
        choose_code({4: 6.9, 3: 5.1, 5: 4.2, 0: None}, [4, 3, 5, 0])


@pytest.mark.parametrize("results, codes", [
    ({}, CODES),
    ({code: value for code, value in UPPER.items() if code != 6}, CODES),
    ({**UPPER, 8: 1.0}, CODES),
    ({**UPPER, 2: None}, CODES),
    ({**UPPER, 2: float("nan")}, CODES),
    ({**UPPER, 2: "3.1"}, CODES),
])
def test_ranking_refuses_missing_or_garbled_input(results, codes):
    with pytest.raises(MeasureError):
        rank_codes(results, codes)


@pytest.mark.parametrize("results, candidates", [
    ({4: 6.9, 3: 5.1, 5: 4.2}, [4, 3, 5, 0]),
    ({4: 6.9, 3: 5.1, 0: 1.8}, [4, 3, 5, 0]),
    ({4: 6.9, 3: 5.1, 5: 4.2, 0: 1.8}, [4, 3, 5]),
    ({4: float("inf"), 3: 5.1, 5: 4.2, 0: 1.8}, [4, 3, 5, 0]),
    ({4: "6.9", 3: 5.1, 5: 4.2, 0: 1.8}, [4, 3, 5, 0]),
    ({4: 6.9, 3: 5.1, 5: 4.2, 0: 1.8, 7: 2.0}, [4, 3, 5, 0]),
])
def test_choice_refuses_missing_or_garbled_input(results, candidates):
    with pytest.raises(MeasureError):
        choose_code(results, candidates)


# Trim log as the convergence record reads it
def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_trim_log_gives_ranking_candidates_and_choice():
    upper, two_level, chosen = parse_trim_log(read_case("trim_log.txt"), "trim_log.txt")
    print(f"upper {upper}, two-level {two_level}, chosen {chosen:03b}")
    assert sorted(upper) == list(CODES)
    assert sorted(two_level) == [0, 3, 4, 5]
    assert two_level[5] is None
    assert chosen == 4
    assert upper[4] == pytest.approx(7.21)
    assert two_level[4] == pytest.approx(6.87)
    assert two_level[0] == pytest.approx(1.75)


@pytest.mark.parametrize("case", ["trim_log_garbled.txt", "trim_log_short.txt"])
def test_garbled_trim_log_fails(case):
    with pytest.raises(SystemExit):
        parse_trim_log(read_case(case), case)


# Code recorded for each corner
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lna_trim  # noqa: E402


def test_recorded_codes_read_for_every_corner():
    codes = {corner: lna_trim.recorded_code(corner) for corner in ("tt", "ss_cold", "ff_hot")}
    print(f"recorded codes {codes}")
    assert all(code in range(8) for code in codes.values())


def test_recorded_code_reads_the_bits_in_order(tmp_path, monkeypatch):
    table = tmp_path / "codes.toml"
    table.write_text('[code]\ntt = "110"\nss_cold = "011"\n')
    monkeypatch.setattr(lna_trim, "RECORDED", str(table))
    assert lna_trim.recorded_code("tt") == 6
    assert lna_trim.recorded_code("ss_cold") == 3


@pytest.mark.parametrize("text", ['[code]\ntt = "11"\n', '[code]\ntt = "012"\n', '[code]\ntt = 3\n',
                                  '[code]\nss_cold = "011"\n', 'code = "011"\n', '[code\ntt = "011"\n'])
def test_missing_or_garbled_recorded_code_fails(tmp_path, monkeypatch, text):
    table = tmp_path / "codes.toml"
    table.write_text(text)
    monkeypatch.setattr(lna_trim, "RECORDED", str(table))
    with pytest.raises(SystemExit):
        lna_trim.recorded_code("tt")


def test_absent_code_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lna_trim, "RECORDED", str(tmp_path / "none.toml"))
    with pytest.raises(SystemExit):
        lna_trim.recorded_code("tt")


def test_two_tone_bench_runs_at_the_recorded_tt_code():
    with open(os.path.join(ROOT, "benches", "two_tone.sp")) as handle:
        lines = handle.read().splitlines()
    # a sinker pin is 1 when a source ramps it to vdd, 0 when it is tied to vss
    levels = {"vss": "0"}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("vsink"):
            levels[words[1]] = "1" if line.rstrip().endswith("{vdd})") else "?"
    pins = next(line for line in lines if line.startswith("xdut ")).split()[10:13]
    code = "".join(levels.get(pin, "?") for pin in pins)
    print(f"two_tone sinker pins {pins}, code {code}")
    assert code == format(lna_trim.recorded_code("tt"), "03b")


# Climb from the recorded code
def test_climb_asks_for_the_missing_neighbours_of_the_best():
    measured = {code: UPPER[code] for code in (0, 2, 3)}
    assert climb_codes(measured, CODES) == [4]
    assert climb_codes(shuffled(measured), reversed(CODES)) == [4]
    measured[4] = UPPER[4]
    assert climb_codes(measured, CODES) == [5]
    measured[5] = UPPER[5]
    assert climb_codes(measured, CODES) == []


def test_climb_stops_at_the_end_of_the_range():
    falling = {0: 7.0, 1: 5.0, 3: 2.0}
    assert climb_codes(falling, CODES) == []
    rising = {0: -1.0, 6: 4.0, 7: 5.0}
    assert climb_codes(rising, CODES) == []
    assert climb_codes({0: -1.0, 5: 4.0, 6: 5.0}, CODES) == [7]


def test_climb_goes_both_ways_from_a_lone_code():
    assert climb_codes({3: 1.0}, CODES) == [2, 4]


@pytest.mark.parametrize("results", [{}, {3: None}, {3: float("nan")}, {8: 1.0}, {3: "1.0"}])
def test_climb_refuses_missing_or_garbled_input(results):
    with pytest.raises(MeasureError):
        climb_codes(results, CODES)
