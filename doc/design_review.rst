Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and
the plan. They worked concrete cases through it by hand and ran no simulation. A second
review of the plan added cases 9 to 12, and the next cases 13 to 19. Cases 20 to 22 come from a
review of a proposed change to the controller's sequence, which was not built, and cases 24 to
29 from a review of a PSM exit on a run of fires, also not built. A later form of both, a run exit
with quarter windows, was built after case 30, and its review gave cases 31 to 36. The fixes are in the circuits,
the controller and the benches. Each row names the bench, figure or record that covers it, and the last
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
       three corners. The packet table for each code is in ``doc/packets.md``.
   * - 3
     - A low force applied on the up-shifter latch releases itself or loses to the
       shifter's pull-down, so the segments arrive 35 to 45 ns late and the slow-corner
       undershoot passes 180 mV.
     - serious
     - The start-up and low forces act in ``golds_drv`` after the shifters (the FORCE
       input of every driver) and are released only on the unforced shifted code.
     - ``step.undershoot_mv`` at slow, and the ``golds_upls`` bench at the crossings
       (``doc/crossings.md``).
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
       psm --corner slow``). The controller bench around the model
       (``tests/rtl/golds_ctrl_model_tb.sv``, ``logic.failures``) holds a load at each band
       edge and checks that the code changes at most once, and checks PSM entry below
       0.25 mA.
   * - 5
     - The kept-on segment gave 7 to 15 pC per fire, so the bottom plate took most of the
       input at 0.1 mA at slow.
     - serious
     - The kept-on segment is sized for at least 10 pC per phase at slow and at most
       60 pC at fast, with a bottom-plate load of 1% of Cfly. A segment of 44 um of S1 in
       place of 32 um, tried later for PSM efficiency, made step recovery at fast miss its
       limit and was taken back (``doc/failures/kept_on_segment.md``).
     - ``psm.eff_pct`` at three corners. Fast missed 30% until the comparators and the
       clock path were cut down; ``doc/psm_efficiency.md`` splits the input current by block
       and records the attempts.
   * - 6
     - About 1,400 BSIM4 transistors at 20 MHz cost 50 to 150 CPU s per simulated us.
     - serious
     - Start at code 2 with multi-step moves, measure CPU time, and above 60 s per us run
       the controller through d_cosim in the dynamics benches.
     - ``doc/cpu.md`` holds the cost of every run from one clean-clone run of ``.ci/run``,
       the levers that were measured and the CI wall time. The dynamics benches use d_cosim
       with the RTL, whose input bridge now counts each clock edge once (case 13).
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
     - ``model.gain_0m3_pts`` (stretch) at three corners. It reads about -10 points, as
       this case foresaw, and ``make segmentation`` records -9.0 points on transistors at
       tt (``doc/segmentation.md``). Listed as ``segmentation_gain`` in ``signoff/pending``.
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
   * - 13
     - The input bridge of the controller's RTL switched at 0.55 and 0.65 V. A time point
       between the two gives an unknown value, and Icarus takes both 0 to x and x to 1 as
       rising edges, so a 2 ns clock edge stepped at 50 ps was counted twice and the windows
       closed after 58 to 63 decisions.
     - serious
     - One threshold at 0.6 V (``in_low = in_high``).
     - ``tests/test_bridge.py`` counts 32 clock edges of 2 ns at a 50 ps step through the
       benches' own bridge model, and checks that the same deck with the two thresholds
       miscounts. The tt step bench was run once with the controller's transistor netlist
       and compared with the RTL run (``doc/cpu.md``).
   * - 14
     - The RTL bridges drove SEG, PSM and CODE at a fixed 1.2 V, so no dynamics bench drove
       ``golds_upls`` at the real VOUT, which is 1.14 V at the tt undershoot and 0 to 1.15 V
       during wake-up.
     - moderate
     - Every output of the RTL controller is driven through a ``sky130_fd_sc_hd__buf_1``
       powered from VOUT.
     - ``wake.wake_us``, ``step.undershoot_mv`` and ``step.recover_us`` at three corners.
   * - 15
     - ``eff_1m8`` took whole clock periods, whose ends can differ by tens of mV on Cout. At
       fast that read 62.4% where the span between phase-1 fires at equal VOUT read 63.3%.
     - moderate
     - The efficiency span runs between phase-1 fires at equal VOUT, as in ``psm``.
     - ``tests/test_post.py`` feeds the post a waveform whose span of whole clock periods
       reads about 4% high; ``eff_1m8.cycle_mismatch_mv`` is printed.
   * - 16
     - The step at fast started from code 1, not PSM, with 28 mV of undershoot, so the worst
       case was not run there.
     - serious
     - The step comes at 5.5 us, at least 1.2 us after PSM entry at every corner with the
       present window timing, and the post fails unless PSM holds over the microsecond before
       the step, which is also the reference for the undershoot.
     - ``tests/test_post.py`` (a step from code 1 or 2, or from PSM entered 0.6 us before,
       fails); ``step.code_before`` at three corners.
   * - 17
     - After a low decision code 5 holds for a whole window, and at 1.8 mA its packets keep
       VOUT outside 3% until the window closes, so recovery is 1.9 us against 2 us at tt.
     - serious
     - After a forced exit code 5 holds only for quarter windows of 16 decisions (case 30).
     - ``step.recover_us`` at three corners.
   * - 18
     - While charge flows in phase 2 the bottom plate CB goes below ground by about
       (Vfly - VOUT) R4/(R3 + R4): -0.77 V in the forced start-up at tt and -0.43 V at code 5
       at fast and 3 mA, where the n+ drains on CB inject into the substrate.
     - serious
     - Not fixed. Three sizings were tried (``doc/failures/bottom_plate.md``): a stronger S4
       made the packets larger and cost 4.6 points of efficiency at fast, and leaving S3 out of
       the start-up force slowed the wake-up. The drawn stage puts a grounded p+ ring and an
       n-well ring on VIN round S2 and S4. Listed as ``bottom_plate`` in ``signoff/pending``.
     - ``wake.cb_min_v``, ``wake.cb_min_settled_v``, ``step.cb_min_v`` and
       ``step.cb_min_settled_v`` at three corners; ``tests/test_post.py``.
   * - 19
     - The bias bench enabled the block at a fixed VIN only. A VIN ramp with EN high is the
       row's second case, and the start-up node had no discharge path, so a second ramp might
       not start the bias again. At slow the first version took 2.96 us after a ramp
       (``doc/failures/bias_vin_ramp.md``).
     - moderate
     - The kick's sense input is skewed and the ready node is cleared while the kick runs.
     - ``bias.start_us`` over two enables and two 10 us VIN ramps with EN high, at three
       corners; ``tests/test_post.py``.
   * - 20
     - Proposed short first window after a low (32 decisions, count doubled): at tt a 0.1 to
       1.8 mA step gives 9 fires, doubled to 18, above DOWN_5, so code 5 holds for a short
       and a long window and recovery takes about 2.5 us.
     - serious
     - Built later as quarter windows (case 30). Each starts at the first quiet decision, is
       read as a full window of four times its count and can step code 5 down.
     - Icarus cases of 3, 6, 8 and 16 fires in a quarter (``tests/rtl/golds_ctrl_tb.sv``).
   * - 21
     - The code-5 thresholds assume CAP_5 = 6000 uA. The review took the plan's figure of 40
       to 50 mV of VOUT rise per code-5 fire at 1.8 mA, about 10 mA of capacity, and found
       that a window after a low then counts too few fires and can land on a code that
       carries less than the load. The tt step run shows about 32 mV a fire within 25 ns
       (about 190 pC, or 7.6 mA), so the gap is smaller than the review assumed.
     - moderate
     - The code-5 capacity at tt on 4.5 nF comes from the packet table, and DOWN_5 and the
       code-5 band edges follow from it.
     - ``doc/packets.md`` (``make packets``); ``step.code_settle_us`` at three corners.
   * - 22
     - A low decision on the edge at which the controller leaves reset could be lost, so the
       force would never drop and six segments would run under a PSM code.
     - moderate
     - Already in the design (case 9): the held force request is the controller's ``low``
       input, so it is still high when the controller leaves reset.
     - The Icarus test in ``tests/rtl`` holds ``low`` across the release of reset and expects
       code 5 on the third edge after it.
   * - 23
     - At fast and 3.3 V with 1.8 mA, code 4 counted about 40 fires a window, above UP_4 = 39,
       and code 5 about 18, below DOWN_5 = 20, so the code cycled between 4 and 5
       (``doc/failures/eff_limit_cycle.md``).
     - serious
     - CAP_4 from 3360 to 3100 uA, so that UP_4 is 42 and DOWN_4 is 29, with code 4
       counting 31 fires at slow and 34 at tt.
     - ``eff_1m8`` at three corners, whose post fails unless one code holds for the last
       1.2 us of the run.

Review of the built design
--------------------------

A review of the landed netlists, benches and documents, after the specification was first
met, found cases 9 to 13 of its own numbering. Cases 10 and 11 are not built and are listed
in ``signoff/pending``; the CLK and VREF power of case 12 is printed beside the PSM figure. Cases 9
and 13 are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - EN tied to VIN: ENA rises with VIN, so the flops of ``golds_start`` get no reset at
       power-up. With the start-up flop set and the hold flop clear (``.ic``, VIN and EN steady
       at tt) VOUT stayed at 0 V for 8 us. The held low force latch has the same gap: set at
       power-up, it keeps every segment forced.
     - serious
     - Both flops and the latch are cleared by ENA and RDY together, and RDY starts low after
       every VIN ramp. On a VIN ramp the bias reports RDY near 1.5 V, before the comparators
       decide, so HOLD also waits for a copy of the preamp's input device to conduct a bias
       unit, which it does from 2.35 to 2.64 V of VIN across the corners
       (``doc/failures/power_up_state.md``).
     - ``start_power_states`` (eight states) and ``start_power_ramp`` (10 us ramp) at three
       corners in ``signoff/blocks.toml``; ``vin_ramp_wake`` at slow in ``signoff/golds.toml``.
   * - 13
     - CB falls to -0.80, -0.85 and -0.72 V at tt, slow and fast in the forced start and to
       -0.34 V after a 1.5 us clock stop and restart, so the n+ drains on it conduct to the
       substrate.
     - serious
     - Not built. Limit what one phase moves while Vfly - VOUT is large, every segment still
       on; listed as ``bottom_plate`` in ``signoff/pending``.
     - ``cb_min_v`` and ``cb_min_settled_v`` of the wake and step benches at three corners; a
       clock-stop run is not built.

A first user's command was checked the same way: on a clean clone with an empty HOME, ``make
proof`` once stopped after 5 s because it did not build the stage layout that
``signoff/golds.toml`` reads. The target now builds the packages, the stage layout and the
routed controller first, and took 946 s at commit fa8e1b9 (README).

Review of the routed controller
-------------------------------

A later review read the changes that put the routed controller into the converter benches
(the netlist writer, the decks that stop once their figure is taken, the planted faults, the
band-edge search and the pending list). Its cases are numbered as that review numbered them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - PSM efficiency was met with the unplaced controller netlist (34.4, 33.6 and 30.04%
       at tt, slow and fast) and read 31.59, 30.33 and 28.73% with the routed one, and the
       row had been moved to the pending list, so CI passed on a missed row that had been
       met.
     - serious
     - Not met. The clock tree is built without insertion delay or dummy loads (9
       ``clkbuf_2``, ``doc/flow.md``), and a kept-on segment of 44 um of S1 in place of 32 um
       raised PSM efficiency to 35.14, 34.82 and 30.32% at tt, slow and fast, but made step
       recovery at fast miss its limit (2.51 us against 2 us) and was taken back
       (``doc/failures/kept_on_segment.md``). The row stays in ``signoff/pending`` with the
       figures of the final clean-clone run; the levers left change the VIN-side control or
       the controller's sequence after a low, each a change of the architecture.
     - ``psm.eff_pct`` at three corners.
   * - 15
     - The kit's cell netlists give w and l alone, so every transistor of the routed
       controller had no drain or source junction and its charge from VOUT read low.
     - serious
     - Each kit-cell transistor gets ad, as, pd and ps from a per-diffusion rule in
       ``flow/write_spice.py`` (0.29 um beyond the gate, as in the project's own cells),
       tested in ``tests/test_write_routed.py``.
     - ``make ctrl-spice CTRL_NETLIST=build/golds_ctrl_routed.sp`` against the RTL's codes
       (no failure once the deck reads each code 15 ns after its edge, ``doc/flow.md``);
       ``noload``, ``psm``, ``eff_1m8`` and ``model`` at three corners.
   * - 16
     - The eff_1m8 and model decks stopped once the code had held 1.2 us, less than one
       64-decision window (1.6 us), so a figure could be taken on a code that the next
       window end reverses. The 3 mA regulation span of 2 us covered 1.25 windows.
     - moderate
     - Both decks save WEND and run on until two window ends after the code's last change
       have kept it (``benches/held_code.spi``); the post measures over whole phase-1 cycles
       that span those two window ends and fails when the run holds fewer
       (``kept_span`` in ``golds/post.py``). The regulation mean is taken between the first
       and last window end after its start, so it covers whole windows.
     - ``eff_1m8`` and ``regulation`` posts at three corners.
   * - 17
     - Both planted circuit faults were aimed at block benches, so no circuit fault moved a
       figure of the model.
     - moderate
     - A slip in the bottom-plate wire load of ``golds_core`` (20 pF in place of 5 pF,
       ``tests/faults/bottom_plate_estimate.patch``), which the model's stage resistance, fire
       charge and bottom-plate runs read, is aimed at ``model_efficiency_1m8``, a row of
       ``signoff/golds.toml`` that holds the specification's 1.8 mA limit on the model's own
       figure. The ``model_fit`` bench runs the block runs, fit and sweep without the transistor
       run, so the fault reruns about 5 minutes of decks at each corner
       (``doc/model_fit.md``).
     - The fault group of ``signoff run signoff/golds.toml`` (``model_fit`` at three corners on
       the patched copy); in the clean-clone run at commit 38afb61 the slip read 53.35, 60.54
       and 47.46% at tt, slow and fast against 52%, caught at fast.
   * - 18
     - The model's band-edge search found no hysteresis at any band edge of any corner:
       codes 4 and 5 alternate from 2,880 to 3,000 uA at fast, the top of the load range.
     - serious
     - Not built. Thresholds and hysteresis from each corner's fitted plant, and the search
       as a row that allows no alternating run.
     - ``make model-edges`` (``doc/band_edges.md``), outside CI; listed as
       ``review_10_hysteresis_plant`` in ``signoff/pending``.

Review of a PSM exit on a run of fires
--------------------------------------

A proposed change would bring the 44 um kept-on segment back (CAP_PSM 1130 uA, so UP_0 is 15)
and leave PSM for code 5 once six decisions in a row have fired, as a low decision does in
the controller but without the analog force. The aim was to keep the PSM efficiency of the
larger packet while the run, not the slow sag to the low threshold, ends PSM after a step.
One reviewer read only the specification and the changed plan and worked the cases by hand.
The change was not built, because case 24 leaves step recovery within 0.1 us of its limit and
case 26 leaves no margin on PSM efficiency at fast.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - After a 0.1 to 1.8 mA step the run is seen after about 150 ns, but code 5 then holds
       a whole 64-decision window, and each pair of code-5 fires (33 mV a fire at tt, 42 mV
       at fast) lifts VOUT out of the 3% band until that window ends. Recovery would be 1.85
       to 1.9 us against 2 us.
     - moderate
     - Not built with this segment. The quarter windows of case 30 end the code-5 hold after
       any forced exit.
     - ``step.recover_us`` at three corners, with the step placed at several points of the
       ripple and of the window.
   * - 25
     - Loads that PSM can carry also give long runs: 0.9 mA at tt is 0.8 of CAP_PSM and
       gives runs of about nine, so PSM would leave for code 5 where the window end would
       have chosen code 2, and VOUT would overshoot the band about five times a window.
     - moderate
     - Not built. The run exit of case 30 goes to code 5, because the proof row asks for six
       segments after the load returns, and its first quarter steps the code down.
     - Steps from 0.1 mA to 0.5, 0.9 and 1.2 mA at three corners.
   * - 26
     - PSM efficiency at fast would be 30.3% against 30%. A run counter clocked on every
       decision draws 1 to 2 uW from VOUT, 3 to 6 uW from VIN, which takes the figure to
       29.8 to 30.1%.
     - serious
     - The run counter of case 30 is clocked only on a PSM fire or a nonzero count. The fixed
       charge of a fire is unchanged, and PSM efficiency stays in ``signoff/pending``.
     - ``psm.eff_pct`` at three corners with the counter in the transistor controller.
   * - 27
     - A step from 0.25 to 1.8 mA that lands a few decisions before a PSM window ends: the
       count reaches UP_0, PSM goes to code 1, the code change clears the run and code 1 has
       no run exit, so the low decision comes about 15 decisions later and recovery is about
       2.05 us at tt and 2.4 us at fast.
     - moderate
     - Not built. In case 30 a run exit has priority over a window end on its own edge, but a
       window that ends first moves the code by its count, and a low from that code is
       followed by quarter windows.
     - An Icarus case of a run across a window end at UP_0 - 1 fires; the step bench from
       0.25 mA.
   * - 28
     - The plan drops the analog force on a run exit without a reason and leaves the run
       count at reset, fires during the shifter delay and a low decision just after a run
       exit undefined. The one or two decisions at PSM width cost about 7 mV at tt.
     - minor
     - In case 30 the run exit has no force, and its six segments arrive through the shifters
       one decision later. Reset clears the run count, and a low after a run exit restarts the
       quarters.
     - The step bench with and without the force; Icarus cases of reset and of a run
       followed by a low decision.
   * - 29
     - With a 4 um segment 1, PSM and code 1 differ by 9% in capacity and their hysteresis
       is about one fire event (PSM leaves at 265 uA, code 1 returns at 227 uA at tt).
     - minor
     - Does not arise. Segment 1 stays at 16 um beside the 32 um kept-on segment.
     - The model's band-edge search at each corner and a slow ramp from 0.2 to 0.3 mA and
       back.

The reviewer found that steady PSM at light load would not exit falsely: UP_0 limits the
fire fraction to 15 of 64 decisions, so runs stay at two (three or four with two edges of
decision lag), and a limit cycle between PSM and code 5 would need a load above 0.7 CAP_PSM
in PSM and below 0.24 CAP_PSM at code 5.

Step recovery across VIN and temperature
----------------------------------------

The step rows hold over the whole supply and temperature range, so the step bench also runs at
3.6 V and -20 C with tt and ff devices (``step_recovery_cold`` and the rows beside it in
``signoff/golds.toml``; ``doc/failures/step_recovery_cold.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - 1.8 mA step at 3.6 V, -20 C: PSM lasts until the late low trip, then code 5 holds a
       window (recovery 2.30 us at tt).
     - serious
     - Run exit after 15 PSM fires. Quarter windows after a forced exit.
     - ``step_recovery_cold`` rows.

Review of the run exit and quarter windows
------------------------------------------

One reviewer read only the specification and the changed plan (a run of six PSM fires leaves
PSM for code 5 without the analog force, and after any forced exit up to four windows of 16
decisions, each read as a full window of four times its count, can step code 5 down) and worked
the cases by hand. The fixes of cases 31, 33, 34 and 35 were built before the first transistor run. The
first clean-clone run then showed that a run of six was too short: the 120 pC load pulse of the
no-load bench gave six fires in a row at tt and a run exit, and code 5 overshot the band. The run
is now 15 fires, above what such a pulse takes at tt and slow
(``doc/failures/step_recovery_cold.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 31
     - A step from 0.1 to 0.75 mA at tt: runs of about 14 fires give a run exit, the code-5
       pair lifts VOUT about 76 mV, the first quarter counts no fire and returns to PSM, and
       the cycle repeats every 0.6 us, for loads of about 0.68 to 0.84 mA at tt and 0.95 to
       1.13 mA at fast.
     - serious
     - A quarter never steps below code 1. PSM is entered from a full window alone.
     - Icarus case of a quiet quarter that lands on code 1. The model bench's steps from
       0.1 mA to 0.5 to 1.2 mA, whose plant fires without decision lag and so cannot show
       the pair. ``make step-crossings`` steps to 0.8 mA at tt and 1 mA at fast.
   * - 32
     - At tt the sixth fire comes near 1.167 V and the segments arrive one decision later
       near 1.162 V, below the 1.164 V the controller is said to work down to. The RTL runs
       do not model the controller's supply.
     - moderate
     - None in the logic. The low decision's exit already relies on the controller's code-5
       output at and below the low trip, and the run exit leaves PSM earlier, so VOUT falls
       less far than it did before the change.
     - The lowest VOUT of the step runs (``step.undershoot_mv``). The routed netlist below
       1.28 V, where no library is timed, was not simulated.
   * - 33
     - Counter widths were not given. A quarter can count 16 of 16 fires and a full window
       64 of 64, and a narrower count would wrap to zero and enter PSM at full load.
     - moderate
     - The count is 7 bits. It reaches 64 in a full window and 16 in a quarter, which a
       table of its own reads for code 5.
     - Icarus cases of 16 of 16 fires in a quarter and 64 of 64 at code 5, both holding
       code 5.
   * - 34
     - An unreset run counter would start unknown, hold its gated clock's enable unknown and
       make the code unknown at the first PSM entry.
     - minor
     - The run count and the quarter count reset with the other flops.
     - The reset test's monitor of unknown outputs runs through PSM entry and two run exits
       (``reset_unknowns = 0``).
   * - 35
     - WEND would rise on an edge where a run exit discards a closing PSM window, so a bench
       waiting for two window ends would count it.
     - minor
     - WEND marks the close of a full window, or of the fourth quarter, which ends 64
       decisions as a full window does, with no forced exit on its edge. The first three
       quarters raise no WEND.
     - Icarus cases of a run exit on the closing decision of a PSM window and of the fourth
       quarter's WEND.
   * - 36
     - On the 1.8 mA step at tt the run exit comes before the low trip, so the proof run no
       longer shows the low comparator leaving PSM.
     - minor
     - Both exits go to all six segments. The low decision still leaves PSM first where the
       step is large against the kept-on segment.
     - The model bench's step to 3 mA, which leaves PSM on the low decision with six
       segments forced. The proof row at tt.
