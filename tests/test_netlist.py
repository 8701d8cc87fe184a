"""Foundation: netlists of the three variants, bad input refused."""
import re
import subprocess
import sys

import pytest

from kusplit import kit
from kusplit.circuit import netlist as nl, sizing
from kusplit.circuit.sizing import SIZING, SizeError


def _devs(text):
    return [l.split() for l in text.splitlines() if l[:1] in "XM" and not l.startswith("*")]


def _wl(fields):
    kv = dict(f.split("=") for f in fields if "=" in f)
    return float(kv["w"].rstrip("u")), float(kv["l"].rstrip("u"))


@pytest.mark.parametrize("variant,paths", [("unhardened", 1), ("two", 2), ("four", 4)])
def test_paths_and_sizes(variant, paths):
    text = nl.write(variant)
    devs = _devs(text)
    assert {d[5] for d in devs} <= set(kit.DEVICES)
    tails = [d for d in devs if d[0].startswith("XMN5_")]
    caps = [d for d in devs if d[0].startswith("XMCT_")]
    assert len(tails) == paths and len(caps) == paths
    w5, _ = _wl(tails[0])
    wc, lc = _wl(caps[0])
    assert w5 == pytest.approx(SIZING["M5"].w_um / paths)
    assert wc == pytest.approx(SIZING["CT"].w_um / paths) and lc == SIZING["CT"].l_um
    # each path has its own tail node and (slice split) its own common source
    assert len({d[3] for d in tails}) == paths and len({d[1] for d in tails}) == paths


def test_totals_equal_across_variants():
    def total(variant):
        acc = {}
        for d in nl.devices(variant):
            key = re.sub(r"_\d+(B?)$", r"\1", d.name)     # MN5R_0B -> MN5RB
            acc[key] = acc.get(key, 0) + d.w_um
        return acc
    assert total("two") == pytest.approx(total("unhardened"))
    assert total("four") == pytest.approx(total("unhardened"))


def test_cli_two(tmp_path):
    out = tmp_path / "x"
    r = subprocess.run([sys.executable, "-m", "kusplit.cli", "netlist", "--variant", "two", "-o", str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    text = (out / "kusplit_two.spi").read_text()
    assert len([l for l in text.splitlines() if l.startswith("XMN5_")]) == 2


@pytest.mark.parametrize("args,env,msg", [
    (["--variant", "five"], {}, "unknown variant"),
    (["--variant", "two"], {"PDK_ROOT": "/nonexistent"}, "PDK_ROOT"),
])
def test_cli_refuses(tmp_path, args, env, msg):
    import os
    r = subprocess.run([sys.executable, "-m", "kusplit.cli", "netlist", *args, "-o", str(tmp_path)],
                       capture_output=True, text=True, env={**os.environ, **env})
    assert r.returncode != 0
    err = r.stderr.strip().splitlines()
    assert len(err) == 1 and msg in err[0] and "Traceback" not in r.stderr


@pytest.mark.parametrize("field,value,msg", [
    ("w_um", 0.0, "positive"), ("w_um", -1.0, "positive"), ("l_um", 0.1, "below the kit minimum"),
])
def test_bad_sizes_refused(field, value, msg):
    import dataclasses
    bad = dict(SIZING)
    bad["MIN"] = dataclasses.replace(bad["MIN"], **{field: value})
    with pytest.raises(SizeError, match=msg):
        nl.write("two", sizing=bad)


def test_quarter_below_wmin_refused():
    import dataclasses
    bad = dict(SIZING)
    bad["M5R"] = dataclasses.replace(bad["M5R"], w_um=0.4)   # 0.1 um per quarter
    with pytest.raises(SizeError, match="W_min|kit minimum"):
        nl.write("four", sizing=bad)


def test_every_size_has_a_reason():
    for name, s in SIZING.items():
        assert len(s.reason) > 30, name
