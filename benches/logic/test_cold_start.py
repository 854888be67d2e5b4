"""The cold-start run of benches/logic.py --cold-start: pll_ctrl from reset, closed through model.stepper at the
parameters of $LOGIC_PARAMS, until lock has held 4 us (at most 60 us).  Writes lock_us (from reset release
until lock rises for good with |phase error| <= 50 ps from then on) to $LOGIC_LOCK_FILE, or nothing when the
logic does not lock."""
import os
from pathlib import Path

import cocotb

from harness import LoopBench, lock_time
from model.params import load

US = 125


@cocotb.test()
async def cold_start(dut):
    p = load(os.environ["LOGIC_PARAMS"])
    out = Path(os.environ["LOGIC_LOCK_FILE"])
    b = LoopBench(dut, p)
    await b.start()
    await b.reset()
    held = 0

    def done(r):
        nonlocal held
        held = held + 1 if r.lock else 0
        return held >= 4 * US

    await b.cycles(60 * US, until=done)
    recs = [r for r in b.recs if r.t_s >= b.release_s]
    t = lock_time(recs, b.release_s) if held >= 4 * US else None
    assert t is not None, f"no lock held for 4 us within 60 us (band {b.recs[-1].band}, state {b.recs[-1].state})"
    out.write_text(f"{t * 1e6:.4f}\n")
    dut._log.info("lock_us = %.4f at %s, band %d", t * 1e6, p.corner, b.recs[-1].band)
