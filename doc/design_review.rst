Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it and reported only faults they could show. A second reading of the plan added cases
S1 to S3, and a review of the first whole circuit added R9 to R15. The changed parts of the plan
(resized integrator, tuning converter, VCO amplitude and recovery, CPU) were then reviewed again
before they were built, by a reviewer who had only the specification and those parts, which added
R16 to R23. The plan for the Q channel, the 5 MHz mode and the layout of every block was reviewed
before it was built by a reviewer who had the specification, the plan and the built cells, which
added R24 to R29, and a review of the release candidate added R30. Faults found in the built IP after
that are P1 and later. The table keeps each finding with its failing case, the fix, and the bench,
row or test that covers it. "Open" means the covering row is listed in ``signoff/pending``. Figures in the
failing cases are from the design that the finding was about; figures in the last column are from
the sign-off run that the README names, with the drawn core extracted where a bench instantiates it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A pfet_01v8 input pair cannot sit below a 0.55 V common mode at 1.62 V, slow, -40 C, because
       its threshold is about 1.17 V there.
     - nfet_01v8 input pair and degeneration, cascoded pfet loads, ``vcm`` from a replica of the
       input device over a 0.25 V resistor drop (``bias``).
     - Every row at ss_cold. Row ``integrator_headroom`` (bench ``cmfb``) shows every device of
       ``gm`` and ``load`` saturated with 50 mV of peak swing at each corner's lock point, at every
       corner (R9).
   * - R2
     - high
     - A pfet diode in the tuning path leaves a 0.3 V window at ss_cold, so the VCO tops out near
       10 MHz.
     - No pfet diode on ``vtune``. The converter in ``tune`` subtracts a degenerated nfet current
       from a fixed 70 uA and mirrors the rest into every tuned tail.
     - ``range_high`` and ``range_low`` (bench ``range``) at every corner; ``mismatch_lock`` in all
       32 samples. The converter was folded later (R11, R16).
   * - R3
     - high
     - Integrator DC gain of 15 to 30 moves the filter's cutoff but not the VCO's frequency.
     - Cascodes on both sides of the output, sized for each corner's lock current (R9). The residual
       ratio of filter to VCO is corrected by a 1% trim of the filter's capacitors
       (``estal/ladder.py``, ``FILTER_TRIM``).
     - ``cutoff`` at every corner; ``integrator_gain`` and ``integrator_phase`` (bench ``cmfb``) at
       every corner's lock point; ``tuned`` prints ``fc_ratio``; ``model_match`` (bench ``model``),
       whose model carries each integrator's loss, at every corner.
   * - R4
     - high
     - ``.ac`` and ``.noise`` ignore ``.ic``, so a filter bench with the loop in it runs with
       ``vtune`` at a rail.
     - ``tuned`` reads the cutoff and attenuation rows from tones on the locked transient
       (``doc/failures.rst``, entry 11). The ``.ac`` and ``.noise`` runs are in ``bench/lockpoint.sp``,
       which holds ``vtune`` at the VCO's 10 MHz point, found by transient runs in the same deck, so
       no analysis depends on ``.ic`` or an ``optran``.
     - ``cutoff``, ``attenuation``, ``mismatch_cutoff`` (bench ``tuned``), ``noise`` (bench
       ``noise``).
   * - R5
     - high
     - Kvco spread and a depleting MOS C1 cut the loop's phase margin to 35 to 44 deg.
     - C1 is MIM. The ``loop`` bench takes Kvco and Icp from transistor runs, the filter impedance
       from ``.ac``, and since P1 the converter's response from the IP's own ``vtg`` line.
     - ``loop_pm`` and ``loop_pm_acquisition`` (bench ``loop``) at every corner.
   * - R6
     - medium
     - ``en`` releases pump and preset together, so ``vtune`` runs to a rail while the VCO starts.
     - The PFD is held in reset until the slicer has given 8 edges (4 before P1). Both loop-filter
       nodes are preset to ``vpre`` from a replica of the converter (now 8 times its current, R18). A
       delayed differential kick starts the VCO.
     - ``startup`` and ``lock_time`` (bench ``system``) at every corner; ``arm_edges`` and
       ``rearm_edges`` of the block bench ``pfd_cp``.
   * - R7
     - medium
     - A cutoff from the ratio of two tones assumes an ideal skirt and reads up to 5% off.
     - ``fc_from_tones`` interpolates the -3.01 dB crossing among tones on both sides of 10 MHz on a
       coherent window.
     - ``function_tt``, ``function``; pytest ``test_lossy_ladder_cutoff_from_ac`` and
       ``test_lossy_ladder_cutoff_from_tones``.
   * - R8
     - medium
     - The planned per-run caps add to more than the 30 minutes of CI.
     - One lock per run. ``.ci/run`` prints each configuration's wall time.
     - ``.ci/run`` prints the wall time of each configuration (R14).
   * - S1
     - high
     - With ``vtune`` on degenerated tails, the tails leave saturation above about 0.97 V at ss_cold,
       because their drains sit near 0.17 V.
     - The converter in ``tune`` drives the tuned tails through a diode (``vtg``), so the tails are
       plain mirrors with 0.1 V of saturation voltage. The pump polarity is swapped and ``vpre``
       comes from a replica of the converter.
     - ``range_high`` and ``range_low``, met at every corner.
   * - S2
     - medium
     - The drawn core (VCO and filter integrator 1) matched no cell, so its extracted netlist could
       not stand in the filter.
     - Cell ``core`` holds the VCO and integrator 1, and ``leapfrog`` holds integrators 2 to 6 with
       node 1 and node 2 as ports.
     - ``signoff/core.toml``: DRC, LVS and row ``core_startup`` on the drawn core; every bench of
       ``signoff/estal.toml`` that instantiates ``core`` simulates its extraction.
   * - S3
     - medium
     - A mismatch sample whose VCO never starts keeps ``vtune`` flat at ``vpre`` and would read as
       locked.
     - ``locked`` needs equal reference and VCO edge counts and a steady phase over the last 2 us.
     - ``mismatch_lock`` in all 32 samples; pytest ``test_not_locked`` (a flat VCO clock gives 0).
   * - R9
     - high
     - The unit integrator was sized for the nominal current. At ss_hot with ``vtune`` at that
       corner's lock value (0.854 V, 115 uA in the load) the load cascode was 0.27 V in triode, A0
       21.7 dB and the excess phase -4.6 deg at 10 MHz, which gave the -4.5 dB passband and the
       9.39 MHz cutoff there. The ``integrator`` bench ran at ``vpre`` and read 34 dB.
     - ``bench/lockpoint.sp`` finds each corner's 10 MHz point of the VCO by a secant search and
       takes margins, A0, phase, the CMFB loops, the node gains and the noise there. ``gm`` and
       ``load`` resized for the lock current with 50 mV of swing at 1.62 V (``doc/failures.rst``,
       entry 15); their capacitance is counted in the node capacitors (``estal/ladder.py``).
     - ``integrator_headroom``, ``integrator_gain``, ``integrator_phase`` (bench ``cmfb``),
       ``cutoff``, ``function``, ``node_peak_low`` at every corner.
   * - R10
     - high
     - Output noise 437 uVrms at tt against 400; flicker noise of the W 6 L 0.5 input pairs was a
       third of it.
     - The R9 resizing (input pairs W 12 L 0.5, pfet loads W 240 L 2, tuned tails L 1). The
       ``noise`` bench prints the output noise of each device group from ``.noise``.
     - ``noise`` (bench ``noise``, tt).
   * - R11
     - medium
     - The ff_cold lock point was 1.25 V, at the converter's knee 50 mV from the top of the window,
       Kvco 31 MHz/V against 6 MHz/V at ss_hot, and the phase margin 46.7 deg.
     - Folded converter with its lock points in the middle of the window (entry 16), and a pump
       current that follows the tuned current (entry 19).
     - ``loop_pm`` (bench ``loop``) at every corner; lock points printed by ``cmfb`` (``vlock``) and
       ``loop``; ``range_high`` and ``range_low``.
   * - R12
     - medium
     - The detector flops carried 0.2 pF of MIM on each latch node to suit the simulator's step.
     - The loads are gone. The cause is the long step, at which a static latch has two solutions
       at one time point; no tolerance or integration method helps, and a 0.1 ns step costs 4.6
       times the iterations (entry 14). The flops are now TSPC, with no regenerative node, and the
       logic has L 0.5 (entry 20). In every series stack of a flop the clocked device sits next to
       the dynamic node, against charge sharing that set the detector flops near zero phase (entries
       26 and 27); the release flop has a weak keeper, since its clock stops once it is set.
     - Block bench ``pfd_cp`` (``make blocks``) at the whole circuit's step: ``stray_changes`` 0
       at tt, ss_cold, ss_hot and ff_cold, and at the crossed corners (``make crossed``).
   * - R13
     - medium
     - The VCO amplitude ran from 130 to 370 mVppd over the window, and the slicer loaded the VCO
       with a smaller input than a unit gm.
     - Amplitude loop ``agc`` on the Gnl's tail (entry 17). The slicer's input pair is the unit
       gm's input device (W 12 L 0.5); the degeneration gate that a unit gm adds, and the
       amplitude sense, are counted in the VCO's node capacitors (``estal/ladder.py``).
     - ``amplitude_high`` and ``amplitude_low`` (bench ``range``) at every corner; the planted
       fault ``tests/faults/agc_inputs_swapped.patch`` is caught by ``amplitude_high``.
   * - R14
     - medium
     - ``signoff run signoff/estal.toml`` took 435 core-minutes; a ``tuned`` run took 9 minutes at
       tt and 27 at ff_cold.
     - Drawn core extracted with its fingers merged (``layout/reduce.py``), KLU, lock-point bench in
       place of the tuned ``.ac`` and the whole-circuit noise run, logic of L 0.5 (entry 20), a
       counter that stops once the acquisition ends, the ``loop`` sweep at 2 ns steps, and both
       configurations run at once. An acquisition mode of twice the bandwidth settled the phase some
       2 us sooner (entry 30); since P1 it has 1.3 times the bandwidth, for 45 deg, and the detector
       is armed on the 8th VCO edge. The records are ``tuned`` 7.8 us, ``hd3`` 4.8 us, ``system`` 8 us
       and ``recovery`` 12.3 us, against 9.3, 6.3, 9 and 14.3 us before. The reference now has breakpoints at its rising edges (entry 29), which costs
       some 10% more iterations. Since the lock detector joined the whole circuit, ``system`` runs
       until ``locked`` rises, at most 22.5 us, and ``xtrtol`` keeps ngspice's default truncation
       tolerance with its XSPICE devices (entry 34). ``.ci/run`` prints each configuration's wall
       time.
     - Wall times printed by ``.ci/run``: 1593 s on a clean clone at commit dbc0576 (191
       core-minutes of simulation, ``tuned`` 129 of them), against 1638 and 2113 s for the design
       before. With the model, the lock detector's flow and the longer ``system`` records, 1915 s at
       commit ddb6d06 (215 core-minutes, ``system`` 31 of them, and 166 s of planted faults at the
       end) and 2074 s in the run before it (README). This is over the 30 minutes, and the
       machine's speed varies by 25 to 80% between runs.
   * - R15
     - high
     - At a corner between CI's four the VCO stopped during acquisition and the detector, seeing
       only reference edges, pumped ``vtune`` to a rail where the VCO stayed stopped.
     - The VCO runs at every ``vtune`` from 0 V (``range`` prints the 0 V end). The watchdog
       (``cells/watchdog.spice``) presets the loop filter and re-arms the hold-off when the
       slicer's edges stop for about 2 us (entry 21).
     - ``range_zero``; ``recovery_locked`` and ``recovery_time`` (bench ``recovery``: the VCO
       shorted for 4 us while acquiring) at every corner; block bench ``watchdog``.
   * - R16
     - high
     - (Review of the changed plan.) The first folded converter's lock points, with the body
       effect of its source-degenerated device, did not clear the window's ends by 100 mV at every
       corner, and its knee came near the ff_cold lock point.
     - 15 kOhm degeneration and 2.1 uA subtracted (entry 16).
     - Lock points of ``cmfb`` and ``loop``; ``loop_pm``.
   * - R17
     - high
     - A regulator that held the ratio of the Gnl current to the tuned current left 308 to 494
       mVppd over the corners, and the Gm compression at that swing moved the VCO against the
       filter.
     - The amplitude loop ``agc`` (entry 17).
     - ``amplitude_high``, ``amplitude_low``, ``cutoff``.
   * - R18
     - high
     - The preset and the load bias could not settle within 1% in the 1.5 us between the supply
       ramp and ``en`` at the slow corners.
     - ``vpre`` replica at 8 times the converter's current, a faster load bias at power-up, ``en`` at
       2 us, and the watchdog holding the preset until the VCO's first edges (entry 18). The preset
       is still moving at ``en`` at ss_cold and ss_hot; the loop starts from there.
     - ``lock_time`` at every corner.
   * - R19
     - medium
     - The planned watchdog's timing had little margin: a detection time not far above the longest
       half period of a slow VCO near 0 V of ``vtune``, and one capacitor setting both detection
       and release.
     - Detection only, with at least three times the longest half period: edges top up a timing
       node, a copy of the fixed-tail current drains it, and the loop re-arms through the existing
       four-edge hold-off. The drain is a stack of units of the ``vbf`` diode's length, so it tracks
       over the corners.
     - Block bench ``watchdog``: detection 2.1 to 2.7 us at tt, ss_cold and ss_hot, no trip with a
       1 MHz clock; ``recovery``.
   * - R20
     - medium
     - The planned CI would run past 30 minutes, with whole-circuit runs at ff_cold near
       signoff's 30 minute limit.
     - As R14.
     - As R14.
   * - R21
     - medium
     - A lock read as ``vtune`` within 1% of a final value can pass while the phase still slips.
     - ``locked`` requires equal edge counts and a phase steady within 5 ns, twice the largest step,
       over the last 2 us, about 1 mV of ``vtune``; ``lock_time`` reads ``vtune`` averaged over one
       reference period (entry 22).
     - ``mismatch_lock``, ``recovery_locked``; pytest cases of ``locked`` and ``lock_time``.
   * - R22
     - low
     - The input pairs' area was doubled, not quadrupled, against the flicker noise of R10.
     - Left at twice the first cut's area (W 12 against W 6, L 0.5): with the larger loads and
       tuned tails of R9 the noise row is met at tt.
     - ``noise`` at tt.
   * - R23
     - low
     - A recovery bench that stops the VCO with an ideal switch, in one case only, shows little.
     - ``bench/recovery.sp`` stops the whole master loop's VCO with a kit transmission gate driven
       through 1 kOhm while it acquires; the block bench ``watchdog`` stops the clock low and high
       after it has run at 10 MHz and at 1 MHz. A second stop after lock was dropped from
       ``recovery`` for CPU time: it doubled the run and exercises the same path.
     - ``recovery_locked``, ``recovery_time``; ``make blocks``.
   * - R24
     - high
     - I/Q rows of 0.1 dB and 1 deg cannot be met. The passband gain is gin/(A+B), so gin moves it one
       for one and each of the other twelve cells by half. A unit Gm spread of 1.0 to 1.7% gives 0.24
       to 0.41 dB (sigma) between I and Q, and at 8 MHz (w tau_g 4.58 rad) 1.1 to 1.8 deg.
     - Rows of 0.5 dB and 3 deg from 1 to 8 MHz on every sample. The unit Gm spread is halved where it
       arises: the degeneration and the input pair set most of it, not the tuned tails, so all three
       are drawn at four times their area, with a MIM lead across the degeneration for the phase
       (``doc/matching.md``). The model prints the I/Q spread of 1000
       samples. Without mismatch the channels differ only by the drawn core, whose two first
       integrators are mirror images, and own rows hold that difference to 0.05 dB and 0.3 deg.
     - ``iq_gain`` and ``iq_phase`` (bench ``tuned``, 16 samples at ss_cold and ss_hot);
       ``iq_gain_nominal`` and ``iq_phase_nominal`` (bench ``cmfb``, every corner); the model
       bench's I/Q spread; the planted fault ``tests/faults/q_outputs_swapped.patch``.
   * - R25
     - medium
     - Integrator 1 draws about 0.23 mA, so one channel is 1.04 mA and the IP 2.70 mA. The Q channel
       nearly doubles the load gates on ``vbp`` (130 to 240 pF) and ``vbpc`` (40 to 74 pF) but
       ``vtg``'s by a quarter. Trimmed replicas would make the load bias 2.4 times slower than the
       tails (``doc/failures.rst``, entry 6), and a larger ``vtg`` capacitor would take the loop's
       margin from 53 to about 40 deg.
     - The ``vbp`` and ``vbpc`` replicas scale with their load (1.85 times). The four times larger
       tuned tails of R24 put some 50 pF of gates on ``vtg``, so its diode carries five tails'
       current, for a pole of 4.5 to 7.2 MHz with both channels (P1). The ``vpre`` replica (0.14 mA)
       runs only while ``run`` is low, that is while the loop filter is preset.
     - ``supply`` at tt; ``system`` locks at every corner; ``loop_pm`` and ``loop_pm_acquisition``
       on the IP's own ``vtg``.
   * - R26
     - high
     - A flat extraction of ``estal`` takes in the lock detector. LVS cannot match its ``d_cosim``
       cell, and a gate netlist brings some 80 static flops into every whole-circuit run, which gave
       127 spurious flop changes and a six times slower run before (entries 14 and 20).
     - Belongs to the layout of every analog block, which is not built yet. ``estal`` is now
       ``analog`` plus the detector's ``d_cosim`` cell (``cells/estal.spice``), so the drawn and
       extracted block will be ``analog``.
     - Open: ``signoff/analog.toml`` is not written yet and stands in ``signoff/pending``.
   * - R27
     - medium
     - CPU. The first release packed 215 core-minutes into 1749 s. A second channel adds some 40% to
       every whole-circuit transient, so the planned benches reach about 259 core-minutes.
     - ``tuned`` locks the master loop alone, with both channels' first integrators and the
       leapfrogs' gates on the bias lines, then reads both filters by ``.ac`` at the locked ``vtune`` in a second deck that draws the same mismatch for the master
       (``estal/tuned_bench.py``). The lock detector runs only where ``locked`` is read.
     - ``.ci/run`` prints each configuration's wall time; the README gives each bench's
       core-minutes.
   * - R28
     - medium
     - Area: about 6,000 um2 per load unit and 28.8 units for both channels, with 41,000 um2 of
       loop-filter MIM, is 0.22 mm2 before the logic, bias, detector and wiring.
     - Belongs to the layout of every analog block, which is not built yet: a goal of 0.25 mm2 with
       a MIM loop filter.
     - Open: ``analog.area_um2`` in ``signoff/pending``.
   * - R29
     - medium
     - A stopped reference is detected by a count of 48 VCO cycles, so ``locked`` stays high for 25
       to 48 us once the VCO runs down to its floor. ``locked`` rises 19.7 us after ``en`` at the slow
       corners, with the first window short.
     - Belongs to the 5 MHz mode, which is not built yet: the first window opens when the phase
       detector is released, and the reference time-out is set from the slowest VCO of each mode.
     - Open: the row ``locked`` within 17 us in both modes stands in ``signoff/pending``.
   * - R30
     - medium
     - The acquisition mode ends at the fixed 32nd VCO edge. At a process corner outside CI's four, at
       1.62 V and -40 C, the phase was still some 30 ns off there, and the locked mode was still
       pulling it in at the end of the 6.8 us ``tuned`` record (-7.2 to -2.4 ns over the last 2 us),
       so ``locked`` read 0 with the frequency within 0.3%.
     - Belongs to the 5 MHz mode, which is not built yet: the acquisition mode ends on a phase
       criterion, as the adaptive dual-loop synthesizer of "A Frequency Synthesizer for Wireless LAN
       802.11a and 802.11b Multi-Standard Transceiver" narrows its loop once acquired.
     - Open: the row on the time after ``en`` from which the phase stays within 5 ns, at most 5 us at
       every corner in both modes, stands in ``signoff/pending``; ``make crossed``.
   * - P1
     - high
     - In the IP, ``vtg``'s pole at 1.0 to 1.6 MHz left the loop 35 to 51 deg locked, 15 to 36 in
       acquisition.
     - Diode of five tails, C1 66 pF, C2 0.8 pF, milder acquisition, detector armed on the 8th edge.
     - ``loop_pm``, ``loop_pm_acquisition`` (entry 39).
   * - P2
     - high
     - The output node's CMFB reads 36.8 deg at ff_cold with the VGA input; no bench measured it.
     - Its load's Miller capacitors are 0.4 pF, VCO node B's 0.3 pF, with smaller MIM units.
     - ``cmfb_pm``, every load in place.
