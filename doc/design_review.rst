.. ============================================================================
.. design_review.rst : review findings of the ucslice plan
.. ============================================================================

=============
Design review
=============

1. Findings of the first review
===============================

The findings below were made on the plan before any cell was drawn. Each
row gives the failing case, its severity, the fix taken into the plan and
the test or run that covers it. A row whose test is not written yet names the
issue or the part of the order of work that builds it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A one-site filler with open rings puts its two edge bars 0.12 apart
       (Act.b 0.21) and leaves a pSD notch and hole. Two cells one empty site
       apart leave the same notch.
     - high
     - Cells with devices are at least two sites wide. One-site cells draw
       each ring region as one solid tap shape with pSD 0.03 beyond. Every
       gap in a placed row is filled with ucFILL.
     - ``signoff run signoff/core.toml``: drc and abutment on ucFILL, ucTAP
       and ucINV_X1 in every pair and flip. Unit tests
       ``test_one_site_ring_regions_are_solid`` and
       ``test_one_site_cell_with_open_rings_is_refused`` in
       tests/test_draw.py. Routed item of signoff/core.toml on the core
       block: 169 ucFILL fill every gap of its 9 rows, and the kit's deck
       finds no violation (doc/core_block.rst). The library block is not
       yet built (part 8 of the order of work).
   * - DR-2
     - One Liberty per corner names cells that a configuration does not list,
       and cells that the flow inserts into a block have no subcircuit there.
     - high
     - The core configuration holds the step-1 support cells (ucTAP, ucFILL,
       ucTIEHI, ucTIELO, ucBUF_X2) with the central cells. Liberty is built
       per cell, each file a whole library, and every cell the flow inserts
       belongs to the configuration that judges the block.
     - Each corner of signoff/core.toml and signoff/ucslice.toml names the
       per-cell files of its drawn cells with logic (build/lib/CORNER/NAME.lib),
       and the liberty and arcs checks pass on them. The core block's flow
       inserts only ucBUF_X2, ucTIEHI, ucTIELO, ucTAP and ucFILL, and the
       routed item's lvs passes with 458 devices (doc/core_block.rst).
   * - DR-3
     - GDS is not committed, so a fault patch to a layout script left the
       copied GDS unchanged and the named check errored instead of failing.
     - high
     - Every fault entry has ``build = "make gds"``, and make check-hardening
       depends on the GDS.
     - The faults open_ring, zb_cut (twice: by logic and by
       emc8cc_sequence_errors), weak_write (twice: by emc8cc_reset and by
       emc8cc_reset_5sigma), strong_c2_keeper and strong_th44_keeper in both
       configurations, each with ``build = "make gds"`` and reported caught
       by the faults check. Their patches change a schematic and the layout
       follows. ``test_fault_layout_is_drawn`` in tests/test_faults.py draws
       each of these layouts, so that a layout script that refuses a fault
       fails make test rather than the build of the fault.
   * - DR-4
     - The characterisation budget assumed one ngspice process per table
       point, which does not fit the CI time.
     - high
     - One ngspice process serves a whole arc, loading the models once and
       looping over the points from .ic states. The table size is fixed from
       a measured time per point.
     - doc/budget.rst: ``make budget`` at ss with the pool full gave 2.12 s
       a transient on the EMC16 schematic (two arcs each) and 0.12 s on
       ucBUF_X2; ``make lib`` took 5.9 s. Phase 1 is projected at 6.5
       minutes for two corners on 8 cores, phase 2 over the budget (listed
       in signoff/pending as plan:budget:phase2).
   * - DR-5
     - Uniform random input vectors almost never make 16 inputs agree, so a
       C-element with no set path passes a random proof.
     - medium
     - Random sequences are NCL waves with random order and withdrawals.
       Proofs and benches count sets and resets, and locked rows hold a floor
       on each.
     - ucC2: the Icarus proof in tests/test_proof.py (make test) prints
       and bounds sets and resets (2 and 2 over tests/cases/c2_sequence.txt),
       and the bench c2_sequence on the extracted netlist met the locked rows
       at tt and ss in ``signoff run signoff/core.toml`` (0 errors, 17 steps,
       2 sets, 2 resets). ucEMC8_CC: tests/cases/emc8cc_sequence.txt holds
       NCL waves of 2,100 steps with 82 sets and 81 resets, run by the Icarus
       proof and by the bench emc8cc_sequence on the extracted netlist. The
       sequences of ucEMC16_CC and ucEMC32_CC come with those cells (parts
       9 and 13) and stand in signoff/pending.
   * - DR-6
     - With the feedback inverter weakened as a whole, even the narrowest
       write nMOS still resets Z at ss and -40 C, so the weak_write fault has
       no width that loses.
     - medium
     - The feedback nMOS and pMOS are sized apart, the feedback pMOS stays at
       least 0.50/0.13, and a schematic sweep records the losing width and
       the margins before the cell is drawn.
     - benches/emc8_sweep.py and doc/emc8cc_sizing.rst: at ss and -40 C
       the write nMOS loses the reset contest at 0.22 um and wins at
       0.25 um against the feedback pMOS of 0.50/0.13. The feedback nMOS is
       drawn at 0.30 um, because with 5 sigma of mismatch the set at fs and
       -40 C is lost from 0.35 um; at 0.30 um it takes 0.310 ns at 0 sigma
       and 0.781 ns at 5 sigma on the schematic. The fault weak_write
       narrows the write nMOS to 0.22 um and is caught by emc8cc_reset and
       emc8cc_reset_5sigma.
   * - DR-7
     - Storage-node Activ 0.39 from a cell edge puts two abutted storage
       nodes 0.78 apart, under the 1.00 rule, while a per-cell spacing check
       passes.
     - medium
     - Storage-node Activ keeps storage_node_edge_um (0.50) from the left
       and right edges, measured by make check-hardening.
     - tests/test_hardening.py: ``test_storage_node_near_edge_dr7`` (a
       storage node 0.45 from the edge fails) and
       ``test_storage_edge_just_under_limit_fails`` (0.49 from the left and
       from the right edge both fail).
   * - DR-8
     - Unguarded variants drawn without any ring have no substrate or well
       tie, so extraction stops on the mismatch.
     - medium
     - Unguarded variants keep the rail strips and their contacts and drop
       only the middle strips and the edge bars.
     - Not yet built (part 11 of the order of work, signoff/unguarded.toml).
   * - DR-9
     - A Liberty of a corner that CI does not build goes stale once
       committed.
     - medium
     - Only the tt and ss Liberty files are committed. The other corners are
       built by make corners and shipped with a release.
     - The rebuilt check of both configurations compares lib/ucslice_tt.lib
       and lib/ucslice_ss.lib with the files that make lib builds, and no
       other Liberty is committed.

2. Cases from the second review
===============================

The second review read the plan and the specification without simulating.
Each case that holds for the plan is entered below with the rule that the
part takes. A case whose part is not built yet also stands in
signoff/pending, so that it cannot be forgotten when the part is drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Case
     - Rule for the part
     - Status
   * - R2-1
     - In ucEMC8_CC a heavily loaded ZN keeps the full-strength feedback pMOS
       on after the write nMOS has pulled Z low. If the receiver of Z answers
       fast enough to turn the write nMOS off, Z returns to 1 with mixed
       inputs. The write bench loads only Z, so no row sees it.
     - Liberty of every CC gate gives a max_capacitance on ZN. A bench per
       CC gate loads ZN to that limit, keeps Z light and changes the next
       input as soon as Z crosses half supply, at every corner.
     - ucEMC8_CC: the bench emc8cc_zn_load (ucslice.znload) loads ZN with
       the Liberty's max_capacitance and Z with an extracted ucINV_X1 input,
       and withdraws one input a receiver delay after Z crosses half supply.
       Its rows emc8cc_zn_set, emc8cc_zn_reset, emc8cc_zn_set_hold and
       emc8cc_zn_reset_hold run at tt and ss, -40 C and 125 C, in both
       configurations. ``python -m ucslice.znload --search`` sets
       max_capacitance to the largest load that holds at every corner:
       7 fF at first, 5 fF since ucINV_X1's input was rewired (run at
       69c39c6). The later CC gates stand in
       signoff/pending as plan:bench:zn_load.
   * - R2-2
     - The write contests are sized at process corners only. A cell whose
       write pMOS is weak and whose feedback nMOS is strong by local mismatch
       can lose the set contest at fs and -40 C, and a pixel array repeats
       the cell often enough for that to happen. The reset contest at sf and
       the feedback inverters of ucC2 and ucTH44 have the same gap.
     - Every contest is won at sf_cold and fs_cold with a fixed
       worst-direction mismatch of 5 sigma from the kit's mismatch models,
       in the sizing sweep and on the extracted cell.
     - ucC2: the bench c2_contest on the extracted netlist, rows c2_set and
       c2_reset (at most 1.0 ns) at tt and ss, -40 C and 125 C, in both
       sign-off runs; slowest 0.557 ns (reset, ss, -40 C). sf and fs at
       -40 C were run outside sign-off with the bench's standalone mode
       (0.444 ns set at sf, 0.503 ns reset at fs, doc/c2_contest.rst), because
       the configurations hold no such corner. ucTH44: the bench
       th44_contest, rows th44_set and th44_reset (at most 1.0 ns) at the
       same corners; slowest 0.691 ns (reset, ss, -40 C). ucEMC8_CC: the
       bench emc8cc_contest, rows emc8cc_set_5sigma and emc8cc_reset_5sigma
       (at most 2.0 ns) at the same corners, which settled the feedback nMOS
       at 0.30 um (doc/emc8cc_sizing.rst, section 4.3); standalone on the
       extracted cell at -40 C it gave 0.533 / 0.691 ns (set / reset) at sf
       and 0.920 / 0.636 ns at fs. sf and fs are not judged in sign-off
       until signoff/corners.toml exists (part 12), listed in
       signoff/pending.
   * - R2-3
     - The characteriser measures delay and slew only. A HIT pulse too short
       to set ucHITLAT, or RESET_B of ucCNTB released just before a rising
       CLK, is reported by neither timing analysis nor simulation.
     - Minimum pulse widths for HIT, RST, CLK and RESET_B, and recovery and
       removal of RESET_B against CLK, are characterised and written into
       Liberty and the Verilog timing checks.
     - ucHITLAT: its Liberty at tt and ss holds min_pulse_width groups on
       HIT and RST and recovery_falling and removal_falling of RST against
       HIT, and its Verilog the matching $width, $recovery and $removal
       checks. Sign-off's arcs check simulates each at one grid point and
       30 % short of it; at 174c8a1 all eight items pass (HIT 127.9 ps at
       ss, disturbed at 89.5 ps). The pulse contest rows hitlat_set and
       hitlat_reset apply the stated widths with every device 5 sigma
       against the write (ucHITLAT pulse contests, section 5). ucCNTB's part stands in
       signoff/pending as plan:review:R2-3 (part 10).
   * - R2-4
     - 230 arcs at two corners with 25 points each are 11,500 transients.
       At 1.03 s each (the EMC8 transient less the inverter's start-up),
       1.28 times slower with eight at once, on 8 cores, that is about
       32 minutes against the 10 planned, and the check on it came only with
       ucEMC16_CC.
     - The characterisation issue times an EMC16 schematic with estimated
       parasitics and changes the method (for example Z and ZN measured in
       one transient) until the budget holds.
     - Measured (doc/budget.rst). Z and ZN of an input are measured in one
       transient, which halved the number of EMC16 processes. Phase 1
       fits; phase 2 does not, and stands in signoff/pending as
       plan:budget:phase2.
   * - R2-5
     - The hardening check of the plan leaves out the storage-node edge rule,
       so a storage node 0.39 from the edge passes all four listed checks
       and abuts its mirror image 0.78 apart.
     - make check-hardening measures storage_edge on the left and the right
       edge of every cell.
     - Fixed: the check has the rule storage_edge, and
       ``test_storage_edge_just_under_limit_fails`` in tests/test_hardening.py
       places a storage node 0.49 from each side in turn. Both cases fail.
       On a library cell it first ran on ucC2: make check-hardening prints
       storage_edge X 1.375 (left) and 2.100 (right), Z 3.325 and 0.655, and
       storage_spacing X-Z 1.540 outside and 1.105 inside the NWell.

3. Findings of the review of the work orders
============================================

The findings below are those of the design review of the plan, section
"Review of the work orders after the first central cells", on the orders
for the ucEMC8_CC finish, ucHITLAT with the core sign-off, and ucEMC8_SA with
ucTH12 and the library block. Each row gives the failing case, its severity,
the fix taken into the orders and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - Choosing the EMC resistors for speed alone allows the least length,
       whose mixed current is several times the drawn gate's, and a strong
       MRN lets seven nMOS pull X down against the one input pMOS at 0, so
       the write pMOS can start a false set at fs and -40 C.
     - high
     - A ceiling on the mixed current at ff, 1.32 V and -40 C is stated
       before the sweep. A point is usable only if, with seven inputs
       against one in both states, Z moves by less than 10 % of the supply
       at sf and fs at -40 C and tt and ss at 150 C. The longest usable
       resistors that meet the speed goal are drawn.
     - The resistor study of benches/emc8_sweep.py (doc/emc8cc_sizing.rst,
       section 3): the ceiling of 80 uA was committed at 521afcc before the
       first run, 20 of 49 points are usable, Z moves 1.2 % at most, and
       the extracted study draws MRN 0.15/0.70 and MRP 0.15/0.25. Tests in
       tests/test_sweep.py put the current and the move just past each
       limit, and a wide MRN (1.00/0.13) breaks the hold at fs and -40 C.
   * - R3-2
     - The fault-score survivor (ucTH44 with its keeper at L 1.12) listed
       under a core key would hold the core sign-off open, and a study that
       gates nothing cannot catch it.
     - high
     - The survivor is listed under the project's own key until a binding
       check catches it; the critical-charge study catches it only with a
       binding floor per storage node.
     - signoff/pending row plan:score:th44_weak_keeper. The critical-charge
       study is not built yet (part 11 of the order of work).
   * - R3-3
     - A ZN-load bench that only times the set and reset cannot fail on the
       hazard a slow ZN creates: while ZN is still high after a set, the
       feedback nMOS pulls Z down and a fast next stage may already
       withdraw an input, so Z can reset with seven inputs still at 1.
     - medium
     - The bench withdraws one input one ucINV_X1 delay after Z crosses half
       supply (and raises one after a reset). Its rows fail if Z moves back,
       and max_capacitance is the largest ZN load that passes at every
       corner.
     - Bench emc8cc_zn_load with the hold rows emc8cc_zn_set_hold and
       emc8cc_zn_reset_hold (at most 10 %) in both configurations. The
       search at 69c39c6, with the rewired ucINV_X1 as the receiver, finds
       Z thrown back by 13.5 % from 6 fF on ZN (ss at 125 C) and by 9.5 %
       at 5 fF, so ZN takes 5 fF. With the first ucINV_X1 drawing it took
       7 fF. tests/test_znload.py plants 1 pF on
       ZN inside a copy of the schematic (tests/faults/emc8cc_zn_heavy.patch),
       which fails both hold figures.
   * - R3-4
     - ucTH12 placed in both configurations adds a routed use row to the
       core, whose block has no ucTH12, so the core could not reach SIGNOFF
       PASS.
     - medium
     - ucTH12 goes into signoff/ucslice.toml only.
     - Met: ucTH12 is in the cells and Liberty lists of signoff/ucslice.toml
       and in neither list of signoff/core.toml. ``signoff run
       signoff/ucslice.toml --only
       drc,lvs,pex,lef,abutment,original,rebuilt,logic,liberty,arcs`` on the
       tree of commit b8c7d20 passed all 54 items that name ucTH12. The
       library block uses 51 ucTH12, and the routed item of ``signoff run
       signoff/ucslice.toml`` at 6d98557 passed uses/ucTH12. After ``make
       block``, which routes the core block and the library block, ``signoff
       run signoff/core.toml -j 3`` on the tree of commit 2735d81 ended
       SIGNOFF PASS (14 passed, goals not applicable, 2 min 40 s), with the
       routed item's 12 items passing and no use row of ucTH12 in it.
   * - R3-5
     - A 'tool:' row left open keeps the core at SIGNOFF OPEN while the
       ucHITLAT order asked for PASS.
     - medium
     - The core may end OPEN with 'tool:' rows alone, named in the closing
       note; the smallest own check stands in.
     - Met without a 'tool:' row: with ucHITLAT drawn, signoff/pending
       holds no core row, and ``signoff run signoff/core.toml`` on the tree
       of commit 174c8a1 ended SIGNOFF PASS (14 checks passed, goals not
       applicable). .ci/run runs it on every build.
