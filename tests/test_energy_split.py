"""The energy split by device group (kusplit/sim/energysplit.py, benches/energy_split.cir):
its total against the energy bench (an independent deck), every VDD terminal in a group, and
a clock inverter's share found where there is one."""
from __future__ import annotations

import pytest

from kusplit.circuit import netlist as nl
from kusplit.sim import benches as B
from kusplit.sim import energysplit as E
from kusplit.sim import ngspice as ng

OP = ng.OpPoint("tt", 1.2, 27)


def test_split_total_matches_energy_bench(build_dir):
    B.use_netlists(None)
    e = E.energy_split("two", OP, build_dir / "energy_split" / "two")
    ref = B.energy("two", OP, build_dir / "energy_split" / "two_ref")["e_fj"]
    assert e["total"] == pytest.approx(ref, rel=1e-3)
    assert e["rst"] > 0.3 * e["total"] and e["latch"] > 0.1 * e["total"]
    assert e["ckinv"] == pytest.approx(0.0, abs=0.01)          # no clock inverter any more
    # over whole cycles a capacitance draws no net charge: the remainder is about zero
    assert abs(e["wiring"]) < 0.01 * e["total"]


def test_a_clock_inverter_is_found(build_dir):
    """The landed design's clock inverter (CLKB) put back on the schematic: its share appears."""
    text = nl.write("two").replace(".ends", "XMPCK CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1\n"
                                            "XMNCK CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1\n.ends")
    B.use_netlists({"two": text})
    try:
        e = E.energy_split("two", OP, build_dir / "energy_split" / "two_ckinv")
    finally:
        B.use_netlists(None)
    assert e["ckinv"] > 1.0


def test_vdd_terminal_in_no_group_is_refused():
    text = nl.write("two").replace(".ends", "XBAD OUTP OUTM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1\n.ends")
    with pytest.raises(B.BenchError, match="XBAD"):
        E.split(text)


def test_split_without_subckt_is_refused():
    with pytest.raises(B.BenchError, match="subckt"):
        E.split("* nothing here\n")
