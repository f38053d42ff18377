# ucslice

ucslice is a hardened standard-cell library for IHP SG13G2. It is made for a clockless pixel-column read-out of a tracking chip, so its central cells are Muller C-elements: the EMC THmm gate and the staged semi-static TH44 of "EMC: Efficient Muller C-Element Implementation for High Bit-width Asynchronous Applications". Every cell is drawn on one 12-track template (0.48 um sites, 5.04 um rows) in which each nMOS zone sits in a closed p+ ring tied to VSS and each pMOS zone in a closed n+ ring tied to VDD. The cells use the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos and must work from -40 C to 125 C.

## 1. Set-up

The library needs the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module, GNU Make, ngspice, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) with OpenROAD, Yosys and KLayout, and the machine's `signoff` command, which is the project's sign-off tool. Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failing items, each of them listed in signoff/pending.

The two commands are:

    make         # builds the layouts and views, runs the hardening check, routes the core and library blocks and runs sign-off
    make test    # runs the unit tests

Other targets build single views: `make gds lef`, `make extract` (`signoff extract` of every cell into build/extracted), `make lib` (Liberty at tt and ss from the extracted netlists, per cell in build/lib/CORNER and merged in build/lib/ucslice_CORNER.lib), `make verilog`, and `make views`, which copies the built LEF, Liberty and Verilog over the committed ones. `make budget` times the characteriser (Characterisation budget). `make kit-compare` sets ucINV_X1, ucBUF_X2, ucHITLAT and ucTH12 beside their kit cells, both extracted, and fails when the inverter's or the buffer's input capacitance is more than 1.15 times the kit cell's (Comparison with the kit cells). `make platform` writes a run-time copy of the kit's ihp-sg13g2 platform with the library's cells into build/platform, and `make block` places and routes the core block and then the library block with it into build/block (Core block and Library block). After each block, block/kept.py compares the final DEF with the block's netlist, and `make block` fails when an instance of the netlist is missing or has another cell.

`.ci/run` installs what the build uses and runs both.

## 2. Contents

The repository is laid out as follows.

| Path | Contents |
|---|---|
| tech/rules.toml | the rule table: kit layers and rules, hardening rules and the cell template |
| cells/ | the hand-written CDL schematic and the layout script of each cell |
| tech/characterise.toml | table axes, thresholds and simulation settings of the characteriser |
| ucslice/ | drawing primitives, the template, the LEF writer, the characteriser, the Liberty reader, the Verilog writer and the hardening check |
| lef/, lib/, verilog/ | committed views (LEF, Liberty at tt and ss, Verilog); `make views` copies rebuilt ones over them |
| block/ | the netlist, constraints and flow settings of the core block (block/core) and of the library block with the generator of its netlist (block/library), the platform settings copied into build/platform (block/platform), and the check of the routed blocks' instances (block/kept.py) |
| benches/ | ngspice decks of the project's benches, and the EMC16 schematic for the budget |
| signoff/ | sign-off configurations, copies of the locked limits and the pending list |
| tests/ | unit tests, test cases (tests/cases) and planted faults (tests/faults) |
| doc/ | design review table, characterisation budget, the core and library blocks, sizing studies, the kit comparison, datasheets |

## 3. Cells

The cells drawn so far are listed below with their size.

| Cell | Function | Sites | Size (um) |
|---|---|---|---|
| ucINV_X1 | inverter, nMOS 0.74/0.13, pMOS 1.12/0.13 | 4 | 1.92 x 5.04 |
| ucTIEHI | constant 1, pMOS 1.12/0.13 held on by a diode-connected nMOS 0.30/0.13 | 4 | 1.92 x 5.04 |
| ucTIELO | constant 0, nMOS 0.74/0.13 held on by a diode-connected pMOS 0.30/0.13 | 4 | 1.92 x 5.04 |
| ucBUF_X2 | buffer, inverter stage of ucINV_X1 size driving two such fingers in parallel | 6 | 2.88 x 5.04 |
| ucC2 | two-input C-element: stacks 0.74 (n) and 1.12 (p) on the inner node X, output inverter of ucINV_X1 size, feedback inverter nMOS 0.30/1.00 and pMOS 0.30/0.13 | 9 | 4.32 x 5.04 |
| ucTH44 | four-input C-element (TH44 of Fig. 5 (a) of the reference paper): stacks of four 0.74 (n) and four 1.12 (p), output inverter of ucINV_X1 size, feedback inverter nMOS 0.15/1.25 and pMOS 0.30/0.50 | 13 | 6.24 x 5.04 |
| ucEMC8_CC | EMC C-element at m = 8 (Fig. 2 of the reference paper, cross-coupled output stage): 8 input pMOS 0.50 on X and 8 input nMOS 0.30 on Y, active resistors nMOS 0.15/0.70 and pMOS 0.15/0.25 gated by ZN (ucEMC8_CC sizing), write pMOS 1.12 and nMOS 0.74, output inverter of ucINV_X1 size, feedback inverter pMOS 0.50 and nMOS 0.30; outputs Z and ZN, ZN for at most 5 fF | 22 | 10.56 x 5.04 |
| ucEMC8_SA | EMC C-element at m = 8 with a sense-amplifier output stage: input stage of ucEMC8_CC, active resistors nMOS 0.15/0.50 and pMOS 0.15/0.25 gated by ZN, write pMOS 0.15 and nMOS 0.40, output inverter of ucINV_X1 size, feedback pMOS 0.15 and feedback nMOS 0.15 over a current source nMOS 0.15 gated by X (ucEMC8_SA sizing); outputs Z and ZN, ZN for at most 5 fF | 23 | 11.04 x 5.04 |
| ucHITLAT | pixel hit latch, Q = !RST & (HIT \| Q), reset dominant: a static OAI21 loop on QB with set stack nMOS 1.20 (two fingers), a reset inverter, a loop inverter 0.74/0.74 and an output inverter of ucINV_X1 size; pulse widths, recovery and removal in Liberty (ucHITLAT pulse contests) | 15 | 7.20 x 5.04 |
| ucTH12 | NCL TH12 gate, Z = A \| B, static without hysteresis: a NOR2 stage with series pMOS 1.12/0.13 and nMOS 0.42/0.13, output inverter of ucINV_X1 size; in signoff/ucslice.toml only | 6 | 2.88 x 5.04 |
| ucFILL | one-site filler, solid tap regions | 1 | 0.48 x 5.04 |
| ucTAP | one-site tie column | 1 | 0.48 x 5.04 |

Every gap in a placed row must be filled with ucFILL, because two cells one empty site apart leave an Activ and pSD notch between their ring bars.
