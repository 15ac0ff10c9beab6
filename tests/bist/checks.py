"""Judging of the bench's records, kept apart from cocotb so that pytest can reach it."""
import json


class BenchError(Exception):
    """The bench could not run or its records can't be read."""


def unknown_mask(text):
    """Mask of the bits of a printed logic value (such as '01XZ') that are not 0 or 1, bit 0 last."""
    if not text or any(symbol not in "01xzXZuUwWlLhH-" for symbol in text):
        raise BenchError(f"unreadable logic value {text!r}")
    return int("".join("0" if symbol in "01" else "1" for symbol in text), 2)


def unknown_bits(text):
    return bin(unknown_mask(text)).count("1")


def read_records(path):
    records = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no records: {error}") from error
    for number, line in enumerate(lines, start=1):
        try:
            record = json.loads(line)
            name = record["case"]
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"{path}:{number}: unreadable record") from error
        if name in records:
            raise BenchError(f"{path}:{number}: case {name} recorded twice")
        records[name] = record
    return records


def judge(case, record, expected_cycles):
    """Failed checks of one case, as a list of reasons; a known miss is judged too, and listed."""
    if record is None:
        raise BenchError(f"case {case.name} left no record")
    for key in ("done", "cycles", "fail", "fail_address", "fail_bit", "hold_violations", "unknown_inputs",
                "q_errors"):
        if key not in record:
            raise BenchError(f"case {case.name}: record has no {key}")

    problems = []
    if record["hold_violations"]:
        problems.append(f"{record['hold_violations']} hold violations")
    if record["unknown_inputs"]:
        problems.append(f"{record['unknown_inputs']} edges with an unknown macro input")
    if record["q_errors"]:
        problems.append(f"{record['q_errors']} reads whose Q was not the memory's word at the sampling edge")
    if record["done"] != 1:
        problems.append("done never rose")
    elif record["cycles"] != expected_cycles:
        problems.append(f"done after {record['cycles']} cycles, expected {expected_cycles}")

    if case.clean:
        if record["fail"] != 0:
            problems.append(f"fail on a clean memory (fail={record['fail']})")
        return problems

    if record["fail"] != 1:
        problems.append(f"fault not caught (fail={record['fail']})")
        return problems
    if case.address is not None and record["fail_address"] != case.address:
        problems.append(f"fail_address {record['fail_address']}, expected {case.address}")
    if case.bit is not None and record["fail_bit"] != case.bit:
        problems.append(f"fail_bit {record['fail_bit']}, expected {case.bit}")
    return problems
