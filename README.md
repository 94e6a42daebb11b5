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

RESULTS_TABLE

Everything not met or not built yet stands in `signoff/pending`, which CI prints.

## Use

This project needs the `signoff` command (the project's sign-off tool, on the PATH of this
kind of machine), with ngspice 45, xschem and the ASAP7 kit under `$PDK_ROOT`. A run of
`signoff run signoff/hurdle.toml` ends in one line: only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all on a fresh machine:

    make lock    # the main job: the locked loop at tt; prints its figures, writes docs/plots/lock_tt.png
    make test    # the tests: pytest, then signoff run signoff/hurdle.toml, then signoff/pending

`make review` runs the design-review runs at tt (docs/review.md). `.ci/run` installs the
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
| docs/ | review.md (review table), failures/ (design failures: cause and fix), plots/ |
