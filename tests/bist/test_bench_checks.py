import json

import pytest

from tests.bist import cases
from tests.bist.checks import BenchError, judge, read_records, unknown_bits, unknown_mask
from sram256.memory import StuckAt

CYCLES = cases.EXPECTED_CYCLES
FAULT = cases.Case("stuck", (StuckAt(3, 5, 0),), 3, 5)


def record(**changes):
    base = {"case": "x", "done": 1, "cycles": CYCLES, "fail": 1, "fail_address": 3, "fail_bit": 5,
            "hold_violations": 0, "unknown_inputs": 0, "q_errors": 0}
    base.update(changes)
    return base


def test_march_length():
    assert cases.OPERATIONS == 10 * 16 * 5
    assert CYCLES == 802


def test_unknown_bits():
    assert unknown_bits("0101") == 0
    assert unknown_bits("0X1Z") == 2
    assert unknown_mask("X0z1") == 0b1010
    assert unknown_bits("x") == 1


@pytest.mark.parametrize("text", ["", "012", "0b01", None])
def test_unreadable_value(text):
    with pytest.raises((BenchError, TypeError)):
        unknown_bits(text)


def test_caught_fault_passes():
    assert judge(FAULT, record(), CYCLES) == []


def test_clean_memory_passes_without_fail():
    assert judge(cases.Case("clean", ()), record(fail=0), CYCLES) == []
    assert len(judge(cases.Case("clean", ()), record(fail=1), CYCLES)) == 1


@pytest.mark.parametrize("changes", [
    {"fail": 0}, {"fail": None}, {"fail_address": 4}, {"fail_bit": 4}, {"done": 0}, {"done": None},
    {"cycles": CYCLES - 20}, {"cycles": CYCLES + 1}, {"hold_violations": 3}, {"unknown_inputs": 1},
    {"q_errors": 2}])
def test_each_slip_counts_once(changes):
    assert len(judge(FAULT, record(**changes), CYCLES)) == 1


def test_address_and_bit_both_wrong_count_twice():
    assert len(judge(FAULT, record(fail_address=5, fail_bit=3), CYCLES)) == 2


def test_missing_record_or_key_fails():
    with pytest.raises(BenchError):
        judge(FAULT, None, CYCLES)
    broken = record()
    del broken["q_errors"]
    with pytest.raises(BenchError):
        judge(FAULT, broken, CYCLES)


def test_records_read_back(tmp_path):
    path = tmp_path / "records.jsonl"
    path.write_text(json.dumps(record(case="a")) + "\n" + json.dumps(record(case="b")) + "\n")
    assert set(read_records(path)) == {"a", "b"}


@pytest.mark.parametrize("text", ['{"case": "a"}\n{"case": "a"}\n', "not json\n", '{"done": 1}\n'])
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "records.jsonl"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_records(path)


def test_missing_records_fail(tmp_path):
    with pytest.raises(BenchError):
        read_records(tmp_path / "none.jsonl")


def test_case_names_unique():
    names = [case.name for case in cases.CASES]
    assert len(names) == len(set(names))
    assert names[0] == "clean"
