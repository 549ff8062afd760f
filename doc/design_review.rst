Design review
=============

This table carries each finding of the architecture's design review into the
project: the case that fails, how bad it is, what we changed or why nothing was
changed, and the test or run that now covers it. Where the part is not built yet
the row says so and names the part; its open items stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - ``make`` wrote lef/ in place, so [[rebuilt]] compared a file with itself
       and a stale committed view could never fail.
     - high
     - Magic writes LEF only under build/lef/. ``make views`` copies it into the
       committed lef/, and [[rebuilt]] pairs lef/*.lef with build/lef/*.lef.
       Liberty and Verilog follow the same path: the characteriser writes
       build/lib/ and build/verilog/, and ``make views`` copies them to lib/
       and verilog/.
     - ``signoff run --only rebuilt`` in every ``make check``, with pairs for
       lef/, lib/ and verilog/.
   * - 2
     - Rise and fall swapped in the Liberty reader of the ring prediction leave
       the ring period unchanged.
     - high
     - The walk gives the high time of OUT as well as the period, each ring
       has a high-time row, and the reader has a unit test on a Liberty whose
       rise and fall tables differ, read in both orders.
     - The [[fault]] ring_reader_rise_fall_swapped, caught by the unit test
       reader-rise-fall-order. Run against the ring benches in a copy, it moves
       the high time of uxt_ring_buf_4 from -2.59 to +20.71 % at tt and of
       uxt_ring_clkbuf_8 from -4.59 to -5.92 %, and leaves uxt_ring_inv_1
       within half a point (doc/structures.md).
   * - 3
     - The r against r+1 stage choice of a chain was undefined in corner and
       edge, and an inverted choice hides inside a 5 % delay row.
     - high
     - structures/chain.tcl times r and r + 1 stages from the typical Liberty on
       the mean of the rising and the falling input edge, and the faster is
       built at both corners. Both candidates are drawn and extracted, and the
       chain bench reports at tt how much slower the built one is in ngspice.
     - The [[fault]] chain_choice_inverted, caught by the chooser's unit test
       choose-hand, whose candidates differ by 12.9 % on a fixture worked by
       hand. The regret rows pass at 0, 0.11 and 1.82 %. They would see the
       inverted choice only at 100 fF (doc/structures.md, Chains).
   * - 4
     - Loading the models through the corner section of sky130.lib.spice costs
       5 to 7 s a start, too slow for characterisation on 2 cores.
     - high
     - The characteriser includes the continuous model files as signoff's bench
       header does, and runs one ngspice session per cell, corner and arc that
       steps the 49 points with alterparam and reset.
     - Unit test models-header compares the model lines with a header that
       signoff wrote. ``make liberty`` prints the CPU time: 7.06 CPU-min for
       all twelve cells at both corners on 2 workers in ``taskset -c 0,1
       bash .ci/run`` on a clean clone, within the plan's 15; on 8 workers
       the same sessions count 17 to 19 CPU-min. signoff logic, liberty and
       arcs pass on every cell.
   * - 5
     - The characteriser fault rebuilt both Liberty files inside the faults
       check, past the tool's time-out on 2 cores.
     - high
     - One Liberty fragment per cell and corner, merged in the order of the
       cell list. The fault's build is ``make char CELL=uxt_inv_1
       CORNER=tt_025C_1v80``, which characterises that cell alone and merges.
     - The [[fault]] slew_thresholds_swapped, caught by
       arcs:uxt_inv_1/tt_025C_1v80/slew/A-Y/rise in 26 s, of which its build
       took 7.6 s.
   * - 6
     - Rings and chains had no Verilog, Liberty or LEF, so the logic and lef
       checks could not run for them.
     - high
     - Magic writes a CLASS BLOCK LEF of each ring and chain with every port
       labelled on metal in the top cell, and each ring's [[cell]] names its
       bench and the reason that it has no settled output. structures/chain.tcl
       writes each chain's Verilog model, an inverter or a buffer as its stage
       count gives.
     - In the signoff run of ``make check`` the logic check simulates all six
       chains against their models, the three drawn rings stand in by their
       benches, and the lef check passes on every structure.
   * - 7
     - The ring prediction counted in-cell capacitance twice.
     - medium
     - The wiring of a net is its capacitance in the flat ring extraction less
       the driver's output node and the receivers' input nodes in their own
       cell extractions.
     - On uxt_ring_inv_1 at tt the walk gives 2771.0 ps with the subtraction
       and 3202.9 ps without, against 2834.9 ps in ngspice. node_05 summed by
       hand gives 0.20030 fF against the walk's 0.2003 fF. The [[fault]]
       wiring_capacitance_unit is caught by ring_inv_1_period.
   * - 8
     - A one-site tap cannot hold two mcons on each 0.48 um rail under the
       widened mcon spacing.
     - medium
     - uxt_tap_1 is two sites wide, and the frame procedure refuses any cell of
       fewer sites than the cut count, so no one-site cell can be drawn.
     - Unit tests cells-one-site-tap and yield-one-site-tap. The second runs
       the yield deck on a one-site tap drawn as a test case and finds one
       cuts.li1 and one joins.li1 marker on each rail and nothing else. ``make yield`` finds no
       marker on uxt_tap_1, and signoff drc, lvs, lef and abutment pass on it.
   * - 9
     - The optimum of t(S) / ln S is flat, so its least point is set by
       numerical error.
     - medium
     - The study reports S_o from the fitted model with the range of S whose
       t(S) / ln S lies within 1 % of the least, at a maximum step fixed at
       2 ps (doc/taper.md).
     - The taper_*_fit rows at both corners, from the bench taper. Halving the
       step to 1 ps on uxt_inv_1 at tt moved S_o from 3.5118 to 3.5117 and left
       the least point (3.5) and the range (3.25 to 4) as they were.
   * - 10
     - The ring walk misses the 5 % rows before any wiring: the uxt_inv_16
       ring at +6.5 % because of its resistive input, the uxt_inv_1 ring at
       -4.2 % at ss.
     - high
     - Every ring tapers from the NAND into a wide cell with a pair of
       inverters, and the tap's pin is counted. The wide cells' inputs are not
       strapped yet. We tried the cell-shaped characterisation edge of the plan:
       it overshoots, to +6.41 % on the uxt_inv_1 ring at ss, because the
       charge-over-swing pin capacitance holds the receiver's whole Miller
       charge, so the straight ramp stays (doc/structures.md).
     - The ring rows of the three drawn rings at both corners: 13 of 15 pass;
       ring_inv_1_period at ss (-5.22 %) and ring_clkbuf_8_high at ss
       (-5.08 %) stand in signoff/pending with the other six rings.
   * - 11
     - Nine ring benches at a 2 ps cap cost about 82 CPU-min, and Liberty arcs
       for a 1 pF chain 40 to 60 CPU-min.
     - high
     - The ring bench fixes its step by halving until the period moves less
       than 0.2 %, runs KLU in one thread and expands the kit's models with
       ``-D skywaterpdk``. Chains get no Liberty.
     - Each bench prints cpu_s. The nine ring benches took 21.7 CPU-min at both
       corners in one signoff run with eight benches sharing the machine, the
       three chain benches 19 CPU-s (doc/structures.md).
   * - 12
     - The optimum scaling factor depends on the edge that drives the measured
       stage: 3.48 for uxt_inv_1 at tt in a chain of fanout S, 4.79 behind a
       fixed 60 ps ramp and 5.79 behind a 150 ps ramp.
     - medium
     - t(S) is taken on the fifth stage of a chain of seven stages of the same
       cell, each at fanout S; the fourth and the sixth stage are timed as well
       (doc/taper.md).
     - The taper_*_fit rows. The study stops if the stage before or after the
       measured one differs from it by more than 0.2 % at any of the 29 points;
       in ``make taper`` the worst is 0.132 % (uxt_inv_16 at tt), and S_o of
       uxt_inv_1 at tt is 3.51.
   * - 13
     - The bank's rings are not the rings that were measured: OpenROAD's
       wiring moves the walk's period by about 15 %.
     - medium
     - block/bank.tcl places each ring from the description that builds the
       ring structures, taper and probes included. block/analog.tcl runs the
       extracted bank in ngspice for each address and holds each ring's period
       to the walk on the bank's own wiring.
     - The RINGS AS MEASURED tests of tests/block.test compare every bank ring
       with its structure instance by instance. ``make bank-analog``: the bank's
       rings run 2 to 25 % slower than the structures, uxt_clkbuf_16's 4.9 %
       faster, and seven of nine meet the walk within 5 %; the uxt_inv_1 and
       uxt_clkbuf_8 rings miss at -5.24 and -5.73 % and stand in
       signoff/pending. ``make check`` runs address 6 (doc/structures.md, The
       bank in ngspice).
   * - 14
     - SCE's setup and hold were searched with one stored level only. On the
       kit's sdfxtp_1 at tt the 10 % push-out point is about 0.17 ns
       storing 0 and 0.09 ns storing 1, so a value found with D = 0 and
       SCD = 1 fails signoff's check with D = 1 and SCD = 0.
     - high
     - The plan searches every side state that can move a constraint and
       writes the worst. SCE is searched with D and SCD unequal in both
       orders.
     - Not built yet. Issue 21 builds the search with a unit test that picks
       the worse of two side states given unequal values in both orders.
       Issue 25 builds uxt_sdff_1 and searches SCE both ways, and signoff
       arcs of uxt_sdff_1 then check every SCE constraint item at both
       corners. Until then the items of uxt_sdff_1 stand in signoff/pending.
   * - 15
     - The capture rule found removal on the wrong side. On the kit's dfrtp_1
       at tt a RESET_B release 0.25 ns after CLK still loads 1, and Q stays
       0 only from 0.30 ns, so a removal found where Q reaches its new value
       is the recovery boundary seen from the late side.
     - high
     - A removal point passes when Q stays at its reset value with no glitch
       above 10 % of vdd, and the search starts from the late side.
     - Not built yet. Issue 23 builds uxt_dffr_1 with a unit test of the
       removal rule on a recorded waveform in tests/cases/ in which a late
       release still loads 1 and must not pass. signoff arcs of uxt_dffr_1
       then check the removal items at both corners. Until then the items of
       uxt_dffr_1 stand in signoff/pending.
   * - 16
     - The constraint budget was about ten times too small: about 220
       searches a corner of 16 transients each, at 1.4 CPU-s a transient on
       the extracted kit dfxtp_1, come to about 160 CPU-min for two corners.
       A fault that times clock to Q from the wrong edge re-ran every session
       of the cell.
     - high
     - Each bracket starts from the neighbouring grid point's answer and is
       halved to 1 ps, a transient tests several offsets, its window and
       step are set by halving, and one session is measured before the
       budget line is written. Clock to Q has a session of its own.
     - Not built yet. Issue 20 gives clock to Q its own session with the
       fault clock_to_q_falling_edge, which re-runs that arc alone. Issue 21
       builds the search, measures one search session and writes its CPU
       figure into the budget line of doc/characterisation.md. Every
       characterisation prints its CPU time, and ``taskset -c 0,1 bash
       .ci/run`` on a clean clone must stay under 60 minutes.
   * - 17
     - The extracted array's ngspice run had no budget. The bank costs 55 to
       80 CPU-s a simulated ns, and shift in, a window and shift out need
       about 27 ns, which is 25 to 36 CPU-min.
     - high
     - ``make check`` runs one address with the scan flip-flops set by
       initial conditions: a clear, a short window and one capture. The
       whole sequence runs for every address outside CI, and the budget line
       comes from one measured run.
     - Not built yet. Issue 24 puts the counter's one-address run into
       ``make check`` within a budget line, and issue 26 builds the scan
       readout, whose analog run in ``make check`` prints its CPU time and
       stays within its line while the whole sequence runs for every address
       outside CI.
   * - 18
     - RUN crossed into the ring's clock unsynchronised. Released 0.1 ns after
       a ring edge, it cuts the first counter bit's clock pulse below its
       minimum width (169 to 208 ps in the kit), and the count can be off by
       two or more. Icarus Verilog runs no timing checks, so no bench would
       see it.
     - medium
     - Two flip-flops clocked by the counted edge synchronise RUN, and the
       synchronised level enables the first bit's toggle through its D input.
       No clock is gated.
     - Not built yet. Issue 24 builds the counter and its synchroniser. Its
       logic bench moves RUN across several offsets within one ring period,
       and its analog run counts one address of the extracted bank, which is
       where the review's case of RUN released near a ring edge belongs.

Yield check against signoff
---------------------------

Signoff's DRC holds only the kit's minima, and its LVS passes with a single
cut, so the relaxed rules have a check of their own: the KLayout deck
rules/relaxed.lydrc, run by ``make yield`` on every built GDS. The fault
one_cut_removed shows the gap. ``make yield-demo`` applies its patch to a copy
of the project, builds the copy, and runs
``signoff run signoff/uxtaper.toml --only drc,lvs`` and then ``make yield``
there, on the cells alone. Its output:

.. code-block:: text

   PASS  lvs          24 of 24 items passed, 2 s
           pass uxt_inv_1: 2 devices and 6 ports match
   PASS  drc          12 of 12 items passed, 6 s
           pass uxt_inv_1: no violation
   SIGNOFF PARTIAL uxtaper (not signed off): 2 passed; not run: lock, abutment, pex, lef, original, routed, logic, liberty, arcs, spec, rebuilt, goals, faults
   yield: uxt_inv_1 has 1 marker of cuts.diff
   yield: uxt_inv_1 has 1 marker of joins.diff
   yield: FAIL, 2 failing rows in 12 GDS files

LVS and the kit's DRC pass on uxt_inv_1 with one licon of its first n source
removed, and the yield deck refuses the same layout twice, because the
terminal and its overlap with the source li1 each hold one licon.

The deck also counts cuts on each join, the overlap of a lower and an upper
piece, because a node can hold two cuts while each of its li1 or met1 pieces
reaches it through one. The fault split_li1 cuts the n drain li1 of uxt_inv_1
between its licons. Signoff's DRC and LVS pass on that layout, and
``make yield`` reports two joins.diff markers on it.

Second review
-------------

A second reading of the plan raised three cases. Each was run or checked as
the row says, and each held for the plan as first written.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The NAND tree of uxt_bank blocks the selected ring. An idle buffer-ring
       tap sits at 0 and holds its NAND2 at 1, and an idle inner NAND2 gives 0
       to the next level, so no address moves the bank output.
     - high
     - Every ring output idles at 1, and an inverter follows each NAND2 of the
       tree except the root.
     - ``make bank-bench`` selects every address and requires the output to
       toggle at that ring's period; the fault combine_tree_unrestored.
   * - 2
     - The router joins a routed li1 pin to met1 through one mcon, and the yield
       deck never sees the block. With the kit's technology LEF the deck found
       789 li1 pieces of uxt_bank with one mcon.
     - high
     - The router uses a copy of the kit's technology LEF with two-cut li1 to
       met1 vias and the widened li1, mcon and met1 spacing, and ``make yield``
       reads uxt_bank. Every li1 pin already held two mcons.
     - ``make yield`` on build/block/uxt_bank.gds; the fault router_via_one_cut.
   * - 3
     - No row holds the clock buffers to equal rise and fall. After extraction
       uxt_clkbuf_8 with the p fingers chosen on its schematic rose 4.5 %
       slower than it fell at tt and 6.1 % at ss.
     - medium
     - Both clock buffers have their own p to n ratio, chosen on the extracted
       cell, and rows clkbuf_8_skew and clkbuf_16_skew of our configuration
       hold the skew within 5 % at a 75 ps ramp and 50 fF for each x8 of drive,
       at both corners.
     - signoff spec rows clkbuf_8_skew and clkbuf_16_skew.

Review of the changed plan
--------------------------

The plan as changed by doc/plan_changes.md had one review of its own, given only
the requirements and the plan. It ran schematic benches and KLayout on cases of
its own and found ten faults. Each row says what we ran to confirm it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The clock buffer skew rows held one load only. Our uxt_clkbuf_8 then
       passed at 50 fF but was -10 % at 10 fF, +20 % at 200 fF and +6.7 % on the
       third buffer of a chain at 50 fF, in ``signoff sim`` on the extracted
       cell.
     - high
     - Each stage is balanced by itself, with 8 and 20 p fingers in
       uxt_clkbuf_8 and 10 and 40 in uxt_clkbuf_16. The rows hold the skew at
       10, 50 and 200 fF for each x8 and in a chain of the cell at 50 fF for
       each x8, and state the ramp as 0 to 100 %.
     - Spec rows clkbuf_8_skew, clkbuf_8_chain_skew, clkbuf_16_skew and
       clkbuf_16_chain_skew at both corners.
   * - 2
     - Our NSDM band, 5 nm above the kit's, came 5 nm short of nsdm.1 beside the
       kit's tap. Signoff's abutment with the kit's tap added found 56 nsdm.1
       items.
     - high
     - The n finger is 0.645 um, so the n row's NSDM ends at the kit's band,
       and the abutment check takes the kit's tap, fill, decap and tie cells.
     - Abutment check; unit test row-nsdm-band.
   * - 3
     - The yield deck counted cuts per node, so a two-licon terminal whose li1
       is split into two pieces, one licon each, showed no marker.
     - medium
     - The deck also counts cuts on every overlap of a lower piece with an li1
       or met1 piece.
     - Yield unit tests of split joins; the fault split_li1.
   * - 4
     - The bank's logic bench cannot see a tree stage too weak for its wire:
       with 50 fF on every tree net a schematic of the tree stopped passing
       the ring, while a logic bench still toggles.
     - medium
     - None yet. The routed nets of uxt_bank are short, but no analog run of
       the extracted bank checks that each address reaches OUT.
     - Open: plan:bank:analog_toggle in signoff/pending.
   * - 5
     - The B input of uxt_nand2_1 falls up to 8.8 % slower than uxt_inv_1 at ss
       and 0.8 % slower with a 25 ps ramp at tt, at 10 fF.
     - medium
     - The rings take their feedback on A, which stays within 0.8 %, and
       doc/cells.md states the ramp, the input and the corner of the claim.
       The stack was not widened.
     - ``make sizing``, cells/uxt_nand2_1/ramps_tt.spice and ramps_ss.spice.
   * - 6
     - The two mcons of each B pad of uxt_nand2_1 are taken by its strap, so a
       router cannot land a two-cut via on an li1 pin B.
     - medium
     - The strap is part of pin B in the LEF, so B is reached on met1; the
       plan now says that B is the one pin with met1.
     - Signoff's routed check and ``make yield`` on uxt_bank.
   * - 7
     - Vias above met1 keep one cut, and nothing counts them.
     - low
     - The relaxed rules stop at met1, as the plan now says.
     - None needed.
   * - 8
     - "Tapped after its first stage" could mean after the NAND2, which would
       idle the tap at 0 and block the tree.
     - low
     - The plan now says the tap reads the first inverter after the NAND2.
     - ``make bank-bench``.
   * - 9
     - The device-free cell that fills row gaps in the block's GDS is judged by
       no library check, and the database that [routed] reads has no fill.
     - low
     - None yet: the library has no filler cell.
     - Open: plan:cell:filler in signoff/pending.
   * - 10
     - The budget had no line for the bank bench, the skew benches or the
       yield run on the block.
     - low
     - Each make target prints its wall time, and the CI log gives every one.
     - The CI log.

Review of the ring and taper changes
------------------------------------

The changes of doc/plan_changes.md (Rings, Taper study) had one reviewer of their
own, given the plan, the changes and the ring description, who ran nothing. We
checked each finding against the design; none is fixed in this change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The two VGND rails of a ring are joined only by the level above; inside
       the structure no metal joins them, so on the die a second row whose
       rail the power grid misses grounds through the substrate.
     - high
     - Not fixed yet: a met2 strap joining the rails at the row end opposite the
       feedback, with a fault that removes it.
     - Pending: plan:ring:vgnd_join.
   * - 2
     - The straight-ramp edge passes most ring rows only because the ramp's
       fast bias and the pin capacitance's slow bias partly cancel; the two
       rows that miss have no way to close.
     - high
     - Agreed. A capacitance that gives the real receiver's driver delay, per
       edge, is the next step; the charge up to 50 % failed signoff's 1.35
       capacitance factor on uxt_clkbuf_8.
     - Pending: ring_inv_1_period and ring_clkbuf_8_high.
   * - 3
     - The restoring inverter placed by kind of cell would make the tapered
       buffer rings idle at 0.
     - medium
     - No change: ring.tcl places it by the idle level of node_01, and the
       notes say so.
     - Unit tests ring-idle and ring-taper on all nine rings.
   * - 4
     - The fanout-charge unit test compares total input charge, which an
       open-output scaled copy also meets while its delay is 6 % off.
     - medium
     - Not fixed yet: compare the stage delay with whole loaded instances at
       S = 2, 3 and 4.
     - Pending: plan:taper:fanout_delay_check.
   * - 5
     - In the tapered rings node_01 is driven by the taper's first inverter,
       not by a stage of the ring's own drive.
     - low
     - The notes now say that the tap loads the first stage after the NAND.
     - doc/structures.md.
   * - 6
     - The taper rule is checked at tt only, on pin capacitance alone, with
       3.79 against a limit of 4 in the uxt_inv_16 ring.
     - low
     - Not fixed: the rule stands as the plan's "about four".
     - Unit test ring-taper-rule at tt.
   * - 7
     - The bank's rings share the structures' netlist, not their layout.
     - low
     - The notes now say so; finding 13's analog run of the bank holds each
       bank ring to the walk on its own wiring.
     - Pending: plan:bank:analog_toggle.


Review of the chains
--------------------

The chains changed the plan (doc/plan_changes.md, Chains), so they had one
reviewer of their own, given the requirements and the plan. The reviewer ran
the chain bench's procedures on a copy of the project with extractions of its
own, which agreed with signoff's within 0.2 ps on uxt_chain_100ff_alternate.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Liberty margins of 1.3 % and 1.1 % decide the 300 fF and 1 pF chains,
       and ngspice finds the built chain 0.11 % and 1.82 % slower than the
       rejected one, which is 38 % and 33 % smaller.
     - high
     - No change. The requirement is to build the chain that Liberty times
       faster, and the regret rows bound the cost. A band that gives the
       smaller chain every margin under the 3 % regret limit, as the thesis
       weighs area (Section 3.3.2), would build 3, 3 and 4 stages; it is a
       change of the requirement and is named in the closing note.
     - The regret rows, 0, 0.106 and 1.816 % at tt.
   * - 2
     - The regret rows cannot see chain_choice_inverted at 300 fF or 1 pF,
       and the delay rows see no wrong choice, because they hold the walk to
       ngspice on the same chain.
     - medium
     - Agreed. Only the chooser's unit test catches the fault, and the fault
       entry runs that test. doc/structures.md says which rows would see it.
     - The [[fault]] chain_choice_inverted.
   * - 3
     - The rails of the 112.7 um uxt_chain_1000ff are fed where the extraction
       puts the label. Fed at one end, the walk read -6.05 % at tt and -6.48 %
       at ss, past the 5 % row.
     - medium
     - Not fixed yet. A met3 strap over the rails, joined through via stacks
       in the taps, was drawn as a trial; fed at the label it moved the 1 pF
       chain's delay by 0.4 %, and it was not kept. A bench that feeds the
       rails where the level above would is not written.
     - Pending: plan:chain:rail_feed.
   * - 4
     - The choice is made on the mean of both edges while the delay rows judge
       the worse edge. At 300 fF the rejected chain's edges differ by 76 ps
       against 11 ps for the built one.
     - low
     - No change. The requirement names the mean. doc/structures.md gives both
       edges of both candidates at both corners.
     - The chain results table of doc/structures.md.
   * - 5
     - The bench took any netlist of the right name and ports as the rejected
       chain, so a stale extraction with other stage sums would pass unseen.
     - low
     - The bench now holds each extraction to its description by fingers and
       width of each kit device before it simulates.
     - Unit tests devices-match, devices-finger-missing, devices-wider,
       devices-other-chain and devices-width-garbled.
   * - 6
     - A chain name with a leading zero, uxt_chain_0100ff, was read as octal
       and sized for 64 fF.
     - low
     - The name must give its load without a leading zero.
     - Unit test name-leading-zero.

Review of the scheduling of make check
--------------------------------------

make check now runs its steps under make -j, and every ngspice runner takes
its slots from make's job server (doc/budget.md). That changed how the project
runs, so it had one reviewer of its own, given the requirements of the CI time
and the plan. The reviewer read the Makefile, char/pool.tcl, .ci/steps.tcl,
.ci/run, their tests and the pool's callers, and ran the unit tests and small
cases of its own on one core. It ran no ngspice, signoff or make check.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With one token and runs of 0.1 s and 1.0 s on two workers, the fifo
       was still empty at 0.5 s: the second run kept its token while the
       step's own slot idled.
     - medium
     - The run still going takes the own slot over and gives its token back.
     - Unit test server-handover.
   * - 2
     - signoff run and OpenROAD take one slot each but use both cores, so
       three processes ran at once under make -j2.
     - medium
     - No change. Both tools schedule their own threads, and signoff's runs
       are not ours to limit. The cores do not idle; doc/budget.md says that
       make schedules our own runs only.
     - The step table of doc/budget.md.
   * - 3
     - Both cores 55 % busy for 120 s, 0.9 of a core idle, printed "No core
       was idle". The sampler also stopped after 83 minutes.
     - medium
     - Idle time is summed over the cores, and the sampler runs for 2 hours.
     - Unit tests idle-split, idle-half and idle-stretch.
   * - 4
     - A tool's output without a newline before a step line dropped the step
       from the table without an error.
     - low
     - The step line is read wherever it starts on the line, and a line with
       a wall time that cannot be read fails.
     - Unit tests log-glued and log-garbled.
   * - 5
     - The ring and chain netlists, the chain Verilog, the bank's Verilog, the
       technology LEF, the analog schematic and bank-view were not timed.
     - low
     - Every recipe of make check is timed.
     - The step table of doc/budget.md.
   * - 6
     - pool.test wrote its run files into the repository root, and they had
       been committed, so every make check left the tree changed.
     - medium
     - The files are removed from the repository, and the test writes under
       build/ and removes its folder.
     - The clean clone of the run of ac5af29 had no change after make check.
   * - 7
     - A tick count of 0x10 or 010 in /proc was read as 16 or 8.
     - low
     - Tick counts must be decimal digits.
     - Unit test cpu-hex.
   * - 8
     - A label or -failed callback that failed lost the job's failure behind
       a dictionary error.
     - low
     - A label that cannot be made gives the job's place, and a failed
       stand-in is raised with the failure.
     - Unit tests label-fails and failed-fails.
   * - 9
     - A run folder with a space failed its cd, and cpu.txt went to the
       caller's folder.
     - low
     - Folders and defines are quoted for sh, and the command stops when the
       cd fails.
     - Unit test folder-quoted.
   * - 10
     - After a build, every make rewrote the typical Liberty and so redid the
       six chains, the flow and the bank's GDS.
     - low
     - The characteriser keeps an unchanged Liberty, and make views copies it
       with its time.
     - Not tested; a clean clone builds everything once.
   * - 11
     - The table of steps on two cores and the CI time under 38 minutes were
       not in the documents yet.
     - medium
     - The run of ac5af29 in doc/budget.md, Steps on two cores, gives the
       table and the time, 42 min 23 s, which misses the 38 minutes; the item
       stays open.
     - doc/budget.md and the README.
