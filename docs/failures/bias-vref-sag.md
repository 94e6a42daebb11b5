# bias: VREF sagged under the filter's preset current

**Seen:** unit deck bias_start, corner tt, with the output pair NoN, NoP at 10 times the
string's diodes (about 30 uA quiescent). After PRESET rose, VCTRL stood 19 mV below VREF's
unloaded value 16 ns later and came within 1 % of VDD of it only 125 ns after PRESET.

**Cause:** at preset VREF feeds the filter's C1 through R1, 35 uA at first, decaying with
R1 C1 = 100 ns. The pair runs in weak inversion, where sourcing 30 uA over a 30 uA quiescent
current needs ~17 mV more gate drive: VREF sags by that much while C1 charges.

**Fix:** the pair at 20 times the diodes (about 60 uA quiescent; the bias stays within its
0.1 mW). Same deck and corner: 11 mV at 16 ns, within 1 % 65 ns after PRESET. C1's own node
still needs about 400 ns to come within 1 % (407 ns in this run): that is R1 C1, which no
source at VCTRL can shorten.
