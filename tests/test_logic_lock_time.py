"""Short tests of lock_time (benches/logic/harness.py), the lock_us of the cold-start runner: the later of the
last rise of lock and the end of the last locked period with |phase error| over 50 ps (or not compared)."""
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))
from harness import Rec, count_for, lock_time, nearest_bands  # noqa: E402
from model.params import load  # noqa: E402

T = 8e-9


def recs(lock, err):
    return [Rec(k * T, True, "LOCKED" if lk else "ACQUIRE", 4, 0, 0, 0, 1, lk, 0, 1, 1, False, e, 4e9, 0.6)
            for k, (lk, e) in enumerate(zip(lock, err))]


def test_lock_rise_known_answer():
    r = recs([0] * 10 + [1] * 10, [100e-12] * 5 + [10e-12] * 15)
    assert math.isclose(lock_time(r, 0.0), 10 * T)
    assert math.isclose(lock_time(r, 2 * T), 8 * T)          # measured from the release


def test_phase_error_after_the_rise_counts():
    # lock rises at 10; the error is 60 ps at 13 (either sign): lock_us runs to the end of that period
    for e in (60e-12, -60e-12):
        err = [10e-12] * 20
        err[13] = e
        r = recs([0] * 10 + [1] * 10, err)
        assert math.isclose(lock_time(r, 0.0), 14 * T)
    err = [10e-12] * 20
    err[12] = math.nan                                          # not compared while locked
    assert math.isclose(lock_time(recs([0] * 10 + [1] * 10, err), 0.0), 13 * T)


def test_last_rise_wins_and_lock_low_at_end_is_none():
    r = recs([0] * 3 + [1] * 4 + [0] * 3 + [1] * 10, [0.0] * 20)
    assert math.isclose(lock_time(r, 0.0), 10 * T)
    assert lock_time(recs([1] * 10 + [0], [0.0] * 11), 0.0) is None
    assert lock_time([], 0.0) is None


def test_count_and_nearest_band():
    p = load(ROOT / "tests" / "cases" / "logic_tt.json")
    assert math.isclose(count_for(p, 4.0e9), 256.0)
    assert math.isclose(count_for(p, 4.0e9, 1024), 1024.0)
    assert math.isclose(count_for(p, 3.9e9), 249.6)
    assert nearest_bands(p) == {4}                               # 4.012 GHz at vi_preset: 256.8 counts
    assert nearest_bands(load(ROOT / "tests" / "cases" / "logic_offcentre.json")) == {6}
    assert nearest_bands(load(ROOT / "tests" / "cases" / "logic_noreach.json")) == {7}
