=====================================
crisp-inject plan review: findings
=====================================

1. Review of the plan
=====================

The plan was reviewed before any circuit was designed, by reviewers who had no
part in it and were given only the requirements and the plan. Each finding
below was shown with a failing case and fixed in the plan, and no requirement
was eased. The table gives the failing case, its severity, the fix, the test or
run that covers it and whether that test exists in the project yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - With stage 3 gated by SELB, the window's close timed the injected
       cycle: at tt and N = 16, CK fell at 414 ps instead of 625 ps, a 33%
       high pulse and a ring 211 ps early.
     - high
     - Only stage 1 (the inverting 2:1 mux) is gated. Stages 2 and 3 always
       run, and the window closes when CK is high and F low.
     - glitch bench, steady injection at N = 8 and 16 (injected high time
       against its neighbours); loop bench spur; a planted fault that removes
       the mux's ADMIT hold fails the glitch row
     - yes, in CI, with the fault
   * - R2
     - A window opened on CKN's rise raced F's natural fall at ss_hot, and a
       reference already high left a 33% pulse at N = 8.
     - high
     - The latch is set after CK's fall while F is high, and the reference is
       admitted only from ADMIT, a stage-3 replica one gate early.
     - capture bench, reference stepped across the window at N = 8 and 16,
       every corner; glitch bench, reference held high from each phase
     - yes, in CI
   * - R3
     - The bands missed 400 MHz at ff_cold once the MIM corner and layout
       were counted.
     - high
     - Band targets set on the extracted DCO (370 MHz or less at ff_cold,
       880 MHz or more at ss_hot), and a divider that counts the top band.
     - dco bench and div bench at every corner (schematic now, extracted
       later)
     - dco and div benches in CI on the schematic; the extracted DCO is
       not drawn yet
   * - R4
     - A binary MIM bank gives steps equal in period, so 800 MHz had no band
       at ss_hot and switched-off residue opened gaps at tt.
     - high
     - Every code-adjacent step over 400 to 800 MHz is held to 0.9 of the
       band's fine span, residue counted.
     - dco bench (band spans, LSB, largest step, band for each 50 MHz) and
       the band_overlap row
     - yes
   * - R5
     - A reference lost during the first band step restarted ACQUIRE with
       the search's trial band and never relocked.
     - high
     - band_valid restarts at BAND when clear, else at FREQ, and the band-step
       count is cleared on every return.
     - logic bench, reference stopped in every state at N = 8 and 16
     - yes, in CI (logic bench); a stop before the first lock relocks in up
       to 10.6 µs
   * - R6
     - A reference outside the ratio range locked or hunted without a flag.
     - high
     - Reference monitor on pclk, and a range error when the band search ends
       at band 0 or 31 with the count on the wrong side.
     - logic bench at N·f_ref = 380, 396, 804, 840 and 1600 MHz; range_error
       row
     - yes, in CI
   * - R7
     - A sign-only ACQUIRE from a 2.75% band error took 20 to 61 µs, so the
       cold start came to about 74 µs.
     - high
     - RESTART restarts the divider from the reference's fall, and FREQ
       presets the fine code from ring-cycle counts to ±0.5%.
     - model lock_us and relock_us; the same cases in the logic bench
     - partly: the logic bench (cold start 18.3 µs); the model's lock_us is
       not built
   * - R8
     - A 1 LSB integral step gave a 2.9 to 8.5 MHz loop, hunting at the
       largest LSB.
     - medium
     - Three fractional integral bits and Ki per band from the measured LSB.
     - loop filter testbench (fractional steps); model tracking bandwidth at
       the smallest and largest LSB
     - partly: the filter testbench
   * - R9
     - An unstarved EDGE gate in the divider moved the untrimmed offset by
       208 ps between N = 8 and 16.
     - medium
     - EDGE is F's own fall through a tap inside crisp_dco. The tap trips
       early on F, and the paths bench finds the offset 120 to 155 ps apart
       between N = 8 and 16, beyond the DTC at ff_cold; a tap from a copy of
       the mux's ring branch left 2 to 25 ps but was not kept (see the
       design failures).
     - paths bench at N = 8 and 16 with mismatch (trim_range row); loop run
       at N = 8 in the characterisation
     - paths bench in CI at three corners, 10 mismatch samples; the
       characterisation is not built
   * - R10
     - A 14 µs transistor loop run would take 46 minutes a corner.
     - medium
     - A short transistor loop run with block runs side by side, and a
       fallback with a fine-code motion check.
     - loop bench prints the steps, run time and CPU cost of each run
     - yes, in CI (settling and transistor runs); the whole transistor loop
       from preset codes is make lock
   * - R11
     - Six DTC bits could not give 4 ps and 250 ps at every corner.
     - medium
     - Seven bits, LSB of 4 ps or less at ss_hot.
     - paths bench, trim_range row
     - yes, in CI (dtc_lsb_ps and dtc_range_ps at every corner)
   * - R12
     - -30 dBc at 800 MHz allows 39.5 ps, not 31 ps.
     - none
     - The budget says so.
     - measurement tests (spur of a known static offset)
     - yes

2. Second review of the plan
============================

A second reading of the plan and the specification, with no simulation,
found the cases below. Each was checked with the shortest run that shows it
where the part exists, and the rule is carried into the part's description
where it does not.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 26 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - S1
     - With EDGE taken from F in every ring cycle, the detector knows phase
       only within half a ring period, so a 0.5% frequency error after FREQ
       can settle the loop on a neighbouring ring edge and TRIM then runs
       to a rail.
     - high
     - The EDGE tap is set by F's fall only while CKDIV is high and holds
       until CKDIV falls, about half a reference period, so the detector
       tells early from late over half a reference period.
     - detector bench: the marked edge up to seven ring periods either side
       of REFD, sign of every decision (detector_sign row)
     - yes, as a make target
   * - S2
     - The range check's limits sit exactly at 400 and 800 MHz, so a count
       error of one pclk cycle or a reference 50 ppm fast sends a legal
       ratio of 8 or 16 to ERROR.
     - high
     - The monitor's limits lie outside 400 and 800 MHz by more than the
       count error and both clock tolerances.
     - logic bench at N = 8 and 16 with an asynchronous pclk at its
       tolerance limits
     - yes, in CI
   * - S3
     - A code chosen at -40 °C can sit 0.05 of a fine span from a rail, and
       warming to 125 °C then rails the fine code in INJECT, where nothing
       steps the band, so the replaced edge drifts about 100 ps from the
       ring's.
     - high
     - A fine rail in INJECT steps the band and reacquires, and the fine
       span with the band overlap leaves room for the drift from the lock
       temperature.
     - dco bench at a fixed band over temperature; logic bench with a rail
       in INJECT
     - partly: the logic bench (a rail steps the band); the drift bench
       runs outside CI
   * - S4
     - A ratio written while the reference is lost restarts at FREQ in the
       old band and ends in ERROR.
     - medium
     - Every accepted ratio change clears band_valid, stops injection and
       restarts at BAND.
     - logic bench: ratio written in HOLD and in INJECT
     - yes, in CI
   * - S5
     - The fallback loop run holds no transistor phase step, so the model
       would be compared with itself.
     - medium
     - Any fallback keeps a short all-transistor run with a known phase
       step, compared with the model over the same cycles, with the sign of
       the correction checked.
     - loop bench: the transistor run starts from a 200 ps phase step and
       no fallback is used
     - yes
   * - S6
     - The jitter budget leaves out the bias generator and the fine DAC,
       whose white noise alone could give several picoseconds over one
       reference period.
     - high
     - .noise of the bias generator and fine DAC with their real load,
       converted through the ring's measured sensitivity to IB, joins the
       budget and rj_ps.
     - model bench jitter budget
     - yes, in CI (model bench, rj_bias_ps and rj_dac_ps)

3. Review of the first landing
==============================

The first landing was reviewed by reading every netlist and bench, running
CI on a clean clone and rerunning the glitch bench's reference sweep at tt.
The cases below are faults of the plan or of the first cut, each with the
fix now in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 26 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - F1
     - At tt and N = 16 the reference raised CK only 19 ps ahead of the
       ring's natural rise (80 ps at N = 8), and CK followed the reference
       only from 44 ps after it, because the reference path to CK was about
       200 ps slower than F's. A late ring was never advanced, and the
       phase error grew 70 ps a cycle with injection on.
     - high
     - Capture from 0.04 T early to 0.2 T late at least, slope 1 ± 0.1,
       ADMIT sharp and ahead, the reference path to CK about as fast as F's.
     - capture bench: capture_early_pct, capture_late_pct and the slope at
       N = 8 and 16, every corner, held by project rows
     - yes, in CI
   * - F2
     - A 1.7 pF hold capacitor on each mirror gate made a fine-code step
       settle in 25 ns, and the loop filter used each decision a reference
       cycle late, so PLL mode limit-cycled by about 700 ps.
     - high
     - A code step settles to within 10% in 2 ns, and the decision is used
       in the period that made it.
     - dco bench fine_settle_ns for 64 and 512 LSB steps (project row);
       loop filter testbench latency check
     - yes, in CI
   * - F3
     - The all-transistor closed loop cost about 3.4 s per simulated ns,
       three quarters of it in the 407-device divider, so no loop row could
       be judged in CI.
     - high
     - A divider of 200 devices or fewer, the decoder in the logic, and the
       specification's two loop runs in CI at every corner.
     - div bench device count and cost; loop bench run time and cost per
       simulated ns for each run
     - yes, in CI
   * - F4
     - The glitch row and the rows edge_count, divider_range and
       detector_sign were judged only by make targets that CI never ran.
     - medium
     - The glitch, capture and divider benches run in CI at three
       corners.
     - every row and project row in the CI's signoff run
     - glitch, capture and divider benches in CI; detector_sign still a
       make target
   * - F5
     - The top band reaches 1141 MHz at ss_hot on the schematic, short of
       the 880 MHz asked of the extracted DCO at the worst extraction ratio.
     - medium
     - The ring's drawn wiring is estimated before layout and the top band
       keeps its margin; the layout work re-measures and resizes.
     - dco bench on the extracted DCO at ss_hot
     - no, layout not drawn
   * - F6
     - Opening the admission 0.1 T ahead of a 0.5 T low phase is exactly
       40%, and a fixed gate delay in ADMIT's path that leaves 0.09 T at
       N = 16 leaves 0.11 T at N = 8, a 38% pulse.
     - high
     - ADMIT 0.07 to 0.08 T ahead with an edge of 0.02 T or less, from
       starved stages that scale with T; CK's natural low phase 0.49 T or
       more; a time-out of 0.25 T or more.
     - dco bench ck_low_pct and admit_lead_pct at N = 8 and 16; capture
       bench capture ends; glitch and capture benches min_pulse_pct
     - yes, in CI
   * - F7
     - A transistor run started from the behavioural ring's codes carries
       about a 0.2% fit error, 36 to 40 ps of offset at the start.
     - high
     - The transistor run takes its fine code from two transistor DCO runs
       with the loop's loads, and fails if the phase drifts more than 4 ps a
       cycle or the code moves more than 1 LSB before its step. Because an
       injected ring holds at a code up to 10 LSB from its free-running one,
       the run first acquires with the INJECT state's gears.
     - loop bench transistor run, both checks and the acquired code shift
       printed
     - yes, in CI
   * - F8
     - Twelve transistor cycles could not hold both a settled phase step and
       a settled injected measurement.
     - high
     - The transistor run measures with injection on once the code holds,
       then steps the reference with injection off and runs until the phase
       settles, failing if the run ends first. It has eight more PLL cycles
       for the release to the free-running code.
     - loop bench transistor run, cycles used printed (49 a corner)
     - yes, in CI
   * - F9
     - Blocks clocked on the reference's rise could read BB while it
       changes, a few LSB from balance.
     - medium
     - BB is sampled only on the reference's fall, and the DTC code changes
       on that fall too.
     - loop filter testbench; logic bench with BB at both ends of the DTC's
       delay range
     - yes, in CI; the loop filter's integral path still samples BB beside
       the capture flip-flop on the same fall

4. Review of the third landing
==============================

The third landing was reviewed by reading the DCO, latch, bias and divider
netlists and the loop bench, running CI on a clean clone (which failed on a
time-out after 117 minutes) and reading the crossing and drift runs. Two
corners joined the sign-off, ss_hot_rclow and ff_cold_rchigh, because the
bias current goes as 1/R² and the ring's load with the MIM capacitors. The
cases below are faults between the parts, each with the fix now in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 26 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - G1
     - With band and fine code held from a 27 °C calibration, the ring moved
       -25% at -40 °C and +31% at 125 °C at N = 16, about twice the fine
       span, because the bias current rises from 15.8 to 28.0 µA over the
       range. Lock held only from about 3 to 55 °C.
     - high
     - The bias current's temperature coefficient cancels the ring's, so the
       held codes keep the frequency inside the band's fine range from -40
       to 125 °C after a calibration at any corner.
     - drift bench, locked row temp_track (cover_min_lsb), five corners
     - test yes, in CI; the bias is not yet changed and the row is open
   * - G2
     - At ss, 1.71 V, 125 °C with low resistors the bias current reached
       38.5 µA, the fine DAC left saturation, the fine span fell to 2 to 3%
       and no band held 600 to 800 MHz.
     - high
     - The corner ss_hot_rclow is signed off, and the DAC stays saturated at
       the largest bias current of the five corners.
     - dco bench at ss_hot_rclow (range, overlap and fine-settling rows)
     - test yes, in CI; the DAC is not yet changed
   * - G3
     - At ff_cold the trim margin at N = 8 was -48 ps nominal, because the
       EDGE tap trips early on F in the slow bands; at ff_cold_rchigh it
       was -44 ps, and ADMIT opened so early that a 37.9% pulse followed.
     - high
     - The EDGE tap follows the mux's CK rise over the bands, the trim
       covers the offset nominal at all five corners, and ADMIT's lead stays
       0.07 to 0.08 T at both crossings.
     - paths bench, locked row trim_range_corners (nominal, five corners);
       glitch row at ff_cold_rchigh
     - test yes, in CI; the tap and ADMIT are not yet changed
   * - G4
     - The loop bench compared the transistor loop with its own behavioural
       ring, not the model bench's Verilog-A ring, and missed model_match by
       67 to 97%; the Verilog-A ring kept an unfitted EDGE delay and
       REF-to-CK path.
     - high
     - One model, with EDGE and REF-to-CK delays fitted in the script's own
       block runs, serves the model bench and the loop bench's settling run
       and comparison at every ratio from 8 to 16.
     - loop bench model_error_pct against that model, three corners; the
       model's cold start at every ratio
     - yes, in CI, for the loop bench, whose settling run and model step
       use the Verilog-A ring; the model bench fits EDGE, REF-to-CK and the
       time-out at N = 16 alone, leaves ADMIT's lead at its default, and
       runs its cold start at every ratio from 8 to 16 at tt (project row
       lock_every_ratio) and at N = 8 and 16 at the other corners
   * - G5
     - The jitter budget's two largest lines, 6.0 ps on the fine DAC's
       mirror and 2.8 ps on the bias line, were missing from the plan's
       budget.
     - medium
     - Bias and DAC get 1.5 ps of a 3 ps budget, their static gates are
       filtered, and no copy has gain.
     - model bench budget by source, five corners
     - test yes, in CI; the DAC and bias are not yet changed
   * - G6
     - A clean-clone CI failed after 117 minutes, its glitch bench timed out
       at ff_cold under a load of 12 to 15, and the faults check then had no
       glitch figure.
     - high
     - CI is budgeted in core-minutes with long runs split, and each bench
       keeps to one core.
     - .ci/run prints each bench's run and CPU minutes at each corner and
       the whole run's time
     - yes, in CI
   * - G7
     - A linear bias coefficient leaves about 1.4% of curvature (about 90
       LSB), and a band search that kept the last bracketing band could
       leave the code 0.8% from a rail.
     - high
     - The search keeps the band that puts the code nearest mid-range, and
       band steps are at most 0.6 of the fine span.
     - drift bench with that band choice at ratios 8 and 16 and the ratio
       furthest from mid-range; dco bench step_max_of_span
     - yes, in CI; the bank and the sequencer's search are not yet changed
   * - G8
     - Jitter and cold start were judged only where the bias current sits
       near 21 µA, while the crossings take it to about 11.5 and 38.5 µA.
     - high
     - The model bench runs at all five corners.
     - model bench jitter, lock_time and relock rows, five corners
     - yes, in CI
   * - G9
     - Over an hour at three corners is about 500 core-minutes, and two
       more corners, the drift bench and the extracted DCO add work.
     - high
     - CI is budgeted at 300 core-minutes and the repeated searches and the
       transistor run's cost are cut before corners are added.
     - .ci/run's cost table and total against 300 core-minutes
     - yes, in CI; 357.1 core-minutes in the last clean-clone run on an
       eight-core EPYC, over the budget since the dco bench runs the ring
       in the analog top (ci-time in signoff/pending)
   * - G10
     - With a limit cycle 12 to 25 ps wide, a model locked at its own codes
       meets the 100 ps step at an unrelated point of its cycle, 12 to 25%
       of error before any model error.
     - high
     - The model starts from the transistor run's state at the step, the
       settling time is interpolated and the peak is taken from the phase
       error averaged over one limit cycle.
     - loop bench model_error_pct
     - yes, in CI; the model starts from the transistor run's preset codes,
       phase error and gears, and its ring from the code at which the
       transistor step settled
   * - G11
     - A DTC code held from a calibration at -40 °C could be 15 to 20 ps
       off at 125 °C, against a 12 ps spur budget.
     - medium
     - The drift bench trims once at the corner and prints the offset with
       that code held at -40, 27 and 125 °C, within 30 ps, or the sequencer
       retrims on relock.
     - drift bench held-trim offset, five corners
     - yes, in CI
   * - G12
     - At N = 8 and ff_cold the untrimmed offset of -172.1 ps railed the DTC
       at code 0, 42 ps short, and the injected edge held 34.9 ps off.
     - high
     - The transistor run is made at N = 8 and 16 at each loop corner, and
       the trim covers N = 8 at every corner.
     - loop bench, both ratios, three corners
     - no, the transistor run is at N = 16 alone

5. Later findings
=================

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 26 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - H1
     - The dco bench loaded the ring with capacitors; with its real next
       stages, band 31 read 797.3 MHz at ff_cold_rchigh.
     - high
     - PMOS stage switches from 30 to 20 µm; the bench runs the analog top.
     - dco bench range_high, range_high_margin
     - yes, in CI
   * - H2
     - Each switched-on DAC cell damps VN's ripple, speeding the running
       ring about 4.4 LSB; the code steps back 17 LSB at 287 to 288.
     - high
     - Open; replica loads halved it.
     - scratch runs; loop bench model_match
     - no
   * - H3
     - The trim probed every 12 cycles, in step with the PLL's four-cycle
       limit cycle; at ss_hot it ended 32.3 ps off.
     - medium
     - Probes 13 cycles apart, each on the integral path.
     - trim bench, make trim-ss_hot
     - yes, outside CI
   * - H4
     - From 18 codes lower the trim at ss_hot ended at 95, 35.9 ps early:
       the ring's edges after an injected edge run late, read as offset.
     - medium
     - Open; steered probe steps did not help.
     - trim_low bench
     - yes, outside CI
