# Hurdle

Hurdle is a clock-multiplying PLL IP for the core clock of a many-core accelerator: it makes
4.0 to 6.0 GHz (N = 16 to 24) from a 250 MHz reference, on ASAP7 predictive FinFET models at
0.7 V, and carries its own clock monitor (lock, loss of lock, lost reference) and a
glitch-free output multiplexer. It divides the full rate by two with an injection-locked ring
that follows the oscillator's band, so no full-rate TSPC or CML stage burns as much as the
ring. It is a pre-layout design: leaf cells are xschem schematics, the levels above them
SPICE for ngspice 45.

## Block diagram

```
          +-----+ UP,DN +-----------+      +-----+ VCTRL +---------------------+ P0,P1,P2   +------------------+
 REF ---->| pfd |------>| cp + rep  |----->| lpf |------>| vco: 3-stage ring    |----------->| ilfd: same ring, |
 250 MHz  |     |       | ICP[2:0]  |      +-----+   +-->| 15-segment bank      |  tails     | half current,    |
        +>|     |       +-----------+                |   +---------------------+ (P0,P2,P1) | f/2              |
        | +-----+  UPMON,DNMON -> logic ^ IBIAS,VREF |        | FULL 4-6 GHz                 +------------------+
        |                    +------+   | FREEZE,    |        +------> slipdet <------------------+ HALF 2-3 GHz
        |                    | bias |---+ PRESET     |        v        (SLIP -> logic)            |
        |                    +------+       BT[14:0] +--+-------------+                           |
        |                                              | clkmux 3-in  |<--------------------------+
        |   FB 250 MHz +---------------------+          | glitch-free  |<-- REF         +--------+
        +--------------| tspc: 3 x div23,    |<-- HALF  +--------------+--------------->| outbuf |--> CLKOUT (cload)
                       | M = 8..12 (DIV[2:0])|                                          +--------+
                       +---------------------+
```

Leaf cells (xschem/): pfd, cp, lpf, bias, vco, ilfd, slipdet, div23, clkmux, outbuf. SPICE
levels (spice/): tspc (three div23 cells, M = 8 + DIV) and hurdle_core (every block, with
the wire load of each net between blocks). Behavioural views of every leaf (behav/) are the
fast stand-ins for later benches and faults; no sign-off netlist uses them.

## Results

Figures at tt, each from the run it names. "make lock" is `benches/loop.py --corner tt`,
the same script that signoff runs as bench `loop`; the run quoted here was made on
2026-12-21 from the sources of commit 7e8c0e6 (the leaf netlists equal today's).
"make review" runs the unit benches of the review table (Hurdle: review table; run of
2026-12-21, same sources).

| row or figure | limit | value | run |
|---|---|---|---|
| loop_lock: the whole transistor loop locks at 6 GHz (N = 24) | 1 | 1 (all 76 divided edges after release within 20 ps; the row reads the last 50) | make lock, tt |
| power: supply power, locked, CLKOUT on FULL into cload | <= 18 mW | 2.155 mW | make lock, tt |
| slip_steady (the project's row): SLIP toggles while locked | 0 | 0 | make lock, tt |
| output frequency over the last 50 reference cycles | 6.0 GHz +- 0.1 % | 6.00004 GHz (+6.8 ppm) | make lock, tt |
| static phase offset, FB - REF, mean of the last 50 cycles | within +-20 ps | -4.40 ps | make lock, tt |
| lock_ns: release to the first edge of the run that stays within 20 ps | - | 2.0 ns (the run starts near lock: band and VCTRL from its own oscillator runs, REF's first edge on FB's; no acquisition is measured) | make lock, tt |
| band code and VCTRL for 6 GHz | window 0.2-0.8 VDD | code 3, 0.3082 V (0.44 VDD) | make lock, tt |
| duty cycle at CLKOUT on FULL (DR-8) | 50 +- 5 % for the glitch row | 50.04 % | make lock, tt |
| bench run time (DR-10) | CI within 75 min | 1744 s on one core | make lock, tt |
| oscillator band steps (DR-2) | x1.087 | x1.0879 to x1.0900 | make review (vco_tune), tt |
| oscillator reach a band, 0.2-0.8 VDD | >= 14 % | 17.0 to 17.7 % | make review (vco_tune), tt |
| least overlap of adjacent bands (tt only; the row needs all corners) | >= 10 % | 47.6 % | make review (vco_tune), tt |
| divider free-running over f_vco/2 at codes 0, 7, 15 and the window's ends and middle (DR-1) | constant over codes | 1.136 to 1.153 (spread 1.48 %), centred by design: see Hurdle: review table, DR-1 | make review (ilfd_free), tt |
| pump up/down mismatch at 0.2, 0.5, 0.8 VDD, code 3 (DR-7) | <= 10 % | 0.007, 0.092, 0.42 % | make review (cp_static), tt |
| SLIP, divider locked / input outside its window (DR-9) | steady / toggling | 0 / 22 toggles in 20 ns | make review (review_dr9), tt |

Rows not listed are not met yet at every corner, or their bench or model is not built yet.

Signoff also runs the loop bench at ss_hot and ff_cold, where the rows loop_step and spur
stand (not measured yet). In the signoff run of 2026-12-21 (CI, commit 12025f2's sources) the
loop locked at ss_hot as well (band 1, VCTRL 0.3547 V, phase offset -13.36 ps, 1.787 mW, SLIP
steady); at ff_cold ngspice stopped with "timestep too small" (design failure "Loop bench:
ngspice stops at ff_cold"). Neither is a binding figure yet.

Plots (generated; each names its generator): docs/plots/lock_tt.png, the lock transient
(VCTRL and FB - REF), written by `make lock` (benches/loop.py); docs/plots/tuning_tt.png,
the tuning curves of every band code, written by `make plots` (benches/plot_tuning.py
from a vco_tune run; the committed one from make review's run of 2026-12-21).

The datasheet (Hurdle: datasheet, in docs/) lists the pins and the figures at tt.

Design failures met on the way, each with its cause and fix, are in docs/failures/.

Everything not met or not built yet stands in `signoff/pending`, which CI prints.

## Use

This project needs the `signoff` command (the project's sign-off tool, on the PATH of this
kind of machine), with ngspice 45, xschem and the ASAP7 kit under `$PDK_ROOT`. A run of
`signoff run signoff/hurdle.toml` ends in one line: only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all on a fresh machine (each installs the Python packages of
requirements.txt first):

    make lock    # the main job: the locked loop at tt; prints its figures, writes docs/plots/lock_tt.png
    make test    # the tests: pytest, then signoff run signoff/hurdle.toml, then signoff/pending

`make review` runs the design-review runs at tt (Hurdle: review table). `.ci/run` installs the
Python packages (requirements.txt) and runs `make test`.

## Layout

| folder | what |
|---|---|
| xschem/ | leaf schematics and symbols; nfet/pfet/wcap symbols of the project |
| spice/ | SPICE levels: tspc, hurdle_core |
| behav/ | behavioural views of every leaf (stand-ins, not sign-off) |
| benches/ | loop (the command bench of signoff), unit/ (block benches at tt), review runs |
| hurdle/ | Python: ngspice runner (spice.py), measurement code (measure.py) |
| tests/ | pytest cases of known answer; tests/cases/ holds the waveforms they write |
| signoff/ | hurdle.toml (configuration), hurdle.limits.toml (locked copy), pending |
| docs/ | datasheet.md, review.md (review table), failures/ (design failures: cause and fix), plots/ |
