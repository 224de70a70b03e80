Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures come
from schematic runs with ``signoff sim`` at the corner named, unless the entry says otherwise.

1. Input device in triode
-------------------------

With the cascode gate ``vbcn`` at 1.25 V the input device M1 of ``gm`` had 0.16 V across it against a
0.19 V saturation voltage at tt. The cascode's gate-source voltage is 0.87 V with body effect, which
the first estimate left out. ``vbcn`` now sits 0.4 V above ``vcm`` (10 uA in a res_high_po in
``bias``), which gives M1 0.14 V of margin at tt and 0.08 V at ss_hot.

2. Load collapse at ss_cold
---------------------------

At ss_cold with ``vtune`` at 0.9 V, nodes 2 and 4 of the filter sat at 0.3 V. With pfet_01v8 at a
threshold near 1.2 V and 80 uA a side, the cascode gate of the load had to go below ground, and the
1:6 diode that set it ran into the rail. The loads and their bias diodes are now pfet_01v8_lvt, and the
cascode gate is set by the replica current through 7 kOhm below a second load diode, so its margin
follows the current.

3. Tuning range short at ss_hot
-------------------------------

The first converter (45 uA subtracted, 10 uA fixed tail) topped out at 9.5 MHz at ss_hot. The fixed
current is now 70 uA, the fixed tail 5 uA and the converter's resistor 10 kOhm. The ``range`` bench
gives 11.4 MHz at 0.6 V at ss_hot and 8.4 MHz at 1.3 V at tt.

4. VCO start and stall
----------------------

A cross-coupled pair of 4 um with a 2.5 uA fixed tail did not start at ss_hot at high current, and a
larger tuned share made the amplitude 300 mVppd or more, where the VCO's own integrators compress.
The Gnl's linear part was first 0.1 of a unit gm, which is below the kit's minimum width for the
degeneration device, and is now 0.3. The pair is 16 um wide so it stays in weak inversion, with a
tuned share of 3/16 of a unit tail. Smaller tuned shares (1 to 2.5 um) left ss_hot without oscillation
at low ``vtune`` in the ``loop`` bench's sweep. A fixed share of 0.5 uA let the VCO die near the top of
the window, where the slicer then chattered and the loop ran away, so the fixed share is now about
2 uA. The amplitude is 130 to 370 mVppd over the window, against the plan's 150 mVppd.

5. Slow preset
--------------

At enable ``vtune`` had reached only 0.47 V, because 30 uA from the ``vpre`` replica and 20 kOhm
precharge gates could not charge 83 pF in the microsecond between the supply ramp and ``en``. The
replica is now three times the converter (the same voltage at three times the current) and the C1
precharge gates are 16 um wide, so ``vtune`` sits at ``vpre`` when ``en`` rises.

6. Node common-mode collapse during acquisition
-----------------------------------------------

In the first whole-circuit runs at tt the loop never settled. The VCO's node B fell to 0.3 V in
common mode for about 0.2 us each time ``vtune`` dropped fast, the VCO stopped, the pump lost its
edges, and the cycle repeated. The tuned tails follow ``vtg`` within nanoseconds, but the load bias
``vbp`` drives about 25 pF of load gates and follows within about 100 ns, and the common-mode sinks
can only take current away. The fix slows ``vtg`` with 12 pF so that tails and loads move together,
and the loads now supply 1.2 times the tail current.

7. Loop phase margin at ff_cold
-------------------------------

The ``loop`` bench gives 61 deg at tt, 61 deg at ss_cold and 62 deg at ss_hot, but 33 deg at ff_cold.
There the lock point (1.25 V) lies at the knee of the converter, where the subtracted current nears
the fixed 70 uA, and Kvco is 65 MHz/V against 7 to 13 MHz/V elsewhere. This is the Kvco spread that
review finding R5 warned of. It is open.

8. Operating point of the .ac and .noise benches
-----------------------------------------------

ngspice's transient operating point (``optran``) holds every source at its value at time zero, so a
first ``tuned`` run took its .ac point with the supply at 0 V (``vtune_ac`` of 0.2 mV). The ``tuned``
and ``noise`` benches now lock by transient, then set a parameter to start supply and enable high,
put the lock voltage into the loop filter's ``.ic`` and take a 1 us ``optran`` from there in the same
run and mismatch draw.

9. Detector flops changing state with no clock edge
---------------------------------------------------

With every node of the PFD at minimum size, whole-circuit runs at tt showed a detector flop setting
itself between clock edges, a few times in each 10 us. One output then stayed high for 100 to 200 ns,
``vtune`` jumped by 0.2 V and the loop never settled. The same inputs replayed into the PFD alone, with
fine steps, gave no such event, so the cause is the whole circuit's transient step of up to 2.5 ns:
at that step a latch node of a few femtofarads has a second solution, and Newton can land on it. Each
latch node of the flop now carries 0.2 pF of MIM, so no node can regenerate within one step, and the
anti-dead-zone delay is 5 ns so that the reset pulse spans two steps. After the change the tt run locked
at 7 us and stayed locked, with no flop set away from its clock in 136 reference cycles.

10. VCO running before enable
-----------------------------

The switches that short the VCO's node pairs while ``en`` is low were 1 um wide. Near 1 V of common
mode their on-resistance was not far below the Gnl's negative resistance, and the VCO was already
oscillating when ``en`` rose, so the start-up figure read 0.05 to 0.12 us. The switches are now 4 um
wide, and the VCO stays still until ``en``.

11. Operating point of the .ac bench under mismatch
---------------------------------------------------

In the first mismatch samples at ss_cold and ss_hot, ``vtune_ac`` lay 0.15 to 0.25 V above
``vtune_lock``, and the cutoff from .ac read 6.9 to 9.3 MHz. With mismatch the VCO starts by itself
during the 1 us ``optran``, the slicer's 4 edges release the PFD, and with the reference still the
pump drives ``vtune`` away. A 0.35 us ``optran`` kept ``vtune`` but left the bias unsettled (passband
gain of -347 dB at tt). The ``tuned`` bench now takes its rows from tones on the locking run itself
(the plan's fallback), on a 0.25 MHz grid with no sum of two tones at 20 MHz. It still takes the .ac at
the ``optran`` point and prints ``cutoff_ac_mhz`` and ``vtune_ac`` apart from the rows. At tt the two
cutoffs agree within 0.12% (9.997 and 10.009 MHz), and ``vtune_ac`` is within 0.4 mV of the lock.

12. Cutoff low at ss_hot
------------------------

At ss_hot the filter's cutoff reads 9.36 MHz from tones in the ``system`` bench while the VCO is locked
at 10 MHz, and the passband gain is -4.5 dB. The unit integrator's DC gain there is 34 dB and its phase
error -0.7 deg, so the filter keeps a loss that the VCO's Gnl cancels (review finding R3). The VCO's
amplitude also differs between corners (130 to 370 mVppd over the window), which moves the VCO's own
frequency against the filter's. Both wait for the closing work: more output resistance at high tail
current, and a smaller, steadier VCO amplitude.

13. Output noise
----------------

The ``noise`` bench gives 437 uVrms from 100 kHz to 10 MHz at tt, against 400. The density is 413
nV/rtHz at 100 kHz and 112 nV/rtHz at 9 MHz, so flicker noise is a third of the total. The gm input
pairs (W 6 um, L 0.5 um) are the smallest devices in the signal path and the likely source.

14. Detector flops changing state with no clock edge, without load capacitors
-----------------------------------------------------------------------------

The 0.2 pF loads of entry 9 are taken out of ``pfd_dff``, since a real flop has no such loads. Without
them the whole circuit at tt, with the trapezoidal rule and the benches' maximum step of 2.5 ns, gave
127 flop output changes that followed neither a rising clock edge nor an asserted clear within 5 ns
(``estal.measure.stray_changes`` on ``upq``, ``dnq``, ``q0``, ``q1`` and ``release`` after enable), and
the loop did not lock. ``release`` fell and rose again with ``en`` high, and resets completed within
one step while ``clrb`` never went low.

The cause is the step. A latch node of the flop carries a few femtofarads against 50 to 100 uS of
regenerative transconductance, a time constant of some tens of picoseconds. At one time point the
integration rule ties a node to its last value only through about 2C/h, near 2 uS at 2.5 ns, so every
latch has two solutions there. Newton ends on either, depending on how far its iterates swing while
another node of the detector switches in the same step. ngspice's truncation check does not reject
such a step, because for a second-order rule its tolerance is relative to the capacitor current, which
the jump itself makes large. No tolerance or integration method helps, as these runs of the detector
alone show (pump and loop filter included, a VCO clock from a sine, which sets no breakpoints, 10 us at
tt).

=====================================  =============  ========
Setting, maximum step 2.5 ns           Flop changes   CPU (s)
=====================================  =============  ========
trap, default tolerances               25             69
chgtol=1e-16                           88             101
trtol=1                                256            174
reltol=1e-4                            277            207
abstol=1e-15, vntol=1e-9               72             67
xmu=0.4                                86             82
method=gear                            226            131
maxord=1                               0              326
trap, maximum step 1 ns                14             133
trap, maximum step 0.5 ns              3              158
trap, maximum step 0.1 ns              0              392
=====================================  =============  ========

The first-order rule removes the changes because its truncation check rejects the jumps (20360 rejected
steps against 1067), but it takes five times the CPU time, and at 2.5 ns it would give the filter's
integrators a phase error of about 4.5 deg at 10 MHz. Gear (1.5C/h) ties a node to its past more
loosely than the trapezoidal rule and does worse. The whole circuit (``system`` at tt) agrees. The CPU
time moves with the load from other jobs (a repeat of the first row took 556 s with the same
iterations), so the count of Newton iterations is given too.

=================================  =============  =======  ==========  ========
Setting                            Flop changes   Locked   Iterations  CPU (s)
=================================  =============  =======  ==========  ========
0.2 pF loads, trap, 2.5 ns         0              yes      104601      468
trap, 2.5 ns                       127            no       96501       406
method=gear, 2.5 ns                353            no       177360      890
trap, 1 ns                         71             no       125401      628
trap, 0.25 ns, klu                 0              yes      228472      818
trap, 0.1 ns                       0              yes      481865      2962
trap, 0.1 ns, klu, bypass=1        0              yes      491670      1629
=================================  =============  =======  ==========  ========

What removes the changes is a maximum step of 0.1 ns in every whole-circuit transient,
``tran 2.5n 16u 0 0.1n``, where 2C/h comes near the latch's transconductance. The whole-circuit benches
still step at 2.5 ns, so their rows fail until they take the shorter step. The block bench ``pfd_cp``
runs at the same settings, with a VCO clock that slides through every phase against the reference, and
prints ``stray_changes`` (0 at tt, ss_cold, ss_hot and ff_cold) and the VCO edges from each rise of
``en`` to ``release`` (4, also after ``en`` falls and rises again). At 0.25 ns that bench released the
detector after two edges at tt, and at 2.5 ns after one.

The short step costs CPU time that the loads did not. A ``system`` run at tt takes 2962 s against 468 to
556 s with the loads, with 4.6 times the Newton iterations, and it is past signoff's 30 minute limit, so
each whole-circuit bench needs ``minutes``. KLU with ``bypass=1`` brings it to 1629 s, but KLU breaks
``.noise`` and so cannot go into the options of every simulation. At 0.1 ns the tt run locked at
3.70 us, with a cutoff of 10.054 MHz from the tones (10.053 MHz with the loads).

Without the loads the detector is faster. The block bench gives these figures (``make blocks``).

==========================  =============  =============  =============  =============
Figure                      tt             ss_cold        ss_hot         ff_cold
==========================  =============  =============  =============  =============
stray_changes               0              0              0              0
arm_edges                   4              4              4              4
rearm_edges                 4              4              4              4
pulse_min_ns                2.33           3.41           3.39           1.55
release_after_edge4_ns      1.51           2.04           1.98           1.19
lead_rate_mv_us, expected   -5.90, -5.96   -5.38, -5.32   -5.33, -5.31   -6.81, -6.74
lag_rate_mv_us, expected    6.15, 6.10     4.97, 5.21     5.28, 5.36     6.69, 6.94
==========================  =============  =============  =============  =============

With the loads the least pulse was 5.0 ns at tt, and ``release`` came 8.1 ns after the fourth edge.
