#!/usr/bin/env python3
"""Types out ip/wt_tca.sp, whose fifteen trim units differ only in their index."""

import sys
from pathlib import Path

ADD_UNITS = 7
SUB_UNITS = 8

# one step is the branch current I1/4 over PARALLEL * SERIES
PARALLEL = 4
SERIES = 4

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def junctions(width):
    """as, ad, ps and pd of a one-finger device with 0.34 um of diffusion each side."""
    area = round(width * 0.34, 3)
    perimeter = round(2 * (width + 0.34), 3)
    return f"as={area}p ad={area}p ps={perimeter}u pd={perimeter}u"


def mos(name, drain, gate, source, model, width, length):
    bulk = "vss" if model == NMOS else "vdd"
    return f"{name} {drain} {gate} {source} {bulk} {model} w={width}u l={length}u ng=1 {junctions(width)}"


def stack(prefix, top, gate, bottom, model, width, length, count):
    """count units in series from top to bottom, all on one gate."""
    nodes = [top] + [f"{prefix.lstrip('x')}_{k}" for k in range(1, count)] + [bottom]
    return [mos(f"{prefix}_{k}", nodes[k - 1], gate, nodes[k], model, width, length) for k in range(1, count + 1)]


# trim units
N_UNIT = (0.5, 10)
P_UNIT = (2, 10)
# switches of the smallest width, because their channel and overlap charge reaches vref at each code
# change. at 0.3u the change from code 0 to 15 kicked vref by 2.07 mV at tt, at 0.15u by 1.09 mV
SWITCH = (0.15, 0.13)
REPLICA = (0.3, 0.13)


def netlist():
    ports = ["vdd", "vss", "pc", "ng", "nc", "vref"]
    ports += [f"add_n{j}" for j in range(ADD_UNITS)] + [f"sub{j}" for j in range(SUB_UNITS)]
    out = [f"* typed out by ip/wt_tca.py, {ADD_UNITS} add and {SUB_UNITS} subtract units of I1/{4 * PARALLEL * SERIES}", ""]
    out.append(f".subckt wt_tca {' '.join(ports)}")

    out += ["", "* feed from ng, a quarter of mn1 at mn1's own drain voltage",
            "* the cascode is a quarter of mn1's, so at the same current density it leaves the feed where mn1 sits",
            mos("xmfn", "fn", "ng", "vss", NMOS, 8, 2),
            mos("xmfnc", "pt", "nc", "fn", NMOS, 1, 10)]

    out += ["", f"* pt diode, {PARALLEL} pmos units in parallel"]
    out += [mos(f"xmpt_{k}", "pt", "pt", "vdd", PMOS, *P_UNIT) for k in range(1, PARALLEL + 1)]

    out += ["", "* feed from pt into the nt diode, the same units under a cascode on pc",
            "* the cascode runs at the core cascodes' current density, so the feed keeps the core mirror's drain room"]
    out += [mos(f"xmfp_{k}", "fp", "pt", "vdd", PMOS, *P_UNIT) for k in range(1, PARALLEL + 1)]
    out.append(mos("xmfpc", "nt", "pc", "fp", PMOS, *P_UNIT))

    out += ["", f"* nt diode, {PARALLEL} nmos units in parallel",
            "* a unit this narrow runs twenty times mn1's current density, which keeps the diode above 5 ut at fast, 90 C"]
    out += [mos(f"xmnt_{k}", "nt", "nt", "vss", NMOS, *N_UNIT) for k in range(1, PARALLEL + 1)]

    for j in range(ADD_UNITS):
        out += ["", f"* add unit {j}"]
        if j == 0:
            out.append(f"* {SERIES} pmos units in series, cascoded on pc because vdd - vref follows the supply")
        out += stack(f"xmpa{j}", f"ca{j}", "pt", "vdd", PMOS, *P_UNIT, SERIES)[::-1]
        out.append(mos(f"xmpa{j}c", f"aout{j}", "pc", f"ca{j}", PMOS, *P_UNIT))
        out.append(mos(f"xmsa{j}", "vref", f"add_n{j}", f"aout{j}", PMOS, *SWITCH))
        out.append(mos(f"xmda{j}", "adump", f"add_n{j}", f"aout{j}", NMOS, *SWITCH))
        if j == 0:
            out.append("* antenna diode of the code line, in the nwell beside the switch gates")
            out.append("* dpantenna rather than dantenna, whose model steps by 22 pA at 3 ut of reverse bias in ngspice")
            out.append("* and stops every dc sweep (design failure note Antenna diode)")
        out.append(f"xdaa{j} add_n{j} vdd dpantenna w=0.78u l=0.78u")

    for j in range(SUB_UNITS):
        out += ["", f"* subtract unit {j}"]
        if j == 0:
            out.append(f"* {SERIES} nmos units in series, no cascode because the drain sits at vref or sdump")
        out += stack(f"xmns{j}", f"sout{j}", "nt", "vss", NMOS, *N_UNIT, SERIES)
        out.append(mos(f"xmss{j}", "vref", f"sub{j}", f"sout{j}", NMOS, *SWITCH))
        out.append(mos(f"xmds{j}", "sdump", f"sub{j}", f"sout{j}", PMOS, *SWITCH))
        out.append(f"xdas{j} sub{j} vdd dpantenna w=0.78u l=0.78u")

    out += ["", "* add dump node",
            "* one pmos unit sources four steps into adump, and the off add units dump theirs there too",
            "* a pmos replica with its gate at vss takes all of it, so adump sits a pmos threshold above vss,",
            "* 50 to 150 mV under vref at tt and fast (op bench adump_mv), which is what the code-change kick sees",
            mos("xmqa", "adump", "pt", "vdd", PMOS, *P_UNIT),
            mos("xmra", "vss", "vss", "adump", PMOS, *REPLICA)]

    out += ["", "* subtract dump node",
            "* three pmos units source twelve steps, of which the off subtract units draw up to eight",
            "* the rest flows through a pmos replica with its gate at vss, so sdump sits a pmos threshold above vss,",
            "* 80 to 200 mV under vref at tt and fast (op bench sdump_mv)"]
    out += [mos(f"xmqs_{k}", "sdump", "pt", "vdd", PMOS, *P_UNIT) for k in range(1, 4)]
    out.append(mos("xmrs", "vss", "vss", "sdump", PMOS, *REPLICA))

    out += ["", ".ends wt_tca", ""]
    return "\n".join(out)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".sp")
    target.write_text(netlist())
