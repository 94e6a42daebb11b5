# Logic bench: a reference phase step read as a lost reference

**Run:** logic bench, 2026-12-21, sources between commits 9b12411 and 4b55af6; case
lock_loss_and_return.

**Seen:** a 2.5 ns step of REF's rising edge raised LOSTREF (lost-reference flag) instead of a
loss of lock. A ramp of 0.5 ns a cycle over five cycles then never dropped lock.

**Cause:** the step left 4.5 ns without any REF edge, more than an FB period at 250 MHz, which
the watchdog flags by design (one empty FB window at that rate). The ramp was slower than the
loop's proportional path: Icp R1 moves FULL by about 17 % while DN is on, taking back some
0.4 ns a cycle.

**Fix:** the case steps the phase by 3 ns over two edges (gaps of 3.5 ns), so the reference
stays live and the strobe sees DNMON: lock drops and the loop locks again (commit 4b55af6).
