.. ============================================================================
.. emc8cc_sizing.rst : device sizes of ucEMC8_CC
.. ============================================================================

=================
ucEMC8_CC sizing
=================

1. Design
=========

ucEMC8_CC is the EMC gate at m = 8. Eight parallel input pMOS pull node X
up and eight parallel input nMOS pull node Y down. X and Y are joined by
two active resistors gated by ZN: the nMOS MRN conducts while Z is low and
the pMOS MRP while Z is high. The write pMOS MWP (gate X) sets Z and the
write nMOS MWN (gate Y) resets it. Z drives the output inverter and the
feedback inverter, whose pMOS MPF and nMOS MNF hold Z between writes.

A set starts from Z = 0 with every input low. When the last input rises,
the input nMOS pull Y low and X follows through MRN, so MWP turns on and
must raise Z against MNF. A reset starts from Z = 1 with every input high.
When the last input falls, the input pMOS pull X high and Y follows through
MRP, so MWN turns on and must lower Z against MPF. Each write is therefore
a contest between one write device and one feedback device, and its speed
is set mainly by the resistor that carries X or Y.

The sizes of the schematic are listed below.

=============  ==================  ===========  ===========
Device         Role                W (um)       L (um)
=============  ==================  ===========  ===========
MPI1 to MPI8   input pMOS, X       0.50         0.13
MNI1 to MNI8   input nMOS, Y       0.30         0.13
MRN            active resistor     0.15         0.70
MRP            active resistor     0.15         0.25
MWP            write pMOS, set     1.12         0.13
MWN            write nMOS, reset   0.74         0.13
MPO, MNO       output inverter     1.12, 0.74   0.13
MPF            feedback pMOS       0.50         0.13
MNF            feedback nMOS       0.30         0.13
=============  ==================  ===========  ===========

The resistors come from the study of section 3. The feedback nMOS and pMOS
are sized apart (Design review, section 1, row DR-6). MPF is kept at
0.50/0.13, so that a narrowed MWN loses the reset and the weak_write fault
has a width to use. MNF is weakened only as far as the set contest at fs
and -40 C with 5 sigma mismatch needs (section 4.3), because there MNF is at
its strongest against the set and MWP at its weakest.

The sizes were settled in this order: the resistor study on the schematic,
the feedback nMOS by the 5 sigma contest with the resistors found, and then
the resistors again on the extracted cell with that feedback nMOS, since a
weaker MNF speeds up the set. The last step moved MRN from 0.50 to 0.70;
the 5 sigma sweep of section 4.3 was run again with MRN at 0.70 and still
needs MNF at 0.32 or narrower.

2. Benches
==========

Every figure in this document comes from the sizing script of the m = 8
EMC gates. At the commits below it was benches/emc8cc_sweep.py; it is now
benches/emc8_sweep.py, which takes the cell with ``--cell`` (ucEMC8_CC by
default) and writes under build/sweep/CELL. Each of its studies writes its
decks and logs one folder a point or run, and stops with an error on any run
that fails for a reason other than a lost contest. The studies and the runs
that made the tables are listed below, all on 2026-12-22.

==============  ==========================================  ========
Study           What it runs                                Commit
==============  ==========================================  ========
reference       the drawn cycle charge behind the ceiling   521afcc
resistors       49 resistor sizes on the schematic          4a181c5
extracted       four sizes drawn, extracted, characterised  cc6420f
widths          write and feedback widths, contest bench    d411106
==============  ==========================================  ========

Each was started as ``$PYTHON_EXE benches/emc8cc_sweep.py --study NAME``.
The width study runs the contest bench (ucslice.contest) in its standalone
mode on copies of the schematic with one width changed. The bench drives
the inputs with 0.1 ns ramps, loads Z with 10 fF and gives the write 20 ns
after the last input edge. A contest is lost when Z does not cross half
supply in that window or ends away from its new rail. At 5 sigma every
device is shifted by five times the kit's mismatch sigma in the direction
that slows the write.

3. Active resistors
===================

3.1 Ceiling on the mixed current
--------------------------------

While the inputs of an NCL wave arrive, the gate is mixed and a current
flows from VDD through the input pMOS at 0, the conducting resistor and the
input nMOS at 1. It is highest at ff, 1.32 V and -40 C. The ceiling on it
is 80 uA at that corner, and it was set before any point of the resistor
study was run.

The ceiling keeps the charge that a waiting gate wastes no larger than the
charge it needs to switch. With the sizes drawn before the study (MRN
0.15/1.00, MRP 0.15/0.50, MNF 0.40/0.13) at ff, 1.32 V and -40 C, one NCL
cycle with every input moving together drew 80.8 fC from the supply (5 fF
on Z, 80 ps input edges). The inputs of a wave are taken to arrive over
0.5 ns, so the gate is mixed for about 1 ns a cycle, and 80.8 fC over 1 ns
gives 80.8 uA. The ceiling is that figure rounded down. A gate whose inputs
are spread further, or that waits on a late input, spends more while
mixed, so the ceiling bounds the current, not the cycle.

3.2 Hold against the resistors
------------------------------

One input device must hold X or Y against the conducting resistor. With Z
at 0 and seven inputs at 1, one input pMOS holds X up against MRN while
seven input nMOS hold Y at VSS. If X falls, the write pMOS MWP turns on and
starts a false set against MNF. With Z at 1 and seven inputs at 0, one
input nMOS holds Y down against MRP in the same way. A point is usable only
if, with 1, 4 and 7 inputs at 1 in both stored states, Z moves by no more
than 10 % of the supply at sf and fs at -40 C and at tt and ss at 150 C.

3.3 The study
-------------

The resistor study runs every pair of seven MRN sizes and seven MRP sizes
on the schematic. Each point is measured as follows.

- Set and reset: the last input (I8) 2 ns after the other seven, 80 ps
  edges (20 to 80 %), 5 fF on Z, at tt, 1.20 V, 27 C and at ss, 1.08 V,
  125 C, from I8 to Z at half supply.
- Mixed current: both stored states with 1, 4 and 7 inputs at 1, each for
  20 ns, the supply current over the last nanosecond, at tt 27 C, ss 125 C
  and ff, 1.32 V, -40 C. The greatest is taken.
- Hold: the largest move of Z in the same runs at sf and fs, 1.08 V, -40 C
  and at tt and ss at 150 C.
- Cycle charge: one DATA and one NULL wave whose inputs arrive I1 to I8
  over 0.5 ns, 5 fF on Z, the charge drawn from VDD over the cycle.

In the 49 points the set time depends on MRN and the reset time on MRP.
The other resistor moves them by 6 ps at most, at MRP 0.30/0.13. The current with Z at 0 flows through MRN and the current with Z at
1 through MRP, so each resistor is given below with the other at its
longest. The hold bound is never approached: the largest move of Z over
every point and corner is 1.2 % of the supply, at MRN 0.15/0.13. A wide
and short MRN does break the hold (MRN 1.00/0.13 lets a false set start at
fs and -40 C, tests/test_sweep.py), but no size of the list is that strong.

The table below gives MRN's curve, with MRP at 0.15/0.50: the set time, the
mixed current with Z at 0, the cycle charge and the largest move of Z.

==========  ============  ============  ==========  ==========  ==========  ==========  ==========  =========
MRN (um)    Set tt (ns)   Set ss (ns)   I tt (uA)   I ss (uA)   I ff (uA)   Q tt (fC)   Q ff (fC)   Move (%)
==========  ============  ============  ==========  ==========  ==========  ==========  ==========  =========
0.15/1.00   0.355         0.663         19.7        9.7         34.5        74.0        89.3        0.4
0.15/0.70   0.262         0.489         26.4        13.1        46.0        72.7        90.1        0.4
0.15/0.50   0.200         0.373         34.0        17.1        58.8        73.0        92.8        0.4
0.15/0.35   0.153         0.285         43.1        22.1        74.0        74.5        96.9        0.4
0.15/0.25   0.121         0.226         52.4        27.3        89.1        76.7        101.6       0.4
0.15/0.18   0.096         0.181         62.0        32.7        104.0       79.2        106.2       0.4
0.15/0.13   0.074         0.140         73.2        39.7        119.5       82.2        111.0       1.2
==========  ============  ============  ==========  ==========  ==========  ==========  ==========  =========

The table below gives MRP's curve, with MRN at 0.15/1.00: the reset time,
the mixed current with Z at 1, the cycle charge and the largest move of Z.

==========  ==============  ==============  ==========  ==========  ==========  ==========  ==========  =========
MRP (um)    Reset tt (ns)   Reset ss (ns)   I tt (uA)   I ss (uA)   I ff (uA)   Q tt (fC)   Q ff (fC)   Move (%)
==========  ==============  ==============  ==========  ==========  ==========  ==========  ==========  =========
0.15/0.50   0.419           0.785           10.6        5.3         18.1        74.0        89.3        0.4
0.15/0.35   0.307           0.570           14.7        7.5         24.4        72.7        88.6        0.4
0.15/0.25   0.227           0.420           20.2        10.4        32.6        72.7        89.7        0.4
0.15/0.18   0.163           0.306           28.5        14.6        44.8        74.1        92.6        0.4
0.15/0.13   0.105           0.210           43.9        21.9        68.8        78.1        100.2       0.4
0.22/0.13   0.103           0.191           45.4        24.3        82.5        78.8        104.8       0.4
0.30/0.13   0.080           0.148           56.9        31.6        100.7       82.5        111.2       0.3
==========  ==============  ==============  ==========  ==========  ==========  ==========  ==========  =========

The ceiling of 80 uA at ff and -40 C leaves MRN 0.15/0.35 and longer and
MRP 0.15/0.13 and longer. Every shorter or wider size draws more. Of the 49
points, the 20 with both resistors in these ranges are usable.

3.4 The extracted cell against the staged gate
----------------------------------------------

Among the usable points the resistors are the longest for which the
extracted ucEMC8_CC is no slower from its last input to Z than a ucTH44
driving a ucC2, rise and fall, both taken from Liberty at tt, 80 ps and
5 fF. The extracted study draws each point with the cell's layout script in
a copy of the project, extracts it with ``signoff extract`` together with
ucTH44 and ucC2, characterises the three at tt in one run and compares the
tables. The staged delay is the slowest ucTH44 input into the ucC2 input
whose capacitance loads it, and from the ucTH44's output slew through the
ucC2 at 5 fF.

The delays below are in ps, from the extracted study with MNF at 0.30.

=================  ===============  ==============  ===========
MRN, MRP (um)      ucEMC8_CC rise   ucEMC8_CC fall  Result
=================  ===============  ==============  ===========
0.15/1.00, /0.25   432.8            327.2           rise slower
0.15/0.70, /0.35   329.7            471.0           fall slower
0.15/0.70, /0.25   324.0            341.6           no slower
0.15/0.50, /0.25   250.1            347.3           no slower
=================  ===============  ==============  ===========

The staged gate takes 335.8 ps to rise and 444.2 ps to fall in every row
(ucTH44 input A into ucC2 input B, and input B into B). MRN 0.15/0.70 and
MRP 0.15/0.25 are therefore drawn. At tt the rise has 12 ps of margin and
the fall 103 ps.

The set at 0.70 has little margin, and at ss, 125 C the chosen cell is
slower than the staged gate on the rise (section 5). Before MNF was
narrowed to 0.30, MRN 0.70 lost to the staged gate at tt (381.5 ps with
MNF 0.40), and MRN 0.50 was the choice.

4. Write and feedback sizes
===========================

4.1 Write nMOS at ss and -40 C
------------------------------

The reset times below were measured with MWN narrowed and every other
device as drawn, at mos_ss, 1.08 V and -40 C, at 0 sigma.

==========  ==========  ============
MWN (um)    Set (ns)    Reset (ns)
==========  ==========  ============
0.74        0.390       0.355
0.60        0.389       0.377
0.50        0.388       0.412
0.40        0.387       0.492
0.30        0.387       0.825
0.25        0.386       5.576
0.22        0.386       lost
0.20        0.386       lost
0.15        0.386       lost
==========  ==========  ============

The widest MWN that loses the reset at ss and -40 C is 0.22 um. This is the
width that the weak_write fault uses. The narrowest width that wins is
0.25 um, and the reset time rises steeply below 0.30 um.

4.2 Write nMOS at sf and -40 C
------------------------------

The same sweep at mos_sf, 1.08 V and -40 C gave the times below. With fast
pMOS and slow nMOS this corner is harder on the reset than ss.

==========  ==========  ============
MWN (um)    Set (ns)    Reset (ns)
==========  ==========  ============
0.74        0.293       0.293
0.60        0.292       0.322
0.50        0.292       0.369
0.45        0.292       0.413
0.40        0.292       0.494
0.35        0.291       0.688
0.30        0.291       lost
0.25        0.291       lost
==========  ==========  ============

4.3 Feedback nMOS at fs and ss, -40 C
-------------------------------------

The set times below were measured with MNF widened or narrowed and every
other device as drawn, at 1.08 V and -40 C. MNF is off during a reset, so
the reset time does not depend on it.

==========  =============  =============  =============
MNF (um)    fs, 0 sigma    fs, 5 sigma    ss, 5 sigma
==========  =============  =============  =============
0.74        lost           -              -
0.60        lost           -              -
0.55        1.193          -              -
0.50        0.608          -              -
0.45        0.462          lost           lost
0.40        0.388          lost           lost
0.35        -              lost           0.846
0.32        -              1.155          0.722
0.30        0.310          0.781          0.673
0.25        -              0.542          0.597
0.20        -              0.470          0.559
==========  =============  =============  =============

At 0 sigma the set is won up to 0.55 um. With every device 5 sigma against
the write the set is lost at fs from 0.35 um and at ss from 0.40 um. MNF is
drawn at 0.30 um, one step of the sweep below the widest width that wins
at fs, where the set takes 0.781 ns. The 0.40 um drawn before lost the
5 sigma set at ss and fs at -40 C on the extracted cell as well.

4.4 Drawn sizes at the corners
------------------------------

The schematic as drawn gave the times below, at 0 and at 5 sigma.

========  ============  ==========  =======  ==========  ============
Corner    Supply (V)    Temp (C)    Sigma    Set (ns)    Reset (ns)
========  ============  ==========  =======  ==========  ============
tt        1.20          -40         0        0.246       0.220
ss        1.08          -40         0        0.390       0.355
sf        1.08          -40         0        0.293       0.293
fs        1.08          -40         0        0.310       0.287
ss        1.08          125         0        0.536       0.458
ff        1.32          125         0        0.257       0.215
tt        1.20          -40         5        0.374       0.321
ss        1.08          -40         5        0.673       0.559
sf        1.08          -40         5        0.435       0.482
fs        1.08          -40         5        0.781       0.430
ss        1.08          125         5        0.822       0.681
ff        1.32          125         5        0.342       0.296
========  ============  ==========  =======  ==========  ============

Every contest is won at every corner of the list.

5. The chosen cell
==================

The figures below come from the Liberty that ``.ci/run`` built on a clean
clone of commit 193c317 on 2026-12-22, read by ``benches/emc8cc_sweep.py
--staged build/lib/tt`` (and ``build/lib/ss``) at 80 ps and 5 fF, slowest
input.

================  ===============  ===============
Delay (ps)        ucEMC8_CC        ucTH44 to ucC2
================  ===============  ===============
tt, rise          324.0            335.8
tt, fall          341.6            444.2
ss, rise          605.2            536.0
ss, fall          631.2            669.4
================  ===============  ===============

At ss, 1.08 V and 125 C the rise of ucEMC8_CC is 69 ps slower than the
staged gate, while its fall is 38 ps faster. The resistor choice was made
at tt only, and MRN 0.15/0.50 would have beaten the staged gate at ss as
well (466.0 ps against 536.0 ps, from ``make lib`` at commit f7cee3a,
which drew MRN 0.15/0.50 with the same feedback nMOS).

6. Limits of the studies
========================

The following was not run or not swept:

- The resistor study runs the schematic. Only the four points of section
  3.4 were drawn and extracted.
- The resistor and width studies apply no mismatch, except the 5 sigma
  feedback sweeps and the 5 sigma rows of section 4.4.
- MWP, MPF, MPO, MNO and the input devices were not swept.
- The resistor lengths are a fixed list. A length between two of its steps
  (for example MRN 0.60) was not run.
- Supplies other than the corner values (1.20 V at tt, 1.08 V at ss, sf and
  fs, 1.32 V at ff).
