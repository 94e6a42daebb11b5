# ------------------------------------------------------------------------------------------
# params.py  Loop model parameters of one corner
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

N_CODES = 16
N_ICP = 8


# ------------------------------------------------------------------------------------------
# Plan and first-loop numbers (typical corner)
# ------------------------------------------------------------------------------------------
# Nominal values stand in until the blocks are measured at a corner.
F_CODE3_VREF  = 6.096e9     # band 3 at VREF, so that 0.3082 V gives 6.0 GHz
BAND_STEP     = 1.089       # f(code) / f(code + 1)
KVCO_FRAC     = 0.38        # fractional gain, 1/V
ICP_CODE3     = 45.7e-6     # pump current at code 3
ICP_LOW       = 25e-6       # code 0
ICP_HIGH      = 100e-6      # code 7
T_RESET       = 40.6e-12    # both UP and DN on
T_DIV         = 150e-12     # FULL count to FB rising edge, tspc estimate
R1_NOM        = 10e3
C1_NOM        = 10e-12 + 0.15e-15      # with cw_local on VC1
C2_NOM        = 0.5e-12 + 2.0e-15      # with cw_block on VCTRL
PRESET_OHM    = 200.0


@dataclass
class Params:
    corner: str
    vdd: float
    f_ref: float = 250e6

    # oscillator: FULL frequency by band code and VCTRL
    vco_vctrl: list[float] = field(default_factory=list)
    vco_f: list[list[float]] = field(default_factory=list)

    # pump: currents at the code in use, and at every code
    icp_code: int = 3
    cp_vctrl: list[float] = field(default_factory=list)
    cp_up: list[float] = field(default_factory=list)
    cp_dn: list[float] = field(default_factory=list)
    cp_up_codes: list[list[float]] = field(default_factory=list)
    cp_dn_codes: list[list[float]] = field(default_factory=list)
    cp_pulse_gain: float = 1.0     # charge of a pulse over its width times the static current

    # phase detector
    t_reset: float = T_RESET
    t_reset_skew: float = 0.0      # UP's fall minus DN's fall at the end of a reset, s
    t_pfd_up: float = 0.0          # REF rising edge to UP rising, s
    t_pfd_dn: float = 0.0          # FB rising edge to DN rising, s
    q_switch: float = 0.0          # charge into VCTRL at each reset beyond the pump's currents, C
    # reset by lag: UP's and DN's fall after the later rise, against FB minus REF (s); when
    # empty, t_reset and t_reset_skew hold at every lag
    reset_lag: list[float] = field(default_factory=list)
    reset_up: list[float] = field(default_factory=list)
    reset_dn: list[float] = field(default_factory=list)

    # filter, after rscale and cscale
    r1: float = R1_NOM
    c1: float = C1_NOM
    c2: float = C2_NOM
    r_preset: float = PRESET_OHM

    # dividers
    t_div: float = T_DIV
    div_window: tuple[float, float] = (0.9, 1.1)   # input over the divider's own centre
    div_offset: float = 0.0        # the divider's centre against the oscillator, fraction

    # provenance
    source: str = "nominal"

    # --------------------------------------------------------------------------------------
    # Construction and storage
    # --------------------------------------------------------------------------------------
    @classmethod
    def nominal(cls, corner: str = "tt") -> "Params":
        vdd = 0.70
        vref = vdd / 2
        vctrl = [round(x * vdd, 6) for x in np.linspace(0.0, 1.0, 11)]
        vco_f = [[F_CODE3_VREF * BAND_STEP ** (3 - c) * math.exp(KVCO_FRAC * (v - vref))
                  for v in vctrl] for c in range(N_CODES)]
        step = (ICP_HIGH / ICP_LOW) ** (1 / 7)
        icp = [ICP_LOW * step ** k for k in range(N_ICP)]
        icp = [i * ICP_CODE3 / icp[3] for i in icp]
        cp_v = [round(x * vdd, 6) for x in np.linspace(0.1, 0.9, 9)]
        up = [[i] * len(cp_v) for i in icp]
        dn = [[i] * len(cp_v) for i in icp]
        return cls(corner=corner, vdd=vdd, vco_vctrl=vctrl, vco_f=vco_f, icp_code=3,
                   cp_vctrl=cp_v, cp_up=list(up[3]), cp_dn=list(dn[3]),
                   cp_up_codes=up, cp_dn_codes=dn, source="nominal: plan and first loop")

    def save(self, path) -> None:
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path) -> "Params":
        data = json.loads(Path(path).read_text())
        names = {f.name for f in fields(cls)}
        p = cls(**{k: v for k, v in data.items() if k in names})
        p.div_window = tuple(p.div_window)
        return p

    # --------------------------------------------------------------------------------------
    # Derived quantities
    # --------------------------------------------------------------------------------------
    @property
    def vref(self) -> float:
        return self.vdd / 2

    @property
    def t_ref(self) -> float:
        return 1.0 / self.f_ref

    def with_icp(self, code: int) -> "Params":
        """A copy whose pump tables are those of another ICP code."""
        d = asdict(self)
        d["icp_code"] = code
        if self.cp_up_codes:
            d["cp_up"] = list(self.cp_up_codes[code])
            d["cp_dn"] = list(self.cp_dn_codes[code])
        q = Params(**d)
        q.div_window = tuple(q.div_window)
        return q

    def pump(self, vctrl: float, code: int | None = None) -> tuple[float, float]:
        """Up and down currents (A, positive) at VCTRL; the table's ends hold beyond it."""
        if code is None or code == self.icp_code or not self.cp_up_codes:
            up, dn = self.cp_up, self.cp_dn
        else:
            up, dn = self.cp_up_codes[code], self.cp_dn_codes[code]
        return (float(np.interp(vctrl, self.cp_vctrl, up)),
                float(np.interp(vctrl, self.cp_vctrl, dn)))

    def reset_ends(self, lag: float) -> tuple[float, float]:
        """UP's and DN's fall after the later of their rises, for FB late by lag, s."""
        if self.reset_lag:
            return (float(np.interp(lag, self.reset_lag, self.reset_up)),
                    float(np.interp(lag, self.reset_lag, self.reset_dn)))
        skew = self.t_reset_skew
        return self.t_reset + max(skew, 0.0), self.t_reset + max(-skew, 0.0)

    def icp(self, vctrl: float, code: int | None = None) -> float:
        """Static pump current, the mean of up and down, A."""
        up, dn = self.pump(vctrl, code)
        return 0.5 * (up + dn)

    def icp_pulse(self, vctrl: float, code: int | None = None) -> float:
        """Pump current that the pulses deliver, A: the loop's gain."""
        return self.cp_pulse_gain * self.icp(vctrl, code)

    def tuning(self, code: int) -> PchipInterpolator:
        """FULL frequency against VCTRL for one band code (monotone cubic, extrapolated)."""
        cache = self.__dict__.setdefault("_tuning", {})
        if code not in cache:
            cache[code] = PchipInterpolator(self.vco_vctrl, self.vco_f[code], extrapolate=True)
        return cache[code]

    def f_vco(self, code: int, vctrl: float) -> float:
        return float(self.tuning(code)(vctrl))

    def kvco(self, code: int, vctrl: float) -> float:
        return float(self.tuning(code).derivative()(vctrl))

    def locked_point(self, n: int) -> tuple[int, float]:
        """Band code nearest N f_ref at VREF, and the VCTRL that gives N f_ref on it."""
        target = n * self.f_ref
        code = min(range(len(self.vco_f)),
                   key=lambda c: abs(math.log(self.f_vco(c, self.vref) / target)))
        return code, self.vctrl_for(code, target)

    def vctrl_for(self, code: int, f: float) -> float:
        """VCTRL giving FULL frequency f on a band code (bisection on the monotone curve)."""
        tune = self.tuning(code)
        lo, hi = self.vco_vctrl[0] - self.vdd, self.vco_vctrl[-1] + self.vdd
        rising = tune(hi) > tune(lo)
        for _ in range(80):
            mid = 0.5 * (lo + hi)
            if (tune(mid) < f) == rising:
                lo = mid
            else:
                hi = mid
        return float(0.5 * (lo + hi))
