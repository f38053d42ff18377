.. ============================================================================
.. library_block.rst : the library block, a three-stage NCL pipeline
.. ============================================================================

=============
Library block
=============

The library block is a working NCL pipeline built from the library's cells.
It holds three registers of 16 dual-rail bits, each with its own completion
detector, and the hit latches of 16 pixels. OpenROAD-flow-scripts places and
routes it after the core block (``make block``), and sign-off's routed item
of the library configuration judges the result (signoff/ucslice.toml,
``[routed]``).

1. The netlist
==============

block/library/library_block.v is a structural netlist, written by
block/library/library_block.py (``$PYTHON_EXE block/library/library_block.py``).
tests/test_library_block.py checks that the committed netlist is the
generator's output.

1.1 Pipeline
------------

Register s (s = 1, 2, 3) holds one ucC2 for each rail. Its input A is the
incoming rail (the port a_t or a_f for register 1, the rail of register
s - 1 otherwise) and its input B is the register's request. The outputs of
register 3 are the ports y_t and y_f.

The completion of register s takes the OR of the two rails of each bit in a
ucTH12 and joins the 16 results in two halves, bits 0 to 7 in a ucEMC8_CC and
bits 8 to 15 in a ucEMC8_SA, whose outputs a ucC2 joins. The completion is
high once every bit holds DATA and low once every bit is NULL. Its
inversion, ko<s>, is the request of register s - 1, and ko1 is the port ko.
The request of register 3 is the join of the four next stages' requests ki
in a ucTH44. Each request reaches the 32 registers that it opens through four
ucBUF_X2, each of which drives the eight rails of four bits. ZN of the EMC
gates is left open.

A register takes DATA only when its request is high and NULL only when it is
low, and the stage before it moves on only after the register's completion
has answered. Between two DATA waves every register holds NULL, so the three
registers hold at most two DATA waves at a time, and the producer can present
a DATA wave before the output has completed the one before.

1.2 Reset
---------

The C-elements start in an unknown state, and a pipeline that starts with a
part of a DATA wave in a register can hang. rst is therefore ORed into every
completion by a further ucTH12 ahead of the ko inverter, so every request is
low while rst is high. With the inputs NULL and ki low, every register, and
then every completion, falls to 0. When rst falls, every ko rises and the
pipeline asks for DATA. When the blocks before and after this one take the
same rst, the inputs are NULL, because the registers of the block before are,
and ki is low, because the ko of every block after is low during the reset.
rst is buffered once (u_rst).

1.3 Hit latches
---------------

The hits of 16 pixels are held in ucHITLAT cells and read out on h, as in
the core block. clr runs past every latch, so each group of eight latches
has its own ucBUF_X2 (u_clr0, u_clr1). The latches take no part in the
handshake.

A hit cannot be brought into the DATA waves with the library's cells. A hit
arrives at any time, and a DATA wave must hold its rails until it is
acknowledged, so the moment at which the latch is sampled into a wave must be
decided against the hit by a mutual-exclusion element. The library has none,
and without it a hit that comes while a DATA wave is held would change a rail
of that wave or be sampled at the edge of a transition.

1.4 Cells and ports
-------------------

The netlist names 193 instances of the cells listed below. The hi and lo
ports are driven by the ties, as in the core block, so that the block uses
every cell of the library that is drawn.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Cell
     - Count
     - Use
   * - ucC2
     - 99
     - 96 rail registers (u_reg<s>_<bit>_t, _f) and the three completion
       joins (u_done<s>)
   * - ucTH12
     - 51
     - 48 ORs of the rails of a bit (u_or<s>_<bit>) and the three ORs with
       the reset (u_hold<s>)
   * - ucEMC8_CC
     - 3
     - u_low<s>, completion of bits 0 to 7
   * - ucEMC8_SA
     - 3
     - u_high<s>, completion of bits 8 to 15
   * - ucINV_X1
     - 3
     - u_ko<s>, drives ko<s>
   * - ucBUF_X2
     - 15
     - 12 request buffers (u_req<s>_<n>), u_rst, u_clr0 and u_clr1
   * - ucTH44
     - 1
     - u_join, the join of ki[0] to ki[3]
   * - ucHITLAT
     - 16
     - u_hit0 to u_hit15
   * - ucTIEHI, ucTIELO
     - 1 each
     - They drive the ports hi and lo.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - a_t[15:0], a_f[15:0]
     - in
     - input rails, NULL when both rails of a bit are low
   * - ko
     - out
     - completion of register 1, high asks for DATA and low for NULL
   * - y_t[15:0], y_f[15:0]
     - out
     - output rails, the outputs of register 3
   * - ki[3:0]
     - in
     - requests of the four next stages, high asks for DATA
   * - rst
     - in
     - reset, high holds every request low
   * - hit[15:0], clr, h[15:0]
     - in, in, out
     - pixel hits, clear of the latches, latched hits
   * - hi, lo
     - out
     - fixed levels

2. Floorplan and flow
=====================

block/library/config.mk gives the netlist to the flow as
SYNTH_NETLIST_FILES, so Yosys does not synthesise it. The flow settings
that keep the netlist as written are those of the core block: no
timing-driven placement and no timing repair (SKIP_BUFFER_REMOVAL,
SKIP_PIN_SWAP, SKIP_CTS_REPAIR_TIMING and SKIP_INCREMENTAL_REPAIR), and the
seed is fixed with OR_SEED = 1. The constraints (block/library/constraint.sdc)
time the block from port to port with a virtual clock of 2 ns. The flow runs
into build/block, where its results are under the nickname library.

The floorplan step of the flow also runs a setup repair, and no SKIP setting
turns it off. ucEMC8_SA and ucEMC8_CC have the same function in the Liberty
and no footprint attribute. In the run of ``make block WORKERS=2`` at commit
9b3ccc0 the repair sized u_high1 up from ucEMC8_SA to ucEMC8_CC on a path of
the virtual clock, and the routed block held two ucEMC8_SA and four
ucEMC8_CC. block/library/keep_netlist.tcl therefore marks every instance of
the netlist dont_touch ahead of the floorplan (PRE_FLOORPLAN_TCL), and
block/library/release_netlist.tcl clears the mark at its end
(POST_FLOORPLAN_TCL), because buffer_ports refuses a port whose driver or
load is marked. With the mark, the repair resizes nothing and the ties are
not replaced, so they keep their names u_hi and u_lo. The core block has no
such mark, and its floorplan repair finds no violating endpoint.

After the flow has routed a block, ``make block`` runs block/kept.py on the
netlist that the flow reads (SYNTH_NETLIST_FILES) and on the final DEF
(6_final.def under RESULTS_DIR), and stops with an error when the check
fails. The check fails when an instance of the netlist is missing from the
DEF, has another cell there or is not placed, and prints one line for each.
Instances that the flow adds (port buffers, taps, fillers) pass as additions
only. A tie of the netlist that the flow has replaced passes when every load
of its net in the netlist (instance pins and the port) sits on a net of the
DEF that an added tie of the same cell drives from its output pin, as the
flow's tie repair leaves it. A missing file, a line of the DEF's COMPONENTS
or NETS section or of the netlist that cannot be parsed, a section whose
count differs from its header, an empty COMPONENTS section and a netlist
without instances are failures. The check prints the number of instances
that it compared.

The check was run on the flow's own swap once. With the hold removed on the
command line (``make block WORKERS=2 PRE_FLOORPLAN_TCL= POST_FLOORPLAN_TCL=``
at commit 95fab01), the floorplan's repair resized one instance again
("Resized 1 instances: 1 up") and replaced both ties, and ``make block``
failed with the lines below.

.. code-block:: text

   kept: u_high1 is a ucEMC8_SA in the netlist and a ucEMC8_CC in the DEF (line 910)
   kept: tie u_hi (ucTIEHI) was replaced by the flow's library_block_1
   kept: tie u_lo (ucTIELO) was replaced by the flow's library_block
   kept: FAIL with 1 problem, 193 instances of library_block compared: 190 kept,
         2 ties replaced, 863 added (101 ucBUF_X2, 722 ucFILL, 38 ucTAP, 1 ucTIEHI, 1 ucTIELO)

The die is 96.00 x 95.76 um, and the core is 86.40 x 85.68 um at
(4.80, 5.04): 17 rows of 180 ucSlice sites, 3060 sites in all. The size was
taken from the sites of the cells in the table below, at the widths of
their committed LEF.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Cells
     - Count
     - Sites each
     - Sites
   * - ucC2
     - 99
     - 9
     - 891
   * - ucTH12
     - 51
     - 6
     - 306
   * - ucEMC8_CC
     - 3
     - 22
     - 66
   * - ucEMC8_SA
     - 3
     - 23
     - 69
   * - ucINV_X1
     - 3
     - 4
     - 12
   * - ucBUF_X2
     - 15
     - 6
     - 90
   * - ucTH44
     - 1
     - 13
     - 13
   * - ucHITLAT
     - 16
     - 15
     - 240
   * - ucTIEHI, ucTIELO
     - 2
     - 4
     - 8
   * - Netlist
     - 193
     -
     - 1695

The netlist fills 55 % of the core. The flow adds a ucBUF_X2 on every input
port but rst and clr, which drive buffers alone (52), and on every output
port but hi and lo (49), as it did for the ports of the core block, and 38
taps. Placement then fills 2339 sites, or 76 % (section 4).

3. The block testbench
======================

The library block runs on the testbench of the core block,
tests/block/tb_block.v, compiled with LIBRARY_BLOCK defined
(tests/test_library_block.py). The testbench, its producer, consumers,
read-out and checks are described in the core block document (Core block,
section 3). This section gives what differs.

3.1 Stimulus
------------

The testbench first holds rst and clr high with every rail and request low,
and checks that every register is NULL, that ko is low and that the latches
are low. It then lowers rst and starts the producer, four consumers and the
read-out. The parameters that differ from those of the core block are listed
below. With them, the pipeline both drains, when the producer is the slower
side, and fills, when a consumer lags.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 60

   * - Parameter
     - Core
     - Library
     - Use
   * - WAVES
     - 256
     - 400
     - DATA waves, so that the read-outs reach 200
   * - GAP
     - 0.5 ns
     - 0.1 ns
     - longest gap between two input rails
   * - LATE
     - 0
     - 2 ns
     - In every half wave one input bit, drawn at random, moves 2 ns after
       the others, so that a completion that leaves a bit out answers
       before that bit has arrived.
   * - LAGGARDS
     - 12
     - 8
     - Each half wave draws one of 8, and only the first four stand for a
       consumer, so a consumer lags in half of the half waves.

3.2 Checks
----------

The checks of the core block are made at every register, with the stage
before it in place of the input. A rail of register s rises only in the
register's DATA half wave, only while the stage before it holds that wave
and the same rail, and only while the register's request is high (ko<s+1>,
or every ki for register 3). Falls mirror this. A complete DATA wave of every
register must equal the value presented in that wave, in order. Every
completion is checked at its register: ko<s> falls only while register s
holds a complete DATA wave and rises only while it is NULL. The check of ko
against the input, the read-out checks and the hang bound are those of the
core block.

The test passes under the requirements of the core block, with these
changes: all 16 latches and all 4 requests must count, all 32 output rails
must rise at least once, each of the 16 bits must be the late one at least
once, and at least 100 DATA waves must be taken in while the output has not
yet completed the wave before (ahead). The last shows that the registers
hold two waves at once. For the core block, whose ko follows the joined
request, ahead is 0, and values counts the values of bits 3 to 0.

The waves ahead and the late bits are counted again in Python from a trace
of each DATA edge of the producer, each late bit and each DATA wave
completed at the output (TRACE = 1), with the hit counts as in the core
block.

3.3 Planted faults
------------------

Six planted faults (tests/faults) are applied with ``patch -p1`` to a copy
of the netlist, and each must make the testbench fail. A seventh,
hitlat_set_dominant, is the model fault of the core block.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Fault
     - Change, and what must be reported
   * - library_block_bit_left_out
     - I4 of u_high2 takes bit 10 in place of bit 11. "ko2 fell while
       register 2 is not a complete DATA wave".
   * - library_block_request_of_register_3
     - Register 2 takes the joined ki in place of ko3, so registers 2 and 3
       move together. No check of a rail fails, and ahead falls below 100.
   * - library_block_own_completion
     - Register 2 takes its own ko2 as its request. A rail of register 2
       rises while ko3 is low or falls while it is high.
   * - library_block_request_left_out
     - ki2 drives C and D of u_join. An output rail rises while ki3 is low
       or falls while it is high.
   * - library_block_reset_left_out
     - lo replaces rst on u_hold3. A register does not come out of reset
       as NULL.
   * - library_block_hit_clear_cut
     - RST of u_hit12 is tied to lo. "latched hits ... are not cleared while
       clr is high".

4. Result
=========

The figures of this section come from one run of ``make block WORKERS=2`` on
the tree of commit 2735d81, with the LEF and GDS built from its cells and
its committed Liberty, followed by ``signoff run signoff/ucslice.toml --only
routed``. Counts are read from the flow's logs and reports under
build/block, from the COMPONENTS and ROW sections of
build/block/results/ihp-sg13g2/library/base/6_final.def and from
build/signoff/ucslice/report.json.

4.1 Placed and routed block
---------------------------

The placed and routed block is summarised below.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Quantity
     - Value
   * - Die
     - 96.00 x 95.76 um
   * - Core
     - 86.40 x 85.68 um at (4.80, 5.04): 17 rows of 180 ucSlice sites,
       rows alternately flipped (N, FS)
   * - Instances in the netlist
     - 193
   * - Instances after routing
     - 1053: 116 ucBUF_X2, 99 ucC2, 51 ucTH12, 3 ucEMC8_CC, 3 ucEMC8_SA,
       16 ucHITLAT, 3 ucINV_X1, 1 ucTH44, 1 ucTIEHI, 1 ucTIELO, 38 ucTAP
       and 721 ucFILL
   * - Added by the flow
     - 52 ucBUF_X2 input and 49 output buffers (buffer_ports), 38 ucTAP
       (tapcell) and 721 ucFILL (filler_placement). The floorplan's setup
       repair resized nothing, repair_design resized nothing and inserted no
       buffer, and the ties were not replaced.
   * - Utilisation
     - 55 % after floorplan (4101 um2), 57 % with the taps (4192 um2), 76 %
       after placement with the port buffers (5659 um2, 2339 sites) and
       100 % after filling (7403 um2)
   * - Sites
     - 3060. The 2339 sites of logic cells and taps and the 721 fillers
       fill them all. Each of the 17 rows of the final DEF is covered from
       end to end with no gap or overlap, and every cell has the
       orientation of its row (design review DR-1).
   * - Nets
     - 348 signal nets, with VDD and VSS as special nets
   * - Global route
     - No overflow on any layer (5_1_grt.log)
   * - Detailed route
     - 30 violations after iteration 0, 10 after iteration 1, 7 after
       iteration 2 and 0 after iteration 3 (5_2_route.log, DRT-0199).
       Antennas: 0 net and 0 pin violations.
   * - Timing (tt, virtual clock)
     - Worst slack -1.11 ns and total negative slack -34.13 ns
       (6_finish.rpt), on the path from rst through u_rst, u_hold2, u_ko2,
       u_req1_0, the false rail of bit 0 in registers 1 to 3, u_or3_0,
       u_low3, u_done3, u_hold3, u_ko3, u_req2_1, the true rail of bit 7
       in registers 2 and 3 and output99 to y_t[7] (2.71 ns arrival).
       Section 5 gives the reason it has no meaning.
   * - Sign-off, routed
     - 14 of 20 items pass in 10 s. lvs "2203 devices match",
       drc/KLayout "no violation", and uses/ucBUF_X2, ucC2, ucEMC8_CC,
       ucEMC8_SA, ucFILL, ucHITLAT, ucINV_X1, ucTAP, ucTH12, ucTH44,
       ucTIEHI and ucTIELO "as now drawn". routed_instances = 1053.
   * - Flow run time
     - ``make block WORKERS=2`` took 93 s for both blocks, with the
       platform copy and block/kept.py. The flow's step tables add up to
       12 s for the core block and 28 s for the library block. Global
       routing (11 s) and detailed routing (14 s) take most of the library
       block's steps.

The six items that fail are those of the cells of the configuration that
are not drawn yet, each reported as "layout of CELL: there is no file
build/gds/CELL.gds". Their keys are ucslice:routed:ucCNTB,
ucslice:routed:ucEMC16_CC, ucslice:routed:ucEMC32_CC,
ucslice:routed:ucREG16, ucslice:routed:ucTH23 and ucslice:routed:ucTH34.
They stay open until those cells are drawn and the block uses them.

The device count agrees with the schematics. 116 ucBUF_X2 of 6 devices,
99 ucC2 of 8, 51 ucTH12 of 6, 3 ucEMC8_CC of 24, 3 ucEMC8_SA of 25,
16 ucHITLAT of 15, ucTH44 of 12, 3 ucINV_X1 and two ties of 2 each give
2203. The placed area agrees with the sites, because 2339 sites of
0.48 x 5.04 um are 5659 um2, which is 76 % of the core's 7403 um2. The
utilisation after placement is above the bar of 70 %.

Every instance of the netlist was found in the final DEF of this run under
its own name and with its own cell. For this run the comparison was made
once, by a script that is not part of the project. In the later run of
``make block WORKERS=2`` at commit 95fab01, block/kept.py (section 2) compared
the 193 instances of the netlist with the final DEF and passed, with 193 kept
under their own name and cell, no tie replaced and 860 instances added
(101 ucBUF_X2, 721 ucFILL and 38 ucTAP), the counts of the table above.

The routed item runs the kit's KLayout deck, with its extra rules, on the
block's flattened GDS, and compares the block with the cells' CDL after
extraction by Magic and Netgen. It does not check timing, antennas or
density. The flow's own DRC (``make drc``) and its ``make lvs`` were not
run.

4.2 Testbench
-------------

The testbench figures come from ``PYTHONPATH=. $PYTHON_EXE -m pytest -q
tests/test_library_block.py tests/test_block.py tests/test_kept.py -p
no:cacheprovider`` at commit 2735d81 (149 passed, 1 xfailed, 9.4 s) and
from the clean run as the test runs it. The xfail is the core block's
core_stage_register_on_ki0 (Core block, section 5). The netlist is that of
commit 2735d81 and the cell models those of verilog/ at that commit, whose
delays come from the committed Liberty at tt.

.. list-table::
   :header-rows: 1
   :widths: 44 18 38

   * - Figure
     - Value
     - Required
   * - DATA and NULL waves
     - 400 and 400
     - 400 each, at least 200
   * - Errors, hangs
     - 0, 0
     - 0, 0
   * - DATA waves taken in ahead of the output
     - 202
     - at least 100
   * - Values of bits 3 to 0 presented
     - 16
     - 16
   * - Output rails that rose
     - 32
     - 32
   * - Bits that came late
     - 16
     - 16
   * - Requests last to rise, last to fall
     - 4, 4
     - 4, 4
   * - Longest time between output waves
     - 10.535 ns
     - under 100 ns
   * - Longest reply to the last request
     - 1.128 ns
     - under 6 ns
   * - Read-outs
     - 244
     - at least 200
   * - Latches read high
     - 16
     - 16
   * - Hits read out
     - 3165
     - at least 100
   * - Pulses in the clear, pulses across the release
     - 1288, 984
     - at least 100 each
   * - Hits during a DATA wave
     - 2798
     - at least 100

In the same pytest run the waves ahead, the late bits and the hit counts
were counted again from the trace and agreed with the testbench's own
(test_counts_replayed_from_the_trace), and the run hung with the hang bound
1 ps below the longest time between waves and passed with it 1 ps above
(test_wave_bound_just_past_the_longest_wave). Each of the six planted
faults of section 3.3 and hitlat_set_dominant made the run fail with the
message listed there. With library_block_request_of_register_3, no check
of a rail failed and 0 DATA waves were taken in ahead.

5. Weaknesses
=============

- The testbench runs the tt delays of the committed models only, with one
  seed (1), as for the core block. It shows the handshake and the logic of
  the netlist, not its timing at other corners or with the routed
  parasitics.
- A register that takes the request of the next register in place of that
  register's completion is caught by the count of waves ahead (0 against a
  floor of 100), which is a floor on a count of one seeded run, not by a
  check of a single event.
- The flow's timing uses a virtual clock of 2 ns. Its paths run through
  several handshake events, for example from rst through a completion into
  the registers of the next stage, and have no meaning for the pipeline's
  cycle time. Nothing in the flow acts on them.
- block/kept.py compares the names, cells and placement of the instances,
  not their connections. A net that the flow rewires without removing or
  resizing an instance passes it, and the routed item's lvs compares the
  layout with the flow's own netlist, so it passes there too. The check
  limits neither the number nor the cells of the instances the flow adds, so
  a buffer that the flow inserts into a net of the netlist passes as well.
- keep_netlist.tcl holds the instances through the floorplan only. The
  repair_design of the resize step runs after the mark is cleared. In the
  run above it changed nothing, and a resize there would now fail
  ``make block`` through block/kept.py.
