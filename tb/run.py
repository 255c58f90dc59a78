"""The logic bench, as signoff runs it."""

import json
import os
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

from cocotb_tools.runner import get_runner

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
PACKAGE = RTL / "andsam_pump_table_pkg.sv"
TIMESCALE = ("1ns", "1ps")
STRESS_CASE = "count_on_falling_edge"


class SimulatorFailed(Exception):
    pass


def sources(work, stress):
    if not PACKAGE.is_file():
        raise SimulatorFailed(f"{PACKAGE.relative_to(ROOT)} is missing; make table writes it")
    design = [path for path in sorted(RTL.glob("*.sv")) if path != PACKAGE]
    if stress:
        design = [path for path in design if path.name != "andsam_sync.sv"] + [ROOT / "tb" / "andsam_sync_random.sv"]
    return [PACKAGE] + design


def run_cases(work, stress, checks):
    """Build and run one set of cases; returns (failed checks, failed cases without a record)."""
    name = "stress" if stress else "cases"
    build = work / name
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(work, stress), hdl_toplevel="andsam_ctrl", build_dir=build, timescale=TIMESCALE,
                     log_file=build / "build.log", always=True)
    except Exception as error:
        raise SimulatorFailed(f"Icarus build of the {name} failed: {error}") from None
    results = build / "results.xml"
    results.unlink(missing_ok=True)
    pattern = STRESS_CASE if stress else f"^(?!.*{STRESS_CASE})"
    runner.test(test_module="tb.logic_cases", hdl_toplevel="andsam_ctrl", build_dir=build, test_dir=build,
                results_xml=str(results), test_filter=pattern, plusargs=["+sync_seed=20261220"],
                extra_env={"ANDSAM_CHECKS": str(checks), "COCOTB_RANDOM_SEED": "1", "PYTHONPATH": str(ROOT)},
                log_file=build / "sim.log")
    if not results.is_file():
        raise SimulatorFailed(f"the {name} left no results")
    cases = ElementTree.parse(results).getroot().iter("testcase")
    failed = [case for case in cases if case.find("failure") is not None or case.find("error") is not None]
    return len(failed)


def reset_test(work):
    build = work / "reset"
    build.mkdir(parents=True, exist_ok=True)
    (build / "cmds.f").write_text("+timescale+{}/{}\n".format(*TIMESCALE))
    design = [str(path) for path in sources(work, stress=False)]
    compiled = build / "reset.vvp"
    command = ["iverilog", "-g2012", "-f", str(build / "cmds.f"), "-s", "andsam_reset_test", "-o", str(compiled),
               *design, str(ROOT / "tb" / "reset_test.sv")]
    for step in (command, ["vvp", "-n", str(compiled)]):
        done = subprocess.run(step, capture_output=True, text=True, cwd=build)
        (build / "reset.log").open("a").write(done.stdout + done.stderr)
        if done.returncode:
            raise SimulatorFailed(f"{step[0]} failed in the reset test:\n{done.stderr}")
    found = re.findall(r"^unknown_outputs = (\d+)$", done.stdout, re.MULTILINE)
    if len(found) != 1:
        raise SimulatorFailed("the reset test printed no unknown_outputs")
    for line in done.stdout.splitlines():
        if line.startswith("unknown "):
            print(line)
    return int(found[0])


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    checks = work / "checks.jsonl"
    checks.unlink(missing_ok=True)
    broken = []

    failed_cases = 0
    for stress in (False, True):
        try:
            failed_cases += run_cases(work, stress, checks)
        except SimulatorFailed as error:
            broken.append(str(error))
            failed_cases += 1

    # a failed case counts its failed checks, or one when it stopped before recording them
    records = [json.loads(line) for line in checks.read_text().splitlines()] if checks.is_file() else []
    for record in records:
        print(f"case {record['case']}: {record['failed']} of {record['checks']} checks failed")
    recorded = sum(1 for record in records if record["failed"])
    failures = sum(record["failed"] for record in records) + failed_cases - recorded

    try:
        unknown = reset_test(work)
    except SimulatorFailed as error:
        broken.append(str(error))
        unknown = None

    print(f"failures = {failures}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    for message in broken:
        print(f"error: {message}", file=sys.stderr)
    sys.exit(1 if broken else 0)


if __name__ == "__main__":
    main()
