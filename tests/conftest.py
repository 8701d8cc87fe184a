import os
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
BRIEF = REPO.parent / "shared" / "refs" / "brief.md"


@pytest.fixture(scope="session")
def build_dir():
    d = REPO / "build" / "test"
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(scope="session")
def brief_text():
    if not BRIEF.exists():
        pytest.fail(f"the customer's brief is not beside the repo at ../shared/refs/brief.md")
    return BRIEF.read_text()


@pytest.fixture(scope="session")
def layouts(build_dir):
    """The three variants' layouts, built once per session (the router tries several cluster
    orders with a rip-up-and-reroute pass each, so a build takes a while): layout tests,
    extraction and the post-layout benches all use these GDS files."""
    from kusplit.layout import build
    return {v: build(v, build_dir / "layout" / v, report=False) for v in ("unhardened", "two", "four")}


@pytest.fixture(scope="session")
def caps_inside_gds(build_dir):
    """The planted fault: a tail capacitor of path 1 drawn beside that of path 0 (two-path)."""
    from kusplit.layout import build
    return build("two", build_dir / "layout_fault_caps", fault="caps_inside", report=False)


@pytest.fixture(scope="session")
def extracted(layouts, build_dir):
    """Magic extraction (kit magicrc) of each layout: variant -> SPICE text."""
    from kusplit.signoff import extract
    return {v: extract.extract(g, f"kusplit_{v}", build_dir / "pex" / v).read_text()
            for v, g in layouts.items()}


def pytest_terminal_summary(terminalreporter):
    """CI prints the one list of figures not yet met (spec/unmet.yaml) after every run."""
    from kusplit import spec
    terminalreporter.write_sep("=", "figures not yet met")
    terminalreporter.write_line(spec.unmet_table())
