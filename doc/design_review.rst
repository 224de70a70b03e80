Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it and reported only faults they could show. A second reading of the plan added cases
S1 to S3. The table keeps each finding with its failing case, the fix, and the bench, row or test
that covers it. "Open" means the covering row is listed in ``signoff/pending``. Every figure is from
schematic simulation.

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
     - Every row at ss_cold, all met. Row ``integrator_headroom`` (bench ``integrator``) shows every
       device of ``gm`` and ``load`` saturated with 50 mV of peak swing at ss_cold; it is open at tt,
       ss_hot and ff_cold, 20 to 30 mV short.
   * - R2
     - high
     - A pfet diode in the tuning path leaves a 0.3 V window at ss_cold, so the VCO tops out near
       10 MHz.
     - No pfet diode on ``vtune``. The converter in ``tune`` subtracts a degenerated nfet current
       from a fixed 70 uA and mirrors the rest into every tuned tail.
     - ``range_high`` and ``range_low`` (bench ``range``), met at every corner; ``mismatch_lock``,
       met in all 32 samples.
   * - R3
     - high
     - Integrator DC gain of 15 to 30 moves the filter's cutoff but not the VCO's frequency.
     - Cascodes on both sides of the output. One integrator shows A0 of 43 to 50 dB and an excess
       phase of 0.1 to 0.2 deg at 10 MHz over the corners. The residual ratio is corrected in the
       capacitors by ``cs`` in ``estal``.
     - ``cutoff`` at every corner, open at ss_hot (9.39 MHz); ``integrator_gain`` and
       ``integrator_phase``, open at ss_hot (and the phase at ff_cold); ``tuned`` prints ``fc_ratio``.
   * - R4
     - high
     - ``.ac`` and ``.noise`` ignore ``.ic``, so a filter bench with the loop in it runs with
       ``vtune`` at a rail.
     - ``tuned`` and ``noise`` lock the whole circuit by transient, then take their .ac and .noise
       operating point from a 1 us ``optran`` started at the lock value (``.ic``) in the same run and
       mismatch draw. ``tuned`` prints ``vtune_ac`` beside ``vtune_lock``. Under mismatch the VCO can
       start in the ``optran`` and move ``vtune``, so the cutoff and attenuation rows come from tones
       on the locked transient, and the .ac cutoff is printed apart (``doc/failures.rst``, entry 11).
     - ``cutoff``, ``attenuation`` (met at every corner), ``noise`` (open, 437 uVrms at tt),
       ``mismatch_cutoff`` (met at ss_cold, open at ss_hot).
   * - R5
     - high
     - Kvco spread and a depleting MOS C1 cut the loop's phase margin to 35 to 44 deg.
     - C1 is MIM. The ``loop`` bench takes Kvco and Icp from transistor runs and the filter impedance
       from ``.ac``.
     - ``loop_pm`` (bench ``loop``), met at every corner, 47 deg at ff_cold where Kvco is
       31 MHz/V against 6 MHz/V at ss_hot.
   * - R6
     - medium
     - ``en`` releases pump and preset together, so ``vtune`` runs to a rail while the VCO starts.
     - The PFD is held in reset until the slicer has given 4 edges. Both loop-filter nodes are
       preset to ``vpre``, whose replica is three times the converter so that it charges 83 pF
       within a microsecond. A delayed differential kick starts the VCO.
     - ``startup`` and ``lock_time`` (bench ``system``), met at every corner.
   * - R7
     - medium
     - A cutoff from the ratio of two tones assumes an ideal skirt and reads up to 5% off.
     - ``fc_from_tones`` interpolates the -3.01 dB crossing among tones on both sides of 10 MHz on a
       coherent window.
     - ``function_tt`` (met), ``function`` (open at ss_hot); pytest
       ``test_lossy_ladder_cutoff_from_ac`` and ``test_lossy_ladder_cutoff_from_tones``.
   * - R8
     - medium
     - The planned per-run caps add to more than the 30 minutes of CI.
     - One lock per run. ``.ci/run`` prints each configuration's wall time.
     - ``.ci/run`` prints the wall time of each configuration. A ``tuned`` run takes about 4
       minutes of one core against the planned 2.5.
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
     - Not drawn yet: listed in ``signoff/pending``.
   * - S3
     - medium
     - A mismatch sample whose VCO never starts keeps ``vtune`` flat at ``vpre`` and would read as
       locked.
     - ``locked`` needs equal reference and VCO edge counts and a steady phase over the last 2 us.
     - ``mismatch_lock``, met in all 32 samples; pytest ``test_not_locked`` (a flat VCO clock gives 0).
