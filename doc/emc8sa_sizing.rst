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
MWP and MWN are wired as in ucEMC8_CC (ucEMC8_CC sizing, section 1). The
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

The sizes of the schematic are listed below. The widths come from section 4
and the resistors from section 5.

=============  ==================  ===========  ===========
Device         Role                W (um)       L (um)
=============  ==================  ===========  ===========
MPI1 to MPI8   input pMOS, X       0.50         0.13
MNI1 to MNI8   input nMOS, Y       0.30         0.13
MRN            active resistor     0.15         0.50
MRP            active resistor     0.15         0.25
MWP            write pMOS, set     0.15         0.13
MWN            write nMOS, reset   0.40         0.13
MPO, MNO       output inverter     1.12, 0.74   0.13
MPF            feedback pMOS       0.15         0.13
MNF            feedback nMOS       0.15         0.13
MNS            current source      0.15         0.13
=============  ==================  ===========  ===========

2. Benches
==========

Every figure in this document comes from benches/emc8_sweep.py with
``--cell ucEMC8_SA``. Each study writes its decks and logs under
build/sweep/ucEMC8_SA (or the folder given by ``--out``), one folder a point
or run, and stops with an error on any run that fails for a reason other
than a lost contest. The width study runs the contest bench (ucslice.contest)
on copies of the schematic with one width changed, as in ucEMC8_CC sizing,
section 2. Every run started as ``$PYTHON_EXE benches/emc8_sweep.py --cell
ucEMC8_SA`` followed by the options in the table below, and every run of the
table was made on 2026-12-23.

The sizes were settled in passes, alternating the width study on the
schematic (section 4) and the extracted resistor study (section 5), until a
width pass chose what the pass before it had chosen. Each row names the tree
the run read, the time it took and whether its record was kept.

=====  =================================  =========  ============  ========
Pass   Options                            Tree       Time          Record
=====  =================================  =========  ============  ========
0      ``--study reference --workers 3``  63c66c3    not noted     not kept
0      ``--study resistors --workers 3``  not noted  not noted     not kept
1      ``--study widths --workers 3``     46ae63c    not noted     lost
1      ``--study extracted --workers 3``  d4031ea    not noted     lost
2      ``--study widths --workers 3``     9b3ccc0    21 min 36 s   kept
2      ``--study widths --committed       9b3ccc0    about 32 s    kept
       --workers 3 --out
       build/sweep/committed``
2      probe of the MWN sweep             9b3ccc0    about 64 s    kept
2      ``--study extracted --workers 3``  e54a84c    about 50 s    kept
3      ``--study widths --workers 3       71492bf    about 22 min  kept
       --out build/sweep/w2``
end    ``--study compare --extracted      71492bf    38 s          kept
       --workers 3``
=====  =================================  =========  ============  ========

The notes below qualify the table.

- The records of pass 1 were lost in a machine shutdown. Their tables are
  therefore not given. What remains of them is the sizes that they chose, as
  committed at d4031ea (MWN 0.74, MPF, MNF and MNS 0.15) and at 4c62baf (MRN
  0.15/0.50, MRP 0.15/0.35). The extracted run drew its points with the
  layout scripts of 2ad89af, as the message of 4c62baf records.
- The reference and resistor studies left no record beside this document.
  Their figures (sections 3.1 and 3.4) were written into it when they ran,
  and their times were not noted. The resistor study's commit was not
  recorded either. 46ae63c is the first commit whose script has the speed
  goal of section 3.3, and it took MRP 0.15/0.50 from the study.
- The probe is a short script, not committed, that calls the sizing script
  of 9b3ccc0 to run the MWN sweep with MPF at 0.15 and the resistors of pass
  1 (MRN 0.15/0.70, MRP 0.15/0.50). Its record has no heading of its own.
- The extracted run of pass 2 printed ``9b3ccc0-dirty`` as its commit
  because it started before e54a84c was committed. Its tree was that of
  e54a84c, with MWN at 0.40.
- Times are the ``real`` time of the shell for pass 2's width run and the
  comparison. The others are the span of the run folders' modification
  times, which starts when the first run ends and so falls a little short.
- The kept records are the printed output of each run. They are not
  committed, and the tables of this document carry their figures.
- The comparison's last heading says that the staged gate ran on the
  schematic. Its staged netlists were the extracted ones, and the script
  names them correctly from commit 9490320. The same command at 32b3268
  (35 s) printed the same figures under the corrected heading.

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
ucEMC8_CC's. These were the resistors of the first width pass (section
4.7). The drawn resistors come from the extracted study of section 5.

The margins are small. The set is 1 ps inside the goal and the reset
15 ps, on the schematic. The drawn ucEMC8_CC is 1.24 times slower on the
rise than its schematic (324.0 ps against 0.262 ns) and 1.50 times on the
fall (341.6 ps against 0.227 ns), while the drawn staged gate is 1.12 and
1.09 times slower than its schematic (ucEMC8_CC sizing, sections 3.3 and 5,
and the staged figures above). If ucEMC8_SA scales as ucEMC8_CC does, the
drawn cell misses the goal on both edges, the reset by about 0.15 ns. The
extracted study of section 5 decides. The next points of the list are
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

4.2 The sweeps
--------------

The width study sweeps MWP from 0.15 to 0.50 um, MWN from 0.25 to 0.74 um
against each MPF of 0.15, 0.20, 0.30, 0.40 and 0.50 um, and MNF and MNS each
from 0.15 to 0.74 um. Every other device stays at the size committed when
the study runs, and the committed sizes are run alone at the corners of
section 4.6. One pass is 651 runs. The tables of this section come from
pass 3 at 71492bf, whose resistors are those drawn (MRN 0.15/0.50, MRP
0.15/0.25). Times are in ns from the last input to Z at half supply, and
the hold column gives the greatest move of Z over the mixed states at the
hold corners, as a share of the supply.

4.3 Write pMOS
--------------

The set times at 5 sigma with MWP swept are listed below.

==========  ==========  ==========  ==========  ==========  ==========  ==========
MWP (um)    ss -40 C    sf -40 C    fs -40 C    ss 125 C    ff 125 C    Hold (%)
==========  ==========  ==========  ==========  ==========  ==========  ==========
0.50        0.422       0.319       0.300       0.513       0.233       0.3
0.40        0.466       0.346       0.339       0.558       0.251       0.3
0.30        0.548       0.393       0.408       0.638       0.282       0.2
0.25        0.614       0.428       0.463       0.703       0.304       0.2
0.20        0.692       0.463       0.523       0.790       0.331       0.2
0.15        0.680       0.460       0.510       0.825       0.348       0.2
==========  ==========  ==========  ==========  ==========  ==========  ==========

Every width wins the set at every corner in under 1 ns, the slowest being
0.825 ns at 0.15 um and ss, 125 C. The narrowest step is the kit's least
width, so the write rule draws MWP at 0.15 um. Note that at -40 C the set
at 0.15 um is faster than at 0.20 um (0.680 against 0.692 ns at ss), while
at 125 C it is slower. The reason was not investigated. It does not change
the choice, since the rule asks only that the least width wins in under
1 ns.

4.4 Write nMOS and feedback pMOS
--------------------------------

The reset times at 5 sigma with MWN swept and MPF at 0.15 um are listed
below.

==========  ==========  ==========  ==========  ==========  ==========  ==========
MWN (um)    ss -40 C    sf -40 C    fs -40 C    ss 125 C    ff 125 C    Hold (%)
==========  ==========  ==========  ==========  ==========  ==========  ==========
0.74        0.477       0.376       0.385       0.576       0.247       0.2
0.60        0.507       0.410       0.399       0.602       0.258       0.2
0.50        0.554       0.466       0.420       0.641       0.272       0.2
0.45        0.598       0.522       0.437       0.673       0.283       0.2
0.40        0.673       0.633       0.463       0.720       0.298       0.2
0.35        0.836       0.990       0.505       0.797       0.320       0.2
0.30        1.632       lost        0.578       0.947       0.353       0.2
0.25        lost        lost        0.739       1.390       0.410       0.2
==========  ==========  ==========  ==========  ==========  ==========  ==========

At 0 sigma every width of the sweep wins at every corner. The same sweep
gave the times below.

==========  ==========  ==========  ==========  ==========  ==========
MWN (um)    ss -40 C    sf -40 C    fs -40 C    ss 125 C    ff 125 C
==========  ==========  ==========  ==========  ==========  ==========
0.74        0.317       0.251       0.262       0.402       0.184
0.60        0.326       0.262       0.267       0.413       0.190
0.50        0.339       0.276       0.274       0.428       0.198
0.45        0.350       0.288       0.279       0.439       0.203
0.40        0.364       0.303       0.286       0.454       0.210
0.35        0.384       0.326       0.296       0.474       0.220
0.30        0.412       0.358       0.309       0.501       0.233
0.25        0.451       0.405       0.326       0.537       0.250
==========  ==========  ==========  ==========  ==========  ==========

At 5 sigma the reset is lost at sf, -40 C from 0.30 um down, and at ss,
-40 C at 0.25 um. The step 0.35 um wins everywhere in under 1 ns (0.990 ns
at sf, -40 C), but the step below it loses, so the write rule passes it
over and draws MWN at 0.40 um, whose slowest reset is 0.720 ns at ss,
125 C.

The write rule gave MWN against each MPF as listed below, with the slowest
5 sigma reset at that MWN, which falls at ss, 125 C in every row.

==========  ===============  ================  ==========
MPF (um)    MWN by rule      Slowest (ns)      Hold (%)
==========  ===============  ================  ==========
0.15        0.40             0.720             0.2
0.20        0.40             0.725             0.2
0.30        0.45             0.749             0.2
0.40        0.60             0.690             0.2
0.50        0.74             0.673             0.2
==========  ===============  ================  ==========

Z moves by 0.2 % of the supply in the mixed states with every MPF, far
inside the 10 % bound, so the keeper rule draws MPF at the least width of
its sweep, 0.15 um, and MWN at 0.40 um with it.

4.5 Feedback nMOS and current source
------------------------------------

The set times at 5 sigma with MNF swept and with MNS swept are listed
below. The reset does not depend on MNS, and MNF moves it by 16 ps at most
(0.633 ns at 0.15 um against 0.649 ns at 0.74 um, sf, -40 C).

==========  ==========  ==========  ==========  ==========  ==========  ==========
MNF (um)    ss -40 C    sf -40 C    fs -40 C    ss 125 C    ff 125 C    Hold (%)
==========  ==========  ==========  ==========  ==========  ==========  ==========
0.74        0.725       0.488       0.549       0.879       0.371       0.2
0.50        0.707       0.476       0.533       0.857       0.362       0.2
0.40        0.699       0.472       0.526       0.848       0.358       0.2
0.30        0.691       0.467       0.520       0.839       0.354       0.2
0.20        0.684       0.462       0.513       0.830       0.350       0.2
0.15        0.680       0.460       0.510       0.825       0.348       0.2
==========  ==========  ==========  ==========  ==========  ==========  ==========

==========  ==========  ==========  ==========  ==========  ==========  ==========
MNS (um)    ss -40 C    sf -40 C    fs -40 C    ss 125 C    ff 125 C    Hold (%)
==========  ==========  ==========  ==========  ==========  ==========  ==========
0.74        0.774       0.529       0.578       0.942       0.402       0.2
0.50        0.737       0.501       0.551       0.896       0.379       0.2
0.40        0.721       0.490       0.540       0.876       0.370       0.2
0.30        0.705       0.478       0.528       0.856       0.361       0.2
0.20        0.689       0.466       0.516       0.836       0.352       0.2
0.15        0.680       0.460       0.510       0.825       0.348       0.2
==========  ==========  ==========  ==========  ==========  ==========  ==========

Every width keeps the set under 1 ns and the move of Z at 0.2 %, so MNF and
MNS are both drawn at 0.15 um. A wider MNF or MNS only slows the set,
because the latch's pull-down of Z is cut later.

4.6 Committed sizes at the corners
----------------------------------

The committed sizes gave the times below in the same pass. Every contest is
won at every corner, and Z moves by 0.2 % of the supply at every hold
corner.

========  ============  ==========  =======  ==========  ============
Corner    Supply (V)    Temp (C)    Sigma    Set (ns)    Reset (ns)
========  ============  ==========  =======  ==========  ============
tt        1.20          -40         0        0.266       0.225
ss        1.08          -40         0        0.453       0.364
sf        1.08          -40         0        0.324       0.303
fs        1.08          -40         0        0.346       0.286
ss        1.08          125         0        0.583       0.454
ff        1.32          125         0        0.271       0.210
tt        1.20          -40         5        0.366       0.357
ss        1.08          -40         5        0.680       0.673
sf        1.08          -40         5        0.460       0.633
fs        1.08          -40         5        0.510       0.463
ss        1.08          125         5        0.825       0.720
ff        1.32          125         5        0.348       0.298
========  ============  ==========  =======  ==========  ============

4.7 How the widths moved
------------------------

Pass 1 ran with the resistors of the schematic study (MRN 0.15/0.70, MRP
0.15/0.50) and drew MWN at 0.74 um. Its record was lost. The probe ran the
MWN sweep again at those resistors with MPF at 0.15 um and gave the 5 sigma
resets below.

==========  ==========  ==========  ==========  ==========  ==========
MWN (um)    ss -40 C    sf -40 C    fs -40 C    ss 125 C    ff 125 C
==========  ==========  ==========  ==========  ==========  ==========
0.74        0.734       0.591       0.595       0.966       0.427
0.60        0.769       0.633       0.612       1.001       0.441
0.50        0.826       0.701       0.638       1.052       0.461
0.45        0.877       0.767       0.659       1.094       0.477
0.40        0.964       0.893       0.691       1.155       0.497
0.35        1.143       1.272       0.740       1.252       0.527
==========  ==========  ==========  ==========  ==========  ==========

With MRP at 0.50 the reset at ss, 125 C takes 1 ns or more at every width up
to 0.60 um, so only 0.74 um meets the write rule, and the probe's rule gave
0.74 um again. The extracted study of pass 1 then shortened MRN to 0.15/0.50
and MRP to 0.15/0.35, which speeds the reset, because Y charges through MRP.
In pass 2 (9b3ccc0, MRN 0.15/0.50, MRP 0.15/0.35) the 5 sigma reset with MPF
at 0.15 um took 0.898 ns at ss, 125 C with MWN at 0.40 um and 1.102 ns at
sf, -40 C with MWN at 0.35 um, and MWN at 0.30 um lost at sf, -40 C. The
rule therefore drew MWN at 0.40 um. The narrower MWN slowed the reset (at tt
and 27 C on the schematic with those resistors, from 0.268 ns at 0.74 um to
0.288 ns at 0.40 um, in the probe), and the extracted study of pass 2
shortened MRP again, to 0.15/0.25. Pass 3 ran with those resistors and gave
the same width for every device, and for MWN against every MPF, as pass 2.
The passes stop there, since the widths of pass 3 are those with which pass
2's extracted study chose the resistors.

5. Resistors after extraction
=============================

5.1 Rule
--------

The extracted study draws six resistor points with the cell's layout script
in copies of the project, each with the schematic's widths, extracts each
together with ucTH44 and ucC2 by ``signoff extract``, and times every point
and the extracted staged gate of section 3.3 with the decks of the study, at
tt, 1.20 V and 27 C, 80 ps inputs and 5 fF on Z, slowest input. The points
are MRN 0.15/0.70 and 0.15/0.50, each with MRP 0.15/0.50, 0.15/0.35 and
0.15/0.25. The resistors drawn are the longest whose extracted set and reset
are both no slower than the extracted staged gate's, the longest MRN first.

5.2 Pass 2
----------

The extracted study of pass 2, with the widths of section 4 (MWN 0.40),
gave the delays below in ps. The staged gate took 334.9 ps to rise (C of
ucTH44 into B of ucC2) and 439.8 ps to fall (B of ucTH44 into B of ucC2),
and I8 was the slowest input of ucEMC8_SA in every row.

=================  ===============  ==============  =============
MRN, MRP (um)      ucEMC8_SA rise   ucEMC8_SA fall  Result
=================  ===============  ==============  =============
0.15/0.70, /0.50   375.7            594.0           both slower
0.15/0.70, /0.35   375.6            441.1           both slower
0.15/0.70, /0.25   375.7            331.6           rise slower
0.15/0.50, /0.50   308.5            592.9           fall slower
0.15/0.50, /0.35   308.5            440.3           fall slower
0.15/0.50, /0.25   308.5            331.0           no slower
=================  ===============  ==============  =============

MRN 0.15/0.70 is slower than the staged gate on the rise at every MRP, so
MRN is drawn at 0.15/0.50. With that MRN, MRP 0.15/0.35 misses on the fall
by 0.5 ps and 0.15/0.25 meets it with 108.8 ps to spare, so MRP is drawn at
0.15/0.25. The rise has 26.4 ps of margin.

5.3 Against the schematic study
-------------------------------

The schematic study of section 3.5, at the provisional widths, chose MRN
0.15/0.70 and MRP 0.15/0.50, and it predicted that the drawn cell would
miss the goal with them. The extracted study confirms it. With MRP at
0.15/0.50 the drawn fall takes 594.0 ps, 154.2 ps over the staged gate,
where the schematic reset was 15 ps inside the goal. That fall is 1.51
times the schematic reset of section 3.4 (0.394 ns, though at the
provisional widths), while the drawn staged gate falls in 1.08 times its
schematic time (439.8 ps against 0.409 ns). The drawn MRP is therefore two
steps shorter than the schematic study's choice. Section 3's figures stay as the schematic study gave them, at its
provisional widths. The cost of the shorter MRP is mixed current with Z at
1. In the schematic study (MRN at 0.15/1.00) MRP 0.15/0.25 drew 32.6 uA at
ff, 1.32 V and -40 C against 24.4 uA at 0.15/0.35 and 18.1 uA at 0.15/0.50,
all under the 80 uA ceiling.

6. ucEMC8_SA beside ucEMC8_CC
=============================

The comparison draws and extracts both cells with the staged gate and runs
the same decks on every netlist in one run (section 2, last row). Delays
are from the slowest input to the output at half supply, with 80 ps inputs,
5 fF on the timed output and 1 fF on the other. The rest current is the
supply current with every input at 0 or at 1, the mixed current the
greatest supply current with 1, 4 or 7 inputs at 1 in each stored state,
and the cycle energy the supply charge of one NCL cycle (inputs spread over
0.5 ns, 5 fF on Z) times the supply. The run gave the figures below.

====================================  ===========  ===========  ===========
Figure                                ucEMC8_CC    ucEMC8_SA    Staged
====================================  ===========  ===========  ===========
Devices                               24           25
Area (um2)                            53.22        55.64
tt 27 C, Z rise (ps)                  324.0        308.5        334.9
tt 27 C, Z fall (ps)                  341.6        331.0        439.8
tt 27 C, ZN rise (ps)                 406.1        381.6
tt 27 C, ZN fall (ps)                 392.7        341.0
ss 125 C, Z rise (ps)                 605.2        607.8        532.5
ss 125 C, Z fall (ps)                 631.2        598.7        662.3
ss 125 C, ZN rise (ps)                740.1        681.1
ss 125 C, ZN fall (ps)                718.7        662.4
tt 27 C, rest, inputs at 0 (pA)       211.9        131.4
tt 27 C, rest, inputs at 1 (pA)       261.5        239.0
ss 125 C, rest, inputs at 0 (pA)      1020.7       449.0
ss 125 C, rest, inputs at 1 (pA)      1785.5       1702.6
tt 27 C, mixed, Z at 0 (uA)           26.4         34.0
tt 27 C, mixed, Z at 1 (uA)           20.2         20.2
ss 125 C, mixed, Z at 0 (uA)          13.1         17.1
ss 125 C, mixed, Z at 1 (uA)          10.4         10.4
ff -40 C, mixed, Z at 0 (uA)          46.0         58.8
ff -40 C, mixed, Z at 1 (uA)          32.6         32.6
tt 27 C, NCL cycle (fJ)               104.1        74.0
ss 125 C, NCL cycle (fJ)              78.2         50.4
====================================  ===========  ===========  ===========

ucEMC8_SA takes one site more than ucEMC8_CC (23 against 22), although its
devices are narrower in sum (9.56 um of width against 11.22 um). At tt it
is faster on all four output edges and meets the staged gate on both
edges of Z, and its Z figures equal those of the chosen point in section
5.2. At ss and 125 C its Z rise is 2.6 ps slower than that of ucEMC8_CC and
75.3 ps slower than the staged gate, while its fall is faster than both.
It spends 29 % less energy in a cycle at tt and 36 % less at ss, which fits
a set that meets no contest (section 1). The share of each device in the
cycle charge was not measured. Its mixed current with Z at 0 is higher,
because MRN is 0.50 long against 0.70 in ucEMC8_CC, and with Z at 1 it is
the same, since both cells draw MRP at 0.15/0.25. Its rest current is lower
in both states at both corners.

7. Limits of the study
======================

The following is either not covered by the study or found weak by it.

- The hold rule never binds. Z moves by 0.3 % of the supply at most in
  any run of passes 2 and 3 of the width study, against a bound of 10 %, so MPF, MNF and MNS
  sit at the least width that the sweeps take. The keeper is weak and is
  judged only in static mixed states. No disturbance of a stored Z was
  applied, since the critical-charge study is not built.
- MWN is 0.40 um, not the least width (0.15 um) that minimum write devices
  would give (ucslice architecture, section 5), because the reset still
  meets MPF. With 5 sigma mismatch at sf and -40 C, MWN 0.30 um loses the
  reset. The margins are as the tables give them. At 0.40 um the slowest
  5 sigma reset is 0.720 ns at ss and 125 C, the step 0.35 um takes
  0.990 ns at sf and -40 C, and 0.30 um loses.
- MRP 0.15/0.35 missed the extracted staged gate by 0.5 ps (440.3 against
  439.8 ps). The choice between 0.35 and 0.25 sat on that knife edge, and
  a change of the staged gate or of the extraction by less than a
  picosecond would have drawn the longer MRP.
- The set of MWP is not monotonic in its width at -40 C (section 4.3). This
  was not investigated.
- The sizes come from passes run until the choice stopped moving. Pass 3
  is the check, and it did not rerun the extracted study, since its widths
  equal those of pass 2's extracted study. The records of pass 1 were lost.
- The resistor speed goal is met at tt only. At ss and 125 C the drawn cell
  is slower than the staged gate on the rise, as ucEMC8_CC is.
- The comparison times ZN at 5 fF, which is also the ZN max_capacitance of
  ucEMC8_SA's Liberty. The ZN load search at the drawn sizes (``python -m
  ucslice.znload --search`` at 8dc5df1) holds the set at 9.6 % of the
  supply at 5 fF and loses it at 6 fF (11.8 %, ss and 125 C), so the margin
  to the 10 % bound is small.
- The check of the cycle energy by hand (5 fF more on Z draws 5 fF times
  the supply more charge, within 10 %) fails on the schematic at the drawn
  sizes and at tt, and is kept in the tests as a listed miss. The cycle drew
  7.06 fC more against 6.0 fC (``PYTHONPATH=. $PYTHON_EXE -m pytest -q
  --runxfail tests/test_sweep.py -k cycle_energy_grows`` at 32b3268). The
  charge of the set half alone meets the hand calculation within 10 %, so
  the excess falls in the reset half, in which the load draws nothing from
  the supply. It is through-current that grows as the edges of Z slow, and
  the devices that carry it were not separated.
- Supplies other than the corner values, and lengths between two steps of
  the resistor list, were not run.
