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

The table is the one that the last `signoff run signoff/estal.toml` wrote (on commit 21b24e8, 19 December
2026, copied from `build/signoff/estal/spec/table.md`). Every figure is from schematic simulation of
the whole circuit or of the named block, with the core still as its schematic. The corners are tt, ss_cold, ss_hot
and ff_cold, each row at all four unless it names fewer, and the mismatch rows take 16 fixed-seed
samples at ss_cold and at ss_hot. "Worst" is the figure nearest to or furthest past the limit, and
"Where" the corner or sample that gave it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tuned -3 dB cutoff, 10 MHz +-5%, with the extracted core | at least 9.5, at most 10.5 | 9.3867 | MHz | ss_hot | 9.3867 | 10.036 | missed on the schematic |
| Every mismatch run locks, 1.62 V, slow, -40 C and 85 C | at least 1 | 1 |  | ss_cold sample 1 | 1 | 1 | met on the schematic |
| Tuned cutoff under mismatch, 10 MHz +-7%, 1.62 V, slow, -40 C and 85 C | at least 9.3, at most 10.7 | 9.1421 | MHz | ss_hot sample 15 | 9.1421 | 10.356 | missed on the schematic |
| Tuning voltage within 1% of its final value after enable | at most 20 | 7.5077 | us | ss_hot | 3.4035 | 7.5077 | met on the schematic |
| HD3, 200 mVppd differential input at 2 MHz, tuned | at most -36 | -48.473 | dBc | ff_cold | -55.15 | -48.473 | met on the schematic |
| Integrated output noise, 100 kHz to 10 MHz, .noise | at most 400 | 436.64 | uVrms | tt | 436.64 | 436.64 | missed on the schematic |
| Attenuation at 20 MHz below the passband, tuned | at least 30 | 35.75 | dB | ss_hot | 35.75 | 36.816 | met on the schematic |
| Supply current of the whole IP, tuning included, locked | at most 3 | 2.7109 | mA | tt | 2.7109 | 2.7109 | met on the schematic |
| Whole circuit from enable: cutoff read from its output tones, typical corner | at least 9.5, at most 10.5 | 10.053 | MHz | tt | 10.053 | 10.053 | met on the schematic |
| Whole circuit from enable: cutoff read from its output tones | at least 9.5, at most 10.5 | 9.3586 | MHz | ss_hot | 9.3586 | 10.106 | missed on the schematic |
| VCO reaches half of its final amplitude after enable, supply ramped | at most 10 | 0.21483 | us | ss_hot | 0.043679 | 0.21483 | met on the schematic |
| Phase margin of the worst common-mode feedback loop | at least 45 | 76.753 | deg | ff_cold | 76.753 | 81.321 | met on the schematic |
| Phase margin of the tuning loop | at least 45 | 46.661 | deg | ff_cold | 46.661 | 58.793 | met on the schematic |
| Model against transistors, tuned cutoff, magnitude of the error | at most 2 |  | % |  |  |  | not measured |
| Model yield within 10 MHz +-5% at 1.62 V, 1000 samples | at least 99 |  | % |  |  |  | not measured (stretch) |
| Self-checking bench around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Routed logic: DRC and routing violations | at most 0 |  |  |  |  |  | not measured |
| Logic: worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Logic: worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| VCO frequency at vtune 0.6 V, the fast end of the window, 10% above the reference | at least 11 | 11.11 | MHz | ss_hot | 11.11 | 21.727 | met on the schematic |
| VCO frequency at vtune 1.3 V, the slow end of the window, 10% below the reference | at most 9 | 8.7841 | MHz | ff_cold | 6.8328 | 8.7841 | met on the schematic |
| Unit integrator DC gain at the preset tuning voltage, at least 100 | at least 40 | 33.921 | dB | ss_hot | 33.921 | 44.589 | missed on the schematic |
| Unit integrator phase error from -90 deg at 10 MHz, loss included | at least -0.3, at most 0.3 | -0.71531 | deg | ss_hot | -0.71531 | -0.25666 | missed on the schematic |
| Least Vds - Vdsat of the unit integrator's devices, less 50 mV of peak swing | at least 0 | -0.020789 | V | ff_cold | -0.020789 | 0.017058 | missed on the schematic |
| Highest peak of any node's gain from the input, scaled nodes within 1 dB | at most 1 | 0.32874 | dB | tt | -2.903 | 0.32874 | met on the schematic |
| Lowest peak of any node's gain from the input, scaled nodes within 1 dB | at least -1 | -4.5239 | dB | ss_hot | -4.5239 | -0.29541 | missed on the schematic |

The run took 1224 s on 8 cores. The mismatch runs all locked. The rows at ss_hot that miss share one
cause: the integrator loss there, which the VCO's amplitude regulator cancels in the VCO but not in the
filter (`doc/failures.rst`, entry 12).

Rows that are not met, and parts that are not built yet, are listed with their reasons in
`signoff/pending`, which `.ci/run` prints after the tests.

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

The last `signoff run signoff/core.toml -j 2` (commit ba29271) gave SIGNOFF PASS in 278 s, with the
row taken from the extracted layout and the planted fault (`tests/faults/island_spacing.patch`,
islands 0.25 um apart) caught by the DRC check.

| Check | Result |
|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | no violation |
| LVS, Magic's extraction against `cells/core.spice` | circuits match uniquely |
| Size | 197.7 x 170.4 um (33,698 um2) |
| Wiring capacitance | 3.72 pF in all |
| Row `core_startup`, at most 10 us | met at every corner, worst 0.120 us at ss_hot |

| Corner | VCO start, extracted | VCO start, schematic | Amplitude, extracted | VCO at `vpre`, extracted | VCO at `vpre`, schematic | Analysis time, extracted |
|---|---|---|---|---|---|---|
| tt | 0.049 us | 0.037 us | 208 mVppd | 9.31 MHz | 9.52 MHz | 47 s |
| ss_cold | 0.076 us | 0.050 us | 207 mVppd | 8.28 MHz | 8.42 MHz | 50 s |
| ss_hot | 0.120 us | 0.085 us | 272 mVppd | 7.13 MHz | 7.32 MHz | 50 s |
| ff_cold | 0.0002 us | 0.100 us | 180 mVppd | 12.09 MHz | 12.38 MHz | 179 s |

The amplitude loop lets the VCO overshoot to 460 to 650 mVppd within the first microsecond and brings
it to within about 10% of its final amplitude by 3 us, where the bench ends. At ff_cold the extracted
VCO reaches half of its final amplitude in the period of enable itself, below the envelope's
resolution of one period.

`python3 layout/wiring.py` reads `build/extracted/core.spice` and prints the differential wiring
capacitance of each node pair that sets a frequency. The MIM buses on opposite sides, the pairs kept
apart and the MIM rows next to the cascodes took it from the first drawing to this one:

| Node | First drawing | Now | Extracted less schematic, at 10 MHz |
|---|---|---|---|
| VCO node A (`vcop`, `vcon`) | 81.6 fF | 58.4 fF | 32.3 fF |
| VCO node B | 63.0 fF | 51.8 fF | 36.9 fF |
| Node 1 (`n1p`, `n1n`) | 56.7 fF | 50.0 fF | 5.8 fF |
| Node 2, the core's part | 3.6 fF | 3.1 fF | 3.0 fF |

Most of what remains is in the drain straps of the large load cascodes. Shared drains also save
junction capacitance against the schematic, so the extracted node gains less than its wiring (last
column, from a 10 MHz .ac run with every device biased at tt). `estal/ladder.py` counts that difference
for these nodes, and gives the unit sides in `cells/` (A 9.27 um, B 9.68 um, node 1 5.46 um). The node
capacitances of that run still fall short of their ladder targets:

| Node | Ladder target | Schematic | Extracted |
|---|---|---|---|
| VCO node A | 1800 fF | 1713.5 fF | 1745.8 fF |
| VCO node B | 1800 fF | 1716.6 fF | 1753.5 fF |
| Node 1 | 931.7 fF | 771.3 fF | 777.1 fF |

The same run gives the device groups less capacitance than the ladder's figures assume, most of all
the load (40 fF for each unit of k against 95 fF), which is why node 1, with a load of k 2.941, is 17%
short. The ladder's device figures are still to be measured again.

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
