# ---------------------------------------------------------------------------------------------
# bench_logic.py   logic bench: cocotb cases and the Icarus reset test
# ---------------------------------------------------------------------------------------------

import json
import os
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "logic"


def count_results(junit):
    """(cases, failed) from pytest's JUnit file; a skipped case counts as failed."""
    if not junit.is_file():
        raise spice.SimulationError(f"no test results in {junit}")
    cases = failed = 0
    for suite in ElementTree.parse(junit).getroot().iter("testsuite"):
        cases += int(suite.get("tests", 0))
        failed += sum(int(suite.get(key, 0)) for key in ("failures", "errors", "skipped"))
    return cases, failed


def run(context=None):
    with tempfile.TemporaryDirectory(prefix="logic_") as work:
        work = Path(work)
        junit, reset = work / "logic.xml", work / "reset.json"
        env = dict(os.environ, LOGIC_RESET_REPORT=str(reset), LOGIC_BUILD_DIR=str(work / "build"))
        result = subprocess.run([sys.executable, "-m", "pytest", str(TESTS), "-q",
                                 "-p", "no:cacheprovider", f"--junitxml={junit}"],
                                cwd=ROOT, env=env, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
        for line in result.stdout.splitlines()[-5:]:
            spice.note(line)
        cases, failed = count_results(junit)
        if not reset.is_file():
            raise spice.SimulationError("the reset test left no report")
        unknowns = json.loads(reset.read_text())["unknown_bits"]
    if cases == 0:
        raise spice.SimulationError("no logic case ran")
    spice.figure("failures", failed)
    spice.figure("tests", cases)
    spice.figure("reset_unknowns", unknowns)


if __name__ == "__main__":
    try:
        run()
    except Exception as error:
        print(f"bench_logic: {error}", file=sys.stderr)
        sys.exit(1)
