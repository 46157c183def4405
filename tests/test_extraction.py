# ----------------------------------------------------------------------------
# test_extraction.py : merging the fingers of an extracted netlist
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from palna import extraction

CASES = Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, nodes, model, values = extraction.split_device(line)
            found[(tuple(nodes), model, values.get("w"))] = values
    return found


def test_fingers_merge_into_one_instance_with_their_areas():
    merged = devices(extraction.merge((CASES / "fingers.spice").read_text()))
    four = merged[(("D", "G", "S", "B"), "sky130_fd_pr__nfet_01v8", "4")]
    assert four["m"] == "4" and four["mult"] == "4"
    # m copies of the mean give the totals on each node: X1 and X3 have D as
    # their source, so their source areas count on D
    assert 4 * float(four["ad"]) == pytest.approx(0.58 + 0.58 + 0.58 + 1.16)
    assert 4 * float(four["as"]) == pytest.approx(1.16 + 0.58 + 0.58 + 0.58)
    assert 4 * float(four["pd"]) == pytest.approx(4.58 + 4.29 + 4.29 + 9.16)
    assert 4 * float(four["ps"]) == pytest.approx(9.16 + 4.29 + 4.29 + 4.58)


def test_other_sizes_and_elements_stay_apart():
    text = extraction.merge((CASES / "fingers.spice").read_text())
    two = devices(text)[(("D", "G", "S", "B"), "sky130_fd_pr__nfet_01v8", "2")]
    assert two["m"] == "1"
    assert "X5 D S sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    assert "Cw0 D S 1.5e-15" in text and "Cw1 G B 2.5e-15" in text


def test_swapped_pair_with_unequal_areas_keeps_the_drain_side():
    text = (".subckt one D G S B\n"
            "X0 S G D B sky130_fd_pr__nfet_01v8 ad=1 as=3 pd=2 ps=6 w=1 l=0.15\n"
            ".ends one\n")
    values = next(iter(devices(extraction.merge(text)).values()))
    # the device is written D G S B, so the drain is the first node's side
    assert float(values["ad"]) == pytest.approx(3) and float(values["as"]) == pytest.approx(1)


@pytest.mark.parametrize("text", [
    ".subckt one D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n.ends one\n",
    ".subckt one D G S B\nX0 D G S sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends one\n",
    ".subckt one D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1x l=0.15\n.ends one\n",
    ".subckt one D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(text)
