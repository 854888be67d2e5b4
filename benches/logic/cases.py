"""The logic bench's cocotb cases, in the order they run (test_pll_ctrl.py), in two groups that run as two
simulations side by side, and the one case of the cold-start runner (test_cold_start.py)."""
CASES = [
    "cold_start_tt", "cold_start_slow", "cold_start_fast", "search_cannot_succeed", "fb_held_must_fail",
    "search_counts_nonzero", "search_counts_not_rising", "ref_loss_in_lock_5us", "ref_loss_in_search",
    "forced_acquire_strap", "first_window_after_release",
    "offcentre_nonlinear_table", "reset_mid_search", "registers", "freq_monitor_known_offset",
    "lost_after_freq_step", "ref_slow_phases",
]
GROUPS = [CASES[0::2], CASES[1::2]]
COLD_START = "cold_start"
