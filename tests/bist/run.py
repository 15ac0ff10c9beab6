"""Runs the March C- controller's benches in Icarus through cocotb and prints their figures."""
import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from tests.bist import cases
from tests.bist.checks import BenchError, judge, read_records

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "bist_march.sv"
WRAPPER = ROOT / "tests" / "bist" / "bist_top.sv"
BENCH_MODULE = "tests.bist.march_bench"

# the wrapper's stand-in for the routed path to the macro
OUTPUT_DELAY_NS = 1.0


def work_folder(option):
    if option:
        return Path(option)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "bist"


def access_time(option):
    if option is not None:
        print(f"access time {option} ns, given on the command line")
        return option
    try:
        from sram256 import model
        value = model.typical_access_ns()
    except Exception as error:
        raise BenchError(f"no access time from the model ({type(error).__name__}: {error})") from error
    print(f"access time {value} ns, from the model at tt, 1.2 V, 27 C")
    return value


def simulator():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    from cocotb_tools.runner import get_runner
    return get_runner("icarus")


def simulate(work, name, toplevel, sources, testcase, settings, parameters=None):
    """Build and run one cocotb test; a build error or a failed test is a bench error."""
    from cocotb_tools.runner import get_results
    build = work / name
    runner = simulator()
    try:
        runner.build(sources=[str(source) for source in sources], hdl_toplevel=toplevel,
                     parameters=parameters or {}, build_dir=build, timescale=("1ns", "1ps"),
                     always=True, log_file=build / "build.log")
    except (subprocess.CalledProcessError, RuntimeError, OSError) as error:
        raise BenchError(f"{name}: build failed ({error}), see {build / 'build.log'}") from error

    environment = {key: str(value) for key, value in settings.items()}
    os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    results = build / "results.xml"
    try:
        runner.test(test_module=BENCH_MODULE, hdl_toplevel=toplevel, testcase=testcase, build_dir=build,
                    test_dir=build, extra_env=environment, results_xml=str(results),
                    log_file=build / "test.log")
    except (subprocess.CalledProcessError, RuntimeError, OSError) as error:
        raise BenchError(f"{name}: simulation failed ({error}), see {build / 'test.log'}") from error
    try:
        total, failed = get_results(results)
    except (RuntimeError, OSError, ValueError) as error:
        raise BenchError(f"{name}: no cocotb results ({error}), see {build / 'test.log'}") from error
    if total != 1 or failed:
        raise BenchError(f"{name}: cocotb test {testcase} did not pass ({failed} of {total} failed), "
                         f"see {build / 'test.log'}")


def march(work, access_ns, names):
    records_path = work / "march.jsonl"
    records_path.unlink(missing_ok=True)
    settings = {"BIST_RECORDS": records_path, "BIST_ACCESS_NS": access_ns, "BIST_CASES": ",".join(names)}

    simulate(work, "march", "bist_top", [RTL, WRAPPER], "march_cases", settings,
             {"OUTPUT_DELAY_NS": OUTPUT_DELAY_NS})
    simulate(work, "zero_delay", "bist_top", [RTL, WRAPPER], "zero_delay_refused", settings,
             {"OUTPUT_DELAY_NS": 0.0})
    records = read_records(records_path)

    failures = 0
    misses = []
    print("| Case | Fault | Caught | First fail (address, bit) | Expected | Result |")
    print("|---|---|---|---|---|---|")
    for name in names:
        case = cases.by_name(name)
        record = records.get(name)
        problems = judge(case, record, cases.EXPECTED_CYCLES)
        if case.clean:
            caught = "clean"
            expected = "no fail"
        else:
            caught = "yes" if record["fail"] == 1 else "no"
            expected = f"{case.address}, {case.bit}"
        found = f"{record['fail_address']}, {record['fail_bit']}" if record["fail"] == 1 else ""
        if problems and case.known_miss:
            result = "known miss: " + case.known_miss
            misses.append((name, problems))
        elif problems:
            result = "FAILED: " + "; ".join(problems)
            failures += len(problems)
        else:
            result = "pass"
        print(f"| {name} | {cases.describe(case)} | {caught} | {found} | {expected} | {result} |")

    # without the output delay the memory must see the controller change its inputs on the edge
    refused = records.get("zero_delay")
    if refused is None or "hold_violations" not in refused:
        raise BenchError("the zero-delay run left no record")
    if refused["hold_violations"] > 0:
        print(f"zero-delay outputs refused by the hold check: {refused['hold_violations']} violations, "
              f"first: {refused['first_violation']}")
    else:
        print("FAILED: zero-delay outputs were not refused by the hold check")
        failures += 1

    print(f"expected cycles from start to done: {cases.EXPECTED_CYCLES} "
          f"({cases.OPERATIONS} operations and {cases.PIPELINE_EDGES} pipeline edges)")
    for name, problems in misses:
        print(f"known miss, not counted: {name}: {'; '.join(problems)}")
    print(f"failures = {failures}")


def output_ports():
    """Output ports of the controller and their widths, as Yosys reads the RTL."""
    if shutil.which("yosys") is None:
        raise BenchError("yosys is not on PATH")
    command = ["yosys", "-q", "-p", f"read_slang {RTL}; hierarchy -top bist_march; write_json -"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"yosys could not read {RTL}: {result.stderr.strip()}")
    try:
        ports = json.loads(result.stdout)["modules"]["bist_march"]["ports"]
    except (ValueError, KeyError) as error:
        raise BenchError("yosys wrote no port list for bist_march") from error
    outputs = {name: len(port["bits"]) for name, port in ports.items() if port["direction"] == "output"}
    if not outputs:
        raise BenchError("bist_march has no outputs")
    return outputs


def reset(work):
    records_path = work / "reset.jsonl"
    records_path.unlink(missing_ok=True)
    outputs = output_ports()
    settings = {"BIST_RECORDS": records_path, "BIST_OUTPUTS": json.dumps(sorted(outputs))}
    simulate(work, "reset", "bist_march", [RTL], "reset_outputs", settings)

    record = read_records(records_path).get("reset")
    if record is None or set(record.get("unknown", {})) != set(outputs):
        raise BenchError("the reset run left no record for every output")
    if record["widths"] != outputs:
        raise BenchError(f"output widths in simulation {record['widths']} differ from the RTL's {outputs}")

    print("| Output | Bits | Unknown after reset |")
    print("|---|---|---|")
    for name in sorted(outputs):
        print(f"| {name} | {outputs[name]} | {record['unknown'][name]} |")
    print(f"unknown_outputs = {sum(record['unknown'].values())}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR, else build/bist)")
    parser.add_argument("--reset", action="store_true", help="run the reset test in place of the march")
    parser.add_argument("--access-ns", type=float,
                        help="access time of the memory model, in place of the model's typical figure")
    parser.add_argument("--cases", help="comma-separated case names (default: every case)")
    options = parser.parse_args(argv)

    work = work_folder(options.out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        if options.reset:
            reset(work)
        else:
            names = options.cases.split(",") if options.cases else [case.name for case in cases.CASES]
            for name in names:
                cases.by_name(name)
            march(work, access_time(options.access_ns), names)
    except (BenchError, KeyError) as error:
        print(f"bist bench could not run: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
