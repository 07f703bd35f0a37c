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
       against its neighbours); loop bench spur
     - yes
   * - R2
     - A window opened on CKN's rise raced F's natural fall at ss_hot, and a
       reference already high left a 33% pulse at N = 8.
     - high
     - The latch is set after CK's fall while F is high, and the reference is
       admitted only from ADMIT, a stage-3 replica one gate early.
     - glitch bench, reference stepped across the window in 25 ps steps at
       N = 8 and 16, every corner
     - yes
   * - R3
     - The bands missed 400 MHz at ff_cold once the MIM corner and layout
       were counted.
     - high
     - Band targets set on the extracted DCO (370 MHz or less at ff_cold,
       880 MHz or more at ss_hot), and a divider that counts the top band.
     - dco bench and div bench at every corner (schematic now, extracted
       later)
     - yes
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
     - no
   * - R6
     - A reference outside the ratio range locked or hunted without a flag.
     - high
     - Reference monitor on pclk, and a range error when the band search ends
       at band 0 or 31 with the count on the wrong side.
     - logic bench at N·f_ref = 380, 396, 804, 840 and 1600 MHz; range_error
       row
     - no
   * - R7
     - A sign-only ACQUIRE from a 2.75% band error took 20 to 61 µs, so the
       cold start came to about 74 µs.
     - high
     - RESTART aligns the divider, and FREQ presets the fine code from
       ring-cycle counts to ±0.5%.
     - model lock_us and relock_us; the same cases in the logic bench
     - no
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
     - EDGE is F's own fall through a tap inside crisp_dco.
     - paths bench at N = 8 and 16 with mismatch (trim_range row); loop run
       at N = 8 in the characterisation
     - no
   * - R10
     - A 14 µs transistor loop run would take 46 minutes a corner.
     - medium
     - A short transistor loop run with block runs side by side, and a
       fallback with a fine-code motion check.
     - loop bench prints its steps and run time
     - yes
   * - R11
     - Six DTC bits could not give 4 ps and 250 ps at every corner.
     - medium
     - Seven bits, LSB of 4 ps or less at ss_hot.
     - paths bench, trim_range row
     - no
   * - R12
     - -30 dBc at 800 MHz allows 39.5 ps, not 31 ps.
     - none
     - The budget says so.
     - measurement tests (spur of a known static offset)
     - yes
