# ==============================================================================
# logic.py  Command bench of the logic around the model
# ==============================================================================

import os
from pathlib import Path

from jasil import logic_bench, spice
from jasil.logic_bench import LogicBenchError

SUITES = (
    ("jasil_logic", "logic_cases", "logic"),
    ("jasil_loop",  "twin_cases",  "twin"),
)


def folder():
    if os.environ.get("SIGNOFF_DIR"):
        return spice.workdir()
    path = logic_bench.ROOT / "build" / "logic"
    path.mkdir(parents=True, exist_ok=True)
    return path


def run_suites(workdir):
    records = {}
    for toplevel, module, name in SUITES:
        runner = logic_bench.build(workdir, toplevel)
        records.update(logic_bench.simulate(runner, workdir, module, name=name, toplevel=toplevel))
    return records


def summary(records):
    """Cases, failed checks and unknown output bits from the case records."""
    if not records:
        raise LogicBenchError("the logic bench ran no case")
    failures = 0
    for case, record in sorted(records.items()):
        misses = record["missed"]
        if not record["passed"] and misses == 0:
            raise LogicBenchError(f"case {case} failed without a listed miss")
        failures += misses
        verdict = "passed" if record["passed"] else "MISSED"
        print(f"case {case:24s} checks {record['checks']:5d}  misses {misses:3d}  {verdict}", flush=True)
        for miss in record["misses"]:
            print(f"    miss: {miss}", flush=True)
        for key, value in record.get("figures", {}).items():
            print(f"    {key}: {value}", flush=True)

    reset = records.get("reset_outputs")
    if reset is None or "unknown_outputs" not in reset.get("figures", {}):
        raise LogicBenchError("the reset case left no count of unknown outputs")
    return len(records), failures, reset["figures"]["unknown_outputs"]


def bench():
    cases, failures, unknown = summary(run_suites(Path(folder())))
    spice.emit("cases", cases)
    spice.emit("failures", failures)
    spice.emit("reset_unknown_outputs", unknown)


if __name__ == "__main__":
    spice.main(bench)
