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
0.5 uA fixed and a tuned share of 3/16 of a unit tail. Smaller tuned shares (1 to 2.5 um) left ss_hot
without oscillation at low ``vtune`` in the ``loop`` bench's sweep. The amplitude is still 130 to
390 mVppd over the window, against the plan's 150 mVppd.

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
