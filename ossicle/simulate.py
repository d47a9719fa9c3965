"""Decks of the filter built on the sign-off header and netlist, and their ngspice runs."""

import os
import re
import subprocess
import time
from pathlib import Path

from .measure import MeasureError
from .waveform import read_table

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["gm_cell", "cmfb", "replica_bias", "charge_share", "phase_clock"]
LEVELS = ["core", "filter"]
# the drawn blocks bring their own parasitics in the extraction
ESTIMATED = ["charge_share", "phase_clock"]
ERRORS = re.compile(r"^(error|.*\bfatal\b|.*singular matrix|.*timestep too small|.*simulation interrupted)", re.IGNORECASE | re.MULTILINE)
# ngspice reports a pause through doAnalyses with whatever error message it last stored, often a stale
# "Too many iterations without convergence" from a retried time step, so that line is taken as part of it
PAUSED = re.compile(r"^\s*\d+ : condition met: stop\b.*\n(?:doAnalyses: .*\n)?\s*run simulation interrupted\s*$",
                    re.MULTILINE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def header(temp=None, vdd=None):
    """The corner's header, optionally at another temperature and supply."""
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    if temp is not None:
        text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.MULTILINE)
        if count != 1:
            raise MeasureError("the header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text, flags=re.MULTILINE)
        if count != 1:
            raise MeasureError("the header has no single vdd parameter")
    return text


def netlist():
    text = Path(environment("SIGNOFF_NETLIST")).read_text()
    for block in BLOCKS:
        if not re.search(rf"^\.subckt\s+{block}\s", text, re.MULTILINE | re.IGNORECASE):
            raise MeasureError(f"the netlist has no {block}")
    return text


def levels():
    parts = []
    for block in ESTIMATED:
        parts.append((ROOT / "spice" / f"wire_loads_{block}.spice").read_text())
    for level in LEVELS:
        parts.append((ROOT / "spice" / f"{level}.spice").read_text())
    return "\n".join(parts)


def check_log(text, name, log, pauses=0):
    """Fail on any ngspice error, and on any stop of the run other than its expected pauses."""
    found = len(PAUSED.findall(text))
    if found != pauses:
        raise MeasureError(f"{name}: the run paused {found} times where {pauses} were set, see {log}")
    match = ERRORS.search(PAUSED.sub("", text))
    if match:
        raise MeasureError(f"{name}: {match.group(0).strip()}, see {log}")


def run(deck, folder, name, required=(), pauses=0):
    """Run one deck with ngspice in folder and return the table it wrote to NAME.txt.

    The project's root is put on PYTHONPATH, so that a deck can call the project's scripts while paused.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    paths = [str(ROOT), *filter(None, [os.environ.get("PYTHONPATH")])]
    env = os.environ | {"PYTHONPATH": os.pathsep.join(paths)}
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                env=env)
    text = log.read_text()
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exit {result.returncode}, see {log}")
    check_log(text, name, log, pauses)
    return read_table(folder / f"{name}.txt", required=required)


def start(deck, folder, name):
    """Start one deck in the background; finish() collects it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    stream = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    return process, stream, folder, name


def finish(job, required=()):
    process, stream, folder, name = job
    code = process.wait()
    stream.close()
    log = folder / f"{name}.log"
    text = log.read_text()
    if code != 0:
        raise MeasureError(f"{name}: ngspice exit {code}, see {log}")
    check_log(text, name, log)
    return read_table(folder / f"{name}.txt", required=required)


def run_all(decks, folder, parallel, required=()):
    """Run the decks ({name: text}) in the given order, at most parallel at a time, and return their tables."""
    if parallel < 1:
        raise MeasureError("at least one run at a time")
    waiting = list(decks.items())
    running = []
    tables = {}
    try:
        while waiting or running:
            while waiting and len(running) < parallel:
                name, text = waiting.pop(0)
                running.append(start(text, folder, name))
            done = None
            while done is None:
                done = next((job for job in running if job[0].poll() is not None), None)
                if done is None:
                    time.sleep(0.5)
            running.remove(done)
            tables[done[3]] = finish(done, required=required)
    finally:
        for process, stream, *_ in running:
            process.kill()
            process.wait()
            stream.close()
    return tables
