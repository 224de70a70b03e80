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
            ▲  hold-off, fast mode  ▲ preset                             │
            │        run ◄── watchdog (no edges for ~2 us)               │
            └── slicer ◄── core: vco (2 gm, gnl, 2 loads) ◄──────────────┤
                   agc ◄───────┘   (amplitude loop, sets vgx)            │
 en ─────► watchdog, agc, vco kick                                       │
 inp/inn ─► core: integrator 1 ─► leapfrog: integrators 2 to 6 ◄─────────┘
                                        └─► outp/outn ─► VGA input (0.5 pF each side)
```

## Results

The table is the one that `signoff run signoff/estal.toml` wrote in the last run of `.ci/run` on a
clean clone (commit dbc0576, 20 December 2026; the commits after it change documentation, comments
and the project's own rows of `signoff/pending` only), copied from
`build/signoff/estal/spec/table.md`, with a last column that says where each figure comes from.
Every bench that instantiates the drawn core (`system`, `tuned`, `hd3`, `noise`, `cmfb` and
`recovery`) simulates its extraction: capacitance only, the parallel fingers merged by
`layout/reduce.py`. The other cells have no layout and are simulated from their schematics, which is
why signoff's Status column reads "on the schematic" for every row. The corners are tt, ss_cold,
ss_hot and ff_cold, each row at all four unless it names fewer, and the mismatch rows take 16
fixed-seed samples at ss_cold and at ss_hot. "Worst" is the figure nearest to or furthest past the
limit, and "Where" the corner or sample that gave it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Tuned -3 dB cutoff, 10 MHz +-5%, with the extracted core | at least 9.5, at most 10.5 | 10.137 | MHz | ff_cold | 9.9419 | 10.137 | met on the schematic | whole circuit, extracted core (tuned) |
| Every mismatch run locks, 1.62 V, slow, -40 C and 85 C | at least 1 | 1 |  | ss_cold sample 1 | 1 | 1 | met on the schematic | whole circuit, extracted core (tuned) |
| Tuned cutoff under mismatch, 10 MHz +-7%, 1.62 V, slow, -40 C and 85 C | at least 9.3, at most 10.7 | 9.6794 | MHz | ss_cold sample 6 | 9.6794 | 10.31 | met on the schematic | whole circuit, extracted core (tuned) |
| Tuning voltage within 1% of its final value after enable | at most 20 | 2.1996 | us | tt | 1.8449 | 2.1996 | met on the schematic | whole circuit, extracted core (system) |
| HD3, 200 mVppd differential input at 2 MHz, tuned | at most -36 | -48.392 | dBc | ff_cold | -50.358 | -48.392 | met on the schematic | whole circuit, extracted core (hd3) |
| Integrated output noise, 100 kHz to 10 MHz, .noise | at most 400 | 295.18 | uVrms | tt | 295.18 | 295.18 | met on the schematic | extracted core and schematic leapfrog, .noise at the lock point (noise) |
| Attenuation at 20 MHz below the passband, tuned | at least 30 | 35.962 | dB | ff_cold | 35.962 | 36.662 | met on the schematic | whole circuit, extracted core (tuned) |
| Supply current of the whole IP, tuning included, locked | at most 3 | 1.6526 | mA | tt | 1.6526 | 1.6526 | met on the schematic | whole circuit, extracted core (system) |
| Whole circuit from enable: cutoff read from its output tones, typical corner | at least 9.5, at most 10.5 | 10.025 | MHz | tt | 10.025 | 10.025 | met on the schematic | whole circuit, extracted core (system) |
| Whole circuit from enable: cutoff read from its output tones | at least 9.5, at most 10.5 | 10.131 | MHz | ff_cold | 9.925 | 10.131 | met on the schematic | whole circuit, extracted core (system) |
| VCO reaches half of its final amplitude after enable, supply ramped | at most 10 | 0.27391 | us | ss_cold | 0 | 0.27391 | met on the schematic | whole circuit, extracted core (system) |
| Phase margin of the worst common-mode feedback loop | at least 45 | 58.45 | deg | ff_cold | 58.45 | 70.604 | met on the schematic | schematic unit integrators at the extracted VCO's lock point (cmfb) |
| Phase margin of the tuning loop | at least 45 | 53.082 | deg | ss_cold | 53.082 | 54.746 | met on the schematic | schematic VCO, pump and filter (loop) |
| Model against transistors, tuned cutoff, magnitude of the error | at most 2 |  | % |  |  |  | not measured | not built |
| Model yield within 10 MHz +-5% at 1.62 V, 1000 samples | at least 99 |  | % |  |  |  | not measured (stretch) | not built |
| Self-checking bench around the model: failed checks | at most 0 |  |  |  |  |  | not measured | not built |
| Reset test: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured | not built |
| Routed logic: DRC and routing violations | at most 0 |  |  |  |  |  | not measured | not built |
| Logic: worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Logic: worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| The loop locks again after the VCO is stopped for 4 us while it acquires | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | master loop, extracted core (recovery) |
| Tuning voltage within 1% of its final value after the stopped VCO is released, the lock_time limit | at most 20 | 3.007 | us | ss_cold | 1.8067 | 3.007 | met on the schematic | master loop, extracted core (recovery) |
| VCO frequency at vtune 1.3 V, the fast end of the window, 10% above the reference | at least 11 | 12.252 | MHz | ss_hot | 12.252 | 25.076 | met on the schematic | schematic VCO (range) |
| VCO frequency at vtune 0.6 V, the slow end of the window, 10% below the reference | at most 9 | 3.2439 | MHz | ff_cold | 1.9576 | 3.2439 | met on the schematic | schematic VCO (range) |
| VCO still oscillating at vtune 0 V, on the fixed tails alone | at least 1 | 1.6888 | MHz | ss_hot | 1.6888 | 3.2423 | met on the schematic | schematic VCO (range) |
| VCO amplitude at vtune 1.3 V, held by the amplitude loop | at least 150, at most 300 | 184.35 | mVppd | ff_cold | 184.35 | 248.65 | met on the schematic | schematic VCO (range) |
| VCO amplitude at vtune 0.6 V, held by the amplitude loop | at least 150, at most 300 | 187.41 | mVppd | ss_cold | 187.41 | 233.44 | met on the schematic | schematic VCO (range) |
| Unit integrator DC gain at the VCO's 10 MHz point, at least 100 | at least 40 | 51.004 | dB | ss_hot | 51.004 | 52.525 | met on the schematic | schematic unit integrator at the extracted VCO's lock point (cmfb) |
| Unit integrator phase error from -90 deg at 10 MHz, loss included, at the VCO's 10 MHz point | at least -0.3, at most 0.3 | 0.07455 | deg | ff_cold | -0.02301 | 0.07455 | met on the schematic | schematic unit integrator at the extracted VCO's lock point (cmfb) |
| Least Vds - Vdsat of the unit integrator's devices at the VCO's 10 MHz point, less 50 mV of peak swing | at least 0 | 0.036643 | V | ff_cold | 0.036643 | 0.068958 | met on the schematic | schematic unit integrator at the extracted VCO's lock point (cmfb) |
| Highest peak of any node's gain from the input, scaled nodes within 1 dB | at most 1 | 0.72007 | dB | ss_cold | 0.19268 | 0.72007 | met on the schematic | extracted core and schematic leapfrog, .ac at the lock point (cmfb) |
| Lowest peak of any node's gain from the input, scaled nodes within 1 dB | at least -1 | -0.30904 | dB | ss_hot | -0.30904 | 0.035691 | met on the schematic | extracted core and schematic leapfrog, .ac at the lock point (cmfb) |

Every binding row is met at the four corners and under mismatch: all 32 mismatch runs read
`locked = 1`, their phase to the reference spreading over at most 2.6 ns in the last 2 us against
the 5 ns that `locked` allows, and their cutoffs lie between 9.68 and 10.31 MHz. The wander that
kept two of them unlocked before was the simulator's, which stepped across the edges of a reference
made from a sine (`doc/failures.rst`, entry 29). `signoff/core.toml` gave SIGNOFF PASS, and both
planted faults were caught (`tests/faults/island_spacing.patch` by DRC,
`tests/faults/agc_inputs_swapped.patch` by `amplitude_high`). signoff notes that the operating point
of `tuned` and `hd3` converged only through ngspice's transient fallback in some runs at ss_cold (8
of the 17 `tuned` runs there, and 4 of 17 in the design before the acquisition mode). With `en` low
the detector and its counter stay cleared and the loop filter preset, but in those runs the VCO
already oscillates when `en` rises: its shorting switches are too weak at 1.62 V to stop it, which
is open (`signoff/pending`, `doc/failures.rst` entry 31).

The loop acquires in a mode of twice its bandwidth for its first 32 VCO edges (`bench/loop.sp` prints
`bw_fast_khz` and `pm_fast_deg`: 680 to 950 kHz and 35 to 41 deg over the four corners, against 380
to 530 kHz and 53 to 55 deg in the locked mode that `loop_pm` judges), which settles the phase some
2 us sooner and let the whole-circuit records shrink (`doc/failures.rst`, entry 30). `.ci/run` took
1593 s on 8 cores, with `signoff/estal.toml` (1572 s) and `signoff/core.toml` (144 s) run at once:
191 core-minutes of simulation, of which `tuned` took 129 (36 runs of up to 6.2 minutes), read from
the times of the run folders. Two earlier runs of the design before this change took 1638 s and
2113 s, 190 and 245 core-minutes, with every bench 25 to 80% slower in the later one: the machine's
speed varies that much, so a slow machine may still take over 30 minutes.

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

The last run of `signoff/core.toml` is the one that `.ci/run` made with the results table above: SIGNOFF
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
