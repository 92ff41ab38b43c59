import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "logic"))

from bench import BenchError, check_compile_output, read_sim_log  # noqa: E402

CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"


def test_passing_run():
    figures, failed = read_sim_log((FIXTURES / "logic_pass.log").read_text())
    assert figures == {"failures": 0, "unknown_outputs": 0}
    assert failed == []


def test_reset_fault_run():
    # reset gives code 7: every reset case fails, and an unknown rst_n at code 8 leaves every gate unknown
    figures, failed = read_sim_log((FIXTURES / "logic_reset_code_seven.log").read_text())
    assert figures == {"failures": 78, "unknown_outputs": 30}
    assert len(failed) == 78
    assert failed[0] == "FAIL rst_n low, code 0: add_n sub = 1111111 00000001, code 8 gives 1111111 00000000"


@pytest.mark.parametrize("case, message", [
    ("logic_count_mismatch.log", "counts 2 failures and printed 1"),
    ("logic_no_finish.log", r"\$finish"),
    ("logic_garbled.log", "line 1 not understood"),
    ("logic_no_unknown.log", "no unknown_outputs"),
    ("logic_warning_no_time.log", "time of the warning"),
    ("logic_foreign_warning.log", "line 1 not understood"),
])
def test_bad_run_fails(case, message):
    with pytest.raises(BenchError, match=message):
        read_sim_log((CASES / case).read_text())


def test_empty_run_fails():
    with pytest.raises(BenchError):
        read_sim_log("")


def test_compile_output():
    check_compile_output("logic/wt_decoder.sv:15: vvp.tgt sorry: Case unique/unique0 qualities are ignored.\n")
    with pytest.raises(BenchError, match="line 1"):
        check_compile_output("logic/wt_decoder_tb.sv:14: sorry: unpacked array parameters are not supported yet.\n")
