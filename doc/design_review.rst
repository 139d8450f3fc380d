Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and
the plan. They worked concrete cases through it by hand and ran no simulation. A second
review of the plan added cases 9 to 12. The fixes are in the circuits, the controller and
the benches. Each row names the bench, figure or record that covers it, and the last
column says where that stands now. Where a row names a record that is not written yet,
the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With one decision per 50 ns, one skipped period at 1.8 mA drops VOUT by about
       60 mV, past the gap to the low trip. False low decisions set code 5 and the code
       never settles.
     - serious
     - Decisions on both clock edges, one phase per fire, and Cout of 3 nF, so that one
       skip at 3 mA drops 28 mV at cap low.
     - ``eff_1m8`` and ``regulation`` print ``low_count``, the low decisions in steady
       state, beside their figures; ``step.code_settle_us`` at three corners.
   * - 2
     - Code 5 packets of 170 to 300 mV. Starting at code 5 and stepping one code per
       window keeps VOUT outside 3% for 4.5 to 6 us.
     - serious
     - Net rise per fire below 40 mV and skip drop below 30 mV where a row's load
       settles. Reset at code 2 and multi-step moves at a window end.
     - ``wake.wake_us``, ``step.recover_us`` and ``regulation.vout_mean_v`` at 3 mA, at
       three corners. The packet table for each code is not written yet and is listed as
       ``packet_table`` in ``signoff/pending``.
   * - 3
     - A low force applied on the up-shifter latch releases itself or loses to the
       shifter's pull-down, so the segments arrive 35 to 45 ns late and the slow-corner
       undershoot passes 180 mV.
     - serious
     - The start-up and low forces act in ``golds_drv`` after the shifters (the FORCE
       input of every driver) and are released only on the unforced shifted code.
     - ``step.undershoot_mv`` at slow. The ``golds_upls`` bench at the crossings is not
       built yet and is listed in ``signoff/pending``.
   * - 4
     - One UP and DOWN pair across the capacity ladder either cycles between two codes or
       never enters PSM at 0.1 mA at slow.
     - serious
     - Thresholds for each code, derived from the capacity of each code with two counts
       of hysteresis; the RTL refuses to elaborate when the hysteresis rule fails.
     - ``psm`` fails when the controller does not reach PSM; the Icarus test steps the
       code both ways. At slow the psm run first stayed at code 1, because the
       controller's clock was a 1 ns pulse there (``doc/failures/dclk_pulse.md``); with the
       clock taken from EVAL it reported PSM from 4.30 us (``signoff sim signoff/golds.toml
       psm --corner slow``). The logic bench around the model comes later.
   * - 5
     - The kept-on segment gave 7 to 15 pC per fire, so the bottom plate took most of the
       input at 0.1 mA at slow.
     - serious
     - The kept-on segment is sized for at least 10 pC per phase at slow and at most
       60 pC at fast, with a bottom-plate load of 1% of Cfly.
     - ``psm.eff_pct`` at three corners. Fast misses 30% and is listed in
       ``signoff/pending``; ``doc/psm_efficiency.md`` splits its input current by block.
   * - 6
     - About 1,400 BSIM4 transistors at 20 MHz cost 50 to 150 CPU s per simulated us.
     - serious
     - Start at code 2 with multi-step moves, measure CPU time, and above 60 s per us run
       the controller through d_cosim in the dynamics benches.
     - ``doc/cpu.md`` records the CPU s per simulated us at tt with the controller's RTL
       through d_cosim and with its transistor netlist, the solver settings, and the CI
       wall time. The dynamics benches use d_cosim with the RTL, which can pass a clock edge
       twice; that is listed in ``signoff/pending``.
   * - 7
     - In PSM with the window counter gated, 0.3 mA holds VOUT below the band for good.
     - moderate
     - The fire counter keeps counting in PSM, and a window of at least UP_0 leaves PSM
       for code 1.
     - The Icarus test in ``tests/rtl`` counts through PSM windows of 19 fires, which
       hold PSM, and 20 fires, which leave for code 1.
   * - 8
     - Under pulse skipping a narrow code needs more fires, so the stretch gain at 0.3 mA
       may fail.
     - moderate
     - No change. The model reports the gain whatever its sign.
     - ``model.gain_0m3_pts`` (stretch), once the model exists.
   * - 9
     - A low decision that a controller still in reset misses leaves all six segments
       forced, and PSM later runs with six segments.
     - serious
     - The held force request, not the single decision, is the controller's ``low``
       input, so the controller sets code 5 once it leaves reset and the force then
       releases.
     - ``regulation`` at 3 mA starts from enable into load. The Icarus test in
       ``tests/rtl`` holds ``low`` across the release of reset and expects code 5 on the
       third edge after it.
   * - 10
     - After a power-down that follows a fire, the decision latch still says "fire", and
       every edge fires with six segments forced until the bias is ready.
     - serious
     - Both decision latches are held at "skip" and "not low" from EN low until the bias
       is ready, released just after a decision; every flop in ``golds_start`` and
       ``golds_phase`` clears its master too.
     - ``wake`` enables twice. The second enable follows a power-down taken in the middle
       of a half period at 1 mA, and ``wake.wake_us`` is the later of the two wake-ups.
   * - 11
     - After a step from PSM, code 5 counts the first window's PSM fires and stays for
       another window, so VOUT is outside 3% for 3.2 us.
     - serious
     - The count and the window restart at the first quiet decision after a low.
     - ``step.recover_us`` at three corners. The step bench prints ``window_age_ns``, the
       time from the last window end to the step, so that the step can be placed just after
       a window start. It is applied at one fixed time at every corner.
   * - 12
     - No-load and PSM input current read low when Cout supplies part of the run.
     - serious
     - The start-up excess is drained by a 1 mA load, and input current and efficiency
       are averaged between phase-1 fires at equal VOUT, over whole two-fire cycles.
     - ``noload.iin_ua``, ``psm.eff_pct`` (both print ``cycle_mismatch_mv``). With no
       load a fire comes every few us, so the no-load drain ends with a short pulse that
       makes the stage fire at once, and the span runs between fires of either phase
       (``doc/failures/noload_window.md``).
