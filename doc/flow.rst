..
   ----------------------------------------------------------------------------
   flow.rst: characterisation flow and measured figures
   ----------------------------------------------------------------------------

========================================
urvary Mismatch Characterisation Flow
========================================

1. Design
=========

urvary characterises the local-mismatch spread of sky130_fd_sc_hd sequential
cells at the operating points of a mapped design. Every figure comes from its
own ngspice runs on the netlists that ``signoff extract`` writes (Magic,
C-only, with diffusion areas), with the kit's own mismatch models. The output is
one Liberty file per cell and corner holding measured nominal delay, slew and
capacitance tables and, beside each characterised table, its early and late
``ocv_sigma`` groups and the LVF moment groups (``ocv_std_dev``,
``ocv_mean_shift`` and ``ocv_skewness``).

The gates that the design's logic is mapped to (inv_1, nand2_1 and nor2_1, the
fixed list of ``[library] cells`` in ``signoff/urvary.toml``) are characterised
in the same way and written beside the sequential cells, so that a timed path
through logic carries the gates' sigma.

The stages of a run are listed below. Each reads only what an earlier stage
wrote.

===== ==================== ================================================ =============================================
Step  Command              Reads                                            Writes
===== ==================== ================================================ =============================================
1     ``urvary kit``       kit tt_025C_1v80 Liberty header, combined models ``build/kit/header.json``, model sections
2     ``urvary extract``   ``signoff/urvary.toml``                          ``build/extracted/CELL.spice``
3     ``urvary nominal``   netlists, header, kit index values               ``build/nominal/``, ``build/lib_nominal/``
4     ``urvary ops``       design, SDC, nominal Liberty                     ``build/DESIGN/mapped.v``, ``build/ops/``
5     ``urvary mc``        operating points, netlists, ``tt_mm`` models     ``build/stats/``, ``build/reports/sigma/``
6     ``urvary liberty``   nominal tables, statistics, header               ``build/lib/sky130_fd_sc_hd/CORNER/``
7     ``urvary rerun``     step 5's report, seeds 5000 + k, 200 samples     ``build/stats_rerun/``, ``reports/rerun/``
8     ``urvary verify``    written Liberty read back, rerun report          ``build/verify/``, exit status
===== ==================== ================================================ =============================================

Steps 1 to 6 write under ``build/`` only. ``urvary release`` copies step 6's
files to ``lib/sky130_fd_sc_hd/CORNER/`` and step 5's report to
``reports/sigma/CORNER.csv``, which are committed.

Each ngspice run is cached in ``build/cache/`` as the text ngspice printed,
with its SHA-256 and its key. The key is the SHA-256 of the deck text, of
every file it includes, of the ngspice version and of the entry layout. On
every read the hash and the key are checked, the title line that ngspice
echoes must be the deck's own, and the text is parsed again as a fresh run
would be. An entry that fails any check stops the run with its file name. The
hash catches an output damaged or edited by itself, and the key and title
catch an entry copied under another deck's key. An entry rewritten together
with its hash is not caught.

Runs go to a pool of ``URVARY_JOBS`` workers (by default every core the
process may use), each with one ngspice thread and a folder of its own in
``build/run/``, held by a file lock and removed when the pool closes. A run
removes the folders whose lock is free, which are those of runs that were
killed. Each result is cached as it returns, once the title line ngspice
echoed has been matched to the deck. On Ctrl-C or SIGTERM the running ngspice
processes are killed, the decks not yet started are dropped and a second
signal is ignored, so the command stops within a second with exit status 130,
and the same command goes on from the cache. A deck that fails is kept with
its output in ``build/run/failed/``. A progress line shows the runs done,
those with a failed measurement and those read from the cache.

2. Kit and Corners
==================

The units, the delay thresholds (50 %), the slew thresholds (20 and 80 %),
``slew_derate_from_library`` (1.0) and the ``ramp`` driver waveform are read
from the kit's tt_025C_1v80 Liberty header by a strict reader that stops on an
unparsed line or a missing field. The reader also checks that every row of the
driver waveform is a straight line whose 20 to 80 % time is the table's slew, so
a Liberty slew *s* is driven as a full-swing ramp of *s* / 0.6.

Sections ``tt`` and ``tt_mm`` of ``libs.tech/combined/sky130.lib.spice`` are
written out under ``build/kit/`` as their ``.param`` and ``.include`` lines,
because the kit's ``.lib`` statement parses every section at each start.
Section ``tt_mm`` sets ``MC_MM_SWITCH=1``, which adds an ``AGAUSS`` threshold
term to every device instance. The draw of a deck is fixed by ``.option
seed=N`` before the circuit is read. A ``set seed`` in the control block comes
too late and leaves the draw unrepeatable. Within one ngspice session the draw
stays fixed across ``alterparam`` and ``reset``, so every transient of one
sample sees the same die.

Only tt_025C_1v80 is built. The corners at 1.5, 1.2 and 1.0 V stand in
``signoff/pending``.

3. Arcs and Decks
=================

The arcs characterised so far are listed in the table below. Each point is one
transient of a deck template in ``urvary/decks/`` (``flop_reset.sp``,
``latch.sp``, ``gate.sp``, ``pin_cap.sp``), driven from ``alterparam`` and
``reset`` in the control block.

==================== ========== ================= ================ ===============================================
Cell                 Arc        ``timing_type``   ``timing_sense`` Stimulus
==================== ========== ================= ================ ===============================================
dfrtp_4              CLK to Q   ``rising_edge``   non_unate        Reset released, D set one data lead ahead, Q
                                                                   rise on the first CLK edge and Q fall on the
                                                                   second
dfrtp_4              RESET_B    ``clear``         positive_unate   Q set by a clock edge, CLK returned low, then
                                                                   RESET_B falls one data lead later
dlxtp_1              GATE to Q  ``rising_edge``   non_unate        D changed while GATE is low, then GATE opens
dlxtp_1              D to Q     ``combinational`` positive_unate   GATE held high, D rises and falls
inv_1                A to Y     ``combinational`` negative_unate   A rises and falls
nand2_1, nor2_1      A to Y,    ``combinational`` negative_unate   the timed input rises and falls, the other
                     B to Y                                        held at its non-controlling level (1 for
                                                                   nand2_1, 0 for nor2_1)
==================== ========== ================= ================ ===============================================

The clear arc carries no ``when``, so OpenSTA applies it whether CLK is high
or low, and it is characterised in the state that gives the slower response,
CLK low. Under a slow RESET_B edge Q falls much more slowly with CLK low: at
1.5 ns and 16.6 fF the fall slew is 115.7 ps against 70.8 ps with CLK high,
and ``cell_fall`` 979.4 ps against 964.5 ps. A run of both states at the 81
points of the former 9 x 9 grid on 2026-12-22 (a one-off script, not kept)
found CLK high slower by at most 1.0 % in ``cell_fall`` (1.075 ns, 0.5 fF)
and 3.4 % in ``fall_transition`` (0.863 ns, 0.5 fF), within the 5 % bound of
direct runs. ``tests/test_clear_clock_low.py`` holds the written tables to
independent decks in both states, at two points where CLK low is the slower
and two where CLK high is, and the sigma with CLK low to 200 dies of its own
seeds (3000 to 3199) at 1.5 ns and 16.6 fF and at 0.65 ns and 35 fF.

In ``gate.sp`` every input has its own PWL source whose levels and edge times
are parameters, so that one deck can time every arc of a gate, as the Monte
Carlo deck of one die must. Y is checked at the rail before each input edge,
so a side input left at its controlling level fails the point.

Each measurement is taken into a name of its own, tested for existence, and
printed as ``name = value`` or as ``name failed``. The parser fails a run on any
``Error`` line, a failure marker, a missing or repeated line, or a
"timestep too small". Before each measured edge the deck also prints Q, which
must lie within 10 % of VDD of the rail it should hold. Transient stop times are
rounded up to the step grid, because a stop time off the grid ended some runs
with "timestep too small" at the last point.

The data lead (D settled before the measured clock edge, 0.4 ns at 1.8 V) and
the reset lead (reset released before the first edge, 0.6 ns at 1.8 V) follow
the corner's delays. Before its tables, the nominal step runs one probe of the
clock arc at the first kit slew and load with leads of 20 and 30 ns, at the
corner's VDD and at 1.8 V, and both leads and the nominal window are scaled
by the ratio of the two clock-to-output fall delays, never below 1. At 1.8 V
the ratio is 1, although dfrtp_4's fall delay there (0.465 ns) exceeds its
data lead, because those values matched leads of 20 ns within 0.3 %. At
1.0 V the ratio is 10.3 for dfrtp_4 and 8.8 for dlxtp_1, and three points of
each arc passed every state check (``tests/test_leads.py``). The Monte Carlo
decks take the leads from the nominal record.

Pin capacitance is the charge delivered by the input's source over one rising
and one falling edge of 0.1 ns, divided by VDD, with the other inputs held so
that Q does not move.

4. Nominal Tables
=================

Delay and slew tables start from the index values of the same cell in the
kit's tt_025C_1v80 Liberty (7 slews from 0.01 to 1.5 ns, 7 loads from 0.5 fF to
the kit's largest load). The midpoint of every interval is simulated on every
row and column, and every cell centre is judged along each axis through it. An
index value is added where the bilinear value misses the simulated one by more
than 2.5 % and more than 1 ps, up to 12 values per axis.

Nominal runs use a 5 ps step. On dfrtp_4 (CLK to Q and RESET_B to Q, 4 points
each from 10 ps and 0.5 fF to 1.5 ns and 551 fF), delays and slews at 5 ps
differ from a 0.5 ps run by at most 0.40 ps (0.5 %), inside the rule of 0.5 ps
or 0.5 %.

The refinement of the release run of section 8 added the index values listed
below. The tables of the other arcs met the limit on the kit's grid.

========= ========== ==================================== ================================
Cell      Arc        Values added                         Largest midpoint miss that added
========= ========== ==================================== ================================
dfrtp_4   RESET_B    loads 35.0 and 112.4 fF              3.6 % (load 35.0 fF)
========= ========== ==================================== ================================

With CLK low the fall slew of RESET_B to Q at light load is flat up to an
input slew of 0.65 ns and rises by half from there to 1.5 ns (55.9 to
83.2 ps at 0.5 fF); the midpoint at 1.075 ns lay within the limit, so no
slew was added.

The gates' tables, characterised on 2026-12-21 at commit 5fdadc0, gained more
values, because their small delays bend over the slew axis. The largest misses
were at the midpoint between 0.65 and 1.5 ns, where a large input slew into a
light load gives a delay near zero.

========= ========== ================================================ =========================
Cell      Arc        Values added                                     Largest miss that added
========= ========== ================================================ =========================
inv_1     A          slews 0.088, 0.202, 0.467, 0.863 and 1.075 ns;   52.4 % (slew 1.075 ns)
                     loads 2.45, 6.54, 17.5, 46.7 and 124.6 fF
nand2_1   A          slews 0.088, 0.202, 0.467 and 1.075 ns;          8.1 % (slew 1.075 ns)
                     loads 2.39, 6.30, 16.6 and 43.7 fF
nand2_1   B          slews 0.088, 0.202, 0.467 and 1.075 ns;          6.7 % (slew 1.075 ns)
                     loads 6.30, 16.6 and 43.7 fF
nor2_1    A          slews 0.088, 0.202, 0.467 and 1.075 ns;          7.3 % (slew 1.075 ns)
                     load 26.0 fF
nor2_1    B          slews 0.088, 0.202, 0.467, 0.863 and 1.075 ns;   23.2 % (slew 1.075 ns)
                     loads 1.98, 4.67, 11.0, 26.0 and 61.3 fF
========= ========== ================================================ =========================

``signoff run --only liberty,logic,arcs,reference`` on these nominal files
(2026-12-21) passed every item of the gates. Their worst direct-SPICE error in
the ``arcs`` items was 0.41 of the bound of 5 % or 2 ps (nand2_1 B to Y fall,
between grid points, 252.3 ps against 257.6 ps). From the ``reference`` check's
table of that run, the median absolute error of the gates' delays and slews
against the kit's tables is 9.2 % (inv_1), 8.8 % (nand2_1) and 10.0 %
(nor2_1), and 7.1 % over all five cells. The check passed. The gates run 6 to
9 % slower than the kit's tables at the median, so a gate file has little room
under the bound of 10 % if it is judged alone.

5. Operating Points
===================

The default design ``designs/pipeline`` is RTL with a Yosys script of its own
(``synth.ys``), which reads the RTL with ``read_slang`` and runs generic
synthesis only. urvary appends the technology mapping. ``dfflibmap`` reads
every sequential file of the corner, and ``abc`` reads one build-only library
joined from the gates' files, because abc in Yosys 0.69 refuses a library of
one cell. A file is sequential when one of its cells holds an ``ff`` or
``latch`` group. The joined library takes the first file's header and every
file's cells, and a difference in units or a cell given twice stops the run.
abc runs the ``map`` script, because its default script ended with a
segmentation fault on a library without a buffer. The flops and latches are
then named after their registers, and their output nets carry the suffix
``_q``. Mapping and operating points read the complete nominal library of the
corner (``build/lib_nominal/``), never the written one, and the timed paths run
on the netlist mapped from it.

The written files of tt_025C_1v80 map the default design in both forms to the
same 8 dfrtp_4, 5 dlxtp_1, 9 inv_1, 16 nand2_1 and 2 nor2_1 as the nominal
library (``tests/test_mapping.py``). abc in Yosys 0.69 stops on an input pin
without an arc ("Assertion 'Delay > 0' failed" in ``Abc_SclProduceGenlibStr``),
and refuses a library of two cell classes, so a gate file with a whole arc left
out cannot be mapped, with the gate or without it.

An arc that a ``left_out:`` row of ``signoff/pending`` leaves out of the
written files changes neither the mapped netlist nor the operating points,
because both are taken from the nominal library. ``urvary ops`` prints one line
for each such arc of the corner that the design uses, with the cell, the arc
and its instances, and exits as before. A row that names a transition table
alone leaves the arc in its file and is not printed. The timed paths are timed
on the written files, where a path through a left-out arc is not found, and
``urvary path`` then names the left-out arcs of the instances in the path's
arguments.

Mapped at tt_025C_1v80, the design holds 8 dfrtp_4, 5 dlxtp_1, 9 inv_1,
16 nand2_1 and 2 nor2_1. The sequential instances and their clocks are listed
below. Yosys removed a pair of inverters on the clock even under ``keep``, so
the clock branch is one inverter into a falling-edge stage and a gated clock
(``clk`` and the enable latch through nand2_1 and inv_1).

========= ============================ ========================================
Cell      Instances                    Clock or gate
========= ============================ ========================================
dfrtp_4   sync0, sync1, stage0         clk
dfrtp_4   stage1                       clk through one inv_1 (falling edge)
dfrtp_4   count0 to count3             gclk, clk and the enable latch through
                                       nand2_1 and inv_1
dlxtp_1   enable                       clk through one inv_1
dlxtp_1   latch0, latch3               clk
dlxtp_1   latch1, latch2               en
========= ============================ ========================================

stage0 drives latch0 D and stage1 D with no gate between. The counter paths
run from a count flop's CLK through up to six gates to a count flop's D. The
SDC propagates the clock, gives every input port a transition and every output
port a load. OpenSTA reads the nominal Liberty of step 3 and reports each delay
arc, gates included, with ``report_dcalc -digits 6``. A strict parser stops on
an unknown line, an ideal clock or a zero slew, and each load is checked
against the fanout pin capacitances within 1e-6 pF.

The input slews and loads of the sequential arcs from ``urvary ops`` of
2026-12-21 are given in the table below.

========= ========== ====== ========= ================================ ===============
Cell      Arc        Edge   Instances Input slews (ns)                 Loads (fF)
========= ========== ====== ========= ================================ ===============
dfrtp_4   CLK        rise   8         0.055, 0.102, 0.15               2.1 to 126.9
dfrtp_4   RESET_B    fall   8         0.089, 0.4                       2.1 to 126.9
dlxtp_1   GATE       rise   5         0.055, 0.15, 0.25                2.0 to 80
dlxtp_1   D          rise   5         0.052, 0.168, 0.25, 0.359        2.0 to 80
dlxtp_1   D          fall   5         0.062, 0.121, 0.194, 0.25        2.0 to 80
========= ========== ====== ========= ================================ ===============

Per arc and input edge the design points are clustered within 10 % on both
axes, each cluster stood for by its first point in slew and load order. They
are simulated in a design run of their own (section 6) and are not index
values of any table.

5.1 Mapped Designs
------------------

``urvary ops --design DIR`` also takes a netlist that is already mapped to
sky130_fd_sc_hd. The folder's contents decide the form, as listed below, and
the design is named after the folder (``DIR/NAME``).

============ ===================================== ==================================
Form         Folder holds                          Read by
============ ===================================== ==================================
RTL          ``synth.ys``, its RTL, ``NAME.sdc``   Yosys mapping as above
Mapped       ``mapped.v``, ``NAME.sdc``            Yosys ``read_verilog`` and
                                                   ``hierarchy -top NAME``
============ ===================================== ==================================

A folder that holds both ``synth.ys`` and ``mapped.v``, or neither, stops the
command in one line, as does a missing SDC. The mapped netlist must be flat,
with one module named ``NAME``, and any Yosys warning or generic cell stops
the run. It is copied unchanged to ``build/NAME/mapped.v`` for OpenSTA.

Every cell type of the netlist outside the five cells of urvary must have a
``.subckt`` in the kit's SPICE netlists
(``libs.ref/sky130_fd_sc_hd/spice/``), or the run stops naming the type. Its
kind is then taken from the cell's group in the kit's tt_025C_1v80 Liberty,
of which only pin names, directions, ``function`` and ``three_state`` strings
and the presence of ``ff``, ``latch`` or ``statetable`` are read. The kinds are
treated as follows.

============================== ========================================= =======================================
Kind                           Example                                   Treatment
============================== ========================================= =======================================
Gate, no storage               a2bb2oi_1, xor2_1, ha_1, fa_1             nominal tables from ngspice
Three-state, one output        ebufn_1                                   data arcs, output capacitance
Input pins and no output       diode_2                                   input pins and their capacitance
No input pins                  conb_1, decap_3, tapvpwrvgnd_1, fill_1    Liberty with pins only
Anything else                  dfxtp_1                                   stops the run in one line
============================== ========================================= =======================================

A gate is characterised on the netlist that ``signoff extract`` writes to
``build/extracted_extra/``. signoff extracts cells outside ``[library]
cells`` as well, and its netlist carries the same Magic C-only parasitics and
diffusion areas as those of the five cells, which the kit's schematic netlist
lacks. Its arcs, side levels and timing sense follow from the ``function``.
For each input the other inputs are counted up in binary in the Liberty's pin
order, the first input most significant, and the first state in which the
input switches the output is the one simulated. This is the first
sensitising state, not the slowest one, so a gate with several sensitising
states is timed at one of them only. The timing sense is positive or negative
where every sensitising state agrees and ``non_unate`` otherwise (xor2_1). The
tables come from ``gate.sp`` and the refinement of section 4, and the pin
capacitance from ``pin_cap.sp`` with every other input at the side level of
the input being charged. The record goes to ``build/nominal_extra/CORNER/``
and the Liberty to ``build/lib_extra/CORNER/``, which are read by
``urvary ops`` only and are never written to ``build/lib/`` or ``lib/``.

A gate with more than one output (ha_1, fa_1) is characterised one output at
a time. Each output's arcs are timed at the side levels that its own function
gives and on the kit index values of its own timing groups, and the outputs
not being timed are left unloaded. The pin capacitances are those of the
first output's run (COUT), with the side levels of that output.

A cell with input pins and no output (diode_2) gets a Liberty with its input
pins, whose rise and fall capacitances come from ``pin_cap.sp`` on the
extracted netlist as for a gate, with no load capacitor in the deck. OpenSTA
then counts the diode in the load of its net, and the load check against the
fanout includes it. The deck gave 0.966 fF for diode_2 at tt_025C_1v80. The
wiring capacitors on DIODE in the extracted netlist (0.444 fF) and the charge
of the pw2nd junction over the 0 to 1.8 V swing, worked out from the model's
``cj``, ``mj``, ``pb``, ``cjsw``, ``mjsw`` and ``php`` (0.427 fF of area and
0.095 fF of sidewall), give 0.966 fF as well.

A three-state output (ebufn_1) is timed from its data inputs, with the pins of
its ``three_state`` expression at the first levels that turn the driver on
(TE_B low). The enable and disable arcs from those pins are not
characterised, so a path through TE_B is not timed. The output pin carries
the ``three_state`` expression and its capacitance with the driver off (A low,
TE_B high), taken by ``pin_cap.sp`` with Z charged in place of an input. The
deck gave 2.770 fF for ebufn_1. Small-signal runs at 1 MHz every 50 mV from 0
to 1.8 V, averaged, gave 2.821 fF, which is 1.8 % more. OpenSTA adds this
capacitance to the load of the buffer's own net, and the load check does the
same. Note that the tables already hold the output's own junctions, so at
that net the load is counted twice, by 2.77 fF for ebufn_1.

A cell without input pins gets a Liberty with its pg_pins (from the ports of
its kit netlist), its area from the kit LEF and, for a tie, its outputs with
function ``1`` or ``0``. Tap and fill cells have no group in the kit Liberty
and only supply ports, so they get pg_pins alone.

The arcs of the gates are read from ``report_dcalc`` like those of the fixed
list and written to the operating points with their load checks. A pin that
OpenSTA's logic simulation holds at 0 or 1 never switches, so ``dcalc.tcl``
lists an arc from or to such a pin as held, under ``held`` in
``build/ops/CORNER.json``, instead of timing it. It also reports the fanout of
every tie output. The parser accepts a held arc where a tie output drives its
pin, directly or through gates whose every arc is held, or where such a pin
drives another input of the same output (a LO on a nand2_1 input holds the
output high, and with it the other input's arc). A constant that no tie
explains, such as one set by ``set_case_analysis``, stops the run in one line
naming the instance and arc. Without the logic simulation, a tie carried
through an inv_1 reached the next nor2_1 input with the slew that inv_1 gives
at zero input slew (0.041 ns rising, 0.016 ns falling), and that arc got an
operating point although it never switches.

The case design ``tests/cases/ops/mixed`` holds two dfrtp_4, one a2bb2oi_1,
one conb_1 (HI on one flop's RESET_B), one decap_3 and one tap cell. Its
``urvary ops`` gave 7 arcs and one held arc. The nominal run of a2bb2oi_1
took 122 s on three cores and added the index values listed below, with no
midpoint miss left.

======== ======================================== ============================
Arc      Slews added (ns)                         Largest miss that added
======== ======================================== ============================
A1_N     1.075                                    3.4 %
A2_N     0.202, 1.075                             4.0 % (0.202 ns)
B1       0.467, 1.075                             4.6 % (1.075 ns)
B2       0.088, 0.202, 0.467, 1.075               4.8 % (1.075 ns)
======== ======================================== ============================

At the design's point of A1_N to Y (12 fF) the rise delay is 0.221 ns and the
rise slew 0.217 ns at an input slew of 0.066 ns, and the fall delay 0.199 ns
and the fall slew 0.075 ns at 0.051 ns. A1_N is timed with A2_N, B1 and B2
low.

Four more case designs sit beside it. ``diode`` hangs one diode_2 on an
inverter output and one on an input port. ``tristate`` drives an inv_1 and a
dfrtp_4 from one ebufn_1, whose A to Z arc took 169 points and added no index
value. ``carried`` takes conb_1 HI through an inv_1 to a nor2_1 input, and
conb_1 LO to a nand2_1 input ahead of an inv_1, and its ``urvary ops`` gave 4
arcs and 5 held arcs. ``adder`` loads both outputs of one ha_1. The nominal run of ha_1 took 582 s on two cores
shared with other runs and added the index values counted below, with no
midpoint miss left.

The following table gives the refinement of each ha_1 arc.

======== ======== =================== ===================
Arc      Output   Points simulated    Index values added
======== ======== =================== ===================
A        COUT     221                 2
B        COUT     195                 1
A        SUM      221                 2
B        SUM      221                 2
======== ======== =================== ===================

A second deck, which the test writes apart from ``gate.sp``, ramps A with B
at its side level on the same extracted netlist at 0.0531 ns input slew. The
following table compares it with the written tables.

========== ================ ======= ============ ============
Arc        Table            Load    Table value  Second deck
========== ================ ======= ============ ============
A to SUM   cell_rise        9.40 fF 0.1785 ns    0.1785 ns
A to SUM   rise_transition  9.40 fF 0.1172 ns    0.1171 ns
A to COUT  cell_fall        8.87 fF 0.2312 ns    0.2313 ns
A to COUT  fall_transition  8.87 fF 0.0707 ns    0.0706 ns
========== ================ ======= ============ ============

6. Monte Carlo
==============

Each die is one deck per cell, with the ``tt_mm`` models and seed 1000 + *k*.
The time allowed after each input ramp is 1.5 times the nominal delay plus
output slew, plus 0.1 ns times (1.8 V / VDD) squared. Each point's largest
time step is a twentieth of its fastest nominal output edge, between 0.5 and
5 ps. At a uniform 5 ps, the 18 ps output edge of dlxtp_1 at 0.5 fF was
measured with about 0.1 ps of point-to-point jitter in the mean shift of 20
dies, against a std dev of 0.27 ps; at 1 ps the jitter fell below 0.01 ps.
A die in which any measurement fails is run again whole with a window five
times longer. A table with a die that still fails is not written and is
listed with its failure count. No die is dropped from the statistics.

A die is simulated on a coarse sub-grid of each table's nominal grid. Its
deviation from a mismatch-free run of the same points (``tt`` models, the same
steps) is interpolated bilinearly, in the table's own axes, to every nominal
point, and the statistics of section 7 are taken over the dies there. Taking
the deviation against the mismatch-free run keeps a bias of the time step out
of the mean shift, and interpolating each die keeps the correlation between
its values at neighbouring points, which interpolating a sigma table loses.

The coarse grids are chosen by a pilot, ``urvary pilot``: the first 20 dies
(seeds 1000 to 1019) run every nominal point. Each table's coarse grid starts
from both range ends and two interior values per axis (the ends only on an
axis of four values or fewer) and gains the nominal row or column through the
worst miss until, on the pilot dies, the interpolated std dev, early and late
sigma lie within 2.5 % or 0.25 ps of the direct figures and the mean shift
within 0.03 std dev at every other nominal point. Where the worst point lies
on neither a coarse row nor a coarse column, the one whose addition leaves
the smaller miss is added. The grids, the pilot's error and allowance at every
point, and the time step rule are committed in ``reports/grid/CORNER.json``.
Only ``urvary pilot`` writes it, in a release or in a dry run of a corner that
has no grid yet, so a daily run never changes a grid. ``urvary mc`` refuses to
run without it or on a grid of another step rule. It runs the pilot dies on
every nominal point (their decks are the pilot's, so they come from the cache)
and the others on the union of their tables' coarse points, and judges the
interpolation on the pilot dies again. A table that misses there is left out.

The rerun used by ``urvary verify`` has 200 dies with seeds 5000 + *k*. It runs
every coarse point and, per table, the four other nominal points where the
pilot's interpolation error was largest, directly. The design run has 200 dies
with seeds 7000 + *k* and runs the design's points (section 5), one deck per
die, so a changed design reruns only the design run. No run may share a seed
with another: ``urvary mc``, ``rerun`` and ``design`` refuse seeds that
overlap the library's (1000 to 1399), the rerun's, the design run's or the
timed paths' (9000 to 9999).

7. Statistics
=============

OpenSTA adds variation to the nominal table value, never to the Monte Carlo
mean, so every figure below is taken against the nominal table as written,
looked up at the grid point as a timer does. The figures of each grid point
and design point are defined as follows.

================ ===================================================================
Figure           Definition
================ ===================================================================
mean, std dev    sample mean and standard deviation (*n* - 1) of all samples
mean shift       sample mean less the written nominal table at the same point
skewness         adjusted sample skewness
early, late      std dev - mean shift / 3 and std dev + mean shift / 3
3-sigma tails    0.135 % and 99.865 % quantiles of a skew-normal distribution fitted by
                 maximum likelihood, reported beside each point, never written
interval         bootstrap of 2,000 resamples with seed 0, for std dev, early, late and
                 skewness, and the spread (standard deviation) of the bootstrap skewness
================ ===================================================================

With these definitions the nominal value plus or minus three early or late
sigma is the sample mean plus or minus three std dev, which is what OpenSTA
computes in ``normal`` mode from ``ocv_sigma`` groups. In ``skew_normal`` mode
it reads the three moment groups instead (section 3 of the OpenSTA sigma note).
A table whose early sigma is zero or negative at any point, which needs a mean
shift beyond three std dev, has its sigma left out and must be listed in
``signoff/pending``.

Every written table carries separate early and late ``ocv_sigma`` groups on
the nominal table's index. ``urvary liberty`` also writes each file in an LVF
form, in the subfolder ``lvf/``, that adds the three moment groups. OpenSTA 3.1.0 in
``normal`` mode takes ``ocv_std_dev`` in place of the early and late groups
whenever both are present and would then drop the mean shift, so the released
file for ``normal`` mode holds no moment groups. ``skew_normal`` mode reads the
LVF form. For a setup or hold table the early sigma equals the late one,
because OpenSTA adds the early sigma to hold and the late one to setup.

Each written library carries its sample count, seed range and the SHA-256 of
its statistics as library attributes (``urvary_sigma_samples``,
``urvary_sigma_seed_first``, ``urvary_sigma_seed_last`` and
``urvary_statistics_sha256``), declared with ``define``. The statistics report
``reports/sigma/CORNER.csv`` and the rerun report carry the same count and
seeds on every row, and close the rows of each cell with a ``digest`` row
holding the SHA-256 of those lines. ``urvary release`` copies both forms and also writes the samples
of one grid point, dfrtp_4 CLK to Q rise where the mean shift is largest against
the std dev, to ``reports/sigma/CORNER.point.json``, so that a test recomputes
the written early and late sigma from them.

``urvary liberty`` writes every arc and table of the cell's definition with its
sigma, or leaves it out where a ``left_out:`` row of ``signoff/pending`` names
it, and refuses in one line any other table without statistics. ``--arcs``
writes the sigma of the named related pins only and gives every other arc its
nominal tables, as the CI sample does, and the banner says so. The banner's
``sigma command`` is the Monte Carlo command with every option that changes the
statistics (``--arcs``), and each report header records it
per cell for ``--from-report``.

8. Results at tt_025C_1v80
==========================

The figures below come from the release run of 2026-12-21: ``urvary pilot``
on the first 20 dies, ``urvary mc`` with 400 dies (seeds 1000 to 1399) on the
coarse grids, ``urvary rerun`` with 200 dies (seeds 5000 to 5199), ``urvary
design`` with 200 dies (seeds 7000 to 7199), ``urvary verify`` on both forms of
the released files, and ``urvary path`` with 1,000 samples. The count of 400
was kept from the dry run of section 10, which counted 23.90 core-hours at 400
samples against the budget of 24 before the run. dfrtp_4 was released again on
2026-12-22 with the clear arc taken with CLK low (section 3): its pilot,
400-die library, rerun and design run ran at commit 404e34b and were written,
from the cache of those runs, at commit d47465b. Its rows in the three
statistics reports replace the former ones, and the other cells keep theirs.
Its CLK to Q statistics came out identical to the former ones, row for row.
Each range below is taken over the nominal grid points of a table, and
late/early is given at the point of the largest mean.

==================== ========== ================= =============== ============== =============== ============== ============= ==============
Cell                 Arc        Table             Coarse grid     Mean (ps)      Std dev (ps)    Std dev/mean   Shift/std dev Late/early
                                                                                                 (%)                          at largest
==================== ========== ================= =============== ============== =============== ============== ============= ==============
dfrtp_4              CLK to Q   cell_rise         5 x 4 of 7 x 7  373 to 1657    14.7 to 77.22   1.48 to 12.5   0.04 to 0.19  1.040
dfrtp_4              CLK to Q   cell_fall         6 x 5 of 7 x 7  465 to 1242    11.1 to 76.17   1.82 to 11.0   -0.02 to 0.02 1.004
dfrtp_4              CLK to Q   rise_transition   4 x 5 of 7 x 7  40.6 to 1467   1.58 to 16.83   1.12 to 3.9    0.13 to 0.20  1.090
dfrtp_4              CLK to Q   fall_transition   4 x 5 of 7 x 7  53.2 to 612.9  1.65 to 13.32   1.83 to 3.1    -0.06 to 0.14 0.961
dfrtp_4              RESET_B    cell_fall         5 x 6 of 7 x 9  275 to 1482    9.69 to 28.85   1.74 to 3.5    -0.07 to 0.02 1.002
dfrtp_4              RESET_B    fall_transition   5 x 8 of 7 x 9  55.3 to 596.6  1.21 to 13.43   1.27 to 5.4    -0.25 to 0.21 0.961
dlxtp_1              GATE to Q  cell_rise         6 x 4 of 7 x 7  284 to 1645    8.04 to 83.03   1.88 to 16.8   0.09 to 0.14  1.082
dlxtp_1              GATE to Q  cell_fall         6 x 4 of 7 x 7  260 to 955.3   5.71 to 79.51   2.07 to 17.9   0.09 to 0.13  1.079
dlxtp_1              GATE to Q  rise_transition   4 x 4 of 7 x 7  26 to 1699     0.346 to 37.92  1.32 to 2.2    0.09 to 0.16  1.064
dlxtp_1              GATE to Q  fall_transition   4 x 5 of 7 x 7  18.1 to 686.8  0.275 to 30.69  1.50 to 4.5    0.08 to 0.11  1.058
dlxtp_1              D to Q     cell_rise         5 x 4 of 7 x 7  311 to 1589    8.04 to 78.31   1.81 to 17.8   0.05 to 0.12  1.053
dlxtp_1              D to Q     cell_fall         6 x 4 of 7 x 7  211 to 1125    6.01 to 35.88   2.20 to 4.4    0.08 to 0.13  1.090
dlxtp_1              D to Q     rise_transition   4 x 4 of 7 x 7  26.1 to 1699   0.346 to 37.92  1.32 to 2.2    0.09 to 0.15  1.064
dlxtp_1              D to Q     fall_transition   5 x 4 of 7 x 7  17.8 to 686.8  0.289 to 30.69  1.60 to 4.5    0.08 to 0.12  1.058
inv_1                A to Y     cell_rise         9 x 9 of 12x12  24.7 to 2056   0.483 to 36.87  1.49 to 6.2    0.01 to 0.08  1.022
inv_1                A to Y     cell_fall         10x10 of 12x12  -22.2 to 1166  0.535 to 49.19  3.91 to 494    0.00 to 0.03  0.997
inv_1                A to Y     rise_transition   11x12 of 12x12  20.3 to 1919   0.092 to 41.78  0.29 to 3.3    -0.22 to 0.08 1.026
inv_1                A to Y     fall_transition   12x12 of 12x12  8.77 to 900.9  0.045 to 33.42  0.27 to 4.3    -0.12 to 0.19 1.059
nand2_1              A to Y     cell_rise         9 x 7 of 11x11  28.8 to 1952   0.577 to 35.02  1.50 to 5.6    0.01 to 0.09  1.020
nand2_1              A to Y     cell_fall         9 x 8 of 11x11  18.7 to 1446   0.862 to 57.90  3.86 to 198    -0.01 to 0.05 1.012
nand2_1              A to Y     rise_transition   10x11 of 11x11  24.1 to 1771   0.054 to 39.14  0.15 to 3.1    -0.20 to 0.07 1.024
nand2_1              A to Y     fall_transition   11x11 of 11x11  17.5 to 1271   0.241 to 44.52  0.68 to 3.7    -0.06 to 0.20 1.061
nand2_1              B to Y     cell_rise         7 x 7 of 11x10  37.4 to 1960   0.818 to 35.16  1.50 to 4.5    -0.03 to 0.01 0.994
nand2_1              B to Y     cell_fall         7 x 7 of 11x10  26.2 to 1368   0.836 to 55.54  3.19 to 101    0.04 to 0.07  1.038
nand2_1              B to Y     rise_transition   10x10 of 11x10  31.9 to 1778   0.347 to 39.23  0.46 to 3.2    -0.07 to 0.03 0.999
nand2_1              B to Y     fall_transition   9 x 10 of 11x10 17.4 to 1248   0.095 to 44.52  0.33 to 3.7    -0.01 to 0.36 1.043
nor2_1               A to Y     cell_rise         7 x 7 of 11x8   61.7 to 1935   0.884 to 28.98  1.34 to 4.4    0.01 to 0.12  1.012
nor2_1               A to Y     cell_fall         9 x 7 of 11x8   17.9 to 788.5  0.847 to 49.47  4.16 to 106    -0.02 to 0.02 0.987
nor2_1               A to Y     rise_transition   8 x 7 of 11x8   51.9 to 1834   0.163 to 29.12  0.15 to 2.6    -0.44 to 0.04 1.007
nor2_1               A to Y     fall_transition   11x8 of 11x8    13.7 to 618.9  0.072 to 16.88  0.36 to 4.5    -0.06 to 0.19 0.990
nor2_1               B to Y     cell_rise         7 x 7 of 12x12  50.9 to 1982   0.871 to 29.70  1.36 to 5.0    -0.01 to 0.02 1.000
nor2_1               B to Y     cell_fall         8 x 7 of 12x12  -11.8 to 783.8 0.604 to 47.53  3.94 to 307    0.04 to 0.08  1.029
nor2_1               B to Y     rise_transition   9 x 12 of 12x12 51.4 to 1833   0.403 to 29.12  0.54 to 3.3    -0.21 to 0.05 1.009
nor2_1               B to Y     fall_transition   12x12 of 12x12  9.74 to 617.3  0.056 to 16.07  0.26 to 4.3    -0.05 to 0.22 1.030
==================== ========== ================= =============== ============== =============== ============== ============= ==============

The gates' rows come from the same library run, extended to them on
2026-12-21 with their own pilot (commit d84bb4a). The grid file was written
before it kept a run record per cell, so its one record names the gates'
pilot, while the sequential cells' grids in it are those of the pilot at
commit 0cd6f6b. The sequential cells'
figures were read from the cache of the first run and are unchanged. A gate's
cell_fall at 1.5 ns and 0.5 fF lies near zero (inv_1 -22.2 ps, nor2_1 B
-11.8 ps, the output falling through half of VDD before the input does), so
its std dev/mean there is large and says nothing. The pilot kept most of each
gate's grid, because the gates' small delays meet the allowance of 2.5 % or
0.25 ps between grid points at few places.

The largest spreads sit at the 1.5 ns end of the slew axis. There a shift of
the input threshold moves the switching point along the slow ramp, and the
delay std dev of the clocked arcs grows to 11 to 18 % of the mean. Taken
against the mismatch-free run, the mean shifts of CLK to Q lie within 0.2 std
dev; the shifts of up to 0.49 std dev of the former release carried the bias
of the Monte Carlo step against the nominal table.

The pilot's worst interpolation figure of each table, as a share of its
allowance, was 0.09 to 0.98 on std dev, early and late sigma and 0.03 to 1.00
on the mean shift (dfrtp_4 CLK to Q ``rise_transition`` at 53 ps and 16.6 fF,
0.062 ps against 0.062 ps). dfrtp_4 RESET_B to Q grew to 5 x 6 and 5 x 8 of
its 7 x 9 grid, with the slew of 0.65 ns in both, where its fall slew starts
to rise (section 4).

``urvary verify`` judged the five cells' files against the rerun and against
the design run of the RTL pipeline (section 5), with every arc written. In the
reports of 2026-12-23 (``reports/verify/``), 13,086 figures of the LVF form and
10,636 of the released files were judged, and none missed. The rerun judged
2,168 entries and the pilot alone 974. The numbers of misses to expect by
sampling alone were 24.54 and 20.53. The worst of each kind in the
LVF form is given below, in shares of the bound.

========== ================================================ ============ ============ =======
Figure     Worst point                                      Written      Reference    Share
========== ================================================ ============ ============ =======
std dev    nor2_1 B to Y rise slew, 1.5 ns, 26.0 fF         4.761 ps     5.587 ps     -0.74
           (rerun)
early      the same                                         4.758 ps     5.663 ps     -0.80
late       dlxtp_1 D to Q fall, 10 ps, 3.4 fF (rerun)       6.341 ps     5.419 ps     +0.85
mean       nor2_1 B to Y fall, 1.5 ns, 0.5 fF (rerun)       -11.83 ps    -14.93 ps    +0.32
shift      dfrtp_4 CLK to Q rise slew, design point         0.430 ps     -0.104 ps    +0.94
           0.10 ns, 57.2 fF (design run)
skewness   dlxtp_1 D to Q rise slew, 10 ps, 0.5 fF (rerun)  -0.037       0.405        -0.87
pilot      dfrtp_4 CLK to Q rise, 0.65 ns, 171 fF, early    (pilot)      (pilot)      -0.89
========== ================================================ ============ ============ =======

Every table of the five cells is written. With CLK low, dfrtp_4 RESET_B
to Q ``fall_transition`` at 1.5 ns and light loads is strongly skewed: at
16.6 fF the 200 dies of ``tests/test_clear_clock_low.py`` give a skewness of
-5.9, because a few dies fall faster (90.1 ps against a median of 115.6 ps),
and a std dev of 2.45 ps whose bootstrap spread is 0.63 ps against the 1 ps
bound, so a correct figure misses that test with a chance of up to 22.5 %
(``plan:miss:clear_slow_reset_tail``).

nor2_1 is judged against a design run of 400 dies (seeds 7000 to 7399), the
other cells against 200. On the first 200 dies the ``cell_fall`` shift of B to
Y at the design point of 0.080 ns and 2.5 fF was -0.551 ps against +0.120 ps
written, 0.671 ps against a bound of 0.669 ps, and at 0.104 ns and 5.0 fF it
lay at 0.997 of its bound. The run was therefore extended (section 9). On
400 dies the shifts at the two points are -0.290 and -0.382 ps, each at 0.76
of its bound, and the added 200 dies alone give -0.029 and -0.037 ps. The
arc's mean at 1.5 ns and 0.5 fF, where the delay lies near zero, is -11.83 ps
written against -14.93 ps in the rerun, within three spreads (9.77 ps). No
``left_out:`` row stands in ``signoff/pending``.

The four timed paths were run with 1,000 samples (seeds 9000 to 9999) on the
released files and the RTL pipeline, in the release run of 2026-12-22 (Timed
Path Check, section 9). The two stage0 paths hold one stage, the count1 path 6
and the count0 path 8. All 32 gates passed, with 0.08 misses expected by
sampling. The figures in ``normal`` mode are listed below. The Timed Path Check
gives both modes and the stages.

=========== ======= ============ ============ ============== ============== ==============
Path        Side    OpenSTA      Formula      Arrival error  Sigma part     Sigma part
                    arrival (ns) arrival (ns)                OpenSTA (ps)   formula (ps)
=========== ======= ============ ============ ============== ============== ==============
Q fall      late    0.5713       0.5707       +0.10 %        +41.97         +42.45
Q fall      early   0.4871       0.4852       +0.39 %        -42.20         -43.04
Q rise      late    0.4890       0.4911       -0.42 %        +53.06         +56.50
Q rise      early   0.3872       0.3810       +1.62 %        -48.82         -53.62
count1      late    0.9749       0.9736       +0.13 %        +43.49         +47.92
count1      early   0.8776       0.8795       -0.21 %        -43.42         -46.19
count0      late    1.0254       1.0071       +1.82 %        +55.35         +61.20
count0      early   0.8963       0.8881       +0.93 %        -51.02         -57.89
=========== ======= ============ ============ ============== ============== ==============

9. Verification
===============

Each check has one owner, as listed below. The checks of ``urvary verify`` read
every figure back from the written file, on both forms, and judge each nominal
grid point of every written table by the rerun where the rerun ran and by the
pilot elsewhere.

=========================== ================================================== ==================== ===========================
Check                       Method                                             Bound                Owner
=========================== ================================================== ==================== ===========================
reading, logic, nominal     ``signoff run signoff/urvary.toml``,               its own              signoff
arcs, kit median            logic, arcs and kit median included
std dev, early, late        each written figure against the 200-die rerun, at  20 % or 1 ps         ``urvary verify``
                            every nominal grid point where the rerun ran
mean                        nominal table plus mean shift against the rerun's  5 % or 2 ps, or      ``urvary verify``
                            mean, at the same points                           three spreads where
                                                                               larger
mean shift                  each written shift against the rerun's, at the     three spreads, or    ``urvary verify``
                            same points, the released form's shift of a delay  0.5 ps where larger
                            table being 1.5 (late - early)
pilot                       the pilot's interpolation error of std dev, early, its allowance        ``urvary verify``
                            late and mean shift at every other nominal grid    (section 6)
                            point, as the grid file records it
design points               std dev, early, late, mean and mean shift          as against the       ``urvary verify``
                            interpolated from the written tables at each       rerun
                            design point, against the design run (200 dies,
                            or 400 after a miss on the first 200)
skewness                    the written skewness against the rerun's, at the   three spreads        ``urvary verify``
                            rerun point where the written figure is largest
                            and at the one where the rerun's is largest
file against statistics     every written sigma and moment at every grid       the report's six     ``urvary verify``
                            point against the statistics report whose digest   digits
                            the file names (``reports/sigma/CORNER.csv``)
completeness                every arc and table of the cell's definition is    exact                ``urvary verify``
                            in the file or named by a ``left_out:`` row, and
                            no such row names a table the file holds
sigma range                 early, late and std dev at the ends of the         positive             ``urvary verify``
                            declared range and every index value between
                            them, with the linear extension a timer uses
independence                the rerun and the design run hold at least 200     exact                ``urvary verify``
                            dies each, share no seed with the library or
                            each other, and differ from both in digest
mapping                     Yosys maps a reset shift register with latches     all mapped           ``tests/test_mapping.py``
                            using both written files, the pipeline with them
                            and project-made gate files joined into one
                            library for abc, and the pipeline with the
                            corner's written files of both forms, the flow's
                            own mapping giving the nominal library's cell
                            counts
timed path                  four ``write_path_spice`` paths (stage0 Q fall and 10 % on arrival,     ``urvary path``
                            Q rise, and two counter paths through gates),      20 % or 1 ps on
                            early and late arrival in ``normal`` and           sigma part
                            ``skew_normal`` mode against sta's formula on the
                            path samples (one stage) or sta's stage sum on
                            each stage's samples, with 1,000 samples
                            committed and judged by OpenSTA alone and 100
                            afresh in CI (Timed Path Check)
=========================== ================================================== ==================== ===========================

The rerun runs every coarse point of each table and the four other nominal
points where the pilot's interpolation error was largest (section 6). At these
points each printed chance takes the pilot's measured error there as a known
bias of the written figure. Every other nominal grid point is judged by the
pilot alone, whose recorded error must lie within its allowance there, and no
chance is printed for it. The verify report states, per table, how many entries
the rerun judged and how many the pilot alone judged.

A table fails where the grid file holds no grid of it or one chosen on another
nominal grid. Its entries without a rerun row are then left unjudged, and the
chances at its rerun points leave the pilot's error out. The table also fails
on a rerun row off the nominal grid, on a coarse or worst point of the grid
file without a rerun row, and on a rerun row of another kind than the grid file
names at that point, because the rerun was then made on another coarse grid. A
point whose run was taken against another nominal table fails as well.

The design points are the clusters of section 5. Each written figure is
interpolated there as a timer does and judged against the design run with the
rerun's bounds. The chance printed at a design point leaves out the written
tables' own interpolation error there, which no run measures. A release grows
no grid where the design run misses (``plan:method:design_growth``), and
``urvary verify`` lists such a miss with its error and chance.

The skewness is judged on the LVF form at the rerun's own points, where the
written figure is largest in magnitude and where the rerun's is, at both points
when they differ. Judging where the written figure is largest alone would pass
a file that understates the skewness elsewhere. The bound is three times the
spread of the difference of the two estimates. The rerun's spread is its
bootstrap spread at that point, and the library's is the same scaled by the
square root of the ratio of the sample counts, because the Liberty holds no
interval. The signs must agree only where both estimates lie more than three of
their own spreads from zero. Note that the difference bound already fails every
such case, so the sign rule only names the cause.

The spread of a shift difference is the hypot of each std dev over the square
root of its sample count, so a correct shift with no interpolation error misses
three spreads in 0.27 % of cases. The written nominal table equals the run's
own nominal, so the written mean differs from the run's by the difference of
the two sample means, which has the same spread. The mean's bound of 5 % or
2 ps is raised to three spreads where that is larger, because at slow input
slews the std dev of a gate's delay is as large as the delay. In the LVF report
of tt_025C_1v80 this holds at 37 of 2,390 mean figures, every one a gate's
``cell_fall`` at 0.28 to 1.5 ns and at most 9.5 fF, where the bound reaches
11.5 ps. At 15 of them the former 2 ps floor lay 2 to 3 spreads out and held
the mean more tightly than the shift gate, and that hold is given up. The
mean's bound is never below the shift's, so a mean can miss only where its
shift misses. It is printed because it is the figure that sta adds in
``skew_normal`` mode.

The design run takes 200 dies of each cell. Where a design-point figure of a
cell misses on them, the cell's run is extended to 400 dies from the same first
seed, and every design point of the cell is judged on the 400. The cells of one
report may therefore hold different counts, each given by its command line and
its rows, while a run from another first seed replaces the report whole. With
this second look a correct shift fails both looks in 0.08 % of cases, under the
0.27 % printed, and the gate is weaker. For a std dev of 2.6 ps a shift 0.5 ps
off is caught in 19.2 % of runs, against 21.7 % on 200 dies and 38.9 % on 400
dies for every cell from the start (``test_design_run_second_look`` in
``tests/test_verify.py``, 200,000 trials). The weakness is listed as
``plan:miss:design_second_look``.

The file against statistics check sees a writer fault whatever the rerun's
noise, such as a skewness table of zeros, which the skewness bound against the
rerun is too wide to see. A ``left_out:`` row for a delay table leaves its arc
out whole, and one for a transition table only that table's sigma.

For each kind of figure ``urvary verify`` prints the largest chance that a
correct figure misses its bound by sampling alone, and the sum of the chances
over every judged figure as the number of misses to expect. The judging run's
bootstrap spread at the point stands for its own estimate, and the same spread
scaled by the square root of the ratio of the sample counts stands for the
library's. The pilot's error enters as a bias, its mean shift error for the
mean and the shift. Where the bound is a fraction of the run's figure, it moves
with that figure's own error. For normal samples, a correct std dev of 400 dies
misses 20 % against 200 dies with a chance of 0.22 %, and of 0.61 % where the
pilot's error at the point equals its allowance of 2.5 %.

Beside the misses and these chances, the report gives per kind of figure the
count judged and failed and the worst point, the pilot's worst error over its
allowance, the tables left out and the least sigma over any declared range. A
release writes it to ``reports/verify/CORNER.txt`` and
``reports/verify/CORNER.lvf.txt``. Its header gives the library's sample count,
the samples and seeds of the rerun and of the design run, and the grid file.

``urvary verify`` refuses in one line, before it judges any figure, a rerun or
design run of fewer than 200 dies, one whose seeds overlap the library's or the
other run's, and one whose digest equals that of the library's statistics or of
the other run. It refuses in the same way a report that does not parse or whose
digest does not match its rows, a missing design run report, a grid file that
is missing, garbled, of another corner or chosen on decks of another step rule,
and a rerun, design run or statistics report whose header names a commit marked
``-modified`` (a work tree with uncommitted changes) or no commit.
``urvary release`` refuses to run while any file under ``urvary/`` differs from
the commit.

10. Run Budget and CI
=====================

Every corner must run within 3 hours on 8 cores, 24 core-hours.
``urvary run --dry-run`` predicts the ngspice work of a corner before its Monte
Carlo runs, and the library's sample count of the corner is set from it. The
count is 400 where the corner fits, else 200, and never fewer than 100. The dry
run reads the nominal tables and the operating points, so the steps up to
``urvary ops`` must have run first. It builds the decks of each stage as the
stage itself builds them and counts their ``tran`` lines. The steps of a
transient are its stop time over its time step, which is 5 ps in the nominal
and path decks and the step of each point (section 6) in the Monte Carlo decks,
and the steps of a deck are summed over its transients. The stages are counted
as follows.

========= ================================ ===================================== ===========================
Stage     Decks                            Transients                            Runs
========= ================================ ===================================== ===========================
nominal   the lead probe, decks of 6       lead probe, kit grid and first        first refinement round
          points for the kit grid and for  refinement round of every arc
          its candidates, and one          (section 4), and the capacitance run
          capacitance deck per cell
pilot     one per die and cell, and one    every nominal point of every table    20 dies, seeds 1000 to
          mismatch-free deck per cell                                            1019
library   one per die and cell             the coarse points of every table      the other library dies,
                                                                                 seeds from 1020
rerun     one per die and cell             the coarse points and four other      200 dies, seeds 5000 + *k*
                                           points of every table
design    one per die and cell, and one    the design's operating points         200 dies, seeds 7000 + *k*
          mismatch-free deck per cell
path      one per run                      one                                   nominal and 1,000 samples
                                                                                 per path, seeds 9000 + *k*
========= ================================ ===================================== ===========================

The mismatch-free deck of every nominal point is counted once, in the pilot,
because the library and the rerun read it from the cache. Where the grid file
is missing or lacks a cell, the dry run first runs ``urvary pilot`` on the
cells it lacks, because a coarse grid is known only once its pilot has run. It
then prints the ngspice time that the pilot took beside the pilot's counted
rows, and nothing else is simulated.

The path window follows OpenSTA's late arrival in the committed path
result, as ``urvary path`` sets it, or is 2 ns where no result is committed. It
starts at the end of the second launch edge of the exported clock, which is
read from the last exported path, or taken at two clock periods where none is
built.

The predicted core-seconds of a stage are its decks times a start cost plus its
steps times a cost per step. The costs are measured per corner and per kind of
deck, because a step of dfrtp_4 costs about twice one of dlxtp_1 and a path
deck holds three cells. The pilot, library, rerun and design decks are priced
as Monte Carlo decks. A corner without measured costs stops the dry run with
one line that names the missing cost.

The costs at tt_025C_1v80 were measured on 2026-12-21 by ``urvary calibrate``,
which runs one ngspice at a time with one thread and times the processor time
of each run. A release run and other work held the load at 9 to 12 on the 8
cores meanwhile, as a full run of 8 workers does. Each cell kind was fitted by
least squares to five one-point decks and five whole decks (six points for
nominal, a whole sample for Monte Carlo), and the Monte Carlo decks then ran at
a uniform 5 ps step. The costs were not measured again on decks of the
per-point step. The costs of the gates were measured on 2026-12-22 by
``urvary calibrate`` at commit 4bf0610578b6, fitted in the same way on decks
that carried the step of each point. That run was pinned to two cores while the
other six ran ngspice for another run. The cost of each timed path was
measured on 2026-12-22 by ``urvary calibrate --paths`` at commit 2a51ed7, on
the nominal run and two samples of the path at its window and at three times
it, on four cores while two others ran CI. The fitted costs are listed below.
The paths are numbered as ``urvary path`` runs them (Timed Path Check,
section 1).

========= =========== ============== ==============
Stage     Deck of     Start (s)      Step (ms)
========= =========== ============== ==============
nominal   dfrtp_4     0.497          0.370
nominal   dlxtp_1     0.379          0.176
nominal   inv_1       0.340          0.067
nominal   nand2_1     0.256          0.076
nominal   nor2_1      0.491          0.055
mc        dfrtp_4     0.703          0.376
mc        dlxtp_1     0.241          0.202
mc        inv_1       0.473          0.038
mc        nand2_1     0.406          0.065
mc        nor2_1      0.375          0.072
path      pipeline:1  1.443          0.667
path      pipeline:2  0.644          0.841
path      pipeline:3  0.971          2.475
path      pipeline:4  0.256          3.111
========= =========== ============== ==============

A step of a counter path (3 and 4) costs three to four times one of a stage0
path, because the deck holds the four flops on the gated clock.

The whole Monte Carlo decks of the calibration, 110 transients and 160,306
steps of dfrtp_4 and 174 transients and 269,626 steps of dlxtp_1, are predicted
at 61.0 s and 54.6 s. Decks of the same size ran in 51.1 s and 49.7 s earlier
that day, and a first calibration, timed in wall time at a load of 9 to 10,
fitted 54.2 s and 55.2 s. The prediction therefore carries about 20 % from the
load of the machine.

At tt_025C_1v80, for both cells and 400 library samples, the dry run of
2026-12-21 counted the core-hours below. The rows of both cells are summed.

========= ================================================== ==========
Stage     Runs                                               Core-hours
========= ================================================== ==========
nominal   both cells, lead probe included                    0.09
pilot     20 dies per cell, one mismatch-free deck per cell  0.96
library   380 dies per cell                                  12.65
rerun     200 dies per cell                                  7.40
design    200 dies per cell, one mismatch-free deck per cell 0.52
path      1,001 runs on each of two paths                    2.28
total                                                        23.90
========= ================================================== ==========

The count fits the budget of 24 core-hours at 400 library samples, which the
release of tt_025C_1v80 runs, and takes 2.99 hours on 8 workers kept busy. Note
that it leaves 0.10 core-hours for the work that the dry run does not count.
The dry run exits with status 1 when the requested sample count does not fit.
The previous method, in which every die ran 110 points of dfrtp_4 and 174 of
dlxtp_1, counted 19.6 core-hours, 13.3 of them in the library's Monte Carlo.

The gates were first counted by the dry run of 2026-12-22 at commit
4bf0610578b6, for all five cells and 400 library samples. The committed path
result holds two of the four timed paths, which stops the dry run, so that run
was given no path result and priced each path at the 2 ns default window
(2.08 core-hours). The rows of inv_1, nand2_1 and nor2_1 are summed in the
table below.

========= ======= ============ ============== ==========
Stage     Decks   Transients   Steps          Core-hours
========= ======= ============ ============== ==========
nominal   151     851          1,099,397      0.04
pilot     63      12,747       17,888,367     0.31
library   1,140   226,860      320,986,000    5.58
rerun     600     120,200      169,434,800    2.94
design    603     13,266       10,289,190     0.24
total     2,557   373,924      519,697,754    9.11
========= ======= ============ ============== ==========

With the gates the same run counted 33.01 core-hours at 400 library samples,
23.42 at 200 and 18.63 at 100, so only 200 fit the budget. The release of
tt_025C_1v80 still runs 400.

With each path at its own cost and window, the dry run of 2026-12-22 at the
commit that added the path costs counted 3.57 core-hours for the four paths
and 34.50 core-hours in all at 400 library samples, 24.91 at 200 and 20.12 at
100, so only 100 fit. The release run of the four paths at 1,000 samples took
3,160 s on six workers, 5.27 core-hours of wall time with sta's runs and the
wait on cores that other runs shared, so the prediction is 0.68 of it.

The release of 2026-12-21 logged the wall time of each gate's 380 new library
dies and 200 rerun dies on six ngspice workers that other runs shared. These
are wall times on shared workers, so they include time spent waiting for a
core. The table below sets them against the dry run's core-hours spread over
six workers.

========= ======== ========== ================ ============= =====
Cell      Stage    Predicted  Predicted on six Measured wall Ratio
                   (core-h)   workers (s)      (s)
========= ======== ========== ================ ============= =====
inv_1     library  0.88       527              798           0.66
nand2_1   library  1.96       1,175            1,300         0.90
nor2_1    library  2.74       1,643            1,316         1.25
inv_1     rerun    0.46       277              261           1.06
nand2_1   rerun    1.04       624              709           0.88
nor2_1    rerun    1.44       865              803           1.08
========= ======== ========== ================ ============= =====

The ratio mixes the error of the costs with the wait on a shared machine. A
prediction above the measured time cannot come from waiting, and the nor2_1
library needs 7.5 busy cores to finish in 1,316 s. Its cost therefore lies at
least 25 % above what that release ran, if it ran the same decks.

The step of each point raised the steps of a Monte Carlo transient from about
1,500 to about 2,100 for dfrtp_4 and about 4,100 for dlxtp_1. The coarse grids
counted are 4 x 4 to 6 x 5 of 7 x 7 for most tables. Since the release of
2026-12-22 with the clear arc at CLK low, dfrtp_4 RESET_B has 5 x 6 and 5 x 8
of 7 x 9, and a library die of dfrtp_4 runs 74 of its 112 nominal points (the
release ran 28,120 transients in 380 dies, about 2,050 steps each); before,
with 7 x 8 and 7 x 9 of 9 x 9, it ran 97 of 130. A library die of dlxtp_1 runs
52 of its 98.

The following work is known only when it runs and comes on top of the
prediction:

* refinement rounds of the nominal tables after the first, for which the dry
  run prints the transients of the build's last nominal run,
* dies, mismatch-free decks and path runs repeated with a window five times
  longer after a failed measurement.

For each cell the dry run prints what one pilot die and one library die run
again add, and how many dies the build's last library run ran again. The window
of a clear arc also covers the output of the clock edge that sets its state,
1.5 times that edge's nominal delay and slew at the fastest clock slew and the
same load. With the arc's own window alone, Q had not settled at 0.30 and
0.55 pF when RESET_B fell, and every die of a 3-die run of dfrtp_4 on
2026-12-21 was run again whole. Two dies run with the wider window passed every
state check.

``urvary pilot``, ``mc``, ``rerun`` and ``design`` print, per cell after the
run, the decks, transients and steps that ran, retries included, those read
from the cache apart, and the wall time. Both counts are taken from the
``tran`` lines of the decks by the same function, so a library run without
retries prints the dry run's library row as run and the pilot dies as read from
the cache.

CI (``.ci/run``) runs on two cores, pinned with ``taskset``, within a budget of
60 minutes. It installs everything, runs ``make test``, and then runs
``urvary kit``, ``extract``, ``nominal`` and ``ops``. It characterises dfrtp_4
CLK to Q at tt_025C_1v80 afresh with 100 dies (seeds 1000 to 1099) on the
committed coarse grid, the first 20 on every nominal point as in a release, and
writes the sample with ``urvary liberty --arcs CLK sky130_fd_sc_hd__dfrtp_4``,
which gives the cell's other arcs their nominal tables only. The sample counts
about 1.0 core-hours, about 30 minutes on two cores. dlxtp_1 GATE to Q would
add about 0.8 core-hours and is left out of the sample (``plan:ci:sample_gate``
in ``signoff/pending``). CI also runs the four timed paths afresh with 20
samples (seeds 9000 to 9019), because 100 samples of the counter paths would
take about half an hour of its two cores.

Because a fresh draw is fixed by its seeds, both fresh results only prove
that the flow reproduces the committed copies that ``make ci-sample`` writes in
a release. The accuracy gates judge the committed release. ``urvary verify``
judges both forms of the committed files against the committed rerun, design
run, grid file and statistics report, and
``urvary path --check-committed --no-simulate`` judges the committed
1,000-sample paths with OpenSTA alone. Each fails on a missed figure, and the
path check also fails on a stale Liberty hash. CI prints ``signoff/pending``
and ends with ``signoff run``, which compares the fresh sample with
``lib/ci_sample/`` and the fresh paths with
``reports/path/CORNER.ci_sample.json`` (``[[rebuilt]]``), and plants the faults
listed in ``signoff/urvary.toml``.