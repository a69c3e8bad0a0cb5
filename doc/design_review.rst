..
   ----------------------------------------------------------------------------
   design_review.rst: design review findings and their cover
   ----------------------------------------------------------------------------

=============
Design Review
=============

1. Scope
========

The plan was reviewed once before design work. Each reader was given only the
requirements and the plan, and each finding below comes with a failing case.
Later cases found by reading the plan against the requirements are kept in
section 3. A finding whose test is not built yet names the row of
``signoff/pending`` that holds it.

2. First Review
===============

The ten findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - With an ideal clock ``report_dcalc`` gives a clock slew of zero, so every
       clocked arc would be simulated with a step input. At default digits a
       2 fF load prints as 0.00. The operating points also needed a Liberty that
       no earlier step wrote.
     - high
     - The SDC propagates clocks and sets every input transition. ``report_dcalc``
       runs with ``-digits 6``. The parser stops on an unknown line, an ideal
       clock or a zero slew, and each load is checked against the fanout pin
       capacitances. A nominal-only Liberty is written before the operating
       points are taken.
     - ``tests/test_sta.py``: a case SDC without propagated clocks fails, a
       garbled line and a missing section fail, the load check fails just past
       1e-6 pF. The run at tt_025C_1v00 waits for that corner
       (``plan:corner:tt_025C_1v00``).
   * - 2
     - One-cell files that all keep the kit's library name make OpenSTA warn
       (1140) when a corner's files are read together, and one file alone cannot
       map a design with both flops and latches.
     - high
     - Library name ``urvary_CELL__CORNER``. Yosys maps with every file of a
       corner.
     - ``signoff run`` reads both files of tt_025C_1v80 in one OpenSTA session
       (check ``liberty``). ``tests/test_mapping.py`` maps a reset shift
       register with latches using both files and leaves no ``$_DFF`` or
       ``$_DLATCH``. Other corners: ``plan:verify:mapping_all_corners``.
   * - 3
     - dlxtp_1 setup taken against "D settled before GATE opens" measures the
       stimulus lead plus GATE to Q, so it depends on an unstated lead.
     - high
     - Setup and hold against the falling GATE edge, with the reference D to Q
       taken with D changing in the middle of a transparent phase of fixed
       length.
     - Not built yet: ``plan:arc:setup``, ``plan:arc:hold``.
   * - 4
     - A correct 100-sample sigma misses a 200-sample rerun by more than 20 %
       about 2 % of the time, and half-sample early or late sigma far more often.
     - high
     - Early and late sigma from a skew-normal maximum-likelihood fit over all
       samples. Separate early and late groups only where the pooled skewness is
       significant. No bound is widened.
     - ``tests/test_stats.py``: equal tails on a normal sample, late above early
       on a lognormal one, miss rates near 2 % for 100 against 200 samples. The
       measured miss rates are given in the flow description.
   * - 5
     - If the writer drops a missed sigma and the gate judges the same figures
       in memory, a planted writer fault is dropped rather than caught.
     - high
     - The leave-out decision is made from the statistics before writing.
       ``urvary verify`` reads the written Liberty back.
     - ``tests/test_verify.py`` (a library with variance written fails every
       point). The ``[[fault]]`` entries wait in ``plan:fault:*``.
   * - 6
     - A ``meas`` that finds no crossing prints an error, keeps the previous
       value and lets ngspice exit 0, so a search would move on a stale delay.
     - high
     - Every measurement has its own name, is tested for existence and prints a
       ``failed`` marker. The parser fails a run on any error, marker or
       missing line.
     - ``tests/test_spice.py``: the case ``tests/cases/spice/huge_load.json``
       (100 nF on dfrtp_4 Q) comes back as a failed run, and unmarked errors,
       missing and repeated lines fail.
   * - 7
     - Dropping failed samples removes the slow tail at 1.0 V, and the rerun
       drops its own tail, so the check passes on two wrong values.
     - high
     - No sample is dropped. A sample without a crossing is run again with a
       window five times longer. One that still fails leaves the table unwritten
       and listed with its failure count.
     - Built in ``urvary/montecarlo.py``. The comparison at 1.0 V with both
       windows waits for that corner (``plan:corner:tt_025C_1v00``).
   * - 8
     - The plan's own timestep measurement failed its rule, and at a 5 ps step
       CI would have taken hours.
     - high
     - Separate timestep rules for nominal and Monte Carlo runs. The CI sample
       is dfrtp_4 and dlxtp_1 at 1.8 V, run on two cores with the time of each
       step printed.
     - ``.ci/run`` under ``taskset -c 0,1``. The nominal 5 ps step was compared
       with a 0.5 ps step on dfrtp_4 (section 4 of the flow description). The
       Monte Carlo sweep is ``plan:method:timestep_sweep``.
   * - 9
     - Swapping rise and fall sigma on dfrtp_4 CLK to Q at a true ratio of 1.2
       is missed by the 20 % check about a third of the time.
     - medium
     - The fault's table and point are chosen from the committed statistics
       where the change exceeds the bound by at least 1.5 times.
     - ``plan:fault:rise_fall_swap``.
   * - 10
     - A Dask worker without ``build/`` misses every include, and a worker with
       another ngspice would write results under the client's key.
     - medium
     - Jobs carry their deck, netlist and file hashes, and only the client
       writes the cache.
     - Dask is not built (``plan:method:dask``). The local pool keys each
       result by deck text, included files and ngspice version
       (``tests/test_spice.py``).

3. Later Cases
==============

The cases below were found by reading the plan against the requirements. Each
one holds for the plan. Cases 14 and 16 are built. The parts of the others are
not built yet, so each stands in ``signoff/pending`` with the rule that its
part must follow.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Pending row, or test where built
   * - 11
     - A mapped counter with inverters and NAND gates cannot be timed below
       1.8 V, because the kit ships no tt Liberty at 1.5, 1.2 or 1.0 V and only
       the six sequential cells are characterised. The default design passes
       only because it holds nothing else.
     - high
     - Characterise nominal delay, slew and pin capacitance of every
       combinational cell of the mapped design at each corner, and add ordinary
       logic to the default design.
     - ``plan:cell:combinational``
   * - 12
     - A latch hold (or a falling DE) whose correct response is an unchanged Q
       has no D to Q delay to compare, so a 10 % pushout criterion calls hold met
       only when D arrives well before GATE closes, and bisection returns about
       minus the setup time.
     - high
     - Where the correct response is an unchanged output, pass means the output
       stays within 10 % of VDD of its old level to the end of the cycle.
     - ``plan:arc:hold``
   * - 13
     - No check holds nominal setup, hold, recovery, removal and pulse width to
       the direct-SPICE bound at unseen points, and the 3 x 3 constraint grid is
       not refined.
     - high
     - A ``urvary verify`` row bisects nominal constraints at off-grid slews,
       the last interval included, against 5 % or 2 ps, and constraint tables
       get the midpoint refinement.
     - ``plan:verify:nominal_constraints``
   * - 14
     - CI neither runs nor reads the timed-path check, so a path 15 % off
       OpenSTA's arrival would land.
     - high
     - CI exports one path with ``write_path_spice``, runs it afresh with 100
       samples, and reads a committed 1,000-sample result tied to the library's
       hash, failing if it is missing, stale or off by more than 10 %.
     - ``urvary path`` in ``.ci/run``, ``tests/test_paths.py``. The path holds
       one cell arc (``plan:miss:path_one_stage``).
   * - 15
     - Constraint Monte Carlo needs about 528,000 runs per corner at 1.0 V,
       which exceeds the corner budget even at the cheapest timestep.
     - high
     - Start each bracket from the same sample's result at a neighbouring point,
       stop near a tenth of sigma, and count the runs before the constraint flow
       is built.
     - ``plan:method:budget``
   * - 16
     - Early and late sigma measured from the mean differ by at most
       4.3 % for any skew-normal distribution, so exchanging them cannot fail the
       20 % rerun check, and the planted fault "early and late sigma exchanged"
       cannot be caught.
     - high
     - Early and late sigma are now taken against the written nominal table
       (case 23). At 1.8 V their largest ratio gives the exchange a margin of
       1.35 times the bound, short of the 1.5 required.
     - ``tests/test_verify.py`` (``test_early_late_exchange_fails``); the
       ``[[fault]]`` entry waits in ``plan:fault:early_late_swap``

4. Review of the Built Flow
===========================

The flow as built at tt_025C_1v80 (the flow description and its code) was
reviewed once more by a reader who was given the requirements, the description
and the pending list. The reader ran short scripts on the committed files and
the per-sample values of the release run, and no simulator. The findings are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 17
     - A table whose samples still fail after the longer window was dropped
       from the file while its nominal table stayed. ``urvary verify`` judged only
       the groups present, so a library with every ``late`` group removed passed,
       and OpenSTA then times that arc with a sigma of zero.
     - high
     - An arc with a missed table is left out whole, and the cell is not written
       unless ``signoff/pending`` names it. ``urvary verify`` fails every nominal
       table without its early and late sigma and its three moment groups.
     - ``tests/test_verify.py`` (``test_missing_moment_group_fails``),
       ``tests/test_cli_liberty.py``, ``tests/test_liberty.py``
       (``test_arc_with_an_omitted_table_is_left_out_whole``)
   * - 18
     - A correct flow misses the 20 % rerun bound at one figure with a chance of
       about 2.3 % for normal samples and 3 to 5.5 % on the skewed tables. Over
       the whole library, resampling the committed per-sample values 100 against
       200 failed at least one point in 25 % of 400 trials (sigma only) and 42 %
       of 150 trials (figures as written).
     - high
     - Not fixed: the bound and both sample counts are the specification's, and
       the seeds fix the draw, so a change to a deck draws again. ``urvary
       verify`` prints the chance per figure. The release run of section 8 of
       the flow description passes with its worst figure at +18.7 %.
     - ``urvary verify`` in ``.ci/run``
   * - 19
     - The pooled-skewness bootstrap resampled each grid point on its own,
       although every point of a table comes from the same dies, so its
       interval was about 2.4 times too narrow. A table made from one normal
       draw was called split in 41 % of seeds.
     - medium
     - The resample picked the same samples at every point of the table. The
       pooled skewness and the table form it chose were later removed, because
       every table now carries both early and late groups.
     - None needed since the removal.
   * - 20
     - Early and late took the fitted quantiles from the sample mean, not from
       the fit's own mean. On dfrtp_4 CLK to Q rise the fit's mean lies 0.64 ps
       lower, and a right skew was written as late below early at all 12 points
       of the two skewed tables.
     - low
     - Both tails were measured from the fitted distribution's mean. Early and
       late sigma no longer come from the fit (case 23).
     - None needed since the change.
   * - 21
     - The cache key left out the ngspice start-up file, so a change to
       ``ngbehavior`` would have returned results of the old setting.
     - low
     - The start-up file is part of the key.
     - ``tests/test_spice.py`` (``test_start_up_file_changes_key``)
   * - 22
     - The flow description gave the Monte Carlo window margin as 0.1 ns, while
       the code scales it by (1.8 V / VDD) squared.
     - low
     - The description now gives the scaled margin.
     - None needed.

The reader also found that the Monte Carlo mean lies above the nominal table at
81 of 84 grid points, by 0.27 to 0.49 sigma on dfrtp_4 CLK to Q rise. Case 23
takes early and late sigma against the nominal table for that reason.

5. Second Round on the Plan
===========================

The plan's sections on statistics, LVF moments and verification were changed
and reviewed in a second round. Three of its findings are built here and listed
below under the numbers 11, 14 and 15 of that round.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 23 (11)
     - Early and late sigma measured from the fitted mean at the 1-sigma
       quantiles are at most 4.3 % apart and drop the mean shift. On dfrtp_4 CLK
       to Q rise at 1.8 V the Monte Carlo mean lies 0.3 to 0.35 std dev above
       the nominal table, so nominal + 3 late sigma fell 11.6 to 15.5 ps short
       of the fitted 99.865 % quantile, and the rerun shared the definition.
     - high
     - Mean shift is the sample mean less the written nominal table. Early and
       late sigma are std dev - shift / 3 and std dev + shift / 3. The LVF
       moment groups are written in a second, LVF form of each file (case 28).
     - ``tests/test_stats.py`` (``test_early_and_late_carry_a_known_shift``),
       ``tests/test_hand_check.py``
       (``test_released_early_late_and_shift_by_hand``),
       ``tests/test_opensta_sigma.py`` in both modes, the rise and fall swap
       ``[[fault]]``
   * - 24 (14)
     - A sign test on the skewness at a table's most skewed point disagrees
       with a correct rerun in 26 to 50 % of cases where the true skewness is 0
       to 0.2, as on 1.8 V delays.
     - high
     - The difference is judged within three sampling spreads, and the signs
       must agree only where both estimates lie more than three spreads from
       zero.
     - ``tests/test_verify.py`` (``test_skewness_difference_limit``,
       ``test_skewness_sign_only_where_both_clear_of_zero``,
       ``test_most_skewed_point_in_both_orders``)
   * - 25 (15)
     - From 100 against 200 samples a correct early sigma with a mean shift of
       0.35 to 0.49 std dev misses 20 % in 6 to 8 % of cases, and a fixed-seed
       fresh comparison that lands on such a draw fails every run.
     - high
     - ``urvary verify`` prints the chance of a miss for each kind of figure and
       the number of misses to expect. Setting the library's sample count per
       corner and judging only committed release results in CI belong to the
       repair of the range and the CI sample, and are not built here.
     - ``tests/test_verify.py``
       (``test_chance_of_early_sigma_against_simulation``,
       ``test_chance_by_hand``)

6. Review of the Statistics Change
==================================

The built change to the statistics, the Liberty groups, ``urvary verify`` and
the planted faults was reviewed once by a reader who was given the
requirements, the plan and a description of the change. The reader read the
code, ran short scripts and ``urvary verify`` on the fresh 100-sample run at
1.8 V and on altered copies of it, and simulated the chance figures. No
simulator or ``signoff run`` was used. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 26
     - Sigma tables hold only the design's points and OpenSTA extends them
       linearly, so sigma reaches zero and below inside the pins' declared
       range (dfrtp_4 RESET_B to Q ``cell_fall`` std dev -24.8 ps at 1.5 ns and
       0.55 pF). The leave-out rule tested only the early sigma at simulated
       points.
     - high
     - The leave-out rule now tests early and late sigma at every simulated
       point. Range cover and the check over the declared range belong to the
       repair of the range and are not built.
     - ``tests/test_montecarlo.py``; ``plan:verify:sigma_range``
   * - 27
     - OpenSTA adds the early constraint sigma to a hold check, so early =
       std dev - shift / 3 made hold 32 ps optimistic on the probe case.
     - high
     - A constraint's early sigma is its late sigma, std dev + shift / 3, so
       setup and hold both reach mean + 3 std dev.
     - ``tests/test_stats.py`` (``test_constraint_early_is_its_late``)
   * - 28
     - OpenSTA 3.1.0 in ``normal`` mode takes ``ocv_std_dev`` over the early and
       late groups, so a file holding both drops the mean shift (7.3 to
       8.7 ps short of the fitted 99.865 % point on dfrtp_4 CLK to Q rise).
     - high
     - The released file holds nominal tables and early and late sigma. The
       same library with the three moment groups is written to ``lvf/`` beside
       it for ``skew_normal`` mode. ``urvary verify`` judges both forms.
     - ``tests/test_verify.py``
       (``test_file_without_moments_judged_on_early_and_late``),
       ``tests/test_opensta_sigma.py``, ``urvary verify`` on both forms in
       ``.ci/run``
   * - 29
     - The skewness is judged at one point per table within three spreads, so
       a table of zeros passes against a true skewness of 0.5, which costs
       0.64 std dev of the ``skew_normal`` late arrival.
     - medium
     - Not fixed. A gate on the ``skew_normal`` offsets at every point would
       miss by chance at about 7 % a point with these sample counts.
     - ``tests/test_verify.py`` (``test_zeroed_skewness_table_fails``, strict
       xfail); ``plan:miss:skewness_check``
   * - 30
     - The chance figures assumed normal samples: at skewness 0.86 a correct
       late sigma missed in 8.1 % of trials where 2.0 % was printed.
     - medium
     - Each chance now comes from the rerun's bootstrap spread at the point,
       scaled by the square root of the sample counts for the library. The
       skewness chance is still the normal-theory 0.27 %.
     - ``tests/test_verify.py`` (``test_chance_against_simulation``);
       ``plan:miss:skewness_check``
   * - 31
     - OpenSTA's three-sigma figures, a sum of moments, fall short of the
       fitted 99.865 % point where the skew is positive, and its
       ``skew_normal`` early arrival is optimistic where the skew is negative.
     - medium
     - A finding, not a gate. The measured skewness is written as it is.
     - ``plan:miss:fitted_tail_gap`` until the findings report lists the gap
   * - 32
     - The fault entries and their ``says`` lines did not match the new
       printed form, and the committed rerun was in the old format.
     - medium
     - The release rerun and library were made again. The variance fault
       names a printed line. The two swaps stand in ``signoff/pending`` with
       their measured margins.
     - ``signoff run`` faults in ``.ci/run``
   * - 33
     - Statistics taken against an older nominal table were accepted, which
       moves every arrival by the difference, and the digest covered the
       sample count and seeds, so the library's own figures relabelled as a
       200-sample rerun passed.
     - medium
     - The writer refuses statistics whose nominal differs from the table,
       ``urvary verify`` compares the rerun's nominal with the written table,
       and the digest covers the figures alone.
     - ``tests/test_liberty.py``
       (``test_statistics_of_another_nominal_fail``), ``tests/test_verify.py``
       (``test_rerun_against_another_nominal_fails``,
       ``test_relabelled_library_statistics_fail``)

A missed accuracy gate now leaves out the arc, not the whole cell. The arc
must stand in ``signoff/pending`` under ``left_out:`` with its error, and a
comment in its pin names it. The cell stays, because mapping and the timed
path need the latch, and the plan names the arc as the unit left out.

7. Range, Timed Path and CI Sample
==================================

Four findings of the second round on the plan are built here and listed below
under the numbers 12, 13, 16 and 17 of that round.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 34 (12)
     - The sigma grid held only the design's points and a timer extends it
       linearly. At dfrtp_4 CLK to Q (1.0 ns, 300 fF) the written sigma was 37
       to 41 % low against 200 independent samples, and RESET_B to Q sigma went
       down to -24.8 ps inside the pin's range. dlxtp_1 D to Q rise sigma,
       which bends between its two slews, overshot by 19.8 % at an unseen
       point.
     - high
     - Every sigma axis holds the ends of the declared range. Midpoints of
       every interval and every cell centre are simulated in the same decks,
       and a midpoint joins the grid where the interpolation misses it by more
       than 10 % or 0.5 ps. ``urvary verify`` fails a sigma that is not
       positive anywhere in the range and judges one midpoint per axis, and
       both halves of every split interval, against the rerun.
     - ``tests/test_sta.py`` (``test_sigma_grid_covers_declared_range``),
       ``tests/test_montecarlo.py``
       (``test_summarise_refines_a_bent_table_and_names_its_checks``),
       ``tests/test_verify.py`` (``test_range_finds_least_sigma_past_the_grid``,
       ``test_midpoint_just_past_its_bound``), the release run of 2026-12-21
       (section 8 of the flow description)
   * - 35 (13)
     - sta's ``skew_normal`` early arrival applies the skew term on the early
       side too, so a path check against the fitted 0.135 % quantile fails a
       correct library at 1.0 V by about 1 ns.
     - high
     - Each mode is judged against sta's own formula applied to the moments of
       the ngspice path samples. The quantile gap is printed as a finding.
     - ``tests/test_paths.py``, ``urvary path --check-committed`` in CI, the
       Timed Path Check note
   * - 36 (16)
     - On dfrtp_4 CLK to Q fall at 1.8 V the whole sigma part of the arrival
       is under 10 % of the delay, so a library with every sigma zero passed
       the 10 % path bound, and the only path ended on a Q fall.
     - medium
     - The sigma part is judged at 20 % or 1 ps, and a second path ends on a
       Q rise. The variance-for-sigma patch now also fails the path check.
     - ``[[fault]]`` ``variance_for_sigma_path``, ``tests/test_paths.py``
   * - 37 (17)
     - A range-covered grid costs too much for a fresh CI sample of both cells
       with every arc on two cores.
     - high
     - CI runs dfrtp_4 CLK to Q and dlxtp_1 GATE to Q without the refinement
       midpoints, and judges the committed release. ``urvary run --dry-run``
       counts every transient and step before a run.
     - ``.ci/run`` step times, ``tests/test_budget.py``, the dry run against
       the release run of 2026-12-21

8. Review of the Range and Path Change
======================================

The built change was reviewed once by a reader who was given the
requirements, the plan and a description of the change. The reader read the
code, ran short scripts on copies of the build inputs and simulated the
sampling cases. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 38
     - A midpoint was added only where it missed by more than the rerun's own
       bound, and the kept midpoint nearest that bound became the rerun's
       check. A kept midpoint with a true interpolation error of 15 % failed
       against the rerun in 42 % of simulated releases, at up to 37 % for the
       worst case.
     - high
     - A midpoint joins the grid at half the bound, 10 % or 0.5 ps. No correct
       midpoint was added on noise in 20,000 simulated trials at 400 samples.
     - ``tests/test_montecarlo.py``
       (``test_midpoint_just_past_the_bound_is_added``,
       ``test_half_picosecond_floor``)
   * - 39
     - With one round, the two halves of an interval split by refinement were
       checked by neither run. A knee at 1.1 ns left the written sigma 25.7 %
       high at 1.225 ns.
     - medium
     - Both halves of every split interval are rerun checks, on the row where
       the split was found.
     - ``tests/test_montecarlo.py``
       (``test_both_axes_added_with_their_centre``)
   * - 40
     - The CI sample runs without refinement midpoints, so deleting the line
       that writes the refined grid passed every test.
     - medium
     - A unit test runs the statistics with the midpoints on a bent table and
       follows the added value and the checks through the report to the rerun
       grid.
     - ``tests/test_montecarlo.py``
       (``test_summarise_refines_a_bent_table_and_names_its_checks``)
   * - 41
     - The library deck counts about 430,000 steps per sample at 1.8 V, about
       16 core-hours for 400 samples, and a 1.0 V corner does not fit the
       24 core-hour budget even at 100 samples.
     - high
     - 1.8 V fits at 400 samples. The lower corners need a cheaper candidate
       set or cut pin limits, chosen from the dry run before they are built.
     - ``plan:method:budget_low_corners`` in ``signoff/pending``
   * - 42
     - The larger grid judges about 300 points per file form, so a correct
       400-sample library expects more than one chance miss per release, and
       each miss leaves an arc out.
     - medium
     - No bound is eased. The corner's report prints the misses to expect and
       each miss with its error and chance.
     - ``reports/verify/tt_025C_1v80.txt``
   * - 43
     - The sample count of 400 was first chosen after the 100-sample library
       had missed.
     - medium
     - The flow description says so. The count was kept for this release
       from the step count and the budget, before its run.
     - section 8 of the flow description
   * - 44
     - The mean shift is taken against the nominal table interpolated at the
       sigma grid, whose own error of up to 3.6 ps enters the written shift
       and the path's sigma part.
     - low
     - Not built: the sigma grid values would join the nominal index.
     - ``plan:miss:nominal_grid_bias`` in ``signoff/pending``
   * - 45
     - The sigma grid's slew end came from the nominal index, not from
       ``max_transition``, and a stretched index at low VDD would have put
       the whole timer range inside one interval.
     - low
     - The slew end is ``max_transition`` and the load end the output's
       ``max_capacitance``.
     - ``tests/test_montecarlo.py``
       (``test_slew_end_is_max_transition_not_the_index_end``)
   * - 46
     - The flow description said CI reruns the clocked arcs and judges the
       fresh sample, and its verification table left out the range and
       midpoint checks.
     - low
     - Both were rewritten to match ``.ci/run`` and ``urvary verify``.
     - section 9 of the flow description

9. Review of the Leave-Out of Single Tables
===========================================

The release at 1.8 V missed at five sigma tables, and leaving each arc out
whole would have taken CLK to Q out of dfrtp_4 for one transition figure. A
pending row may therefore name one table of an arc. The change was reviewed
once by a reader who was given the requirements, the plan and a description
of the change, and who probed OpenSTA 3.1.0 with the committed files. The
findings are listed below. Case 17 stands with the first fix below: an arc
whose delay sigma missed is left out whole.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 47
     - With ``ocv_*_cell_fall`` cut from CLK to Q and its nominal kept,
       OpenSTA timed the fall edge at the nominal 0.554106 ns on both the max
       and the min path, in both modes, with no warning: 38.6 to 42.9 ps
       optimistic for setup and 36.4 to 38.6 ps for hold.
     - high
     - A missed delay or constraint sigma leaves its arc out whole. A missed
       transition sigma alone is left out by itself, because the probe showed
       no change of a downstream delay from it, only of the reported slew.
     - ``tests/test_liberty.py``
       (``test_omitted_delay_table_leaves_the_arc_out_whole``),
       ``tests/test_cli_liberty.py``
       (``test_delay_table_listed_alone_leaves_the_arc_out``)
   * - 48
     - ``urvary verify`` believed the file's own ``urvary_left_out``, so a file
       with every sigma removed and listed there passed.
     - high
     - Every item of ``urvary_left_out`` must match a ``left_out:`` row of
       ``signoff/pending`` at the file's cell and corner, and a listed table
       whose sigma is written fails.
     - ``tests/test_verify.py``
       (``test_sigma_left_out_but_not_pending_fails``,
       ``test_listed_sigma_that_is_written_fails``)
   * - 49
     - An arc-level row no longer left the arc out, and three texts still
       described the old rule.
     - medium
     - An arc-level row leaves the arc out whole again. The OpenSTA sigma
       note, this table and the pending list's header were rewritten.
     - ``tests/test_cli_liberty.py``
       (``test_arc_listed_after_a_verify_miss_is_left_out``)
   * - 50
     - The verify summary counted left-out tables with tables that lack moment
       groups.
     - low
     - The summary names each sigma table left out on its own line. An arc
       left out whole is absent from the file and is not named there.
     - ``reports/verify/tt_025C_1v80.txt``
   * - 51
     - A row for a miss found in the LVF form alone (skewness) also removes
       the early and late sigma of the released file.
     - low
     - Not changed. Both forms carry the same tables, and the rows say which
       form missed.
     - the dlxtp_1 ``rise_transition`` rows of ``signoff/pending``

10. Review of the Run Pool, Cache and Install
=============================================

Interruption, cache damage and a first run from a clean clone were repaired
together: the cache holds ngspice's output with its hash, the pool stops on
Ctrl-C or SIGTERM, the default run writes under ``build/`` only and ``make``
installs into a venv of its own. The change was reviewed once by a reader who
was given the requirements, the plan and the change, and who ran probe
scripts with the stand-in ngspice of the tests, real ngspice on dfrtp_4
decks, ``unshare --pid`` and a Python 3.10 interpreter. The findings are
listed below, with the fix taken for each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 52
     - A Ctrl-C while the decks were handed to the pool was raised before
       the stop handler. The threads ran every deck handed out, none was
       cached, and the exit was 1.
     - medium
     - The pool is made and fed inside the stop handler.
     - ``tests/test_pool.py`` (``test_signal_while_decks_are_handed_out``)
   * - 53
     - Two runs on one build folder from two process namespaces named their
       worker folders alike. Each cached 5 to 27 of the other's 300 outputs
       under its own keys, and one removed the other's live folders.
     - medium
     - Each worker folder has a name of its own and is held by a file lock.
       Only folders whose lock is free are removed. The title line that
       ngspice echoes must be the deck's before a result is cached.
     - ``tests/test_pool.py`` (``test_worker_folders_are_removed``,
       ``test_two_pools_in_one_process_take_their_own_folders``,
       ``test_output_of_another_deck_fails``)
   * - 54
     - The entry of dfrtp_4 sample 1 copied under the key of sample 0 was
       read back without error, so one die counted twice.
     - low
     - The entry holds its key, and the echoed title is checked on every
       read.
     - ``tests/test_pool.py`` (``test_entry_under_another_key_stops``,
       ``test_entry_of_another_deck_with_its_key_fails_the_title``)
   * - 55
     - An output edited together with a recomputed hash is accepted, while
       the flow description said that no edit could pass.
     - low
     - Not preventable by a hash kept beside the data. The flow description
       now says which edits are caught and which are not.
     - none
   * - 56
     - A flipped byte in the compressed entry, or a lone surrogate in the
       output, ended in a traceback.
     - low
     - Both are read as an unreadable entry.
     - ``tests/test_pool.py``
       (``test_flipped_byte_and_bad_text_are_unreadable``)
   * - 57
     - Two Ctrl-C 1 to 10 ms apart gave exit 1, left worker folders, and
       could leave a ``.tmp`` file and drop a finished result.
     - low
     - The first signal sets both signals to be ignored until the pool has
       stopped and its finished results are cached.
     - ``tests/test_pool.py`` (``test_two_quick_signals_stop_once``)
   * - 58
     - A Ctrl-C outside the pool, such as in the cache reads of a resumed
       run, exited 1 with ``Aborted!``.
     - low
     - Every command exits 130 with one line on a signal.
     - ``tests/test_pool.py`` (``test_signal_outside_the_pool_exits_130``)
   * - 59
     - With Python 3.10 first on PATH, ``make install`` built a 3.10 venv
       and pip searched release after release for over 600 s. A later call
       with the right Python kept the old venv.
     - medium
     - ``make`` refuses a Python older than 3.11 for a new venv, and a venv
       holding one, with a line that names the fix.
     - ``make install SYSTEM_PYTHON=`` a 3.10 interpreter, run by hand
   * - 60
     - ``urvary rerun`` after ``urvary mc`` read the committed report of the
       last release, not the report the run had just written.
     - medium
     - The rerun reads ``BUILD/reports/sigma/CORNER.csv`` by default.
     - ``tests/test_budget.py``
       (``test_mc_writes_under_the_build_folder_only``)
   * - 61
     - The README held an unfilled duration.
     - low
     - The measured duration of ``make run`` is given.
     - ``README.md`` section 1

11. Per-Die Sampling on a Coarse Grid
=====================================

The plan changed so that each die is simulated on a coarse sub-grid of every
nominal table and interpolated per die, with a pilot that chooses the coarse
grid and the design's points in a run of their own. The change came from a
study outside the project on dfrtp_4 CLK to Q (60 dies at 1.8 V on a 7 x 7
grid, 30 dies at 1.0 V on a 5 x 5 grid) and was reviewed once by a reader who
was given the requirements and the whole plan. Its five findings are listed
below, numbered in the plan's review in brackets.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 62 (23)
     - About 42 check tables of the six cells (3 x 3 points, six to ten
       transients a search) cost 95 to 158 core-hours at 1.0 V alone for 100
       library and 200 rerun dies, against 24 for a corner and 192 for the
       whole specification. The dry run cannot count coarse grids before
       the pilot has run.
     - high
     - The pilot runs first and the dry run then counts every stage. A 3 x 3
       table starts from its 4 corners. The 192 core-hours stand as a goal
       that the plan states it does not meet, and each corner's sample count
       is set from the count before its run.
     - ``tests/test_coarse.py`` (``test_start_axis``),
       ``tests/test_budget.py``; the dry run's count against the measured
       1.8 V release in section 8 of the flow description; the whole
       specification's count waits for the constraint flow
       (``plan:method:budget``)
   * - 63 (24)
     - A design run on the library's own seeds measures die *k* in two
       decks, against the rule that all measurements of one sample share
       one deck. An identity test between the two runs fails a correct flow
       when the cache holds results of another host.
     - high
     - The design run has its own seeds (7000 + *k*, 200 dies) and one deck
       per die, and is judged as an independent sample with the rerun's
       bounds. There is no identity test. ``urvary mc`` reads no operating
       points, so a changed design reruns only the design run.
     - ``tests/test_cli_steps.py``
       (``test_overlapping_seeds_are_refused``),
       ``tests/test_verify.py`` (``test_dependent_design_run_fails``,
       ``test_design_run_that_copies_the_rerun_fails``,
       ``test_verify_prints_a_design_miss_against_the_design_run``)
   * - 64 (25)
     - A design-run miss had no remedy: a fully simulated interval cannot
       grow, the repeated run hits the cache and misses again, and a grid
       grown in a daily run would make the library depend on the design and
       stale the committed rerun.
     - high
     - Only a release changes a grid. The grids are kept in the committed
       ``reports/grid/CORNER.json``, which ``urvary pilot`` writes in
       ``make release`` only. A daily miss is listed with its chance. The
       release's growth of a grid after a design-run miss is not built.
     - ``tests/test_coarse.py`` (grid file tests),
       ``tests/test_cli_steps.py``
       (``test_run_before_the_pilot_names_the_step``); the growth stands in
       ``signoff/pending`` as ``plan:method:design_growth``
   * - 65 (26)
     - A rerun on the library's coarse grid carries the same interpolation
       error at every non-coarse point, so no gate sees it. A deviation
       taken against the fine-step nominal table turns a bias of the Monte
       Carlo step into a false shift of up to 0.4 std dev.
     - high
     - The rerun runs at every coarse point and at the four non-coarse
       points of each table where the pilot's error was largest. The other
       entries are judged by the pilot alone, and the verify report says so
       per table. Each die's deviation is taken against a mismatch-free run
       of the same points at the Monte Carlo step.
     - ``tests/test_montecarlo.py``
       (``test_step_bias_of_the_mismatch_free_run_stays_out_of_the_shift``),
       ``tests/test_verify.py`` (``test_rerun_and_pilot_judge_one_table``,
       ``test_verify_names_the_entries_of_each_judge``,
       ``test_missing_rerun_point_fails``)
   * - 66 (27)
     - A pilot allowance of 5 % or 0.1 std dev biases every later
       comparison. A correct std dev's chance of missing 20 % against the
       rerun rises from about 0.1 to 0.7 %, and the printed chance leaves
       the bias out.
     - high
     - The pilot's allowances are 2.5 % or 0.25 ps on std dev, early and
       late sigma, and 0.03 std dev on the mean shift. The printed chance of
       each gate judged by the rerun includes the pilot's measured
       interpolation error at that point.
     - ``tests/test_coarse.py``
       (``test_std_dev_just_past_its_allowance_misses``),
       ``tests/test_verify.py`` (``test_biased_chance_against_simulation``,
       ``test_printed_chance_holds_the_pilot_error``)

12. Review of the Built Sampling Change
=======================================

The built flow differs from the plan in six places: each point's Monte Carlo
step is a twentieth of its fastest nominal output edge, the stimulus leads
scale with a probe of the clock-to-output fall against 1.8 V, the pilot dies
enter the library through their coarse points like every other die, the
growth rule chooses between a row and a column by the smaller remaining miss,
the skewness is judged at the rerun's own points, and a design-run miss grows
no grid yet. The change was reviewed once by a reader who was given the
requirements, the plan and the change, and who ran 20-die probes at 1.8 V
and 1.0 V. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 67
     - The per-point step raises the CI sample of dfrtp_4 CLK to Q and
       dlxtp_1 GATE to Q on the committed coarse grids from 64.7 to 111.0
       core-minutes, about 73 minutes for the whole CI run on two cores.
       The step does not stop dfrtp_4 RESET_B ``fall_transition`` from
       growing to 7 x 9 of 9 x 9, whose misses (1.81 ps of shift at 0.863 ns
       and 1.6 fF) come from the shape of the reset-slew response. dlxtp_1
       ``fall_transition`` still gains a value for shift errors near 0.01 ps,
       because the pilot's shift allowance has no floor.
     - high
     - The CI sample holds dfrtp_4 CLK to Q only (``plan:ci:sample_gate``).
       The shift allowance of the pilot is kept as the plan sets it, because
       a floor would ease a gate. The RESET_B grid is kept as the pilot
       chose it.
     - ``.ci/run`` on two cores, its time in the closing figures of the
       release
   * - 68
     - The skewness gate took the rerun point where the written skewness is
       largest, so a file that understates the skewness elsewhere passed:
       written 0.30 and 0.10 against a rerun of 0.30 and 0.90.
     - medium
     - The skewness is judged where the written figure is largest and where
       the rerun's is largest, at both when they differ.
     - ``tests/test_verify.py``
       (``test_understated_skewness_is_judged_where_the_rerun_is_largest``)
   * - 69
     - The grid file recorded a 5 ps step while the decks ran 0.8 to 5 ps,
       and a grid chosen on decks of another step rule was accepted.
     - low
     - The grid file records the step rule, and ``urvary mc``, ``rerun`` and
       ``verify`` refuse a grid of another rule in one line. The report
       header states the rule.
     - ``tests/test_cli_steps.py``
       (``test_grid_of_another_step_rule_is_refused``)

The reader found the leads sound at 1.0 V (20 dies at the first kit slew and
load against a 10 ns lead: every state check passed, std dev and shift within
2.0 ps of about 550 ps), and confirmed that the mismatch draw stays fixed
across the points of one deck, so a pilot die's coarse values equal those of
a deck that holds its coarse points only.

13. Mapped Design and Gates
===========================

The plan's review held five findings on the mapped design and its gates, which
were taken up when the pipeline became RTL. They are listed below, numbered in
the plan's review in brackets.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 70 (18)
     - ``abc -liberty`` over one-cell files (inv_1, nand2_1, nor2_1, buf_1)
       stops with "Library with only 1 cell classes cannot be used", while
       the same cells in one file map.
     - high
     - The mapping joins the corner's gate files into one build-only library
       for ``abc``, and hands ``dfflibmap`` the sequential files as they are.
     - ``tests/test_mapping.py`` (``test_abc_refuses_a_one_cell_file``,
       ``test_flow_hands_abc_the_joined_file``,
       ``test_pipeline_maps_to_the_five_cells``)
   * - 71 (19)
     - At a fresh 1.0 V corner, abc needs the gates' Liberty, whose cell list
       would be read off abc's own output, so no first build can start.
     - high
     - The gate list is fixed (inv_1, nand2_1, nor2_1), the same as
       ``[library] cells`` of the sign-off configuration, and characterised
       by ``urvary nominal`` before the mapping.
     - ``tests/test_gates.py`` (``test_gate_list_is_the_sign_off_cell_list``);
       ``.ci/run`` builds tt_025C_1v80 from an empty ``build/``. The lower
       corners wait (``plan:corner:tt_025C_1v00`` and the other corner rows).
   * - 72 (20)
     - A cell left out of the written library after a miss makes
       ``dfflibmap`` abort ("D latches are not supported") and lets ``abc``
       map around a gate.
     - high
     - Mapping and operating points read the complete nominal library in
       ``build/lib_nominal/``, which no leave-out touches. Timed paths run on
       that netlist and are timed on the written files.
     - ``tests/test_mapping.py`` (``test_gate_with_an_arc_left_out_stops_abc``)
       shows the failure. The release of 2026-12-21 leaves nor2_1 B to Y out
       of the written files, and the pipeline still maps from the nominal
       library. A timed path through that arc finds no path in the
       written files, and ``urvary path`` names the left-out arc of the
       instances in its arguments. Planted leave-outs of an inv_1 and a
       nand2_1 arc leave the netlist and operating points unchanged and are
       named by ``urvary ops``, ``urvary path`` and ``urvary verify``
       (``tests/test_ops_files.py``, ``tests/test_paths.py``,
       ``tests/test_verify_release.py``).
   * - 73 (21)
     - Over N stages sta adds stage sigmas in quadrature while the samples'
       mean shifts add linearly, so its sigma part falls 7 % short at N = 3
       and 15 % at N = 5 for a shift of 0.49 std dev, and a correct library
       fails the path's sigma gate.
     - high
     - The path deck measures every stage, and the gate applies sta's stage
       sum to the moments of each stage's samples: stage sigmas in
       quadrature in ``normal`` mode, mean shifts, variances and third
       moments added in ``skew_normal`` mode.
     - ``tests/test_paths.py`` (``test_counter_paths_export_every_stage``,
       ``test_counter_stages_add_up_to_the_path`` and the stage-sum tests);
       the release run of 2026-12-22, 1,000 samples of the count1 path (6
       stages) and the count0 path (8 stages), all 16 of their gates passed
       (Timed Path Check, section 9). Paths through a left-out arc or a
       second sequential arc stay in ``plan:miss:path_one_stage``.
   * - 74 (22)
     - A netlist mapped with the kit library holds types outside urvary's
       list (a2bb2oi_1, conb_1), so a user's mapped design is refused at
       every corner.
     - medium
     - Built: nominal tables for the operating points only for single-output
       gates, a pins-only Liberty for cells without input pins, and one line
       naming a cell with no kit netlist. Not built: sequential, multi-output,
       three-state and input-only types, and timed paths of such a design.
     - ``tests/test_extra.py`` (the case design ``tests/cases/ops/mixed``
       with a2bb2oi_1 and conb_1); the rest in ``plan:design:any_mapped``

14. Review of the Path Stage Check
==================================

The change under review adds the counter paths of 6 and 8 stages with the
stage sum, the clock phases cut to half the window, the port loads, the
20-sample CI copy and the per-path costs. The reader regenerated the four path
decks from the committed Liberty and reran them in ngspice, at 1.8 V against
the uncut 10 ns clock and at 1.0 V with the supplies of the same decks set to
1.0 V (nominal and seeds 9000 to 9006). The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 75
     - At 1.0 V half the window of the count0 to count2 path is at least
       9 ns, longer than the design's 4.75 ns clock phases, and a phase is
       only ever cut. The first launch drives count0/Q from its operating
       point (high) to low, and count2/D has not come back by the second
       launch. In 5 of 7 samples (seeds 9000, 9002, 9003, 9004 and 9006)
       count2/D stood at -0.07 to 0.001 V at the trigger (10.874 ns)
       against a start level of 1.0 V, and reached it only after 12 ns. The
       retry at five times the window keeps the same phases, so the path
       check stops at 1.0 V. With 40 ns phases seed 9000 started at 1.0 V
       and measured 9.051 ns.
     - high
     - Set every flat part of the path clock to half the window, lengthened
       as well as cut, so that the first launch has a whole window to
       settle and the retry lengthens it too. Not built yet, because no path
       runs below 1.8 V before the lower corners are built.
     - ``plan:miss:path_low_corner_phases``
   * - 76
     - At 1.0 V the D pin of stage0 switches in the middle of the design's
       low phase, 2.49 ns before stage0/CLK, which is half the nominal CLK
       to Q fall of 4.98 ns that the plan requires of a data lead until
       setup is built at the corner. The Q fall deck measured 5.027 ns
       nominal against 4.975 ns with a 4.79 ns lead (+52.6 ps), and seed
       9000 moved by -22.5 ps.
     - medium
     - Place the toggle at the plan's data lead before the launching pin's
       own clock edge, and stop when the phase cannot hold it. Not built
       yet. At 1.8 V the lead of the Q fall path is 0.50 ns against a CLK to
       Q fall of 0.53 ns, and the shortened deck moved no path delay by more
       than 0.26 ps against the uncut clock.
     - ``plan:miss:path_low_corner_phases``
   * - 77
     - At a corner without a committed path result the dry run prices each
       path at the default 2 ns window and a lead of 3.625 ns (the export
       cut to 1 ns phases) or 4 ns, 1,125 to 1,200 steps a run. At 1.0 V
       the deck runs uncut to the second launch at 11.13 ns and a window of
       at least 8.0 ns (Q rise) to 18.0 ns (count0), taking the ngspice
       nominal of 3.57 and 8.72 ns as the late arrival, which is 3,826 to
       5,826 steps, 3.2 to 5.2 times the count. The cost rows
       ``pipeline:1`` to ``pipeline:4`` are keyed by place in the path
       list and record no deck, so a changed path keeps its old price
       silently.
     - medium
     - Take each path's window from OpenSTA on the corner's nominal
       library, which exists before the Monte Carlo, apply the deck's own
       phase rule for the lead, and key each cost row by the path's
       arguments. Not built yet.
     - ``plan:miss:path_low_corner_phases``

At 1.8 V the cut phases moved no delay by more than 0.26 ps against the
10 ns clock (nominal and seed 9000 of all four paths), and the port
capacitors sit on count1/Q (15 fF) and count0/Q (5 fF) as the SDC sets them.
Consecutive gate stages correlate by up to 0.45 in the 1,000-sample result,
and the bootstrap draws every stage with the same picks, so the path side of
the expected miss rate holds it. Every run checks sta's printed arrival
against the stage sum, so a path where the two differ stops rather than
passes. The 20-sample copy is compared at nine digits, so a deck change that
moves any delay is caught.

15. Faults Found After Release
==============================

Each row below is a fault of a released file found after its release, with the
test that now holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test, or pending row
   * - 78
     - dfrtp_4 RESET_B to Q, which has no ``when``, was taken with CLK high;
       with CLK low its fall slew at 1.5 ns and 16.6 fF is 115.7 ps against
       70.8 ps written.
     - high
     - Taken with CLK low, the slower state.
     - ``tests/test_clear_clock_low.py``
   * - 79
     - abc cannot map the default design with the written files, because
       nor2_1 pin B has no arc.
     - medium
     - The mean bound takes three spreads where larger, and nor2_1's design
       run 400 dies (section 16). B to Y is written.
     - ``tests/test_mapping.py``

16. Review of the Mean Gate and Design Run Change
=================================================

The bound of the written mean and the design run's count per cell were
reviewed once by a reader who was given the requirements, the plan, the
change and the committed reports. The reader read the code and ran short
sampling simulations, but ran no ngspice. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 80
     - The written nominal table must equal the run's, so a mean differs from
       the run's by its shift difference, and its new bound is never below the
       shift's. The mean gate can fail only where the shift gate fails, yet
       its figures are counted as judged.
     - medium
     - Stated in the flow document (section 9). The mean stays printed as the
       figure sta adds in ``skew_normal`` mode, and the counts are kept.
     - ``tests/test_verify.py`` (``test_mean_bound_set_by_three_spreads``)
   * - 81
     - At 15 of the 37 points where three spreads set the mean's bound, the
       former 2 ps floor lay 2 to 3 spreads out and held the mean more tightly
       than the shift gate.
     - low
     - The loss is stated in the flow document.
     - None
   * - 82
     - nor2_1's design run was extended only after its miss. A shift 0.5 ps
       off at a std dev of 2.6 ps is then caught in 19.2 % of runs, against
       21.7 % on 200 dies and 38.9 % with 400 dies for every cell.
     - high
     - The second look is a rule for every cell, with its chances in the flow
       document. 400 dies for every cell is not built.
     - ``test_design_run_second_look``; ``plan:miss:design_second_look``
   * - 83
     - Once a report kept cells of another count, a rerun of one cell under
       another seed base kept the other cells with no message, so a rerun
       after a miss could go unseen.
     - high
     - A report keeps another cell only where it starts at the same seed, and
       of another count only in the design run.
     - ``tests/test_montecarlo.py``
       (``test_report_keeps_a_cell_of_another_sample_count``)
   * - 84
     - ``urvary mc`` of one cell at 100 samples kept the other cells at 400
       in the library report.
     - medium
     - The library report and the rerun report are replaced whole on another
       count, as before. ``urvary verify`` does not compare a file's count
       with the corner's.
     - As row 83
   * - 85
     - The verify report's header gave two counts of the design run without
       naming which cell held which.
     - low
     - Each count names its cells where they differ.
     - ``test_run_spans_name_the_cells_of_each_count``
   * - 86
     - Under strong skew a correct shift or mean misses three spreads more
       often than the 0.27 % printed (0.34 % for lognormal dies of skewness
       6.2, 400 against 200 dies, in a one-off run of 40,000 trials). The
       library's part of the spread comes from the written std dev, the
       figure under test.
     - low
     - None. Taking that part from the run's std dev would move every shift
       verdict of the release.
     - None
   * - 87
     - Misses come per table, not per point: the shift of nor2_1 B to Y
       ``cell_fall`` lies above the rerun's at every one of its 60 rerun
       points, so the expected misses arrive in clusters.
     - low
     - None. The expected count is stated as a sum over points.
     - None
   * - 88
     - The change updated no document and left
       ``plan:miss:mean_near_zero`` standing.
     - medium
     - The flow document, the README and ``signoff/pending`` were brought in
       line.
     - None
