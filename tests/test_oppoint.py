import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import oppoint  # noqa: E402
import runlog  # noqa: E402
import trim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_rows_of_a_transient_keep_node_voltages_only():
    rows = oppoint.read_rows(CASES / "oppoint_tran.txt")
    assert [time for time, _ in rows] == [0.0, 5e-6]
    assert rows[1][1] == {"v(vref)": 0.541, "v(code0)": 1.08}
    assert oppoint.read_last_point(CASES / "oppoint_tran.txt") == rows[1]


def test_a_short_row_is_an_error():
    with pytest.raises(runlog.BenchError, match="line 3"):
        oppoint.read_rows(CASES / "oppoint_short_row.txt")


def pwl_value(source, time_us):
    """Value of a PWL source card of the walk at time_us, between its points."""
    pairs = re.search(r"pwl\((.*)\)", source).group(1).split()
    times = [float(token.rstrip("u")) for token in pairs[0::2]]
    values = [float(token) for token in pairs[1::2]]
    return float(np.interp(time_us, times, values))


def test_the_walk_sets_each_code_before_its_reading():
    sources = [trim.bit_source(bit, 1.08) for bit in range(4)]
    assert sorted(trim.WALK) == list(range(16))
    for index, code in enumerate(trim.WALK):
        read = trim.read_time_us(index)
        # the code stands from its change, WALK_SETTLE_US before the reading, to the reading
        for time in (read - trim.WALK_SETTLE_US + trim.EDGE_US, read):
            bits = [pwl_value(source, time) for source in sources]
            assert sum(int(round(value)) << bit for bit, value in enumerate(bits)) == code
            assert all(value in (0.0, 1.0) for value in bits)


def test_reset_holds_the_power_up_and_is_released_before_the_first_reading():
    reset = trim.reset_source()
    assert pwl_value(reset, trim.RAMP_US) == 0.0
    release = trim.read_time_us(0) - trim.RELEASE_SETTLE_US
    assert pwl_value(reset, release) == 0.0
    assert pwl_value(reset, release + trim.EDGE_US) == 1.0
    assert all(pwl_value(reset, trim.read_time_us(index)) == 1.0 for index in range(len(trim.WALK)))
