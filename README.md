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
| vcm | output | common-mode reference for the mixer load and the VGAs |
| refclk | input | 10 MHz CMOS reference clock |
| ibias | input | 10 uA into the pin |
| en | input | enable; low presets the loop filter, holds the phase detector and lock detector in reset, shorts the VCO |
| locked | output | lock detector |

In SPICE, `estal` (`cells/estal.spice`) is the cell `analog` with the lock detector's `d_cosim` cell.
`analog` holds `master` (bias, converter, the drawn core, slicer, watchdog, phase detector, pump and
loop filter) and the two `leapfrog` instances.

## Results

The table is the one that `signoff run signoff/estal.toml` wrote in the last run of `.ci/run` on a
clean clone (commit ddb6d06, 20 December 2026; the commits after it change documentation and plots
only), copied from `build/signoff/estal/spec/table.md`, with a last column that says where each
figure comes from. Every bench that instantiates the drawn core (`system`, `tuned`, `hd3`, `noise`,
`cmfb`, `recovery` and `model`) simulates its extraction: capacitance only, the parallel fingers
merged by `layout/reduce.py`. The other cells have no layout and are simulated from their
schematics, which is why signoff's Status column reads "on the schematic" for those rows. The
corners are tt, ss_cold, ss_hot and ff_cold, each row at all four unless it names fewer, and the
mismatch rows take 16 fixed-seed samples at ss_cold and at ss_hot. "Worst" is the figure nearest to
or furthest past the limit, and "Where" the corner or sample that gave it. The logic rows come from
command benches that no analog corner bears on, and are listed at tt.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Tuned -3 dB cutoff, 10 MHz +-5%, with the extracted core | at least 9.5, at most 10.5 | 10.149 | MHz | ff_cold | 9.9505 | 10.149 | met on the schematic | whole circuit, extracted core (tuned) |
| Every mismatch run locks, 1.62 V, slow, -40 C and 85 C | at least 1 | 1 |  | ss_cold sample 1 | 1 | 1 | met on the schematic | whole circuit, extracted core (tuned) |
| Tuned cutoff under mismatch, 10 MHz +-7%, 1.62 V, slow, -40 C and 85 C | at least 9.3, at most 10.7 | 9.69 | MHz | ss_cold sample 6 | 9.69 | 10.171 | met on the schematic | whole circuit, extracted core (tuned) |
| Tuning voltage within 1% of its final value after enable | at most 20 | 3.7039 | us | ss_cold | 1.898 | 3.7039 | met on the schematic | whole circuit, extracted core (system) |
| HD3, 200 mVppd differential input at 2 MHz, tuned | at most -36 | -48.518 | dBc | ff_cold | -50.566 | -48.518 | met on the schematic | whole circuit, extracted core (hd3) |
| Integrated output noise, 100 kHz to 10 MHz, .noise | at most 400 | 296.75 | uVrms | tt | 296.75 | 296.75 | met on the schematic | extracted core and schematic leapfrog, .noise at the lock point (noise) |
| Attenuation at 20 MHz below the passband, tuned | at least 30 | 35.85 | dB | ff_cold | 35.85 | 36.634 | met on the schematic | whole circuit, extracted core (tuned) |
| Supply current of the whole IP, tuning included, locked | at most 3 | 1.6583 | mA | tt | 1.6583 | 1.6583 | met on the schematic | whole circuit, extracted core (system) |
| Whole circuit from enable: cutoff read from its output tones, typical corner | at least 9.5, at most 10.5 | 10.039 | MHz | tt | 10.039 | 10.039 | met on the schematic | whole circuit, extracted core (system) |
| Whole circuit from enable: cutoff read from its output tones | at least 9.5, at most 10.5 | 10.154 | MHz | ff_cold | 9.9653 | 10.154 | met on the schematic | whole circuit, extracted core (system) |
| VCO reaches half of its final amplitude after enable, supply ramped | at most 10 | 0.27564 | us | ss_cold | 0 | 0.27564 | met on the schematic | whole circuit, extracted core (system) |
| Phase margin of the worst common-mode feedback loop | at least 45 | 58.066 | deg | ff_cold | 58.066 | 70.571 | met on the schematic | schematic unit integrators at the extracted VCO's lock point (cmfb) |
| Phase margin of the tuning loop | at least 45 | 53.093 | deg | ss_cold | 53.093 | 54.55 | met on the schematic | schematic VCO, pump and filter (loop) |
| Model against transistors, tuned cutoff, magnitude of the error | at most 2 | 0.88395 | % | ss_hot | 0.096127 | 0.88395 | met on the schematic | model from block runs, against the whole filter with the extracted core (model) |
| Model yield within 10 MHz +-5% at 1.62 V, 1000 samples | at least 99 | 99.9 | % | ss_cold | 99.9 | 100 | met on the schematic (stretch) | model from block runs (model) |
| Self-checking bench around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus (rtl_bench) |
| Reset test: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus (rtl_reset) |
| Routed logic: DRC and routing violations | at most 0 | 0 |  | tt | 0 | 0 | met | stock OpenROAD flow, sky130hd (flow) |
| Logic: worst setup slack, slow and fast corners, 5% derate | at least 0 | 8.0226 | ns | tt | 8.0226 | 8.0226 | met | stock OpenROAD flow, sky130hd (flow) |
| Logic: worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.0981 | ns | tt | 0.0981 | 0.0981 | met | stock OpenROAD flow, sky130hd (flow) |
| The loop locks again after the VCO is stopped for 4 us while it acquires | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | master loop, extracted core (recovery) |
| Tuning voltage within 1% of its final value after the stopped VCO is released, the lock_time limit | at most 20 | 2.792 | us | ss_cold | 1.9988 | 2.792 | met on the schematic | master loop, extracted core (recovery) |
| VCO frequency at vtune 1.3 V, the fast end of the window, 10% above the reference | at least 11 | 12.217 | MHz | ss_hot | 12.217 | 25.06 | met on the schematic | schematic VCO (range) |
| VCO frequency at vtune 0.6 V, the slow end of the window, 10% below the reference | at most 9 | 3.2407 | MHz | ff_cold | 1.9567 | 3.2407 | met on the schematic | schematic VCO (range) |
| VCO still oscillating at vtune 0 V, on the fixed tails alone | at least 1 | 1.6876 | MHz | ss_hot | 1.6876 | 3.2394 | met on the schematic | schematic VCO (range) |
| VCO amplitude at vtune 1.3 V, held by the amplitude loop | at least 150, at most 300 | 184.35 | mVppd | ff_cold | 184.35 | 248.6 | met on the schematic | schematic VCO (range) |
| VCO amplitude at vtune 0.6 V, held by the amplitude loop | at least 150, at most 300 | 187.48 | mVppd | ss_cold | 187.48 | 232.87 | met on the schematic | schematic VCO (range) |
| Unit integrator DC gain at the VCO's 10 MHz point, at least 100 | at least 40 | 51.017 | dB | ss_hot | 51.017 | 52.505 | met on the schematic | schematic unit integrator at the extracted VCO's lock point (cmfb) |
| Unit integrator phase error from -90 deg at 10 MHz, loss included, at the VCO's 10 MHz point | at least -0.3, at most 0.3 | 0.0828 | deg | ff_cold | -0.02159 | 0.0828 | met on the schematic | schematic unit integrator at the extracted VCO's lock point (cmfb) |
| Least Vds - Vdsat of the unit integrator's devices at the VCO's 10 MHz point, less 50 mV of peak swing | at least 0 | 0.036157 | V | ff_cold | 0.036157 | 0.068765 | met on the schematic | schematic unit integrator at the extracted VCO's lock point (cmfb) |
| Highest peak of any node's gain from the input, scaled nodes within 1 dB | at most 1 | 0.74462 | dB | ss_cold | 0.19504 | 0.74462 | met on the schematic | extracted core and schematic leapfrog, .ac at the lock point (cmfb) |
| Lowest peak of any node's gain from the input, scaled nodes within 1 dB | at least -1 | -0.30758 | dB | ss_hot | -0.30758 | 0.040366 | met on the schematic | extracted core and schematic leapfrog, .ac at the lock point (cmfb) |

Every row of the specification is met at the four corners and under mismatch, and the stretch row
`model_yield` too. Both configurations gave SIGNOFF PASS (`signoff/estal.toml` in 1890 s and
`signoff/core.toml` in 136 s). All four planted faults were caught:
`tests/faults/island_spacing.patch` by DRC, `tests/faults/agc_inputs_swapped.patch` by
`amplitude_high`, `tests/faults/load_junction_areas.patch` (junction areas of the load cascodes ten
times too large, which the model's unit runs see and the extracted core does not) by `model_match`,
and `tests/faults/lock_tolerance_exclusive.patch` (the detector's tolerance compare excluding its
bounds) by `logic_bench`. signoff notes that the operating point of one `tuned` run (ss_cold, sample
10) converged only through ngspice's transient fallback, against 8 of the 17 runs at ss_cold before
the VCO's shorting switches became transmission gates; in that run the slicer gives no edge before
`en`, so the VCO is held stopped while `en` is low (`doc/failures.rst`, entry 31).

The whole-circuit benches run the lock detector in Icarus through ngspice's `d_cosim`
(`cells/lock_det.spice`, included by `bench/whole_circuit.inc`). Bench `system` stops once `locked`
is high, or 20.5 us after `en`. `locked` rose 13.3 us after `en` at tt and ff_cold and 19.7 us at
ss_cold and ss_hot: at ss_cold and ss_hot the VCO's slow start leaves the first window two counts
short, so the third window asserts it (`doc/failures.rst`, entry 35).

`.ci/run` took 1915 s on 8 cores, with `signoff/estal.toml` and `signoff/core.toml` run at once:
215 core-minutes of simulation and flow, read from the times of the run folders, and 166 s of planted
faults at the end. Of these, `tuned` took 119 core-minutes (36 runs), `system` 31 (4 runs of up to
543 s, whose records now run until `locked` rises, against 10 for the 8 us records before), the
model 4.5 and the stock flow 6. That is 32 minutes, over the 30 that CI aims at. An earlier run of
the same design took 2074 s (246 core-minutes), with the model bench running two ngspice at a time
and the flow two threads, which left more jobs than cores; the benches that had not changed ran
5 to 40% slower in it, as the machine's speed varies from run to run.

Nothing is open in `signoff/pending`, which `.ci/run` prints after the tests. The design failures met
on the way, with their causes and fixes, are in `doc/failures.rst`, and the review findings in
`doc/design_review.rst`. The block benches of the tuning loop (`make blocks`) and the crossed corners
(`make crossed`, `doc/crossed.md`) run outside CI.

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
load sources follow in a second n-well at the top. The first MIM row holds the lead capacitor of each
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

The last run of `signoff run signoff/core.toml -j 3` on this drawing gave SIGNOFF PASS in 324 s, with
both rows taken from the extracted layout and the planted fault (`tests/faults/island_spacing.patch`,
islands 0.25 um apart) caught by the DRC check. The figures below are from that run. The gm cells'
input pairs, degeneration and tuned tails at four times their former area make the transistor rows
longer, so the core is 36% wider than the drawing before it.

| Check | Result |
|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | no violation |
| LVS, Magic's extraction against `cells/core.spice` | circuits match uniquely |
| Size | 471.3 x 256.8 um (121,010 um2) |
| Wiring capacitance | 8.14 pF in all |
| Row `core_startup`, at most 10 us | met at every corner, worst 0.106 us at ss_hot |
| Row `core_held`, at most 2 mVppd | met at every corner, worst 2.3e-6 mVppd at ff_cold |

| Corner | VCO start | Amplitude | VCO at `vpre` | Held with `en` low |
|---|---|---|---|---|
| tt | 0.051 us | 220 mVppd | 10.77 MHz | 7.6e-7 mVppd |
| ss_cold | 0.077 us | 197 mVppd | 9.68 MHz | 2.0e-7 mVppd |
| ss_hot | 0.106 us | 250 mVppd | 8.21 MHz | 2.0e-7 mVppd |
| ff_cold | 0.003 us | 187 mVppd | 14.17 MHz | 2.3e-6 mVppd |

(`core` bench, extracted layout; the amplitude is twice the envelope's `vco_amplitude_v`.)

At ff_cold the kick alone leaves the envelope of the first period just under half of the final
amplitude (44 mV against 47 mV), and the next period is well above it. The start time is then read
a few nanoseconds after `en`, while the VCO in fact takes about one period to get there.

`python3 layout/wiring.py build/extracted/core.spice` prints the differential wiring capacitance of
each node pair that sets a frequency, with I and Q side by side:

| Node | I | Q |
|---|---|---|
| VCO node A (`vcop`, `vcon`) | 77.0 fF | |
| VCO node B | 53.3 fF | |
| Node 1 (`n1ip`, `n1in`; `n1qp`, `n1qn`) | 52.6 fF | 52.6 fF |
| Node 2, the core's part | 6.3 fF | 6.3 fF |

Most of it is in the drain straps of the large load cascodes. `estal/ladder.py` counts the extracted
wiring of these nodes, against the schematic, together with the device capacitance of each group
that the block bench `ladder` (`bench/blocks/ladder.sp`) measures in its own bias, and gives the unit
sides in `cells/` (A 9.22 um, B 9.65 um, node 1 5.60 um), which `layout/core.py` draws. Those sides
come from the wiring constants in `estal/ladder.py`, taken from an earlier extraction. The drawing
before this one gave 70.0 fF on node A, 50.2 fF on node B, 51.6 fF on node 1 and 3.9 fF on the
core's part of node 2. The lead capacitors' row makes each block taller and lengthens the drops from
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
| `bench/` | the ngspice decks of the sign-off benches, the whole-circuit fixture they share (`whole_circuit.inc`), the two decks of the tuned bench in `bench/tuned/` and of the lock-point bench in `bench/lockpoint/`, the model's decks in `bench/model/`, the lock detector's Icarus benches in `bench/rtl/`, and block benches in `bench/blocks/` |
| `estal/` | measurement code, bench figures, the command benches (tuned, lock point, model, matching) with their shared run module, the model, leapfrog synthesis, plots and the gm/Id script |
| `rtl/` | the lock detector in SystemVerilog and its co-simulation wrapper |
| `flow/` | the stock OpenROAD flow's configuration, constraints, script and report parser for the lock detector |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `layout/` | the primitives that drawn blocks share (`primitives.py`), the drawn core (`core.py`), its plot, the finger merge and the wiring report |
| `doc/` | datasheet, design review, design failures and plots |
