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
 vtune ─► tune ──► vtg (tuned tails), vbp, vbpc (loads), vbcp (pump) ────┤
 refclk ─► pfd ─► cp ─► lpf ─► vtune                                     │
            ▲  hold-off (4 edges)   ▲ preset                             │
            │        run ◄── watchdog (no edges for ~2 us)               │
            └── slicer ◄── core: vco (2 gm, gnl, 2 loads) ◄──────────────┤
                   agc ◄───────┘   (amplitude loop, sets vgx)            │
 en ─────► watchdog, agc, vco kick                                       │
 inp/inn ─► core: integrator 1 ─► leapfrog: integrators 2 to 6 ◄─────────┘
                                        └─► outp/outn ─► VGA input (0.5 pF each side)
```

## Results

The table is the one that `signoff run signoff/estal.toml` wrote in the last run of `.ci/run` on a
clean clone (@RUN@), copied from `build/signoff/estal/spec/table.md`, with a last column that says
where each figure comes from. Every bench that instantiates the drawn core (`system`, `tuned`,
`hd3`, `noise`, `cmfb` and `recovery`) simulates its extraction: capacitance only, the parallel
fingers merged by `layout/reduce.py`. The other cells have no layout and are simulated from their
schematics, which is why signoff's Status column reads "on the schematic" for every row. The corners
are tt, ss_cold, ss_hot and ff_cold, each row at all four unless it names fewer, and the mismatch
rows take 16 fixed-seed samples at ss_cold and at ss_hot. "Worst" is the figure nearest to or
furthest past the limit, and "Where" the corner or sample that gave it.

@TABLE@

@SUMMARY@

Rows that are not met, and parts that are not built yet, are listed with their reasons in
`signoff/pending`, which `.ci/run` prints after the tests. The design failures met on the way, with
their causes and fixes, are in `doc/failures.rst`, and the review findings in `doc/design_review.rst`.
The block benches of the tuning loop (`make blocks`) and the crossed corners (`make crossed`,
`doc/crossed.md`) run outside CI.

### Drawn core

The master VCO and filter integrator 1 (cell `core`) are drawn by `layout/core.py`, a gdstk script
whose table of device sizes follows `cells/`. Transistors sit in rows of one kind each: tails, input
pairs, cascodes and the loads' nfets over the substrate, then the load cascodes in their own n-well,
with the VCO's devices on the left and integrator 1's on the right. The MIM rows come next, so that
the capacitors sit right above the cascode drains that they load, and the load sources follow in a
second n-well at the top. Matched pairs are interdigitated (ABBA) or common-centroid with a dummy at
each end, and every row has its own tap ring. Each row's nets run on met1 tracks beside it, and met2
lines join the rows and bring every port to the bottom edge.

Each capacitor array is a line of units in ABBA order with its anti-parallel halves interleaved. The
two nets of a node have their met3 buses on opposite sides of the line, and their tracks and met2
lines are never placed next to each other, because coupling between the two sides of a node counts
in full in its differential capacitance.

`signoff/core.toml` checks the GDS with Magic's full rules and the kit's KLayout deck, matches Magic's
extraction with the schematic, and runs the `core` bench on the extracted netlist (capacitance only).
That bench holds `vtune` at `vpre`, drives integrator 1 from the mixer-like source, loads it with the
next stage, loads the VCO with the slicer and the amplitude loop (`cells/agc.spice`, which drives
`vgx`), and measures the VCO's start after `en`.

The last run of `signoff/core.toml` is the one that `.ci/run` made with the results table below: SIGNOFF
PASS, with the row taken from the extracted layout and the planted fault
(`tests/faults/island_spacing.patch`, islands 0.25 um apart) caught by the DRC check.

| Check | Result |
|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | no violation |
| LVS, Magic's extraction against `cells/core.spice` | circuits match uniquely |
| Size | 197.7 x 170.6 um (33,738 um2) |
| Wiring capacitance | 3.72 pF in all |
| Row `core_startup`, at most 10 us | met at every corner, worst 0.0995 us at ff_cold |

| Corner | VCO start | Amplitude | VCO at `vpre` |
|---|---|---|---|
| tt | 0.047 us | 219 mVppd | 10.80 MHz |
| ss_cold | 0.057 us | 194 mVppd | 9.79 MHz |
| ss_hot | 0.089 us | 249 mVppd | 8.24 MHz |
| ff_cold | 0.100 us | 187 mVppd | 14.16 MHz |

(`core` bench, extracted layout; the amplitude is twice the envelope's `vco_amplitude_v`.)

`python3 layout/wiring.py build/extracted/core.spice` prints the differential wiring capacitance of
each node pair that sets a frequency: VCO node A (`vcop`, `vcon`) 58.7 fF, node B 52.9 fF, node 1
(`n1p`, `n1n`) 51.0 fF and the core's part of node 2 3.1 fF. Most of it is in the drain straps of the
large load cascodes. `estal/ladder.py` counts the extracted wiring of these nodes, against the
schematic, together with the device capacitance of each group that the block bench `ladder`
(`bench/blocks/ladder.sp`) measures in its own bias, and gives the unit sides in `cells/` (A 9.44 um,
B 9.82 um, node 1 6.17 um), which `layout/core.py` draws.

## Commands

On a fresh machine of this project's kind (ngspice, the SKY130 kit under `$PDK_ROOT` and `signoff` on
the path), these two commands do all the set-up they need:

| Command | What it does |
|---|---|
| `make main` | the whole circuit at the typical corner, from supply ramp and enable to lock and filtered tones, and prints its figures |
| `make test` | the pytest cases of the measurement code, then `signoff run` on both configurations in `signoff/` at once, each with its wall time |

`make layout` writes the core's GDS to `build/gds/core.gds` and `make layout_plot` draws
`doc/plots/core_layout.png` from it. `make ladder` prints the leapfrog synthesis and node scaling, `make gmid` remakes the gm/Id tables and
`doc/plots/gmid.png`, `make plots` remakes the datasheet plots from the last sign-off run, and
`make blocks` runs the block benches of the tuning loop at the four corners.

## Tools

The project needs `signoff`, the machine's sign-off command, which judges every row of
`signoff/estal.limits.toml` (an unchanged copy of the specification's limits) over the corners and
mismatch samples. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`. It also needs ngspice and the SKY130
kit, Magic, Netgen and KLayout for the drawn core, and Python with numpy, scipy, matplotlib, pytest and
gdstk (`requirements.txt`).

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block |
| `bench/` | the ngspice decks of the sign-off benches, the whole-circuit fixture they share (`whole_circuit.inc`), and block benches in `bench/blocks/` |
| `estal/` | measurement code, bench figures, leapfrog synthesis and the gm/Id script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `layout/` | the drawn core (`core.py`) and the script that plots it |
| `doc/` | datasheet, design review, design failures and plots |
