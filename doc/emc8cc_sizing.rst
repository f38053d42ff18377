.. ============================================================================
.. emc8cc_sizing.rst : write and feedback sizes of ucEMC8_CC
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
a contest between one write device and one feedback device.

The sizes of the schematic are listed below.

=============  ==================  ===========  ===========
Device         Role                W (um)       L (um)
=============  ==================  ===========  ===========
MPI1 to MPI8   input pMOS, X       0.50         0.13
MNI1 to MNI8   input nMOS, Y       0.30         0.13
MRN            active resistor     0.15         1.00
MRP            active resistor     0.15         0.50
MWP            write pMOS, set     1.12         0.13
MWN            write nMOS, reset   0.74         0.13
MPO, MNO       output inverter     1.12, 0.74   0.13
MPF            feedback pMOS       0.50         0.13
MNF            feedback nMOS       0.40         0.13
=============  ==================  ===========  ===========

The feedback nMOS and pMOS are sized apart (Design review, section 1, row
DR-6). MPF is kept at 0.50/0.13 or stronger, so that a narrowed MWN loses
the reset and the weak_write fault has a width to use. MNF is weakened only
as far as the set contest at fs and -40 C needs, because there MNF is at its
strongest against the set and MWP at its weakest.

2. Sweep
========

The script benches/emc8cc_sweep.py copies the schematic with one device's
width changed and runs the contest bench (ucslice.contest) in its
standalone mode on each copy, one process and one run folder per copy
under build/sweep. The bench drives the inputs with 0.1 ns ramps, loads Z
with 10 fF and gives the write 20 ns after the last input edge. The sweep
applies no mismatch (sigma 0). A contest is lost when Z does not cross half
supply in that window or ends away from its new rail. A run that fails for
any other reason stops the sweep with an error.

Every table in section 3 comes from one run of the script on 2026-12-22, at
the commit "ucEMC8_CC width sweep: write nMOS at ss and sf, feedback nMOS
at fs, committed sizes at six corners; tests of its parsing and selection"
(2cdbccd), with the command below. Its 30 runs took 20 s of wall time
on 8 workers.

::

    $PYTHON_EXE benches/emc8cc_sweep.py

3. Results
==========

3.1 Write nMOS at ss and -40 C
------------------------------

The reset times below were measured with MWN narrowed and every other
device as drawn, at mos_ss, 1.08 V and -40 C.

==========  ===========  =============
MWN (um)    Set (ns)     Reset (ns)
==========  ===========  =============
0.74        0.565        0.596
0.60        0.563        0.622
0.50        0.563        0.664
0.40        0.562        0.758
0.30        0.561        1.121
0.25        0.561        6.053
0.22        0.560        lost
0.20        0.560        lost
0.15        0.560        lost
==========  ===========  =============

The widest MWN that loses the reset at ss and -40 C is 0.22 um. This is the
width that the weak_write fault uses. The narrowest width that wins is
0.25 um, and the reset time rises steeply below 0.30 um.

3.2 Write nMOS at sf and -40 C
------------------------------

The same sweep at mos_sf, 1.08 V and -40 C gave the times below. With fast
pMOS and slow nMOS this corner is harder on the reset than ss.

==========  ===========  =============
MWN (um)    Set (ns)     Reset (ns)
==========  ===========  =============
0.74        0.410        0.498
0.60        0.409        0.534
0.50        0.409        0.591
0.45        0.409        0.644
0.40        0.408        0.737
0.35        0.408        0.953
0.30        0.408        lost
0.25        0.408        lost
==========  ===========  =============

At sf the reset is lost at 0.30 um and below, and 0.35 um is the narrowest
width that wins.

3.3 Feedback nMOS at fs and -40 C
---------------------------------

The set times below were measured with MNF widened or narrowed and every
other device as drawn, at mos_fs, 1.08 V and -40 C. MNF is off during a
reset, so the reset time does not depend on it.

==========  ===========  =============
MNF (um)    Set (ns)     Reset (ns)
==========  ===========  =============
0.74        lost         0.487
0.60        lost         0.486
0.55        1.374        0.486
0.50        0.745        0.485
0.45        0.582        0.485
0.40        0.495        0.485
0.30        0.402        0.485
==========  ===========  =============

The set is lost with MNF at 0.60 um and wider, and is still won at
0.55 um, in 1.374 ns. The drawn 0.40 um is narrower than these runs need,
which leaves room for the mismatch that they leave out. At 0.40 um the set
takes 0.495 ns, about as long as the reset at the same corner.

3.4 Drawn sizes at the corners
------------------------------

The schematic as drawn gave the times below.

======  ==========  ========  ===========  =============
Corner  Supply (V)  Temp (C)  Set (ns)     Reset (ns)
======  ==========  ========  ===========  =============
tt      1.20        -40       0.366        0.379
ss      1.08        -40       0.565        0.596
sf      1.08        -40       0.410        0.498
fs      1.08        -40       0.495        0.485
ss      1.08        125       0.806        0.832
ff      1.32        125       0.387        0.397
======  ==========  ========  ===========  =============

Every contest is won. The slowest write is the reset at ss and 125 C
(0.832 ns), slower than at ss and -40 C (0.596 ns).

4. Margins
==========

The width margins of the drawn sizes at the cold skewed corners are given
below as the swept widths next to the boundary.

======  ==========  ========  =====================  ==================
Device  Drawn (um)  Corner    Nearest win (um)       Nearest loss (um)
======  ==========  ========  =====================  ==================
MWN     0.74        ss -40 C  0.25 (6.053 ns)        0.22
MWN     0.74        sf -40 C  0.35 (0.953 ns)        0.30
MNF     0.40        fs -40 C  0.55 (1.374 ns)        0.60
======  ==========  ========  =====================  ==================

MWN still wins the reset when narrowed by 66 % at ss and by 53 % at sf, so
sf and -40 C, not ss, sets the reset margin. MNF still wins the set when
widened by 37.5 % at fs. Each boundary is known only to the step of its
sweep.

5. Active resistors
===================

5.1 Ceiling on the mixed current
--------------------------------

While the inputs of an NCL wave arrive, the gate is mixed and a current
flows from VDD through the input pMOS at 0, the conducting resistor and the
input nMOS at 1. It is highest at ff, 1.32 V and -40 C. The ceiling on it
is 80 uA at that corner, and it was set before any point of the resistor
study was run.

The ceiling keeps the charge that a waiting gate wastes no larger than the
charge it needs to switch. With the drawn sizes at ff, 1.32 V and -40 C,
one NCL cycle with every input moving together draws 80.8 fC from the
supply (5 fF on Z, 80 ps input edges). The inputs of a wave are taken to
arrive over 0.5 ns, so the gate is mixed for about 1 ns a cycle, and
80.8 fC over 1 ns gives 80.8 uA. The ceiling is that figure rounded down.
A gate whose inputs are spread further, or that waits on a late input,
spends more while mixed, so the ceiling bounds the current, not the cycle.

The reference charge comes from this run, on 2026-12-22 at commit 6031a64
with benches/emc8cc_sweep.py as in the commit that added this section:

::

    $PYTHON_EXE benches/emc8cc_sweep.py --study reference

5.2 Hold against the resistors
------------------------------

One input device must hold X or Y against the conducting resistor. With Z
at 0 and seven inputs at 1, one input pMOS holds X up against MRN while
seven input nMOS hold Y at VSS. If X falls, the write pMOS MWP turns on and
starts a false set against MNF. With Z at 1 and seven inputs at 0, one
input nMOS holds Y down against MRP in the same way. A point is usable only
if, with 1, 4 and 7 inputs at 1 in both stored states, Z moves by no more
than 10 % of the supply at sf and fs at -40 C and at tt and ss at 150 C.

6. Limits of the sweep
======================

The following was not run or not swept:

- Mismatch. The sign-off contest shifts every device by 5 sigma against the
  write, which makes every write harder than in these runs. No run of the
  sweep applied it.
- Wiring capacitance. The cell is not drawn, so every run is on the
  schematic.
- MWP, MPF, MPO, MNO, the input devices and the active resistors. Only MWN
  and MNF were swept, one at a time.
- Widths at 125 C and at tt, and the sf and fs corners at 125 C. The drawn
  sizes are slower at ss and 125 C than at ss and -40 C, but no width was
  swept at 125 C.
- Supplies other than the corner values (1.20 V at tt, 1.08 V at ss, sf and
  fs, 1.32 V at ff).
