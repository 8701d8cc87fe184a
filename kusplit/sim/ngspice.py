"""Run a readable ngspice deck from benches/ in a work folder outside git.

Python only writes the operating point (corner, supply, temperature, bench
parameters) into `corner.inc`, wraps the device under test into `dut.inc`
(port order read from its .subckt line), copies the kit's .spiceinit beside the
deck, runs `ngspice -b` and reads the `meas` lines it prints.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit

REPO = Path(__file__).resolve().parents[2]
BENCHES = REPO / "benches"
BENCH_PORTS = ("VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTM")
_MEAS = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


class SimError(RuntimeError):
    pass


@dataclass
class OpPoint:
    corner: str = "tt"
    vdd: float = kit.VDD_NOM
    temp: float = kit.T_NOM
    mismatch: bool = False
    seed: int | None = None
    params: dict = field(default_factory=dict)

    @property
    def tag(self) -> str:
        t = f"{self.corner}_{self.vdd:g}V_{self.temp:g}C"
        return t + (f"_mc{self.seed}" if self.mismatch else "")

    def inc(self) -> str:
        lines = [f"* operating point {self.tag}, written by kusplit",
                 f".lib {kit.MODEL_LIB} {kit.lib_section(self.corner, self.mismatch)}",
                 f".temp {self.temp:g}",
                 f".param vdd={self.vdd:g}"]
        if self.seed is not None:
            lines.append(f".options seed={self.seed}")
        lines += [f".param {k}={v}" for k, v in self.params.items()]
        return "\n".join(lines) + "\n"


def subckt_ports(netlist: str) -> tuple[str, list[str]]:
    """Name and port list of the first .subckt (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", netlist)
    m = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)
    if not m:
        raise SimError("netlist has no .subckt line")
    return m.group(1), m.group(2).split()


def internalise_ports(netlist: str) -> str:
    """Turn ports that are not bench ports (labelled internal nets of an extracted
    layout, e.g. VT0) back into internal nodes, so that every netlist is probed the
    same way (xa.x1.vt0)."""
    text = re.sub(r"\n\+", " ", netlist)
    m = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)
    if not m:
        raise SimError("netlist has no .subckt line")
    keep = [p for p in m.group(2).split() if p.upper() in BENCH_PORTS or "=" in p]
    return text[:m.start()] + f".subckt {m.group(1)} {' '.join(keep)}" + text[m.end():]


def dut_wrapper(netlist_file: str, netlist: str) -> str:
    """A `dut` subcircuit with the benches' fixed port order around any netlist."""
    name, ports = subckt_ports(netlist)
    upper = [p.upper() for p in ports]
    missing = [p for p in BENCH_PORTS if p not in upper]
    if missing:
        raise SimError(f"{name}: ports {missing} missing from .subckt line")
    extra = [p for p in upper if p not in BENCH_PORTS]
    if extra:
        raise SimError(f"{name}: unexpected ports {extra} on .subckt line")
    return (f".include {netlist_file}\n"
            f".subckt dut {' '.join(p.lower() for p in BENCH_PORTS)}\n"
            f"X1 {' '.join(p.lower() for p in ports)} {name}\n"
            f".ends dut\n")


def run(deck: str, workdir: Path, netlist: str, op: OpPoint,
        files: dict | None = None, stdout: bool = False):
    """Run benches/<deck> at `op` on `netlist`; return its meas results (floats), with the CPU
    seconds ngspice used as 'cpu_s' (from the kernel's accounting of that process).
    files: more inputs the deck includes (name -> text), written beside it;
    stdout=True: return (results, ngspice's standard output) for decks that echo lines."""
    src = BENCHES / deck
    if not src.exists():
        raise SimError(f"no bench deck {src.name} in benches/")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    init = workdir / ".spiceinit"
    shutil.copyfile(kit.spiceinit(), init)
    with init.open("a") as fh:
        fh.write("\nset num_threads=1\n")
    netlist = internalise_ports(netlist)
    (workdir / "dut.spi").write_text(netlist)
    (workdir / "dut.inc").write_text(dut_wrapper("dut.spi", netlist))
    (workdir / "corner.inc").write_text(op.inc())
    for name, text in (files or {}).items():
        (workdir / name).write_text(text)
    shutil.copyfile(src, workdir / src.name)
    log = workdir / "ngspice.log"
    try:
        with log.open("w") as fo, (workdir / "ngspice.err").open("w") as fe:
            proc = subprocess.Popen(["ngspice", "-b", src.name], cwd=workdir, env=kit.sim_env(),
                                    stdout=fo, stderr=fe)
            _, status, usage = os.wait4(proc.pid, 0)
            proc.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise SimError("ngspice is not on PATH") from None
    out = log.read_text(errors="replace")
    err = (workdir / "ngspice.err").read_text(errors="replace")
    low = out.lower()
    # a deck that stops and resumes its transient (`stop when`) prints "simulation
    # interrupted" once per requested pause; any other interruption is a failure
    interrupted = low.count("simulation interrupted") > low.count("pause requested")
    # an XSPICE file source that cannot read its file only warns, and runs on with garbage
    unread = "error occured during reading" in low or "error occurred during reading" in low
    if proc.returncode != 0 or interrupted or unread:
        tail = (out + err).strip().splitlines()[-5:]
        raise SimError(f"ngspice failed on {deck} at {op.tag} (see {workdir}/ngspice.log): "
                       + " | ".join(tail))
    res = {k.lower(): float(v) for k, v in _MEAS.findall(out)}
    res["cpu_s"] = usage.ru_utime + usage.ru_stime
    for line in out.splitlines():
        if "failed" in line.lower() and "meas" in line.lower():
            raise SimError(f"{deck} at {op.tag}: {line.strip()}")
    return (res, out) if stdout else res
