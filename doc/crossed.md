# Crossed corners

`make crossed` runs the shortest bench of each block once at the crossings of the specification's
ranges that CI's four corners leave out: slow and cold at the high supply, fast and hot at the low
supply, passives against transistors, and the typical process at both extremes
(`bench/crossed.toml`). It runs outside CI; these are its figures from the run at commit febd769
(`signoff sim`, 72 runs, 746 s on 8 cores, 20 December 2026). The drawn core is extracted where a
bench instantiates it (`core`, `cmfb`, `recovery`); everything else is schematic.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ss_cold_lo | ss | 1.62 V | -40 C | low |
| ss_hot_lo | ss | 1.62 V | 85 C | low |
| ff_hot | ff | 1.62 V | 85 C | low |
| ff_hot_hi | ff | 1.62 V | 85 C | high |
| ff_cold_hi | ff | 1.98 V | -40 C | high |
| tt_cold_hv | tt | 1.98 V | -40 C | typical |
| tt_hot_lv | tt | 1.62 V | 85 C | typical |

## Figures against the rows and expectations

| Bench | Figure | Least | Greatest | Row or expectation |
|---|---|---|---|---|
| range | VCO at 1.3 V | 13.01 MHz (ff_hot_hi) | 22.37 MHz | at least 11 MHz |
| range | VCO at 0.6 V | 2.30 MHz | 3.72 MHz (ff_hot) | at most 9 MHz |
| range | VCO at 0 V | 1.92 MHz (ff_hot_hi) | 2.73 MHz | at least 1 MHz |
| range | amplitude at 1.3 V and 0.6 V | 185 mVppd (ff_cold_hi) | 257 mVppd (ff_hot) | 150 to 300 mVppd |
| loop | phase margin | 50.6 deg (ff_cold_hi) | 54.6 deg | at least 45 deg |
| loop | lock point | 0.838 V (ff_hot) | 1.054 V (ff_hot_hi) | 100 mV or more inside 0.6 to 1.3 V |
| cmfb | saturation margin at the lock point | 0.032 V (ss_cold_lo) | 0.070 V | at least 0 |
| cmfb | integrator A0 | 50.8 dB (ff_hot_hi) | 53.0 dB | at least 40 dB |
| cmfb | integrator excess phase | -0.024 deg | 0.059 deg (ss_cold_lo) | within 0.3 deg |
| cmfb | worst CMFB phase margin | 55.3 deg (ss_cold_lo) | 70.6 deg | at least 45 deg |
| cmfb | highest node peak | 0.04 dB | 0.89 dB (ss_cold_lo) | at most 1 dB |
| cmfb | lowest node peak | -0.46 dB (ff_hot_hi) | 0.02 dB | at least -1 dB |
| cmfb | cutoff from .ac at the VCO's 10 MHz point | 10.07 MHz | 10.40 MHz (ss_cold_hv) | 9.5 to 10.5 MHz |
| core | VCO start after enable, extracted | 0.003 us | 0.084 us (ss_hot_lo) | at most 10 us |
| pfd_cp | flop changes away from clock edges | 0 | 0 | 0 |
| pfd_cp | VCO edges to release, after enable and again after re-arm | 4 | 4 | 4 |
| slicer | extra clock edges | -1 | 0 | none above 0 (-1 is the last input crossing, whose clock edge falls after the run) |
| watchdog | detection of a stopped clock, low and high | 1.37 us (ff_hot) | 3.20 us (ss_cold_hv) | well above the 0.5 us half period at 1 MHz, below the 4 us stop of `recovery` |
| watchdog | timing node with a 1 MHz clock | 1.26 V (ff_hot) | 1.78 V | no trip |
| recovery | locked again after the 4 us stop | 1 | 1 | 1 |
| recovery | relock time | 1.60 us | 4.58 us (ff_hot_hi) | at most 20 us |
| recovery | highest vtune during the stop | 1.35 V | 1.85 V (ss_cold_hv) | preset back to `vpre` |

The `ladder` bench's device capacitances and Gm slopes are printed for `estal/ladder.py` and have no
limit.

## The loop's benches after the acquisition mode

The acquisition mode (`doc/failures.rst`, entry 30) changed the detector, the pump and the loop
filter, so `loop`, `recovery` and `pfd_cp` ran again at the eight crossings at commit dbc0576
(`signoff sim`, 24 runs, 450 s on 8 cores, 20 December 2026). The other benches' figures above are
from the run at febd769, and their decks and cells have not changed since; the rows above for these
three benches are from that earlier run.

| Bench | Figure | Least | Greatest | Row or expectation |
|---|---|---|---|---|
| loop | phase margin, locked mode | 50.3 deg (ff_cold_hi) | 54.6 deg | at least 45 deg |
| loop | phase margin, acquisition mode | 34.3 deg (ff_cold_hi) | 41.1 deg | printed, no row |
| loop | bandwidth, locked and acquisition mode | 400 and 736 kHz | 535 and 939 kHz | printed, no row |
| loop | lock point | 0.837 V (ff_hot) | 1.054 V (ff_hot_hi) | 100 mV or more inside 0.6 to 1.3 V |
| pfd_cp | flop changes away from clock edges | 0 | 0 | 0 |
| pfd_cp | VCO edges to release, after enable and again after re-arm | 4 | 4 | 4 |
| pfd_cp | end of the acquisition mode after enable | 3.500 us | 3.508 us | the 32nd VCO edge |
| recovery | locked again after the 4 us stop | 1 | 1 | 1 |
| recovery | relock time | 1.73 us | 2.70 us (ss_cold_hv) | at most 20 us |
| recovery | watchdog detection during the stop | 1.41 us (ff_hot) | 3.22 us (ss_cold_hv) | below the 4 us stop |

## The lock point and the VCO's enable switches

The lock-point search of `bench/lockpoint.sp` read the VCO before its amplitude loop had settled, some
3% above the 10 MHz point at ss_cold (`doc/failures.rst`, entry 32), and the VCO's shorting switches
became transmission gates (entry 31). So `cmfb` and `core` ran again at the eight crossings at commit
ddb6d06 (`signoff sim bench/crossed.toml cmfb core`, 16 runs, 240 s on 8 cores, 20 December 2026),
with the drawn core extracted. The other benches above were not run again.

| Bench | Figure | Least | Greatest | Row or expectation |
|---|---|---|---|---|
| cmfb | lock point | 0.847 V (ff_hot) | 1.071 V (ff_hot_hi) | 100 mV or more inside 0.6 to 1.3 V |
| cmfb | cutoff from `.ac` at the lock point | 9.87 MHz (ss_cold_hv) | 10.05 MHz | within 5% of 10 MHz |
| cmfb | attenuation at 20 MHz from `.ac` | 35.7 dB (ff_cold_hi) | 36.8 dB | at least 30 dB |
| cmfb | CMFB phase margins | 54.5 deg (ss_cold_lo) | 70.0 deg | at least 45 deg |
| cmfb | integrator DC gain | 50.8 dB (ff_hot_hi) | 52.9 dB | at least 40 dB |
| cmfb | integrator excess phase at 10 MHz | -0.018 deg | 0.073 deg (ss_cold_lo) | within 0.3 deg |
| cmfb | saturation margin | 0.031 V (ss_cold_lo) | 0.069 V | at least 0 V |
| cmfb | node peaks, highest and lowest | -0.46 dB (ff_hot_hi) | 0.91 dB (ss_cold_lo) | within 1 dB |
| core | VCO held with `en` low, after a kick | 8.4e-8 mVppd | 1.5e-6 mVppd (ff_cold_hi) | at most 2 mVppd |
| core | VCO start after `en` | 0.006 us | 0.080 us (ss_hot_lo) | at most 10 us |

With the lock point read after the amplitude loop has settled, the `.ac` cutoff at ss_cold_hv is
9.87 MHz, where the early reading gave 10.40 MHz.

The CMFB phase margins in both tables were read on two replicas, of node 1 and of VCO node A. Since
the `cmfb` bench reads every load in place (`doc/failures.rst`, entry 40) the crossings have not been
run again; VCO node A is then the worst load at the four corners, with 45.9 deg at ff_cold.

The `loop`, `pfd_cp` and `recovery` figures above are from the loop before its `vtg` diode was
scaled to five tails, C1 to 66 pF and C2 to 0.8 pF, the acquisition mode made milder and the
detector armed on the 8th VCO edge (`doc/failures.rst`, entry 39), and from the `loop` bench that
read the converter alone. The crossings have not been run again since that change.

## What failed

Nothing failed at these crossings in any of the three runs. The figures that come closest to a limit
are the node peak at ss_cold_lo (0.91 dB against 1 dB), the loop's phase margin at ff_cold_hi, and the
watchdog's detection in `recovery` at ss_cold_hv, 3.26 us against the 4 us stop. The `system`,
`tuned`, `hd3`, `noise` and `model` benches were not run at the crossings, since the whole-circuit
runs take several minutes of one core each.
