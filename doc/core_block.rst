.. ============================================================================
.. core_block.rst : the core block, placed and routed with the library
.. ============================================================================

==========
Core block
==========

The core block shows that the template routes. OpenROAD-flow-scripts places
and routes it with ucslice's cells alone, and sign-off's routed item judges
the result (signoff/core.toml, ``[routed]``).

Every figure below comes from one run: ``.ci/run`` on a clean clone of
commit "EMC layout script: grid helpers from thmm" (9828a44), with an empty
HOME, on the 8-core machine, on 2026-12-22. The run ended with exit 0, and
both configurations ended SIGNOFF OPEN. Counts are read from the flow's logs and from the COMPONENTS
section of build/block/results/ihp-sg13g2/core/base/6_final.def.

1. The netlist
==============

block/core/core_stage.v is a structural netlist of a four-bit dual-rail NCL
pipeline stage. It names 22 instances of the cells drawn so far:

- a ucTH44 that joins the requests ki0 to ki3 of four next stages into ki;
- eight ucC2 rail registers, each joining one rail with the buffered ki;
- eight ucBUF_X2 rail drivers behind the registers;
- a ucBUF_X2 fan-out buffer on ki, and two ucINV_X1 that drive ko;
- one ucTIEHI and one ucTIELO, which drive the ports hi and lo.

The stage's completion detector is not in it yet, because its gates are not
drawn. Until it is, ko follows ki through the buffer and the two inverters,
so the stage does not yet acknowledge its own data. ucEMC8_CC joins the
netlist with its ZN load bench, and ucHITLAT once it is drawn. Until then, sign-off's routed
item lists each of them as a failed item, and each failure has a row in
signoff/pending.

The constraints (block/core/constraint.sdc) time the clockless stage from
port to port with a virtual clock of 2 ns. block/core/config.mk gives the
die and core, and it gives the netlist to the flow as
SYNTH_NETLIST_FILES, so Yosys does not synthesise it. It also turns off
timing-driven placement, whose first step removes every buffer of the
netlist. The seed is fixed with OR_SEED = 1. Two runs with the same netlist,
cells and settings, one in the work tree and one in a clean clone (commit
00f8bd2), wrote databases with the same hashes at every step. The run above
placed every instance where those runs did (the COMPONENTS sections of the
final DEF are equal); its databases differ in their hashes because the
platform's LEF now also holds ucEMC8_CC.

2. Result
=========

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Die
     - 34.56 x 45.36 um
   * - Core
     - 24.96 x 35.28 um: 7 rows of 52 ucSlice sites, rows alternately
       flipped (N, FS)
   * - Instances in the netlist
     - 22
   * - Instances after routing
     - 126: 1 ucTH44, 8 ucC2, 30 ucBUF_X2, 2 ucINV_X1, 1 ucTIEHI,
       1 ucTIELO, 4 ucTAP and 79 ucFILL
   * - Added by the flow
     - 12 ucBUF_X2 input and 9 output buffers (buffer_ports), 4 ucTAP
       (tapcell) and 79 ucFILL (filler_placement). repair_tie_fanout
       replaced each tie with one new tie ("Inserted 1 tie ucTIEHI
       instances", the same for ucTIELO), named core_stage and
       core_stage_1, on nets net and net1.
   * - Utilisation
     - 43 % after floorplan (375 um2), 78 % after placement with port
       buffers and taps (689 um2), 100 % after filling (881 um2)
   * - Sites
     - 364. The 285 sites of logic cells and taps plus the 79 fillers
       fill them all, so no gap is left (design review DR-1)
   * - Nets
     - 55 signal nets, with VDD and VSS as special nets
   * - Detailed route
     - "Number of violations = 0" (5_2_route.log); antennas: 0 net and 0
       pin violations
   * - Timing (tt, virtual clock)
     - worst slack 0.42 ns, total negative slack 0.00 (6_finish.rpt)
   * - Sign-off, routed
     - lvs pass, "264 devices match"; drc/KLayout pass, "no violation";
       uses/ucBUF_X2, ucC2, ucFILL, ucINV_X1, ucTAP, ucTH44, ucTIEHI and
       ucTIELO pass, "as now drawn"; routed_instances = 126. The item
       uses/ucEMC8_CC fails, because the cell joins the block in a later
       issue, and the item ucHITLAT fails, because that cell is not drawn
       yet. Both stand in signoff/pending. The check took 6.3 s.
   * - Flow run time
     - ``make block`` took 30 s, as ``.ci/run`` timed the step. The flow's
       own step table adds up to 4 s. The rest is start-up of the tools and
       of make.

The routed item runs the kit's KLayout deck, with its extra rules, on the
block's flattened GDS, and compares the block with the cells' CDL after
extraction by Magic and Netgen. It does not check timing, antennas or
density. The flow's own DRC (``make drc``) and its ``make lvs`` were not run.

3. The platform copy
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

4. Weaknesses
=============

- The stage has no completion detector yet, so ko does not follow its data
  (section 1).
- The block is small. At 78 % utilisation after placement it shows that the
  pins on Metal2 are reached and that filled, flipped rows pass the deck. It
  does not show how much denser the library can be placed.
- The flow's timing uses the tt Liberty alone, with a virtual clock. The
  stage has no clock, and its timing is not judged.
- The taps are placed by distance (20 um). No rule of the kit was used to
  choose that distance, because every cell is tied on its own.
