# uxtaper

uxtaper is a SKY130 standard-cell library built for yield, and a set of on-die
test structures made from it: enabled ring oscillators, tapered inverter chains
that drive a stated load, and a study that measures the optimum taper of a driver
after extraction. The cells sit in the kit's 2.72 um unithd rows and abut the
sky130_fd_sc_hd cells. Every contacted node carries two cuts and eight spacings
are drawn 0.02 um wider than the kit's minimum.

## Building and checking

    make          # netlists, layouts, GDS, LEF, Liberty and Verilog under build/, then the committed views
    make -j2 check  # the views, the routed block, the bank in ngspice, the unit tests, the power report, the yield check and signoff run whole
    make yield    # the relaxed-rule deck on every built GDS, as a table of cell, rule and markers
    make char     # characterise every drawn cell at both corners again (CELL=... CORNER=... for one)
    make sizing   # the ngspice runs on schematic netlists behind doc/cells.md
    make block    # the bank's logic bench, then uxt_bank placed, routed and written to GDS
    make bank-analog  # the extracted bank in ngspice at every address, about 139 CPU-min; make check runs address 6
    make structures  # the rings' and chains' netlists, layouts and LEF, and the chains' Verilog models
    make taper    # stage delay against fanout and the optimum taper; doc/taper.md
    make compare  # our cells beside the kit's of the same function and drive on one bench; tables in build/study/compare/

`make -j$(nproc) check` is the test command; `.ci/run` installs what is missing
and calls it. make runs as many steps at once as -j allows and hands its free
job slots to the ngspice runners inside the steps, so the characteriser and the
bank's runs share the cores with the other steps. Each step prints its wall and
CPU time and when it started, and `.ci/run` ends with a table of the steps and
of any stretch of over a minute in which the cores together idled for half a
core or more (doc/budget.md). `taskset -c 0,1 bash .ci/run` on a clean clone of
commit ac5af29 with an empty HOME passed in 42 min 23 s, 82.7 CPU-min, which is
inside the 60 minutes of CI but not yet inside the 38 minutes planned for the
flip-flops to fit.

The comparison with the kit, `make compare`, is not part of make check. It gates
nothing of signoff's and costs about 4.5 CPU-min with the kit's extraction, which
the CI budget on two cores cannot hold beside the flip-flops to come. Run it
after any change to a cell's devices, drive or wiring, because it fails when
uxt_inv_8 or uxt_inv_16 has more resistance from pin A to its gates than the
kit's cell.

## Using the library

The committed views are all that a flow needs. GDS is not committed; `make`
writes each cell's layout to build/gds/ and build/mag/.

| view | path | read by |
|---|---|---|
| Liberty, one file a corner | lib/uxtaper__CORNER.lib | OpenSTA, OpenROAD, Yosys |
| cell LEF | lef/uxt_*.lef | OpenROAD, Magic |
| routing technology LEF | lef/uxtaper_route.tlef | OpenROAD, read before the cell LEF |
| layout technology LEF | lef/uxtaper_layout.tlef | Magic, when it writes the GDS of a routed DEF |
| Verilog models with specify delays | verilog/uxtaper.v | Icarus Verilog |
| symbols and schematics | cells/CELL/CELL.sym, cells/CELL/CELL.sch | xschem |

| corner | process | supply | temperature | Liberty |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 V | 25 C | lib/uxtaper__tt_025C_1v80.lib |
| ss_100C_1v60 | ss | 1.60 V | 100 C | lib/uxtaper__ss_100C_1v60.lib |

The fast corner ff_n40C_1v95 is not characterised yet.

### Routing

Route with lef/uxtaper_route.tlef in place of the kit's sky130_fd_sc_hd__nom.tlef.
The kit's technology LEF drops a single-cut li1 to met1 via on every pin, and our
yield check fails on each of them. Our copy widens the li1, mcon and met1
spacings and names two-cut vias in a metal width via map. Because the router's
pin access found no access point with a via of two cuts, the routing copy draws
each pair as one cut of the pair's outline. The layout copy has the same via
names with the two real cuts, so the GDS of a routed design must be written
with lef/uxtaper_layout.tlef. doc/block.md gives the details.

Note that the kit's flip-flops cannot be routed with our routing LEF: the
detailed router stopped on the D pin of sky130_fd_sc_hd__dfxtp_1 with DRT-0073
(no access point). Designs with flip-flops must wait for our own sequential cells.

### Schematics

The kit's xschemrc sets XSCHEM_LIBRARY_PATH anew, so our cells must be appended
after it is read:

    xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
        --tcl "append XSCHEM_LIBRARY_PATH :$UXTAPER/cells" design.sch

Here $UXTAPER is the folder of this repository. A symbol is then placed as
uxt_inv_1/uxt_inv_1.sym.

### Simulation

The Verilog models carry the typical corner's delays in specify blocks, which
Icarus Verilog ignores unless it is given `-gspecify`:

    iverilog -gspecify -o sim verilog/uxtaper.v design.v testbench.v

### Timing and power

`make power` reads both Liberty files, the LEF views and block/uxt_bank.v into
OpenROAD and prints the timing and power reports of the bank at each corner.
It fails on any error, on a missing power report and on a total power of zero.

## Tools

| tool | used for |
|---|---|
| Magic | drawing the cells from layout/*.tcl, writing GDS and LEF |
| xschem | the schematic netlists that LVS compares with |
| KLayout | the yield deck rules/relaxed.lydrc, and the kit's DRC inside signoff |
| Netgen | run by signoff for LVS |
| ngspice | characterisation under char/, the sizing benches, and the simulations that signoff runs |
| OpenROAD | placing and routing uxt_bank, and the timing and power reports of `make power` |
| Icarus Verilog | the bank's logic bench |
| Tcl 8.6 with tcltest | the layout procedures and the unit tests |
| signoff | the project's sign-off |

`signoff run` ends on its verdict line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending;
`make check` fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## The pending list

signoff/pending holds one row for each item that is not met yet, with its
reason. A key is `uxtaper:CHECK:ITEM`, and signoff prints the reason beside the
failing item. Keys that start with `plan:` are the project's own: faults and
parts of the plan that signoff does not judge. A row whose reason starts with
`tool:` marks a place where signoff itself cannot serve the design. No release is
made while the list holds a row.

## Layout

| folder | contents |
|---|---|
| cells/CELL/ | the schematic, the symbol and the cell's generator call |
| layout/ | rules.tcl with the kit minima and the relaxed rules, the row template, device and cell procedures, the Magic painter |
| rules/ | relaxed.lydrc, the yield deck, and yield.tcl, which writes its values from layout/rules.tcl, runs it and reads its reports |
| structures/ | the ring description and the chain chooser, their floorplans and Magic layouts, the ring and chain benches and the Liberty walk |
| study/ | kit.toml, which extracts the kit's cells for the comparison only, compare.tcl, the comparison with the kit, and taper.tcl, the taper study and its bench |
| block/ | the bank's Verilog writer, logic bench, OpenROAD flow and GDS script, the technology LEF writer, and the bank's committed Verilog |
| char/ | the characteriser, the Liberty writer, lib2v, the power report and the worker pool that every ngspice runner shares |
| lef/, lib/, verilog/ | committed LEF, technology LEF, Liberty and Verilog views, copied from build/ by `make views` |
| signoff/ | the configuration, the locked limits and the pending list |
| .ci/ | run, the CI script, and steps.tcl, which reads the steps' times and the cores' load into the table of doc/budget.md |
| tests/ | tcltest units; tests/cases/ holds the inputs we wrote |
| doc/ | design notes and the design review table |

The locked limits in signoff/uxtaper.limits.toml are a copy of the
specification and are never edited here.
