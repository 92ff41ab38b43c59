import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import oppoint  # noqa: E402
import runlog  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.loopgain import read_injection  # noqa: E402
from oppoint import OSDI, kit_file  # noqa: E402

TOP = "waver_trim"

# the follower's gate net, in the schematic block and in the flat extracted core (Magic's name, or the
# schematic's name that the project's copy of the extraction keeps, layout/selft.py)
BREAKS = {"wt_ptat": ("x1",), "wt_core": ("xptat_x1", "xptat.x1")}

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
FIRST_FREQ = 0.1
LAST_FREQ = 1e9
POINTS_PER_DECADE = 40

DUT = """
vdd vdd 0 {vdd}

* trim register held in reset, code 8
xlo lo vdd 0 sg13g2_tielo
rrst lo rst_n 1k
rcode lo code 1k

xdut vdd 0 vref rst_n code code code code waver_trim
xload vref 0 cap_cmim w=36.5u l=36.5u
"""


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise runlog.BenchError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_subckts(lines):
    """Map of subcircuit name to (ports, body lines), and the lines outside any."""
    subckts = {}
    outside = []
    name = None
    for line in lines:
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if name is not None:
                raise runlog.BenchError(f"nested .subckt {tokens[1]} inside {name}")
            name = tokens[1].lower()
            ports = [token for token in tokens[2:] if "=" not in token]
            subckts[name] = (ports, [])
        elif word == ".ends":
            if name is None:
                raise runlog.BenchError(".ends without .subckt")
            name = None
        elif name is None:
            outside.append(line)
        else:
            subckts[name][1].append(line)
    if name is not None:
        raise runlog.BenchError(f".subckt {name} has no .ends")
    return subckts, outside


def instance_of(line):
    """(name, subcircuit or model, nodes) of an x line."""
    tokens = [token for token in line.split() if "=" not in token]
    return tokens[0].lower(), tokens[-1].lower(), [node.lower() for node in tokens[1:-1]]


def mos_gate(line):
    """Gate net of a MOS line, or None for any other element."""
    letter = line[0].lower()
    if letter == "m":
        tokens = line.split()
        return tokens[2].lower() if len(tokens) > 5 else None
    if letter == "x":
        _, model, nodes = instance_of(line)
        if MOS_MODEL.match(model) and len(nodes) == 4:
            return nodes[1]
    return None


def find_break(subckts):
    """Instance path, subcircuit and net of the one follower gate net in the hierarchy."""
    if TOP not in subckts:
        raise runlog.BenchError(f"no subcircuit {TOP}")
    found = []
    stack = [(TOP, [])]
    while stack:
        name, path = stack.pop()
        if len(path) > 20:
            raise runlog.BenchError(f"hierarchy below {TOP} is recursive")
        body = subckts[name][1]
        for net in BREAKS.get(name, ()):
            if any(mos_gate(line) == net for line in body):
                found.append((path, name, net))
        for line in body:
            if line[0].lower() == "x":
                instance, child, _ = instance_of(line)
                if child in subckts:
                    stack.append((child, path + [instance]))
    if len(found) != 1:
        places = ", ".join(f"{'.'.join(path)} ({name})" for path, name, _ in found) or "none"
        raise runlog.BenchError(f"expected one follower gate net in the hierarchy, found {places}")
    return found[0]


def open_loop(lines, subckt, net, source_ac, current_ac):
    """Netlist lines with every MOS gate on net moved to a new net behind a 0 V source."""
    opened = f"{net}_break"
    edited = []
    inside = None
    moved = 0
    for line in lines:
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            inside = tokens[1].lower()
        elif word == ".ends" and inside == subckt:
            edited.append(f"vstab {net} {opened} dc 0 ac {source_ac}")
            edited.append(f"istab 0 {net} dc 0 ac {current_ac}")
            inside = None
        elif word == ".ends":
            inside = None
        elif inside == subckt:
            if opened in (token.lower() for token in tokens):
                raise runlog.BenchError(f"net {opened} already exists in {subckt}")
            if mos_gate(line) == net:
                tokens[2] = opened
                line = " ".join(tokens)
                moved += 1
        edited.append(line)
    if moved == 0:
        raise runlog.BenchError(f"no MOS gate on {net} in {subckt}")
    return edited, moved


def body_of(folder, run, lines, includes, vdd):
    netlist = folder / f"loop_{run}.spice"
    netlist.write_text("\n".join(lines) + "\n")
    return [
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {netlist}",
        *[f".include {path}" for path in includes],
        DUT.format(vdd=vdd),
    ]


def write_run(folder, run, body, nodesets, prefix, net):

    driven = f"v({prefix}.{net})"
    opened = f"v({prefix}.{net}_break)"
    source = f"i(v.{prefix}.vstab)"
    if run == "v":
        figures = [
            f"let ratio = -{driven}/{opened}",
            "let tv_re = real(ratio)",
            "let tv_im = imag(ratio)",
            "wrdata tv.txt tv_re tv_im",
        ]
    else:
        # the unit current into x1 splits between the gates, through vstab, and the driver side
        figures = [
            f"let into_gate = {source}",
            "let ratio = (1 - into_gate)/into_gate",
            "let ti_re = real(ratio)",
            "let ti_im = imag(ratio)",
            "wrdata ti.txt ti_re ti_im",
        ]

    deck = [
        "waver-trim follower loop, double injection",
        *body,
        *nodesets,
        ".control",
        "set num_threads=1",
        oppoint.START,
        "set wr_vecnames",
        f"save {driven} {opened} {source}",
        f"ac dec {POINTS_PER_DECADE} {FIRST_FREQ} {LAST_FREQ}",
        *figures,
        ".endc",
        ".end",
        "",
    ]
    path = folder / f"stability_{run}.sp"
    path.write_text("\n".join(deck))
    return path


def simulate(folder, deck):
    log = deck.with_suffix(".log")
    with log.open("w") as out:
        result = subprocess.run(
            ["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT
        )
    if result.returncode != 0:
        raise runlog.BenchError(f"ngspice exited with {result.returncode}, see {log}")
    runlog.check_log(log)


def main():
    folder = runlog.run_dir()
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not os.environ.get("SIGNOFF_HEADER") or not netlist:
        raise runlog.BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    decoder = ROOT / "build" / "wt_decoder.sp"
    if not decoder.is_file():
        raise runlog.BenchError(f"{decoder}: not built, run make")

    # the levels above the blocks, unless the netlist under test brings its own
    under_test = logical_lines(Path(netlist).read_text())
    own = split_subckts(under_test)[0]
    subckts = dict(own)
    includes = []
    for level in ("wt_core", "waver_trim"):
        if level not in subckts:
            path = ROOT / "ip" / f"{level}.sp"
            includes.append(path)
            subckts.update(split_subckts(logical_lines(path.read_text()))[0])
    includes += [decoder, kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")]

    path, subckt, net = find_break(subckts)
    if subckt not in own:
        raise runlog.BenchError(f"{subckt} holds the follower but is not in the netlist under test")
    prefix = ".".join(["xdut", *path])

    # loop opened in the copy only
    # the voltage run drives the 0 V source and the current run puts 1 A of AC into x1
    opened_v, moved = open_loop(under_test, subckt, net, 1, 0)
    opened_i, _ = open_loop(under_test, subckt, net, 0, 1)
    (folder / ".spiceinit").write_text(
        "".join(f"osdi '{kit_file('libs.tech', 'ngspice', 'osdi', name)}'\n" for name in OSDI)
    )

    for name in ("tv.txt", "ti.txt"):
        (folder / name).unlink(missing_ok=True)

    # both runs share the closed loop's operating point, since the sources carry no DC
    bodies = {run: body_of(folder, run, lines, includes, vdd) for run, lines in (("v", opened_v), ("i", opened_i))}
    nodesets = oppoint.nodeset_lines(oppoint.settle(folder, "stability", bodies["v"], vdd))
    for run in ("v", "i"):
        simulate(folder, write_run(folder, run, bodies[run], nodesets, prefix, net))

    figures = read_injection(folder / "tv.txt", folder / "ti.txt")
    print(f"pm_deg = {figures.pm_deg:.2f}")
    print(f"gain_db = {figures.gain_db:.2f}")
    print(f"crossover_hz = {figures.crossover_hz:.4g}")
    print(f"gates_opened = {moved}")


if __name__ == "__main__":
    try:
        main()
    except (runlog.BenchError, MeasureError, KeyError, ValueError, OSError) as error:
        runlog.fail(error)
