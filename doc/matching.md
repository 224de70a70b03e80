# I/Q matching

Both channels are copies of one netlist fed from the same bias lines, so the I/Q gain and phase
mismatch comes from random mismatch alone. It is set by the spread of the unit transconductor's Gm,
since the node capacitors are MIM arrays whose spread is an order of magnitude smaller. This note
gives that spread split by device group, the changes that halved it, and the I/Q spread that the
model draws from it. Every figure is from a schematic run with `signoff sim` in the folder named.

## Method

The kit's mismatch is a threshold shift of each device (`delvto`), with a sigma of 3.356 mV um over
the square root of the gate area for `nfet_01v8` and 10.89 mV um for `pfet_01v8_lvt`. It has no
current-factor term. One group cannot be switched on alone, because `MC_MM_SWITCH` is global, so the
block bench `matching` (`bench/blocks/matching.sp`, `estal/matching.py`) splits the spread as
follows:

- The VCO alone is brought to 10 MHz by the Newton steps of `bench/lockpoint.sp`.
- At that point each device's threshold is stepped by +-1 mV, in a unit gm with held outputs
  (Gm at 100 kHz) and in the unit integrator of `bench/lockpoint.sp` (gain and phase at 10 MHz).
- Each device's threshold sigma is read from 40 separate instances of `gm` and `load` under the
  kit's mismatch, as the model's own mismatch run does.
- A group's sigma is the root sum of squares of sensitivity times sigma over its devices.

The same 40 instances give the kit's own Gm spread, which the sum of the groups must match within
the 11% (one sigma) of a 40-sample estimate. It does at every corner.

```
signoff sim bench/blocks/blocks.toml matching --corner tt --out /tmp/match_runs/matching_tt_after
```

## Before

Unit Gm sigma in percent, the cells at commit 257964d (runs `/tmp/match_runs/matching_*_before`).

| Corner | Sum | Input pair | Degeneration | Cascodes | Fixed tails | Tuned tails | 40 instances |
|---|---|---|---|---|---|---|---|
| tt | 1.42 | 0.59 | 1.14 | 0.00 | 0.34 | 0.51 | 1.52 |
| ss_cold | 1.70 | 0.71 | 1.37 | 0.00 | 0.36 | 0.62 | 1.81 |
| ss_hot | 1.08 | 0.46 | 0.87 | 0.01 | 0.19 | 0.42 | 1.19 |
| ff_cold | 1.90 | 0.77 | 1.49 | 0.01 | 0.65 | 0.62 | 1.96 |

The degeneration devices (W 4 L 0.5 per unit k) set about two thirds of the variance. The input
pair's threshold acts through the same path, because it moves the source nodes and with them the
degeneration's overdrive, and its sensitivity (2.7 per volt at tt) is that of the degeneration with
the sign changed. The tuned tails give an eighth of the variance. The load's groups reach the unit
integrator's gain by less than 0.001 dB and its phase by less than 0.004 deg (sigma) at every
corner, against 0.09 to 0.17 dB from the gm, so the load is left as it is.

## Changes

The input pair, the degeneration and the tuned tails are drawn at four times their area with the
same W/L. The fixed tails keep W 2 L 1, because they mirror the `vbf` diode of `cells/bias.spice`
at L 1.

| Device | Before, per unit k | After, per unit k |
|---|---|---|
| input pair xm1, xm2 | W 12 L 0.5 | W 24 L 1 |
| degeneration xm3, xm4 | W 4 L 0.5 | W 8 L 1 |
| tuned tails xm9, xm10 | W 32 L 1 | W 64 L 2 |
| lead capacitor xc1, s1 to s2 | none | MIM 6.4 um square, 86 fF |

The larger input pair delays the Gm by 0.41 deg at tt and 0.53 deg at ff_cold at 10 MHz, which
took the integrator's phase error out of its +-0.3 deg. A MIM across the degeneration gives a phase
lead that cancels it. Its side scales with the square root of k, so the gnl's linear part (k 0.25) gets
a 3.2 um unit.

Every mirror of the tuned tails moves to L 2. In `cells/tune.spice` the `vtg` diode is now a whole
tuned tail (W 64 L 2) and the fold mirror gives it twice the converter's current (xm3 W 16, the
subtracted current 4.2 uA), so every tail carries the current it had at the same `vtune`. The pump
reference is 0.4 of the diode (W 25.6 L 2), the same current as before, and the gnl's limit is half
a tuned tail (W 32 L 2).

The `vbp` and `vbpc` replicas grow with their load gates, 130 to 240 pF and 40 to 74 pF with the
second channel, by 1.85: 7.4 replica tails into a diode of 1480 um (two halves, because the kit's
models end at W 1010) and 3.7 replica tails into a diode of W 35.15. At the tt lock current they
draw about 135 uA more than the four and two of one channel.

## The tuning line

The `vtg` pole must stay where it was (entry 6 of `doc/failures.rst` and finding R25). Four times the
tail area cannot be offset by shrinking tune's capacitor, because the tail gates of both channels
alone come to twice what the whole line held before, so the diode's conductance was doubled instead.
Bench `vtg` (`bench/blocks/vtg.sp`) drives the line with a test current with both channels, the VCO
and the replicas at `vtune` 0.92 V, tt.

| | Gates | MIM | Total | Diode | Pole | Run |
|---|---|---|---|---|---|---|
| two channels, old tails, MIM 78 um | 11.8 pF | 12.2 pF | 24.0 pF | 216 uS | 1.45 MHz | `vtg_tt_before` |
| new tails and replicas, MIM 78 um | 48.5 pF | 12.2 pF | 60.7 pF | 447 uS | 1.18 MHz | `vtg_tt_new78` |
| new tails and replicas, MIM 23.3 um | 48.5 pF | 1.1 pF | 49.6 pF | 447 uS | 1.45 MHz | `vtg_tt_after` |

The MIM side follows from the kit's 2.0 fF/um2 and 0.15 um growth (the bench's 10 and 20 um units):
the pole of 1.4467 MHz with 450.4 uS needs 49.55 pF, of which 48.45 pF are gates. The diode's extra
12 uA at tt is part of the tuning line's current.

The converter's range and the loop were rerun on the schematic with the new `tune` (runs
`/tmp/match_runs/range` and `loop_ss_cold`): the VCO reaches 12.95 MHz at 1.3 V at ss_hot and 3.45 MHz
at 0.6 V at ff_cold, with 184 to 248 mVppd, and `loop_pm` reads 60.4 deg at ss_cold. That bench
loads `vtg` with the VCO alone, so the pole with both channels comes from bench `vtg` above.

## After

Unit Gm sigma in percent (runs `/tmp/match_runs/matching_*_after`).

| Corner | Sum | Input pair | Degeneration | Cascodes | Fixed tails | Tuned tails | 40 instances | Sum against before |
|---|---|---|---|---|---|---|---|---|
| tt | 0.73 | 0.29 | 0.53 | 0.00 | 0.32 | 0.27 | 0.67 | 0.51 |
| ss_cold | 0.84 | 0.33 | 0.60 | 0.00 | 0.34 | 0.33 | 0.75 | 0.49 |
| ss_hot | 0.56 | 0.24 | 0.42 | 0.02 | 0.18 | 0.22 | 0.51 | 0.52 |
| ff_cold | 1.02 | 0.36 | 0.66 | 0.00 | 0.60 | 0.32 | 0.93 | 0.53 |

The fixed tails, which could not be changed, are now the second group at ff_cold.

## Unit integrator

The rows `integrator_gain`, `integrator_phase` and `integrator_headroom` of bench `cmfb` come from
the unit integrator of `bench/lockpoint.sp`. Bench `matching` holds a copy of it, at the VCO's own
10 MHz point, with the same devices in the headroom check; at commit 257964d it read within 0.002 V
and 0.01 deg of the sign-off table. The MIM of its node is the lock-point deck's 19.64 um.

| Corner | DC gain (dB) | Phase error (deg) | Least Vds - Vdsat less 50 mV (V) |
|---|---|---|---|
| tt | 52.48 to 53.35 | 0.043 to -0.038 | 0.052 to 0.051 |
| ss_cold | 52.31 to 53.19 | 0.026 to -0.015 | 0.036 to 0.034 |
| ss_hot | 51.05 to 52.17 | -0.018 to -0.145 | 0.068 to 0.056 |
| ff_cold | 51.61 to 52.45 | 0.090 to 0.202 | 0.036 to 0.036 |

## Ladder

The larger gate raises a gm input's capacitance from 19.2 to 72.3 fF, and the wider degeneration
makes a cell's Gm almost proportional to k (`GM_SLOPE` 0.124 to 0.021), so `estal/ladder.py` gives
new drawn sizes and unit sides (bench `ladder` at tt, `vtune` 0.887 V, the new lock point; runs
`/tmp/match_runs/ladder_tt_before` and `ladder_tt_after`).

| Node | Unit side before | After | Sizes after |
|---|---|---|---|
| 1 | 6.17 um | 5.60 um | input 1.006, from node 2 0.936 |
| 2 | 11.80 um | 11.49 um | 1.068, 0.807 |
| 3 | 14.00 um | 13.76 um | 1.238, 0.814 |
| 4 | 14.00 um | 13.76 um | 1.227, 0.829 |
| 5 | 11.78 um | 11.52 um | 1.206 |
| 6 | 5.07 um | 4.39 um | |
| VCO A | 9.44 um | 9.22 um | |
| VCO B | 9.82 um | 9.65 um | |

## I/Q spread in the model

The model builds both channels from the same netlist, draws each cell's Gm and each node's MIM error
for each channel, and solves both at the model's lock point, since the shared `vtg` moves them
together. The VCO's own draws are left out for that reason. It prints 3 sigma of the I/Q gain and
phase differences at 5 and 8 MHz, and the 99.73rd percentile of each sample pair's largest
difference from 1 to 8 MHz, over 1000 pairs with a fixed seed.

Model bench (`signoff sim signoff/estal.toml model --schematic`), 3 sigma in dB and deg. The bench ran
on the schematic of `core`, because the new core's layout is not drawn yet. The first row ran the
same bench on the cells of commit 257964d.

| Corner | Unit Gm sigma | Gain, 5 MHz | Gain, 8 MHz | Phase, 5 MHz | Phase, 8 MHz | Largest gain | Largest phase | Run |
|---|---|---|---|---|---|---|---|---|
| tt, before | 1.28% | 0.97 | 0.95 | 2.30 | 5.23 | 0.96 | 5.10 | `model_tt_before` |
| tt | 0.71% | 0.54 | 0.53 | 1.27 | 2.87 | 0.54 | 2.80 | `model_tt` |
| ss_cold | 0.81% | 0.61 | 0.60 | 1.43 | 3.21 | 0.61 | 3.13 | `model_ss_cold` |
| ss_hot | 0.53% | 0.40 | 0.39 | 0.94 | 2.14 | 0.40 | 2.08 | `model_ss_hot` |

At ss_cold the 3-sigma figures still lie a little above the rows' 0.5 dB and 3 deg, so a sample of
16 will pass them only most of the time. On the schematic `model_match` reads 2.49% at tt (the
transistors' cutoff 9.79 MHz, the model's 10.04 MHz), against 2.59% for the cells of 257964d, so
that row's miss on the schematic does not come from these changes.
