# ESTAL

ESTAL is a sixth-order Butterworth leapfrog Gm-C low-pass channel filter for the I path of a 5 GHz
WLAN receiver, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). Its cutoff is held at 10 MHz by a
master VCO, built from the same transconductor and capacitor as the filter and phase-locked to a
10 MHz reference. The loop sets one tuning voltage, `vtune`, which moves the tail current of every
transconductor in the VCO and the filter. It brings a 0.35 um, 2.85 V design (Liu, Ma and Shi, "A low
power Gm-C filter with on-chip automatic tuning for a WLAN transceiver", Journal of Semiconductors
31(6), 2010) down to 1.8 V.

```
 ibias ─► bias ──► vbf, vbpf, vcm, vbcn, vpre ───────────────────────────┐
 vtune ─► tune ──► vtg (tuned tails), vbp, vbpc (loads) ─────────────────┤
 refclk ─► pfd ─► cp ─► lpf ─► vtune                                     │
            ▲  hold-off (4 edges)                                        │
            └── slicer ◄── core: vco (2 gm, gnl, 2 loads) ◄──────────────┤
 en ─────► pfd, lpf preset, vco kick                                     │
 inp/inn ─► core: integrator 1 ─► leapfrog: integrators 2 to 6 ◄─────────┘
                                        └─► outp/outn ─► VGA input (0.5 pF each side)
```

## Results

Figures of the last `signoff run signoff/estal.toml`, from schematic simulation of the whole circuit
(no block is drawn yet). RESULTS_TABLE

Rows that are not met, and parts that are not built yet, are listed with their reasons in
`signoff/pending`, which `.ci/run` prints after the tests.

## Commands

On a fresh machine of this project's kind (ngspice, the SKY130 kit under `$PDK_ROOT` and `signoff` on
the path), these two commands do all the set-up they need:

| Command | What it does |
|---|---|
| `make main` | the whole circuit at the typical corner, from supply ramp and enable to lock and filtered tones, and prints its figures |
| `make test` | the pytest cases of the measurement code, then `signoff run` on each configuration in `signoff/`, with each one's wall time |

`make ladder` prints the leapfrog synthesis and node scaling, `make gmid` remakes the gm/Id tables and
`doc/plots/gmid.png`, `make plots` remakes the datasheet plots from the last sign-off run, and
`make blocks` runs the block benches of the tuning loop at the four corners.

## Tools

The project needs `signoff`, the machine's sign-off command, which judges every row of
`signoff/estal.limits.toml` (an unchanged copy of the specification's limits) over the corners and
mismatch samples. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`. It also needs ngspice and the SKY130
kit, and Python with numpy, scipy, matplotlib and pytest (`requirements.txt`).

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block |
| `bench/` | the ngspice decks of the sign-off benches, and block benches in `bench/blocks/` |
| `estal/` | measurement code, bench figures, leapfrog synthesis and the gm/Id script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `doc/` | datasheet, design review, design failures and plots |
