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

+----------+---------------+-----------------------------+--------+
| Cell     | Kit cell      | Measured inputs             | Output |
+==========+===============+=============================+========+
| ucINV_X1 | sg13g2_inv_1  | A                           | Y      |
+----------+---------------+-----------------------------+--------+
| ucBUF_X2 | sg13g2_buf_2  | A                           | X      |
+----------+---------------+-----------------------------+--------+
| ucHITLAT | sg13g2_dlhq_1 | HIT beside GATE (set),      | Q      |
|          |               | RST beside GATE (reset),    |        |
|          |               | RST beside D (output held)  |        |
+----------+---------------+-----------------------------+--------+
| ucTH12   | sg13g2_or2_1  | A, B                        | Z, X   |
+----------+---------------+-----------------------------+--------+

Each cell follows a fixed plan of input steps, each in a slot long enough for
the output to settle, and the plan ends where it began. The bench refuses a
run in which an output is not within 2 % of the supply of its planned level at
the end of a slot. A step is measured under a label that both cells of a pair
must share. The figures are defined as follows.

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
|                          | load or, for a held step, standing                        |
+--------------------------+-----------------------------------------------------------+
| energy                   | energy from VDD over the edge's slot, less leakage        |
+--------------------------+-----------------------------------------------------------+
| pulse energy             | energy of a pulse's two slots (its edge and the one that  |
|                          | ends it), less leakage                                    |
+--------------------------+-----------------------------------------------------------+
| cycle energy less load   | energy from VDD over the whole plan, less leakage and the |
|                          | load's C V\ :sup:`2` for each rising output               |
+--------------------------+-----------------------------------------------------------+
| leakage mean             | mean VDD power over the last 0.3 ns of the slots, mean of |
|                          | every input state (cells without a stored state)          |
+--------------------------+-----------------------------------------------------------+
| leakage Q=0, Q=1,        | VDD power averaged over 19 us to 20 us after the state    |
| A=0 B=0 ...              | was written, mean over the steps that leave that state    |
+--------------------------+-----------------------------------------------------------+
| least pulse set          | narrowest high pulse on the set input, between its 50 %   |
|                          | points, after which Q ends at 90 % of the supply or above |
+--------------------------+-----------------------------------------------------------+

The input slew is the 20 % to 80 % time of a straight ramp, as in the
characteriser. The ss corner uses the kit's mos_ss models on the same extracted
netlist, so the wcs parasitics of the ss sign-off corner are not applied.

The stored-state leakage is read in a separate run, in which a further
instance of each cell goes through the plan up to the step that writes the
state and then holds it for 20 us. A stacked inner node of a latch, or the
node between the series pMOS of an OR gate, charges through leakage for
microseconds, and the supply current at the end of a 2 ns
slot is then several times the leakage. The run fails unless the power over
9 us to 10 us agrees with that over 19 us to 20 us within 5 %.

The least pulse is found by bisection between 0 ps and 400 ps in exactly 10
steps, after a trial at each end that must bracket it, so it is exact to
0.39 ps. Each trial is one ngspice run holding both cells, and Q is read 4 ns
after the widest pulse has ended. A pulse narrower than the ramp (133 ps at
80 ps slew) is a triangle that peaks below the supply. Note that the PW
parameter of a SPICE PULSE source is the flat top, one ramp less than this
width.

The bench refuses a layout in build/gds that is older than the cell's layout
script, its schematic or the library's shared layout sources (ucslice/\*.py and
tech/rules.toml, the prerequisites of a GDS in the Makefile), since the
extraction would otherwise read an earlier drawing after a failed
``make gds``. The Makefile deletes a GDS whose script fails part way.

The bench was compared with switch inverters, switch OR gates and switch
latches of known resistance, capacitance and threshold
(tests/test_kitcompare.py), each in both places of a pair. The OR gates give
A and B unequal pull-ups and input capacitances, and one of them leaks more
while its output is high, so that a swapped input or state would fail. Input capacitance, leakage and the energy of charging the
load agree with the hand values within 3 %, delay and slew within 6 % (within
1 ps on the latches), and the least pulse within 1 ps of the width at which an
RC node of 50 ps or a bare input reaches the threshold.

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
``make kit-compare`` runs both cells at tt and ss with
``--most-input-ratio 1.15``, which fails where the input capacitance of any
measured edge exceeds 1.15 times the kit cell's. At commit 405a643 it printed
the ratios of the table above (1.1347, 1.1472, 1.1400 and 1.1473) and passed.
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

3. Hit latch
============

3.1 Plans
---------

ucHITLAT is compared with sg13g2_dlhq_1, the kit's transparent-high latch
without reset. A HIT pulse of ours is set beside a GATE pulse of the kit cell
with D at 1, and an RST pulse of ours beside a GATE pulse with D at 0 from
Q = 1, which is the kit cell's only way to clear Q. The plans are listed in
the following table.

+------+------------------------------------+----------------------------------+
| Slot | ucHITLAT                           | sg13g2_dlhq_1                    |
+======+====================================+==================================+
|      | start HIT = 0, RST = 1             | start GATE = 1, D = 0            |
+------+------------------------------------+----------------------------------+
| 0    | RST falls                          | GATE falls (state Q=0)           |
+------+------------------------------------+----------------------------------+
| 1    | RST rises, Q held (other rise)     | D rises (other rise, state Q=0)  |
+------+------------------------------------+----------------------------------+
| 2    | RST falls (other fall, state Q=0)  | D falls (other fall)             |
+------+------------------------------------+----------------------------------+
| 3    | HIT rises, Q rises (set)           | D rises                          |
+------+------------------------------------+----------------------------------+
| 4    | HIT falls (state Q=1)              | GATE rises, Q rises (set)        |
+------+------------------------------------+----------------------------------+
| 5    | RST rises, Q falls (reset)         | GATE falls (state Q=1)           |
+------+------------------------------------+----------------------------------+
| 6    |                                    | D falls (state Q=1)              |
+------+------------------------------------+----------------------------------+
| 7    |                                    | GATE rises, Q falls (reset)      |
+------+------------------------------------+----------------------------------+

The set figures are HIT rising (slot 3) beside GATE rising (slot 4), and the
reset figures are RST rising (slot 5) beside GATE rising (slot 7). The "other"
input capacitance is that of RST with Q held at 0 beside that of D with GATE
low. Each drives one inverter gate, so it compares the reset input's load
with the data input's, and neither moves the output. The pulse energies
add the slot that ends the pulse (HIT or GATE falling, RST or GATE falling in
slot 0 of the next cycle). The D edges that prepare the kit cell's set and
reset are outside both pulses and appear in the energy of the other steps
only. The leakage of the kit cell is the mean of D = 0 and D = 1 with GATE
low. In the least-pulse runs ours is released from reset and the kit cell is
closed with D at 0 and then given D = 1, before the pulse on HIT or GATE.

3.2 Results
-----------

The figures below were printed by ``make kit-compare``, which runs
``python -m ucslice.kitcompare --corner tt ucHITLAT`` and the same at
``--corner ss``, at commit 6f1f5dc, at 80 ps input slew and 10 fF load. That
commit holds the drawing of ucHITLAT at 15 sites with the set stack and the
reset inverter's nMOS in two fingers. The goals of the comparison are a set
delay no slower than the kit cell's at tt and ss and an area of at most 1.3
times the kit cell's. Both are met: the set delay is 0.56 times (tt) and 0.55
times (ss) the kit cell's, and the area 1.18 times.

+-----------------------------+----------+---------------+----------+---------------+
| Figure                      | ucHITLAT | sg13g2_dlhq_1 | ucHITLAT | sg13g2_dlhq_1 |
|                             | tt       | tt            | ss       | ss            |
+=============================+==========+===============+==========+===============+
| area (um2)                  | 36.288   | 30.845        | 36.288   | 30.845        |
+-----------------------------+----------+---------------+----------+---------------+
| delay set (ps)              | 120.1    | 213.6         | 179.6    | 325.3         |
+-----------------------------+----------+---------------+----------+---------------+
| delay reset (ps)            | 127.3    | 223.6         | 190.3    | 343.6         |
+-----------------------------+----------+---------------+----------+---------------+
| output slew set (ps)        | 54.4     | 51.1          | 84.9     | 79.1          |
+-----------------------------+----------+---------------+----------+---------------+
| output slew reset (ps)      | 43.6     | 41.5          | 70.8     | 67.7          |
+-----------------------------+----------+---------------+----------+---------------+
| input cap set (fF)          | 3.274    | 3.023         | 3.144    | 2.919         |
+-----------------------------+----------+---------------+----------+---------------+
| input cap reset (fF)        | 3.926    | 2.786         | 3.793    | 2.682         |
+-----------------------------+----------+---------------+----------+---------------+
| input cap other rise (fF)   | 3.933    | 2.687         | 3.804    | 2.595         |
+-----------------------------+----------+---------------+----------+---------------+
| input cap other fall (fF)   | 3.934    | 2.685         | 3.801    | 2.596         |
+-----------------------------+----------+---------------+----------+---------------+
| energy set (fJ)             | 26.95    | 35.72         | 21.81    | 29.08         |
+-----------------------------+----------+---------------+----------+---------------+
| energy reset (fJ)           | 14.33    | 23.25         | 11.57    | 18.91         |
+-----------------------------+----------+---------------+----------+---------------+
| pulse energy set (fJ)       | 28.54    | 46.34         | 23.06    | 37.66         |
+-----------------------------+----------+---------------+----------+---------------+
| pulse energy reset (fJ)     | 20.36    | 35.50         | 16.44    | 28.79         |
+-----------------------------+----------+---------------+----------+---------------+
| leakage Q=0 (nW)            | 0.253    | 0.362         | 1.194    | 1.864         |
+-----------------------------+----------+---------------+----------+---------------+
| leakage Q=1 (nW)            | 0.274    | 0.321         | 1.247    | 1.445         |
+-----------------------------+----------+---------------+----------+---------------+
| least pulse set (ps)        | 87.5     | 111.3         | 120.7    | 153.1         |
+-----------------------------+----------+---------------+----------+---------------+

The input capacitance of HIT is 8 % above that of GATE, and that of RST is
41 % above the kit cell's reset path (GATE with D at 0), because RST drives
the reset inverter's two 0.60 um nMOS fingers and its pMOS. The output slew is
5 % to 7 % slower, since Q is driven by an inverter of the same size as the
kit cell's from a node that the two-high nMOS stack pulls down. The first
drawing of 12 sites (29.03 um2) with the first sizes, run at commit 405a643,
gave a set delay of 137.3 ps (tt) and 207.5 ps (ss) and a least set pulse of
113.7 ps and 159.4 ps; the resizing for the pulse contests (ucHITLAT pulse contests,
section 4) made the cell faster and 25 % larger.

3.3 The kit's Liberty
---------------------

The kit's own Liberty figures of sg13g2_dlhq_1 are quoted below beside the
bench's. The delays are interpolated linearly in the GATE to Q rising_edge
tables between the two smallest slews and loads. The bench figures at
18.6 ps slew, the first index of the kit's min_pulse_width table, come from
``python -m ucslice.kitcompare --corner tt --slew-ps 18.6 ucHITLAT`` and the
same at ``--corner ss``, at commit 405a643; the kit cell's figures are
unchanged at 174c8a1.

+---------------------------------------------+------------------+------------+--------------------+------------+
| Figure of sg13g2_dlhq_1                     | Liberty typ      | Bench tt   | Liberty slow       | Bench ss   |
|                                             | 1.20 V 25 C      | 1.2 V 27 C | 1.08 V 125 C       |            |
+=============================================+==================+============+====================+============+
| GATE to Q rise, 80 ps, 10 fF (ps)           | 203.8            | 213.6      | 306.5              | 325.3      |
+---------------------------------------------+------------------+------------+--------------------+------------+
| GATE to Q fall, 80 ps, 10 fF (ps)           | 210.4            | 223.6      | 320.4              | 343.6      |
+---------------------------------------------+------------------+------------+--------------------+------------+
| GATE to Q rise, 18.6 ps, 10 fF (ps)         | 177.3            | 188.5      | 274.4              | 298.4      |
+---------------------------------------------+------------------+------------+--------------------+------------+
| GATE min_pulse_width at 18.6 ps (ps)        | 79.8             | 80.9       | 121.5              | 127.3      |
+---------------------------------------------+------------------+------------+--------------------+------------+
| GATE rise_capacitance (fF)                  | 2.58             | 3.02       | 2.42               | 2.92       |
+---------------------------------------------+------------------+------------+--------------------+------------+
| D rise_capacitance (fF)                     | 2.31             | 2.69       | 2.17               | 2.60       |
+---------------------------------------------+------------------+------------+--------------------+------------+
| leakage !GATE !Q, mean of D = 0 and 1 (pW)  | 385.5            | 362        | 1886.8             | 1864       |
+---------------------------------------------+------------------+------------+--------------------+------------+
| leakage !GATE Q, mean of D = 0 and 1 (pW)   | 344.9            | 321        | 1479.0             | 1445       |
+---------------------------------------------+------------------+------------+--------------------+------------+

The bench's capacitances are taken with Q switching into 10 fF over the whole
slot, so they are not the Liberty's definition. At 18.6 ps slew
(``python -m ucslice.kitcompare --corner tt --slew-ps 18.6 ucHITLAT`` and the
same at ``--corner ss``, at commit 174c8a1, whose ucHITLAT is that of 6f1f5dc),
ucHITLAT's least set pulse is 51.6 ps at tt and 77.7 ps at ss, and its set
delay 98.7 ps and 154.8 ps.

3.4 Left out
------------

The comparison does not cover the following.

- The recovery, removal and pulse-width arcs of the Liberty of ours, which
  sign-off's arcs check judges, and the least pulse of RST. The kit cell has
  no reset pin.
- The transparent D to Q path of the kit cell, which ours does not have.
- The leakage of ours with RST high and of the kit cell with GATE high.
- Any slew or load other than 80 ps and 10 fF (and 18.6 ps for 3.3), and the
  fast corner.

4. Coupling in the other cells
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


5. TH12 gate
============

5.1 Plan
--------

ucTH12 is compared with sg13g2_or2_1, the kit's two-input OR. Both cells go
through the plan below, which raises and drops the output from each input
alone and then holds both inputs high. Each step names the input state that it
leaves, and the leakage of each state is read after the 20 us hold.

+------+-------------------------------+--------+-------+
| Slot | Step                          | Output | State |
+======+===============================+========+=======+
|      | start A = 0, B = 0            | 0      |       |
+------+-------------------------------+--------+-------+
| 0    | A rises (A rise)              | 1      | 10    |
+------+-------------------------------+--------+-------+
| 1    | A falls (A fall)              | 0      | 00    |
+------+-------------------------------+--------+-------+
| 2    | B rises (B rise)              | 1      | 01    |
+------+-------------------------------+--------+-------+
| 3    | B falls (B fall)              | 0      | 00    |
+------+-------------------------------+--------+-------+
| 4    | A rises                       | 1      | 10    |
+------+-------------------------------+--------+-------+
| 5    | B rises                       | 1      | 11    |
+------+-------------------------------+--------+-------+
| 6    | A falls                       | 1      | 01    |
+------+-------------------------------+--------+-------+
| 7    | B falls                       | 0      | 00    |
+------+-------------------------------+--------+-------+

The state is given as the levels of A and B. The slot-end leakage of section 1
is not given for this pair, because the node between the series pMOS has not
settled 2 ns after an edge. The leakage of state 00 is the mean over slots 1,
3 and 7, and that of 10 and 01 the mean over two slots each.

5.2 Results
-----------

The figures below were printed by
``python -m ucslice.kitcompare --corner tt ucTH12`` and the same at
``--corner ss``, the ucTH12 line of ``make kit-compare``, at commit 917137b,
at 80 ps input slew and 10 fF load. That commit holds ucTH12 at 6 sites.
The whole ``make kit-compare`` at commit 168558d, with the same ucTH12, printed
the same figures and passed.

+-----------------------------+--------+--------------+--------+--------------+
| Figure                      | ucTH12 | sg13g2_or2_1 | ucTH12 | sg13g2_or2_1 |
|                             | tt     | tt           | ss     | ss           |
+=============================+========+==============+========+==============+
| area (um2)                  | 14.515 | 9.072        | 14.515 | 9.072        |
+-----------------------------+--------+--------------+--------+--------------+
| delay A rise (ps)           | 121.8  | 104.5        | 177.7  | 148.7        |
+-----------------------------+--------+--------------+--------+--------------+
| delay A fall (ps)           | 124.4  | 133.7        | 186.7  | 201.3        |
+-----------------------------+--------+--------------+--------+--------------+
| delay B rise (ps)           | 115.5  | 100.6        | 167.3  | 142.8        |
+-----------------------------+--------+--------------+--------+--------------+
| delay B fall (ps)           | 121.8  | 130.9        | 179.3  | 193.4        |
+-----------------------------+--------+--------------+--------+--------------+
| output slew A rise (ps)     | 53.9   | 50.3         | 84.0   | 78.3         |
+-----------------------------+--------+--------------+--------+--------------+
| output slew A fall (ps)     | 47.3   | 48.0         | 76.6   | 77.5         |
+-----------------------------+--------+--------------+--------+--------------+
| output slew B rise (ps)     | 53.5   | 50.1         | 83.2   | 77.9         |
+-----------------------------+--------+--------------+--------+--------------+
| output slew B fall (ps)     | 47.3   | 48.1         | 76.5   | 77.5         |
+-----------------------------+--------+--------------+--------+--------------+
| input cap A rise (fF)       | 2.771  | 2.493        | 2.677  | 2.403        |
+-----------------------------+--------+--------------+--------+--------------+
| input cap A fall (fF)       | 2.773  | 2.494        | 2.678  | 2.404        |
+-----------------------------+--------+--------------+--------+--------------+
| input cap B rise (fF)       | 2.900  | 2.638        | 2.807  | 2.549        |
+-----------------------------+--------+--------------+--------+--------------+
| input cap B fall (fF)       | 2.901  | 2.638        | 2.808  | 2.549        |
+-----------------------------+--------+--------------+--------+--------------+
| energy A rise (fJ)          | 19.24  | 18.26        | 15.77  | 14.96        |
+-----------------------------+--------+--------------+--------+--------------+
| energy A fall (fJ)          | 10.40  | 9.01         | 8.34   | 7.25         |
+-----------------------------+--------+--------------+--------+--------------+
| energy B rise (fJ)          | 18.97  | 17.90        | 15.52  | 14.64        |
+-----------------------------+--------+--------------+--------+--------------+
| energy B fall (fJ)          | 8.88   | 8.19         | 7.17   | 6.62         |
+-----------------------------+--------+--------------+--------+--------------+
| cycle energy less load (fJ) | 44.34  | 37.70        | 36.26  | 30.88        |
+-----------------------------+--------+--------------+--------+--------------+
| leakage A=0 B=0 (nW)        | 0.142  | 0.140        | 0.602  | 0.651        |
+-----------------------------+--------+--------------+--------+--------------+
| leakage A=1 B=0 (nW)        | 0.090  | 0.080        | 0.754  | 0.598        |
+-----------------------------+--------+--------------+--------+--------------+
| leakage A=0 B=1 (nW)        | 0.118  | 0.100        | 0.608  | 0.489        |
+-----------------------------+--------+--------------+--------+--------------+
| leakage A=1 B=1 (nW)        | 0.054  | 0.051        | 0.372  | 0.312        |
+-----------------------------+--------+--------------+--------+--------------+

The slower edge of each input (the fall) is 7 % faster than the kit cell's at
both corners, and a rising input is 15 % to 20 % slower. The NOR stage's
series pMOS are 1.12 um against the kit cell's 0.84 um, and its nMOS 0.42 um
against 0.55 um. The sum of a rise and a fall, which a DATA and a NULL wave
take, is 2 % to 4 % longer than the kit cell's. Each input carries 10 % to
11 % more capacitance. The area is 1.60 times the kit cell's, since the
template's rows are 5.04 um high against the kit's 3.78 um and the cell is
6 sites (2.88 um) wide against 2.40 um.

5.3 The kit's Liberty
---------------------

The kit's own Liberty figures of sg13g2_or2_1 are quoted below beside the
bench's, in the typ (1.20 V, 25 C) and slow (1.08 V, 125 C) libraries. The
delays are interpolated linearly in the cell_rise and cell_fall tables between
the two smallest slews (18.6 ps and 96.6 ps) and loads (1 fF and 23.4 fF). The
leakage is that of the when groups of each state.

+------------------------------+--------------+----------+---------------+----------+
| Figure of sg13g2_or2_1       | Liberty typ  | Bench tt | Liberty slow  | Bench ss |
+==============================+==============+==========+===============+==========+
| A to X rise, 80 ps, 10 fF    | 112.3        | 104.5    | 161.2         | 148.7    |
| (ps)                         |              |          |               |          |
+------------------------------+--------------+----------+---------------+----------+
| A to X fall, 80 ps, 10 fF    | 142.1        | 133.7    | 210.2         | 201.3    |
| (ps)                         |              |          |               |          |
+------------------------------+--------------+----------+---------------+----------+
| B to X rise, 80 ps, 10 fF    | 105.7        | 100.6    | 152.6         | 142.8    |
| (ps)                         |              |          |               |          |
+------------------------------+--------------+----------+---------------+----------+
| B to X fall, 80 ps, 10 fF    | 137.5        | 130.9    | 200.6         | 193.4    |
| (ps)                         |              |          |               |          |
+------------------------------+--------------+----------+---------------+----------+
| A capacitance (fF)           | 2.47         | 2.49     | 2.31          | 2.40     |
+------------------------------+--------------+----------+---------------+----------+
| B capacitance (fF)           | 2.30         | 2.64     | 2.15          | 2.55     |
+------------------------------+--------------+----------+---------------+----------+
| leakage !A&!B (pW)           | 145.6        | 140      | 660.0         | 651      |
+------------------------------+--------------+----------+---------------+----------+
| leakage A&!B (pW)            | 101.6        | 80       | 608.4         | 598      |
+------------------------------+--------------+----------+---------------+----------+
| leakage !A&B (pW)            | 122.1        | 100      | 499.0         | 489      |
+------------------------------+--------------+----------+---------------+----------+
| leakage A&B (pW)             | 90.4         | 51       | 323.5         | 312      |
+------------------------------+--------------+----------+---------------+----------+

The bench's delays of the kit cell are 4 % to 8 % shorter than the Liberty's. Its capacitances are taken with the output switching into 10 fF
over the whole slot, so they are not the Liberty's definition, and they put B
above A where the Liberty puts A above B. The bench reads the VDD supply
alone. The Liberty of ours counts the power of every source, and at tt it
gives ucTH12 141.9, 101.1, 129.5 and 77.7 pW in the four states, against the
bench's 142, 90, 118 and 54 pW. Where an input is high, the input source
supplies part of the leakage, which the bench leaves out.

5.4 Left out
------------

The comparison does not cover the following.

- Both inputs switching at once, and B switching while A is high.
- Any slew or load other than 80 ps and 10 fF, and the fast corner.
- A ucC2 input as the load, which is what Z drives in a completion tree.
