"""Runs of ngspice in a signoff command bench's folder."""

import copy
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model_fit import read_table

ROOT = Path(__file__).resolve().parents[1]


class BenchError(RuntimeError):
    pass


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{' '.join(missing)} not set; run through signoff")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "unknown")

    def includes(self, *spice):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / "spice" / name}"' for name in spice]
        return "\n".join(lines)


_worker = threading.local()
_writing = threading.Lock()


def log(text):
    """One line of the bench's log, marked with the name of the job that wrote it when jobs run side by side."""
    name = getattr(_worker, "name", None)
    line = (f"[{name}] {text}" if name else text) + "\n"
    # one write under a lock, so that lines of jobs side by side never run into each other
    with _writing:
        sys.stderr.write(line)
        sys.stderr.flush()


def side_by_side(corner, jobs):
    """Run jobs at once, one thread and one folder each, and return their results by name.

    jobs maps a name to a function of a corner. Each gets a copy of corner whose folder
    is the name under the corner's folder, so that no two ngspice runs share a folder.
    Every job runs to its end; then the first error in the order of jobs is raised.
    """
    if not jobs:
        raise BenchError("side_by_side: no jobs")

    def run(name, job):
        place = copy.copy(corner)
        place.folder = corner.folder / name
        place.folder.mkdir(exist_ok=True)
        _worker.name = name
        try:
            return job(place)
        finally:
            _worker.name = None

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(run, name, job) for name, job in jobs.items()}
        # leaving the block waits for every job
    return {name: future.result() for name, future in futures.items()}


def ngspice(corner, name, deck, osdi=None):
    """Run one deck in the corner's folder and return its log text."""
    # the folder holds no deck named like a model block, so the includes of
    # model/loop_model.sp never find one of these first
    path = corner.folder / f"run_{name}.sp"
    control = ["set num_threads=1"] + ([f"pre_osdi {osdi}"] if osdi else [])
    deck = deck.replace(".control\n", ".control\n" + "\n".join(control) + "\n", 1)
    path.write_text(deck)
    with open(path.with_suffix(".log"), "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=output,
                              stderr=subprocess.STDOUT, check=False)
    text = path.with_suffix(".log").read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|simulation interrupted|"
                         r"failed!|no such vector|undefined parameter).*$", text)
    # a transient halted by its own stop condition reports itself as interrupted
    if "pause requested" in text:
        trouble = [line for line in trouble if line.strip() != "tran simulation interrupted"]
    if done.returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit code {done.returncode}"
        raise BenchError(f"{name}: ngspice failed: {reason} (see {path.with_suffix('.log')})")
    return text


def table(corner, name):
    return read_table(corner.folder / name)


def printed(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"no value of {name} in the log")
    value = float(found[-1])
    if not math.isfinite(value):
        raise BenchError(f"{name} = {value}")
    return value
