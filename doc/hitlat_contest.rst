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

3. Least widths of the first schematic
======================================

The table below gives the least width at which each pulse wins at 5 sigma,
to 1 ps, on the first sizes of ucHITLAT (cells/ucHITLAT.cdl as of fe06d29). The runs were made at commit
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

4. Sizing
=========

With the first sizes the RST pulse of 103 ps that the 1 % push-out definition
gave at ss lost its contest at -40 C, and the set needed 143 ps. A study of
one device at a time showed the set time set by MNB, MNH and MPI and the reset
time by MNR, MNI and MPB. The variants below were run on copies of the
schematic of de33518 with the bench's search at 5 sigma, ss, -40 C, and
without mismatch at ss, 125 C (--least-ps 36 292 --steps 8, edges of
33.3 ps), with the bench of commit 84283f2, and for the row with MPR 0.30
with that of 968c8bd, whose ucslice/contest.py is the same.

=====================================================  ==========  ==========  ==========  ==========
Sizes changed from the first schematic (um)            HIT 5 sig.  RST 5 sig.  HIT nom.    RST nom.
=====================================================  ==========  ==========  ==========  ==========
none                                                   143         129         99          82
MNR 0.74, MNI 0.74, MPI 1.12                           152         99          107         68
MNB and MNH 1.20, MNR 0.74, MNI and MPI 0.74           102         106         76          73
MNB, MNH and MNR 1.20, MNI and MPI 0.74 (drawn)        110         84          81          58
drawn, with MPR 0.30                                   124         71          88          47
drawn, with MPQ and MPH 0.50                           100         82          73          57
=====================================================  ==========  ==========  ==========  ==========

The drawn sizes put MNB, MNH and MNR at 1.20 um, each as two fingers of
0.60 um, and MNI and MPI at 0.74 um. The bench shifts parallel fingers as one
device of their summed width. Every variant needs 1.35 to 1.5 times the
nominal width at 5 sigma and -40 C, so no sizing brings the 5 sigma width
under the nominal width that a push-out definition states. The Liberty
therefore states 1.38 times the 1 % push-out width (pulse_guard of
tech/characterise.toml). Sign-off's arcs check must find the cell disturbed
30 % short of the stated width, which caps that factor below 1.43.

On the extracted cell of the drawing at commit 585b13a, the least widths at
5 sigma are the following (the same search, on build/extracted/ucHITLAT.spice).

======  ========  ========  ==============  ==============
Corner  Supply    Temp (C)  HIT pulse (ps)  RST pulse (ps)
======  ========  ========  ==============  ==============
ss      1.08      -40       107             82
ss      1.08      125       102             79
tt      1.20      -40       66              50
tt      1.20      125       69              51
======  ========  ========  ==============  ==============

5. Results in sign-off
======================

The Liberty of commit 174c8a1 states the pulse widths below at the first
index (20 ps), which the bench applies. ``signoff run signoff/core.toml`` of
that commit gave the set and reset times of the table.

======  ==============  ==============  ==========  ==========  ==========  ==========
Corner  HIT width (ps)  RST width (ps)  Set -40 C   Set 125 C   Reset -40   Reset 125
======  ==============  ==============  ==========  ==========  ==========  ==========
tt      88.0            60.8            0.117 ns    0.123 ns    0.138 ns    0.146 ns
ss      127.9           92.2            0.212 ns    0.197 ns    0.280 ns    0.245 ns
======  ==============  ==============  ==========  ==========  ==========  ==========

The margin is thin at the reset. At ss the stated RST width is 92.2 ps
against the 82 ps that 5 sigma needs at -40 C, and the check's 30 % cap
would allow at most about 95 ps. The arcs check found the cell disturbed at
64.6 ps and working at 97.1 ps at ss.

6. Limits of the bench
======================

- Only delvto and factuo are shifted. The kit's width and length mismatch
  (dw and dl) is not applied.
- The pulse is taken at the first index of the Liberty's table only. Wider
  widths stated for slower edges are not simulated.
- At -40 C the width comes from the corner's Liberty, which is
  characterised at the corner's own temperature.
