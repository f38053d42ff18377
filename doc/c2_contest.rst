.. ============================================================================
.. c2_contest.rst : write contests of ucC2 at 5 sigma of mismatch
.. ============================================================================

=========================
ucC2 write contests
=========================

1. The contests
===============

ucC2 holds its state in the loop of its output inverter and a weak feedback
inverter (nMOS 0.30/1.00, pMOS 0.30/0.13). Each write turns the inner node X
over against that feedback inverter. The set contest starts from Z = 0 with
both inputs low, raises A and then B, and the nMOS stack must pull X down
against the feedback pMOS. The reset contest starts from Z = 1 and lowers A
and then B, and the pMOS stack must pull X up against the feedback nMOS.

The bench c2_contest (ucslice.contest) runs both contests on the extracted
netlist with 10 fF on Z and input ramps of 0.1 ns. Every device is shifted by
5 sigma of the kit's mismatch against the write. A device that pulls its node
towards the level that the write leaves there is made weaker, and every other
device is made stronger. The shift is in threshold voltage (delvto) and
current factor (factuo), with sigma scaled by W and L as the kit's mismatch
model scales it, after parallel fingers are merged. The figure is the time
from the last input edge to Z crossing half supply. A lost contest prints no
figure, so its row fails.

The rows c2_set and c2_reset hold each time to at most 1.0 ns at every corner
of both sign-off configurations, at -40 C and at 125 C. Near the width at
which a stack loses, the time rises steeply (section 3), so a limit of
1.0 ns keeps each write well away from a loss.

2. Results
==========

The times below were measured on build/extracted/ucC2.spice on 2026-12-22,
at the commit "Datasheet tests know ucC2 as drawn". The tt and ss rows are
those of ``signoff run signoff/core.toml --only spec``. The other corners
are not in the sign-off configurations. They were run with the bench's
standalone mode (``python -m ucslice.contest --cell ucC2 --sigma 5 --models
mos_sf --vdd 1.08 --temp -40 --netlist build/extracted/ucC2.spice``, and
likewise), which gave the same figures as sign-off at tt and ss.

======  ========  ========  ===========  =============
Corner  Supply    Temp (C)  Set (ns)     Reset (ns)
======  ========  ========  ===========  =============
tt      1.20      -40       0.213        0.268
tt      1.20      125       0.214        0.221
ss      1.08      -40       0.413        0.557
ss      1.08      125       0.351        0.366
sf      1.08      -40       0.444        0.333
fs      1.08      -40       0.270        0.503
ff      1.32      -40       0.146        0.159
tt      1.20      150       0.218        0.217
ss      1.08      150       0.351        0.351
======  ========  ========  ===========  =============

The slowest write is the reset at ss and -40 C, where the pMOS stack is at
its weakest against the feedback nMOS.

3. Stack margins
================

The widths below come from a sweep of the schematic (no wiring capacitance)
at 5 sigma, in which only the named stack was narrowed. They show how far
each stack is from losing.

=================  ==========  ========  =====================  ===========
Stack              Drawn (um)  Corner    Narrowest that wins    First lost
=================  ==========  ========  =====================  ===========
nMOS MN1, MN2      0.74        ss -40 C  0.555 um (2.83 ns)     0.55 um
pMOS MP1, MP2      1.12        ss -40 C  0.75 um (5.59 ns)      0.74 um
nMOS MN1, MN2      0.74        sf -40 C  0.64 um (2.37 ns)      0.63 um
pMOS MP1, MP2      1.12        fs -40 C  0.82 um (3.51 ns)      0.80 um
=================  ==========  ========  =====================  ===========

The margins at the skewed cold corners are the thinnest: the nMOS stack may
shrink by 14 % at sf and -40 C, and the pMOS stack by 27 % at fs and -40 C.

4. Planted fault
================

The fault weak_c2_stack narrows the stacks to 0.30 um (nMOS) and 0.60 um
(pMOS) in the schematic, which the layout script follows. Sign-off's faults
check reports it caught by c2_set: at every corner and temperature the set
contest is lost, so no set time is printed.

5. Limits of the bench
======================

- Only delvto and factuo are shifted. The kit's width and length mismatch
  (dw and dl) is not applied.
- The direction of each device is taken from the operating point of the
  written state without mismatch.
- A write that would finish more than 20 ns after the last edge counts as
  lost.
