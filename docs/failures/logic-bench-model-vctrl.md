# Logic bench: the loop model cannot time out an acquisition

**Run:** logic bench, 2026-12-21, sources between commits 9b12411 and 4b55af6; case
dr3_acquire_timeout_steps with the loop model.

**Seen:** overridden two bands too slow, the model's loop locked on that band without a
time-out (locked on code 5 where 3 is nearest).

**Cause:** the model's VCTRL is not held within the supply: the tuning curve extrapolates
past VDD, so every band reaches 6 GHz. A transistor pump saturates near the rails, where the
acquisition time-out is meant to act.

**Fix:** the time-out cases drive a synthetic FB whose rate follows the band (2 % slow on band 5,
exact on band 4, or 3 % slow everywhere for the give-up case); the loop model stays in the
cold-start, lock and watchdog cases. Passes from commit 4b55af6.
