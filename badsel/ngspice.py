# ----------------------------------------------------------------------------
# ngspice.py   Batch ngspice runs checked on both streams
# ----------------------------------------------------------------------------

from __future__ import annotations

import os
import pathlib
import re
import subprocess

from badsel.measure import MeasurementError

# ngspice exits 0 after many failed or skipped commands (a failed alterparam
# among them, which leaves the old value in place), and says so in words
# like these on either stream
TROUBLE = re.compile(r"error|abort|fail|skipp|no such|not found|not available|unknown|cannot|"
                     r"can't|too small|singular|interrupt", re.IGNORECASE)


def trouble(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if TROUBLE.search(line)]


def check(name: str, returncode: int, stdout: str, stderr: str) -> None:
    """Fail on a non-zero exit or on any line of trouble in either stream."""
    found = [f"{name}: {line}" for line in trouble(stdout) + trouble(stderr)]
    if returncode != 0:
        found.insert(0, f"{name}: ngspice exited with {returncode}")
    if found:
        raise MeasurementError("ngspice reported trouble\n" + "\n".join(found[:40]))


def run(name: str, folder: pathlib.Path, environment: dict | None = None) -> str:
    """Run NAME.sp in folder, keep both streams in NAME.log, return stdout."""
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                              env=dict(os.environ) if environment is None else environment,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    check(name, done.returncode, done.stdout, done.stderr)
    return done.stdout
