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

==============  ==========================================  ========
Study           What it runs                                Commit
==============  ==========================================  ========
reference       the cycle charge at the provisional sizes   63c66c3
==============  ==========================================  ========

Each was started as ``$PYTHON_EXE benches/emc8_sweep.py --cell ucEMC8_SA
--study NAME --workers 3``.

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
extracted comparison of section 6 decides. The next points of the list are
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
