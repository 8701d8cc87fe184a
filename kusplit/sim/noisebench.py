"""The noise benches, one function per deck (benches/noise_*.cir), and the noise estimate.

  envelope()  noise_traj.cir + noise_dev.cir: the noise-free evaluation, the noise window, and
              every noisy device's drain-current density along it (the noise model's sizes)
  decisions() noise_tran.cir: decisions of ncyc evaluations at one input level, with the
              seeded noise of the devices (all, or some groups) switched on
  isf()       noise_isf.cir: the impulse sensitivity of the decision to a charge on one device
  estimate()  the independent estimate: sum over devices of integral S/2 h^2 (no transient noise)

Python writes only the operating point, the device copies, the noise samples and the impulse
source; every figure comes from an ngspice analysis of the decks.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import benches as B
from . import ngspice as ng
from . import noisegen as G
from . import noisemodel as M

EDGE_PSS = G.EDGE0 + G.TCLK      # s, the clock edge of the second cycle (noise_traj.cir)
WIN_START = -0.3e-9              # s: the resets release at the edge; h(tau) is below 1e-3 of its peak
                                 # 0.2 ns before it (extracted two-path, tt/1.32 V/125 C)
WIN_MARGIN = 0.2e-9              # s after t_dec (1 mV decision at VDD/2): > 10 latch time constants
ENV_STEP = 10e-12                # s, sample step of the density along the evaluation
F_SIZE = 1e9                     # Hz, the spot frequency the densities are taken at
VSTEP = 1e-3                     # V, input past the trip point for t_dec
ISF_Q = 1e-19                    # C, impulse charge (linear: 1e-20 gives the same h)
ISF_DLT = 1e-7                   # V, calibration input step (linear)
ISF_STEP = 20e-12                # s, tau step of the impulse sensitivity
ISF_TOBS = 0.05e-9               # s after t_dec: the latch still linear for these signals


_trapz = getattr(np, "trapezoid", None) or np.trapz


class NoiseBenchError(RuntimeError):
    pass


@dataclass
class Envelope:
    """The noise model of one netlist at one operating point."""
    devices: list                 # noisemodel.NoiseDevice
    t_rel: np.ndarray             # s, sample times relative to the clock edge
    density: dict                 # frequency (Hz) -> array (devices, samples), A^2/Hz one-sided
    window: G.Window
    t_dec: float                  # s after the edge: 1 mV past the trip, outputs split by VDD/2
    trip_mv: float

    @property
    def sizing(self) -> np.ndarray:
        return self.density[F_SIZE]

    def ports(self):
        return [(M.bench_node(d.d), M.bench_node(d.s)) for d in self.devices]

    def enabled(self, groups=None) -> np.ndarray:
        if groups is None:
            return np.ones(len(self.devices), bool)
        return np.array([d.key in groups or d.group in groups for d in self.devices])

    def summary(self) -> dict:
        """JSON-able: per device its group, peak and window-mean density at 1 GHz, and the
        density's ratio at 100 MHz and 10 GHz to it at the peak (whiteness)."""
        rows = []
        s = self.sizing
        for k, d in enumerate(self.devices):
            j = int(np.argmax(s[k]))
            rows.append({"name": d.name, "group": d.group, "w_um": d.w_um, "l_um": d.l_um,
                         "nf": d.nf, "d": d.d, "g": d.g, "s": d.s, "instances": list(d.instances),
                         "peak_pa": math.sqrt(s[k, j]) * 1e12, "t_peak_ps": self.t_rel[j] * 1e12,
                         "mean_pa": math.sqrt(float(np.mean(s[k]))) * 1e12,
                         "r100m": math.sqrt(self.density[1e8][k, j] / s[k, j]) if s[k, j] > 0 else 1.0,
                         "r10g": math.sqrt(self.density[1e10][k, j] / s[k, j]) if s[k, j] > 0 else 1.0})
        return {"devices": rows, "window_ps": [self.window.start * 1e12, self.window.stop * 1e12],
                "t_ps": [round(t * 1e12, 3) for t in self.t_rel],
                "density_pa": {d.name: [round(math.sqrt(x) * 1e12, 5) for x in s[k]]
                               for k, d in enumerate(self.devices)},
                "nt_ps": self.window.nt * 1e12, "t_dec_ps": self.t_dec * 1e12,
                "trip_mv": self.trip_mv, "samples": len(self.window.grid)}


def _read_wrdata(path: Path) -> dict:
    with Path(path).open() as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    cols = {}
    for i, n in enumerate(names):
        cols.setdefault(n.lower(), data[:, i])
    return cols


def _volt(cols: dict, net: str) -> np.ndarray:
    node = M.bench_node(net)
    if node == "0":
        return np.zeros_like(cols["time"])
    if node not in cols:
        raise NoiseBenchError(f"noise_traj.cir wrote no voltage for net {net} (node {node})")
    return cols[node]


def envelope(variant, op: ng.OpPoint, work: Path, trip_mv: float, fault=None) -> Envelope:
    text = B.netlist(variant, fault)
    work = Path(work)
    opt = ng.OpPoint(op.corner, op.vdd, op.temp, params={**op.params, "vd": f"{trip_mv * 1e-3:.9g}",
                                                            "vstep": f"{VSTEP:g}"})
    r = ng.run("noise_traj.cir", work / "traj", text, opt)
    t_dec = r["t_dec"] - EDGE_PSS
    if not 0 < t_dec < 1.8e-9:
        raise NoiseBenchError(f"no decision within the half period at {op.tag} (t_dec {t_dec:g} s)")
    cols = _read_wrdata(work / "traj" / "noise_traj.txt")
    window = G.Window(WIN_START, t_dec + WIN_MARGIN)
    t_rel = np.arange(window.start, window.stop + ENV_STEP / 2, ENV_STEP)
    t_abs = cols["time"]
    devs = M.devices(text, variant)
    lines = [f"* {len(devs)} devices x {len(t_rel)} times, from noise_traj.txt, written by kusplit"]
    for k, d in enumerate(devs):
        v = {p: np.interp(EDGE_PSS + t_rel, t_abs, _volt(cols, getattr(d, p))) for p in "dgsb"}
        for j in range(len(t_rel)):
            c = f"{k}_{j}"
            lines.append(f"VD{c} d{c} 0 {v['d'][j]:.6f}\nVG{c} g{c} 0 {v['g'][j]:.6f}\n"
                         f"VS{c} s{c} 0 {v['s'][j]:.6f}\nVB{c} b{c} 0 {v['b'][j]:.6f}\n"
                         f"X{c} d{c} g{c} s{c} b{c} {d.model} w={d.w_um:.6g}u l={d.l_um:.6g}u ng={d.nf}\n"
                         f"F{c} 0 sum VD{c} 1")
    ng.run("noise_dev.cir", work / "dev", text,
           ng.OpPoint(op.corner, op.vdd, op.temp), files={"noise_dev.inc": "\n".join(lines) + "\n"})
    nz = _read_wrdata(work / "dev" / "noise_dev.txt")
    freqs = nz["frequency"]
    density = {}
    for i, f in enumerate((1e8, 1e9, 1e10)):
        if abs(freqs[i] / f - 1) > 1e-6:
            raise NoiseBenchError(f"noise_dev.cir frequency {freqs[i]:g}, expected {f:g}")
        s = np.zeros((len(devs), len(t_rel)))
        for k, d in enumerate(devs):
            for j in range(len(t_rel)):
                key = f"onoise_n.x{k}_{j}.n{d.model}"
                if key not in nz:
                    raise NoiseBenchError(f"noise_dev.cir gave no contribution {key}")
                s[k, j] = nz[key][i] ** 2
        density[f] = s
    return Envelope(devs, t_rel, density, window, t_dec, trip_mv)


def decisions(variant, op: ng.OpPoint, work: Path, env: Envelope, vd_mv: float, ncyc: int,
              key: tuple, groups=None, fault=None) -> dict:
    """ncyc decisions at vd_mv with the noise of `groups` (None: every device) switched on.
    key names the random stream (the same key gives the same samples)."""
    text = B.netlist(variant, fault)
    env_rms = np.array([G.envelope(env.t_rel, env.sizing[k], env.window)
                        for k in range(len(env.devices))])
    a = G.samples(env_rms, ncyc, G.rng_for(*key), env.enabled(groups))
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    inc = G.write(work, env.ports(), env.window, a)
    opt = ng.OpPoint(op.corner, op.vdd, op.temp,
                     params={**op.params, "vd": f"{vd_mv * 1e-3:.9g}", "ncyc": ncyc})
    res, out = ng.run("noise_tran.cir", work, text, opt, files={"noise_src.inc": inc}, stdout=True)
    dec = {}
    for line in out.splitlines():
        f = line.split()
        if len(f) == 3 and f[0] == "decision":
            dec[int(float(f[1]))] = float(f[2])
    if sorted(dec) != list(range(1, ncyc + 1)):
        raise NoiseBenchError(f"noise_tran: {len(dec)} decisions read, {ncyc} asked")
    bits = "".join("1" if dec[k] > 0 else "0" for k in range(1, ncyc + 1))
    return {"vd_mv": vd_mv, "n_one": bits.count("1"), "n_tot": ncyc, "bits": bits,
            "cpu_s": res["cpu_s"]}


ISF_SAR = 18                     # successive approximation steps for the first evaluation's trip


def isf_trip(variant, op: ng.OpPoint, work: Path, env: Envelope, fault=None) -> tuple[float, float]:
    """The trip point (mV) of the first evaluation after the DC point, which the impulse
    sensitivity is linearised about (ISF_SAR steps over +-0.5 mV about env.trip_mv), and the
    CPU seconds it took."""
    text = B.netlist(variant, fault)
    tobs = G.EDGE0 + env.t_dec + ISF_TOBS
    opt = ng.OpPoint(op.corner, op.vdd, op.temp, params={
        **op.params, "vd": f"{env.trip_mv * 1e-3:.9g}", "ntau": 0, "tobs": f"{tobs:.6e}",
        "nsar": ISF_SAR, "sarspan": "0.5m"})
    res, out = ng.run("noise_isf.cir", work, text, opt, stdout=True,
                      files={"isf_src.inc": "IIMP 0 0 PULSE(0 0 1n 1p 1p 1f 100n)\n"})
    trip = [float(line.split()[1]) for line in out.splitlines() if line.startswith("trip ")]
    if len(trip) != 1:
        raise NoiseBenchError(f"noise_isf: no trip point (see {work}/ngspice.log)")
    return trip[0] * 1e3, res["cpu_s"]


def isf(variant, op: ng.OpPoint, work: Path, env: Envelope, dev_index: int, taus: np.ndarray,
        fault=None, cpu: bool = False, trip_mv: float | None = None):
    """h(tau) in V/C (input-referred) of device dev_index, at taus (s, relative to the edge),
    linearised about trip_mv (default: env.trip_mv); with cpu=True also the CPU seconds."""
    text = B.netlist(variant, fault)
    d = env.devices[dev_index]
    trip_mv = env.trip_mv if trip_mv is None else trip_mv
    tobs = G.EDGE0 + env.t_dec + ISF_TOBS
    if len(taus) < 2 or np.any(np.diff(taus) <= 0):
        raise NoiseBenchError("isf: taus must rise")
    ta, tb = float(taus[0]), float(taus[-1])
    if not np.allclose(taus, np.linspace(ta, tb, len(taus))):
        raise NoiseBenchError("isf: taus must be evenly spaced")
    opt = ng.OpPoint(op.corner, op.vdd, op.temp, params={
        **op.params, "vd": f"{trip_mv * 1e-3:.9g}", "qimp": f"{ISF_Q:g}", "ta": f"{ta:.6e}",
        "tb": f"{tb:.6e}", "ntau": len(taus), "tobs": f"{tobs:.6e}", "dlt": f"{ISF_DLT:g}"})
    src = f"IIMP {M.bench_node(d.d)} {M.bench_node(d.s)} PULSE(0 0 1n 1p 1p 1f 100n)\n"
    res, out = ng.run("noise_isf.cir", work, text, opt, files={"isf_src.inc": src}, stdout=True)
    cal, h = {}, {}
    for line in out.splitlines():
        f = line.split()
        if len(f) == 3 and f[0] == "cal":
            cal[int(f[1])] = float(f[2])
        elif len(f) == 3 and f[0] == "isf":
            h[int(f[1])] = float(f[2])
    if set(cal) != {-1, 0, 1} or sorted(h) != list(range(len(taus))):
        raise NoiseBenchError(f"noise_isf: incomplete output for {d.name} (see {work}/ngspice.log)")
    gain = (cal[1] - cal[-1]) / (2 * ISF_DLT)
    if not abs(gain) > 0:
        raise NoiseBenchError(f"noise_isf: no gain at tobs for {d.name}")
    h = np.array([(h[j] - cal[0]) / ISF_Q / gain for j in range(len(taus))])
    return (h, res["cpu_s"]) if cpu else h


def _integrand(env: Envelope, k: int, taus: np.ndarray, h: np.ndarray) -> np.ndarray:
    """S_k(tau)/2 * h_k(tau)^2 on the taus (V^2/s): the variance density of device k."""
    return np.interp(taus, env.t_rel, env.sizing[k], left=0.0, right=0.0) / 2.0 * h * h


def estimate(env: Envelope, hs: dict) -> dict:
    """sigma^2 = sum_k integral S_k(tau)/2 h_k(tau)^2 dtau over the devices with an ISF.
    hs: device index -> (taus, h).  Returns per device and per group (mV) and the total."""
    per = {}
    for k, (taus, h) in hs.items():
        var = float(_trapz(_integrand(env, k, taus, h), taus))
        per[env.devices[k].name] = var
    groups = {}
    for k in hs:
        g = env.devices[k].group
        groups[g] = groups.get(g, 0.0) + per[env.devices[k].name]
    tot = sum(per.values())
    return {"sigma_mv": math.sqrt(tot) * 1e3,
            "devices_mv": {n: math.sqrt(v) * 1e3 for n, v in per.items()},
            "groups_mv": {g: math.sqrt(v) * 1e3 for g, v in groups.items()}}


def outside_window(env: Envelope, hs: dict, edge: float = 50e-12) -> dict:
    """Share of the estimate's variance within `edge` of each end of the tau range (the noise
    window's start, and the observation time): small shares mean the window holds the noise
    that reaches the decision."""
    tot = start = end = 0.0
    for k, (taus, h) in hs.items():
        s = _integrand(env, k, taus, h)
        tot += float(_trapz(s, taus))
        a = taus <= taus[0] + edge
        b = taus >= taus[-1] - edge
        start += float(_trapz(s[a], taus[a]))
        end += float(_trapz(s[b], taus[b]))
    return {"start": start / tot if tot else 0.0, "end": end / tot if tot else 0.0}


def isf_taus(env: Envelope) -> np.ndarray:
    """Evenly spaced taus from the window start to the observation time."""
    stop = env.t_dec + ISF_TOBS - ISF_STEP / 2
    n = int(math.floor((stop - env.window.start) / ISF_STEP)) + 1
    return env.window.start + ISF_STEP * np.arange(n)
