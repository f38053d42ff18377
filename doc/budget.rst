.. ============================================================================
.. budget.rst : characterisation time, measured and projected
.. ============================================================================

=========================
Characterisation budget
=========================

1. Method
=========

``ucslice.characterise`` runs one ngspice process for each input of a cell
and each pairing of side states that serves both output edges. The process
loads the models and the netlist once, then loops over the 25 table points
(5 input slews by 5 loads) with ``alterparam``, ``reset`` and ``tran``. Each
transient starts from ``.ic`` levels on the outputs and measures the rising
and the falling output edge. Outputs that switch on the same input sequence
are measured in the same transient, so one process serves both arcs of an
input. A cell with stated loads in tech/characterise.toml is the exception:
each of its outputs takes transients of its own while the other outputs
carry their stated loads. ucEMC8_CC is such a cell since its ZN load was
bounded, so its Z and ZN arcs take two processes an input, and the EMC16
figures below, measured before that, count one. The pool is as wide as the
machine's cores, with one ngspice thread each.

The largest time step of a point is a tenth of the faster of the input ramp
and a bound on the output edge (20 ps plus 3 kOhm times the load, divided by
the drive), with ``trtol=1``. On ucBUF_X2 at ss this gave every delay and
slew within 0.16 % of a run with a hundred times finer steps, and took 0.13 s
a point against 0.78 s.

2. Measured time
================

The figures below come from ``make budget`` and ``make lib`` on an 8-core
machine of this workplace, run on 2026-12-22. ``make budget`` characterises
ucBUF_X2 (the largest drawn cell, from its extracted netlist) and the EMC16
schematic of benches/budget at ss with 8 workers. The run holds 19 ngspice
processes, so all 8 workers are busy until fewer than 8 processes are left.
The EMC16 schematic has placeholder sizes and estimated wiring capacitance,
since the cell is sized only in its own issue.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Transients
     - ngspice time per transient (s)
     - Wall time (s)
   * - EMC16 schematic at ss, 16 processes (32 arcs), pool full
     - 400
     - 2.12
     - 113.9
   * - ucBUF_X2 extracted at ss, in the same run
     - 25
     - 0.12
     -
   * - ``make lib``: 4 cells with logic at tt and ss, extraction included
     - 100
     - 0.06 to 0.17
     - 5.9

The EMC16 and ucBUF_X2 rows are from the commit "Characteriser reads the
cell area through the LEF writer's boundary check", in which the input moves
between the two measured edges settle as long as the edges do (6 ns for the
EMC16). The ``make lib`` row is from the commit "Outputs that switch on one
input sequence measured in one transient"; that commit and the later one
build the same Liberty files. Before Z and ZN shared a transient, the EMC16
run took 32 processes, 1.73 s a transient and 178 s of wall time, with the
moves given 1.5 ns.

The constraints of ucHITLAT (pulse widths of HIT and RST, recovery and
removal of RST against HIT) are searched by bisection. Each constraint takes
one ngspice process a step, holding every point of its table (3 slews for a
pulse width, 3 by 3 for recovery and removal), at the lightest table load:
a run at the long gap, 10 bisection steps and a run 30 % short of the stated
figures, 12 processes in all. The figures below come from commit 55b6505 on
the same machine, shared with other runs, with 2 workers.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Points
     - ngspice time (s)
     - Wall time (s)
   * - ucHITLAT alone at tt and ss, extracted
     - 150 arc, 48 constraint
     - 50 arc, 212 constraint
     - 134.7
   * - ``make lib WORKERS=2``: 8 cells with logic at tt and ss
     - 1350 arc, 48 constraint
     - 698 arc, 216 constraint
     - 470.4 (472.5 with extraction)

The constraint searches take four fifths of the ngspice time of ucHITLAT.

These figures are those of the first drawing of ucHITLAT with tables of 3
slews. The drawn cell has its constraint tables on 4 slews (4 by 4 for
recovery and removal, 40 points a corner in place of 24). With them,
``make lib verilog WORKERS=8`` of the tree of commit 174c8a1, extraction
included, took 2 min 52 s of wall time on the machine alone, against
2 min 21 s with 3 slews in the run just before it. Each constraint still
takes 12 processes.

3. Projection
=============

The projection below takes the time per transient as 0.053 s a device (the
EMC16 figure, 2.12 s for 40 devices, and no less than the 0.12 s of
ucBUF_X2), the number of processes from the inputs of each cell, and two
corners on 8 workers. It leaves out the constraint searches of ucHITLAT,
measured above at 212 s of ngspice for two corners, and of ucCNTB, whose
method is not written yet. ucREG16 is not designed, so its line is a guess from 16
two-rail bits and an EMC16 completion (about 300 devices and 33 inputs).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Cells
     - Processes a corner
     - Transient (s)
     - Minutes, two corners
   * - Phase 1: ucINV_X1, ucBUF_X2, ucC2, ucTH44, ucEMC8_CC, ucEMC8_SA,
       ucEMC16_CC, ucHITLAT, ucCNTB
     - 44
     - 0.12 to 2.12
     - 6.5
   * - Phase 2: ucTH23, ucTH34, ucEMC32_CC
     - 39
     - 0.53 to 3.8
     - 13.2
   * - Phase 2: ucREG16 (guess)
     - 33
     - 15.9
     - 54.7

Phase 1 fits the 10 minutes that the plan gives characterisation in CI.
Phase 1 and the three phase-2 gates together need about 20 minutes with
5 by 5 tables and 12.6 minutes with 4 by 4 tables. Tables of 4 slews by 3
loads (9.5 minutes) or 3 by 3 (7.1 minutes) would fit. ucREG16, characterised
flat as one cell, fits no table size and needs another method, for example
Liberty taken from its parts. The row plan:budget:phase2 in signoff/pending
holds this until phase 2 is planned.
