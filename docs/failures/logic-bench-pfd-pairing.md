# Logic bench: a fixed phase is paired by the pfd's release

**Run:** logic bench, 2026-12-21, sources between commits 4b55af6 and 97d138e; cases
dr12_ref_leading_* and dr12_ref_lagging_* with the synthetic FB.

**Seen:** with REF set to lead FB by 1.2 ns the loop did not lock, and with 2.6 ns it did.
Pairing each REF edge with the nearest FB edge instead made 2.6 ns lock again, and the fault
of the phase strobe on FB's falling edge then went uncaught.

**Cause:** pll_seq releases PFDRST on a REF rising edge, so the pfd misses that edge and pairs
FB with the next REF: REF leading by 2.6 ns is the same periodic pair as FB leading by
1.4 ns. A loop sorts the pairing out by slipping; a stand-in of fixed phase keeps whichever
pairing it starts with.

**Fix:** the synthetic pfd takes the REF edge of the release instant when the case sets REF to
lead, and not when it sets REF to lag. The four cases pass on the product (commit 97d138e),
and with the strobe on FB's falling edge dr12_ref_leading_refused locks and fails, as it should.
