.. ============================================================================
.. core_block.rst : the core block, placed and routed with the library
.. ============================================================================

==========
Core block
==========

The core block shows that the template routes. OpenROAD-flow-scripts places
and routes it with ucslice's cells alone, and sign-off's routed item judges
the result (signoff/core.toml, ``[routed]``).

The figures of section 2 come from a run on the tree of commit 174c8a1 on
the 8-core machine, whose LEF, GDS and Liberty are the committed views of
that commit. It ran ``make block WORKERS=8`` and then ``signoff run
signoff/core.toml``, which ended with SIGNOFF PASS. The committed inputs
that the sign-off report lists by hash are the files of that commit, and
the Liberty in build/platform equals its lib/ucslice_tt.lib and
lib/ucslice_ss.lib. Counts are read from the flow's logs and reports, from
the COMPONENTS section of build/block/results/ihp-sg13g2/core/base/6_final.def
and from build/signoff/core/report.json.

1. The netlist
==============

block/core/core_stage.v is a structural netlist of a four-bit dual-rail NCL
pipeline stage that feeds twelve next stages, with the hit latches of four
pixel inputs beside it. It names 29 instances of every core cell with logic,
listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Cell
     - Count
     - Use
   * - ucEMC8_CC
     - 1
     - u_join8 joins the requests ki0 to ki7 into ki_eight. ZN is left
       open.
   * - ucTH44
     - 1
     - u_join4 joins the requests ki8 to ki11 into ki_four.
   * - ucC2
     - 9
     - u_join joins ki_eight and ki_four into ki. Eight rail registers
       each join one input rail with the buffered request ki_buf.
   * - ucBUF_X2
     - 10
     - u_ki drives ki_buf to the registers and to ko. Eight rail drivers
       follow the registers. u_clr drives the clear to the hit latches.
   * - ucHITLAT
     - 4
     - u_hit0 to u_hit3 latch the pixel hits hit0 to hit3 onto h0 to h3,
       and RST clears them from the buffered clr.
   * - ucINV_X1
     - 2
     - u_ko_n and u_ko drive ko from ki_buf.
   * - ucTIEHI, ucTIELO
     - 1 each
     - They drive the ports hi and lo.

The requests are joined in two levels, as a completion tree is built, so the
EMC gate and the staged TH44 sit side by side. The stage asks for DATA only
when all twelve next stages do, and for NULL only when all twelve do. The
join of C-elements is a C-element of all twelve requests, because a request
never turns back before the stage has answered it. ZN of the EMC gate is left
open because nothing in the stage needs the complement.

The stage's completion detector is not in it yet, because its OR gates
(ucTH12) are not part of the core. Until it is, ko follows the joined request
through the buffer and the two inverters, so the stage does not yet
acknowledge its own data.

The hit latches stand for the pixel end of a clockless column read-out. A
pixel's discriminator gives a short pulse on its hit input, which the latch
holds on h0 to h3 until the read-out has taken the hit in and raises clr. The
read-out then clears every latch of the group at once, and a hit that comes
while clr is high is lost, because RST wins over HIT. A hit that is still high
when clr falls is latched at the release. In a column, clr runs past every
pixel, so it is buffered once (u_clr) ahead of the four latches. The latches
take no part in the NCL handshake, and their outputs go to ports of their own
(the flow buffers each port).

The constraints (block/core/constraint.sdc) time the clockless stage from
port to port with a virtual clock of 2 ns. block/core/config.mk gives the
die and core, and it gives the netlist to the flow as SYNTH_NETLIST_FILES,
so Yosys does not synthesise it. The flow must place the netlist as written.
Timing-driven placement is turned off, because its first step removes every
buffer of the netlist. The timing repair is turned off as well
(SKIP_BUFFER_REMOVAL, SKIP_PIN_SWAP, SKIP_CTS_REPAIR_TIMING and
SKIP_INCREMENTAL_REPAIR). In an earlier run with the repair on, the repair
after clock-tree synthesis removed the eight rail drivers and cloned a
ucBUF_X2, and the repair after global routing added a buffer. The seed is
fixed with OR_SEED = 1.

2. Result
=========

The placed and routed block is summarised below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Die
     - 44.16 x 55.44 um
   * - Core
     - 34.56 x 45.36 um at (4.80, 5.04): 9 rows of 72 ucSlice sites, rows
       alternately flipped (N, FS)
   * - Instances in the netlist
     - 29
   * - Instances after routing
     - 240: 1 ucEMC8_CC, 1 ucTH44, 9 ucC2, 47 ucBUF_X2, 4 ucHITLAT,
       2 ucINV_X1, 1 ucTIEHI, 1 ucTIELO, 5 ucTAP and 169 ucFILL. Every
       instance of the netlist is in the final DEF under its own name,
       except the two ties (see below).
   * - Added by the flow
     - 24 ucBUF_X2 input and 13 output buffers (buffer_ports), 5 ucTAP
       (tapcell) and 169 ucFILL (filler_placement). Every input port but
       clr, which drives u_clr alone, got a buffer, and every output port
       but hi and lo, which the ties drive. repair_tie_fanout replaced each
       tie with one new tie ("Inserted 1 tie ucTIEHI instances", the same
       for ucTIELO). Nothing was removed, resized or cloned.
   * - Utilisation
     - 39 % after floorplan (610 um2), 74 % after placement with port
       buffers and taps (1159 um2, 479 sites of 2.42 um2), 100 % after
       filling (1568 um2)
   * - Sites
     - 648. The 479 sites of logic cells and taps plus the 169 fillers
       fill them all, and each of the 9 rows in the final DEF is covered
       from end to end with no gap (design review DR-1)
   * - Nets
     - 91 signal nets, with VDD and VSS as special nets
   * - Detailed route
     - 1 violation after the first iteration, 0 after the second
       (5_2_route.log). Antennas: 0 net and 0 pin violations.
   * - Timing (tt, virtual clock)
     - Worst slack 0.13 ns and no negative slack (6_finish.rpt), on the
       path from ki7 through input23, u_join8 (0.36 ns from I8 to Z,
       falling), u_join, u_ki, u_reg0_f, u_drv0_f and output31 to y0_f
       (1.47 ns arrival)
   * - Sign-off, routed
     - 12 of 12 items pass. lvs "458 devices match", drc/KLayout "no
       violation", and uses/ucBUF_X2, ucC2, ucEMC8_CC, ucFILL, ucHITLAT,
       ucINV_X1, ucTAP, ucTH44, ucTIEHI and ucTIELO "as now drawn".
       routed_instances = 240. The check took 7.7 s.
   * - Flow run time
     - ``make block WORKERS=8`` took 46 s, and the files it wrote span
       45 s. The flow's own step table adds up to 16 s. The rest is
       start-up of the tools and of make.

The device count agrees with the schematics. 47 ucBUF_X2 of 6 devices, 9
ucC2 of 8, ucEMC8_CC of 24, 4 ucHITLAT of 15, ucTH44 of 12, two ucINV_X1 and
two ties of 2 each give 458. The placed area agrees with the sites, because
479 sites of 0.48 x 5.04 um are 1159 um2, which is 74 % of the core's
1568 um2. The core was widened from 8 rows of 60 sites so that the four
latches, u_clr and the 37 port buffers keep the placed utilisation near
that of the block before them (76 %).

The routed item runs the kit's KLayout deck, with its extra rules, on the
block's flattened GDS, and compares the block with the cells' CDL after
extraction by Magic and Netgen. It does not check timing, antennas or
density. The flow's own DRC (``make drc``) and its ``make lvs`` were not run.

After the flow, ``make block`` runs block/kept.py, which fails when an
instance of the netlist is missing from the final DEF, has another cell there
or is not placed (Library block, section 2). The ties that the flow's tie
repair has replaced pass only when the added ties drive every load of the
netlist's tie. In the run of ``make block WORKERS=2`` at commit 95fab01 it
compared the 29 instances of the netlist and passed: 27 were kept under
their own name and cell, and u_hi and u_lo were replaced by the flow's
core_stage_1 (ucTIEHI) and core_stage (ucTIELO), which drive the ports hi
and lo. It counted 213 added instances (37 ucBUF_X2, 169 ucFILL, 5 ucTAP,
1 ucTIEHI and 1 ucTIELO), the additions of the table above. The core block
has no hold on its instances through the floorplan, so nothing prevents the
floorplan's setup repair from resizing one, as it did in the library block,
but such a resize now fails ``make block``.

Every figure of this section depends on the layouts and Liberty of the
cells as of commit 174c8a1, and must be taken again when they change.

3. The block testbench
======================

tests/block/tb_block.v drives the structural netlist in Icarus Verilog
with the committed cell models (verilog/), whose specify blocks give each arc
its tt delay. The library block runs on the same testbench (Library block,
section 3), which is compiled for the core block unless LIBRARY_BLOCK is
defined. ``make test`` compiles and runs it (tests/test_block.py). All
random choices follow from one seed, which is 1. The core block presents
every bit on time (LATE = 0), and every half wave has a lagging consumer
(LAGGARDS = 12).

The testbench starts with every rail and request low and clr high, which
takes every C-element and hit latch out of its unknown state, and then checks
that the outputs are NULL with ko low and that h0 to h3 are low. A producer
and twelve consumers then run the handshake:

- When ko rises, the producer waits up to 1 ns and presents a DATA wave, a
  random four-bit value with one rail high for each bit. The rails rise in a
  random order, up to 0.5 ns apart. When ko falls, it lowers the rails in a
  random order.
- Each consumer stands for one next stage and drives its own request. It
  lowers its request up to 2 ns after the outputs hold a complete DATA wave,
  and raises it up to 2 ns after they are NULL again. In each half wave one
  consumer, drawn at random, waits 8 ns longer, so that it moves last by at
  least 6 ns.

At the same time a read-out drives the hits and the clear in cycles that take
no account of the waves. Each cycle holds clr high for 3 ns to 7 ns and low
for 4 ns to 24 ns, and ends with a read of h0 to h3. Every hit pulse is 0.2 ns
to 1 ns wide, unless it crosses the release of clr, and each of its edges is
at least 0.5 ns from any edge of clr and from the read. In each cycle, each
hit input draws its pulses among these kinds:

- a pulse that starts and ends while clr is high (one cycle in three), which
  must be lost,
- a pulse that rises while clr is high and falls after clr has fallen (one
  in four), which must be latched at the release,
- up to two pulses while clr is low, each of which sets its latch.

The reference of the latches is cleared while clr is high and takes in every
hit while clr is low, with no delay. The 0.5 ns guard is longer than any
delay of the models from hit or clr to h.

The checks below are made at every change of an output, and at every
read-out, and any one that fails counts as an error.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Check
     - Rule
   * - DATA value
     - A complete DATA output equals the value presented.
   * - Rails
     - No output bit has both rails high, and no rail is unknown.
   * - Waves
     - Output rails rise only in a DATA wave that has been presented and
       fall only in a NULL wave that has started. A rail rises only while
       its input rail is high and falls only while it is low.
   * - Requests
     - Output rails rise only while every request is high and fall only
       while every request is low.
   * - ko, hi and lo
     - ko rises only while the input is NULL and falls only while it is a
       complete DATA wave. hi and lo never change.
   * - Hang
     - Each output wave completes within 100 ns of simulation time after
       the one before, or the run stops as hung.
   * - Read-out
     - At the end of each cycle, h0 to h3 equal the reference.
   * - Clear
     - Just before clr falls, h0 to h3 are all low, also when a hit is high
       at that time.
   * - Hit latches
     - A latch output rises only while clr is low and falls only while it
       is high, and is never unknown.

The test passes when a run of 256 DATA and 256 NULL waves ends with no error
and no hang, with all 16 values presented and each of the twelve requests
the last to rise and the last to fall at least once. The stage must also
answer the last request within the 6 ns by which it trails the others
(reply_ps), since only then does a request left out of the join show. The
run must also hold at least 200 read-outs, read every latch high at least
once, and count at least 100 of each kind of hit: hits read out, pulses lost
in the clear, pulses latched at the release, and hits that rise while a DATA
wave is presented. Every one of the 8 output rails must rise at least
once. The figures below come from ``$PYTHON_EXE -m pytest -q
tests/test_block.py`` (73 passed, 1 xfailed) and from the testbench run
as the test runs it, at commit d0d2431, with the shared testbench. Its
netlist and cell models are those of commit 174c8a1, and the figures equal
those of the run of the core block's own testbench at commit 4a2e835. The
core block takes no DATA wave in ahead of its output (ahead 0), because ko
follows the joined request. The model of ucHITLAT is generated from
the schematic and the tt Liberty, with a path delay of 0.104 ns from HIT
and of 0.145 ns (rise) and 0.113 ns (fall) from RST.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Required
   * - DATA and NULL waves
     - 256 and 256
     - 256 each, at least 200
   * - Errors, hangs
     - 0, 0
     - 0, 0
   * - Values presented
     - 16
     - 16
   * - Requests last to rise, last to fall
     - 12, 12
     - 12, 12
   * - Longest time between output waves
     - 13.164 ns
     - under 100 ns
   * - Longest reply to the last request
     - 2.460 ns
     - under 6 ns
   * - Read-outs
     - 289
     - at least 200
   * - Latches read high
     - 4
     - 4
   * - Hits read out
     - 933
     - at least 100
   * - Pulses in the clear, pulses across the release
     - 405, 286
     - at least 100 each
   * - Hits during a DATA wave
     - 847
     - at least 100

Two figures were compared with a second calculation. With the producer set
to answer at once, the longest reply is the path from the last request
through u_join8, u_join, u_ki, the two inverters, a register and a driver,
and it equals the sum of those model delays within the rounding of each to
1 ps. The slowest is the falling path from I8, which sums to 0.9938 ns, and
the run gives 0.995 ns. With the hang bound set 1 ps below the longest time
between waves, the run hangs, and with it 1 ps above, it passes. The hit
figures and every read-out value are computed again in Python from a trace
of each hit, clr and DATA edge and each read (TRACE = 1), and agree with the
testbench's own counts in the run above.

Five planted faults (tests/faults) are applied with ``patch -p1`` to a copy
of the netlist, and each must make the testbench fail:

- core_stage_swapped_rail swaps the drivers of bit 2. The run reports
  "output 1100 differs from the value 1000 presented" in the first wave.
- core_stage_request_left_out feeds ki6 into I8 of u_join8 in place of
  ki7. The run reports "an output rail rose while ki7 is low" and "an output
  rail fell while ki7 is high", and only 11 of the 12 requests are ever the
  last to rise or to fall.
- core_stage_ko_stuck drives u_ko from hi. The run reports a hang after
  100 ns with no wave.
- core_stage_hit_clear_cut ties RST of u_hit2 to lo. The run reports
  "latched hits 0100 are not cleared while clr is high" and a read-out that
  differs from the reference.
- core_stage_hit_latch_left_out puts a ucBUF_X2 from hit1 to h1 in place of
  u_hit1. The run reports "latched hit h1 fell while clr is low" and a
  read-out that differs from the reference.

A further fault, hitlat_set_dominant, is applied to a copy of the cell
models. It makes the table of ucHITLAT set Q while HIT and RST are both
high, and the run reports "latched hit h0 rose while clr is high". Its patch
applies to the generated model of ucHITLAT.

One more, core_stage_register_on_ki0, makes the register of a1_t wait for
ki0 alone. The testbench does not catch it, and its test is a strict xfail
(section 5).

4. The platform copy
====================

``make platform`` writes build/platform. It holds these files:

- The kit platform's technology files, unchanged: the technology LEF, the
  KLayout technology and layer properties, the stream map, setRC.tcl,
  fastroute.tcl, and the RCX rules.
- block/platform's config.mk, make_tracks.tcl, pdn.tcl and tapcell.tcl.
- The library: the built GDS of every cell and the committed Liberty
  (lib/ucslice_tt.lib and lib/ucslice_ss.lib).
- lef/ucslice.lef: the ucSlice site, then every cell's built LEF. The
  recipe fails unless the file holds one macro for each cell.

``make block`` runs the flow's Makefile with PLATFORM_DIR set to this copy.
Nothing under $FLOW_HOME is written. The settings below differ from the
kit's ihp-sg13g2 platform.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Setting
     - Kit platform
     - Copy, and why
   * - Cells (SC_LEF, GDS_FILES, LIB_FILES)
     - sg13g2_stdcell, the I/O cells and the SRAM macros
     - The library's LEF and GDS, and its committed tt Liberty as LIB_FILES
       (ss as SLOW_LIB_FILES). The blocks use only ucslice's cells, so
       every cell the flow inserts is a cell of the configuration (design
       review DR-2). There is no fast Liberty yet (make corners is not
       built).
   * - PLACE_SITE
     - CoreSite (0.48 x 3.78)
     - ucSlice (0.48 x 5.04), the template's site.
   * - Tracks (make_tracks.tcl)
     - Metal1 and Metal3 at 0.48, Metal2 and Metal4 at 0.42, Metal5 at
       3.48 in x and 0.48 in y, all offsets 0; TopMetal1 and TopMetal2
       tracks
     - Every layer at 0.48 in x with offset 0.24 and 0.42 in y with offset
       0, on Metal1 to Metal5 only (TopMetal1 and TopMetal2 carry no
       routing). The vertical layers then lie on the cells' Metal2 pin tracks, and
       the horizontal layers lie on the template's Metal1 tracks. The die and
       core corners are on that grid (x a multiple of 0.48, y of 0.42).
   * - FILL_CELLS
     - sg13g2_fill_1, fill_2, decap_4 and decap_8
     - ucFILL only. It is one site wide, so every gap is filled (DR-1).
   * - Tap cells (tapcell.tcl)
     - cut_rows only: the kit has no tap cell
     - cut_rows, then ucTAP every 20 um in a checkerboard. Each template
       cell already ties its rings at both rails, so the taps add only
       contacts.
   * - Ties and buffer
     - sg13g2_tiehi L_HI, sg13g2_tielo L_LO, sg13g2_buf_1; ABC driver
       sg13g2_buf_4
     - ucTIEHI Y, ucTIELO Y, ucBUF_X2 A X, and ucBUF_X2 as ABC's driver.
       These are the library's only tie and buffer cells.
   * - Power grid (pdn.tcl)
     - A TopMetal1 and TopMetal2 ring, TopMetal straps every 75.6 um, and
       Metal1 follow-pins 0.44 wide
     - Metal1 follow-pins 0.48 wide, as wide as the template's rails.
       Metal4 straps 1.20 wide every 9.60 um, which carry the VDD and VSS
       pins. There is no ring, because the kit's ring wants a core of
       100 um or more.
   * - DONT_USE_CELLS
     - four kit cells
     - Empty, because it named no cell of this library.
   * - Removed
     - I/O and pad settings, GDS_ALLOW_EMPTY for the SRAM macros,
       KLAYOUT_DRC_FILE (the minimal deck), CDL_FILE, and the latch and
       clock-gate map files
     - Each of these names kit cells or kit files that the copy does not
       hold. Sign-off runs the kit's full deck instead of the minimal one.
       Synthesis is skipped, so the map files have no use.
   * - Kept
     - PLACE_DENSITY 0.65, MATCH_CELL_FOOTPRINT, Metal2 to Metal5 for
       routing, the I/O placer layers Metal2 and Metal3, the KLayout
       technology, RCX rules and IR-drop settings
     - Unchanged.

The block's die and core areas are set in block/core/config.mk rather than
through the kit's CORE_MARGIN of 17.5 um, which is sized for the ring.

5. Weaknesses
=============

- The stage has no completion detector yet, so ko does not follow its data
  (section 1). For the same reason the testbench cannot tell a register that
  waits for one request from one that waits for the join: the producer
  presents DATA only when every request is high and NULL only when every one
  is low, so such a register sees the same inputs in the same order. The
  fault core_stage_register_on_ki0 stays in as a listed miss.
- The testbench runs the tt delays of the committed models only, with one
  seed. It shows the handshake and the logic of the netlist, not its timing
  at other corners or with the routed parasitics.
- No hit edge comes within 0.5 ns of an edge of clr or of a read, and no
  hit pulse is narrower than 0.2 ns. The testbench shows the function of
  the latches and their wiring, not the races between HIT and RST or the
  least pulse width, which are the cell's recovery, removal and pulse-width
  arcs in its Liberty. The model carries them as $width, $recovery and
  $removal checks, but Icarus 13 parses timing checks without running them,
  so a stimulus that broke them would not be reported.
- The block is small. At 74 % utilisation after placement it shows that the
  pins on Metal2, the 22-site EMC gate among them, are reached and that
  filled, flipped rows pass the deck. It does not show how much denser the
  library can be placed.
- The flow's timing uses the tt Liberty alone, with a virtual clock. The
  stage has no clock, and its timing is not judged. The slack of section 2
  has no meaning beyond the virtual clock, and with the timing repair off
  nothing in the flow would act on a real violation either.
- block/kept.py compares the names, cells and placement of the netlist's
  instances with the final DEF, not their connections, and it accepts any
  instance that the flow adds. A net rewired or a buffer inserted by the
  flow passes it, and the routed item's lvs, which compares the layout with
  the flow's own netlist, passes it too.
- The taps are placed by distance (20 um). No rule of the kit was used to
  choose that distance, because every cell is tied on its own.
