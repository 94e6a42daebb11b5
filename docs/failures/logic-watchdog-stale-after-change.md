# Logic: the watchdog kept a faster setting's threshold after a change of band or M

**Run:** model with logic (`taskset -c 0,1 python3 benches/model_logic.py --params P --rtl
R`), 2026-12-24, the cases of commit 76b4170 on the logic of commit db4bbbf (R a copy of its
rtl/) and on the corner parameters of the model bench's block runs at db4bbbf (`signoff sim
signoff/hurdle.toml model --corner C`). The ff_cold run came before that commit's plain-float
filter step, which gives the same VCTRL to 1e-16 V. Cases lost_after_change: REF stuck high or
low every 5 ns from 0 to 60 ns after each of the search's five band loads and after the entry
to acquisition, M = 8 to 12; lost_at_random: 100 seeded instants from reset's release to
0.5 us after lock; and the 240 losses of before.

**Seen:** with the logic of db4bbbf the worst delays from the first missing edge to LOSTREF
were 4.04 reference periods at tt (2 of 1120 cases over 4), 4.02 at ss_hot (2 over 4) and
4.26 at ff_cold (6 over 4). Each case over 4 followed the entry to acquisition at N = 20 to 24
by 0 to 30 ns (one of them a random instant, 1135 ns after reset's release at N = 22); at
ff_cold the search's step to band 12 at N = 16 to 20 gave 3.85.

**Cause:** the threshold K of empty FB windows was set from an 8-cycle count of FB, and at a
change only on the search's first band load and on an override's. A later band load of the
search, and the entry to acquisition, where M steps from 8 to the ratio asked and FB slows by
up to 1.5 times, kept the faster setting's K until a count of the new one had passed the
synchronisers, about 10 reference cycles later. A change made at the reference's last edge was
never followed at all, since the REF domain stops with the reference. The count on band 0 after
reset, from which an override's K was set, was never refreshed.

**Fix:** K follows HALF's rate, the FB count times M, kept as a base-2 logarithm. A change of M
leaves the rate as it is; a change of band adds the band step's bound towards a faster FB
(x1.081 a code slower, x1.097 faster). band_search and pll_seq hand the watchdog the band and
DIV that the next edge sets, so K changes at the edge of the change; the count that straddles
it is dropped, the next starts 10 ns on, past FB's first period, which mixes both settings (a
count started 2 ns on read 9 on band 8 at tt where FB gave 7.9), and no count of band 0 is
kept. A count C8 stands for C8 + 1 at most, since a scaling over many codes multiplies that
error too (a count of 6 taken 14 codes faster needed K = 3, not 2). A scaled rate, a bound,
sets K from 12, 24 and 36 (the control window's 1.2 of slack, as the override's bound had); a
count sets it from 8, 18 and 28 as before. A first version took the counts' table for scaled
rates too and flagged 4.07 periods at ff_cold (N = 22, 30 ns after the entry to acquisition).

**After:** the model bench with the logic of commit 667712b (`signoff sim
signoff/hurdle.toml model --corner C`, 2026-12-24), the same 1120 losses a corner: 3.20
periods at tt, 3.32 at ss_hot and 3.21 at ff_cold, none over 4. At ss_hot the entry to
acquisition now gives at most 2.87; the worst cases follow the search's band loads on a slow
band at M = 8, as before the fix. The logic bench's planted fault, K no longer following M,
flags the ratio step's losses up to 4.45 periods late.

**Later: a count across an outage.** A count that closed at REF's first edges after a lost
reference held the FB edges of the whole outage and set K to its widest for the acquisition
after the return. The logic case dr22_ref_lost_after_return (N = 24, REF stuck 200 ns or 3 us,
acknowledged through the registers as soon as HOLD is reported, then stuck again 0 to 60 ns
after the entry to acquisition and at two seeded instants, both levels) flagged 4 of 36
losses late, at most 6.46 periods, all with REF stuck low within 12 ns of the entry (logic
bench, 2026-12-24, on the watchdog of commit 667712b). No count is now taken while LOSTREF is
set, in the watchdog's own flop or its copy in the REF domain, and the same case's worst is
2.82 periods (logic bench, 2026-12-24, commit 0c4b392). The model bench in the CI run of
commit e5d9320 (2026-12-24 03:29 UTC) gave 3.20, 3.32 and 3.24 periods at the three corners
with this rule, the worst at ff_cold at a seeded instant in the search at M = 8.
