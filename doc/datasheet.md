# ESTAL datasheet

ESTAL is a sixth-order Butterworth leapfrog Gm-C low-pass filter with a 10 MHz cutoff, tuned by a
master VCO that is phase-locked to a 10 MHz reference. Every transconductor of the filter and the VCO
takes its tuned tail current from one converter, so the filter's cutoff follows the VCO. These are
engineering notes of the design as it stands; the figures are in the README's results table, which
names its run, and the final datasheet with its curves is not written yet (`signoff/pending`).

## Ports (cell `estal`)

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential baseband input, common mode at `vcm` |
| outp, outn | output | filtered output, common mode at `vcm`, drives the VGA input |
| vcm | output | common-mode reference for the mixer load and the VGA (1.0 to 1.1 V) |
| refclk | input | 10 MHz CMOS reference clock |
| ibias | input | 10 uA bias reference current into the pin |
| en | input | enable; low presets the loop filter to `vpre`, holds the PFD in reset and shorts the VCO's nodes (switches too weak at 1.62 V: `doc/failures.rst`, entry 31) |

## Operation

The filter is the doubly terminated LC ladder (g = 0.5176, 1.4142, 1.9319, 1.9319, 1.4142, 0.5176)
built as six integrators from 13 transconductors and 6 loads. Nodes 1 to 4 are scaled so that every
node peaks within 1 dB of the input near the cutoff. The input transconductor is doubled, so the
passband gain is near 0 dB with the mixer-like source of 1 kOhm and 1 pF.

Each transconductor is an nfet pair with cross-coupled source degeneration and cascoded outputs. Its
tail is a fixed 5 uA from `vbf` plus a tuned part from `vtg`. The `tune` cell turns `vtune` into `vtg`
with a folded converter: an nfet with about 15 kOhm of degeneration sets a current that rises with
`vtune`, 2.1 uA is taken from it, and the rest flows into the `vtg` diode, so a higher `vtune` gives a
higher frequency. Each node pair has one cascoded pfet_01v8_lvt load and common-mode feedback; the
feedback's Miller capacitors are part of the integrating capacitance.

The VCO is two unit integrators in a loop with a Gnl negative resistance, whose tail `vgx` is set by
an amplitude loop (`agc`) that holds the VCO at 150 to 300 mVppd. The master VCO and filter
integrator 1 form the drawn cell `core`. The slicer turns the VCO into a clock for a TSPC phase
detector, which is held in reset until the slicer has given 4 edges after `en`; a delayed
differential kick starts the VCO. The charge pump's current follows the converter (a 2 uA floor plus
0.8 of the tuned diode current, halved) into an on-chip loop filter of 20 kOhm, 80 pF and 2 pF. From
the 4th to the 32nd VCO edge the loop is in an acquisition mode, with three more units of pump
current (3.6 times the current) and half the resistor: about twice the bandwidth and twice the zero,
0.68 to 0.95 MHz with 35 to 41 deg of phase margin at the four corners, which settles the phase some
2 us sooner. The locked mode that follows has 0.38 to 0.53 MHz and 53 to 55 deg (bench `loop`,
schematic, clean-clone run at commit dbc0576). A watchdog presets the loop filter and re-arms the
hold-off and the acquisition mode when the slicer's edges stop for about 2 us.

## Results

The figures of the last sign-off run, at the four corners and over 32 mismatch samples, are in the
results table of the README, which says which figures come from the extracted core.

## Plots

- `doc/plots/node_gain.png`: gain of every node from the input at the lock point, tt (`cmfb` bench, `.ac`,
  extracted core and schematic leapfrog, clean-clone run at commit dbc0576).
- `doc/plots/lock_tt.png`: `vtune` and the VCO from supply ramp and enable, tt (`system` bench, whole
  circuit with the extracted core, clean-clone run at commit dbc0576). The acquisition mode, from the
  4th to the 32nd VCO edge, shows as the larger ripple on `vtune` up to about 5 us.
- `doc/plots/core_layout.png`: the drawn core (`make layout_plot`).
- `doc/plots/gmid.png`: gm/Id tables of nfet_01v8 and pfet_01v8.

Each was made from the named bench's run by `estal/plots.py` or `estal/gmid.py`.

## Changes from the original design

The original design is the 0.35 um, 2.85 V filter of Liu, Ma and Shi (Journal of Semiconductors
31(6), 2010).

| Change | Original | ESTAL | Reason |
|---|---|---|---|
| Supply | 2.85 V | 1.8 V, 1.62 V minimum | the SKY130 core devices |
| Bulk of the input devices | common p-well tied to ground | p-substrate at vss, no deep n-well | the stack fits at 1.62 V with body effect, and the source nodes stay free of well capacitance |
| Loop filter | discrete devices | on chip: res_high_po 20 kOhm, MIM 80 pF and 2 pF, both nodes preset | no pins for external parts |
| Tuning voltage | direct gate control of the tails | a 0.6 to 1.3 V window into a converter that drives every tuned tail through one diode | at 1.62 V a tail on `vtune` leaves saturation above about 1 V |
| Loads | pfet loads | cascoded pfet_01v8_lvt | pfet_01v8's threshold near 1.2 V at the slow cold corner leaves no room for a cascode |
