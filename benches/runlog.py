import os
import re
import sys
from pathlib import Path

# ngspice words for an operating point that failed or was replaced by a transient one
TRANSIENT_OP = re.compile(r"transient op started", re.IGNORECASE)
FAILED_OP = [
    re.compile(r"transient op failed", re.IGNORECASE),
    re.compile(r"operating point could not be simulated", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no convergence", re.IGNORECASE),
]


class BenchError(RuntimeError):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    return Path(folder)


# a control line that turns the first iteration, gmin and source stepping off, so that the transient operating point is
# the method the deck chose rather than a fallback after the others failed
CHOSEN_OPTRAN = re.compile(r"^\s*optran\s+0\s+0\s+0\s", re.IGNORECASE | re.MULTILINE)
STEPPING = re.compile(r"(gmin|source) stepping", re.IGNORECASE)
OPTRAN_DONE = re.compile(r"transient op finished successfully", re.IGNORECASE)


def chose_optran(deck):
    """Whether the deck makes its operating point by a transient with gmin and source stepping off."""
    path = Path(deck)
    if not path.is_file():
        raise BenchError(f"{path}: no deck")
    return CHOSEN_OPTRAN.search(path.read_text(errors="replace")) is not None


def check_log(path, deck=None):
    """Raise when the ngspice log shows a failed operating point, or a transient one the deck did not choose."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no ngspice log")
    chosen = deck is not None and chose_optran(deck)
    lines = path.read_text(errors="replace").splitlines()
    started = finished = 0
    for number, line in enumerate(lines, start=1):
        for pattern in FAILED_OP:
            if pattern.search(line):
                raise BenchError(f"{path}:{number}: {line.strip()}")
        if TRANSIENT_OP.search(line):
            if not chosen:
                raise BenchError(f"{path}:{number}: {line.strip()}")
            started += 1
        if chosen and STEPPING.search(line):
            raise BenchError(f"{path}:{number}: {line.strip()} although the deck turned stepping off")
        if OPTRAN_DONE.search(line):
            finished += 1
    if started != finished:
        raise BenchError(f"{path}: {started} transient operating points started, {finished} finished")


def fail(error):
    print(f"bench failed: {error}", file=sys.stderr)
    sys.exit(1)
