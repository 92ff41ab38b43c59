import re
from pathlib import Path

from measure.errors import MeasureError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
VALUE = re.compile(r"^([0-9.]+(?:e[+-]?\d+)?)([a-z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def read_subckts(paths):
    """{name: (ports, [element words])} of every .subckt in the files, continuation lines joined."""
    subckts, name = {}, None
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such netlist")
        lines = []
        for raw in path.read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                if len(words) < 2:
                    raise MeasureError(f"{path}: .subckt without a name")
                name = words[1].lower()
                subckts[name] = ([w.lower() for w in words[2:] if "=" not in w], [])
            elif key == ".ends":
                name = None
            elif name and not key.startswith("."):
                subckts[name][1].append([w.lower() for w in words])
    return subckts


def capacitance(text):
    match = VALUE.match(text.lower())
    if not match or match.group(2)[:1] not in SCALE:
        raise MeasureError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)[:1]]


def flatten(subckts, top, instance, nets):
    """Primitive elements under one instance of top, as (path, model, {pin: net}, value).

    Nets are hierarchical names (xdut.pg); a MOS gives its pins d, g, s and b and the ngspice name of
    its device inside the kit's subcircuit, a capacitor its two nets and its value in farads."""
    if top not in subckts:
        raise MeasureError(f"no subcircuit {top}")
    ports, body = subckts[top]
    if len(ports) != len(nets):
        raise MeasureError(f"{instance}: {len(nets)} nets for the {len(ports)} ports of {top}")
    local = dict(zip(ports, nets))

    def net(name):
        if name in ("0", "gnd"):
            return "0"
        return local.get(name, f"{instance}.{name}")

    found = []
    for words in body:
        kind = words[0][0]
        args = [w for w in words[1:] if "=" not in w]
        if kind == "c":
            if len(args) < 3:
                raise MeasureError(f"{instance}.{words[0]}: a capacitor needs two nets and a value")
            found.append((f"{instance}.{words[0]}", "c", {"a": net(args[0]), "b": net(args[1])},
                          capacitance(args[2])))
        elif kind == "x":
            model = args[-1]
            pins = [net(a) for a in args[:-1]]
            path = f"{instance}.{words[0]}"
            if model in MOS_MODELS:
                if len(pins) != 4:
                    raise MeasureError(f"{path}: a MOS needs four nets")
                device = f"n.{path}.n{model}"
                found.append((device, model, dict(zip("dgsb", pins)), None))
            elif model in subckts:
                found += flatten(subckts, model, path, pins)
    return found


def on_net(elements, net):
    """The capacitances that load one net: MOS gates (cgg), MOS drains and sources (cdd, css) and capacitors.

    Returns [(device, parameter)] to ask ngspice for, and the farads of the capacitors on the net."""
    queries, fixed, hits = [], 0.0, 0
    for path, model, pins, value in elements:
        if model == "c":
            if net in (pins["a"], pins["b"]) and pins["a"] != pins["b"]:
                fixed += value
                hits += 1
            continue
        if pins["g"] == net:
            queries.append((path, "cgg"))
        for pin in "ds":
            if pins[pin] == net and pins["g"] != net:
                queries.append((path, f"c{pin}{pin}"))
    if not queries and not hits:
        raise MeasureError(f"nothing loads {net}")
    return queries, fixed
