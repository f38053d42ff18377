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
