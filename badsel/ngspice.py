# ----------------------------------------------------------------------------
# ngspice.py   Batch ngspice runs checked on both streams
# ----------------------------------------------------------------------------

from __future__ import annotations

import concurrent.futures
import os
import pathlib
import re
import signal
import subprocess
import threading
import time

import numpy as np

from badsel.measure import MeasurementError
from badsel.rawfile import RawFileError, read_raw

# ngspice exits 0 after many failed or skipped commands (a failed alterparam
# among them, which leaves the old value in place), and says so in words
# like these on either stream
TROUBLE = re.compile(r"error|abort|fail|skipp|no such|not found|not available|unknown|cannot|"
                     r"can't|too small|singular|interrupt", re.IGNORECASE)

# When gmin and source stepping fail, ngspice 45 solves the start of a
# transient by a pseudo-transient ("Note: Transient op started") and, if that
# ends, prints the initial solution and runs on with no word of trouble
SOLVED   = "Initial Transient Solution"
FALLBACK = re.compile(r"transient op", re.IGNORECASE)

_running: set[subprocess.Popen] = set()
_stopped = threading.Event()
_lock = threading.RLock()


def trouble(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if TROUBLE.search(line)]


def check(name: str, returncode: int, stdout: str, stderr: str) -> None:
    """Fail on a non-zero exit or on any line of trouble in either stream."""
    found = [f"{name}: {line}" for line in trouble(stdout) + trouble(stderr)]
    if returncode != 0:
        found.insert(0, f"{name}: ngspice exited with {returncode}")
    if found:
        raise MeasurementError("ngspice reported trouble\n" + "\n".join(found[:40]))


def check_operating_points(name: str, text: str, count: int) -> None:
    """Fail unless each of count transients started from a converged operating point."""
    fallback = [line.strip() for line in text.splitlines() if FALLBACK.search(line)]
    if fallback:
        raise MeasurementError(f"{name}: the operating point failed and ngspice fell back"
                               f" to a transient start ({fallback[0]})")
    solved = sum(line.strip() == SOLVED for line in text.splitlines())
    if solved != count:
        raise MeasurementError(f"{name}: {solved} converged operating points in the log,"
                               f" expected {count}")


def run(name: str, folder: pathlib.Path, environment: dict | None = None,
        operating_points: int = 0) -> str:
    """Run NAME.sp in folder, keep both streams in NAME.log, return stdout.

    With operating_points, the log must show that many transients started
    from a converged operating point.
    """
    try:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                   env=dict(os.environ) if environment is None else environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed") from None
    with _lock:
        _running.add(process)
        if _stopped.is_set():
            process.kill()
    try:
        stdout, stderr = process.communicate()
    finally:
        with _lock:
            _running.discard(process)
    (folder / f"{name}.log").write_text(stdout + stderr)
    check(name, process.returncode, stdout, stderr)
    if operating_points:
        check_operating_points(name, stdout + stderr, operating_points)
    return stdout


def run_all(names, folder: pathlib.Path, processes: int, environment: dict | None = None,
            operating_points: int = 0) -> dict[str, float]:
    """Run every NAME.sp in folder, at most processes at once; wall time of each.

    Every run finishes before a failure is raised, and all failures are named.
    """
    def timed(name):
        started = time.monotonic()
        run(name, folder, environment, operating_points)
        return time.monotonic() - started

    seconds, failures = {}, []
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=processes)
    try:
        futures = {name: pool.submit(timed, name) for name in names}
        for name, future in futures.items():
            try:
                seconds[name] = future.result()
            except MeasurementError as error:
                failures.append(str(error))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    if failures:
        raise MeasurementError("\n".join(failures))
    return seconds


def run_decks(texts: dict[str, str], folder: pathlib.Path, processes: int) -> dict[str, float]:
    """Write each deck to NAME.sp and run them all, at most processes at
    once; each must hold one transient from a converged operating point."""
    for name, text in texts.items():
        (folder / f"{name}.sp").write_text(text)
        (folder / f"{name}.raw").unlink(missing_ok=True)
    return run_all(texts, folder, processes, operating_points=1)


def stop_all() -> None:
    """Kill every ngspice run still going and start no other, as on a signal."""
    with _lock:
        _stopped.set()
        for process in _running:
            process.kill()


def stop_on_sigterm(bench: str) -> None:
    """On SIGTERM, kill the runs of this process and exit naming the bench."""
    def terminate(signum, frame):
        stop_all()
        raise SystemExit(f"{bench}: stopped by signal {signum}")
    signal.signal(signal.SIGTERM, terminate)


# ============================================================================
# Command benches under sign-off
# ============================================================================

def bench_inputs() -> tuple[str, pathlib.Path, float, pathlib.Path]:
    """Header text, netlist, supply and run folder that sign-off gives a
    command bench; a missing variable raises KeyError naming it."""
    return (pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_VDD"]),
            pathlib.Path(os.environ["SIGNOFF_DIR"]))


def transient(path: pathlib.Path, vectors, stop: float, step: float) -> tuple[np.ndarray, ...]:
    """Time and the named vectors of a raw file holding one whole transient."""
    try:
        plots = read_raw(path)
        if len(plots) != 1:
            raise MeasurementError(f"{path.name} holds {len(plots)} analyses, expected 1")
        plot, = plots
        if not plot.plotname.lower().startswith("transient"):
            raise MeasurementError(f"{path.name} holds '{plot.plotname}', expected a transient")
        found = tuple(plot.vector(name).real for name in ("time", *vectors))
    except RawFileError as error:
        raise MeasurementError(str(error)) from None
    moments = found[0]
    if moments[0] != 0 or moments[-1] < stop - step:
        raise MeasurementError(f"{path.name} runs from {moments[0] * 1e9:.4g} to"
                               f" {moments[-1] * 1e9:.4g} ns, expected 0 to {stop * 1e9:.4g} ns")
    return found


# ============================================================================
# Deck pieces shared by the transient benches
# ============================================================================

# Every top has five state pins, and a top with fewer bits leaves the last
# ones on their pin resistors
PINS = 5


def pin_network(vdd: float) -> str:
    """The state pins through 100 ohm and the supply."""
    return "\n".join([f"rb{bit}   p{bit} b{bit} 100" for bit in range(PINS)]
                     + [f"vsup  vdd 0 {vdd:.6g}"])


def transient_control(step: float, stop: float, name: str, vectors: str) -> str:
    """The control block of a transient bench, one thread, binary raw file."""
    return f""".control
set num_threads=1
set filetype=binary
save {vectors}
tran {step:.6g} {stop:.6g}
write {name}.raw {vectors}
.endc"""
