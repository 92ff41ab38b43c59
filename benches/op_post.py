import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import runlog  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

# the sweep's supply grid, so that the corner's supply is one of its points
VDD_MATCH_V = 1e-6

NODES = {
    "vref": "v(vref)",
    "ut": "v(ut)",
    "pg": "v(xdut.pg)",
    "nc2": "v(xdut.xcore.nc2)",
    "d1": "v(xdut.xcore.xptat.d1)",
    "n2": "v(xdut.xcore.xptat.n2)",
    "s3": "v(xdut.xcore.xptat.s3)",
    "x1": "v(xdut.xcore.xptat.x1)",
    "n2c": "v(xdut.xcore.xptat.n2c)",
    "fn": "v(xdut.xcore.xtca.fn)",
    "fp": "v(xdut.xcore.xtca.fp)",
    "pt": "v(xdut.xcore.xtca.pt)",
    "nt": "v(xdut.xcore.xtca.nt)",
    "adump": "v(xdut.xcore.xtca.adump)",
    "sdump": "v(xdut.xcore.xtca.sdump)",
}


def at_supply(record, vector, vdd):
    supply, values = record.vector(vector)
    match = np.flatnonzero(np.abs(supply - vdd) <= VDD_MATCH_V)
    if match.size != 1:
        raise MeasureError(f"{vdd} V is not a point of the supply sweep")
    return float(values[match[0]])


try:
    folder = runlog.run_dir()
    runlog.check_log(folder / "run.log")
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = read_wrdata(folder / "op.txt")
    node = {name: at_supply(record, vector, vdd) for name, vector in NODES.items()}
    idd = -at_supply(record, "i(vdd)", vdd)
    ut = node["ut"]

    print(f"vref = {node['vref']:.6f}")
    print(f"idd_ua = {idd * 1e6:.4f}")
    print(f"vds_mn1_v = {node['d1']:.5f}")
    print(f"vds_mn2_v = {node['n2'] - node['s3']:.5f}")

    # cascode margins
    print(f"margin_mn2cc_ut = {(node['pg'] - node['n2c']) / ut:.3f}")
    print(f"margin_mn1c_ut = {(node['x1'] - node['d1']) / ut:.3f}")
    print(f"margin_nc2_ut = {(vdd - node['nc2']) / ut:.3f}")

    # trim branch
    feeds = {"n": node["fn"] / ut, "p": (vdd - node["fp"]) / ut}
    diodes = {"n": node["nt"] / ut, "p": (vdd - node["pt"]) / ut}
    for side in ("n", "p"):
        print(f"margin_feed_{side}_ut = {feeds[side]:.3f}")
        print(f"margin_diode_{side}_ut = {diodes[side]:.3f}")
    print(f"margin_feed_ut = {min(feeds.values()):.3f}")
    print(f"margin_diode_ut = {min(diodes.values()):.3f}")

    # dump nodes against vref
    print(f"adump_mv = {(node['adump'] - node['vref']) * 1e3:.2f}")
    print(f"sdump_mv = {(node['sdump'] - node['vref']) * 1e3:.2f}")
except (runlog.BenchError, MeasureError, KeyError, ValueError) as error:
    runlog.fail(error)
