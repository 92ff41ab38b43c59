import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "waver_trim_model.sv"
DECODER = ROOT / "logic" / "wt_decoder.sv"
TESTBENCH = ROOT / "logic" / "wt_decoder_tb.sv"

# Icarus drops the unique qualifier of the decoder's case with this notice. The testbench drives
# every code, so the check that the qualifier would add is made there.
COMPILE_NOTICES = [re.compile(r"\S+:\d+: vvp\.tgt sorry: Case unique/unique0 qualities are ignored\.")]

FIGURE = re.compile(r"(failures|unknown_outputs) = (\d+)")
FAILURE = re.compile(r"FAIL \S.*")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
# the model warns, with the time on a line of its own, whenever a gate is unknown
MODEL_WARNING = re.compile(r"WARNING: \S*waver_trim_model\.sv:\d+: waver_trim_model: \S.*")
WARNING_TIME = re.compile(r"Time: \d+\s+Scope: \S+")


class BenchError(RuntimeError):
    pass


def check_compile_output(text):
    for number, line in enumerate(text.splitlines(), start=1):
        if line.strip() and not any(notice.fullmatch(line.strip()) for notice in COMPILE_NOTICES):
            raise BenchError(f"iverilog output line {number}: {line.strip()}")


def read_sim_log(text):
    """Figures of the testbench, and its failure lines, from the whole simulator output."""
    figures = {}
    failed = []
    finished = 0
    warned = False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if warned:
            if not WARNING_TIME.fullmatch(line):
                raise BenchError(f"simulator line {number} should give the time of the warning above: {line!r}")
            warned = False
            continue
        figure = FIGURE.fullmatch(line)
        if figure:
            if figure.group(1) in figures:
                raise BenchError(f"simulator line {number} repeats {figure.group(1)}")
            figures[figure.group(1)] = int(figure.group(2))
        elif FAILURE.fullmatch(line):
            failed.append(line)
        elif FINISH.fullmatch(line):
            finished += 1
        elif MODEL_WARNING.fullmatch(line):
            warned = True
        else:
            raise BenchError(f"simulator line {number} not understood: {line!r}")

    if finished != 1:
        raise BenchError("the testbench did not reach its $finish once")
    for name in ("failures", "unknown_outputs"):
        if name not in figures:
            raise BenchError(f"the testbench printed no {name}")
    if figures["failures"] != len(failed):
        raise BenchError(f"the testbench counts {figures['failures']} failures and printed {len(failed)}")
    return figures, failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", type=Path, default=MODEL)
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    for source in (args.model, DECODER, TESTBENCH):
        if not source.is_file():
            raise BenchError(f"{source} not found")

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(signoff_dir) if signoff_dir else ROOT / "build") / "logic"
    work.mkdir(parents=True, exist_ok=True)
    image = work / "wt_decoder_tb.vvp"
    image.unlink(missing_ok=True)

    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(args.model), str(DECODER), str(TESTBENCH)],
                           capture_output=True, text=True)
    (work / "compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"iverilog exited with {built.returncode}:\n{built.stdout}{built.stderr}")
    check_compile_output(built.stdout + built.stderr)

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    (work / "sim.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode}:\n{ran.stdout}{ran.stderr}")
    figures, failed = read_sim_log(ran.stdout + ran.stderr)

    for line in failed:
        print(line, file=sys.stderr)
    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
