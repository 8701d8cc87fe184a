"""The merged-tails planted fault on any two-path netlist text (benches.merge_tails), so that the
post-layout campaign runs it on the extracted netlist too.

The sweep deck itself (benches/strike_sweep.cir) is held against the one-strike deck
(benches/strike.cir) in the campaign's own runs (tests/test_bench_campaign.py: the two-path at
the worst strike time of each tau_f and at the start at every short corner, the merged tails at
their worst strike times, where the outputs are between the rails).
"""
import re

import pytest

from kusplit.circuit import netlist as nl
from kusplit.sim import benches as B

NET = r"(?<![\w.]){}(?![\w.])"


def test_merge_tails_is_the_schematic_fault():
    """On the schematic, renaming VT1 to VT0 is the generator's merged split (bar its name)."""
    a = B.merge_tails(nl.write("two")).splitlines()[2:]
    b = B.netlist("two", "merged").splitlines()[2:]
    assert a == b


def test_merge_tails_refuses_other_netlists():
    for v in ("unhardened", "four"):
        with pytest.raises(B.BenchError):
            B.merge_tails(nl.write(v))
    with pytest.raises(B.BenchError):
        B.netlist("two", "merged_extracted")                  # no extracted netlist in use
    with pytest.raises(B.BenchError):
        B.netlist("two", "no_such_fault")


def test_merge_tails_on_the_extracted_two_path(extracted):
    """A pure rename of one net in Magic's netlist: every token equal except VT1 -> VT0, and the
    campaign's fault 'merged_extracted' is that text."""
    t = extracted["two"]
    assert re.search(NET.format("VT1"), t) and re.search(NET.format("VT0"), t)
    m = B.merge_tails(t)
    assert not re.search(NET.format("VT1"), m)
    a, b = re.findall(r"\S+", t), re.findall(r"\S+", m)
    assert len(a) == len(b)
    diff = [(x, y) for x, y in zip(a, b) if x != y]
    assert diff and all(x == "VT1" and y == "VT0" for x, y in diff)
    B.use_netlists({"two": t})
    try:
        assert B.netlist("two", "merged_extracted") == m
    finally:
        B.use_netlists(None)
    for v in ("unhardened", "four"):
        with pytest.raises(B.BenchError):
            B.merge_tails(extracted[v])
