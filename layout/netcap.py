"""Capacitance on nets of an extracted netlist: the extracted wiring capacitance plus the oxide capacitance of the
MOS gates on the net.

usage: python3 layout/netcap.py NETLIST NET [NET ...]

Wiring: every capacitor of the netlist with one end on the net, to ground or to another net, counted in full.
Gates: eps0 * epsroxo / toxo * W * L of each sg13_lv_nmos or sg13_lv_pmos whose gate is on the net, with toxo and
epsroxo of the typical card in the kit's sg13g2_moslv_parm.lib. This is the whole oxide capacitance, an upper bound
of what a gate in weak inversion presents. A net named as in the schematic (xtca.pt) also matches Magic's xtca_pt.
Exits 0, or 2 on a netlist or card that is missing or can't be read, or a net that isn't in the netlist.
"""
import os
import re
import sys
from pathlib import Path

PARM = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
EPS0 = 8.8541878128e-12
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetcapError(Exception):
    pass


def value(text):
    """A SPICE number (1.5e-16, 2u, 0.68p) in SI units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetcapError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def oxide_capacitance(path=PARM):
    """{"nmos": F/m2, "pmos": F/m2} of the kit's typical lv MOS cards."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetcapError(f"can't read the kit's MOS card: {error}") from None
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\.model\s+sg13g2_lv_{kind}_psp\s.*?(?=^\.model)", text, re.S | re.M)
        if not match:
            raise NetcapError(f"{path}: no card sg13g2_lv_{kind}_psp")
        toxo = re.search(r"\btoxo\s*=\s*'?\s*([0-9.eE+-]+)", match.group(0))
        epsroxo = re.search(r"\bepsroxo\s*=\s*([0-9.eE+-]+)", match.group(0))
        if not toxo or not epsroxo:
            raise NetcapError(f"{path}: no toxo or epsroxo in sg13g2_lv_{kind}_psp")
        found[kind] = EPS0 * float(epsroxo.group(1)) / float(toxo.group(1))
    return found


def net_capacitance(lines, net, cox):
    """(wiring F, gate oxide F, number of gates) on one net."""
    names = {net, net.replace(".", "_")}
    wiring, gates, count, seen = 0.0, 0.0, 0, False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise NetcapError(f"line {number}: a capacitor without two nets and a value: {line.strip()}")
            a, b = words[1], words[2]
            if (a in names) != (b in names):
                wiring += value(words[3])
            seen |= a in names or b in names
        elif kind == "x":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            seen |= any(n in names for n in nodes[:-1])
            model = nodes[-1].lower()
            if model in ("sg13_lv_nmos", "sg13_lv_pmos") and len(nodes) == 5 and nodes[1] in names:
                if "w" not in params or "l" not in params:
                    raise NetcapError(f"line {number}: a MOS without w or l: {line.strip()}")
                gates += cox[model[-4:]] * value(params["w"]) * value(params["l"]) * value(params.get("m", "1"))
                count += 1
    if not seen:
        raise NetcapError(f"no net {net} in the netlist")
    return wiring, gates, count


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        lines = Path(argv[1]).read_text().splitlines()
        cox = oxide_capacitance()
        rows = [(net, *net_capacitance(lines, net, cox)) for net in argv[2:]]
    except OSError as error:
        print(f"netcap: can't read the netlist: {error}", file=sys.stderr)
        return 2
    except NetcapError as error:
        print(f"netcap: {argv[1]}: {error}", file=sys.stderr)
        return 2
    print(f"{'net':12} {'wiring fF':>10} {'gates':>6} {'oxide pF':>9} {'total pF':>9}")
    for net, wiring, gates, count in rows:
        print(f"{net:12} {wiring * 1e15:10.1f} {count:6d} {gates * 1e12:9.3f} {(wiring + gates) * 1e12:9.3f}")
    print(f"netcap: {argv[1]}, oxide capacitance {cox['nmos'] * 1e3:.2f} (NMOS) and {cox['pmos'] * 1e3:.2f} (PMOS) "
          f"fF/um2 from the typical cards")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
