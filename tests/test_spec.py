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


@pytest.mark.parametrize("kind,eid,listed,other", [
    ("fault", "mn1_finger", spec.is_unmet_fault, "{row: offset, netlist: schematic}"),
    ("check", "memory_x_extracted", spec.is_unmet_check, "{fault: mn1_finger}")])
def test_unmet_list_holds_planted_faults_and_failing_checks(tmp_path, kind, eid, listed, other):
    """A planted fault the checks do not catch, or a check of the project's own that fails (the
    extracted latch nodes' reset residue), is on the same list by its id; an entry names one
    kind (not two), an unknown id or one without its figure is refused, and none appears twice."""
    f = tmp_path / "u.yaml"
    f.write_text(f"unmet:\n  - {{{kind}: {eid}, measured: 8 mV}}\n")
    assert listed(eid, f) and not listed("mn1_half", f) and not spec.is_unmet("offset", "schematic", f)
    assert (spec.is_unmet_fault if kind == "check" else spec.is_unmet_check)(eid, f) is False
    assert eid in spec.unmet_table(f)
    two = other.strip("{}")
    for bad in (f"unmet:\n  - {{{kind}: nokit, measured: x}}\n",
                f"unmet:\n  - {{{kind}: {eid}}}\n",
                f"unmet:\n  - {{{kind}: {eid}, {two}, measured: x}}\n",
                f"unmet:\n  - {{{kind}: {eid}, measured: x}}\n  - {{{kind}: {eid}, measured: y}}\n"):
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
