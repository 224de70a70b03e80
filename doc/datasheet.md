# ESTAL datasheet

ESTAL is a pair of sixth-order Butterworth leapfrog Gm-C low-pass filters for the I and Q paths of a
5 GHz WLAN receiver, with a 10 MHz cutoff held by a master VCO that is phase-locked to a 10 MHz
reference. Every transconductor of both filters and the VCO takes its tuned tail current from one
converter, so both cutoffs follow the VCO. The VCO sits between the two channels' first integrators,
which are mirror images in the drawn core, so I and Q differ only by random mismatch. It is built on
SKY130 for a 1.8 V supply. A lock detector in SystemVerilog tells the receiver when the loop has
settled.

## Pins (cell `estal`)

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inip, inin, inqp, inqn | input | differential I and Q baseband inputs, common mode at `vcm` |
| outip, outin, outqp, outqn | output | filtered I and Q outputs, common mode at `vcm`, each drives a VGA input |
| vcm | output | common-mode reference for the mixer loads and the VGAs (1.0 to 1.1 V); high-impedance reference: it must carry no DC current, so connect only gates, or resistors that carry no DC current |
| refclk | input | 10 MHz CMOS reference clock |
| ibias | input | 10 uA bias reference current into the pin |
| en | input | enable; low presets the loop filter to `vpre`, holds the phase detector and the lock detector in reset and shorts the VCO's nodes |
| locked | output | high once two windows of 64 reference cycles have each counted 64 +-1 VCO edges; low on a bad window, a stopped clock or `en` low |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V, 1.8 V nominal |
| Temperature | -40 to 85 C |
| Reference | 10 MHz, rail to rail |
| Bias reference | 10 uA into `ibias` |
| Source | mixer-like, 1 kOhm and 1 pF on each input |
| Load | VGA input, 0.5 pF on each output |
| Input amplitude | 200 mVppd differential for the HD3 figure |

## Operation

The filter is the doubly terminated LC ladder (g = 0.5176, 1.4142, 1.9319, 1.9319, 1.4142, 0.5176)
built as six integrators from 13 transconductors and 6 loads. Nodes 1 to 4 are scaled so that every
node peaks within 1 dB of the input near the cutoff. The input transconductor is doubled, so the
passband gain is near 0 dB with the mixer-like source of 1 kOhm and 1 pF.

Each transconductor is an nfet pair with cross-coupled source degeneration and cascoded outputs, its
pair and degeneration at L 1 and a MIM of about 86 fF per unit k across the degeneration for phase
lead. Its tail is a fixed 5 uA from `vbf` plus a tuned part from `vtg` (W 64 L 2 per unit k). The `tune` cell turns `vtune` into `vtg`
with a folded converter: an nfet with about 15 kOhm of degeneration sets a current that rises with
`vtune`, the fold mirror doubles it, 4.2 uA is taken from it, and the rest flows into the `vtg` diode
(five tails' current at a tail's density), so a higher `vtune` gives a higher frequency. Each node pair has one cascoded pfet_01v8_lvt load and common-mode feedback; the
feedback's Miller capacitors are part of the integrating capacitance. They are 0.2 pF each, 0.4 pF at
the output node, whose common mode the VGA input loads, and 0.3 pF at VCO node B, whose load at k 1
has the weakest sinks.

The VCO is two unit integrators in a loop with a Gnl negative resistance, whose tail `vgx` is set by
an amplitude loop (`agc`) that holds the VCO at 150 to 300 mVppd. The master VCO with its amplitude
loop and integrator 1 of each channel, on either side of it and mirrored, form the drawn cell `core`;
integrators 2 to 6 of both channels are the two `leapfrog` instances of `channels`. The slicer turns the VCO into a clock for a TSPC phase
detector, which is held in reset until the slicer has given 8 edges after `en`; a delayed
differential kick starts the VCO. The charge pump's current follows the converter (a 2 uA floor plus
0.4 of a tuned tail's current, halved) into an on-chip loop filter of 20 kOhm, 66 pF and 0.8 pF. The
detector waits for the 8th edge because the VCO's amplitude overshoots after `en` and its frequency
runs up to a quarter low until the amplitude loop has pulled it back. From the 8th to the 32nd VCO
edge the loop is in an acquisition mode, with 1.45 times the pump current into 0.9 of the resistor:
0.54 to 0.74 MHz with 48.5 to 60 deg of phase margin at the four corners. The locked mode that follows
has 0.42 to 0.56 MHz and 53 to 62 deg. The `loop` bench takes the converter's response from the IP's
own `vtg` line, which carries every tuned tail, and finds its pole at 4.5 to 7.2 MHz (schematic loop
parts, extracted core on the line). A watchdog presets the loop filter and re-arms the
hold-off and the acquisition mode when the slicer's edges stop for about 2 us.

The lock detector (`rtl/lock_det.sv`) counts VCO edges in windows of 64 reference cycles. The count
crosses to the reference clock in Gray code through two flip-flops, and `locked` is asserted after two
windows in a row within one count of 64. Two windows, not four, keep `locked` within the 20 us in
which the specification wants `vtune` settled. It drops on the first bad window, within eight
reference cycles of the VCO's last edge, after 48 VCO cycles without the reference, and at once when `en`
falls. It acts on no analog node. In the whole-circuit benches it runs in Icarus through ngspice's
`d_cosim`, behind input bridges that switch at half the supply and an output bridge with 1 ns edges.

## Results

All figures are from the run of `.ci/run` on a clean clone at commit 18bdfbb on 21 December 2026
(`signoff run` on `signoff/estal.toml` and `signoff/core.toml`; the commits after it change
documentation, comments and plots only), at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C),
ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C), with 16 fixed-seed mismatch samples at each of
ss_cold and ss_hot. Every figure is on the IP with both channels, and a figure read from a channel is
the worse of I and Q. "Extracted core" means that the drawn core (master VCO, amplitude loop and both
first integrators) is simulated from its extraction (capacitance only) and every other cell from its
schematic. The README's table lists every row with its worst corner.

| Figure | Limit | Result | Source |
|---|---|---|---|
| Tuned -3 dB cutoff | 9.5 to 10.5 MHz | 9.94 to 10.37 MHz | master loop locked, both filters at the locked `vtune`, extracted core (`tuned`) |
| Cutoff under mismatch, 1.62 V, slow, -40 and 85 C | 9.3 to 10.7 MHz | 9.89 to 10.21 MHz | as above (`tuned`, 32 samples) |
| Every mismatch run locks | all | 32 of 32 | master loop, extracted core (`tuned`, 32 samples) |
| I/Q gain and phase difference, 1 to 8 MHz, mismatch | at most 0.5 dB and 3 deg | at most 0.25 dB and 1.79 deg, worst of 32 samples; not held on every part (3-sigma 0.54 to 0.77 dB, model) | both filters at the locked `vtune` (`tuned`, 32 samples) |
| I/Q gain and phase difference, 1 to 8 MHz, nominal | at most 0.05 dB and 0.3 deg | at most 7.6e-6 dB and 4.1e-5 deg | extracted core, schematic leapfrogs (`cmfb`) |
| Cutoff from the output tones after power-up | 9.5 to 10.5 MHz | 10.02 to 10.40 MHz | whole IP, extracted core (`system`) |
| `vtune` within 1% of its final value after `en` | at most 20 us | 2.13 to 3.43 us | whole IP, extracted core (`system`) |
| `locked` rises after `en` | (no limit) | 13.3 (tt, ss_cold, ff_cold) and 19.7 (ss_hot) us | whole IP with the detector in Icarus (`system`) |
| VCO at half its amplitude after `en` | at most 10 us | 0.01 to 0.13 us | whole IP, extracted core (`system`) |
| HD3, 200 mVppd at 2 MHz | at most -36 dBc | -63.1 to -42.2 dBc | whole IP, extracted core (`hd3`) |
| Attenuation at 20 MHz | at least 30 dB | 34.8 to 35.8 dB | both filters at the locked `vtune` (`tuned`) |
| Output noise, 100 kHz to 10 MHz, tt | at most 400 uVrms | 255 uVrms | `.noise` at the lock point, extracted core (`noise`) |
| Supply current, 1.8 V, 27 C, locked | at most 3.0 mA | 2.63 mA | whole IP, extracted core (`system`) |
| Tuning loop phase margin, locked and acquisition mode | at least 45 deg | 52.8 to 62.4 and 48.5 to 60.0 deg | schematic VCO, pump and filter, the IP's own `vtg` line with the extracted core (`loop`) |
| Worst CMFB phase margin | at least 45 deg | 45.9 to 67.1 deg, the worst on VCO node A at ff_cold | all 14 loads in place by double injection, extracted core, schematic leapfrogs (`cmfb`) |
| Model against transistors, tuned cutoff | at most 2% | 0.21 to 0.42 % | model and both filters, extracted core (`model`) |
| Model yield, 1000 samples, 1.62 V (stretch) | at least 99% | 100 (ss_cold and ss_hot) % | model (`model`, ss_cold and ss_hot) |
| Lock detector: failed checks, unknown outputs after reset | 0 | 0 and 0 | RTL in Icarus (`rtl_bench`, `rtl_reset`) |
| Lock detector routed: violations, setup and hold slack | 0, at least 0 ns | 0 violations, setup 8.02 ns, hold 0.098 ns | stock OpenROAD flow, sky130hd, slow and fast corners, 5% derate (`flow`) |
| Drawn core: DRC, LVS, VCO held with `en` low, start-up | clean, match, at most 2 mVppd, at most 10 us | clean, match, at most 2.3e-6 mVppd, 0.003 to 0.107 us | extracted layout (`signoff/core.toml`) |

The cutoff's spread over the corners is twice the first release's, with 10.37 MHz at ff_cold
(`doc/failures.rst`, entry 38).

## Model

`estal/model.py` builds the leapfrog from the ladder synthesis (`estal/ladder.py`) with the sizes
drawn in `cells/`, and takes every parameter from block runs that the `model` bench makes at the same
corner: the unit transconductor's Gm, output conductance, capacitance, cubic term and noise over the
tuning range, the load's, and the MIM's area and edge terms. It solves the master VCO's 10 MHz
condition with its own node loads and the Gnl cancelling the loss at the amplitude that the amplitude
loop holds, sets every Gm of the filter from it, and gives the cutoff from the tuned bench's tones,
the attenuation at 20 MHz, HD3 from the cubic term, and the output noise. The same bench finds the
transistors' 10 MHz point of the extracted VCO by a short stepped search of `vtune` and runs the whole
filter's `.ac` and `.noise` there.

| Corner | Cutoff, model | Cutoff, transistors (I) | Error | Attenuation, model and transistors | Noise, model and transistors | Yield |
|---|---|---|---|---|---|---|
| tt | 10.03 MHz | 10.05 MHz | 0.21% | 35.9 and 35.7 dB | 255 and 254 uVrms | 100% |
| ss_cold | 10.10 MHz | 10.06 MHz | 0.33% | 35.3 and 35.4 dB | 208 and 209 uVrms | 100% |
| ss_hot | 9.97 MHz | 9.93 MHz | 0.41% | 35.9 and 36.0 dB | 270 and 270 uVrms | 100% |
| ff_cold | 10.33 MHz | 10.37 MHz | 0.42% | 35.2 and 34.9 dB | 232 and 232 uVrms | 97.0% |

The yield row is judged at ss_cold and ss_hot (1.62 V); the yield at tt and ff_cold is printed
only. The model's HD3 counts only the unit transconductor's cubic term and reads -55.3 to -44.4 dBc,
against -63.1 to -42.2 dBc from the `hd3` bench on transistors, which it is not compared with. Mismatch enters from the kit's
mismatch models: the spread of a unit Gm (0.53 to 1.02% at the four corners) and of a unit MIM from 40
separate instances in one run, scaled by area to each instance, drawn 1000 times with a fixed seed.

## Curves

Each plot except the last was made by `estal/plots.py` (`make plots`) from the run at commit e832ebc, whose figures the run at 18bdfbb repeated.

![Node gains](plots/node_gain.png)

Gain of every node of the I channel from the input at the lock point, tt (`cmfb` bench, `.ac`,
extracted core and schematic leapfrogs); the Q channel's lie on them.

![Lock transient](plots/lock_tt.png)

`vtune`, the VCO and `locked` from supply ramp and enable, tt (`system` bench, whole circuit with the
extracted core and the detector in Icarus). The detector is armed on the 8th VCO edge, near 2.8 us,
after the VCO's amplitude overshoot, and the acquisition mode up to the 32nd edge shows as the larger
ripple on `vtune` up to about 5 us.

![VCO start-up](plots/vco_start_tt.png)

The VCO's start after `en`, tt (`system` bench).

![HD3 spectrum](plots/hd3_tt.png)

The I output's spectrum over the last microsecond of the `hd3` bench, tt, 200 mVppd at 2 MHz.

![Noise density](plots/noise_tt.png)

Output noise density of each channel at the lock point, tt (`noise` bench, `.noise`, extracted
core). ngspice's devices are silent in transient, so this is the filters' noise with the loop held at
its lock point.

![Model yield](plots/model_yield.png)

The model's tuned cutoff over 1000 mismatch samples at ss_cold and ss_hot (`model` bench).

![Drawn core](plots/core_layout.png)

The drawn core: integrator 1 of Q on the left, the master VCO with its amplitude loop in the middle
and integrator 1 of I on the right, its mirror image (`make layout_plot`).

`doc/plots/gmid.png` holds the gm/Id tables of nfet_01v8 and pfet_01v8 from which the devices were
sized (`make gmid`).

## Changes from the original design

The original design is the 0.35 um, 2.85 V filter of Liu, Ma and Shi (Journal of Semiconductors
31(6), 2010).

| Change | Original | ESTAL | Reason |
|---|---|---|---|
| Supply | 2.85 V | 1.8 V, 1.62 V minimum | the SKY130 core devices |
| Bulk of the input devices | common p-well tied to ground | p-substrate at vss, no deep n-well | the stack fits at 1.62 V with body effect, and the source nodes stay free of well capacitance |
| Loop filter | discrete devices | on chip: res_high_po 20 kOhm, MIM 66 pF and 0.8 pF, both nodes preset | no pins for external parts |
| Tuning voltage | direct gate control of the tails | a 0.6 to 1.3 V window into a converter that drives every tuned tail through one diode | at 1.62 V a tail on `vtune` leaves saturation above about 1 V |
| Loads | pfet loads | cascoded pfet_01v8_lvt | pfet_01v8's threshold near 1.2 V at the slow cold corner leaves no room for a cascode |
