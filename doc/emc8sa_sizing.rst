.. ============================================================================
.. emc8sa_sizing.rst : device sizes of ucEMC8_SA
.. ============================================================================

=================
ucEMC8_SA sizing
=================

1. Design
=========

ucEMC8_SA is the EMC gate at m = 8 of "EMC: Efficient Muller C-Element
Implementation for High Bit-width Asynchronous Applications" (section III)
with a sense-amplifier output stage, in 25 devices. The paper's figure of
that stage is not in the project's copy, so the topology is the project's
own. The input stage, the active resistors MRN and MRP and the write devices
MWP and MWN are those of ucEMC8_CC (ucEMC8_CC sizing, section 1). The
feedback nMOS MNF reaches VSS through one more nMOS, the current source MNS,
whose gate is X.

A set starts from Z = 0 with every input low. When the last input rises, Y
falls and X follows through MRN. As X falls, MWP turns on and MNS turns off,
so the latch's pull-down of Z is cut while MWP raises it. The set is
therefore no contest, only a race while X passes between the thresholds of
MWP and MNS. A reset starts from Z = 1 with every input high. When the last
input falls, X rises, Y follows through MRP, and MWN must lower Z against
the feedback pMOS MPF, as in ucEMC8_CC.

While the inputs are mixed, one input device holds X or Y against the
conducting resistor. With Z at 0 a sag of X both turns MWP on and weakens
MNS, so the hold of Z at 0 depends on MNF and MNS as well as on the
resistor. With Z at 1, X is high and MWP is off, so MPF alone holds Z up
against MWN while Y sags.

2. Benches
==========

Every figure in this document comes from benches/emc8_sweep.py with
``--cell ucEMC8_SA``. Each study writes its decks and logs under
build/sweep/ucEMC8_SA, one folder a point or run, and stops with an error
on any run that fails for a reason other than a lost contest. The runs that
made the figures are listed below.

===================  ===============================================  =======  ============
Study                What it runs                                     Tree     Time
===================  ===============================================  =======  ============
reference            the cycle charge at the provisional sizes        63c66c3  -
resistors            49 resistor points on the schematic (section 3)  46ae63c  -
widths, pass 1       the width sweeps at MRN 0.70 and MRP 0.50        46ae63c  -
extracted, pass 1    six drawn resistor points, MWN 0.74              d4031ea  -
widths, pass 2       651 runs at MRN 0.50 and MRP 0.35                9b3ccc0  21.6 min
extracted, pass 2    six drawn resistor points, MWN 0.40              e54a84c  about 2 min
widths, pass 3       651 runs at the committed sizes                  71492bf  about 22 min
compare --extracted  ucEMC8_SA beside ucEMC8_CC (section 6)           71492bf  38 s
===================  ===============================================  =======  ============

Each was started as ``$PYTHON_EXE benches/emc8_sweep.py --cell ucEMC8_SA
--study NAME --workers 3``, the compare study with ``--extracted``. The run
folders and printed tables of the reference, resistor, pass 1 width and
pass 1 extracted studies were lost when the machine was shut down, since
build/ is not committed. Section 3 keeps the figures that were recorded
from the resistor study before that, the commits d4031ea and 4c62baf record
the choices of pass 1, and no other figure of those runs is given here.
Pass 2 of the extracted study started before e54a84c was committed and
printed its tree as 9b3ccc0 with a change, which was e54a84c's schematic.
One more run checked pass 1 afterwards: the MWN sweep with MPF at 0.15 and
the resistors of pass 1, at 5 sigma, on the script of 9b3ccc0 (section
4.3).

3. Active resistors
===================

3.1 Ceiling on the mixed current
--------------------------------

While the inputs of an NCL wave arrive, a current flows from VDD through the
input pMOS at 0, the conducting resistor and the input nMOS at 1. The
ceiling on it is 80 uA at ff, 1.32 V and -40 C, the ceiling of ucEMC8_CC,
and it was set before any point of the resistor study was run.

ucEMC8_SA is drawn to take the place of ucEMC8_CC, and the mixed current
flows only through the input stage and the resistors, which the two cells
share. The budget of a waiting gate at that place is therefore the same.
The rule that set the ceiling of ucEMC8_CC (the charge of one cycle with
every input together, spread over 1 ns of mixed inputs) gives 39.9 fC and
so 39.9 uA for ucEMC8_SA at its provisional sizes (reference study, 5 fF on
Z, 80 ps inputs). That figure is lower because the set is no contest, and
it is not taken as the ceiling, since it would tie the budget of the input
stage to the output stage.

3.2 Hold against the resistors
------------------------------

A point is usable only if, with 1, 4 and 7 inputs at 1 in both stored
states, Z moves by no more than 10 % of the supply at sf and fs at -40 C
and at tt and ss at 150 C. This is the rule of ucEMC8_CC.

3.3 Speed goal
--------------

Among the usable points, the resistors drawn are the longest whose set and
reset from the last input at tt, 1.20 V and 27 C are no slower on the
schematic than those of the staged gate in the same run. The staged gate is
two ucTH44 whose outputs drive a ucC2, on their schematics, with 5 fF on
the ucC2's Z and 80 ps input edges (20 to 80 %). Its figure is the slowest
of eight paths, each ucTH44 input moving last into each ucC2 input. This is
the goal of ucEMC8_CC (ucEMC8_CC sizing, section 3.4) taken to the
schematic. Longest means the longest MRN first, then the longest MRP.

3.4 The study
-------------

The resistor study runs the 49 points of ucEMC8_CC's study, every pair of
seven MRN and seven MRP sizes, on the schematic of ucEMC8_SA at its
provisional widths (MWP 0.15, MWN 0.50, MPF 0.30, MNF 0.30 and MNS 0.30,
all 0.13 long). Each point is measured as in ucEMC8_CC sizing, section 3.3.
The staged gate of section 3.3 is run once a corner in the same study.

As in ucEMC8_CC, the set time depends on MRN and the reset time on MRP, and
the other resistor moves them by 6 ps at most, at MRP 0.30/0.13. The hold
bound is not approached. Z moves by 0.2 % of the supply at every point
except at MRN 0.15/0.13, where it moves by 3.6 % at fs and -40 C with Z at
0 and seven inputs at 1. ucEMC8_CC moves by 1.2 % at that point, so the sag
of X does weigh more in this cell, as expected from MWP and MNS both
following X.

The table below gives MRN's curve, with MRP at 0.15/0.50: the set time, the
mixed current with Z at 0, the cycle charge and the largest move of Z.

==========  ============  ============  ==========  ==========  ==========  ==========  ==========  =========
MRN (um)    Set tt (ns)   Set ss (ns)   I tt (uA)   I ss (uA)   I ff (uA)   Q tt (fC)   Q ff (fC)   Move (%)
==========  ============  ============  ==========  ==========  ==========  ==========  ==========  =========
0.15/1.00   0.371         0.732         19.7        9.7         34.5        48.1        63.0        0.2
0.15/0.70   0.298         0.586         26.4        13.1        46.0        50.1        67.1        0.2
0.15/0.50   0.248         0.487         34.0        17.1        58.8        52.6        71.8        0.2
0.15/0.35   0.210         0.412         43.1        22.1        73.9        55.6        77.3        0.2
0.15/0.25   0.184         0.362         52.4        27.3        89.1        58.8        82.9        0.2
0.15/0.18   0.164         0.324         62.0        32.7        104.0       61.9        88.2        0.2
0.15/0.13   0.145         0.289         73.2        39.7        119.0       65.5        93.4        3.6
==========  ============  ============  ==========  ==========  ==========  ==========  ==========  =========

The table below gives MRP's curve, with MRN at 0.15/1.00: the reset time,
the mixed current with Z at 1, the cycle charge and the largest move of Z.

==========  ==============  ==============  ==========  ==========  ==========  ==========  ==========  =========
MRP (um)    Reset tt (ns)   Reset ss (ns)   I tt (uA)   I ss (uA)   I ff (uA)   Q tt (fC)   Q ff (fC)   Move (%)
==========  ==============  ==============  ==========  ==========  ==========  ==========  ==========  =========
0.15/0.50   0.394           0.736           10.6        5.3         18.1        48.1        63.0        0.2
0.15/0.35   0.291           0.539           14.7        7.5         24.4        48.0        63.7        0.2
0.15/0.25   0.218           0.402           20.2        10.4        32.6        48.9        65.7        0.2
0.15/0.18   0.159           0.298           28.5        14.6        44.8        51.0        69.4        0.2
0.15/0.13   0.105           0.208           43.9        21.9        68.8        55.6        77.6        0.2
0.22/0.13   0.103           0.191           45.4        24.3        82.5        56.2        82.2        0.2
0.30/0.13   0.082           0.152           56.9        31.6        100.7       60.0        88.7        0.2
==========  ==============  ==============  ==========  ==========  ==========  ==========  ==========  =========

The ceiling leaves MRN 0.15/0.35 and longer and MRP 0.15/0.13 and longer,
the same ranges as in ucEMC8_CC, so 20 of the 49 points are usable. The
staged gate gave the figures below in the same run.

==========  =========  ==========  =================================
Corner      Write      Time (ns)   Slowest path
==========  =========  ==========  =================================
tt, 27 C    set        0.299       C of ucTH44 into B of ucC2
tt, 27 C    reset      0.409       B of ucTH44 into A of ucC2
ss, 125 C   set        0.467       A of ucTH44 into A of ucC2
ss, 125 C   reset      0.605       B of ucTH44 into A of ucC2
==========  =========  ==========  =================================

3.5 Choice
----------

At tt the set with MRN 0.15/1.00 takes 0.371 ns, slower than the staged
gate's 0.299 ns, and with MRN 0.15/0.70 it takes 0.298 ns. The reset with
MRP 0.15/0.50, the longest of the list, takes 0.394 ns against 0.409 ns.
The longest usable point that meets the speed goal is therefore MRN
0.15/0.70, the length of ucEMC8_CC, and MRP 0.15/0.50, twice the length of
ucEMC8_CC's.

The margins are small. The set is 1 ps inside the goal and the reset
15 ps, on the schematic. The drawn ucEMC8_CC is 1.24 times slower on the
rise than its schematic (324.0 ps against 0.262 ns) and 1.50 times on the
fall (341.6 ps against 0.227 ns), while the drawn staged gate is 1.12 and
1.09 times slower than its schematic (ucEMC8_CC sizing, sections 3.3 and 5,
and the staged figures above). If ucEMC8_SA scales as ucEMC8_CC does, the
drawn cell misses the goal on both edges, the reset by about 0.15 ns. The
extracted studies of section 5 decide. The next points of the list are
MRN 0.15/0.50 (set 0.248 ns) and MRP 0.15/0.35 and 0.15/0.25 (reset 0.291
and 0.218 ns). At ss and 125 C the cell is slower than the staged gate, as
ucEMC8_CC is on the rise (set 0.586 ns against 0.467 ns, reset 0.736 ns
against 0.605 ns).

4. Write and feedback sizes
===========================

4.1 Rules
---------

The width study runs the contest bench at ss, sf and fs at -40 C and at ss
and ff at 125 C (the contest corners), each at 0 and at 5 sigma, and the
mixed states of section 3.2 at the hold corners. The rules below were
committed before any width sweep was run. Only the 5 sigma runs enter them.

- A write device (MWP for the set, MWN for the reset) is drawn at the least
  width of its sweep that wins its contest at every contest corner in under
  1 ns, where the next narrower step of the sweep also wins at every
  contest corner. The narrowest step that a sweep can take is 0.15 um, the
  kit's least active width (rule Act.a). Where it meets the first part of
  the rule it is drawn, since no narrower width exists.
- MPF is drawn at the least width of its sweep with which Z moves by less
  than 10 % of the supply in every mixed state at the hold corners, with
  MWN at the width that the write rule gives against that MPF.
- MNF and MNS are each drawn at the least width of their sweeps with which
  Z moves by less than 10 % of the supply in every mixed state at the hold
  corners and the set stays under 1 ns at every contest corner.

4.2 Write devices
-----------------

The figures of this section come from pass 3 of the width study, at the
committed sizes of tree 71492bf. Each device is swept with the others at
their committed sizes. The tables give the 5 sigma runs, which are the
only ones the rules read. A column name gives the corner, the temperature
and the sigma, so that ss-40/5 is ss at -40 C with 5 sigma. At 0 sigma
every point of these two sweeps wins every contest.

The set time against MWP is given below.

========  ========  ========  ========  ========  ========
MWP (um)  ss-40/5   sf-40/5   fs-40/5   ss125/5   ff125/5
========  ========  ========  ========  ========  ========
0.50      0.422     0.319     0.300     0.513     0.233
0.40      0.466     0.346     0.339     0.558     0.251
0.30      0.548     0.393     0.408     0.638     0.282
0.25      0.614     0.428     0.463     0.703     0.304
0.20      0.692     0.463     0.523     0.790     0.331
0.15      0.680     0.460     0.510     0.825     0.348
========  ========  ========  ========  ========  ========

Every width wins the set at every contest corner in under 1 ns, so MWP
takes the least width, 0.15 um. The set is not monotonic in MWP's width,
and 0.15 um is faster than 0.20 um at most corners (0.680 against 0.692 ns
at ss and -40 C). This was not investigated further.

The reset time against MWN, with MPF at 0.15 um, is given below.

========  ========  ========  ========  ========  ========
MWN (um)  ss-40/5   sf-40/5   fs-40/5   ss125/5   ff125/5
========  ========  ========  ========  ========  ========
0.74      0.477     0.376     0.385     0.576     0.247
0.60      0.507     0.410     0.399     0.602     0.258
0.50      0.554     0.466     0.420     0.641     0.272
0.45      0.598     0.522     0.437     0.673     0.283
0.40      0.673     0.633     0.463     0.720     0.298
0.35      0.836     0.990     0.505     0.797     0.320
0.30      1.632     lost      0.578     0.947     0.353
0.25      lost      lost      0.739     1.390     0.410
========  ========  ========  ========  ========  ========

MWN 0.40 um is the least width that wins at every corner in under 1 ns
while the next narrower step, 0.35 um, still wins at every corner (0.990 ns
at sf and -40 C). At 0.30 um the reset is lost at sf and -40 C, so 0.35 um
does not meet the rule and MWN is drawn at 0.40 um. The same sweep against
MPF at 0.20, 0.30, 0.40 and 0.50 um gives MWN 0.40, 0.45, 0.60 and 0.74 um.

4.3 Feedback devices
--------------------

Z moves by 0.2 to 0.3 % of the supply in every mixed state at the hold
corners for every point of every sweep, so the hold bound of 10 % never
binds. MPF therefore takes the least width of its sweep, 0.15 um, with
MWN 0.40 um from the write rule against it. The set time against MNF and
against MNS is given below.

========  ========  ========  ========  ========  ========
MNF (um)  ss-40/5   sf-40/5   fs-40/5   ss125/5   ff125/5
========  ========  ========  ========  ========  ========
0.74      0.725     0.488     0.549     0.879     0.371
0.50      0.707     0.476     0.533     0.857     0.362
0.40      0.699     0.472     0.526     0.848     0.358
0.30      0.691     0.467     0.520     0.839     0.354
0.20      0.684     0.462     0.513     0.830     0.350
0.15      0.680     0.460     0.510     0.825     0.348
========  ========  ========  ========  ========  ========

========  ========  ========  ========  ========  ========
MNS (um)  ss-40/5   sf-40/5   fs-40/5   ss125/5   ff125/5
========  ========  ========  ========  ========  ========
0.74      0.774     0.529     0.578     0.942     0.402
0.50      0.737     0.501     0.551     0.896     0.379
0.40      0.721     0.490     0.540     0.876     0.370
0.30      0.705     0.478     0.528     0.856     0.361
0.20      0.689     0.466     0.516     0.836     0.352
0.15      0.680     0.460     0.510     0.825     0.348
========  ========  ========  ========  ========  ========

Both sets stay under 1 ns at every point, and a wider MNF or MNS only
slows the set, so MNF and MNS take 0.15 um. The reset is the same for
every MNS width to the last digit and moves by at most 16 ps over MNF's
sweep.

The committed sizes alone, in the same run, set in 0.825 ns and reset in
0.720 ns at their slowest (ss, 125 C, 5 sigma). At 0 sigma the slowest are
0.583 and 0.454 ns at the same corner.

4.4 Earlier passes
------------------

The first width pass ran with the resistors of section 3.5 (MRN 0.15/0.70,
MRP 0.15/0.50) and gave MWN 0.74 um. The extracted study then moved the
resistors to MRN 0.15/0.50 and MRP 0.15/0.35 (section 5), and the widths
were not run again at once. Pass 2, at those resistors, gave MWN 0.40 um,
because the shorter MRP raises Y faster and so drives MWN harder. The
check run of pass 1 (MWN sweep, MPF 0.15 um, pass 1's resistors, 5 sigma)
gives a reset at ss and 125 C of 0.966 ns with MWN 0.74 um and 1.001 ns
with 0.60 um, which confirms pass 1's choice at those resistors. On the
schematic at tt, 27 C, 5 fF and 80 ps, with the resistors of pass 2,
narrowing MWN from 0.74 to 0.40 um slows the reset from 0.268 to 0.288 ns
(0.489 to 0.525 ns at ss and 125 C). MWN 0.40 um moved the extracted
resistor choice once more (section 5), and pass 3 at the final resistors
gave MWN 0.40 um and every other width unchanged, so the choice has
stopped moving.

5. Resistors after extraction
=============================

The extracted study draws each of six resistor points with the committed
widths, extracts it with ``signoff extract`` beside the two ucTH44 and the
ucC2 of the staged gate, and times the last input to Z at tt, 27 C, 5 fF
and 80 ps. The longest point whose rise and fall are both no slower than
the staged gate in the same run is drawn. Pass 2, with MWN 0.40 um, gave
the figures below.

==========  ==========  ==========  ==========  ===========
MRN (um)    MRP (um)    Rise (ps)   Fall (ps)   Verdict
==========  ==========  ==========  ==========  ===========
0.15/0.70   0.15/0.50   375.7       594.0       slower
0.15/0.70   0.15/0.35   375.6       441.1       slower
0.15/0.70   0.15/0.25   375.7       331.6       slower
0.15/0.50   0.15/0.50   308.5       592.9       slower
0.15/0.50   0.15/0.35   308.5       440.3       slower
0.15/0.50   0.15/0.25   308.5       331.0       no slower
==========  ==========  ==========  ==========  ===========

The staged gate rose in 334.9 ps and fell in 439.8 ps. MRN 0.15/0.70
misses the rise by 41 ps, and MRP 0.15/0.35 misses the fall by 0.5 ps, so
the cell is drawn with MRN 0.15/0.50 and MRP 0.15/0.25. MRP 0.15/0.25 is
ucEMC8_CC's own, and MRN is shorter than ucEMC8_CC's 0.15/0.70. The
schematic choice of section 3.5 (MRN 0.15/0.70, MRP 0.15/0.50) is slower on
both edges once drawn, as that section expected. The committed sizes are
listed below.

==========  ============  ===================================
Device      W/L (um)      Set by
==========  ============  ===================================
MWP         0.15/0.13     write rule (section 4.2)
MWN         0.40/0.13     write rule against MPF (section 4.2)
MPF         0.15/0.13     hold rule (section 4.3)
MNF         0.15/0.13     hold and set rule (section 4.3)
MNS         0.15/0.13     hold and set rule (section 4.3)
MRN         0.15/0.50     extracted speed goal (section 5)
MRP         0.15/0.25     extracted speed goal (section 5)
==========  ============  ===================================

6. ucEMC8_SA beside ucEMC8_CC
=============================

The figures below come from one run of the compare study on the extracted
cells, ``$PYTHON_EXE benches/emc8_sweep.py --cell ucEMC8_SA --study compare
--extracted --workers 3`` at 71492bf, which extracts ucEMC8_SA, ucEMC8_CC
and the staged gate with ``signoff extract`` and runs one bench on each.
Delays are from the slowest input at 80 ps input slew with 5 fF on the
timed output and 1 fF on the other. The NCL cycle is one set and one reset
with every input together.

=================================  ==========  ==========  ==========
Figure                             ucEMC8_CC   ucEMC8_SA   Staged
=================================  ==========  ==========  ==========
Devices                            24          25
Area (um2)                         53.22       55.64
tt 27 C, Z rise (ps)               324.0       308.5       334.9
tt 27 C, Z fall (ps)               341.6       331.0       439.8
tt 27 C, ZN rise (ps)              406.1       381.6
tt 27 C, ZN fall (ps)              392.7       341.0
ss 125 C, Z rise (ps)              605.2       607.8       532.5
ss 125 C, Z fall (ps)              631.2       598.7       662.3
ss 125 C, ZN rise (ps)             740.1       681.1
ss 125 C, ZN fall (ps)             718.7       662.4
tt 27 C, rest, inputs at 0 (pA)    211.9       131.4
tt 27 C, rest, inputs at 1 (pA)    261.5       239.0
ss 125 C, rest, inputs at 0 (pA)   1020.7      449.0
ss 125 C, rest, inputs at 1 (pA)   1785.5      1702.6
tt 27 C, mixed, Z at 0 (uA)        26.4        34.0
tt 27 C, mixed, Z at 1 (uA)        20.2        20.2
ss 125 C, mixed, Z at 0 (uA)       13.1        17.1
ss 125 C, mixed, Z at 1 (uA)       10.4        10.4
ff -40 C, mixed, Z at 0 (uA)       46.0        58.8
ff -40 C, mixed, Z at 1 (uA)       32.6        32.6
tt 27 C, NCL cycle (fJ)            104.1       74.0
ss 125 C, NCL cycle (fJ)           78.2        50.4
=================================  ==========  ==========  ==========

ucEMC8_SA is one site wider than ucEMC8_CC and uses 15 % less gate width.
It is faster on every edge at tt, by 11 to 52 ps, and at ss and 125 C it
is faster on three edges and 3 ps slower on the rise of Z. Both cells rise
slower than the staged gate at ss and 125 C. The cycle takes 29 % less
energy at tt and 36 % less at ss, because no set contest is fought and the
write devices are smaller. The mixed current with Z at 0 is higher, by
7.6 uA at tt, because MRN is shorter, and it stays below the ceiling of
80 uA at ff and -40 C. With Z at 1 the two cells are alike, since they
share MRP. The rest current with the inputs at 0 is lower in ucEMC8_SA.

7. Limits of the studies
========================

The following was not run, not swept or is weak:

- The hold rule never binds. Z moves by at most 0.3 % of the supply in the
  static mixed states at every width tried, so MPF and MNF sit at the least
  width. Z at 1 is then held by a 0.15 um pMOS alone, narrower than the
  0.50 um floor that the plan keeps for ucEMC8_CC's feedback pMOS for the
  sake of critical charge. The critical charge of ucEMC8_SA has not been
  measured, since the critical-charge study is not built.
- The reset is still a contest of MWN against MPF, so MWN is not the least
  width. With 5 sigma of mismatch at sf and -40 C a narrower MWN loses. The
  drawn width resets in at most 0.720 ns at 5 sigma (ss, 125 C), and the
  next narrower step takes 0.990 ns at sf and -40 C.
- The resistor choice rests on a 0.5 ps difference. MRP 0.15/0.35 missed
  the staged gate's fall by 0.5 ps in pass 2 of the extracted study, so a
  small change of the layout or the extraction could move the choice.
- The passes were repeated until the choice stopped moving, with pass 3 as
  the check, and the records of pass 1 were lost (section 2).
- The set is not monotonic in MWP's width. The cause was not looked for.
- The resistor study ran on the schematic at the provisional widths. Only
  the six points of section 5 were drawn and extracted.
- MPO, MNO and the input devices were not swept, and the resistor lengths
  are a fixed list.
