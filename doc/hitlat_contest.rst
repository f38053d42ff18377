.. ============================================================================
.. hitlat_contest.rst : pulse contests of ucHITLAT at 5 sigma
.. ============================================================================

==========================
ucHITLAT pulse contests
==========================

1. The contests
===============

ucHITLAT stores its state in the loop of the OAI21 gate (node QB) and the
inverter that drives QI. A HIT pulse sets the latch. While HIT is high the
stack MNB and MNH pulls QB low, and the loop must have turned over before HIT
falls, because MPH then turns on again and QB is held low only by MNQ. An RST
pulse resets the latch. While RST is high, RB is low, so MPB pulls QB high,
and QI must have fallen before RB returns and turns MNB on again.

The bench hitlat_contest (ucslice.contest in its pulse mode) runs both
contests with 10 fF on Q. The set contest starts from Q = 0, written by RST
held high from the start and released 2 ns before the pulse, and applies one
HIT pulse. The reset contest starts from Q = 1, written the same way by HIT,
and applies one RST pulse. Every other input is held low.

Each pulse is as wide, from 50 % to 50 %, as the min_pulse_width (high pulse,
rise_constraint) that the cell's Liberty of the running corner states for
that pin at the first index of its table. Its edges are that index's
transition, taken to rail to rail by the library's slew thresholds and
derate. A Liberty without exactly one such table for the pin, or with input
thresholds other than 50 %, fails the bench. The bench also checks that the
drawn pulse is within 0.2 ps of the stated width.

Every device is shifted by 5 sigma of the kit's mismatch (delvto and factuo)
against the write, by the direction rules of the C-element contests, which
are read at the operating point with the pulse input high and Q at its new
level. For the set that weakens MNB, MNH, MNQ, MPI and MPO and strengthens
the pull-up stack MPH and MPQ that holds QB high. For the reset it weakens
MNR, MPB, MPH, MPQ, MNI and MNO and strengthens MNB and MNQ, which hold QB
low. Every device gets a direction from these rules. The series nodes p1
(in the set) and n1 (in the reset) float at that operating point and are
not read.

The figure is the time from the pulse's rising edge to Q crossing half
supply (set_ns, reset_ns). A contest in which Q does not end within 10 % of
its new rail, 20 ns after the pulse, is lost and prints no figure, so its
row fails.

2. Limits
=========

The rows hitlat_set and hitlat_reset hold each time to at most 0.5 ns at
every corner of both sign-off configurations, at -40 C and at 125 C. The
width of a pulse that just wins gives a time that grows without bound, and
0.5 ns requires the stated width to clear it. On the schematic at ss and
-40 C, the set time is 0.73 ns with a HIT pulse 1 ps wider than the least
that sets, 0.40 ns 7 ps wider and 0.26 ns 27 ps wider.

3. Least widths of the schematic
================================

The table below gives the least width at which each pulse wins at 5 sigma,
to 1 ps, on cells/ucHITLAT.cdl as of fe06d29. The runs were made at commit
84283f2 with the bench's search, on 2026-12-23, by::

    $PYTHON_EXE -m ucslice.contest --cell ucHITLAT --pulse HIT --pulse RST \
        --sigma 5 --models mos_ss --vdd 1.08 --temp -40 \
        --netlist cells/ucHITLAT.cdl --least-ps 40 296 --steps 8 --ramp-ns 0.0333

and likewise for the other rows (at tt, --vdd 1.2 --least-ps 34 162 --steps 7).
Edges of 33.3 ps rail to rail are the 20 ps (20 % to 80 %) first index of the
library's tables.

======  ========  ========  ==============  ==============
Corner  Supply    Temp (C)  HIT pulse (ps)  RST pulse (ps)
======  ========  ========  ==============  ==============
ss      1.08      -40       143             129
ss      1.08      125       137             123
sf      1.08      -40       125             105
fs      1.08      -40       108             96
tt      1.20      -40       87              74
tt      1.20      125       91              77
======  ========  ========  ==============  ==============

Without mismatch (--sigma 0 --least-ps 34 162 --steps 7) the least widths at
ss are 101 ps (HIT) and 82 ps (RST) at -40 C, and 99 ps and 82 ps at 125 C.
The set times of section 2 come from the same bench with --width-ps 144, 150
and 170 in place of the search.

4. Limits of the bench
======================

- Only delvto and factuo are shifted. The kit's width and length mismatch
  (dw and dl) is not applied.
- The pulse is taken at the first index of the Liberty's table only. Wider
  widths stated for slower edges are not simulated.
- At -40 C the width comes from the corner's Liberty, which is
  characterised at the corner's own temperature.
