# Loop bench: the model was read forty minutes after its parameters

Run: signoff sim signoff/hurdle.toml loop at tt and ss_hot, 2026-12-21 23:34 to 2026-12-22
00:31 UTC, from the sources of commit fdde7ba.

Seen: both transistor loops ran their 100 reference cycles and locked, then the bench
stopped in the comparison with the model: `AttributeError: 'Params' object has no attribute
'reset_ends'`. No figure of either corner counted, since the bench exited non-zero.

Cause: the bench took the model's block runs at its start but read the model's edge-by-edge
loop only at its end. The model changed in between, and its new loop asked its parameters for
a table that the older block code had not made.

Fix: the bench reads every part of the model when it starts, so one run uses one version of
it throughout. The runs were made again.
