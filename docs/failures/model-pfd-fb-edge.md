# Model bench: the pfd deck missed most of the static phase offset

**Seen:** the model's first pfd deck drove both REF and FB through the clock driver into the
pfd, which drove the pump (tt, 2026-12-21). REF to UP took 43.08 ps and FB to DN 43.15 ps,
so the model's static phase offset was -0.3 ps, against -4.40 ps in the first whole loop.

**Cause:** in the core FB comes from the tspc's output stage, whose edge into the pfd's input
and its wire is not the clock driver's. The pfd's FB path is slower on that edge: FB to DN
took 47.09 ps when FB came from the tspc (HALF through the clock driver).

**Fix:** the pfd deck takes FB from the tspc, as the core does; only REF and HALF come through
clock drivers. The delay mismatch is then -4.04 ps and the model's locked offset -4.14 ps at
tt (signoff sim of the model bench at tt, 2026-12-22, commit 404ed9d). Counting by M = 8 keeps
the tspc's start short; FB is the first cell's output at every M.
