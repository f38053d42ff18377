.. ============================================================================
.. kit_compare.rst : library cells beside their kit counterparts
.. ============================================================================

=============================
Comparison with the kit cells
=============================

1. The bench
============

The bench kit_compare (ucslice.kitcompare) places each cell of the library
beside its counterpart in the kit's sg13g2_stdcell library. Both cells are
extracted by the same command, ``signoff extract signoff/ucslice.toml``, and
both are simulated in one ngspice run with the same input ramp and the same
load. The pairs are listed below.

+----------+--------------+-----------------+------------------------+
| Cell     | Kit cell     | Measured input  | Output                 |
+==========+==============+=================+========================+
| ucINV_X1 | sg13g2_inv_1 | A               | Y                      |
+----------+--------------+-----------------+------------------------+
| ucBUF_X2 | sg13g2_buf_2 | A               | X                      |
+----------+--------------+-----------------+------------------------+

Each input makes one rising and one falling edge, each in a slot long enough
for the output to settle, and the bench refuses a run in which an output is not
within 2 % of the supply of its expected level at the end of a slot. The figures
are defined as follows.

+--------------------------+-----------------------------------------------------------+
| Figure                   | Definition                                                |
+==========================+===========================================================+
| area                     | SIZE of the cell's MACRO (ours from lef/, the kit's LEF)  |
+--------------------------+-----------------------------------------------------------+
| delay                    | input 50 % to output 50 %, by input edge                  |
+--------------------------+-----------------------------------------------------------+
| output slew              | output 20 % to 80 %                                       |
+--------------------------+-----------------------------------------------------------+
| input cap                | charge drawn from the input source over the edge's slot,  |
|                          | divided by the supply, with the output switching into the |
|                          | load                                                      |
+--------------------------+-----------------------------------------------------------+
| energy                   | energy from VDD over the edge's slot, less leakage        |
+--------------------------+-----------------------------------------------------------+
| cycle energy less load   | energy from VDD over both edges, less leakage and the     |
|                          | load's C V\ :sup:`2`                                      |
+--------------------------+-----------------------------------------------------------+
| leakage                  | mean VDD power over the last 0.3 ns of the slots, mean of |
|                          | both input states                                         |
+--------------------------+-----------------------------------------------------------+

The input slew is the 20 % to 80 % time of a straight ramp, as in the
characteriser. The ss corner uses the kit's mos_ss models on the same extracted
netlist, so the wcs parasitics of the ss sign-off corner are not applied.

The bench was compared with switch inverters of known resistance and
capacitance (tests/test_kitcompare.py), in both places of a pair. Input
capacitance, leakage and the energy of charging the load agree with the hand
values within 3 %, and delay and slew within 6 %.

2. Inverter and buffer
======================

2.1 Input capacitance before the repair
---------------------------------------

In the first drawing of ucINV_X1 the A strap and the A pin ran beside the Y
drain strap and the Y pin, one track apart, and the extracted netlist held
0.69 fF between A and Y. That capacitance counts about twice while Y swings
against A. In ucBUF_X2 the A pin lay over the net1 drain column. Both cells now
have the A strap at least two tracks from the switching node and short pins
(0.84 um, rows 5 to 7 of the 0.42 um grid). In ucBUF_X2 the net1 drains reach
their pads under the gate contact bands, across the A gates, so that no net1
metal runs beside the A strap, and the shared rail column keeps one contact on
the nMOS side and two on the pMOS side to make room for that crossing.

2.2 Results
-----------

The figures below were printed by ``python -m ucslice.kitcompare --corner tt``
and ``--corner ss`` at 80 ps input slew and 10 fF load. The first drawing was
run at commit d9849fa and the repaired one at commit a67b928 (branch hI).
The table gives the figures at tt (1.20 V, 27 C).

+-----------------------------+----------+----------+--------------+----------+----------+--------------+
| Figure                      | ucINV_X1 | ucINV_X1 | sg13g2_inv_1 | ucBUF_X2 | ucBUF_X2 | sg13g2_buf_2 |
|                             | before   | after    |              | before   | after    |              |
+=============================+==========+==========+==============+==========+==========+==============+
| area (um2)                  | 9.677    | 9.677    | 5.443        | 14.515   | 14.515   | 9.072        |
+-----------------------------+----------+----------+--------------+----------+----------+--------------+
| delay A rise (ps)           | 69.4     | 66.5     | 65.8         | 89.8     | 89.2     | 94.1         |
+-----------------------------+----------+----------+--------------+----------+----------+--------------+
| delay A fall (ps)           | 75.4     | 71.9     | 71.0         | 94.4     | 93.8     | 97.9         |
+-----------------------------+----------+----------+--------------+----------+----------+--------------+
| output slew A rise (ps)     | 42.2     | 41.5     | 41.1         | 31.1     | 31.1     | 31.3         |
+-----------------------------+----------+----------+--------------+----------+----------+--------------+
| output slew A fall (ps)     | 54.2     | 52.8     | 52.2         | 28.6     | 28.6     | 29.1         |
+-----------------------------+----------+----------+--------------+----------+----------+--------------+
| input cap A rise (fF)       | 4.568    | 3.510    | 3.094        | 3.891    | 3.480    | 3.034        |
+-----------------------------+----------+----------+--------------+----------+----------+--------------+
| input cap A fall (fF)       | 4.569    | 3.511    | 3.094        | 3.893    | 3.482    | 3.036        |
+-----------------------------+----------+----------+--------------+----------+----------+--------------+
| energy A rise (fJ)          | -0.77    | -0.59    | -0.48        | 21.55    | 21.72    | 21.86        |
+-----------------------------+----------+----------+--------------+----------+----------+--------------+
| energy A fall (fJ)          | 20.02    | 18.69    | 18.22        | 12.54    | 12.26    | 11.51        |
+-----------------------------+----------+----------+--------------+----------+----------+--------------+
| cycle energy less load (fJ) | 4.86     | 3.70     | 3.35         | 19.68    | 19.58    | 18.97        |
+-----------------------------+----------+----------+--------------+----------+----------+--------------+
| leakage (nW)                | 0.050    | 0.050    | 0.050        | 0.174    | 0.174    | 0.168        |
+-----------------------------+----------+----------+--------------+----------+----------+--------------+

The input capacitance at both corners is compared with the kit cell's in the
following table, as the ratio of ours to the kit's on the rising edge.

+----------+--------+--------+--------+--------+
| Cell     | tt     | tt     | ss     | ss     |
|          | before | after  | before | after  |
+==========+========+========+========+========+
| ucINV_X1 | 1.48   | 1.134  | 1.50   | 1.140  |
+----------+--------+--------+--------+--------+
| ucBUF_X2 | 1.28   | 1.147  | 1.29   | 1.147  |
+----------+--------+--------+--------+--------+

Both cells are within 1.15 of the kit's cell, ucBUF_X2 by a margin of 0.3 %.
Its first stage is larger than the kit's (nMOS 0.74 and pMOS 1.12 against 0.64
and 1.00), which alone accounts for about 0.3 fF of the difference. The
negative energy on the rising input of the inverter is charge that the input
edge couples back into the supply while Y falls.

2.3 The kit's Liberty
---------------------

The kit's own Liberty figures are quoted below beside the bench's. They come
from the kit's characterisation of its layout and are not re-simulated here.

+--------------+-------------------+--------------------+--------------------+--------------------+
| Kit cell     | A capacitance, fF | A capacitance, fF  | cell leakage, pW   | cell leakage, pW   |
|              | typ 1.20 V 25 C   | slow 1.08 V 125 C  | typ 1.20 V 25 C    | slow 1.08 V 125 C  |
+==============+===================+====================+====================+====================+
| sg13g2_inv_1 | 2.87              | 2.70               | 63                 | 307                |
+--------------+-------------------+--------------------+--------------------+--------------------+
| sg13g2_buf_2 | 2.62              | 2.45               | 182                | 882                |
+--------------+-------------------+--------------------+--------------------+--------------------+

The bench finds 3.09 fF and 3.03 fF on the extracted kit cells at tt, 8 % and
16 % above the Liberty, and 50 pW and 168 pW of leakage.

3. Coupling in the other cells
==============================

The extracted netlists of ucC2, ucTH44 and ucEMC8_CC at commit a67b928 hold
the following capacitance between an input and a node that switches against
it. None of these cells was redrawn.

+-----------+---------------------------------------------+
| Cell      | Coupling (fF)                               |
+===========+=============================================+
| ucC2      | B to inner node X 0.40, B to Z 0.16         |
+-----------+---------------------------------------------+
| ucTH44    | D to inner node X 0.40, D to Z 0.16         |
+-----------+---------------------------------------------+
| ucEMC8_CC | I8 to inner node Y 0.13, I8 to ZN 0.09      |
+-----------+---------------------------------------------+

The wiring that causes these figures was not traced in the layouts.
Note that X swings against B (and D) when that input arrives last, so the
coupling to X counts about twice, while Z follows the input. Adjacent inputs
on the full-length pins of these cells also couple by 0.69 fF to 0.72 fF
(A to B in ucC2, I1 to I2 in ucEMC8_CC), which counts twice only when
neighbouring inputs move in opposite directions.
