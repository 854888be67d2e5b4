"""The loop model: parameters (params), the loop's transfer functions (loop), the per-cycle stepper (stepper)."""
