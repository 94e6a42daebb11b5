# ------------------------------------------------------------------------------------------
# blocks.py  Block measurements that set the loop model's parameters
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import math
import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hurdle import measure as waves
from hurdle import spice

from .params import N_CODES, N_ICP, Params

ROOT = Path(__file__).resolve().parent.parent

# VCTRL points, in shares of VDD
VCO_FRACS    = (0.2, 0.35, 0.5, 0.65, 0.8)
CP_FRACS     = tuple(round(0.1 + 0.05 * k, 2) for k in range(17))      # 0.1 .. 0.9
WINDOW       = (0.2, 0.8)                                              # control window

# oscillator runs: start from the operating point with a kick, 0.1 ns and 10 cycles for the
# divider to lock (about 10 at band 15, ss_hot), then whole FULL cycles. A run of one band
# steps VCTRL through its points, each held for a settle and a count, after a warm-up: FULL
# still slows as the devices heat (by 0.30 % from cycle 10 to 40 at ss_hot), and a first
# point read at cycle 10 made its slope to the next up to 5 % low. Its counts take 8 cycles:
# the divider's locked phase beats FULL's pairs of cycles by 0.07 % at ff_cold, which moved a
# 4-cycle count's slope by 2 %.
OSC_START    = 0.1e-9
OSC_SETTLE   = 10
OSC_CYCLES   = 4                   # the count at VREF alone (band search and choice)
OSC_CHAIN_CYCLES = 8               # the count of a band run's points (Kvco)
OSC_WARM     = 40                  # FULL cycles before a band run's first count
OSC_STEP_SETTLE = 3                # FULL cycles after a VCTRL step (3.7 % in frequency)
OSC_RAMP     = 20e-12              # VCTRL step's ramp
OSC_STEPS    = 50                  # trap, steps a cycle of the run's fastest FULL

# divider and phase detector runs: start window of 3 M HALF cycles (the tspc's own from a
# supply ramp), then the counts; FB's lag in the placed cycles
TSPC_MAXSTEP = "2p"
PFD_MAXSTEP  = "2p"
PFD_LAGS     = (0.0, 20e-12, -20e-12, 50e-12, -50e-12)
# FB is the first cell's output, clocked by HALF, at every M (spice/tspc.spice): the divider
# and pfd runs count by the shortest M with HALF at the loop's rate, for the shortest start
M_PFD        = 8
HALF_DELAY   = 100e-12             # HALF's first edge in the divider run
FB_DRIVE_TOL = 1e-3                # V, the replayed MB's straight pieces from its samples

# chgtol: the default charge tolerance (1e-14 C) is about a hundred times a 7-nm node's
# charge, and the pump's charge a cycle is read to 0.01 fC in the pfd run. At 1e-17 C the
# five cycles' charges and delays agree with 1e-18 C within 0.004 fC and 0.1 ps, at 0.65 of
# the cost; at 1e-16 C they move by 0.013 fC and 0.3 ps, as at the default (design runs at
# tt, 2026-12-22). The oscillator and divider runs keep the default: they read edges alone
# (the divider's HALF to FB delay moves by 0.1 ps with it, at half the cost).
SMALL_CHARGE = "method=gear chgtol=1e-17"

BT = [f"bt{k}" for k in range(15)]


class BlockError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------------------
class Runner:
    """Decks of one corner, one folder a run, one ngspice run at a time."""

    def __init__(self, corner: str, work: Path):
        self.corner = corner
        self.work = Path(work).resolve()
        self.work.mkdir(parents=True, exist_ok=True)
        c = spice.corner(corner)
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or c["vdd"])
        self.params = {k: float(os.environ.get(f"SIGNOFF_{k.upper()}", v))
                       for k, v in c.get("params", {}).items()}
        self.runs = 0
        self.by_kind: dict[str, tuple[int, float]] = {}     # kind of run -> runs, CPU s
        self.cpu_s = 0.0
        self.sim_ns = 0.0

    def deck(self, name: str, body: str, control: str) -> str:
        wd = self.work / name
        hdr, cells = spice.prepare(wd, self.corner)
        deck = wd / f"{name}.sp"
        deck.write_text(f"* {name}\n.include {hdr}\n.include {cells}\n{body}\n"
                        f".control\n{control}\n.endc\n.end\n")
        # the run's own CPU from wait4: a bench may run a second Runner in another thread
        t0 = time.time()
        log, own = spice.run_cpu(deck, wd)
        self.cpu_s += time.time() - t0
        self.runs += 1
        kind = name.split("_")[0] + ("_chain" if name.endswith("_chain") else "")
        runs, cpu = self.by_kind.get(kind, (0, 0.0))
        self.by_kind[kind] = (runs + 1, cpu + own)
        return log

    def tran(self, name: str, body: str, vectors: list[str], tstop: float, maxstep: str,
             options: str = "method=gear", uic: bool = False) -> dict:
        # a final time off the 10 ps grid left a step of 1e-24 s at the end (design failure
        # 'Model bench: a run stopped at its final time point')
        tstop = math.ceil(tstop / 10e-12 - 1e-6) * 10e-12
        control = ("set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
                   f"tran 1p {tstop:.6e} 0 {maxstep}{' uic' if uic else ''}\n"
                   f"wrdata {name}.txt {' '.join(vectors)}")
        self.deck(name, body + f"\n.option {options}\n", control)
        self.sim_ns += tstop * 1e9
        return waves.read_wrdata(self.work / name / f"{name}.txt")


def bt_lines(code: int) -> str:
    return "\n".join(f"V{b} {b} 0 {{{'vdd' if k < code else '0'}}}" for k, b in enumerate(BT))


def icp_lines(code: int) -> str:
    return "\n".join(f"Vicp{k} icp{k} 0 {{{'vdd' if (code >> k) & 1 else '0'}}}" for k in range(3))


def div_lines(m: int) -> str:
    d = m - 8
    return "\n".join(f"Vdiv{k} div{k} 0 {{{'vdd' if (d >> k) & 1 else '0'}}}" for k in range(3))


# ------------------------------------------------------------------------------------------
# Loads of FULL and HALF as in the core
# ------------------------------------------------------------------------------------------
# The gates that FULL and HALF drive in hurdle_core, as devices: each input inverter with
# the next stage's gates, the other gates with their channels at rest (the divider bench's
# stand-in for HALF). The whole cells' flip-flops stop the decks' operating point from
# converging (design failure 'Model bench: the oscillator deck's operating point'). The
# charge a rising edge draws, over VDD, against the slip detector, tspc, clkmux and outbuf
# themselves on ideal 6 and 3 GHz clocks: FULL 0.798 against 0.845 fF and HALF 1.318
# against 1.335 fF at tt, 0.717 against 0.761 and 1.183 against 1.200 fF at ss_hot, 0.937
# against 0.983 and 1.548 against 1.555 fF at ff_cold (design runs loadcap, 2026-12-23).
def mux_input(net: str, tag: str, supply: str) -> str:
    """clkmux's input inverter on one clock and the next stage's gates, as in the cell."""
    return f"""* {net.upper()}: clkmux's input inverter and its next stage
* input inverter, 1 fin each, as in the cell
Nm{tag}1 cb{tag} {net} {supply} {supply} pmos_rvt l=20n nfin=1 m=1
Nm{tag}2 cb{tag} {net} 0 0 nmos_rvt l=20n nfin=1 m=1
* next stage, 2 fins each, as the cell's
Nm{tag}3 cd{tag} cb{tag} {supply} {supply} pmos_rvt l=20n nfin=2 m=1
Nm{tag}4 cd{tag} cb{tag} 0 0 nmos_rvt l=20n nfin=2 m=1
Cm{tag}1 cb{tag} 0 {{cw_local*wire*cscale}}
* the next stage's fan-out stands as 0.5 fF
Cm{tag}2 cd{tag} 0 {{cw_local*wire*cscale + 0.5f*cscale}}
"""


def full_loads(supply: str) -> str:
    """FULL's gates: the slip detector's input inverter and clkmux's FULL path, selected."""
    return f"""* FULL: the slip detector's input inverter and the gates of its clock
* input inverter, 2 fins each, as in slipdet
Nsk1 sck full 0 0 nmos_rvt l=20n nfin=2 m=1
Nsk2 sck full {supply} {supply} pmos_rvt l=20n nfin=2 m=1
Csck sck 0 {{cw_local*wire*cscale}}
* the gates that sck drives, 7 p and 5 n fins in all
Nskp {supply} sck {supply} {supply} pmos_rvt l=20n nfin=7 m=1
Nskn 0 sck 0 0 nmos_rvt l=20n nfin=5 m=1
""" + mux_input("full", "f", supply) + f"""* FULL: clkmux's latch and gate devices on FULL, 7 p and 4 n fins in all, channels at rest
Nmfp {supply} full {supply} {supply} pmos_rvt l=20n nfin=7 m=1
Nmfn 0 full 0 0 nmos_rvt l=20n nfin=4 m=1
"""


def half_loads(supply: str, tspc: bool) -> str:
    """HALF's gates: clkmux's HALF path, deselected, and the slip detector's; with `tspc`,
    also the tspc's first cell (its clock gates, 8 p and 9 n fins)."""
    cell = (f"""* HALF: the tspc's first cell, its clock gates, 8 p and 9 n fins
Nhtp {supply} half {supply} {supply} pmos_rvt l=20n nfin=8 m=1
Nhtn 0 half 0 0 nmos_rvt l=20n nfin=9 m=1
""" if tspc else "")
    return cell + mux_input("half", "h", supply) + f"""* HALF: clkmux's latch and gate devices on HALF, 5 p and 4 n fins in all
* The deselected gate's nmos (the cell's N137) sits between its high output and a stack
* node held high by the off enable, so its drain and source stand at the supply.
Nmhp {supply} half {supply} {supply} pmos_rvt l=20n nfin=5 m=1
Nmhn {supply} half {supply} 0 nmos_rvt l=20n nfin=4 m=1
* HALF: the slip detector's gates, 2 fins each
Nshp {supply} half {supply} {supply} pmos_rvt l=20n nfin=2 m=1
Nshn 0 half 0 0 nmos_rvt l=20n nfin=2 m=1
"""


# ------------------------------------------------------------------------------------------
# Start of the band capacitors that are off
# ------------------------------------------------------------------------------------------
# A band capacitor whose switch is off floats on the switch's drain, and its level creeps
# up over hundreds of ns, as the switch conducts a little at each swing's low end. From
# the operating point it started near 0.1 V and FULL ran fast and slowed for 100 ns and
# more: 6.0070, 6.0029 and 6.0013 GHz after 2, 10 and 96 ns at tt, band 3, VCTRL
# 0.33172 V. Started at 0.20, 0.25 or 0.30 V, it stayed within 0.003 V and FULL within
# 0.15 MHz of 6.0010 GHz for 40 ns (design runs of 2026-12-23). So every such node starts
# at OFF_BAND_START of VDD, where it settles.
OFF_BAND_START = 0.33


def netlist_text(cell: str) -> str:
    """A leaf cell's netlist: signoff's cells under signoff, else build/netlist."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return (ROOT / "build" / "netlist" / f"{cell}.spice").read_text()


def off_band_nodes(cell: str, code: int) -> list[str]:
    """Drains of the band switches that are off at a code, gates BT<code> and above."""
    nodes = []
    for el in subckt(netlist_text(cell), cell):
        gate = el[2].upper() if len(el) > 2 else ""
        if el[0][0].upper() == "N" and gate.startswith("BT") and int(gate[2:]) >= code:
            nodes.append(el[1].lower())
    if code < N_CODES - 1 and not nodes:
        raise BlockError(f"{cell}: no band switch found off at code {code}")
    return nodes


def off_band_start(code: int, vdd: float, cells: dict[str, str]) -> str:
    """.ic of the off band capacitors' nodes of each instance (name -> cell)."""
    ics = [f"v({inst}.{n})={OFF_BAND_START * vdd:.4f}"
           for inst, cell in cells.items() for n in off_band_nodes(cell, code)]
    if not ics:
        return ""
    rows = [" ".join(ics[k:k + 8]) for k in range(0, len(ics), 8)]
    return ".ic " + "\n+ ".join(rows) + "\n"


# ------------------------------------------------------------------------------------------
# Oscillator with its divider
# ------------------------------------------------------------------------------------------
def osc_body(code: int, vctrl: float | str, vdd: float) -> str:
    """vco driving the ilfd as the core connects them, with the core's wire loads and the
    gates that FULL and HALF drive in the core, the off band capacitors started where they
    settle. Each cell has sources of its own: with the slip detector in, or with shared
    sources, the operating point did not converge (design failure 'Model bench: the
    oscillator deck's operating point'). vctrl: a voltage, or a source's value (a PWL of
    VCTRL's steps)."""
    bi = bt_lines(code).replace("Vbt", "Vbi").replace(" bt", " bi")
    value = f"{vctrl:.6f}" if isinstance(vctrl, float) else vctrl
    return f"""Vddo vddo 0 {{vdd}}
Vddi vddi 0 {{vdd}}
Vddl vddl 0 {{vdd}}
Vctl vctrl 0 {value}
Vctli vctrli 0 {value}
{bt_lines(code)}
{bi}
xvco vddo 0 vctrl {' '.join(BT)} p0 p1 p2 full vco
xilfd vddi 0 vctrli {' '.join(BT).replace('bt', 'bi')} p0 p2 p1 half ilfd
Cp0 p0 0 {{cw_block*wire*cscale}}
Cp1 p1 0 {{cw_block*wire*cscale}}
Cp2 p2 0 {{cw_block*wire*cscale}}
Cfull full 0 {{cw_block*wire*cscale}}
Chalf half 0 {{cw_block*wire*cscale}}
{full_loads("vddl")}{half_loads("vddl", tspc=True)}{off_band_start(code, vdd, {"xvco": "vco", "xilfd": "ilfd"})}* start: a 10 ps kick into P0 from the operating point
Ikick 0 p0 PULSE(0 200u 5p 5p 5p 10p 1)
"""


@dataclass
class Osc:
    f: float            # FULL, Hz
    t_half: float       # FULL rising edge to the next HALF rising edge, s


def osc_step(f_top: float) -> str:
    """Step ceiling of an oscillator run whose fastest FULL is about f_top."""
    return f"{1 / (OSC_STEPS * f_top):.4e}"


def count(name: str, t: np.ndarray, full: np.ndarray, half: np.ndarray, level: float,
          t0: float, t1: float, settle: int, cycles: int = OSC_CYCLES) -> Osc:
    """FULL's frequency over the last `cycles` cycles between t0 and t1, at least `settle`
    cycles after t0, with HALF at FULL / 2 over the same cycles."""
    ef = waves.edges(t, full, level)
    eh = waves.edges(t, half, level)
    ef = ef[(ef > t0) & (ef < t1)]
    if len(ef) < settle + cycles + 1:
        raise BlockError(f"{name}: {len(ef)} FULL edges after {t0 * 1e9:.3f} ns, "
                         f"{settle + cycles + 1} needed")
    ef = ef[-(cycles + 1):]
    eh = eh[(eh > ef[0]) & (eh < ef[-1])]
    f = waves.frequency(ef)
    if len(eh) < 2 or abs(waves.frequency(eh) / f - 0.5) > 2e-3:
        raise BlockError(f"{name}: HALF is not FULL / 2")
    k = np.searchsorted(ef, eh) - 1
    return Osc(f=f, t_half=float(np.mean(eh - ef[k])))


def osc(r: Runner, code: int, vctrl: float, f_guess: float | None = None,
        f_top: float | None = None) -> Osc:
    """FULL's frequency over OSC_CYCLES cycles after the start; f_guess, a frequency below
    FULL's, sets the run's length, and f_top, about FULL's, its step."""
    if f_guess is None:
        f_guess = 0.6 * 8.0e9 / 1.089 ** code
    f_top = f_top or f_guess / 0.6
    tstop = OSC_START + (OSC_SETTLE + OSC_CYCLES + 1.5) / f_guess
    name = f"osc_c{code:02d}_v{vctrl:.4f}".replace(".", "p")
    w = r.tran(name, osc_body(code, vctrl, r.vdd), ["v(full)", "v(half)"], tstop, osc_step(f_top),
               "method=trap")
    return count(name, w["time"], w["v(full)"], w["v(half)"], r.vdd / 2, OSC_START, tstop,
                 OSC_SETTLE)


def osc_chain(r: Runner, code: int, vctrls: list[float], f_guess: float,
              f_top: float) -> list[Osc]:
    """FULL at each VCTRL of one band in one run: VCTRL steps from point to point, each held
    for a settle and the count. f_guess, below FULL at the lowest point, sets the lengths;
    f_top, about FULL at the highest, the step."""
    first = OSC_START + (OSC_WARM + OSC_CHAIN_CYCLES + 1.5) / f_guess
    hold = OSC_RAMP + (OSC_STEP_SETTLE + OSC_CHAIN_CYCLES + 1.5) / f_guess
    ends = [first + k * hold for k in range(len(vctrls))]
    pwl = [f"0 {vctrls[0]:.6f}"]
    for k in range(1, len(vctrls)):
        pwl += [f"{ends[k - 1]:.4e} {vctrls[k - 1]:.6f}",
                f"{ends[k - 1] + OSC_RAMP:.4e} {vctrls[k]:.6f}"]
    name = f"osc_c{code:02d}_chain"
    w = r.tran(name, osc_body(code, f"PWL({' '.join(pwl)})", r.vdd), ["v(full)", "v(half)"],
               ends[-1], osc_step(f_top), "method=trap")
    out = []
    for k in range(len(vctrls)):
        t0 = OSC_START if k == 0 else ends[k - 1] + OSC_RAMP
        out.append(count(f"{name}, VCTRL {vctrls[k]:.4f} V", w["time"], w["v(full)"],
                         w["v(half)"], r.vdd / 2, t0, ends[k],
                         OSC_WARM if k == 0 else OSC_STEP_SETTLE, OSC_CHAIN_CYCLES))
    return out


def band_guess(known: dict, code: int) -> float | None:
    """A frequency below FULL at VREF of a code, from the nearest code measured: band steps
    of x1.080 to x1.095 a code, and x0.85."""
    if not known:
        return None
    near = min(known, key=lambda c: abs(c - code))
    step = 1.080 if code < near else 1.095
    return 0.85 * known[near] * step ** (near - code)


def tuning(r: Runner, codes_full: list[int], codes_vref: list[int], known: dict | None = None) -> dict:
    """FULL at VREF for codes_vref, a run each, and at every VCTRL point for codes_full, a run
    of VCTRL's steps each (after the codes at VREF). Each run's length follows the lowest
    frequency expected: from FULL at VREF where known (x0.88, FULL at 0.2 VDD being 0.926 of
    it at every corner), else from the nearest code measured and band steps of
    x1.080 to x1.095 (x0.85)."""
    kmid = VCO_FRACS.index(0.5)
    known = dict(known or {})
    out = {}
    for c in sorted(set(codes_vref) - set(codes_full) - set(known)):
        guess = band_guess(known, c)
        out[(c, kmid)] = osc(r, c, 0.5 * r.vdd, guess, guess and guess / 0.85)
        known[c] = out[(c, kmid)].f
    for c in sorted(set(codes_full)):
        at_vref = known[c] if c in known else band_guess(known, c) / 0.85
        res = osc_chain(r, c, [x * r.vdd for x in VCO_FRACS], 0.88 * at_vref, 1.1 * at_vref)
        out.update({(c, k): o for k, o in enumerate(res)})
        known[c] = res[kmid].f
    return out


def fill_table(vdd: float, runs: dict) -> tuple[list[float], list[list[float]]]:
    """Every code on the VCTRL points: a code measured at VREF alone takes the shape of the
    nearest fully measured code; a code not measured at all takes the band step of its
    nearest measured neighbours."""
    kmid = VCO_FRACS.index(0.5)
    full = sorted({c for c, k in runs if k != kmid})
    at_vref = {c: runs[(c, kmid)].f for c, k in runs if k == kmid}
    if not full:
        raise BlockError("no code measured across VCTRL")
    shape = {c: [runs[(c, k)].f / at_vref[c] for k in range(len(VCO_FRACS))] for c in full}

    # log frequency at VREF over codes, interpolated and extrapolated linearly
    known = sorted(at_vref)
    logf = np.log([at_vref[c] for c in known])
    if len(known) == 1:
        step = math.log(1.089)
        centre = np.array([logf[0] - step * (c - known[0]) for c in range(N_CODES)])
    else:
        centre = np.interp(range(N_CODES), known, logf)
        lo_slope = (logf[1] - logf[0]) / (known[1] - known[0])
        hi_slope = (logf[-1] - logf[-2]) / (known[-1] - known[-2])
        for c in range(N_CODES):
            if c < known[0]:
                centre[c] = logf[0] + lo_slope * (c - known[0])
            elif c > known[-1]:
                centre[c] = logf[-1] + hi_slope * (c - known[-1])

    table = []
    for c in range(N_CODES):
        if c in full:
            table.append([runs[(c, k)].f for k in range(len(VCO_FRACS))])
            continue
        near = min(full, key=lambda x: abs(x - c))
        f0 = at_vref.get(c, math.exp(centre[c]))
        table.append([f0 * s for s in shape[near]])
    return [x * vdd for x in VCO_FRACS], table


# ------------------------------------------------------------------------------------------
# Charge pump with its bias
# ------------------------------------------------------------------------------------------
PUMP_BODY = """Vdd vdd 0 {vdd}
Vctl vctrl 0 {vdd/2}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vlo lo 0 0
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
* pump and bias as the core joins them, FREEZE and PRESET low
xcp vdd 0 up upb dn dnb lo lo icp0 icp1 icp2 ibias vref vctrl cp
xbias vdd 0 vdd ibias vref bias
CW_IBIAS ibias 0 {cw_block*wire*cscale}
CW_VREF vref 0 {cw_block*wire*cscale}
"""


def pump(r: Runner, codes: list[int]) -> dict[int, tuple[list[float], list[float]]]:
    """Up current (UP on) into VCTRL and down current (DN on) out of it, VCTRL held at each
    point, for each ICP code: a DC sweep of VCTRL each."""
    vd = r.vdd
    step = (CP_FRACS[1] - CP_FRACS[0]) * vd
    # the sweep's end half a step past the last point, so that rounding keeps it
    sweep = f"dc vctl {CP_FRACS[0] * vd:.6f} {CP_FRACS[-1] * vd + step / 2:.6f} {step:.6f}"
    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for c in codes:
        lines += [f"alter vicp{k} dc = {vd if (c >> k) & 1 else 0}" for k in range(3)]
        lines += [f"alter vup dc = {vd}", "alter vupb dc = 0", sweep,
                  f"wrdata up_c{c}.txt i(vctl)",
                  "alter vup dc = 0", f"alter vupb dc = {vd}",
                  f"alter vdn dc = {vd}", "alter vdnb dc = 0", sweep,
                  f"wrdata dn_c{c}.txt i(vctl)",
                  "alter vdn dc = 0", f"alter vdnb dc = {vd}"]
    r.deck("pump", PUMP_BODY, "\n".join(lines))
    out = {}
    for c in codes:
        up = sweep_points(r.work / "pump" / f"up_c{c}.txt", vd, 1.0)
        dn = sweep_points(r.work / "pump" / f"dn_c{c}.txt", vd, -1.0)
        if min(up + dn) <= 0:
            raise BlockError(f"pump: code {c} has a current of the wrong sign")
        out[c] = (up, dn)
    return out


def sweep_points(path: Path, vdd: float, sign: float) -> list[float]:
    """The current of a VCTRL sweep at each of CP_FRACS, times sign."""
    try:
        w = waves.read_wrdata(path)
    except (OSError, ValueError) as e:
        raise BlockError(f"pump: {e}") from None
    v, i = w["v-sweep"], w["i(vctl)"]
    out = []
    for frac in CP_FRACS:
        k = np.flatnonzero(np.abs(v - frac * vdd) < 1e-6)
        if len(k) != 1:
            raise BlockError(f"pump: {path.name} has no point at {frac * vdd:.6f} V")
        out.append(sign * float(i[k[0]]))
    return out


def pump_state(r: Runner, vctrl: float, icp_code: int) -> str:
    """.ic lines of the idle pump and its bias at VCTRL (UP and DN off): the start of a run
    whose divider must start from 0 V."""
    body = PUMP_BODY.replace("Vctl vctrl 0 {vdd/2}", f"Vctl vctrl 0 {vctrl:.6f}")
    for k in range(3):
        body = body.replace(f"Vicp{k} icp{k} 0 0",
                            f"Vicp{k} icp{k} 0 {{{'vdd' if (icp_code >> k) & 1 else '0'}}}")
    log = r.deck("pump_state", body, "op\nprint all")
    ics = []
    for name, val in spice.figures(log).items():
        low = name.lower()
        if (low.startswith("xcp.") or low.startswith("xbias.") or low in ("ibias", "vref")) \
                and "#" not in low:
            ics.append(f"+ v({low})={val:.6g}")
    if len(ics) < 3:
        raise BlockError(f"pump state: {len(ics)} node voltages in the operating point")
    return ".ic\n" + "\n".join(ics)


def mismatch_pct(vdd: float, up: list[float], dn: list[float]) -> float:
    """Largest |up - dn| over their mean across the control window, %."""
    worst = 0.0
    for frac, u, d in zip(CP_FRACS, up, dn):
        if WINDOW[0] - 1e-9 <= frac <= WINDOW[1] + 1e-9:
            worst = max(worst, abs(u - d) / (0.5 * (u + d)))
    return 100 * worst


# ------------------------------------------------------------------------------------------
# Feedback divider, phase detector and pump
# ------------------------------------------------------------------------------------------
# HALF comes through a clock driver into the tspc; FB from the tspc drives the pfd, as in the
# core. The first run finds the divider's delay and FB's edges and records a period of MB, the
# input of FB's inverter; the second replays MB into that inverter and places REF (through a
# clock driver) on FB's edges, FB late by each of PFD_LAGS in turn, with the pfd driving the
# pump (VCTRL held by a source) and released from reset just before. Against the tspc in the
# second run the delays moved by 0.08 ps and the pump's switching charge by 0.004 fC at most
# (tt, ss_hot, 2026-12-24), at less than half the cost; at ss_hot the run with the tspc read
# that charge 0.003 fC off its value at chgtol 1e-18, the replay 0.0005 fC.
def divider_body(m: int, f_half: float) -> str:
    th = 1.0 / f_half
    return f"""Vdd vdd 0 PWL(0 0 50p {{vdd}})
Vsup vsup 0 {{vdd}}
Vhalfs halfi 0 PULSE(0 {{vdd}} {HALF_DELAY:.6e} 10p 10p {th / 2 - 10e-12:.6e} {th:.6e})
{div_lines(m)}
xdhalf vsup 0 halfi half clkdrv
xt vdd 0 half div0 div1 div2 fb tspc
CW_HALF half 0 {{cw_block*wire*cscale}}
CW_FB fb 0 {{cw_block*wire*cscale}}
{half_loads("vsup", tspc=False)}"""


def pump_side(vctrl: float, icp_code: int, ref_pwl: str, rst_pwl: str) -> str:
    """REF through a clock driver; the pfd drives the pump with its bias and the monitor
    buffers' first inverters as in the core."""
    return f"""Vctl vctrl 0 {vctrl:.6f}
Vlo lo 0 0
{icp_lines(icp_code)}
Vrefs refi 0 PWL({ref_pwl})
Vrst rst 0 PWL({rst_pwl})
xdref vsup 0 refi ref clkdrv
xpfd vsup 0 ref fb rst up upb dn dnb pfd
xcp vsup 0 up upb dn dnb lo lo icp0 icp1 icp2 ibias vref vctrl cp
xbias vsup 0 vsup ibias vref bias
* first inverters of the monitor buffers, as in the core
NupmA upmb up 0 0 nmos_rvt l=20n nfin=1 m=1
NupmB upmb up vsup vsup pmos_rvt l=20n nfin=1 m=1
NdnmA dnmb dn 0 0 nmos_rvt l=20n nfin=1 m=1
NdnmB dnmb dn vsup vsup pmos_rvt l=20n nfin=1 m=1
CW_REF ref 0 {{cw_block*wire*cscale}}
CW_UP up 0 {{cw_block*wire*cscale}}
CW_UPB upb 0 {{cw_block*wire*cscale}}
CW_DN dn 0 {{cw_block*wire*cscale}}
CW_DNB dnb 0 {{cw_block*wire*cscale}}
CW_IBIAS ibias 0 {{cw_block*wire*cscale}}
CW_VREF vref 0 {{cw_block*wire*cscale}}
CW_UPMB upmb 0 {{cw_local*wire*cscale}}
CW_DNMB dnmb 0 {{cw_local*wire*cscale}}
"""


@dataclass
class Pfd:
    t_tspc: float           # HALF rising edge to FB rising edge
    t_reset: float          # both on: the later rise to the earlier fall, nearest zero lag
    t_reset_skew: float     # UP's fall minus DN's fall, nearest zero lag
    t_up: float             # REF to UP, mean of the cycles
    t_dn: float             # FB to DN, mean of the cycles
    lags: list              # FB minus REF of each placed cycle, s
    charge: list            # charge into VCTRL over each placed cycle, C
    widths: list            # (UP width, DN width) of each placed cycle, s
    ends: list              # (UP fall, DN fall) after the later rise, each cycle, s


@dataclass
class Divider:
    t_tspc: float           # HALF rising edge to FB rising edge
    fb0: float              # the last FB rising edge of the divider run
    mb: list                # MB's straight pieces over one period: (s from its start, V)
    mb_lead: float          # the record's start before the FB edge one period before fb0


def straight_pieces(t: np.ndarray, v: np.ndarray, tol: float) -> list[int]:
    """Indices of the samples that a piecewise straight line through them keeps within tol
    of every sample."""
    keep, i = [0], 0
    while i < len(t) - 1:
        j = i + 2
        while j < len(t) and np.max(np.abs(np.interp(t[i + 1:j], [t[i], t[j]], [v[i], v[j]])
                                           - v[i + 1:j])) <= tol:
            j += 1
        keep.append(j - 1)
        i = j - 1
    return keep


def divider_edges(r: Runner, m: int, f_half: float) -> Divider:
    """The divider alone, FB loaded by the pfd held in reset: HALF to FB delay, the last FB
    rising edge after the start window, and MB over the period before that edge."""
    th = 1.0 / f_half
    start = HALF_DELAY + 3 * m * th
    load = (f"Vlo lo 0 0\nVrst rst 0 {{vdd}}\nxpfd vsup 0 lo fb rst up upb dn dnb pfd\n"
            "CW_UP up 0 {cw_block*wire*cscale}\nCW_DN dn 0 {cw_block*wire*cscale}\n")
    tstop = start + (m + 0.5) * th
    start_ic = ".ic v(vsup)={vdd} v(rst)={vdd}\n"
    w = r.tran(f"tspc_m{m}", divider_body(m, f_half) + load + start_ic,
               ["v(half)", "v(fb)", "v(xt.xd1.mb)"], tstop, TSPC_MAXSTEP, "method=gear", uic=True)
    t, h = w["time"], r.vdd / 2
    eh = waves.edges(t, w["v(half)"], h)
    efb = waves.edges(t, w["v(fb)"], h)
    if len(efb) < 2 or efb[-1] <= start:
        raise BlockError(f"tspc, M = {m}: no FB edge after the start window")
    efb = efb[-2:]
    if abs((efb[1] - efb[0]) * f_half - m) > 0.01:
        raise BlockError(f"tspc, M = {m}: divides by {(efb[1] - efb[0]) * f_half:.4f}")
    t_tspc = float(np.mean(efb - eh[np.searchsorted(eh, efb) - 1]))

    # MB from about half a HALF cycle before the first of the two FB edges, for one period
    sel = (t >= efb[0] - th / 2) & (t <= efb[0] - th / 2 + m * th)
    tm, vm = t[sel] - t[sel][0], w["v(xt.xd1.mb)"][sel]
    keep = straight_pieces(tm, vm, FB_DRIVE_TOL)
    return Divider(t_tspc=t_tspc, fb0=float(efb[1]), mb_lead=float(efb[0] - t[sel][0]),
                   mb=[(float(tm[k]), float(vm[k])) for k in keep])


def fb_drive(div: Divider, period: float, first: float) -> str:
    """FB's inverter as in div23 (2 fins each), its input MB replayed period by period so
    that FB rises about `first` and every period after. MB is a B-source's straight pieces
    over its phase in the period, which set no breakpoints: as a PWL source its corners
    took 36 % more time points."""
    start = first - div.mb_lead
    pts = [(x / period, y) for x, y in div.mb if x < period] + [(1.0, div.mb[0][1])]
    pairs = [f"{x:.7f}, {y:.5f}" for x, y in pts]
    rows = [", ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    phase = f"((time-{start:.9e})/{period:.9e})"
    return (f"Bmb mb 0 V = time < {start:.9e} ? {div.mb[0][1]:.5f} : "
            f"pwl({phase}-floor({phase}),\n+ " + ",\n+ ".join(rows) + ")\n"
            "* FB's inverter, 2 fins each, as in div23\n"
            "Nfbn fb mb 0 0 nmos_rvt l=20n nfin=2 m=1\n"
            "Nfbp fb mb vsup vsup pmos_rvt l=20n nfin=2 m=1\n"
            "CW_FB fb 0 {cw_block*wire*cscale}\n")


def pfd_run(r: Runner, m: int, f_half: float, div: Divider, vctrl: float, icp_code: int,
            state: str) -> Pfd:
    """REF placed on FB edges from fb0 on, one lag a cycle; the pfd released half a count
    before. FB comes from its inverter, driven by the divider run's MB, replayed from the
    FB edge ahead of the release on. The run keeps the divider run's start, from 0 V, and
    releases the pfd at the same instant: the devices' self-heating nodes start cold, and
    the pump's charge needs that long to settle (released 5.5 ns sooner, its charge beyond
    the pulses moved by 0.011 fC at tt)."""
    th = 1.0 / f_half
    vd, h = r.vdd, r.vdd / 2
    period = m * th
    lags = PFD_LAGS
    fb0 = div.fb0
    ref_t = [fb0 + k * period - lag for k, lag in enumerate(lags)]
    pwl = ["0 0"]
    for x in ref_t:
        # the source's edge ends 10 ps before the FB edge: about the clock driver's delay
        pwl += [f"{x - 20e-12:.6e} 0", f"{x - 10e-12:.6e} {vd}",
                f"{x + period / 2 - 20e-12:.6e} {vd}", f"{x + period / 2 - 10e-12:.6e} 0"]
    t_rel = fb0 - period / 2
    rst = f"0 {vd} {t_rel:.6e} {vd} {t_rel + 20e-12:.6e} 0"
    tstop = fb0 + (len(lags) - 0.4) * period
    body = (f"Vsup vsup 0 {{vdd}}\n{fb_drive(div, period, fb0 - period)}"
            + pump_side(vctrl, icp_code, " ".join(pwl), rst))
    high = " ".join(f"v(icp{k})={{vdd}}" for k in range(3) if (icp_code >> k) & 1)
    body += f".ic v(vsup)={{vdd}} v(rst)={{vdd}} v(vctrl)={vctrl:.6f} {high}\n{state}\n"
    w = r.tran(f"pfd_m{m}", body, ["v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vctl)"], tstop,
               PFD_MAXSTEP, SMALL_CHARGE, uic=True)
    t = w["time"]
    e = {n: (waves.edges(t, w[f"v({n})"], h, True), waves.edges(t, w[f"v({n})"], h, False))
         for n in ("ref", "fb", "up", "dn")}
    res = dict(lags=[], charge=[], widths=[], delays=[], ends=[])
    for k in range(len(lags)):
        lo = fb0 + (k - 0.5) * period
        hi = lo + period

        def one(name, rising):
            x = e[name][0 if rising else 1]
            x = x[(x > lo) & (x < hi)]
            if len(x) != 1:
                raise BlockError(f"pfd, cycle {k}: {len(x)} {'rising' if rising else 'falling'} "
                                 f"edges of {name.upper()}")
            return float(x[0])

        ref, fb = one("ref", True), one("fb", True)
        ur, uf, dr, df = one("up", True), one("up", False), one("dn", True), one("dn", False)
        win = (t >= lo) & (t <= hi)
        res["lags"].append(fb - ref)
        res["charge"].append(float(np.trapezoid(w["i(vctl)"][win], t[win])))
        res["widths"].append((uf - ur, df - dr))
        res["delays"].append((ur - ref, dr - fb, min(uf, df) - max(ur, dr), uf - df))
        res["ends"].append((uf - max(ur, dr), df - max(ur, dr)))
    near = int(np.argmin(np.abs(res["lags"])))
    _, _, t_reset, skew = res["delays"][near]
    return Pfd(t_tspc=div.t_tspc, t_reset=t_reset, t_reset_skew=skew,
               t_up=float(np.mean([d[0] for d in res["delays"]])),
               t_dn=float(np.mean([d[1] for d in res["delays"]])),
               lags=res["lags"], charge=res["charge"], widths=res["widths"], ends=res["ends"])


# ------------------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------------------
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_value(expr: str, params: dict) -> float:
    """Value of a SPICE element's value or {expression} of corner parameters."""
    expr = expr.strip().strip("{}").lower()

    def number(mt):
        suf = mt.group(2)
        return repr(float(mt.group(1)) * SUFFIX.get(suf, 1.0))

    expr = re.sub(r"(?<![a-z_])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?![a-z_0-9])", number, expr)
    return float(eval(expr, {"__builtins__": {}}, dict(params)))


def subckt(text: str, name: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BlockError(f"no subcircuit {name}")
    return [ln.split() for ln in m.group(0).splitlines()[1:-1] if ln and ln[0] not in "*."]


def filter_from_text(cells: str, core: str, params: dict) -> tuple[float, float, float]:
    """R1, the capacitance at C1's node and that at VCTRL (the lpf's and the core's wire
    load on VCTRL), from netlist texts with the corner's parameters."""
    r1 = c1 = c2 = 0.0
    for el in subckt(cells, "lpf"):
        kind, a, b, val = el[0][0].upper(), el[1].upper(), el[2].upper(), el[3]
        v = spice_value(val, params)
        if kind == "R":
            if {a, b} != {"VCTRL", "VC1"}:
                raise BlockError(f"lpf: resistor {el[0]} is not R1 from VCTRL to VC1")
            r1 += v
        elif kind == "C":
            if "VSS" not in (a, b):
                raise BlockError(f"lpf: capacitor {el[0]} is not to VSS")
            node = ({a, b} - {"VSS"}).pop()
            if node == "VC1":
                c1 += v
            elif node == "VCTRL":
                c2 += v
            else:
                raise BlockError(f"lpf: capacitor {el[0]} on {node}")
        else:
            raise BlockError(f"lpf: element {el[0]} is neither R nor C")
    for el in subckt(core, "hurdle_core"):
        if el[0][0].upper() == "C" and "VCTRL" in (el[1].upper(), el[2].upper()):
            c2 += spice_value(el[3], params)
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise BlockError(f"lpf: R1 {r1}, C1 {c1}, C2 {c2}")
    return r1, c1, c2


def filter_values(r: Runner) -> tuple[float, float, float]:
    """The filter at the runner's corner: signoff's cells under signoff, else build/netlist."""
    cells = Path(os.environ["SIGNOFF_NETLIST"]) if os.environ.get("SIGNOFF_NETLIST") \
        else ROOT / "build" / "netlist" / "lpf.spice"
    core = (ROOT / "spice" / "hurdle_core.spice").read_text()
    return filter_from_text(cells.read_text(), core, r.params)


# ------------------------------------------------------------------------------------------
# Measurement of a corner
# ------------------------------------------------------------------------------------------
@dataclass
class Report:
    """What the measurement found besides the parameters, for the bench to print."""
    mismatch_pct: dict = field(default_factory=dict)        # ICP code -> %
    pfd: Pfd | None = None
    t_half: float = 0.0
    t_tspc: float = 0.0
    q_switch: float = 0.0
    spo_vctrl: float = 0.0
    runs: int = 0
    cpu_s: float = 0.0
    sim_ns: float = 0.0
    by_kind: dict = field(default_factory=dict)
    codes_full: list = field(default_factory=list)
    codes_vref: list = field(default_factory=list)


def find_code(r: Runner, target: float, start: int) -> tuple[int, dict]:
    """Band code whose FULL at VREF is nearest the target, by steps from a first guess."""
    kmid = VCO_FRACS.index(0.5)
    seen = {}

    def f(c):
        if c not in seen:
            guess = band_guess({k: o.f for k, o in seen.items()}, c)
            seen[c] = osc(r, c, 0.5 * r.vdd, guess, guess and guess / 0.85)
        return seen[c].f

    code = start
    while True:
        step = 1 if f(code) > target else -1
        nxt = code + step
        if not 0 <= nxt < N_CODES:
            break
        if (f(code) - target) * (f(nxt) - target) <= 0:
            f(nxt)
            break
        code = nxt
    best = min(seen, key=lambda c: abs(math.log(seen[c].f / target)))
    return best, {(c, kmid): o for c, o in seen.items()}


def measure_blocks(corner: str, work, scope: str = "full", m: int = 12, icp_code: int = 3,
                   code: int | None = None,
                   tuned: tuple[int, dict] | None = None) -> tuple[Params, Report]:
    """Parameters of the loop at a corner from runs of its blocks, and what else was found.
    scope "loop": the tuning curve of one band code, the pump at icp_code, the pfd and the
    divider at N = 2 m; `tuned`, the band code and oscillator runs of find_code and tuning
    for N = 2 m when the caller has made them. scope "full": the tuning of every band code
    (the codes of the locked points for N = 16..24 across VCTRL, every second other code at
    VREF and the rest by the band step), the pump at every ICP code."""
    if scope not in ("loop", "full"):
        raise ValueError(f"scope {scope!r}: loop or full")
    r = Runner(corner, Path(work))
    rep = Report()
    f_ref = 250e6

    # divider, then tuning: one ngspice run at a time
    div = divider_edges(r, M_PFD, m * f_ref)
    if scope == "loop" and tuned is not None:
        code, runs = tuned[0], dict(tuned[1])
        codes_full = [code]
    elif scope == "loop":
        if code is None:
            code, runs = find_code(r, 2 * m * f_ref, 3)
        else:
            runs = {}
        runs.update(tuning(r, [code], [], {c: o.f for (c, _), o in runs.items()}))
        codes_full = [code]
    else:
        # every second code and the last at VREF, the others between them by the
        # band step (x1.087 to x1.090 a code at tt); then the locked points' codes
        sweep = sorted(set(range(0, N_CODES, 2)) | {N_CODES - 1})
        runs = tuning(r, [], sweep)
        kmid = VCO_FRACS.index(0.5)
        measured = {c: runs[(c, kmid)].f for c in sweep}
        logf = np.interp(range(N_CODES), sweep, np.log([measured[c] for c in sweep]))
        fv = {c: float(math.exp(logf[c])) for c in range(N_CODES)}
        codes_full = sorted({min(fv, key=lambda c: abs(math.log(fv[c] / (2 * mm * f_ref))))
                             for mm in range(8, 13)})
        runs.update(tuning(r, codes_full, codes_full, measured))
    vco_vctrl, vco_f = fill_table(r.vdd, runs)
    rep.codes_full = codes_full
    rep.codes_vref = sorted({c for c, _ in runs})

    # pump
    codes = list(range(N_ICP)) if scope == "full" else [icp_code]
    cp = pump(r, codes)
    rep.mismatch_pct = {c: mismatch_pct(r.vdd, *cp[c]) for c in codes}
    cp_v = [x * r.vdd for x in CP_FRACS]
    up_codes = [list(cp[c][0]) if c in cp else [] for c in range(N_ICP)] if scope == "full" else []
    dn_codes = [list(cp[c][1]) if c in cp else [] for c in range(N_ICP)] if scope == "full" else []

    # filter
    r1, c1, c2 = filter_values(r)

    p = Params(corner=corner, vdd=r.vdd, f_ref=f_ref, vco_vctrl=vco_vctrl, vco_f=vco_f,
               icp_code=icp_code, cp_vctrl=cp_v, cp_up=list(cp[icp_code][0]),
               cp_dn=list(cp[icp_code][1]), cp_up_codes=up_codes, cp_dn_codes=dn_codes,
               r1=r1, c1=c1, c2=c2, source=f"blocks at {corner}, scope {scope}")

    # locked point at N = 2 m, for the pfd and divider runs
    lock_code, v_lock = p.locked_point(2 * m)
    if scope == "loop":
        lock_code = code
        v_lock = p.vctrl_for(code, 2 * m * f_ref)
    rep.spo_vctrl = v_lock

    # divider, phase detector and pump: delays, reset pulse, charge beyond the pulses
    pd = pfd_run(r, M_PFD, m * f_ref, div, v_lock, icp_code, pump_state(r, v_lock, icp_code))
    rep.pfd = pd
    up, dn = p.pump(v_lock)
    static = [up * wu - dn * wd for wu, wd in pd.widths]
    p.cp_pulse_gain, rep.q_switch = (float(x) for x in np.polyfit(static, pd.charge, 1))
    p.t_reset, p.t_reset_skew = pd.t_reset, pd.t_reset_skew
    p.t_pfd_up, p.t_pfd_dn = pd.t_up, pd.t_dn
    order = np.argsort(pd.lags)
    p.reset_lag = [float(pd.lags[k]) for k in order]
    p.reset_up = [float(pd.ends[k][0]) for k in order]
    p.reset_dn = [float(pd.ends[k][1]) for k in order]
    p.q_switch = rep.q_switch

    # dividers: FULL to HALF from the oscillator run nearest the locked point, HALF to FB
    near = min((k for k in runs if k[0] == lock_code),
               key=lambda k: abs(VCO_FRACS[k[1]] * r.vdd - v_lock))
    rep.t_half = runs[near].t_half
    rep.t_tspc = pd.t_tspc
    p.t_div = rep.t_half + rep.t_tspc

    rep.runs, rep.cpu_s, rep.sim_ns, rep.by_kind = r.runs, r.cpu_s, r.sim_ns, r.by_kind
    return p, rep


def measure(corner: str, work=None, scope: str = "full", m: int = 12, icp_code: int = 3,
            code: int | None = None) -> Params:
    """Params of a corner from block runs (see measure_blocks)."""
    if work is None:
        base = os.environ.get("SIGNOFF_DIR")
        work = Path(base) / "blocks" if base else ROOT / "build" / "run" / f"model_blocks_{corner}"
    return measure_blocks(corner, work, scope, m, icp_code, code)[0]


# ------------------------------------------------------------------------------------------
# Command line: Params JSON of a corner
# ------------------------------------------------------------------------------------------
def main(argv=None) -> int:
    import argparse
    import sys

    ap = argparse.ArgumentParser(description="loop model parameters of a corner from block runs")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--scope", default="loop", choices=("loop", "full"))
    ap.add_argument("--m", type=int, default=12)
    ap.add_argument("--icp", type=int, default=3)
    ap.add_argument("--code", type=int, default=None)
    ap.add_argument("--out", required=True, help="Params JSON")
    args = ap.parse_args(argv)
    t0 = time.time()
    try:
        p, rep = measure_blocks(args.corner, ROOT / "build" / "run" / f"model_blocks_{args.corner}",
                                args.scope, args.m, args.icp, args.code)
    except (BlockError, spice.SpiceError, ValueError) as e:
        print(f"FAILED: {e}", file=sys.stderr)
        return 1
    p.save(args.out)
    print(f"runs = {rep.runs}")
    print(f"core_s = {rep.cpu_s:.0f}")
    print(f"wall_s = {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
