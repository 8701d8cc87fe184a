"""The frozen table keeps every row of the brief with the brief's own figure."""
import re

import pytest

from kusplit import spec

# Where each row's figure stands in the brief (the brief is read, not retyped).
BRIEF_PATTERNS = {
    "energy": r"energy per comparison\s*≤\s*([\d.]+)\s*fJ",
    "noise": r"noise\s*≤\s*([\d.]+)\s*mV rms",
    "offset": r"offset sigma\s*≤\s*([\d.]+)\s*mV",
    "area": r"area\s*≤\s*([\d.]+)\s*µm²",
    "strike_two": r"reaches\s*≥\s*([\d.]+)·VDD",
    "swing_gain_two": r"paper's\s*([\d.]+)%",
    "gain_loss": r"is a\s*([\d.]+)% gain loss",
}


def test_all_rows_present_and_loadable():
    s = spec.load()
    assert [r["id"] for r in s["graded"]] == list(spec.GRADED_IDS)
    assert s["conditions"]["vdd_v"] == [1.08, 1.32] and s["conditions"]["temp_c"] == [-55, 125]
    assert s["conditions"]["corners"] == ["tt", "ss", "ff", "sf", "fs"]


@pytest.mark.parametrize("rid", list(BRIEF_PATTERNS))
def test_brief_figure_matches_brief(rid, brief_text):
    m = re.search(BRIEF_PATTERNS[rid], brief_text)
    assert m, f"row {rid}: its figure was not found in the brief"
    assert spec.row(spec.load(), rid)["brief"]["value"] == pytest.approx(float(m.group(1)))


def test_a_missing_row_is_caught(tmp_path):
    import yaml
    s = yaml.safe_load(spec.SPEC_FILE.read_text())
    s["graded"] = s["graded"][:-1]
    f = tmp_path / "bad.yaml"
    f.write_text(yaml.safe_dump(s))
    with pytest.raises(spec.SpecError):
        spec.load(f)


def test_revised_limit_needs_reason(tmp_path):
    import yaml
    s = yaml.safe_load(spec.SPEC_FILE.read_text())
    s["graded"][0]["frozen"]["value"] = 200
    s["graded"][0]["reason"] = ""
    f = tmp_path / "bad.yaml"
    f.write_text(yaml.safe_dump(s))
    with pytest.raises(spec.SpecError):
        spec.load(f)


def test_spec_prints_brief_beside_frozen(capsys):
    from kusplit.cli import main
    assert main(["spec"]) == 0
    out = capsys.readouterr().out
    for rid in spec.GRADED_IDS:
        line = next(l for l in out.splitlines() if l.startswith(rid))
        assert line.count("<=") + line.count(">=") == 2


def test_unmet_list_is_one_list_of_graded_rows(tmp_path):
    rows = spec.unmet()
    assert all(r["row"] in spec.GRADED_IDS and r["netlist"] in spec.NETLISTS for r in rows if "row" in r)
    assert "figures not yet met" in spec.unmet_table()
    for bad in ("unmet:\n  - {row: speed, netlist: schematic, measured: x}\n",
                "unmet:\n  - {row: noise, netlist: layout, measured: x}\n",
                "unmet:\n  - {row: noise, netlist: schematic}\n",
                "unmet:\n  - {row: noise, netlist: schematic, measured: x}\n"
                "  - {row: noise, netlist: schematic, measured: y}\n"):
        f = tmp_path / "u.yaml"
        f.write_text(bad)
        with pytest.raises(spec.SpecError):
            spec.unmet(f)


def test_unmet_list_holds_planted_faults(tmp_path):
    """A planted fault the checks do not catch is on the same list, by its id; an entry names a
    row or a fault (not both), an unknown fault is refused, and none appears twice."""
    f = tmp_path / "u.yaml"
    f.write_text("unmet:\n  - {fault: mn1_finger, measured: 8 mV}\n")
    assert spec.is_unmet_fault("mn1_finger", f) and not spec.is_unmet_fault("mn1_half", f)
    assert "mn1_finger" in spec.unmet_table(f)
    for bad in ("unmet:\n  - {fault: nokit, measured: x}\n",
                "unmet:\n  - {fault: mn1_finger}\n",
                "unmet:\n  - {fault: mn1_finger, row: offset, netlist: schematic, measured: x}\n",
                "unmet:\n  - {fault: mn1_finger, measured: x}\n  - {fault: mn1_finger, measured: y}\n"):
        f.write_text(bad)
        with pytest.raises(spec.SpecError):
            spec.unmet(f)


def test_unmet_list_holds_failing_checks(tmp_path):
    """A check of the project's own that fails (the extracted latch nodes' reset residue) is on
    the same list by its id; an unknown check, one without its figure, one that also names a
    fault, and a repeated one are refused."""
    f = tmp_path / "u.yaml"
    f.write_text("unmet:\n  - {check: memory_x_extracted, measured: 4.9 mV}\n")
    assert spec.is_unmet_check("memory_x_extracted", f) and not spec.is_unmet_fault("memory_x_extracted", f)
    assert "memory_x_extracted" in spec.unmet_table(f)
    for bad in ("unmet:\n  - {check: nokit, measured: x}\n",
                "unmet:\n  - {check: memory_x_extracted}\n",
                "unmet:\n  - {check: memory_x_extracted, fault: mn1_finger, measured: x}\n",
                "unmet:\n  - {check: memory_x_extracted, measured: x}\n  - {check: memory_x_extracted, measured: y}\n"):
        f.write_text(bad)
        with pytest.raises(spec.SpecError):
            spec.unmet(f)


def test_unmet_row_may_name_its_variants(tmp_path):
    """An unmet row may name the variants it fails for (none named: every variant); a variant
    not on the list passes that row, an unknown or empty list is refused."""
    f = tmp_path / "u.yaml"
    f.write_text("unmet:\n  - {row: noise, netlist: post-layout, variants: [unhardened], measured: x}\n"
                 "  - {row: energy, netlist: post-layout, measured: y}\n")
    assert spec.is_unmet("noise", "post-layout", f) and spec.is_unmet("noise", "post-layout", f, variant="unhardened")
    assert not spec.is_unmet("noise", "post-layout", f, variant="two")
    assert spec.is_unmet("energy", "post-layout", f, variant="four")
    for bad in ("[nokit]", "[]", "two"):
        f.write_text(f"unmet:\n  - {{row: noise, netlist: post-layout, variants: {bad}, measured: x}}\n")
        with pytest.raises(spec.SpecError):
            spec.unmet(f)
