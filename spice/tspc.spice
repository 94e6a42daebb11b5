* tspc: the feedback divider by M = 8 + DIV (DIV2 DIV1 DIV0 binary; 0..4 in use, M = 8..12,
* N = 2 M = 16..24), a modular chain of three div23 cells (Vaucher). Hand-written SPICE.
* Cell 1 runs at HALF and takes P = DIV0, cell 2 at HALF/2..3 with DIV1, cell 3 with DIV2; the
* last cell's MODIN is tied high, so it asks for a swallow once in each of its output periods,
* and each MODIN window reaches the cell before it one output period wide. FB is cell 1's
* MODOUT: one rising edge per M HALF cycles, set by a flip-flop clocked by HALF itself (the
* chain's later cells only set which HALF edge), high for one HALF cycle (156 ps at 6.4 GHz);
* the pfd acts on FB's rising edge only.
* C3 (cell 3's CKOUT) drives nothing outside the block.
* Start: from a uic start with every node at 0 V the chain divides by M from 3 M HALF cycles on
* (benches/unit/tspc_divide.sp, tt).
* Wire loads: cw_local on each net between the cells (C1, C2, C3, MOD1, MOD2); the level above
* adds cw_block on the ports.
.subckt tspc VDD VSS HALF DIV0 DIV1 DIV2 FB
xd1 VDD VSS HALF MOD1 DIV0 C1 FB div23
xd2 VDD VSS C1 MOD2 DIV1 C2 MOD1 div23
xd3 VDD VSS C2 VDD DIV2 C3 MOD2 div23
CWc1 C1 VSS {cw_local*wire*cscale}
CWc2 C2 VSS {cw_local*wire*cscale}
CWc3 C3 VSS {cw_local*wire*cscale}
CWm1 MOD1 VSS {cw_local*wire*cscale}
CWm2 MOD2 VSS {cw_local*wire*cscale}
.ends tspc
