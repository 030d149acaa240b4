import json

import pytest

from tusmix.bench_sar import FIGURES, MAIN_TESTS, BenchError, read_records, summarise
from tusmix.model import linear_law, target_gain_db
from tusmix.sar_bench import RESET_ORDERS, STEP_DB, law
from tusmix.search import SearchError, read_outcomes, search

CASES = "tests/cases/sar"


# search on the RTL

@pytest.mark.parametrize("crossing", [0.01, 9.5, 22.01, 31.5])
def test_search_ends_on_the_model_target(tmp_path, crossing):
    model = law(crossing)
    expected = model.target_code()
    assert expected == min(int(crossing), 31)
    assert search(model, tmp_path) == expected


def test_search_follows_the_sign_of_the_law(tmp_path):
    # a falling law reads below REF at the top codes, so the search must end at 31
    model = linear_law(target_gain_db() + STEP_DB * 10, -STEP_DB)
    assert model.target_code() == 31
    assert search(model, tmp_path) == 31


# cocotb results

def test_outcomes_of_a_known_results_file():
    assert read_outcomes(f"{CASES}/results.xml") == {"targets": "passed", "abort": "failed", "power_down": "skipped"}


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(SearchError, match="no results file"):
        read_outcomes(tmp_path / "results.xml")


def test_garbled_results_file_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite>")
    with pytest.raises(SearchError, match="unreadable"):
        read_outcomes(path)


def test_results_without_cases_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite name='all'/></testsuites>")
    with pytest.raises(SearchError, match="no test cases"):
        read_outcomes(path)


# bench records

def records(failed=()):
    names = list(MAIN_TESTS) + [f"reset_{order}" for order in RESET_ORDERS]
    return {name: {"failures": 2 if name in failed else 0, "unknown_outputs": 0, "searches": 1, "checks": 5}
            for name in names}


def outcomes(failed=()):
    main = {name: "failed" if name in failed else "passed" for name in MAIN_TESTS}
    result = {"main": main}
    result.update({order: {"reset": "failed" if f"reset_{order}" in failed else "passed"} for order in RESET_ORDERS})
    return result


def test_figures_sum_every_test():
    figures = summarise(records(failed={"abort", "reset_clock_first"}), outcomes(failed={"abort", "reset_clock_first"}))
    count = len(MAIN_TESTS) + len(RESET_ORDERS)
    assert figures == {"failures": 4, "unknown_outputs": 0, "searches": count, "checks": 5 * count}


def test_failed_test_without_a_failure_record_fails():
    with pytest.raises(BenchError, match="against its record"):
        summarise(records(), outcomes(failed={"abort"}))


def test_missing_record_fails():
    partial = records()
    del partial["start_held"]
    with pytest.raises(BenchError, match="no record of start_held"):
        summarise(partial, outcomes())


def test_test_that_did_not_run_fails():
    result = outcomes()
    del result["clock_last"]
    with pytest.raises(BenchError, match="did not run"):
        summarise(records(), result)


def test_records_file_reads_back(tmp_path):
    path = tmp_path / "sar_results.jsonl"
    path.write_text("\n".join(json.dumps(dict(test=name, **counts)) for name, counts in records().items()))
    assert read_records(path)["targets"] == {figure: records()["targets"][figure] for figure in FIGURES}


@pytest.mark.parametrize("line", ['{"test": "abort", "failures": 1}', "not json",
                                  '{"test": "abort", "failures": -1, "unknown_outputs": 0, "searches": 1, "checks": 1}'])
def test_garbled_record_fails(tmp_path, line):
    path = tmp_path / "sar_results.jsonl"
    path.write_text(line + "\n")
    with pytest.raises(BenchError):
        read_records(path)


def test_second_record_of_a_test_fails(tmp_path):
    line = json.dumps({"test": "abort", "failures": 0, "unknown_outputs": 0, "searches": 1, "checks": 1})
    path = tmp_path / "sar_results.jsonl"
    path.write_text(line + "\n" + line + "\n")
    with pytest.raises(BenchError, match="second record"):
        read_records(path)
