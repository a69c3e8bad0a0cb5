..
   ----------------------------------------------------------------------------
   opensta_sigma.rst: sigma groups read by the installed OpenSTA
   ----------------------------------------------------------------------------

=============================
Sigma Groups in OpenSTA 3.1.0
=============================

1. Library Form
===============

Every urvary Liberty file holds one cell at one corner, in two forms. Beside
each nominal table of a characterised arc (``cell_rise``, ``cell_fall``,
``rise_transition``, ``fall_transition``, ``rise_constraint`` and
``fall_constraint``) the released file carries the two ``ocv_sigma`` groups
below, and the LVF form in the subfolder ``lvf/`` (library name ending in
``__lvf``) carries all five. Each group carries the index_1 and index_2 of
its nominal table, so it covers the pin's declared range. In the table, T is
the nominal table name and q is 3.

=========================== ================== =========================================
Group                       ``sigma_type``     Values
=========================== ================== =========================================
``ocv_sigma_T``             ``early``          std_dev - mean_shift / q, and for a
                                               constraint std_dev + mean_shift / q
``ocv_sigma_T``             ``late``           std_dev + mean_shift / q
``ocv_std_dev_T``           none               sample standard deviation (LVF form)
``ocv_mean_shift_T``        none               sample mean less the nominal value (LVF
                                               form)
``ocv_skewness_T``          none               sample skewness (LVF form)
=========================== ================== =========================================

The two forms exist because of the ``normal`` mode behaviour of section 3.
With both kinds of group in one file, ``normal`` mode reads ``ocv_std_dev`` and
drops the mean shift, so the released file holds only the early and late
sigma, and ``skew_normal`` mode needs the LVF form. A constraint's early sigma
equals its late one, because sta adds the early sigma to a hold check and the
late one to setup, and both must reach the mean plus q std dev.

No ``early_and_late`` group is written. With ``opensta_constraint_alias=True``
(the ``--opensta-constraint-alias`` option) every sigma and moment group of a
constraint table is also written under the misspelt name (for example
``ocv_sigma_rise_constraiint`` and ``ocv_std_dev_rise_constraiint``). An arc
whose statistics leave out a delay or constraint table, or that stands in
``signoff/pending`` after such a miss, is not written at all, because
OpenSTA 3.1.0 times an edge whose delay sigma is missing with the nominal delay
on both the early and the late side and gives no warning. A missed transition
sigma alone is left out by itself, because a probe showed no change of any
downstream delay from it, only of the reported slew. A comment in the pin names
what was left out, and the library attribute ``urvary_left_out`` lists it.

The ``cell_rise`` groups of CLK to Q below were written in the LVF form by
``urvary.liberty.write_cell_library`` from the test case of
``sky130_fd_sc_hd__dfrtp_4``. ``sta`` 3.1.0 reads the file with no warning or
error, and Yosys 0.69 reads it with ``read_liberty -lib``.

.. code-block:: text

   ocv_sigma_cell_rise ("delay_template_2x3") {
       sigma_type : "early";
       index_1 ("0.05, 0.4");
       index_2 ("0.005, 0.03, 0.1");
       values ("0.0092, 0.0112, 0.0168", \
               "0.0148, 0.0168, 0.0224");
   }
   ocv_sigma_cell_rise ("delay_template_2x3") {
       sigma_type : "late";
       index_1 ("0.05, 0.4");
       index_2 ("0.005, 0.03, 0.1");
       values ("0.01495, 0.0182, 0.0273", \
               "0.02405, 0.0273, 0.0364");
   }
   ocv_std_dev_cell_rise ("delay_template_2x3") {
       index_1 ("0.05, 0.4");
       index_2 ("0.005, 0.03, 0.1");
       values ("0.012075, 0.0147, 0.02205", \
               "0.019425, 0.02205, 0.0294");
   }
   ocv_mean_shift_cell_rise ("delay_template_2x3") {
       index_1 ("0.05, 0.4");
       index_2 ("0.005, 0.03, 0.1");
       values ("0.008625, 0.0105, 0.01575", \
               "0.013875, 0.01575, 0.021");
   }
   ocv_skewness_cell_rise ("delay_template_2x3") {
       index_1 ("0.05, 0.4");
       index_2 ("0.005, 0.03, 0.1");
       values ("0.25, 0.3, 0.35", \
               "0.4, 0.45, 0.5");
   }

The templates are ordinary ``lu_table_template`` groups with placeholder
indices.

2. Enabling POCV
================

Sigma is applied only in a POCV mode, set with ``sta::set_pocv_mode`` before
the first timing update. The modes accepted by this build are listed below,
where q is the quantile.

=============== ==================================================================
Mode            Stage delay and slew on a path
=============== ==================================================================
``scalar``      Nominal. This is the default mode.
``normal``      Nominal plus or minus q times sigma. Sigma is ``ocv_std_dev`` when
                the table has one, else the ``ocv_sigma`` group of the path side.
``skew_normal`` Nominal + mean_shift ± std_dev (q + skewness (q² - 1) / 6), from
                the three moment groups. ``ocv_sigma`` groups are not used.
=============== ==================================================================

Any other mode name is accepted without a message and sets the mode to
``scalar``, so the probe script prints ``sta::pocv_mode`` after setting it. The
quantile is read with ``sta::pocv_quantile`` and is 3.0 by default.

In ``skew_normal`` mode the skew term has the same sign on both sides. The late
value is nominal + mean_shift + std_dev (3 + 8 skewness / 6) and the early value
is nominal + mean_shift - std_dev (3 + 8 skewness / 6), so a positive skewness
widens both sides by the same amount, where a positively skewed distribution
has a longer late tail and a shorter early one. The CLK to Q rise rows of
section 4 show it: 0.46123 and 0.36127 ns lie 0.04998 ns either side of
nominal + mean_shift, 0.41125 ns.

In one manual run, setting the mode after ``report_checks`` gave a report
without sigma and then an abort (``free(): invalid pointer``, exit status 134).
No test covers that case.

A Tcl error in the script makes ``sta -exit`` stop with exit status 1. The
tests also require the script's last line and reject any ``Warning`` or
``Error`` line.

3. Groups Read
==============

The behaviour of each group in the two POCV modes is given in the table below.
Max and min refer to the path delay analysis. The transition groups are read
in the same way as the delay groups named in the table, which the tests check
through ``report_dcalc`` and the driver waveform slew only.

=================================== ================== =============== =============================================
Group                               ``sigma_type``     Mode            Behaviour
=================================== ================== =============== =============================================
``ocv_std_dev_cell_rise`` etc.      none               ``normal``      Sigma of max and min paths. Any
                                                                       ``ocv_sigma`` group of the table is unused.
``ocv_sigma_cell_rise`` etc.        ``early_and_late`` ``normal``      Max adds and min subtracts q times sigma.
``ocv_sigma_cell_rise`` etc.        ``early``          ``normal``      Used by min paths only.
``ocv_sigma_cell_rise`` etc.        ``late``           ``normal``      Used by max paths only.
``ocv_mean_shift_cell_rise`` etc.   none               ``normal``      Ignored.
``ocv_skewness_cell_rise`` etc.     none               ``normal``      Ignored.
all three moment groups             none               ``skew_normal`` Used as given in section 2.
``ocv_sigma_cell_rise`` etc.        any                ``skew_normal`` Ignored.
any ``ocv_sigma`` group             unknown name       any             Dropped, with no warning.
=================================== ================== =============== =============================================

A delay with only an ``early`` group has a late sigma of zero. The early value
is not copied into it. ``ocv_std_dev`` wins in ``normal`` mode whether it is
written before or after the ``ocv_sigma`` groups.

Because of that rule, a file written by urvary is timed in ``normal`` mode with
the symmetric std_dev and without the mean shift. The early and late
``ocv_sigma`` groups take effect only where the moment groups are removed.

Constraint groups are read only under the misspelt names
``ocv_sigma_rise_constraiint``, ``ocv_std_dev_rise_constraiint``,
``ocv_mean_shift_rise_constraiint`` and ``ocv_skewness_rise_constraiint``, and
the same for fall. The standard names are ignored with no warning in every
mode. Under the misspelt names the rules above apply, with setup taking the
max side and hold the min side. In ``normal`` mode setup adds q times the late
sigma and hold adds q times the early sigma, and an ``early_and_late`` group
serves both. In ``skew_normal`` mode setup and hold both take the late value
nominal + mean_shift + std_dev (q + skewness (q² - 1) / 6). urvary writes the
constraint moments under the standard names only, so with the alias option a
``skew_normal`` run has no constraint spread. The strict reader
``urvary.liberty.read_tables`` rejects an unknown ``sigma_type``, because sta
would drop such a group silently.

``report_dcalc`` prints one ``ocv_sigma`` entry under both labels,
``sigma(early)`` and ``sigma(late)``, in ``normal`` and ``skew_normal`` mode
alike. For a table with ``early`` and ``late`` groups both labels show the late
entry. In one manual run with ``-min`` both labels showed the early entry. A table with only an ``early`` group, or with
no ``ocv_sigma`` group, prints no sigma line. The moment groups are never
printed. Their only trace is the line ``Driver waveform slew``, which is the late
slew of the mode in use (for example slew + q std_dev in ``normal`` mode). No
constraint sigma is printed for check arcs.

4. Measured Values
==================

The values in this section were printed by sta 3.1.0 on the probe library,
written by ``write_cell_library`` from the test cases in
``tests/cases/liberty`` (synthetic tables of ``sky130_fd_sc_hd__dfrtp_4``). The
clock and input transition is 0.05 ns, the output ports carry 0.03 pF and the
quantile is 3. At that point the CLK to Q tables hold the values below, in ns
except skewness.

=============== ======== ======== ======== ======== ========== ========
Table           Nominal  early    late     std_dev  mean_shift skewness
=============== ======== ======== ======== ======== ========== ========
``cell_rise``   0.40075  0.0112   0.0182   0.0147   0.0105     0.3
``cell_fall``   0.4231   0.0126   0.0154   0.014    0.0042     -0.3
=============== ======== ======== ======== ======== ========== ========

The arrival at ``capture/Q`` and the printed sigma are given below. The
library column names the groups left in the file, and expected is computed from
the written tables by the rules of sections 2 and 3.

=========================================== =============== ======================== ======== ===========
Quantity                                    Mode            Library                  Expected sta printed
=========================================== =============== ======================== ======== ===========
``report_dcalc`` CLK to Q rise sigma        both            as written               0.0182   0.018200
CLK to Q rise, max path                     ``normal``      ``ocv_sigma`` only       0.45535  0.455350
CLK to Q rise, min path                     ``normal``      ``ocv_sigma`` only       0.36715  0.367150
CLK to Q rise, max path                     ``normal``      as written               0.44485  0.444850
CLK to Q rise, min path                     ``normal``      as written               0.35665  0.356650
CLK to Q rise, max path                     ``skew_normal`` as written               0.46123  0.461230
CLK to Q rise, min path                     ``skew_normal`` as written               0.36127  0.361270
CLK to Q fall, max path                     ``skew_normal`` as written               0.4637   0.463700
CLK to Q fall, min path                     ``skew_normal`` as written               0.3909   0.390900
CLK to Q fall, max path, 0.002 pF load      ``normal``      ``ocv_sigma`` only       0.40812  0.408120
=========================================== =============== ======================== ======== ===========

The 0.002 pF load lies below the first load index of the sigma table, so the
last row also shows that sta extends the end interval linearly, as
``urvary.liberty.interpolate`` does.

The checks of ``capture/D`` against ``launch/Q`` are given below. The data
transition is 0.0625 ns rising and 0.0485 ns falling. Misspelt means that the
constraint groups named in the library column are renamed to the
``constraiint`` spelling. For the ``early_and_late`` row the early and late
pair of the fall check is replaced with one group holding the std_dev values.

================= =============== ================================ ======== ===========
Quantity          Mode            Library                          Expected sta printed
================= =============== ================================ ======== ===========
Setup, D falling  both            as written                       0.160125 0.160125
Setup, D falling  ``normal``      misspelt, ``early_and_late``     0.25308  0.253080
Hold, D rising    ``normal``      misspelt ``ocv_sigma``           -0.00023 -0.000230
Setup, D rising   ``normal``      misspelt, all groups             0.176544 0.176544
Setup, D rising   ``skew_normal`` misspelt, all groups             0.201947 0.201947
Hold, D rising    ``skew_normal`` misspelt, all groups             0.043311 0.043311
================= =============== ================================ ======== ===========

5. Paths and Slack
==================

Stage values add along a path, and the slack joins the arrival and the check
in the same way. In ``normal`` mode sta adds the stage variances, so the path
sigma is the root sum of squares. In ``skew_normal`` mode means, mean shifts,
variances and third moments (skewness times std_dev cubed) add, and the bound of
section 2 is taken on the sum.

The two-stage path of the probe runs from ``driver/CLK`` through ``driver/Q``
(falling, loaded by 0.0034 pF) to ``cleared/RESET_B`` and on through the
clear arc to ``cleared/Q``. For this path the clear arc is given the CLK to Q
``cell_rise`` statistics of the test case, and its tables are made flat in input
transition. Enabled clear arcs make sta take the max slew at
``cleared/RESET_B`` from the RESET_B arc of ``driver`` (0.05654 ns against
0.0541 ns), and the flat tables keep that slew out of the sum. The stages and
the printed arrival at ``cleared/Q`` are given below.

=========== ============ ============ ==========
Figure      CLK to Q     RESET_B to Q Sum
=========== ============ ============ ==========
Nominal     0.369368     0.34609      0.715458
mean_shift  0.003801     0.0105       0.014301
std_dev     0.01267      0.0147       0.019407
skewness    -0.2468      0.3          0.061704
=========== ============ ============ ==========

==================== =============== ========== ===========
Arrival              Mode            Expected   sta printed
==================== =============== ========== ===========
max                  ``normal``      0.773678   0.773678
min                  ``normal``      0.657238   0.657238
max                  ``skew_normal`` 0.789576   0.789576
min                  ``skew_normal`` 0.669942   0.669942
==================== =============== ========== ===========

Adding the skewness values in place of the third moments would give a max
arrival of 0.789356 ns, 0.22 ps from what sta printed.

For a setup check the check value adds to the arrival as a second stage. For
the setup path with the misspelt ``early_and_late`` group of section 4 the
slack is 2 - 0.160125 - 0.36654 - 3 (0.0126² + 0.030985²)^½ = 1.372988 ns,
which is what sta printed. For a hold check in ``skew_normal`` mode the mean
and mean shift of the check are subtracted from the arrival, but its third
moment is added, not subtracted. The hold slack of D falling with all
constraint groups misspelt is 0.288749 ns as printed, where a subtracted third
moment would give 0.313574 ns.

The probe script enables clear arcs (``sta_preset_clear_arcs_enabled``) only
after the reports of ``capture``. Enabled earlier, they make the max fall slew at
``launch/Q`` come from RESET_B (0.0508 ns against 0.0485 ns), which moves the
setup check of ``capture/D``.

6. Tests
========

Each behaviour in sections 2 to 5 is checked in ``tests/test_opensta_sigma.py``
on files written by ``write_cell_library``, in places edited as described,
against values interpolated from the written tables. The tests fail when sta
changes any of them. The exceptions are the abort after a late mode change and
the slews that enabled clear arcs give in section 5, which were read from
manual runs of the probe with ``-fields {slew}``. The tests are listed below.

========================================================= ==============================================
Test                                                      Behaviour
========================================================= ==============================================
``test_sta_reads_without_warning``                        Both cells, with and without the alias
``test_pocv_mode_command``                                ``set_pocv_mode``, modes and quantile
``test_sta_fails_on_tcl_error``                           Exit status after a Tcl error
``test_report_dcalc_prints_table_sigma_at_grid_point``    Printed sigma and its labels, both modes
``test_paths_use_late_for_max_and_early_for_min``         ``ocv_sigma`` paths and extrapolation
``test_early_and_late_group_serves_both_paths``           An ``early_and_late`` group
``test_early_group_alone``                                An ``early`` group without ``late``
``test_unknown_sigma_type_is_ignored_silently``           Unknown ``sigma_type``
``test_normal_mode_takes_std_dev_over_sigma_groups``      ``ocv_std_dev`` over ``ocv_sigma``, any order
``test_normal_mode_reads_std_dev_alone``                  ``ocv_std_dev`` alone, driver waveform slew
``test_skew_normal_mode_uses_moments``                    Skew-normal bounds, positive and negative skew
``test_two_stage_path_adds_moments``                      Stage sums in both modes
``test_standard_constraint_name_is_ignored``              Standard constraint group names
``test_misspelt_constraint_name_is_used``                 Misspelt ``ocv_sigma``, checks, slack, printing
``test_misspelt_constraint_moments_are_used``             Misspelt moment groups, checks and slack
========================================================= ==============================================
