..
   ----------------------------------------------------------------------------
   paths.rst: timed paths rerun in ngspice against OpenSTA
   ----------------------------------------------------------------------------

================
Timed Path Check
================

1. Paths
========

The check takes four timed paths of ``designs/pipeline`` at tt_025C_1v80,
exports each with OpenSTA's ``write_path_spice``, runs it in ngspice with the
kit's mismatch models and compares the spread of its delay with the early and
late arrival that OpenSTA computes from the committed Liberty, in ``normal``
and in ``skew_normal`` mode. Two paths run from ``stage0/CLK`` to the D pin of
``latch0``, one for each edge of Q, because the min path of a plain ``-to``
would take the faster edge. Two run from a counter flop through the gated
clock and the counter logic to a counter D pin. Each counter path is pinned
with ``-through``, because the min path of a plain ``-from`` and ``-to`` takes
another branch and the other Q edge. The paths are listed below, with the
stages that carry variation lines in sta's report.

======================= ============================================= ====== ========
Path                    OpenSTA arguments                             Stages End edge
======================= ============================================= ====== ========
Q fall                  ``-from stage0/CLK -fall_to latch0/D``        1      fall
                        ``-unconstrained``
Q rise                  ``-from stage0/CLK -rise_to latch0/D``        1      rise
                        ``-unconstrained``
count1                  ``-from count1/CLK -through _24_/Y``          6      rise
                        ``-rise_to count1/D -unconstrained``
count0 to count2        ``-from count0/CLK -through _26_/Y``          8      fall
                        ``-through _34_/Y -fall_to count2/D``
                        ``-unconstrained``
======================= ============================================= ====== ========

The stages of the count1 path are ``_41_`` (nand2_1, ``clk`` to ``_16_``),
``_42_`` (inv_1, to ``gclk``), ``count1`` CLK to Q fall, ``_24_``, ``_27_``
and ``_29_``. The count0 path has the same two clock stages, ``count0`` CLK to
Q rise and the five gates ``_25_`` (nand2_1 B), ``_26_``, ``_33_``, ``_34_``
and ``_35_``. The gate names are those that Yosys gives, so a change of the
mapping can move them, and sta then stops on the unknown pin. The count0 path
ends at ``count2/D``. A path from ``count0`` to ``count3/D`` runs through
nor2_1 B to Y (``_31_`` or ``_46_``) and is not judged yet
(``plan:miss:path_one_stage``). The two paths from ``stage0`` are detailed
below.

======================= ============================================= =====================
Path                    OpenSTA arguments                             Characterised arc
======================= ============================================= =====================
Q fall                  ``-from stage0/CLK -fall_to latch0/D``        dfrtp_4 CLK to Q fall
                        ``-unconstrained``
Q rise                  ``-from stage0/CLK -rise_to latch0/D``        dfrtp_4 CLK to Q rise
                        ``-unconstrained``
======================= ============================================= =====================

The pins of each path are listed below.

============== ========== ============================ =================================
Pin            Edge       Cell                         Note
============== ========== ============================ =================================
``clk``        rise       input port                   clock source, slew 0.150 ns
``stage0/CLK`` rise       ``sky130_fd_sc_hd__dfrtp_4`` characterised arc CLK to Q
``stage0/Q``   fall, rise ``sky130_fd_sc_hd__dfrtp_4`` drives net ``s0``, 0.004191 pF
``latch0/D``   fall, rise ``sky130_fd_sc_hd__dlxtp_1`` path end
============== ========== ============================ =================================

Net ``s0`` also loads ``stage1/D``. The Q rise path was added because its early
and late sigma differ more: at the path's slew and load the released file gives
a late sigma of 18.091 ps and an early sigma of 15.331 ps for Q rise, against
14.444 ps and 13.106 ps for Q fall, as OpenSTA printed them.

A path on through the latch D to Q arc
to the port ``q0`` would hold two, but ``write_path_spice`` in sta 3.1.0 ends
with a segmentation fault on every path whose second cell arc is sequential.
It does so for ``latch0`` D to Q, for RESET_B to Q with
``sta_preset_clear_arcs_enabled`` set, and with the kit's own Liberty as well
as urvary's. The test ``test_path_through_the_latch_exports`` keeps the latch
path as an expected failure.

2. OpenSTA Figures
==================

``urvary/tcl/path.tcl`` reads the Liberty files of one form, the mapped netlist
and ``designs/pipeline/pipeline.sdc``, sets the POCV mode before the first
timing update and prints the max or min path with ``report_checks -fields
{variation slew} -digits 6``. Each mode reads the form made for it, as
described in Sigma Groups in OpenSTA 3.1.0, section 1. For each path the script
runs eight times, as listed below, at the quantile of 3.

======================== =============== ================= ===========================
Liberty form             Mode            Path delay        Gives
======================== =============== ================= ===========================
released, ``*.lib``      ``scalar``      max and min       nominal arrival
released, ``*.lib``      ``normal``      max               late arrival, SPICE export
released, ``*.lib``      ``normal``      min               early arrival
LVF, ``lvf/*.lib``       ``scalar``      max and min       nominal arrival
LVF, ``lvf/*.lib``       ``skew_normal`` max and min       late and early arrival
======================== =============== ================= ===========================

The run stops when the eight reports name different pins or edges, when the
nominal arrivals of the two forms differ on one side by more than sta's
printing step, or when a report prints variation lines that its mode does not
print: one ``sigma`` line per stage in ``normal`` mode, four lines ``mean``,
``mean_shift``, ``std_dev`` and ``skewness`` per stage in ``skew_normal`` mode,
and none in ``scalar`` mode. It also stops when the four ``normal`` and
``skew_normal`` runs print different stages, and when the printed stage
figures do not give the printed arrival by sta's stage sum of section 5. The parser accepts only the line forms that sta prints for a path
and stops on any other line. Arrivals are taken relative to the arrival at the
clock port, which is the launch clock edge because the SDC sets no source
latency.

3. Deck
=======

``write_path_spice`` needs a subcircuit for each cell and reads the last word
of every X line as a call to another subcircuit. The extracted netlists hold
the kit's transistors as X lines ending in ``l=...``, so urvary writes
``build/paths/CORNER/cells.spice``, in which each cell's devices sit in a
``CELL_core`` subcircuit defined before a wrapper ``CELL`` that calls it. sta
3.1.0 takes the called name from the line after an X line, so the call in the
wrapper is followed by a comment that ends in the name of the core. Each path
has its own folder under ``build/paths/CORNER/`` for its reports and export.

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
RESET_B of the launching flop held at VDD        sta ties inputs of unknown value to ground,
                                                  which holds the flop in reset
D of the launching flop switched halfway          the first launch edge stores the level
between the opposite clock edge and the second    opposite to the launched edge, and the
launch edge, to the level of the launched Q edge  second launches it
every flat part of the clock cut to half the      the path settles within its late arrival,
window (section 4), ramps kept                    and the 10 ns period left the deck idle
                                                  for most of its 5 ps steps
a capacitor of the SDC's ``set_load`` on the      the export writes the port node but not
driver of each net that reaches an output port    its load (15 fF on ``count1_q``, 5 fF on
                                                  ``count0_q``)
the end instance added at the end pin, other    the export writes the side loads of the last
inputs low                                        net but not the end instance, which would
                                                  drop 2.0 fF of the 4.2 fF load of latch0/D
0.1 milliohm ties of nets without parasitics      at 0.1 milliohm one run took 50,781 Newton
raised to 1 ohm                                   iterations against 7,096 at 1 ohm, and the
                                                  nominal delay moved by 0.004 ps
================================================= ===========================================

The side inputs of the gates are held by the export at their sensitising
levels (for example ``_41_/B`` high), and the run stops when a gate input
other than the path's has no source. GATE is held low on the added latch because sta ties the side loads it writes
in the same way and the Liberty pin capacitance is measured in that state. In
the design ``latch0/GATE`` is the clock, so the real latch is transparent while
its D pin switches.

The clock source is sta's own, a ramp of 0.25 ns from 0 to 1.8 V whose 20 to
80 % time is the 0.150 ns slew of the SDC, as for the Liberty's ramp driver.
The run stops when the exported ramp differs from that by more than 2 ps.

4. Measurement
==============

The path delay runs from the 50 % crossing of ``clk`` on the second rising
edge to the 50 % crossing of the end pin in the path's edge, at the Liberty's
delay thresholds. The end pin must be within 10 % of VDD of its starting rail
just before that edge and of the other rail at the end of the run, and every
measurement prints an explicit failure marker when it finds no crossing. The
run ends one window after the edge. The window is twice OpenSTA's late arrival
in ``normal`` mode plus 0.5 ns, rounded up to a multiple of 0.5 ns, which gives
2.0 ns for Q fall, 1.5 ns for Q rise, 2.5 ns for the count1 path and 3.0 ns
for the count0 path. Each
flat part of the clock lasts at most half the window, so the first launch
edge has settled the path before the second one. On the nominal runs of the
counter paths this moved the count1 path delay by 0.24 ps (its ``_27_`` stage
by 0.18 ps) and the count0 path delay by 0.001 ps, and cut the count0 run from
11.1 to 6.8 s. Each stage delay runs from the 50 % crossing of the stage's input pin to the
50 % crossing of its output pin in the stage's edges, in the same run, and the
export's gate stages must name the output pins of sta's stages in the same
order. With no parasitics the stage delays add up to the path delay within
0.03 ps over 20 samples of each path. A sample without a delay, or without a
stage delay, is run again once with a window five times longer. A sample that still fails stops the check, and no sample is
dropped. Each delay is kept at nine significant digits, as the result file
holds it, so that a committed result is judged on the numbers of its run.

The transient step is the Monte Carlo step of 5 ps. Over the nominal run and
five samples of the Q fall path, a 0.5 ps step moved the delay by 0.045 ps on
average with a spread of 0.011 ps, against a path sigma of 14 ps.

5. What Is Judged
=================

Each mode is judged against sta's own formula, applied to the moments of the
ngspice path samples: the sample mean, the sample standard deviation (n - 1)
and the adjusted sample skewness. The formulas are given below for the
quantile of 3, as measured in Sigma Groups in OpenSTA 3.1.0, section 2.

=============== ===================================== =====================================
Mode            Late (max path)                       Early (min path)
=============== ===================================== =====================================
``normal``      mean + 3 std dev                      mean - 3 std dev
``skew_normal`` mean + std dev (3 + 4 skewness / 3)   mean - std dev (3 + 4 skewness / 3)
=============== ===================================== =====================================

In ``normal`` mode sta gives nominal + 3 late sigma and nominal - 3 early
sigma. The released file's late sigma is std dev + mean shift / 3 and its early
sigma std dev - mean shift / 3, so these equal the mean -+ 3 std dev of the
library's samples. In ``skew_normal`` mode sta gives nominal + mean shift -+
std dev (3 + 4 skewness / 3), with the same skew term on both sides.

On a path of more than one stage sta sums its stages, as measured in Sigma
Groups in OpenSTA 3.1.0, section 5, and again on the count0 path of this
design (below). In ``normal`` mode the nominal delays add and the late (max
path) or early (min path) stage sigmas add in quadrature. In ``skew_normal``
mode the mean shifts, the variances and the third moments (skewness times std
dev cubed) add, and the bound of the table above is taken on the sums. The
samples' own mean shifts add linearly, so the formula on the whole-path samples
would differ from sta's sum by up to (N - N^½) times the stage shift on N
stages. The check therefore applies sta's sum to the moments of each stage's
samples. A stage's late sigma is its std dev + shift / 3 and its early sigma
std dev - shift / 3, the shift being its sample mean less its delay in the
nominal run, and the sum starts from the ngspice nominal run of the path.

The sum was measured on the count0 path with the gates' nominal tables given
made-up sigma (``ocv_sigma`` early 3 % and late 5 % of the nominal delay, and
in the LVF form std dev 4 %, mean shift 1 % and skewness 2 times the nominal
value plus 0.1). The results are given below, in ns.

============== ========= =========== ============ ===========================
Path           Nominal   sta printed Stage sum    Alternative
============== ========= =========== ============ ===========================
normal max     1.105977  1.156210    1.156210     1.229910 (sigmas added)
normal min     1.088831  1.045787    1.045786     1.000448 (sigmas added)
skew max       1.105977  1.159424    1.159425     1.199646 (skewness added)
skew min       1.088831  1.046909    1.046909     1.007735 (skewness added)
============== ========= =========== ============ ===========================

The max and min nominal arrivals differ because the max path takes the slower
slew of both input arcs of ``_41_`` on to ``_42_``. Each side's sigma part is
therefore taken from sta's nominal of the same side. A path of one stage keeps
the formula on the whole-path samples, so a committed one-stage result is
judged exactly as before.

For each path, mode and side the check judges the two figures listed below.

============== ====================================== ================================ ============================
Figure         OpenSTA                                Reference                        Bound
============== ====================================== ================================ ============================
arrival        arrival                                formula on the samples           10 % of the reference
sigma part     arrival less OpenSTA's nominal         formula less the ngspice         20 % of the reference or
               arrival of the same side               nominal run                      1 ps, whichever is larger
============== ====================================== ================================ ============================

Four paths, two modes and two sides give 32 gates. Each gate line starts with
``PASS`` or ``FAIL`` and names the path, the mode, the side and the figure, for
example ``FAIL path stage0/CLK to latch0/D fall, normal, late, sigma part``.

6. Finding
==========

Beside the gates the check prints OpenSTA's early arrival in each mode against
the 0.135 % quantile of the samples and its late arrival against the 99.865 %
quantile. The quantiles come from the skew-normal maximum-likelihood fit of
``urvary.stats``, the same fit that the Liberty statistics use. The finding is
stored in the result and never fails a run.

7. Expected Miss Rate
=====================

Each gate line prints the chance that a correct Liberty misses the gate by
sampling alone, with the library's sigma from N samples (the attribute
``urvary_sigma_samples`` of the files read, 400 at tt_025C_1v80) and the path
from M samples. It is computed as follows.

1. The formula of the gate is evaluated on each of the 2,000 bootstrap
   resamples of the path samples that ``urvary.stats`` draws, and its standard
   deviation is the path's spread.
2. The library's figure is taken to spread as the same formula on N samples,
   which is the path's spread times the square root of M / N. This holds
   because each stage's samples stand for the cell's at the library point. On
   a path of more than one stage the formula is the stage sum, each resample
   drawing every stage with the same picks.
3. The two are taken as independent with a normal difference, so the chance
   is 2 Q(bound / (spread (1 + M / N)^½)), as ``urvary.verify.chance``
   computes it for the sigma check.

The approximation leaves out the spread that interpolation between the
library's grid points adds or removes, and takes sta's and ngspice's nominal
runs as exact. The arrival bound is some ten times the spread, so its chance
rounds to zero; the sigma part carries the chance. The sum of the chances over
all gates is printed as the misses expected by sampling alone.

8. Result File
==============

The command writes one JSON result, form 2, with ``--write`` or
``--write-sample``. It holds the corner, the sample count and seeds, the
library's sample count, the SHA-256 of the four Liberty files of both forms,
and for each path its arguments and pins, OpenSTA's nominal, early and late
arrivals in both modes with the stage figures sta printed, the ngspice nominal
delay, every sample delay, the moments, fitted quantiles and formula spreads,
the gates and the finding. A path also holds its stage count, the output pin
of each stage, the nominal run and every sample delay of each stage and their
moments. The committed check recomputes the stage moments from the stage
delays and fails on a path of more than one stage without them. Every number
is written at nine significant digits.
``--write`` adds the date, commit and command of the run. ``--write-sample``
leaves them out, so that the same inputs give the same bytes. A form 1 result,
which held one path in ``normal`` mode without its samples, is refused and
must be made again.

9. Results
==========

The committed result ``reports/path/tt_025C_1v80.json`` comes from the release
run of 2026-12-22 at commit 4bf0610: 1,000 samples of each of the four paths
(seeds 9000 to 9999) on the released 400-sample library, made with the first
command of section 10 on six workers in 3,160 s. It retried no run. The samples
are summarised below.

================================= ========== ========== ========== ==========
Figure                            Q fall     Q rise     count1     count0 to
                                                                   count2
================================= ========== ========== ========== ==========
stages                            1          1          6          8
end edge                          fall       rise       rise       fall
OpenSTA nominal, max (ns)         0.5293     0.4360     0.9314     0.9701
ngspice nominal (ns)              0.5283     0.4346     0.9257     0.9460
sample mean (ns)                  0.5280     0.4360     0.9270     0.9478
sample std dev (ps)               14.25      18.35      16.31      19.99
sample skewness                   +0.067     +0.232     +0.155     +0.261
================================= ========== ========== ========== ==========

The gates are listed below, sigma parts in ps. All 32 passed, and 0.08 misses
were to be expected by sampling alone.

========= =============== ===== ======== ======== ======== ======= ===========
Path      Mode            Side  Arrival  OpenSTA  Formula  Error   Miss rate
                                error    sigma    sigma    (bound)
                                         part     part
========= =============== ===== ======== ======== ======== ======= ===========
Q fall    ``normal``      late  +0.10 %  +41.97   +42.45   -0.49   0.00 %
                                                           (8.49)
Q fall    ``normal``      early +0.39 %  -42.20   -43.04   +0.84   0.00 %
                                                           (8.61)
Q fall    ``skew_normal`` late  -0.01 %  +42.58   +43.73   -1.15   1.12 %
                                                           (8.75)
Q fall    ``skew_normal`` early +0.53 %  -42.82   -44.31   +1.50   0.95 %
                                                           (8.86)
Q rise    ``normal``      late  -0.42 %  +53.06   +56.50   -3.44   0.00 %
                                                           (11.30)
Q rise    ``normal``      early +1.62 %  -48.82   -53.62   +4.80   0.00 %
                                                           (10.72)
Q rise    ``skew_normal`` late  +0.06 %  +61.11   +62.19   -1.08   0.63 %
                                                           (12.44)
Q rise    ``skew_normal`` early +1.02 %  -56.87   -59.31   +2.44   0.79 %
                                                           (11.86)
count1    ``normal``      late  +0.13 %  +43.49   +47.92   -4.42   0.00 %
                                                           (9.58)
count1    ``normal``      early -0.21 %  -43.42   -46.19   +2.77   0.00 %
                                                           (9.24)
count1    ``skew_normal`` late  -0.06 %  +44.87   +51.11   -6.24   0.62 %
                                                           (10.22)
count1    ``skew_normal`` early -0.07 %  -44.41   -48.47   +4.06   0.69 %
                                                           (9.69)
count0    ``normal``      late  +1.82 %  +55.35   +61.20   -5.85   0.00 %
                                                           (12.24)
count0    ``normal``      early +0.93 %  -51.02   -57.89   +6.87   0.00 %
                                                           (11.58)
count0    ``skew_normal`` late  +1.89 %  +63.15   +68.09   -4.94   1.40 %
                                                           (13.62)
count0    ``skew_normal`` early +0.88 %  -57.92   -64.31   +6.39   1.41 %
                                                           (12.86)
========= =============== ===== ======== ======== ======== ======= ===========

The miss rate is that of the sigma part; every arrival's rounds to 0.00 %.
On the counter paths the formula is the stage sum of section 5. The count0
``normal`` early sigma part is the closest to its bound, at 0.59 of it, while
its printed miss rate rounds to 0.00 %. The rate counts the sampling of the
library's std dev and of the path samples only, not the interpolation error of
the written tables, so it understates the chance of a miss in ``normal`` mode
(``plan:miss:path_chance``). On every counter path the stage sum of the
samples lies above sta's sigma part, by 6 to 14 %. The flop stage carries most
of it: its sample std dev is 14.46 ps (count1 Q fall) and 18.47 ps (count0 Q
rise) against a written 13.18 and 16.21 ps at the point sta looks up, while
each gate stage lies within 0.4 ps of its written std dev.

The stages of the counter paths are listed below, std devs in ps, as the run
printed them. OpenSTA's figures are those of the LVF form at the stage's slew
and load.

========= ============== ======== ========== ========= =========== ===========
Path      Stage          Edge     ngspice    Sample    OpenSTA     OpenSTA
                                  nominal    std dev   std dev     mean shift
                                  (ns)                             (ps)
========= ============== ======== ========== ========= =========== ===========
count1    ``_41_/Y``     fall     0.0652     4.62      4.80        -0.05
count1    ``_42_/Y``     rise     0.0942     1.91      1.97        +0.06
count1    ``count1/Q``   fall     0.5697     14.46     13.18       +0.01
count1    ``_24_/Y``     rise     0.0897     1.80      1.55        +0.05
count1    ``_27_/Y``     fall     0.0518     2.73      2.45        +0.12
count1    ``_29_/Y``     rise     0.0550     1.06      1.00        +0.03
count0    ``_41_/Y``     fall     0.0652     4.62      4.80        -0.05
count0    ``_42_/Y``     rise     0.0942     1.91      1.97        +0.06
count0    ``count0/Q``   rise     0.4561     18.47     16.21       +2.23
count0    ``_25_/Y``     fall     0.0727     3.15      3.13        +0.18
count0    ``_26_/Y``     rise     0.0862     1.96      1.55        +0.05
count0    ``_33_/Y``     fall     0.0620     2.79      2.77        +0.03
count0    ``_34_/Y``     rise     0.0651     1.39      1.12        +0.03
count0    ``_35_/Y``     fall     0.0444     2.06      2.16        +0.01
========= ============== ======== ========== ========= =========== ===========

The finding is given below, as OpenSTA's arrival less the fitted quantile.

========= =============== ======================= =======================
Path      Mode            Early against 0.135 %   Late against 99.865 %
========= =============== ======================= =======================
Q fall    ``normal``      +0.85 ps (+0.18 %)      -0.77 ps (-0.13 %)
Q fall    ``skew_normal`` +0.24 ps (+0.05 %)      -0.16 ps (-0.03 %)
Q rise    ``normal``      +1.29 ps (+0.33 %)      -8.26 ps (-1.66 %)
Q rise    ``skew_normal`` -6.76 ps (-1.75 %)      -0.21 ps (-0.04 %)
count1    ``normal``      -3.23 ps (-0.37 %)      -4.69 ps (-0.48 %)
count1    ``skew_normal`` -4.22 ps (-0.48 %)      -3.32 ps (-0.34 %)
count0    ``normal``      +3.03 ps (+0.34 %)      +10.84 ps (+1.07 %)
count0    ``skew_normal`` -3.87 ps (-0.43 %)      +18.64 ps (+1.84 %)
========= =============== ======================= =======================

The count0 path's late arrival lies 11 and 19 ps above the fitted point,
mostly because sta's nominal lies 24 ps (2.5 %) above the ngspice nominal run
on that path. The stage0 paths' sample std devs and skewnesses equal those of
the result of 2026-12-21 to the printed digits, while OpenSTA's figures differ
from the ones printed then (Q fall early sigma part -42.20 against -39.32 ps),
which came from an earlier release of the written files.

10. Use in CI
=============

The commands are listed below. Each exits with status 1 on a figure miss and
on any input it cannot read; a reason is printed on one line starting with
``FAIL``.

========================================================== ======================================
Command                                                    Does
========================================================== ======================================
``python3 -m urvary.cli path --samples 1000 --write``      release result, 1,000 samples of every
``reports/path/tt_025C_1v80.json``                         path, seeds 9000 to 9999
``python3 -m urvary.cli path --check-committed``           committed check: OpenSTA only, both
``reports/path/tt_025C_1v80.json --no-simulate``           modes, on the committed Liberty
``python3 -m urvary.cli path --samples 20 --no-gate``      fresh CI copy, 20 samples, seeds 9000
``--write-sample build/path/tt_025C_1v80.sample.json``     to 9019, compared by ``[[rebuilt]]``
========================================================== ======================================

The committed check reads the committed result, recomputes the moments,
quantiles and spreads from its sample delays and fails when they differ from
the stored ones. It then runs OpenSTA on the current Liberty and judges every
gate of section 5 against the stored samples. It fails with one line for each
gate missed, one for each Liberty file whose SHA-256 differs from the recorded
one (stale), one when the paths or their pins differ from the committed ones,
and one for a missing or garbled file. Gate misses are printed even when the
result is stale.

The committed copy of the fresh CI run is
``reports/path/tt_025C_1v80.ci_sample.json``, which ``make ci-path`` writes
with the same command on the released library. The copy holds 20 samples of
each path, not the 100 of the Monte Carlo sample, because a counter path run
takes about 7 s of one core here (11 s before the clock was shortened) and 100
samples of four paths would take about half an hour of CI's two cores. The copy
proves that the path flow rebuilds its committed numbers, which 20 samples do
as well as 100, and gates nothing.

``--no-gate`` prints the fresh run's gate lines but leaves its exit status to
errors alone, because the accuracy gate of CI is the committed 1,000-sample
result; 20 samples give 3.46 misses to expect on this library, and the run
that wrote the copy printed 4. ``signoff``'s
``[[rebuilt]]`` check compares a file other than Liberty as text with runs of
white space taken as equal, and gives numbers no leeway: in a trial on
throw-away files, ``1.0`` against ``1.000000`` and ``1.000000`` against
``1.005000`` both failed, and a change of spacing or line breaks passed. The
sample file is therefore written without date, commit or time and with every
number at nine significant digits, and two runs on the same inputs, one of them
with an empty cache, gave the same bytes.

The [[fault]] ``variance_for_sigma_path`` of ``signoff/urvary.toml`` writes the
library with the variance in place of every sigma into ``lib/`` and runs the
committed check. It prints
``FAIL path stage0/CLK to latch0/D fall, normal, late, sigma part``; the
margins are given in its comment.

11. Limits
==========

The export writes the port node of a net that leaves the design but not the
load that the SDC sets on it. The deck puts that load back as one capacitor on
the net's driver (section 3), which moved the ngspice nominal of the count1
path from 0.8783 to 0.9259 ns and of the count0 path from 0.9264 to 0.9460
ns, against sta's 0.9314 and 0.9701 ns. On a net with parasitics the load
would sit at the driver, not at the port. No judged path runs through nor2_1
B to Y.
The end-to-end gap of sta's arrival against the fitted 0.135 % and 99.865 %
points of the path samples is printed as the finding and never gates. The
fresh CI copy is repeatable because its seeds are fixed, but with 20 samples a
correct Liberty is expected to miss about 3.5 gates by sampling alone on this
library, which is why the copy does not gate. The added end
latch holds GATE low, as noted in section 3. The check covers tt_025C_1v80
only.
