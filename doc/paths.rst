..
   ----------------------------------------------------------------------------
   paths.rst: timed path rerun in ngspice against OpenSTA
   ----------------------------------------------------------------------------

================
Timed Path Check
================

1. Path
=======

The check takes one timed path of ``designs/pipeline`` at tt_025C_1v80,
exports it with OpenSTA's ``write_path_spice``, runs it in ngspice with the
kit's mismatch models and compares the delay distribution with the POCV
arrival that OpenSTA computes from the committed Liberty. The path is the worst
max path from ``stage0/CLK`` to the D pin of ``latch0``. Its pins are listed
below.

============== ====== ============================ =================================
Pin            Edge   Cell                         Note
============== ====== ============================ =================================
``clk``        rise   input port                   clock source, slew 0.150 ns
``stage0/CLK`` rise   ``sky130_fd_sc_hd__dfrtp_4`` characterised arc CLK to Q
``stage0/Q``   fall   ``sky130_fd_sc_hd__dfrtp_4`` drives net ``s0``, 0.004191 pF
``latch0/D``   fall   ``sky130_fd_sc_hd__dlxtp_1`` path end
============== ====== ============================ =================================

Net ``s0`` also loads ``stage1/D``. The path holds one characterised arc.
A path on through the latch D to Q arc to the port ``q0`` would hold two, but
``write_path_spice`` in sta 3.1.0 ends with a segmentation fault on every
path whose second cell arc is sequential. It does so for ``latch0`` D to Q,
for RESET_B to Q with ``sta_preset_clear_arcs_enabled`` set, and with the
kit's own Liberty as well as urvary's. The test
``test_path_through_the_latch_exports`` keeps the latch path as an expected
failure.

2. OpenSTA Figures
==================

``urvary/tcl/path.tcl`` reads every Liberty file of the corner from ``lib/``,
the mapped netlist and ``designs/pipeline/pipeline.sdc``, sets the POCV mode
before the first timing update and prints the path with ``report_checks
-fields {variation slew} -digits 6``. It runs three times, as listed below.
The parser accepts only the line forms that sta prints for a path and stops on
any other line.

=== ============ ======== ====================================
Run Mode         Quantile Gives
=== ============ ======== ====================================
1   ``scalar``            nominal arrival
2   ``normal``   0        POCV mean and the SPICE export
3   ``normal``   1        mean plus one sigma
=== ============ ======== ====================================

The path sigma is the arrival of run 3 less that of run 2. sta adds the stage
variances in normal mode, so this difference must equal the root sum of
squares of the stage sigmas printed in the report, and the run stops when it
does not. Arrivals are taken relative to the arrival at the clock port, which
is the launch clock edge because the SDC sets no source latency.

3. Deck
=======

``write_path_spice`` needs a subcircuit for each cell and reads the last word
of every X line as a call to another subcircuit. The extracted netlists hold
the kit's transistors as X lines ending in ``l=...``, so urvary writes
``build/paths/CORNER/cells.spice``, in which each cell's devices sit in a
``CELL_core`` subcircuit defined before a wrapper ``CELL`` that calls it. sta
3.1.0 takes the called name from the line after an X line, so the call in the
wrapper is followed by a comment that ends in the name of the core.

The exported deck is run as written apart from the changes listed below.

================================================= ===========================================
Change                                            Reason
================================================= ===========================================
models from ``build/kit/models_tt_mm.spice``,     one mismatch draw per sample; the nominal
with ``.option seed=9000+k`` ahead of them        run reads ``models_tt.spice``
subcircuit include made absolute, ``.temp 25``    the deck runs in a worker folder, and the
added                                             export sets no temperature
``.tran`` and ``.print`` replaced by a            the measurements follow the cell decks,
``.control`` block                                and ``.print`` would list every time point
``stage0/RESET_B`` held at VDD                    sta ties inputs of unknown value to ground,
                                                  which holds the flop in reset
``stage0/D`` high until 8.5 ns, then low          the clock edge at 1 ns stores a one, and the
                                                  edge at 11 ns launches the measured fall
``latch0`` added at ``latch0/D`` with GATE low    the export writes the side loads of the last
                                                  net but not the end instance, which would
                                                  drop 2.0 fF of the 4.2 fF load
0.1 milliohm ties of nets without parasitics      at 0.1 milliohm one run took 50,781 Newton
raised to 1 ohm                                   iterations against 7,096 at 1 ohm, and the
                                                  nominal delay moved by 0.004 ps
================================================= ===========================================

GATE is held low on the added latch because sta ties the side loads it writes
in the same way and the Liberty pin capacitance is measured in that state. In
the design ``latch0/GATE`` is the clock, so the real latch is transparent while
its D pin switches.

The clock source is sta's own, a ramp of 0.25 ns from 0 to 1.8 V whose 20 to
80 % time is the 0.150 ns slew of the SDC, as for the Liberty's ramp driver.
The run stops when the exported ramp differs from that by more than 2 ps.

4. Measurement
==============

The path delay runs from the 50 % crossing of ``clk`` on the second rising
edge to the 50 % crossing of ``latch0/D``, at the Liberty's delay thresholds.
``latch0/D`` must be within 10 % of VDD of 1.8 V just before that edge and of
0 V at the end of the run, and every measurement prints an explicit failure
marker when it finds no crossing. The run ends one window after the edge. The
window is twice OpenSTA's late arrival (mean plus three sigma) plus 0.5 ns,
rounded up to a multiple of 0.5 ns, which gives 2.0 ns. A sample without a
delay is run again once with a window five times longer. A sample that still
fails stops the check, and no sample is dropped.

The transient step is the Monte Carlo step of 5 ps. Over the nominal run and
five samples, a 0.5 ps step moved the delay by 0.045 ps on average with a
spread of 0.011 ps, against a path sigma of 14 ps.

5. Result
=========

The gate passes when the OpenSTA mean and sigma are each within 10 % of the
ngspice figure. OpenSTA runs in ``normal`` mode on the released files, so its
sigma on this path is the late sigma of dfrtp_4 CLK to Q fall, std dev plus a
third of the mean shift. The committed result ``reports/path/tt_025C_1v80.json``
was made by ``python3 -m urvary.cli path --samples 1000 --write
reports/path/tt_025C_1v80.json`` in the release run of 2026-12-20, on the
400-sample library, with seeds 9000 to 9999, and holds the SHA-256 of both
Liberty files read. Its figures and those of a 100-sample run with seeds 9000
to 9099 are listed below.

================================= ========== =============== =============
Figure                            OpenSTA    ngspice, 1,000  ngspice, 100
================================= ========== =============== =============
nominal arrival (ns)              0.529332   0.528255        0.528255
mean arrival (ns)                 0.529332   0.527987        0.528336
sigma (ps)                        14.444     14.248          13.596
OpenSTA mean error                           +0.3 %          +0.2 %
OpenSTA sigma error                          +1.4 %          +6.2 %
expected miss rate from sampling             1.7 %           20.8 %
================================= ========== =============== =============

Both runs pass. The expected miss rate is the chance that a correct Liberty
misses the sigma bound through sampling alone, for normal samples. A sigma
from n samples has a relative spread of about 1/sqrt(2(n - 1)). The Liberty
sigma comes from 400 samples, so the spread of the ratio of the two sigmas is
0.042 with a 1,000-sample path and 0.079 with a 100-sample path. The spread of
the mean adds nothing that shows at this precision.

6. Use in CI
============

The check for CI is ``python3 -m urvary.cli path --samples 100
--check-committed reports/path/tt_025C_1v80.json``, which ``.ci/run`` calls.
The command exits with status 1 when the committed file is missing or
garbled, when the hash of a Liberty file or an OpenSTA figure differs from the
committed one, when the committed figures miss the bound, or when the fresh
100-sample run misses it. The 100-sample run, pinned to one core of the shared
machine with an empty cache, took 343 s. The 1,000-sample run took 1,031 s
with four ngspice workers.

The committed result goes stale whenever the Liberty files are rewritten, and
is then made again with the 1,000-sample command above.

7. Limits
=========

The path holds one characterised arc, CLK to Q fall of dfrtp_4, for the
reason given in section 1, so the check does not yet test how sta combines
the sigma of two stages. The CI run is repeatable because its seeds are fixed,
but with 100 samples a correct Liberty would miss the sigma bound at about one
seed set in five. The added end latch holds GATE low, as noted in section 3.
The check covers tt_025C_1v80 only.
