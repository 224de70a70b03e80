# ESTAL

ESTAL is a pair of sixth-order Butterworth leapfrog Gm-C low-pass channel filters for the I and Q
paths of a 5 GHz WLAN receiver, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). Both cutoffs are
held at 10 MHz by one master VCO, built from the same transconductor and capacitor as the filters and
phase-locked to a 10 MHz reference. The loop sets one tuning voltage, `vtune`, which moves the tail
current of every transconductor in the VCO and in both filters. The VCO sits in the drawn core
between the first integrators of I and Q, which are mirror images, so the two channels differ only
by random mismatch. A lock detector in SystemVerilog (`rtl/lock_det.sv`) asserts `locked` once the
VCO has counted 64 edges, within one, in two windows of 64 reference cycles in a row. It brings a
0.35 um, 2.85 V design (Liu, Ma and Shi, "A low power Gm-C filter with on-chip automatic tuning for
a WLAN transceiver", Journal of Semiconductors 31(6), 2010) down to 1.8 V.

```
 ibias ─► bias ──► vbf, vbpf, vcm, vbcn, vpre (while run is low) ────────────────┐
 vtune ─► tune ──► vtg (tuned tails), vbp, vbpc (loads), vbcp (pump) ────────────┤
 refclk ─► pfd ─► cp ─► lpf ─► vtune                                             │
            ▲  hold-off, fast mode  ▲ preset                                     │
            │        run ◄── watchdog (no edges for ~2 us)                       │
            └── slicer ◄── core: Q int 1 │ vco, agc │ I int 1 ◄─────────────────┤
 en ─────► watchdog, agc, vco kick                                               │
 inip/inin ─► core: I integrator 1 ─► leapfrog (I): integrators 2 to 6 ◄─────────┤
                                        └─► outip/outin ─► VGA input (0.5 pF each side)
 inqp/inqn ─► core: Q integrator 1 ─► leapfrog (Q): integrators 2 to 6 ◄─────────┘
                                        └─► outqp/outqn ─► VGA input (0.5 pF each side)
 refclk, slicer's clock, en ─► lock_det (RTL, windows of 64 reference cycles) ─► locked
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inip, inin, inqp, inqn | input | differential I and Q inputs, common mode at `vcm` |
| outip, outin, outqp, outqn | output | filtered outputs, common mode at `vcm`, each drives a VGA input (0.5 pF a side) |
| vcm | output | common-mode reference for the mixer load and the VGAs; high-impedance reference: it must carry no DC current, so connect only gates, or resistors that carry no DC current |
| refclk | input | 10 MHz CMOS reference clock |
| ibias | input | 10 uA into the pin |
| en | input | enable; low presets the loop filter, holds the phase detector and lock detector in reset, shorts the VCO |
| locked | output | lock detector |

In SPICE, `estal` (`cells/estal.spice`) is the cell `analog` with the lock detector's `d_cosim` cell.
`analog` holds `master` (bias, converter, the drawn core, slicer, watchdog, phase detector, pump and
loop filter) and the two `leapfrog` instances.

## Results

The table is the one that `signoff run signoff/estal.toml` wrote in the last run of `.ci/run` on a
clean clone with an empty HOME (commit 18bdfbb, 21 December 2026; the commits after it change
documentation, comments and plots only), copied from `build/signoff/estal/spec/table.md`, with a last column
that says where each figure comes from. Every locked row is judged on the IP with both channels.
Every bench that instantiates the drawn core (`system`, `tuned`, `hd3`, `noise`, `cmfb`, `recovery`
and `model`) simulates its extraction: capacitance only, the parallel fingers merged by
`layout/reduce.py`. The other cells have no layout and are simulated from their schematics, which is
why signoff's Status column reads "on the schematic" for those rows. The corners are tt, ss_cold,
ss_hot and ff_cold, each row at all four unless it names fewer, and the mismatch rows take 16
fixed-seed samples at ss_cold and at ss_hot. "Worst" is the figure nearest to or furthest past the
limit, and "Where" the corner or sample that gave it. The logic rows come from command benches that
no analog corner bears on, and are listed at tt.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Tuned -3 dB cutoff, 10 MHz +-5%, with the extracted core | at least 9.5, at most 10.5 | 10.372 | MHz | ff_cold | 9.9442 | 10.372 | met on the schematic | master loop locked, then both filters at the locked vtune, extracted core (tuned) |
| Every mismatch run locks, 1.62 V, slow, -40 C and 85 C | at least 1 | 1 |  | ss_cold sample 1 | 1 | 1 | met on the schematic | master loop, extracted core (tuned) |
| Tuned cutoff under mismatch, 10 MHz +-7%, 1.62 V, slow, -40 C and 85 C | at least 9.3, at most 10.7 | 10.21 | MHz | ss_cold sample 7 | 9.8913 | 10.21 | met on the schematic | master loop locked, then both filters at the locked vtune, extracted core (tuned) |
| Tuning voltage within 1% of its final value after enable | at most 20 | 3.4318 | us | ss_hot | 2.1306 | 3.4318 | met on the schematic | whole IP with both channels, extracted core (system) |
| HD3, 200 mVppd differential input at 2 MHz, tuned | at most -36 | -42.214 | dBc | ff_cold | -63.106 | -42.214 | met on the schematic | whole IP with both channels, extracted core (hd3) |
| Integrated output noise, 100 kHz to 10 MHz, .noise | at most 400 | 254.61 | uVrms | tt | 254.61 | 254.61 | met on the schematic | extracted core and schematic leapfrogs, .noise at the lock point (noise) |
| Attenuation at 20 MHz below the passband, tuned | at least 30 | 34.815 | dB | ff_cold | 34.815 | 35.837 | met on the schematic | both filters at the locked vtune, extracted core (tuned) |
| Supply current of the whole IP, tuning included, locked | at most 3 | 2.6292 | mA | tt | 2.6292 | 2.6292 | met on the schematic | whole IP with both channels, extracted core (system) |
| Whole circuit from enable: cutoff read from its output tones, typical corner | at least 9.5, at most 10.5 | 10.147 | MHz | tt | 10.147 | 10.147 | met on the schematic | whole IP with both channels, extracted core (system) |
| Whole circuit from enable: cutoff read from its output tones | at least 9.5, at most 10.5 | 10.4 | MHz | ff_cold | 10.02 | 10.4 | met on the schematic | whole IP with both channels, extracted core (system) |
| VCO reaches half of its final amplitude after enable, supply ramped | at most 10 | 0.12684 | us | ss_hot | 0.0094312 | 0.12684 | met on the schematic | whole IP with both channels, extracted core (system) |
| Phase margin of the worst common-mode feedback loop | at least 45 | 45.919 | deg | ff_cold | 45.919 | 67.135 | met on the schematic | every load of both filters and the VCO in place, double injection, extracted core and schematic leapfrogs at the extracted VCO's lock point (cmfb) |
| Phase margin of the tuning loop | at least 45 | 52.825 | deg | ff_cold | 52.825 | 62.404 | met on the schematic | schematic VCO, pump and filter, the IP's own vtg line with the extracted core (loop) |
| Phase margin of the tuning loop in its acquisition mode | at least 45 | 48.501 | deg | ff_cold | 48.501 | 60.011 | met on the schematic | schematic VCO, pump and filter, the IP's own vtg line with the extracted core (loop) |
| Model against transistors, tuned cutoff, magnitude of the error | at most 2 | 0.42414 | % | ff_cold | 0.21335 | 0.42414 | met on the schematic | model from block runs, against both filters with the extracted core (model) |
| Model yield within 10 MHz +-5% at 1.62 V, 1000 samples | at least 99 | 100 | % | ss_cold | 100 | 100 | met on the schematic (stretch) | model from block runs (model) |
| Self-checking bench around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus (rtl_bench) |
| Reset test: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus (rtl_reset) |
| Routed logic: DRC and routing violations | at most 0 | 0 |  | tt | 0 | 0 | met | stock OpenROAD flow, sky130hd (flow) |
| Logic: worst setup slack, slow and fast corners, 5% derate | at least 0 | 8.0226 | ns | tt | 8.0226 | 8.0226 | met | stock OpenROAD flow, sky130hd (flow) |
| Logic: worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.0981 | ns | tt | 0.0981 | 0.0981 | met | stock OpenROAD flow, sky130hd (flow) |
| The loop locks again after the VCO is stopped for 4 us while it acquires | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | master loop, extracted core (recovery) |
| Tuning voltage within 1% of its final value after the stopped VCO is released, the lock_time limit | at most 20 | 4.2201 | us | ss_hot | 2.4206 | 4.2201 | met on the schematic | master loop, extracted core (recovery) |
| VCO frequency at vtune 1.3 V, the fast end of the window, 10% above the reference | at least 11 | 12.866 | MHz | ss_hot | 12.866 | 26.279 | met on the schematic | schematic VCO (range) |
| VCO frequency at vtune 0.6 V, the slow end of the window, 10% below the reference | at most 9 | 3.4446 | MHz | ff_cold | 1.9567 | 3.4446 | met on the schematic | schematic VCO (range) |
| VCO still oscillating at vtune 0 V, on the fixed tails alone | at least 1 | 1.7315 | MHz | ss_hot | 1.7315 | 3.4464 | met on the schematic | schematic VCO (range) |
| VCO amplitude at vtune 1.3 V, held by the amplitude loop | at least 150, at most 300 | 183.97 | mVppd | ff_cold | 183.97 | 247.62 | met on the schematic | schematic VCO (range) |
| VCO amplitude at vtune 0.6 V, held by the amplitude loop | at least 150, at most 300 | 183.46 | mVppd | ss_cold | 183.46 | 225.95 | met on the schematic | schematic VCO (range) |
| Unit integrator DC gain at the VCO's 10 MHz point, at least 100 | at least 40 | 52.1 | dB | ss_hot | 52.1 | 53.392 | met on the schematic | schematic unit integrator at the extracted VCO's lock point (cmfb) |
| Unit integrator phase error from -90 deg at 10 MHz, loss included, at the VCO's 10 MHz point | at least -0.3, at most 0.3 | 0.17585 | deg | ff_cold | -0.15532 | 0.17585 | met on the schematic | schematic unit integrator at the extracted VCO's lock point (cmfb) |
| Least Vds - Vdsat of the unit integrator's devices at the VCO's 10 MHz point, less 50 mV of peak swing | at least 0 | 0.034956 | V | ss_cold | 0.034956 | 0.054316 | met on the schematic | schematic unit integrator at the extracted VCO's lock point (cmfb) |
| Highest peak of any node's gain from the input, scaled nodes within 1 dB | at most 1 | 0.61833 | dB | ff_cold | 0.26519 | 0.61833 | met on the schematic | extracted core and schematic leapfrogs, .ac at the lock point (cmfb) |
| Lowest peak of any node's gain from the input, scaled nodes within 1 dB | at least -1 | -0.17056 | dB | ss_hot | -0.17056 | 0.0068275 | met on the schematic | extracted core and schematic leapfrogs, .ac at the lock point (cmfb) |
| Largest I/Q gain difference from 1 to 8 MHz under mismatch, tuned | at most 0.5 | 0.24898 | dB | ss_cold sample 15 | 0.0041583 | 0.24898 | met on the schematic | both filters at the locked vtune, extracted core (tuned) |
| Largest I/Q phase difference from 1 to 8 MHz under mismatch, tuned | at most 3 | 1.7873 | deg | ss_cold sample 11 | 0.089788 | 1.7873 | met on the schematic | both filters at the locked vtune, extracted core (tuned) |
| Largest I/Q gain difference from 1 to 8 MHz without mismatch, at the VCO's 10 MHz point | at most 0.05 | 7.5621e-06 | dB | ss_hot | 1.5832e-06 | 7.5621e-06 | met on the schematic | extracted core and schematic leapfrogs, .ac at the lock point (cmfb) |
| Largest I/Q phase difference from 1 to 8 MHz without mismatch, at the VCO's 10 MHz point | at most 0.3 | 4.1249e-05 | deg | ss_cold | 3.0163e-05 | 4.1249e-05 | met on the schematic | extracted core and schematic leapfrogs, .ac at the lock point (cmfb) |

Every row of the specification is met at the four corners and under mismatch on the IP with both
channels, and the stretch row `model_yield` too. Both configurations gave SIGNOFF PASS
(`signoff/estal.toml` in 2609 s and `signoff/core.toml` in 329 s). All five planted faults were caught:
`tests/faults/island_spacing.patch` by DRC, `tests/faults/agc_inputs_swapped.patch` by
`amplitude_high`, `tests/faults/load_junction_areas.patch` (junction areas of the load cascodes ten
times too large, which the model's unit runs see and the extracted core does not) by `model_match`,
`tests/faults/lock_tolerance_exclusive.patch` (the detector's tolerance compare excluding its
bounds) by `logic_bench`, and `tests/faults/q_outputs_swapped.patch` (the Q leapfrog's outputs
wired the other way round) by `iq_phase_nominal`.

The whole-circuit benches `system` and `hd3` run the IP with both channels from the operating point
or from power-up; `system` runs the lock detector in Icarus through ngspice's `d_cosim`
(`cells/lock_det.spice`) and stops once `locked` is high, or 20.5 us after `en`. `locked` rose
13.3 us after `en` at tt, ss_cold and ff_cold and 19.7 us at ss_hot, where the VCO's slow start
before the detector is armed leaves the first window short, so the third window asserts it
(`doc/failures.rst`, entries 35 and 39).

### Second channel

Both channels are instances of the same cells, fed from the same bias lines: integrator 1 of each
channel sits in the drawn core (`cells/int1.spice`), and integrators 2 to 6 of both are the two
`leapfrog` instances of `cells/channels.spice`. Each channel drives its own VGA input of 0.5 pF a
side. A bench that reads a channel prints both channels' figures (`cutoff_i_mhz`, `cutoff_q_mhz`,
`hd3_i_dbc`, `noise_q_uvrms` and so on), and the figure that a row reads carries the worse of the
two: the cutoff further from 10 MHz, the lower attenuation, the higher HD3 and the higher noise.

`tuned` proves lock on the master loop and reads both filters at the locked tuning voltage, in two
decks of one command bench (`estal/tuned_bench.py`, `bench/tuned/`). The first runs the master loop
(`cells/master.spice`: bias, converter, the drawn core with both first integrators, slicer,
watchdog, phase detector, pump and loop filter) from enable for 7.8 us, with the leapfrogs' gates on
the bias lines as capacitance (`bench/leapfrog_gates.inc`). The second places the same instances up to
a marker in the same order, holds `vtune` at the locked value through 1 Ohm and runs `.ac` of both
channels.
ngspice draws the kit's mismatch instance by instance in netlist order, so the master gets the same
draws in both decks, and a marker device after it must read the same voltage in both or the run
fails (`doc/failures.rst`, entry 37). The lock-point bench (`cmfb`, `noise`) is split the same way:
its search runs the drawn core alone with the same gate loads, then the unit integrator, both filters' `.ac` or their
`.noise` are read at the core's 10 MHz point. Bench `cmfb` then reads the common-mode loop of each of
the 14 loads (nodes 1 to 6 of both channels, VCO nodes A and B) in place, in the whole filter pair
with its source, VGA loads and bias lines, with `en` high and `vgx` held where the amplitude loop
settled in the search. A second run of the analysis deck takes copies of the cells with every load's
sense inputs on nets of their own (`estal/cmfb.py`): the schematic leapfrogs, and the core's
extraction with its sense devices' gates moved. Each loop is broken there and read by Middlebrook's
double injection, and the first run's operating point serves as the nodesets of its 28 `.ac`.

In the run above the second part of one `tuned` run (ss_cold sample 8) found its operating point
only through ngspice's transient fallback, which that part accepts once the held `vtune` and the
marker check out (`filters_transient_op` is printed). Over the last 2 us of the lock deck the
phase of the 36 runs spread over 0.6 to 3.8 ns (ss_cold sample 4), against the 5 ns that `locked`
allows.

### I/Q matching

Without mismatch the channels differ only by the drawn core, whose two first integrators are one
drawing and its mirror image with equal wiring (`layout/wiring.py`). The `cmfb` bench reads the
nominal difference at every corner, and the `tuned` bench reads it on 16 fixed-seed samples at each
of ss_cold and ss_hot.

| Figure | Limit | Result | Source |
|---|---|---|---|
| Largest I/Q gain difference, 1 to 8 MHz, nominal | at most 0.05 dB | at most 7.6e-6 dB | extracted core, schematic leapfrogs (`cmfb`, four corners) |
| Largest I/Q phase difference, 1 to 8 MHz, nominal | at most 0.3 deg | at most 4.1e-5 deg | extracted core, schematic leapfrogs (`cmfb`, four corners) |
| Largest I/Q gain difference, 1 to 8 MHz, mismatch | at most 0.5 dB | 0.249 dB at most (ss_cold sample 15) | extracted core, schematic leapfrogs (`tuned`, 32 samples) |
| Largest I/Q phase difference, 1 to 8 MHz, mismatch | at most 3 deg | 1.79 deg at most (ss_cold sample 11) | extracted core, schematic leapfrogs (`tuned`, 32 samples) |
| I/Q gain and phase difference at 5 MHz, mismatch | (printed) | at most 0.241 dB and 0.839 deg | extracted core, schematic leapfrogs (`tuned`, 32 samples) |

The unit transconductor's Gm spread was halved at its source before the second channel was added
(`doc/matching.md`). The degeneration and the input pair set most of it, not the tuned tails, so all
three are drawn at four times their area with the same W/L, and a MIM of about 86 fF per unit k
across the degeneration gives back the phase that the larger input pair takes. The unit Gm sigma went
from 1.42, 1.70 and 1.08% to 0.73, 0.84 and 0.56% at tt, ss_cold and ss_hot (block bench
`matching`, schematic). The model draws 1000 sample pairs from the spread that it measures at the
corner and prints the I/Q difference as 3 sigma, beside the transistors' worst of 16 samples:

| Corner | Model, 3 sigma, gain at 5 and 8 MHz | Model, 3 sigma, phase at 5 and 8 MHz | Transistors, worst of 16, gain and phase over 1 to 8 MHz |
|---|---|---|---|
| tt | 0.54 and 0.53 dB | 1.27 and 2.87 deg | no samples |
| ss_cold | 0.61 and 0.60 dB | 1.44 and 3.23 deg | 0.249 dB and 1.79 deg |
| ss_hot | 0.40 and 0.39 dB | 0.95 and 2.14 deg | 0.180 dB and 1.05 deg |
| ff_cold | 0.77 and 0.76 dB | 1.79 and 3.97 deg | no samples |

The model's 3-sigma phase difference at 8 MHz lies above the row's 3 deg at ss_cold (3.23 deg), so a
larger set of samples there would miss the row now and then; the 32 samples on transistors reach
1.79 deg. The model's 3-sigma gain difference lies above 0.5 dB at tt, ss_cold and ff_cold, and a
sample at ss_cold has been seen beyond it (0.529 dB, on the draws of `doc/failures.rst`, entry 39),
so the gain row too holds for the 32 samples and not on every part. Most of that difference is in
the passband gain, which the ratios of the input and termination transconductors set.

### Tuning loop

The master loop is a charge pump into a type-2 filter of 20 kOhm, 66 pF and 0.8 pF. Its converter
drives every tuned tail of both filters, the VCO and its regulator through `vtg`, some 50 pF of
gates, so the `vtg` diode carries five tails' current and the line's pole lies at 4.5 to 7.2 MHz, six
times the crossover or more in both modes. The detector is armed on the 8th VCO edge, after the
VCO's amplitude overshoot at start-up, and the loop runs in its acquisition mode (1.45 times the pump
current into 0.9 of the resistor) up to the 32nd edge.

`loop` is a command bench of two decks (`estal/loop_bench.py`, `bench/loop/`). The first steps a
schematic VCO through `vtune` for Kvco and its lock point, and reads the pump's current in both modes
and the loop filter's impedance. The second holds `vtune` of the analog IP with both channels
(extracted core) at that lock point through 1 Ohm, with `en` low, and takes the converter's response
from `.ac` of its `vtg`. The loop gain is the pump into the filter, the converter, the VCO as an
integrator and half a reference period of detector delay.

| Corner | Kvco | Pump, locked and acquisition | `vtg` pole | Locked: bandwidth, margin | Acquisition: bandwidth, margin |
|---|---|---|---|---|---|
| tt | 24.4 MHz/V | 5.96 and 8.73 uA | 5.88 MHz | 485 kHz, 58.4 deg | 637 kHz, 55.2 deg |
| ss_cold | 24.0 MHz/V | 5.40 and 7.80 uA | 6.99 MHz | 471 kHz, 61.3 deg | 632 kHz, 58.0 deg |
| ss_hot | 14.4 MHz/V | 7.63 and 10.86 uA | 7.22 MHz | 423 kHz, 62.4 deg | 538 kHz, 60.0 deg |
| ff_cold | 42.0 MHz/V | 4.70 and 7.09 uA | 4.55 MHz | 556 kHz, 52.8 deg | 740 kHz, 48.5 deg |

(bench `loop` of the run above: schematic VCO, pump and loop filter, extracted core on `vtg`.)

### Supply

The Q channel nearly doubles the gate load on `vbp` and `vbpc`, so their replicas in `tune` are 1.85
times larger, and the `vpre` replica in `bias` (0.14 mA) runs only while `run` is low, that is while
the loop filter is preset. The `vtg` diode carries five tuned tails' current (about 0.1 mA at tt), so
that the pole of the line, which carries every tuned tail of both channels, lies well above the
tuning loop's crossover. The table gives each block's current from an operating point at tt with
`vtune` at 0.895 V, the loop bench's lock point, en and `run` held high as while the loop runs
(`make supply`, block bench `supply`, schematic). The whole IP locked drew 2.63 mA at tt in the
`system` bench of the run above, against 2.8 mA aimed at and 3.0 mA that the specification allows.

| Block | Current |
|---|---|
| `core` (VCO, amplitude loop and both first integrators) | 574 uA |
| `leapfrog`, I | 677 uA |
| `leapfrog`, Q | 677 uA |
| `tune` (converter, `vtg` diode, load and cascode bias replicas, pump reference) | 459 uA |
| `bias` (references, `vcm`, `vbcn`; the `vpre` replica off) | 38 uA |
| `slicer` | 48 uA |
| `pfd`, `cp`, `watchdog`, `lpf` (static) | 30 uA |
| `ibias` reference | 10 uA |
| Total | 2.51 mA |

### CPU

The table gives each bench's runs and core-minutes in the run above, read from the times of its run
folders, with both configurations run at once on 8 cores.

| Bench | Runs | Core-minutes | Longest run |
|---|---|---|---|
| `tuned` | 36 | 152 | 7.9 min |
| `system` | 4 | 48 | 15.5 min |
| `recovery` | 4 | 19 | 6.9 min |
| `hd3` | 4 | 17 | 6.4 min |
| `loop` | 4 | 14 | 4.6 min |
| `cmfb` | 4 | 12 | 4.0 min |
| `model` | 4 | 8.1 | 2.5 min |
| `flow` | 1 | 6.1 | 6.1 min |
| `range` | 4 | 2.4 | 0.7 min |
| `noise` | 1 | 1.6 | 1.6 min |
| `rtl_bench`, `rtl_reset` | 2 | under 0.1 | |
| `core` (`signoff/core.toml`: DRC, LVS, 4 runs and its fault, 329 s of wall time) | 4 | | |
| all, with the planted faults' 288 s at the end | | 280 (estal) | |

`.ci/run` took 2654 s, over the 30 minutes that CI aims at; an earlier clean-clone run at e832ebc,
before the `cmfb` bench required all 14 loops, gave the same results table in 2556 s. Most of it is
`tuned`: its lock deck runs the master loop for 7.8 us, since with the loop's margin of 45 deg in both modes the last error
that the VCO's start-up leaves decays with the loop filter's zero, some 1.5 us, and at 6.8 us two of
16 samples at ss_cold spread over more than the 5 ns that `locked` allows (`doc/failures.rst`, entry
39). The record cannot be shortened without the acquisition mode's end on a phase criterion (R30).
Leaving the leapfrogs out of the lock cut its time at tt from 268 to 144 s on the schematic, but the
drawn core now holds both first integrators and the amplitude loop, and its extraction makes each
run some 30% slower than the schematic. A lock deck with a 5 ns largest step saved 7% and moved the
lock point by 1.7 mV, so it was not kept.

Nothing is open in `signoff/pending` for the Q channel. The list holds the parts that are not built
yet: the 5 MHz bandwidth with its rows and planted fault, the lock indication within 17 us (R29), the
acquisition mode's end on a phase criterion (R30), and the layout of every other analog block (R26,
R28). `.ci/run` prints it after the tests. The design
failures met on the way, with their causes and fixes, are in `doc/failures.rst`, and the review
findings in `doc/design_review.rst`. The block benches of the tuning loop (`make blocks`), the
supply currents (`make supply`) and the crossed corners (`make crossed`, `doc/crossed.md`) run
outside CI.

### Drawn core

The master VCO with its amplitude loop and the first integrator of each channel (cell `core`) are drawn
by `layout/core.py`, a gdstk script whose table of device sizes follows `cells/`, from the kit's layers
and rules and the small pieces in `layout/primitives.py` (a row of transistor fingers, a MIM unit, a
res_high_po, a via stack and a tap ring), which later drawn blocks import too. The core is three blocks
on one bottom edge: integrator 1 of Q on the left, the VCO with the amplitude loop (`cells/agc.spice`) in
the middle, and integrator 1 of I on the right. The two integrators are one drawing and its mirror
image, 5 um from the VCO block on either side, so that each has the same neighbour, the same distance
to the VCO and the same wiring.

In each block transistors sit in rows of one kind each, centred on the block: tails, input pairs,
cascodes and the loads' nfets over the substrate, then the load cascodes in their own n-well. The MIM
rows come next, so that the capacitors sit right above the cascode drains that they load, and the
load sources follow in a second n-well at the top. The first MIM row holds the phase-lead capacitor of each
gm cell (6.4 um per side at k 1, growing with the square root of k), each one centred over its own
cell's input pair and joined to the cell's two source nodes. In the VCO block the amplitude loop's
resistors, its nfets and its pfets come first, each in a row of their own, so that the VCO's devices
stand in the middle of the core; its three capacitors take the last MIM row. Matched pairs are interdigitated
(ABBA) or common-centroid with a dummy at each end, and every row has its own tap ring. Each row's nets
run on met1 tracks beside it, and met2 lines join the rows and bring every port of a block to its
bottom edge. Below it a met3 bus for each net that the blocks share (supplies and bias lines) joins
them, and every port of the core goes on to the core's bottom edge, where it is labelled.

Each capacitor array is a line of units in ABBA order with its anti-parallel halves interleaved. The
two nets of a node have their met3 buses on opposite sides of the line, and their tracks and met2
lines are never placed next to each other, because coupling between the two sides of a node counts
in full in its differential capacitance.

Each `sky130_fd_pr__res_high_po` of the amplitude loop (w 0.35 um) is drawn as legs of at most 30 um
along its row, stacked and joined in series in li, with the layers of the kit's Magic technology file
(poly under rpm, psdm and npc, poly.res over the body, 2 um licon slots at the heads). Magic extracts
each leg as `sky130_fd_pr__res_high_po_0p35` with its own l, and LVS adds the legs up to the
schematic's l of 90 and 54 um. In the models that signoff loads the fixed-width device is the generic
one at w 0.35, and the legs' extra heads put the drawn resistors 2% above the schematic
(`doc/failures.rst`, entry 36).

`signoff/core.toml` checks the GDS with Magic's full rules and the kit's KLayout deck, matches Magic's
extraction with the schematic, and runs the `core` bench on the extracted netlist (capacitance only).
That bench holds `vtune` at `vpre`, keeps both channels' inputs at the common mode through the
mixer-like source, loads node 1 of each channel with its next stage, loads the VCO with the slicer,
kicks the VCO while `en` is low and reads what is left of it 200 to 450 ns later, and then measures
the VCO's start after `en`. While `en` is low each of the VCO's node pairs is shorted by a
transmission gate of low-threshold devices (`doc/failures.rst`, entry 31).

In the run of `.ci/run` that the results table names, `signoff run signoff/core.toml` gave SIGNOFF
PASS in 329 s, with both rows taken from the extracted layout and the planted fault
(`tests/faults/island_spacing.patch`, islands 0.25 um apart) caught by the DRC check. The figures
below are from that run. The gm cells' input pairs, degeneration and tuned tails at four times their
former area make the transistor rows longer, so the core is 36% wider than the drawing before them,
and VCO node B carries larger Miller capacitors (12 um) with smaller MIM units (9.51 um) for its
common-mode loop (`doc/failures.rst`, entry 40).

| Check | Result |
|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | no violation |
| LVS, Magic's extraction against `cells/core.spice` | circuits match uniquely |
| Size | 471.3 x 258.8 um (121,950 um2) |
| Wiring capacitance | 8.15 pF in all |
| Row `core_startup`, at most 10 us | met at every corner, worst 0.107 us at ss_hot |
| Row `core_held`, at most 2 mVppd | met at every corner, worst 2.3e-6 mVppd at ff_cold |

| Corner | VCO start | Amplitude | VCO at `vpre` | Held with `en` low |
|---|---|---|---|---|
| tt | 0.056 us | 220 mVppd | 10.64 MHz | 7.6e-7 mVppd |
| ss_cold | 0.075 us | 197 mVppd | 9.37 MHz | 2.0e-7 mVppd |
| ss_hot | 0.107 us | 249 mVppd | 8.05 MHz | 1.4e-7 mVppd |
| ff_cold | 0.003 us | 187 mVppd | 13.92 MHz | 2.3e-6 mVppd |

(`core` bench, extracted layout; the amplitude is twice the envelope's `vco_amplitude_v`.)

At ff_cold the kick alone leaves the envelope of the first period just under half of the final
amplitude (44 mV against 47 mV), and the next period is well above it. The start time is then read
a few nanoseconds after `en`, while the VCO in fact takes about one period to get there.

`python3 layout/wiring.py build/extracted/core.spice` prints the differential wiring capacitance of
each node pair that sets a frequency, with I and Q side by side:

| Node | I | Q |
|---|---|---|
| VCO node A (`vcop`, `vcon`) | 76.3 fF | |
| VCO node B | 53.5 fF | |
| Node 1 (`n1ip`, `n1in`; `n1qp`, `n1qn`) | 52.6 fF | 52.6 fF |
| Node 2, the core's part | 6.3 fF | 6.3 fF |

Most of it is in the drain straps of the large load cascodes. `estal/ladder.py` counts the extracted
wiring of these nodes, against the schematic, together with the device capacitance of each group
that the block bench `ladder` (`bench/blocks/ladder.sp`) measures in its own bias, and gives the unit
sides in `cells/` (A 9.22 um, B 9.51 um, node 1 5.60 um), which `layout/core.py` draws. Those sides
come from the wiring constants in `estal/ladder.py`, taken from an earlier extraction. An earlier
drawing gave 70.0 fF on node A, 50.2 fF on node B, 51.6 fF on node 1 and 3.9 fF on the
core's part of node 2. The phase-lead capacitors' row makes each block taller and lengthens the drops from
the node buses to their tracks, and the wiring that this drawing adds is not in the sides yet.

### Model

`estal/model.py` is a model of the filters' errors and noise: the leapfrog from the ladder synthesis
with each integrator's own Gm, output conductance and node capacitance, the master VCO's tuned
condition, and from them the cutoff, the attenuation at 20 MHz, HD3 from the cubic Gm term and the
output noise. The `model` bench (`estal/model_bench.py`, decks in `bench/model/`) takes its parameters
from block runs at the same corner, finds the extracted VCO's 10 MHz point by a stepped search of
`vtune`, runs the whole filter's `.ac` and `.noise` there, and compares the two cutoffs
(`model_match`, on the I channel; the Q channel's cutoff is printed beside it). It also draws the
spread of a unit Gm and a unit MIM from the kit's mismatch models and runs a 1000-sample yield
(`model_yield`). The model builds both channels, each cell of each channel with its own Gm and MIM
error, and prints the I/Q gain and phase difference of 1000 sample pairs as 3 sigma at 5 and 8 MHz
and over 1 to 8 MHz. The datasheet has its figures at every corner.

### Lock detector and flow

`rtl/lock_det.sv` counts VCO edges in windows of 64 reference cycles; the count crosses to the
reference clock in Gray code through two flip-flops. It asserts `locked` after two windows in a row
within one count of 64, and drops it on a bad window, a stopped VCO or reference, or `en` low.
`bench/rtl/lock_det_tb.sv` checks it against a model of its decision (locked, slightly off inside and
outside one count, far off, stopped VCO, stopped reference, `en` falling), and
`bench/rtl/lock_det_reset_tb.sv` fails on any unknown output after reset; both run in Icarus
(`make rtl`). `flow/run.sh` takes it through the stock OpenROAD flow on sky130hd (`make flow`, build in
`build/flow`), at the kit's slow and fast libraries with a 5% derate (`flow/lock_det.sdc`), and prints
its violations and worst slacks from the flow's reports (`flow/report.py`). Its 80 flip-flops fit a
95 by 95 um die.

## Commands

On a fresh machine of this project's kind (ngspice, Icarus, Yosys, OpenROAD with its flow at
`$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT` and `signoff` on the path), these two commands do all the
set-up they need:

| Command | What it does |
|---|---|
| `make main` | the whole circuit at the typical corner, from supply ramp and enable to lock, `locked` and filtered tones, and prints its figures |
| `make test` | the pytest cases of the measurement code, then `signoff run` on both configurations in `signoff/` at once, each with its wall time |

`make layout` writes the core's GDS to `build/gds/core.gds` and `make layout_plot` draws
`doc/plots/core_layout.png` from it. `make model` runs the model bench at tt, `make rtl` the lock
detector's two Icarus benches, `make flow` its stock flow, and `make cosim` compiles it for the
whole-circuit benches. `make ladder` prints the leapfrog synthesis and node scaling, `make gmid`
remakes the gm/Id tables and `doc/plots/gmid.png`, `make plots` remakes the datasheet plots from the
last sign-off run, `make blocks` runs the block benches of the tuning loop at the four corners, and
`make supply` prints each block's supply current at tt from an operating point.

## Tools

The project needs `signoff`, the machine's sign-off command, which judges every row of
`signoff/estal.limits.toml` (an unchanged copy of the specification's limits) over the corners and
mismatch samples. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`. It also needs ngspice with its
XSPICE `d_cosim` and Icarus Verilog (`iverilog`, `vvp`), the SKY130 kit, Magic, Netgen and KLayout
for the drawn core, Yosys and OpenROAD with the OpenROAD flow scripts for the lock detector, and
Python with numpy, scipy, matplotlib, pytest and gdstk (`requirements.txt`).

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block, and the lock detector's co-simulation cell |
| `bench/` | the ngspice decks of the sign-off benches, the whole-circuit fixture they share (`whole_circuit.inc`), the two decks of the tuned bench in `bench/tuned/`, of the lock-point bench in `bench/lockpoint/` and of the loop bench in `bench/loop/`, the model's decks in `bench/model/`, the lock detector's Icarus benches in `bench/rtl/`, and block benches in `bench/blocks/` |
| `estal/` | measurement code, bench figures, the command benches (tuned, lock point, loop, model, matching) with their shared run module, the model, leapfrog synthesis, plots and the gm/Id script |
| `rtl/` | the lock detector in SystemVerilog and its co-simulation wrapper |
| `flow/` | the stock OpenROAD flow's configuration, constraints, script and report parser for the lock detector |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `layout/` | the primitives that drawn blocks share (`primitives.py`), the drawn core (`core.py`), its plot, the finger merge and the wiring report |
| `doc/` | datasheet, design review, design failures and plots |
