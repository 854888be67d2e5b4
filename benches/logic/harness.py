"""The closed loop around pll_ctrl: the RTL in Icarus, the analog loop in model.stepper, one reference period
at a time.

Each period starts at a reference edge (refclk rises, unless the reference is lost).  Right after the edge the
logic's outputs (band, pd, pre, pfd_rst, div_rstb) are read and held for the period, model.stepper advances
one period with them, and the fb edges it returns are driven at their times (each falls half an fb period
after it rises); pe_flag of the period is driven from mid-period to the next mid-period, so the logic samples
it on the next reference edge (a case may hold fb or pe_flag low instead).  APB accesses, the reset and the pins
are driven 1 to 2 ns after an edge.
While the reference is lost refclk stays low and the model steps with ref_on = False.
"""
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model.params import load  # noqa: E402
from model.stepper import Controls, Stepper  # noqa: E402

T_PS = 8000              # reference period, ps (125 MHz)
STATES = ["OFF", "BIAS", "SEARCH", "ACQUIRE", "LOCKED", "LOST", "FAIL", "REFWAIT"]
ADDR = dict(CTRL=0x0, FBAND=0x1, WINK=0x2, SETTLE=0x3, STATUS=0x4, FERR=0x5, PERR=0x6, STATE=0x7,
            SCNTL=0x8, SCNTH=0x9)


def case_params(name):
    """The model's parameter set of a case, tests/cases/logic_NAME.json."""
    return load(ROOT / "tests" / "cases" / f"logic_{name}.json")


def count_for(params, f_hz, window=256):
    """fb edges of a window of `window` reference cycles at oscillator frequency f_hz."""
    return window * f_hz / params.n_div / params.f_ref


def nearest_bands(params):
    """Bands that the search may pick at vi_preset: the one whose count is nearest the target, and any within one
    count of it (the window's own uncertainty)."""
    d = [abs(count_for(params, params.band_freq(b, params.vi_preset)) - 256) for b in range(8)]
    best = min(d)
    return {b for b in range(8) if d[b] <= best + 1.0}


@dataclass
class Rec:
    """What one reference period saw."""
    t_s: float
    ref_on: bool
    state: str
    band: int
    pd: int
    pre: int
    pfd_rst: int
    div_rstb: int
    lock: int
    ref_lost: int
    rst_n: int
    n_fb: int
    pe_flag: bool
    phase_err_s: float
    f_vco_hz: float
    vi: float


class LoopBench:
    def __init__(self, dut, params, phase0_s=0.0):
        self.dut = dut
        self.p = params
        self.model = Stepper(params, phase0_s=phase0_s)
        self.recs = []
        self.cycle_no = 0
        self.ref_on = True
        self.fb_hold = False          # True: fb held low whatever the model says (a test's fault)
        self.pe_hold = False          # True: pe_flag held low whatever the model says (no flag reaches the logic)
        self.rst_n = 0
        self.pins = dict(force_acq=0, force_band=0)
        self.apb = []                 # per-period APB drive, applied 1 ns after the edge
        self.pending = []             # (abs ps, signal, value) carried into later periods
        self.t0_ps = 0
        self.release_s = math.nan     # time of the last reset release
        self.pe_level = 0
        self.fb_level = 0

    async def start(self):
        """Inputs to rest and the first period's start; a case may follow another in the same simulation."""
        await Timer(1, "ns")
        d = self.dut
        for name in ("refclk", "fb", "pe_flag", "psel", "penable", "pwrite", "paddr", "pwdata", "rst_n"):
            getattr(d, name).value = 0
        d.force_acq.value = self.pins["force_acq"]
        d.force_band.value = self.pins["force_band"]
        await Timer(1, "ns")
        self.t0_ps = (get_sim_time("ps") // T_PS + 1) * T_PS

    def _bit(self, sig):
        v = sig.value
        if not v.is_resolvable:
            raise AssertionError(f"{sig._name} is {v} at {self.t0_ps} ps")
        return int(v)

    async def cycles(self, n, until=None):
        """Run n reference periods, or fewer if until(rec) becomes true; returns the last record."""
        d = self.dut
        rec = None
        for _ in range(n):
            await self._wait_until(self.t0_ps)
            if self.ref_on:
                d.refclk.value = 1
            await ReadOnly()
            band = self._bit(d.band)
            pd, pre, pfd_rst, div_rstb = self._bit(d.pd), self._bit(d.pre), self._bit(d.pfd_rst), self._bit(d.div_rstb)
            lock, ref_lost = self._bit(d.lock), self._bit(d.ref_lost)
            rst_n = self._bit(d.rst_n)
            state = STATES[self._bit(d.u_seq.state)]
            ctl = Controls(band=band, pd=bool(pd), pre=bool(pre), pfd_rst=bool(pfd_rst), div_rstb=bool(div_rstb),
                           ref_on=self.ref_on)
            out = self.model.cycle(ctl)
            rec = Rec(self.t0_ps * 1e-12, self.ref_on, state, band, pd, pre, pfd_rst, div_rstb, lock,
                      ref_lost, rst_n, len(out.fb_edges), bool(out.pe_flag), out.phase_err_s, out.f_vco_hz,
                      out.vi)
            self.recs.append(rec)
            ev = [e for e in self.pending]
            self.pending = []
            if self.ref_on:
                ev.append((self.t0_ps + T_PS // 2, "refclk", 0))
            ev.append((self.t0_ps + T_PS // 2, "pe_flag", int(out.pe_flag and not self.pe_hold)))
            if not self.fb_hold and out.f_vco_hz > 0:
                half = int(round(0.5 * self.p.n_div / out.f_vco_hz * 1e12))
                for e in out.fb_edges:
                    tr = self.t0_ps + min(max(int(round(e * 1e12)), 1), T_PS - 1)
                    ev.append((tr, "fb", 1))
                    ev.append((tr + half, "fb", 0))
            elif self.fb_level:
                ev.append((self.t0_ps + 1, "fb", 0))
            if self.apb:
                for k, v in self.apb.pop(0).items():
                    ev.append((self.t0_ps + 1000, k, v))
            for k, v in self._pin_events():
                ev.append((self.t0_ps + 2000, k, v))
            t_end = self.t0_ps + T_PS
            for t, k, v in sorted(ev, key=lambda x: x[0]):
                t = max(t, self.t0_ps + 1)          # nothing on the edge itself (its ReadOnly phase is past)
                if t >= t_end:
                    self.pending.append((t, k, v))
                    continue
                await self._wait_until(t)
                getattr(d, k).value = v
                if k == "fb":
                    self.fb_level = v
            self.t0_ps = t_end
            self.cycle_no += 1
            if until is not None and until(rec):
                break
        await self._wait_until(self.t0_ps - 1)
        return rec

    async def _wait_until(self, t_ps):
        now = get_sim_time("ps")
        if t_ps > now:
            await Timer(t_ps - now, "ps")

    def _pin_events(self):
        ev = []
        d = self.dut
        if int(d.rst_n.value) != self.rst_n:
            ev.append(("rst_n", self.rst_n))
            if self.rst_n:
                self.release_s = (self.t0_ps + 2000) * 1e-12
        for k in ("force_acq", "force_band"):
            if int(getattr(d, k).value) != self.pins[k]:
                ev.append((k, self.pins[k]))
        return ev

    # ---- APB --------------------------------------------------------------------------------------------------
    async def write(self, addr, data):
        self.apb = [dict(psel=1, penable=0, pwrite=1, paddr=addr, pwdata=data),
                    dict(psel=1, penable=1, pwrite=1, paddr=addr, pwdata=data),
                    dict(psel=0, penable=0, pwrite=0)]
        await self.cycles(3)

    async def read(self, addr):
        self.apb = [dict(psel=1, penable=0, pwrite=0, paddr=addr),
                    dict(psel=1, penable=1, pwrite=0, paddr=addr),
                    dict(psel=0, penable=0, pwrite=0)]
        await self.cycles(2)
        v = self.dut.prdata.value
        if not v.is_resolvable:
            raise AssertionError(f"prdata is {v} reading address {addr:#x}")
        await self.cycles(1)
        return int(v)

    # ---- sequences --------------------------------------------------------------------------------------------
    async def reset(self, cycles=4, force_acq=0, force_band=0):
        """rst_n low for `cycles` periods with the straps set, then released."""
        self.pins.update(force_acq=force_acq, force_band=force_band)
        self.rst_n = 0
        await self.cycles(cycles)
        self.rst_n = 1

    def since(self, t_s):
        return [r for r in self.recs if r.t_s >= t_s]


def lock_time(recs, release_s, max_err_s=50e-12):
    """Time (s) from reset release until lock rises for good with |phase error| <= max_err_s from then on: the
    later of the last rise of lock and the end of the last period whose phase error exceeded the limit (or
    was not compared) while locked.  None when lock is low at the end."""
    if not recs or not recs[-1].lock:
        return None
    k = len(recs) - 1
    while k > 0 and recs[k - 1].lock:
        k -= 1
    t = recs[k].t_s
    for r in recs[k:]:
        if not (abs(r.phase_err_s) <= max_err_s):
            t = max(t, r.t_s + T_PS * 1e-12)
    return t - release_s
