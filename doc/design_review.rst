Design review
=============

This table follows each case of the design review of rs_idac8 from its failing case to the test
or run that covers it. A case whose part is not built yet says so, with the part that will cover
it. The same parts stand as rows in signoff/pending until they pass.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An uncascoded diode reference of ten units leaves full scale under its floor at ss and
       -40 C, because the reference drain sits far above the units' M1 drain.
     - high
     - Ten series-parallel reference composites of unit devices, each with its own cascode on
       VBC, with VBN taken from the cascode's drain.
     - The cell bench rows unit_ratio (2.88 % at worst against 3 %) and unit_variation at every
       corner and temperature, on the extracted cells (systematic part). One of the four chains
       holds a fifth device, which trims the ratio without a temperature drift. The fs_current
       row of the dc bench holds over 40 samples at every corner, from 24.23 uA at ss and -40 C,
       1.28 uA above its floor, in the clean-clone CI run of commit 9a223e5 (dc guide).
   * - DR2
     - The first unit sizes put sigma_m in the valley of calibrated DNL, where one of 40 samples
       fails with a probability near 0.97.
     - high
     - Target sigma_m near 15 % at 27 C, sized on the worst of 1,000 samples at each
       temperature's sigma_m.
     - The engine study (make study, 1,000 samples a point, and make study-tail, 10,000 samples
       at 13 % to 20 %) recommends 16 % to 20 % with the least-DNL calibration, under which no
       sample of 10,000 fails from 14 % to 20 %. The sizing guide sizes M1 at 0.42/1.18 for 16 %
       at 27 C from the Pelgrom fit, checked by a fresh Monte Carlo and the size tests.
   * - DR3
     - Model loading and long lin runs put CI far over 60 minutes.
     - high
     - One dc deck for three rows, a lin sweep that covers every code only under 25 s a run, a
       budget in core-minutes, benches timed on the extracted netlist.
     - The bench timings in the cells, dc, lin and expiry guides, in dc runs timed beside each
       bench on the same core: a lin run takes 4.7 dc runs and an expiry run 3.2. The dc fault entries run in
       every CI run against rows of the first samples (DR11). The README's CI budget gives the
       core-minutes of each step of a clean-clone CI run, and .ci/run prints each step's wall
       time (DR10).
   * - DR4
     - M2 cut to the shortest L leaves compliance under its 2 % limit, so the cascode_l_min fault
       is not caught by compliance alone.
     - high
     - Keep the compliance entry, add cascode_l_min_fs against fs_current, and give the reference
       cascode its own L.
     - The reference cascode's own L is in the parameter file and tested by the netlist tests.
       The cell bench with M2 at 0.15 um confirms the case: compliance of one unit stays at
       0.54 % to 1.74 %, and the unit falls to 89.5 nA at ss and -40 C (sizing guide). The two
       fault entries both catch the fault on the block, through mismatch: compliance reaches
       2.95 % and full scale falls to 22.26 uA at ss and -40 C over the whole rows (dc guide).
       On every landing, cascode_l_min_ss_cold and cascode_l_min_fs_ss_cold catch it on rows
       of the first 8 and 13 samples at ss and -40 C, and the entries against the whole rows
       run at a release.
   * - DR5
     - A failed calibration inside ngspice is silent, so the sweep measures a stale table.
     - medium
     - The calibration writes a stamp of the currents, and the post script refuses a missing,
       stale or mismatched table.
     - rsdac calibrate writes the stamp beside every table (search tests calibrate-stamp and
       calibrate-refuse). The lin bench's calibration step deletes the old table first, the
       code table module stops the run when it finds no whole table (rtl-missing, rtl-short),
       and the post script refuses a missing, stale, garbled or mismatched table, stamp,
       sequence or waveform (lin tests lin-refuse-1 to lin-refuse-9), a state file that is cut
       or garbled (lin-states-1 to lin-states-5) and a sequence that the sweep rule does not
       give (lin-rule-1 to lin-rule-3).
   * - DR6
     - No legal MIM unit of the filter bank avoids the DNL valley, and the first trim-step
       definition was 100 % at code 1.
     - medium
     - Clamp the unit at the smallest legal size, take the step over the central 95 % of codes
       in percent of the nominal corner.
     - The sizing guide clamps the MIM unit at the kit's smallest plate, 1 um square, whose
       fitted spread of 0.405 % lies forty times below the engine study's 16 % (make
       sizing-mim, compared with the kit's own expression within 0.1 %). The trim-step row
       sc_trim_step takes the step in percent of the nominal corner at mid-code over the
       central 95 % of codes, and signoff run signoff/rs_sclpf.toml prints it at 2.85 % to
       3.15 % over its 240 runs (filter guide, sign-off results).
   * - DR7
     - The uncalibrated DNL row named a plain binary assembly that the UN set does not have.
     - medium
     - Each code takes the assembly that is best for the nominal weights.
     - The engine test weights-dr7 shows that the 8-bit UN base array sums to 236 and holds no
       16, 32, 64 or 128, and rsdac metrics takes every code's assembly from an assignment file
       rather than from the code's bits (engine tests metrics-1 to metrics-10). The lin bench's
       dnl_uncal figure gives each code the assembly that the exact search finds for the
       nominal weights and judges it on the measured components (lin guide).
   * - DR8
     - The area budget left out the SEL trunk and its 4.2 um of each row.
     - medium
     - The budget holds the trunk and a 0.42/1.6 unit, about 25,000 um2.
     - The unit cell keeps a free band for the 15 met2 SEL tracks, and the block's trunk takes
       them to the pins outside the guard ring. The area row, run on every landing, measures
       22,690 um2 against 30,000 um2 with the trunk included (array guide).
   * - DR9
     - Halving the UN sub-arrays down to a length of one gives 489 and 21 elements at 10 bits.
     - medium
     - State the rule N_m = ceil(N_(m-1) / 2) for m up to floor(log2 N0), with rounding up.
     - The engine guide states both rules. The engine tests weights-1 to weights-4 check the
       published 10-bit HS and UN sets, the 8-bit UN set and the sum for every N0 from 2 to 16,
       and the numpy check in tests/check rebuilds every set from the paper's equations.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Case
     - Status
     - Covered by
   * - A calibration table made at one temperature may no longer hold 0.5 LSB at another,
       because unit mismatch grows by 1.15 to 1.27 when cold.
     - Open. table_expiry is unmet and stays in signoff/pending.
     - The expiry bench measures each sample's components from -40 C to 85 C, calibrates at
       every temperature and uses each table at every other. Its row table_expiry asks for
       the largest DNL within 25 C of calibration to stay at 0.5 LSB. In the clean-clone CI
       run of commit 9a223e5, 3 of the 120 samples at tt, ss and ff exceed it, at 0.513 LSB at
       worst (tt sample 17). Within 12.5 C every table holds, so the expiry guide tells you to
       recalibrate after a change of 12.5 C.
   * - VBC and the reference current depend on each other, so the bias can rest with VBC at
       0 V and no output current.
     - Fixed.
     - The copy devices that feed the VBC pfet mirror are driven by VBN and have no cascode.
       The startup bench ramps the supply from zero with an IREF source limited by VDD, and
       its rows startup_time and startup_end hold at every corner and temperature.

Review of the views, faults, rs_sclpf and budget plan
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - The clean-clone CI used about 204 core-minutes, so on two cores it takes well over an
       hour.
     - high
     - A budget of about 100 core-minutes: a dc run near 4 s, a lin run near 12 s with the
       components measured by a dc sweep and the table swept alone through d_cosim, an expiry
       run near 20 s, and an own pending row until the two-core figure is under 60 minutes.
     - Open. The bench guides compare each cheaper bench with the one before on the same
       samples. The README's CI budget gives the clean-clone CI run of commit 9a223e5, 151.5
       core-minutes, about 80 minutes on two cores, so project:ci_two_cores stays in
       signoff/pending.
   * - DR11
     - A row of the first few samples can miss the cut cascode, which fails full scale in only
       9 of 40 samples at ss and -40 C.
     - high
     - Set each small row's count from a recorded run of the patched copy over the whole row,
       so that at least two failing samples fall among the first N, and keep the record with
       the entry.
     - The rows fs_current_ss_cold and compliance_ss_cold and the entries that name them,
       planted on every landing; the records are in the dc guide.
   * - DR12
     - Keeping the worst path among each code's four nearest candidates moves dnl_cal by well
       under 0.1 LSB at sigma_m near 16 %, so the patched block passes.
     - high
     - The worst_assembly_dnl patch makes the candidate search hand the least-DNL choice the
       assemblies farthest from each code's target.
     - The entries worst_assembly_dnl (make check-calibration) and worst_assembly_dnl_lin (the
       dnl_cal_first row) on every landing; the lin guide gives their figures.
   * - DR13
     - rs_sclpf's measured components carry the plate's background capacitance, and a single
       C2 plate does not track the units over the cap corners.
     - high
     - Subtract the all-off admittance and count it once in C1, measure C2 in the same run,
       build C2 from the bank's unit cell, and print the most negative step.
     - The one-corner trim bench (make trim, filter guide) subtracts the all-off plate from
       each component and counts it once as the fixed term of C1, 7.83 fF at tt and 27 C
       against a 2.645 fF unit, less the phase-1 switch's input side, which never shares its
       charge. It measures C2 in the same run, and C2 is 268 instances of the bank's unit
       cell. The corners predicted from these capacitances lie 0.35 % and 0.18 % above the
       transient's at the mid and full codes, 11 components on at the latter, and 0.26 % and
       0.18 % at ss and -40 C. The sclpf test trim-run holds both within 1 % on every test run.
       The sign-off trim bench takes the fixed term from the transfer with every component
       off, which leaves out the phase-1 switch's channel, 0.42 fF to 0.62 fF. Its row
       sc_superposition holds the swept corners of every sample to the prediction, at
       0.265 % at worst against 1 % over 240 runs, and sc_trim_step_min prints the most
       negative step, 0 in every run (filter guide, sign-off results).
   * - DR14
     - A Verilog-A model checked at 0.6 V alone hides an output conductance of the wrong size
       or sign.
     - medium
     - An output conductance that scales with the code, checked at 0.3 V and 0.9 V at a low
       code and at full scale.
     - The Verilog-A model's check against the transistor-level operating points of its own
       sample, codes 1, 16 and 255 at 0.3 V and 0.9 V among its 15 points, all within 0.1 LSB
       and at most 0.0012 LSB apart for tt, 27 C, sample 1. The same model with one full-scale
       conductance failed it by 0.49 LSB at code 1 and 0.3 V. The views guide gives both runs.
