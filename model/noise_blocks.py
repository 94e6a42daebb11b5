# ------------------------------------------------------------------------------------------
# noise_blocks.py  Block runs for the jitter estimate: kicks and .noise
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hurdle import measure, spice

from .blocks import full_loads, half_loads, off_band_start

BT = [f"bt{k}" for k in range(15)]
N_NODES = 3

# ------------------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------------------
KICKS_PER_NODE  = 8           # charge kicks into each ring node, 24 in one transient
KICK_SPACING    = 2           # oscillator cycles from one kick to the next
KICK_CHARGE     = 0.5e-15     # C, about 1 % of a node's swing charge
KICK_WIDTH      = 2e-12       # s, triangle at the base
SETTLE_CYCLES   = 6           # cycles from the start before the first kick
RECOVER_CYCLES  = 0.75        # cycles after a kick whose crossings are left out
STEPS_PER_CYCLE = 200         # largest time step, cycles over this
N_PHASES        = 16          # bias points of the cycle for .noise
F_WHITE         = 1e8         # Hz, where the white part of each source is read
F_FLICKER       = 1e6         # Hz, where the flicker part is read

# devices of the oscillator's bias and control path (VBN, VBP); every other device is the ring's
VCO_BIAS_DEVICES = ("ngn", "rn", "npa", "npa2", "ngp", "rp", "nnc", "nnc2", "r0", "nnb", "nnd", "npd")

# next stages' loads: wire on every net, and the gates that FULL and HALF drive in the core
LOADS = ("""Vddl vddl 0 {vdd}
Cp0 p0 0 {cw_block*wire*cscale}
Cp1 p1 0 {cw_block*wire*cscale}
Cp2 p2 0 {cw_block*wire*cscale}
Cfull full 0 {cw_block*wire*cscale}
Chalf half 0 {cw_block*wire*cscale}
""" + full_loads("vddl") + half_loads("vddl", tspc=True))


class BlockError(RuntimeError):
    pass


def _spiceinit(work: Path) -> None:
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")


def _bt_lines(code: int) -> str:
    return "\n".join(f"Vbt{k} bt{k} 0 {{{'vdd' if k < code else '0'}}}" for k in range(15))


# ------------------------------------------------------------------------------------------
# Impulse sensitivity by charge kicks
# ------------------------------------------------------------------------------------------
@dataclass
class KickRun:
    code: int
    vctrl: float
    f: float                       # oscillator frequency between kicks, Hz
    node: np.ndarray               # ring node of each kick (0, 1, 2)
    phase: np.ndarray              # kick centre after P0's rising crossing, in cycles
    shift: np.ndarray              # lasting delay a positive kick leaves, s (positive: later)
    charge: float                  # C into the node, each kick
    wave_t: np.ndarray             # the last cycle before the first kick, from P0's rise
    wave_v: np.ndarray             # [3, len(wave_t)] ring node voltages over that cycle
    half_edge: float               # HALF's 20-80 % rise time, s
    power: float                   # oscillator supply power before the first kick, W
    fit_rms: float                 # rms spread of the half-differences about each plateau, s
    runs: int = 1
    seconds: float = 0.0           # ngspice seconds, both runs
    sim_ns: float = 0.0            # simulated ns, both runs


def kick_times(f_guess: float, t_first: float) -> list[tuple[int, float, int]]:
    """Node, time and sign of each kick: nodes in turn. Node k repeats node 0 inverted k
    sixths of a cycle later, so kick j goes to node k at k / 6 past the j-th point of one
    golden-ratio sequence: together the kicks cover node 0's cycle evenly, and each node's
    alone cover its own. Signs alternate, so that the sum of the shifts stays small."""
    g = (math.sqrt(5) - 1) / 2
    out = []
    for j in range(N_NODES * KICKS_PER_NODE):
        node = j % N_NODES
        phase = (j * g + node / 6) % 1.0
        out.append((node, t_first + (j * KICK_SPACING + phase) / f_guess, 1 - 2 * (j % 2)))
    return out


def kick_deck(hdr: Path, cells: Path, vdd: float, code: int, vctrl: float, f_guess: float,
              charge: float = KICK_CHARGE) -> tuple[str, list, float]:
    t_first = SETTLE_CYCLES / f_guess
    kicks = kick_times(f_guess, t_first)
    tstop = t_first + (len(kicks) * KICK_SPACING + 3) / f_guess
    amp = 2 * charge / KICK_WIDTH
    sources = []
    for node in range(N_NODES):
        pts = ["0 0"]
        for n, t, sign in kicks:
            if n != node:
                continue
            t0 = t - KICK_WIDTH / 2
            pts += [f"{t0:.6e} 0", f"{t:.6e} {sign * amp:.6e}", f"{t0 + KICK_WIDTH:.6e} 0"]
        sources.append(f"Ikick{node} 0 p{node} PWL({' '.join(pts)})")
    step = 1 / f_guess / STEPS_PER_CYCLE
    body = f"""* ring kicks at code {code}, vctrl {vctrl:.5f}
.include {hdr}
.include {cells}
Vddo vddo 0 {{vdd}}
Vddi vddi 0 {{vdd}}
Vctl vctrl 0 {vctrl:.6f}
{_bt_lines(code)}
xvco vddo 0 vctrl {' '.join(BT)} p0 p1 p2 full vco
xilfd vddi 0 vctrl {' '.join(BT)} p0 p2 p1 half ilfd
{LOADS}{off_band_start(code, vdd, {'xvco': 'vco', 'xilfd': 'ilfd'})}Istart 0 p0 PULSE(0 200u 5p 5p 5p 10p 1)
{chr(10).join(sources)}
.tran {step:.4e} {tstop:.6e} 0 {step:.4e}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata kicks.txt v(p0) v(p1) v(p2) v(half) i(vddo)
.endc
.end
"""
    return body, kicks, tstop


def crossings(w: dict, level: float, t_min: float) -> list[np.ndarray]:
    """Mid-rail crossings of each ring node, rising and falling, after t_min."""
    out = []
    for k in range(N_NODES):
        for rising in (True, False):
            e = measure.edges(w["time"], w[f"v(p{k})"], level, rising)
            out.append(e[e > t_min])
    return out


def matched(ref: np.ndarray, other: np.ndarray, period: float) -> tuple[np.ndarray, np.ndarray]:
    """Pairs of crossings of two runs of one train: for each of ref's, the other run's
    nearest, kept if within a quarter cycle (a kick that recrosses a node adds a pair)."""
    j = np.clip(np.searchsorted(other, ref), 1, len(other) - 1)
    near = np.where(np.abs(other[j - 1] - ref) < np.abs(other[j] - ref), j - 1, j)
    ok = np.abs(other[near] - ref) < period / 4
    return ref[ok], other[near[ok]]


def kick_steps(ref: list[np.ndarray], kicked: list[np.ndarray], kick_t: np.ndarray,
               period: float, recover: float = RECOVER_CYCLES) -> tuple[np.ndarray, float]:
    """Lasting delay each kick leaves in one run against another: the differences of matched
    crossings, pooled over the crossing trains, their median between one kick (after
    `recover` cycles) and the next, differenced. Returns the steps and the rms spread of the
    differences about their plateaus."""
    pairs = [matched(r, k, period) for r, k in zip(ref, kicked)]
    e = np.concatenate([a for a, _ in pairs])
    d = np.concatenate([b - a for a, b in pairs])
    bounds = np.concatenate([[-np.inf], np.asarray(kick_t, float), [np.inf]])
    levels, spread = [], []
    for j in range(len(bounds) - 1):
        m = (e > bounds[j] + recover * period) & (e < bounds[j + 1])
        if m.sum() < 2:
            raise BlockError(f"no settled crossing between kicks {j - 1} and {j}")
        levels.append(float(np.median(d[m])))
        spread.append(d[m] - levels[-1])
    return np.diff(levels), float(np.sqrt(np.mean(np.concatenate(spread) ** 2)))


def run_kicks(work: Path, hdr: Path, cells: Path, vdd: float, code: int, vctrl: float,
              f_guess: float, jobs: int | None = None) -> KickRun:
    """The oscillator driving the divider with every kick in one transient, and its mirror
    with every kick's sign reversed. Each kick's shift is half the difference of the two
    runs' delays: the free ring's period still drifts slowly long after its start, which
    both runs share, and the part of a kick's effect that does not change sign with it
    cancels."""
    import time
    from concurrent.futures import ThreadPoolExecutor

    def one(name: str, charge: float):
        wd = work / name
        _spiceinit(wd)
        body, kicks, tstop = kick_deck(hdr, cells, vdd, code, vctrl, f_guess, charge)
        (wd / "kicks.sp").write_text(body)
        t_run = time.time()
        spice.run(wd / "kicks.sp", wd, timeout_s=3600)
        return measure.read_wrdata(wd / "kicks.txt"), kicks, tstop, time.time() - t_run

    with ThreadPoolExecutor(min(jobs, 2) if jobs else spice.workers(2)) as ex:
        fut_plus = ex.submit(one, "plus", KICK_CHARGE)
        fut_minus = ex.submit(one, "minus", -KICK_CHARGE)
        w_plus, kicks, tstop, s_plus = fut_plus.result()
        w_minus, _, _, s_minus = fut_minus.result()
    return kick_result(w_plus, w_minus, kicks, vdd, code, vctrl, f_guess,
                       seconds=s_plus + s_minus, sim_ns=2 * tstop * 1e9)


def kick_result(w_plus: dict, w_minus: dict, kicks: list, vdd: float, code: int, vctrl: float,
                f_guess: float, seconds: float = 0.0, sim_ns: float = 0.0) -> KickRun:
    """Shifts, phases, the last cycle before the kicks, HALF's edge and the power from the
    waveforms of a kicked run and its mirror."""
    level = vdd / 2
    t_min = 3 / f_guess
    plus = crossings(w_plus, level, t_min)
    minus = crossings(w_minus, level, t_min)
    kt = np.array([t for _, t, _ in kicks])
    nodes = np.array([n for n, _, _ in kicks])
    signs = np.array([sg for _, _, sg in kicks])
    p0 = plus[0]
    if len(p0) < len(kicks) * KICK_SPACING:
        raise BlockError(f"ring kicks at code {code}: {len(p0)} cycles, the ring did not run")
    after = p0[p0 > kt[0]]
    period = float((after[-1] - after[0]) / (len(after) - 1))
    steps, spread = kick_steps(minus, plus, kt, period)

    # kick phase after P0's last rising crossing, midway between the two runs
    a, b = matched(p0, minus[0], period)
    mid = 0.5 * (a + b)
    j = np.searchsorted(mid, kt) - 1
    if np.any(j < 0):
        raise BlockError("a kick before P0's first rising crossing")
    phase = (kt - mid[j]) / period

    # the last cycle before the first kick, for the bias points
    before = p0[p0 < kt[0]]
    t = w_plus["time"]
    m = (t >= before[-2]) & (t <= before[-1])
    wave_t = t[m] - before[-2]
    wave_v = np.array([w_plus[f"v(p{k})"][m] for k in range(N_NODES)])

    # HALF's edge and the oscillator's power before the first kick
    t_kick = kt[0] - KICK_WIDTH
    hr = measure.edges(t, w_plus["v(half)"], 0.2 * vdd, True)
    h8 = measure.edges(t, w_plus["v(half)"], 0.8 * vdd, True)
    hr = hr[(hr > t_min) & (hr < t_kick)]
    k8 = np.searchsorted(h8, hr)
    ok = k8 < len(h8)
    if not ok.any():
        raise BlockError("no HALF rising edge before the first kick")
    half_edge = float(np.median(h8[k8[ok]] - hr[ok]))
    power = measure.mean_power(t, w_plus["i(vddo)"], vdd, before[0], before[-1])
    return KickRun(code=code, vctrl=vctrl, f=1 / period, node=nodes, phase=phase,
                   shift=steps * signs / 2, charge=KICK_CHARGE, wave_t=wave_t, wave_v=wave_v,
                   half_edge=half_edge, power=power, fit_rms=spread / 2, runs=2,
                   seconds=seconds, sim_ns=sim_ns)


# ------------------------------------------------------------------------------------------
# Device noise by .noise
# ------------------------------------------------------------------------------------------
def read_ascii_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice ascii rawfile of real data."""
    lines = Path(path).read_text().splitlines()
    names, k = [], 0
    n_vars = n_pts = 0
    while k < len(lines):
        line = lines[k]
        if line.startswith("No. Variables:"):
            n_vars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            n_pts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for j in range(n_vars):
                names.append(lines[k + 1 + j].split()[1])
            k += n_vars
        elif line.startswith("Values:"):
            k += 1
            break
        k += 1
    nums = []
    for line in lines[k:]:
        parts = line.split()
        if parts:
            nums.append(float(parts[-1]))
    if len(nums) != n_vars * n_pts:
        raise BlockError(f"{path}: {len(nums)} values, {n_vars} x {n_pts} expected")
    data = np.array(nums).reshape(n_pts, n_vars)
    return {n: data[:, j] for j, n in enumerate(names)}


def device_noise(raw: dict[str, np.ndarray], f: np.ndarray) -> dict[str, tuple[float, float]]:
    """Each device's output noise at F_WHITE and F_FLICKER as (white, flicker) densities,
    squared (output units squared per Hz): white from the total less its 1/f part at
    F_WHITE, flicker as K in K / f from the 1/f part at F_FLICKER."""
    iw = int(np.argmin(np.abs(np.log(f / F_WHITE))))
    jf = int(np.argmin(np.abs(np.log(f / F_FLICKER))))
    out = {}
    for name, vec in raw.items():
        if not name.startswith("onoise_") or f"{name}_1overf" not in raw:
            continue
        dev = name[len("onoise_"):]
        flick = raw[f"{name}_1overf"]
        total_w = vec[iw] ** 2
        fl_w = flick[iw] ** 2
        fl_f = flick[jf] ** 2
        out[dev] = (max(total_w - fl_w, 0.0), fl_f * f[jf])
    return out


@dataclass
class RingNoise:
    phase: np.ndarray              # bias points, cycles after P0's rising crossing
    devices: list[str]             # device names (xvco.<name>)
    white: np.ndarray              # [node, device, phase] current density into the node, A^2/Hz
    flicker: np.ndarray            # [node, device, phase] K of K / f, A^2
    slope: np.ndarray              # [node, phase] sign of the node's slope
    gain: np.ndarray               # [node, phase] |current into the node| per volt of VCTRL, A/V
    runs: int = 1
    seconds: float = 0.0


def ring_noise(work: Path, hdr: Path, cells: Path, code: int, vctrl: float,
               wave_t: np.ndarray, wave_v: np.ndarray) -> RingNoise:
    """Noise current into each ring node at N_PHASES bias points of the cycle: the nodes are
    held at the cycle's voltages by sources whose currents are sensed noiselessly, so that
    each device's noise is read as a current into the node it drives."""
    import time
    _spiceinit(work)
    period = wave_t[-1]
    phases = np.arange(N_PHASES) / N_PHASES
    volts = np.array([[np.interp(ph * period, wave_t, wave_v[k]) for ph in phases]
                      for k in range(N_NODES)])
    dv = np.array([[np.interp(((ph + 0.01) % 1) * period, wave_t, wave_v[k])
                    - np.interp(((ph - 0.01) % 1) * period, wave_t, wave_v[k])
                    for ph in phases] for k in range(N_NODES)])
    lines = [f"* ring noise at code {code}, vctrl {vctrl:.5f}", f".include {hdr}", f".include {cells}",
             "Vdd vdd 0 {vdd}", f"Vctl vctrl 0 {vctrl:.6f} AC 1", _bt_lines(code),
             f"xvco vdd 0 vctrl {' '.join(BT)} p0 p1 p2 full vco",
             "* FULL's gates as 2 fF: the held ring nodes do not see them, and devices here",
             "* would add noise sources of their own",
             "Cfull full 0 {cw_block*wire*cscale + 2f}"]
    for k in range(N_NODES):
        lines += [f"Vf{k} f{k} 0 {volts[k, 0]:.6f}", f"Vs{k} f{k} p{k} 0", f"Hs{k} s{k} 0 Vs{k} 1"]
    ctl = [".control", "set filetype=ascii"]
    j = 0
    for i in range(N_PHASES):
        for k in range(N_NODES):
            ctl.append(f"alter vf{k} dc = {volts[k, i]:.6f}")
        for k in range(N_NODES):
            j += 1
            ctl += [f"noise v(s{k}) vctl dec 1 {F_FLICKER:.3g} {F_WHITE:.3g} 1",
                    f"setplot noise{2 * j - 1}", f"write ring_{i:02d}_{k}.raw", "setplot const"]
    ctl += [".endc", ".end"]
    deck = work / "ring_noise.sp"
    deck.write_text("\n".join(lines + ctl) + "\n")
    t0 = time.time()
    spice.run(deck, work, timeout_s=1800)
    seconds = time.time() - t0

    devices: list[str] | None = None
    white = flick = None
    gain = np.zeros((N_NODES, N_PHASES))
    for i in range(N_PHASES):
        for k in range(N_NODES):
            raw = read_ascii_raw(work / f"ring_{i:02d}_{k}.raw")
            dn = device_noise(raw, raw["frequency"])
            jf = int(np.argmin(np.abs(np.log(raw["frequency"] / F_FLICKER))))
            gain[k, i] = raw["onoise_spectrum"][jf] / raw["inoise_spectrum"][jf]
            if devices is None:
                devices = sorted(dn)
                white = np.zeros((N_NODES, len(devices), N_PHASES))
                flick = np.zeros_like(white)
            for d, name in enumerate(devices):
                white[k, d, i], flick[k, d, i] = dn[name]
    names = [d.split(".")[-1] for d in devices]
    return RingNoise(phase=phases, devices=names, white=white, flicker=flick,
                     slope=np.sign(dv), gain=gain, seconds=seconds)


@dataclass
class PumpNoise:
    white_on: dict                 # group -> A^2/Hz into VCTRL, pump on (UP and DN)
    flicker_on: dict               # group -> K of K / f, A^2
    white_off: dict
    flicker_off: dict
    seconds: float = 0.0


def pump_noise(work: Path, hdr: Path, cells: Path, vctrl: float, icp_code: int) -> PumpNoise:
    """Noise current into VCTRL from the pump and its bias cell, VCTRL held at the locked
    voltage: with UP and DN both on (the reset pulse) and both off."""
    import time
    _spiceinit(work)
    bits = [(icp_code >> b) & 1 for b in range(3)]
    out = {}
    t0 = time.time()
    for state, on in (("on", 1), ("off", 0)):
        up = "{vdd}" if on else "0"
        upb = "0" if on else "{vdd}"
        lines = [f"* pump noise, UP and DN {state}", f".include {hdr}", f".include {cells}",
                 "Vdd vdd 0 {vdd}", f"Vup up 0 {up}", f"Vupb upb 0 {upb}", f"Vdn dn 0 {up}",
                 f"Vdnb dnb 0 {upb}", "Vfz fz 0 0", "Vpr pr 0 0",
                 *[f"Vicp{b} icp{b} 0 {{{'vdd' if bits[b] else '0'}}}" for b in range(3)],
                 "xcp vdd 0 up upb dn dnb fz pr icp0 icp1 icp2 ibias vref vctrl cp",
                 "xbias vdd 0 vdd ibias vref bias",
                 "Cib ibias 0 {cw_block*wire*cscale}", "Cvr vref 0 {cw_block*wire*cscale}",
                 f"Vf f 0 {vctrl:.6f} AC 1", "Vs f vctrl 0", "Hs s 0 Vs 1",
                 ".control", "set filetype=ascii",
                 f"noise v(s) vf dec 1 {F_FLICKER:.3g} {F_WHITE:.3g} 1",
                 "setplot noise1", f"write pump_{state}.raw", ".endc", ".end"]
        deck = work / f"pump_{state}.sp"
        deck.write_text("\n".join(lines) + "\n")
        spice.run(deck, work, timeout_s=600)
        raw = read_ascii_raw(work / f"pump_{state}.raw")
        dn = device_noise(raw, raw["frequency"])
        w, fl = {"pump": 0.0, "bias": 0.0}, {"pump": 0.0, "bias": 0.0}
        for dev, (a, b) in dn.items():
            g = "bias" if ".xbias." in f".{dev}" else "pump"
            w[g] += a
            fl[g] += b
        out[state] = (w, fl)
    return PumpNoise(white_on=out["on"][0], flicker_on=out["on"][1], white_off=out["off"][0],
                     flicker_off=out["off"][1], seconds=time.time() - t0)
