..
   ---------------------------------------------------------------------------
   design_review.rst  Faults found in the Andecap plan and their cover
   ---------------------------------------------------------------------------

=========================
Andecap design review
=========================

1 Method
========

The plan was read against the specification by reviewers who had no part in
it and who got only the two documents. Each worked concrete cases through
the plan by hand calculation or a small behavioural model, and reported only
faults it could show. No circuit was simulated in any review. The plan was
then fixed, and the test or run that covers each fault is named below with
its result once run. Results name the run (``signoff sim`` bench and corner)
and come from the schematic.

2 First review of the plan
==========================

The faults of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - DR1
     - A full flip settling within 2 ns lifts the rail by VDD/9 (about
       190 mV), more than the whole 126 mV that the 3 dB row allows.
     - serious
     - Series link S3 rate-limited to about 30 mA at slow, so one decision
       moves only part of the charge and the detector ends the dump.
     - ``array`` bench (rail step per decision, peak-to-peak against delay)
       and ``ringing`` (rail step across the first decision). See 8.
   * - DR2
     - An unlimited return to parallel droops the rail by 65 to 130 mV and
       retriggers the detector every 10 to 15 ns.
     - serious
     - Current-limited refill, then S1 and S2 ramped on slowly once each
       half is sensed full.
     - ``array`` (return droop after one pulse), ``ringing`` (late_toggles).
       See 8.
   * - DR3
     - With the pull-up referenced to the line's own supply, the line
       follows VDD by under 0.6 ps/mV, possibly with the wrong sign.
     - serious
     - Pull-up starved by pfet_01v8_lvt at VBP from a replica diode on
       VFILT, pull-down starved at VBN.
     - ``line`` bench at tt, slow and fast. See 8.
   * - DR4
     - A latency window of 2.5 to 4.5 ns lands the dump up to 1.2 ns late.
     - serious
     - Decisions on both clock edges (section 4), step at four phases.
     - ``ringing`` at four step phases.
   * - DR5
     - The constant line drives a latch clock and the variable line an input
       gate, a skew of 10 to 20 ps that moves V_SW by 10 to 20 mV.
     - serious
     - Every line output carries one latch clock and one input path, real
       or dummy. Law re-solved once the offset was measured.
     - ``codes`` (offset per code), ``comparator`` (flip skew).
   * - DR6
     - With a dynamic line current only, V_SW collapses when the clock stops.
     - moderate
     - Static 40 uA sink from VFILT through the replica diode.
     - ``startup`` (200 ns clock stop).
   * - DR7
     - A 50 ohm FORCE source sags the variable line in test mode, so trim
       lands 4 to 6 mV high.
     - moderate
     - Equal MIM decoupling after each line's supply select, and a 10 ohm
       FORCE source in every bench.
     - ``force_check`` (trim against a droop through the package in
       operation). See 8.
   * - DR8
     - 0.5 mV FORCE steps cannot resolve the lowest code steps, and a
       0.5 mV sweep of every code is too long.
     - moderate
     - The ``codes`` bench refines each threshold in 0.1 mV steps from 1 mV
       short of its 0.5 mV read (0.05 mV steps before the run's cost was
       cut, DR26; the rows need monotonic steps and 8 mV).
     - ``codes``, and ``timestep`` (codes 0 and 1 at two time steps).
       See 8.
   * - DR9
     - At ss, 1.62 V and -40 C both ends of S3 sit near mid-rail, where a
       standard-threshold switch barely conducts.
     - moderate
     - S3 as an LVT transmission gate, sized at slow.
     - ``array`` at slow (S3 peak current).
   * - DR10
     - Per-code sweeps for the model do not fit the CPU budget.
     - moderate
     - The model takes V_SW per code from R(code) times the line current
       plus one offset.
     - The model is not built yet and is pending.
   * - DR11
     - S2, S3 and S1 conducting together short VDD to VSS.
     - serious
     - Non-overlapping drivers gated by the other switches' gate nodes.
     - ``array`` (gap between the gate drives at each SW edge).

3 Second review of the plan
===========================

Two cases came from a second reading of the plan. Both held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - R2.1
     - A single-edge detector that meets 2.5 ns still dumps for two clocks:
       the rail recrosses 40 mV about 1.7 ns after the dump starts, the
       next decision comes later, and the ring ends near 1.5 dB.
     - serious
     - Both StrongARM latches in the base design, one on each clock edge,
       for set and reset. Lines shortened toward 0.5 ns.
     - ``ringing`` at tt (4 phases).
   * - R2.2
     - A preset VFILT lets the sweep meet a moving threshold, so trim can
       report 39 mV at a fast corner where the settled V_SW is 33 mV.
     - serious
     - No preset. After each code change FORCE is held at VDD for five
       filter time constants of that code, SW must read low, and a sweep
       that starts past the threshold restarts 10 mV nearer VDD.
     - ``trim`` and every threshold bench use this procedure.

4 Review of the both-edge revision
==================================

The change to decisions on both clock edges, the trim without preset and
the array's own drivers was reviewed in the same way. The findings are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - R3.1
     - The two latches have independent offsets. Between their thresholds
       SW toggles every nanosecond, and trim sets whichever latch decided
       last before the read.
     - serious
     - Each latch holds its own decision, and SW is the OR of the two, so
       the detector has one threshold, the lower.
     - ``comparator`` and ``trim`` samples.
   * - R3.2
     - After the latch, the path to the dump holds at least six gates, so
       1.8 ns from crossing to dump cannot be met at slow.
     - serious
     - Measured rather than assumed. SW to S3 on is 0.44 to 0.78 ns at fast
       and slow.
     - ``array`` (switch timing), ``ringing`` at slow (pending).
   * - R3.3
     - Two refill devices of 4.5 mA each droop the rail by 37 mV, and a
       return starting inside the first trough deepens it.
     - serious
     - The refill limit is for both halves together, and S1 and S2 ramp on
       only once their half is sensed full. The sum reaches 4.6 to 4.8 mA.
     - ``array`` (return peak current and droop).
   * - R3.4
     - Steps at 0, 0.5, 1.0 and 1.5 ns land on only two phases of the 1 ns
       decision grid.
     - serious
     - The four steps are placed at 0, 1.25, 0.5 and 1.75 ns, so they cover
       four grid phases and each latch leads twice.
     - ``ringing``.
   * - R3.5
     - Lines of 0.5 ns at 0.35 V of overdrive fall below 1.5 ps/mV.
     - moderate
     - Replica at about 0.3 V of overdrive and lines of 0.54 to 0.93 ns.
     - ``line`` at three corners. See 8.
   * - R3.6
     - A fixed 115 ns hold is five time constants only near code 22. At the
       top code the threshold reads up to 4 mV low.
     - moderate
     - The hold is five time constants at each code's expected resistance.
     - ``codes``.
   * - R3.7
     - The CPU table was not recomputed for the longer trim.
     - moderate
     - Measured rates and bench times are kept in the design notes.
     - Design notes, simulation cost.

5 Review of the latency revision
================================

The first cut missed the ringing row by latency. The plan was revised with
a doubled clock, shorter lines, a fast supply path for the variable line,
one set-reset state written by every decision, an early dump output and a
metered series link, and was read again in the same way. The findings are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR12
     - A fixed short non-overlap on both edges pulls both halves back
       through about 5 ohm in 0.5 ns, drooping the rail by about 150 mV.
     - serious
     - The fixed non-overlap applies to the dump edge only. The return keeps
       the metered refill, and S1 and S2 close once each half is sensed
       full.
     - ``array`` with 0.5, 2 and 5 ns pulses and a second SW rise 5 ns into
       the return.
   * - DR13
     - Once the variable line lags by more than the shortest CLKD gap, a
       latch compares edges of different launches and clears SW in the
       deepest droop.
     - serious
     - Pull-up current floor, matched in both lines.
     - ``detector`` with VDD 50 to 300 mV below VFILT, ``line`` (lag
       against droop).
   * - DR14
     - A rail-driven link current spreads at least 1.5:1 over the corners
       against a 25 to 32 mA window.
     - serious
     - IBA from the filter's mirror meters the link and the refill.
     - ``array`` at tt, slow, fast, ss 1.98 V and ff 1.62 V.
   * - DR15
     - With every decision writing the state, SW chatters between the two
       latches' thresholds.
     - serious
     - Fast hysteresis in the detector, wider than the latches' spread.
     - ``offset`` (each latch's threshold per sample), ``comparator``
       (hysteresis).
   * - DR16
     - The first cut drifted +13 mV at 105 C with the code held.
     - serious
     - Base segment in high-resistance poly, re-measured with the new
       detector.
     - ``held`` at -40 and 105 C.
   * - DR17
     - Opening S2 takes about 0.6 ns at slow before S3 may close.
     - moderate
     - DUMP from the comparator starts opening S1 and S2 ahead of SW.
     - ``array`` at slow, ``ringing`` (latency from the 40 mV crossing to
       the link at half current).
   * - DR18
     - The doubled edge rate brings the quiescent current near 375 uA.
     - moderate
     - Every clocked node budgeted by C*V*f, total held to 360 uA.
     - ``idle``.
   * - DR19
     - A stopped clock freezes SW, and the array stays in series.
     - moderate
     - The set-reset state clears when no constant edge has come for about
       3 ns.
     - ``startup`` (clock stopped while SW is high, power-up with CLK held
       low).
   * - DR20
     - The bench table's CPU estimate had grown past CI's aim.
     - moderate
     - Measured bench times kept in the design notes.
     - Design notes, simulation cost.

6 Review of the built revision
==============================

The blocks as built depart from the revised plan in the delay line (two
half-lines with one starved ramp each, LVT starving devices, no pull-up
floor), in the filter (poly base segment, start-up assist) and in the
details of the comparator and array. That change was read in the same way
by a reviewer who had no part in it and got only the specification and a
description of the change. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - R4.1
     - One LVT starving device of 16 um2 sets each latch's edge in each
       line, so the pair gives about 4.9 mV of offset sigma against the
       4 mV row.
     - serious
     - A shared starving device of 64 um2 per line was tried and dropped,
       because its larger drain slowed the ramps past the narrow pulse
       (traverse 405 and 516 ps at tt). Not fixed.
     - ``offset`` over 20 samples, row offset_sigma (section 8).
   * - R4.2
     - The two half-lines have their own starving devices, so the two
       latches' thresholds differ. A read that always follows one latch
       would trim the other one off its target.
     - serious
     - The read is a sticky capture over each 4 ns FORCE step, which
       holds four decisions of each latch, so SW counts as set once either
       latch sets. The offset bench prints each latch's threshold.
     - ``offset``: 31.0 and 32.5 mV at tt, a spread of 1.5 mV.
   * - R4.3
     - The constant pin stays high only for the window margin and the
       reset path, 100 to 145 ps at slow and fast, against the 155 to
       300 ps that the comparator needs to write its state.
     - serious
     - Each starving device's drain is now precharged between ramps, which
       shortened the ramps (traverse 278 and 207 ps at tt, 492 and 368 ps
       at slow). A delayed reset was tried and dropped, because it left
       no time to clear the falling half-line in the narrow pulse.
     - ``detector`` sets SW at every corner and crossing, ``ringing``
       at slow (section 8).
   * - R4.4
     - The limiter's threshold rises with B1 through the body effect, so
       the link current falls during a dump and only its start is
       reported.
     - moderate
     - Not changed. The ringing runs measure its effect, and the model of
       the next stage must take the link current against B1.
     - ``ringing`` at three corners.

7 Review of the sign-off cost
=============================

The revised plan after the first drawing was reviewed in the same way. Its
faults DR21 to DR25 concern the detector's next revision and are listed
with it. DR26 concerns the sign-off run as it stands and is listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - DR26
     - A threshold read costs about a CPU minute on the extraction, so the
       trims alone (18 samples, the detector's own and seven more in other
       benches, six or seven sweeps each) exceed the run's budget of 160
       CPU minutes.
     - moderate
     - During the code search each sweep covers 37 to 43 mV and ends at
       SW's first rise, the hold after a code change lasts as long as that
       change needs (at least 30 ns), the code law is read to 0.1 mV, and
       seven of the eight ringing phases end 80 ns after the step.
     - CPU minutes of every bench at every corner from a whole run, and
       ``.ci/run`` pinned to two cores (design notes, section 9).

8 Results
=========

The results of the runs named above are listed below. Every figure comes
from the schematic, except the last runs of DR7, DR8, DR20 and DR26,
which are on the extracted detector at 759b656 and say so. DR1 to R3.7
were run on the first cut, DR12 to R4.4 on the latency revision.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Fault
     - Run and result
     - Verdict
   * - DR1
     - ``array`` at tt: 43.5 pC and 92 mV per 2 ns decision, 21 pC and 52 mV
       per 1 ns decision. ``ringing`` at tt: 34 to 44 mV across the first
       decision.
     - Metered, but the dump starts after the trough, so
       suppression_typical is not met (design notes, section 2).
   * - DR2
     - ``array``: refill peak 4.6 to 4.8 mA, droop 13 to 15 mV.
       ``ringing``: no SW toggle from 300 to 400 ns at any corner.
     - Held. The refill peak is up to 0.3 mA above the plan's 4.5 mA.
   * - DR3
     - ``line``: 2.42 and 1.57 ps/mV at tt, 5.31 and 4.68 at slow, 4.31
       and 1.69 at fast, rising and falling edges, all positive, variable
       line faster at rest.
     - Held. offset_sigma is still missed (6.95 mV), mostly from the
       starving devices' mismatch.
   * - DR4, R2.1, R3.4
     - ``ringing`` at four phases covering the 1 ns decision grid: SW 3.3
       to 4.1 ns after the step at tt.
     - Not met. Latency is the open fault.
   * - DR5
     - ``comparator``: flips at 2 to 4 ps at every corner. ``codes``: the
       detector's offset is about -9 mV at tt, and the law was re-solved
       for it (10.65 to 74.45 mV).
     - Partly held. code_span_high misses by 0.55 mV, and reads scatter by
       2 to 3 mV.
   * - DR6
     - ``startup``: no SW during the 200 ns clock stop, and none after the
       restart.
     - Held for the stop. The power-up part misses (125 to 144 ns).
   * - DR9
     - ``array`` at slow: S3 peak 27.0 mA.
     - Held.
   * - DR11
     - ``array``: gap between the gate drives 0.19 to 0.36 ns at SW rise
       and 0.86 to 1.93 ns at SW fall, positive at every corner.
     - Held.
   * - R2.2, R3.6
     - ``trim`` at three corners and six samples each: 36.5 to 47 mV.
     - The procedure runs as written. One fast sample lands at 47 mV.
   * - R3.1
     - Hold latch per StrongARM and SW as their OR, in the comparator.
     - Replaced in the revision by one set-reset state and a fast
       hysteresis, with each latch's threshold read per sample (DR15).
   * - R3.2, R3.3
     - ``array``: SW to S3 on 0.44 to 0.78 ns, refill sum 4.6 to 4.8 mA.
     - Measured. Both stay above the plan's budgets.
   * - DR12
     - ``array`` at tt, slow, fast, ss 1.98 V and ff 1.62 V: refill peak
       3.46 to 4.15 mA and droop 9.4 to 13.9 mV after a full flip; S1 and
       S2 closed 98 to 137 ns after release; at most 0.01 pC through S2, S3
       and S1 at either edge; a second rise 5 ns into the return moves 0.4
       to 5 pC with a refill peak of 3.3 to 3.9 mA.
     - Held.
   * - DR13
     - ``detector``: SW set and held from 50 to 300 mV below VFILT at tt,
       slow, fast and the four crossings. ``line``: the variable pulse is
       swallowed from 50 to 100 mV of droop at slow and from 200 mV at tt.
     - Held by the reset of each half-line in place of a current floor.
   * - DR14
     - ``array``: S3 at the start of a dump 25.05 to 31.7 mA over the five
       conditions and 25.1 to 31.7 mA at the crossings.
     - Held, at the edges of the window.
   * - DR15
     - ``comparator``: hysteresis 5.5 to 7.0 ps. ``offset``: the latches
       differ by 0 to 3.5 mV at the three corners, and by more than the
       hysteresis in some mismatch samples.
     - Not held in every sample. Row offset_sigma is pending.
   * - DR16
     - ``held``: 35.5 mV at -40 C and 44.5 mV at 105 C with the 27 C code.
     - Held on the schematic.
   * - DR17
     - ``array``: DUMP to S3 at half current 0.203 to 0.344 ns.
       ``ringing``: 1.00 to 1.83 ns from the 40 mV crossing to the link at
       half current over eight phases and three corners.
     - Held. The loop meets 3 dB at every corner.
   * - DR18
     - ``idle``: 391 uA at tt over 100 clock periods.
     - The row's 400 uA is met, the plan's 360 uA is not.
   * - DR19
     - ``startup``: a clock stopped with SW high clears it in 2.8 to 4.7
       ns, and a power-up with CLK held low never sets it.
     - Held.
   * - DR20
     - Design notes, section 7: 158 CPU minutes and 39.5 minutes on 8
       cores for the whole run, the codes bench alone about 31 minutes.
       With the detector extracted (design notes, section 8.6): 257 CPU
       minutes and 56.2 minutes for the macro's configuration, 31.7 CPU
       minutes and 27.8 minutes for the detector's, side by side. After
       the cut of DR26 (design notes, section 9): 104.7 CPU minutes of
       ngspice for both configurations.
     - Measured. Over CI's 30-minute aim on 8 cores before the cut; within
       the run's budget of 160 CPU minutes after it.
   * - DR7
     - ``force_check`` at tt: FORCE read 39.5 mV, a droop in operation of
       39.6 mV leaves SW low and one of 40.7 mV sets it.
     - Held on the schematic, 0.6 mV apart. On the extracted detector
       (``force_check`` at tt at 759b656) FORCE reads 40.0 mV at code 21,
       a droop in operation of 42.36 mV leaves SW low and one of 43.19 mV
       sets it: the read through FORCE lies 2.4 to 3.2 mV below the
       threshold in operation. Measured; no row judges it.
   * - DR8
     - ``timestep`` at tt: codes 0 and 1 move by 0.05 and 0 mV from a 20
       to a 10 ps step, and their step reads 0.50 and 0.55 mV.
     - Held at 20 ps. At 100 ps the reads were wrong by several mV. On the
       extracted detector (``timestep`` at tt at 759b656) codes 0 and 1
       move by -0.05 and +0.10 mV, one 0.1 mV read step, and their step
       reads 0.40 and 0.55 mV; held at 20 ps.
   * - DR26
     - ``bash .ci/run`` on two cores (``taskset -c 0,1``) on a clean clone
       of 759b656: 55.6 minutes and 106.2 CPU minutes, 104.7 of them in
       ngspice (285.7 CPU minutes at a677eb6); the largest bench at one
       corner is offset at tt, 15.6 CPU minutes. ``repeat`` at tt at
       759b656: 0.08 mV spread against 0.3 mV.
     - Held. Every row's definition, corner, sample and limit is as
       before.
   * - R4.1 to R4.4
     - See section 6.
     - R4.1 and R4.4 stay open.
   * - Code law view
     - ``codes_schematic`` at tt, wire loads from the extraction: 18.6
       to 82.3 mV, steps 0.3 to 10.1 mV; extracted 16.4 to 80.0 mV, law
       solved for both (design notes, section 12).
     - Span and monotonic held; code_step open.
   * - Low supply, hot
     - Ringing at twelve crossings of supply, temperature and process:
       2.17 and -0.14 dB at tt and ss, 1.62 V, 105 C; half-lines fill
       their CLKD windows (design notes, section 13).
     - Open after three sizing attempts.


9 Review of the two-pair revision
=================================

The first drawing's extraction missed the ringing row at slow, the
quiescent row and the offset row, and the plan was revised for the three
causes measured on it: two line pairs launched by CLK and a quarter-delayed
CLK in place of the XOR doubler, clean starved ramps, four arbiters writing
one NAND latch, a hysteresis current wider than the arbiters' spread, a
compact drawn core with wiring budgets, and a CPU budget for the sign-off
run. That plan was reviewed in the same way, and its faults DR21 to DR26
are listed below (DR26 also in section 7). The revision's blocks were then
built on the schematic with estimated wire loads (design notes, section
11); where they depart from the revised plan, the change was read by a
reviewer who had no part in it and got only the specification, the revised
plan and a description of the change. Those findings are R5.1 to R5.7. The
revision is not yet drawn, so no cover below is on an extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - DR21
     - At slow with the earlier slow budgets (gap 0.65 ns, traverse 0.5 ns,
       80 ps, actuation 0.7 ns), S3 of 25 to 32 mA, trimmed V_SW of 35 to
       45 mV and h of 10 mV, the estimate gives 2.45 to 3.73 dB.
     - serious
     - Every budget holds over the whole tolerance box; slow tightened to
       a gap of 0.6 ns, traverse 0.45 ns, 60 ps, 0.3 ns from the constant
       edge to SW and 0.6 ns of actuation.
     - ``ringing`` at slow with S3 and the trimmed V_SW beside it, and on
       the mismatch samples that trim nearest 35 and 45 mV at slow.
   * - DR22
     - An arbiter holds its set while its clock pin is high, so a reset
       from the next arbiter 0.5 ns later drives both latch inputs low and
       SW stays high; with CLK stopped while SW is high no clear can act.
     - serious
     - Each arbiter writes the latch through a pulse shorter than the
       shortest gap, and the clock-loss clear forces every arbiter into
       precharge as well as clearing the state.
     - ``comparator`` (a set then a reset at the shortest gap), and
       ``startup`` with CLK stopped high and low while the variable line
       sits 100 mV below VDD (SW low within 4 ns).
   * - DR23
     - A quarter delay made of gate delays spreads more than 2 to 1 over
       the corners, against the gap budget's 1.5 (d of 0.4 to 0.6 ns).
     - serious
     - DLY from stages starved from VBN, so d is C*V/I.
     - ``clock`` at tt, slow, fast and the four crossings.
   * - DR24
     - Four thresholds at 2.6 mV sigma spread beyond 10 mV in 3.3 % of
       samples; a hysteresis made as a load delay follows gate speed.
     - serious
     - h as a current from IBIAS taken from each variable ramp while SW
       is high, 8 to 12 mV at every corner; 2.2 mV per arbiter.
     - ``line`` (h per corner), and the offset bench with four thresholds,
       their spread and h per sample.
   * - DR25
     - A second 30 mA step 25 to 40 ns after the first meets an array
       that is empty and floating during its refill.
     - moderate
     - None in the circuit; the plan's refill arithmetic corrected, and
       sections that dump in turn recorded as the way past it.
     - ``second_step`` (second step 15 to 60 ns after the first, against
       the passive array under the same steps), outside CI.
   * - R5.1
     - With 42 uA of always-on starving current in each of eight
       half-lines, 427 uA in the comparator and at least 130 uA in the
       clock, the detector draws at least 893 uA at tt against the row's
       400 uA (reopens DR18).
     - serious
     - Each block held to its share; one starving device per pair of
       half-lines, whose current always charges an active ramp; the
       comparator's write pulse ended by the arbiter's own precharge.
     - ``idle`` on the revision.
   * - R5.2
     - The constant line's larger current through the filter resistance
       needs R of 108 to 174 ohm for 40 mV, which puts the filter's pole
       at 23 to 37 MHz against the plan's 8 to 15 MHz; the estimate loses
       up to 1.2 dB at tt and fast.
     - serious
     - Bring the constant line's current down (R5.1), then solve the code
       law and the pole again.
     - ``ramp`` and ``codes`` on the revision, and ``ringing``.
   * - R5.3
     - Constant edge to SW of 315 to 475 ps against 250 to 300 ps gives
       2.62 to 2.65 dB over the slow budget box in the estimate.
     - serious
     - Fewer gates after the decision, the four set and the four reset
       pulses merged before a two-input NAND latch.
     - ``comparator`` at every corner, ``ringing`` at slow.
   * - R5.4
     - With the hysteresis sink on the ramp node and the bypass taking the
       starving current after the trip, a tripped variable ramp falls back
       through the sense trip while SW is high, and the line output
       oscillates.
     - serious
     - The hysteresis current taken from the pair's starving drain, so
       it never discharges a tripped ramp.
     - ``line`` (h per corner, every output done inside its window).
   * - R5.5
     - The variable line's current through FORCE's 10 ohm tester source
       drops 1.7 to 3.7 mV between FORCE and the line during trim (reopens
       DR7).
     - moderate
     - Less line current (R5.1); the read through FORCE compared with
       the droop in operation.
     - ``force_check`` on the revision (not yet run).
   * - R5.6
     - With h as low as 8.2 mV and 2.2 mV per arbiter, the four
       thresholds spread past h in 3.8 % of samples; the lvt sense stage
       adds 0.8 to 2.2 mV to each pair (reopens DR24).
     - moderate
     - h held near 10 mV at every corner; a sense stage of at least
       1.4 um2 or standard threshold.
     - The offset bench with four thresholds and h per sample (not yet
       built).
   * - R5.7
     - CLK's duty passes straight into the gaps; at 40 % duty the shortest
       gap is 0.27 ns, under the write pulse, and the estimate at slow
       falls to 2.55 dB.
     - minor
     - CLK duty of 45 to 55 % stated in the datasheet's operating
       conditions.
     - Ringing and comparator benches at 45 and 55 % duty (not yet run).

The runs named above gave the results below, on the revision's schematic
with estimated wire loads (``signoff sim revision/revision.toml``, design
notes, section 11) unless marked.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Fault
     - Run and result
     - Verdict
   * - DR21
     - ``ringing`` at slow: 3.62 dB, trimmed at 40.0 mV (code 19), 1.93 ns
       from the 40 mV crossing to S3 at half current in the worst phase.
       The mismatch samples nearest 35 and 45 mV were not run.
     - Held at the nominal sample on the schematic; the samples and the
       extraction are open.
   * - DR22
     - ``comparator``: writes never overlap at tt and fast; at slow a
       reset's merged input is still low for 289 ps when the next set
       comes, and the later set wins. ``startup``: SW low 2.9 and 3.9 ns
       after the clock stops low and high at tt, 4.9 and 5.8 ns at slow,
       2.2 and 3.2 ns at fast.
     - Not held at slow.
   * - DR23
     - ``clock``: d of 0.48 to 0.53 ns and gaps of 0.53 ns or less at
       tt, slow, fast and the four crossings.
     - Held.
   * - DR24
     - ``line``: h of 8.9 to 11.9 mV over the corners and crossings. The
       offset bench with four thresholds per sample is not yet built.
     - h held; the spread per sample is open.
   * - DR25
     - ``second_step``: worst of four spacings 4.04, 3.00 and 5.27 dB at
       tt, slow and fast on the revision; 3.31, -3.14 and 4.64 dB on the
       first drawing's extraction (``second_step`` on
       signoff/andecap.toml).
     - Recorded; no row covers it.
   * - R5.1
     - ``idle``: 923 uA at tt.
     - Not held; row quiescent stays open.
   * - R5.2
     - ``codes`` at tt: 17.9 to 77.1 mV, steps 0.4 to 6.7 mV, after the
       law was solved again for the second cut's lines. The filter's pole
       was not measured, and ``startup`` now settles in 106 and 117 ns at
       tt and fast.
     - Law held at tt; the pole and the start-up are open.
   * - R5.3
     - ``comparator``: constant edge to SW 322 to 372 ps at tt, 449 to
       514 ps at slow, 262 to 301 ps at fast with the NAND latch.
       ``ringing`` at slow: 3.62 dB.
     - Budget not held; the loop still meets 3 dB on the schematic.
   * - R5.4
     - In the second cut the hysteresis current comes from the pair's
       starving drain, not from a ramp. ``line``: every output done
       within 466 ps of its launch at zero droop; an output with HYS high
       and the line's supply above the constant line's was not read on
       its own.
     - Removed by design, not measured directly.
   * - R5.5
     - Not run.
     - Open.
   * - R5.6
     - ``line``: h 8.9 to 11.9 mV; the sense trip's sigma 7.7 mV over 40
       samples at tt (outside signoff).
     - Open.
   * - R5.7
     - The datasheet states a CLK duty of 45 to 55 %. The benches at 45
       and 55 % were not run.
     - Stated, not measured.
