"""Seeded noise waveforms for benches/noise_tran.cir: the trnoise equivalent that repeats.

ngspice 45's TRNOISE ignores every seed (`.options seed`, `set rndseed`, `setseed`: measured,
docs/datasheet-*.md), so a noise point run twice gave different decisions.  The samples are
drawn here instead, from numpy's PCG64 seeded by a fixed root and the point's name, and handed
to ngspice as a file source:

  value at grid time t_n = sqrt(S(t_n) / (2 NT)) * z_n,   z_n ~ N(0, 1) independent

on the grid t_n = t_a + n*NT of each evaluation's noise window, linear between samples and zero
outside the windows.  That is what TRNOISE(na NT) does with na = en/sqrt(2 NT) (white, one-sided
density 2 na^2 NT = en^2 below 1/NT), with S(t) the device's .noise density at its operating
point at time t of the evaluation instead of a constant.  The file source interpolates but sets
no time points of its own, so one PULSE source per four samples (period one clock cycle) puts a
breakpoint on every sample: the simulator sees exactly the piecewise-linear waveform.
"""
from __future__ import annotations

import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT_SEED = 20261216
TCLK = 4e-9                 # s, 250 MHz
EDGE0 = 0.95e-9             # s, first rising clock edge of the benches
NT = 9.9731e-12             # s, noise grid (docs/datasheet: 10 ps loses < 1 % of the variance);
                            # incommensurate with the clock corners (bench notes)
GRID_OFFSET = 1.2345e-12    # s, keeps grid points off the clock's PULSE corners


class NoiseGenError(ValueError):
    pass


@dataclass(frozen=True)
class Window:
    """The part of each evaluation that carries noise, relative to the rising clock edge."""
    start: float             # s (negative: before the edge, for the resets' kT/C)
    stop: float              # s
    nt: float = NT

    @property
    def grid(self) -> np.ndarray:
        n = int(np.floor((self.stop - self.start - GRID_OFFSET) / self.nt)) + 1
        if n < 8:
            raise NoiseGenError(f"noise window {self.start:g}..{self.stop:g} s holds fewer than 8 samples")
        n += (-n) % 4                      # whole groups of four for the breakpoint sources
        return self.start + GRID_OFFSET + self.nt * np.arange(n)


def rng_for(*key) -> np.random.Generator:
    """A generator fixed by the root seed and a readable key (variant, corner, level, chunk)."""
    words = [ROOT_SEED] + [zlib.crc32(str(k).encode()) for k in key]
    return np.random.Generator(np.random.PCG64(np.random.SeedSequence(words)))


def envelope(t_rel: np.ndarray, density: np.ndarray, window: Window) -> np.ndarray:
    """rms per sample, sqrt(S/(2 NT)), on the window's grid; density (A^2/Hz, one-sided) is
    given at the times t_rel (relative to the edge) and interpolated linearly between them."""
    s = np.interp(window.grid, t_rel, density, left=density[0], right=density[-1])
    if np.any(s < 0):
        raise NoiseGenError("negative noise density")
    return np.sqrt(s / (2.0 * window.nt))


def samples(envelopes: np.ndarray, ncyc: int, rng: np.random.Generator,
            enabled: np.ndarray | None = None) -> np.ndarray:
    """(devices, cycles, grid) samples; every device draws its numbers whether it is enabled
    or not, so switching a group off leaves the others' waveforms unchanged."""
    ndev, ngrid = envelopes.shape
    z = rng.standard_normal((ndev, ncyc, ngrid))
    a = envelopes[:, None, :] * z
    a[:, :, 0] = 0.0                       # every window starts and ends at zero
    a[:, :, -1] = 0.0
    if enabled is not None:
        a[~np.asarray(enabled, bool)] = 0.0
    return a


MAX_COLUMNS = 16             # noise sources per file: ngspice 45's filesource reads a line of
                             # 33 columns (32 sources, 528 characters) as garbage, with only a
                             # warning (measured on the four-path variant); 30 columns still read


def files(ndev: int) -> list[tuple[str, range]]:
    """(file name, device indices) of each file source: noise.txt for the first MAX_COLUMNS
    devices, noise1.txt, noise2.txt, ... for the next ones."""
    return [(("noise.txt" if i == 0 else f"noise{i}.txt"), range(k, min(k + MAX_COLUMNS, ndev)))
            for i, k in enumerate(range(0, ndev, MAX_COLUMNS))]


def write(workdir: Path, ports: list[tuple[str, str]], window: Window, a: np.ndarray,
          first_cycle: int = 1) -> str:
    """noise.txt (time, one column per source; noise1.txt ... beyond MAX_COLUMNS sources) and
    the include text for noise_tran.cir.

    ports: (node_from, node_to) per device; the current flows from the first node through the
    source into the second.  Cycles first_cycle .. first_cycle+ncyc-1 carry the noise."""
    ndev, ncyc, ngrid = a.shape
    if len(ports) != ndev:
        raise NoiseGenError(f"{len(ports)} ports for {ndev} noise waveforms")
    g = window.grid
    # the last noisy sample is followed by a zero one grid step later and another a clock period
    # later: ngspice's file source starts over from the file's first line after its last one, and
    # that restart inside the transient once stopped a run with "timestep too small" at the
    # restart (schematic two-path, tt/1.32 V/125 C); now it comes after the bench's stop time
    t_last = EDGE0 + TCLK * (first_cycle + ncyc - 1) + g[-1]
    tail = np.array([t_last + window.nt, t_last + TCLK])
    t = np.concatenate([np.zeros(1)] + [EDGE0 + TCLK * (first_cycle + c) + g for c in range(ncyc)] + [tail])
    lines = [f"* {ndev} drain-source noise currents, cycles {first_cycle}..{first_cycle + ncyc - 1}, "
             f"grid {window.nt * 1e12:.4f} ps, written by kusplit"]
    for i, (name, idx) in enumerate(files(ndev)):
        cols = [t] + [np.concatenate([[0.0]] + [a[k, c] for c in range(ncyc)] + [[0.0, 0.0]]) for k in idx]
        np.savetxt(Path(workdir) / name, np.column_stack(cols), fmt="%.9e")
        zeros = " ".join("0" for _ in idx)
        ones = " ".join("1" for _ in idx)
        suffix = "" if i == 0 else str(i)
        lines += [f"ANOISE{suffix} %id([{' '.join(f'{ports[k][0]} {ports[k][1]}' for k in idx)}]) noisesrc{suffix}",
                  f".model noisesrc{suffix} filesource (file=\"{name}\" amploffset=[{zeros}] amplscale=[{ones}] "
                  "timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    lines.append("* breakpoints on every sample: each PULSE has its corners on four consecutive samples")
    t0 = EDGE0 + TCLK * first_cycle
    for j in range(0, len(g), 4):
        nt = window.nt
        lines.append(f"VBRK{j // 4} brk{j // 4} 0 PULSE(0 1 {t0 + g[j]:.9e} {nt:.6e} {nt:.6e} {nt:.6e} "
                     f"{TCLK:g})")
    return "\n".join(lines) + "\n"
