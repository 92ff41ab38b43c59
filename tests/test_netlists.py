import re
from pathlib import Path

import pytest

IP = Path(__file__).resolve().parents[1] / "ip"
MOS = re.compile(r"\bsg13_(lv|hv)_(nmos|pmos)\b")
LONGEST_UM = 10.0


def instances():
    for path in sorted(IP.glob("*.sp")):
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            if line[:1].lower() == "x" and MOS.search(line):
                yield f"{path.name}:{number}", line


def parameters(line):
    return dict(re.findall(r"(\w+)=(\S+)", line))


def microns(value):
    match = re.fullmatch(r"([\d.]+)u", value)
    if not match:
        raise ValueError(f"length {value} is not in um")
    return float(match.group(1))


def test_the_netlists_hold_mos_devices():
    assert len(list(instances())) > 100


@pytest.mark.parametrize("place,line", list(instances()))
def test_mos_within_the_fitted_length(place, line):
    assert microns(parameters(line)["l"]) <= LONGEST_UM, place


@pytest.mark.parametrize("place,line", list(instances()))
def test_mos_has_junction_areas_and_no_multiplier(place, line):
    given = parameters(line)
    assert {"as", "ad", "ps", "pd"} <= set(given), place
    assert "m" not in given, place


def test_long_device_is_refused():
    with pytest.raises(AssertionError):
        test_mos_within_the_fitted_length("case", "xm d g s b sg13_lv_nmos w=1u l=40u ng=1 as=1p ad=1p ps=1u pd=1u")
