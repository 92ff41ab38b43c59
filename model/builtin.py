"""Write a parameter file of the model bench into the built-in values of the real-number model."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.modelfit import read_parameters  # noqa: E402

MODEL = ROOT / "model" / "waver_trim_model.sv"
LINES = ("core", "add", "sub")
SURFACES = ("out", "ctat")
TEMPS = ("cold", "nom", "hot")
VALUES_A_LINE = 8


def constant(text, name):
    found = re.search(rf"localparam int {name} = (\d+);", text)
    if not found:
        raise SystemExit(f"{MODEL}: no localparam {name}")
    return int(found.group(1))


def tables(values, text):
    """The flat line and surface tables of the model from a parameter file's entries."""
    line_points = constant(text, "LINE_POINTS")
    supply_points = constant(text, "SUPPLY_POINTS")
    head_points = constant(text, "HEAD_POINTS")
    line = [f"{branch}_{temp}_{point}" for branch in LINES for temp in TEMPS for point in range(line_points)]
    surface = [f"{branch}_{temp}_{row}_{column}" for branch in SURFACES for temp in TEMPS
               for row in range(supply_points) for column in range(head_points)]
    missing = [name for name in line + surface if name not in values]
    if missing:
        raise SystemExit(f"the parameter file has no {missing[0]}")
    return [values[name] for name in line], [values[name] for name in surface]


def literal(name, size, numbers):
    rows = [", ".join(f"{value:.6g}" for value in numbers[index:index + VALUES_A_LINE])
            for index in range(0, len(numbers), VALUES_A_LINE)]
    return f"  real {name} [{size}] = '{{\n    " + ",\n    ".join(rows) + "\n  };\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", type=Path, help="model_params.txt of a model bench run")
    args = parser.parse_args()
    values = read_parameters(args.params)
    text = MODEL.read_text()
    for name, value in values.items():
        if "_cold_" in name or "_nom_" in name or "_hot_" in name:
            continue
        text, count = re.subn(rf"^(  real {name} = )[^;]+;", lambda found: f"{found.group(1)}{value:.6g};", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"{MODEL}: no built-in value {name}")
    line, surface = tables(values, text)
    block = (literal("line_table", "LINES * LINE_SIZE", line)
             + literal("surface_table", "SURFACES * SURFACE_SIZE", surface))
    begin = text.index("  // begin built-in tables\n") + len("  // begin built-in tables\n")
    end = text.index("  // end built-in tables")
    MODEL.write_text(text[:begin] + block + text[end:])


if __name__ == "__main__":
    main()
