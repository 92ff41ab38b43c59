import os
import re
import sys
from pathlib import Path

# ngspice words for an operating point that failed or was replaced by a transient one
FAILED_OP = [
    re.compile(r"transient op started", re.IGNORECASE),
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


def check_log(path):
    """Raise when the ngspice log shows a failed or transient operating point."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no ngspice log")
    check_text(path.read_text(errors="replace"), str(path))


def check_text(text, where):
    """Raise when a part of an ngspice log shows a failed or transient operating point."""
    for number, line in enumerate(text.splitlines(), start=1):
        for pattern in FAILED_OP:
            if pattern.search(line):
                raise BenchError(f"{where}:{number}: {line.strip()}")


def fail(error):
    print(f"bench failed: {error}", file=sys.stderr)
    sys.exit(1)
