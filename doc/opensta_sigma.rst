..
   ----------------------------------------------------------------------------
   opensta_sigma.rst: sigma groups read by the installed OpenSTA
   ----------------------------------------------------------------------------

=============================
Sigma Groups in OpenSTA 3.1.0
=============================

1. Library Form
===============

Every urvary Liberty file holds one cell at one corner. Beside each nominal
table of a characterised arc it carries the matching ``ocv_sigma`` group, with
its own ``index_1`` and ``index_2`` because the sigma grid is set by the
design's operating points and differs from the nominal grid. A table with a
normal sample holds one ``early_and_late`` group. A table with significant skew
holds one ``early`` and one ``late`` group. A sigma left out by the statistics
is not written, and a comment in the timing group gives the reason.

The two ``ocv_sigma_cell_rise`` groups below were written by
``urvary.liberty.write_cell_library`` and read by ``sta`` 3.1.0 with no warning
or error.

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

The templates are ordinary ``lu_table_template`` groups with placeholder
indices. Yosys 0.69 reads the same files with ``read_liberty -lib``.

2. Enabling POCV
================

Sigma is applied only in a POCV mode, set with ``sta::set_pocv_mode`` before
the first timing update. The modes accepted by this build are listed below.

=============== ===========================================================
Mode            Effect of ``ocv_sigma`` groups on paths
=============== ===========================================================
``scalar``      None. This is the default mode.
``normal``      Mean plus or minus the quantile times sigma at every stage.
``skew_normal`` None. ``report_dcalc`` still prints the sigma values.
=============== ===========================================================

Any other mode name is accepted without a message and sets the mode to
``scalar``, so the probe script prints ``sta::pocv_mode`` after setting it. The
quantile is read with ``sta::pocv_quantile`` and is 3.0 by default.

In one manual run, setting the mode after ``report_checks`` gave a report
without sigma and then an abort (``free(): invalid pointer``, exit status 134).
No test covers that case.

A Tcl error in the script makes ``sta -exit`` stop with exit status 1. The
tests also require the script's last line and reject any ``Warning`` or
``Error`` line.

3. Groups Read
==============

The behaviour of each group and ``sigma_type`` in ``normal`` mode is given in
the table below, where q is the quantile. Max and min refer to the path delay
analysis.

=================================== ================== =========================================
Group                               ``sigma_type``     Behaviour
=================================== ================== =========================================
``ocv_sigma_cell_rise``, ``_fall``  ``early_and_late`` Max adds and min subtracts q times sigma.
``ocv_sigma_cell_rise``, ``_fall``  ``early``          Used by min paths only.
``ocv_sigma_cell_rise``, ``_fall``  ``late``           Used by max paths only.
``ocv_sigma_rise_transition`` etc.  ``early_and_late`` Read and printed as ``Slew sigma``.
``ocv_sigma_rise_constraint`` etc.  any                Ignored, with no warning.
``ocv_sigma_rise_constraiint`` etc. ``early_and_late`` Added to setup and to hold.
``ocv_sigma_rise_constraiint`` etc. ``late``           Added to setup.
``ocv_sigma_rise_constraiint`` etc. ``early``          Added to hold.
any ``ocv_sigma`` group             unknown name       Dropped, with no warning.
=================================== ================== =========================================

A delay with only a ``late`` group has an early sigma of zero. The late value
is not copied into it.

``report_dcalc`` prints one delay sigma under both labels, ``sigma(early)`` and
``sigma(late)``. For a split table both labels show the late entry. For a table
with only an ``early`` group no delay sigma line is printed. No constraint
sigma is printed for check arcs in any case.

Constraint sigma is read only from the misspelt group names
``ocv_sigma_rise_constraiint`` and ``ocv_sigma_fall_constraiint``. urvary writes
the standard names, and ``opensta_constraint_alias=True`` (the
``--opensta-constraint-alias`` option) adds a misspelt copy of every constraint
sigma group. The strict reader ``urvary.liberty.read_tables`` rejects an
unknown ``sigma_type``, because sta would drop such a group silently.

The binary also contains the group names ``ocv_std_dev_*``,
``ocv_mean_shift_*`` and ``ocv_skewness_*``, found with ``strings``. They were
not tried.

4. Measured Values
==================

The values below were printed by sta on the probe library built from
``tests/cases/liberty`` (synthetic tables of ``sky130_fd_sc_hd__dfrtp_4``) with
a clock and input transition of 0.05 ns, 0.03 pF on the output port and
quantile 3. The constraint sigma is written under the misspelt names unless
stated. Expected is the mean plus or minus three sigma of the written tables,
and times are in ns.

=========================================== ======== ============== ======== ===========
Quantity                                    Mean     Sigma          Expected sta printed
=========================================== ======== ============== ======== ===========
``report_dcalc`` CLK to Q fall sigma                 0.014          0.014    0.014000
``report_dcalc`` CLK to Q rise sigma(early)          0.0112 early   0.0112   0.018200
CLK to Q rise, max path                     0.40075  0.0182 late    0.45535  0.455350
CLK to Q rise, min path                     0.40075  0.0112 early   0.36715  0.367150
CLK to Q fall, max path, 0.002 pF load      0.36654  0.0126         0.40434  0.404340
Setup, D falling                            0.160125 0.030985       0.253080 0.253080
Setup, D falling, standard group name       0.160125 0.030985       0.253080 0.160125
Hold, D falling                             -0.06285 0.025784 early 0.014503 0.014503
=========================================== ======== ============== ======== ===========

The 0.002 pF load lies below the first load index of the sigma table, so the
value printed on that row also shows that sta extends the end interval
linearly, as ``urvary.liberty.interpolate`` does.

5. Slack
========

The columns of a ``report_checks`` path show mean plus or minus the quantile
times sigma for each stage, but the slack is not their sum. sta combines the
arrival and the check sigma in quadrature. For the setup path of section 4 the
slack is 2 - 0.160125 - 0.36654 - 3 (0.0126² + 0.030985²)^½ = 1.372988 ns,
which is what sta printed.

6. Tests
========

Each behaviour in sections 2 to 5 is checked in ``tests/test_opensta_sigma.py``
against values interpolated from the written tables, so the tests fail when sta
changes any of them. The abort after a late mode change and the names found
with ``strings`` are the exceptions. The tests are listed below.

====================================================== ==========================================
Test                                                   Behaviour
====================================================== ==========================================
``test_sta_reads_without_warning``                     Both cells, with and without the alias
``test_pocv_mode_command``                             ``set_pocv_mode``, modes and quantile
``test_sta_fails_on_tcl_error``                        Exit status after a Tcl error
``test_report_dcalc_prints_table_sigma_at_grid_point`` Printed sigma and its labels
``test_paths_use_late_for_max_and_early_for_min``      Path delays and extrapolation
``test_early_group_alone``                             An ``early`` group without ``late``
``test_unknown_sigma_type_is_ignored_silently``        Unknown ``sigma_type``
``test_standard_constraint_name_is_ignored``           Standard constraint group names
``test_misspelt_constraint_name_is_used``              Misspelt names, checks, slack and printing
====================================================== ==========================================
