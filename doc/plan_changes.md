# Changes to the plan

The plan stands as written except where this note says otherwise. Each change
came from drawing a cell, from the second review of the plan, or from a run that
showed the plan could not hold as written.

## Row and cells

- **Unit fingers.** The n finger is 0.645 um and the p finger 0.98 um. The n row
  ends where its NSDM, 0.125 um beyond the diffusion, meets the top of the kit's
  NSDM band; any higher and our cells fail nsdm.1 beside the kit's tap. Its
  licons are packed to the bottom, so the source li1 ends li.3 below the input
  track. The p finger stops at 0.98 um so that its poly keeps the widened poly.2
  to the mirrored row.
- **Input track.** Every input has a poly pad between the n and p rows with its
  two licons side by side under a 0.69 um li1 pad. The pad is the pin and holds
  two mcons once routed. All drains of a stage meet on an li1 bar in the same
  track; in a stage of more than four p fingers, feed pads split the bar and a
  met1 strap on the p drains joins it.
- **Implant bands.** Our cells carry the kit's full-width NSDM, PSDM, HVTP and
  NPC bands. NPC reaches 10 nm higher than the kit's, because our poly licons
  need that enclosure; the kit's tap has no NPC, and beside the kit's other cells
  the step is no spacing. The abutment check takes the kit's tap, fill, decap and
  tie cells as neighbours besides its own three.
- **uxt_nand2_1.** The two series nfets have two fingers each, in the order GND
  B X A Y A X B GND, so that the falling output is no slower than uxt_inv_1's at
  10 fF. The two B pads sit at the cell ends and a met1 strap in the n row joins
  them, which is the one piece of met1 inside a signal path of our cells. The
  strap belongs to pin B, so B is the one pin with met1. The cell is 8 sites
  wide. Its B input is up to 8.8 % slower than uxt_inv_1 at ss, so rings take
  their feedback on A.
- **Clock buffers.** Each stage of uxt_clkbuf_8 and uxt_clkbuf_16 has its own p
  to n ratio, chosen on the extracted cell so that the stage is balanced by
  itself. Rows of our configuration hold the rise delay less the fall delay
  within 5 % of their mean, with a 75 ps input ramp from 0 to 100 %, at 10, 50
  and 200 fF for each x8 of drive, and on the third buffer of a chain of the
  cell at 50 fF for each x8, at both corners.
- **uxt_tie_1.** HI comes from a pfet whose gate is held low by a
  diode-connected nfet, and LO from an nfet whose gate is held high by a
  diode-connected pfet. There is no resistor, and neither output feeds the other.

## Yield check

- A node is marked when it has at least one cut and fewer than the cut count.
  A node with no cut, such as the inner node of a series stack or a gate endcap,
  is allowed. Each overlap of a lower piece with an li1 or met1 piece is counted
  the same way, so that a split li1 cannot hide a single cut.
- The relaxed rules stop at met1. Vias above met1 keep the kit's single cut.
- The check also runs on the routed block.

## Routed block

- **Ring feedback on A.** The ring's uxt_nand2_1 takes the feedback on A, the
  input next to Y, and the enable on B.
- **Ring outputs idle at 1.** An inverter ring is tapped at the output of its
  first inverter, the cell after the NAND2; a buffer ring takes a second
  uxt_inv_1 after its tap.
- **Combining tree.** An inverter follows every NAND2 of the tree except the
  root, so that every level sees idle inputs at 1 and the selected ring reaches
  the output through any number of levels. A logic bench checks every address.
- **Pin vias.** The router uses a copy of the kit's technology LEF with two-cut
  li1 to met1 vias and the widened li1, mcon and met1 spacing, committed as the
  view lef/uxtaper_route.tlef. Magic draws the block's GDS from a second copy,
  lef/uxtaper_layout.tlef, with the two real cuts.
- **Row gaps.** The library has no filler cell, so Magic fills the gaps of each
  row with a device-free cell that carries the nwell and the bands. That cell is
  judged only inside the block; a library filler is an open item.

## Faults added

| fault | caught by |
|---|---|
| li1 of a two-licon terminal split so that each li1 piece holds one licon | the yield check, joins.diff |
| an inner NAND2 of the bank's combining tree without its inverter | the bank's logic bench |
| the router given the kit's single-cut li1 to met1 vias | the yield check on uxt_bank |

## Rings

- **Two rows.** Each ring is two abutted rows sharing the VPWR rail, the second
  turned through 180 degrees, so that the turn and the feedback cross between
  rows at the row ends on met2 and every other stage sees the same short met1
  bar. The two VGND rails are joined by the level above, as a row's are.
- **Taper.** A cell whose input is more than four times that of uxt_inv_1 is
  reached from the NAND through a pair of inverters (uxt_inv_2 and uxt_inv_4, or
  uxt_inv_4 and uxt_inv_8 for uxt_inv_16), which keeps the loop odd.
- **Tap.** The tap reads node_01, the first node after the NAND, as the bank
  did, so that it loads the first stage after the NAND and not the NAND itself.
- **Characterisation edge.** The plan names the cell-shaped edge as the remedy
  where the walk's bias nears the limit. On our rings it overshoots: the walk
  goes from 5.2 % fast to 6.4 % slow on the uxt_inv_1 ring at ss, because the
  charge-over-swing pin capacitance overstates what a receiver draws before its
  own 50 % crossing. The characteriser keeps the straight ramp and can drive the
  shaped edge by one word in char/method.tcl; the two ring rows that miss stand
  in signoff/pending (doc/structures.md, Where the walk misses).

## Taper study

- **Fanout load.** The plan loads a fractional fanout with a subcircuit whose
  every device and capacitor is scaled. A scaled copy with its output open
  misses the Miller charge of a loaded receiver and put uxt_inv_1's delay at
  S = 4 6 % high. Each stage therefore drives the next stage itself and a
  current-controlled source that draws that stage's own input current S - 1
  times more. The unit test fanout-charge holds the input charge at S = 1, 2
  and 2.5 to whole instances within 0.1 %.
- **Chain length.** The chain has seven stages and the fifth is measured, so
  that the stages before and after it agree within 0.2 % at every point.

## Chains

- **One row.** A chain is a single row that runs from its input to its load,
  because its signal flows one way. The longest, uxt_chain_1000ff, is 112.7 um.
  Each stage takes its input net on the input track and drives its output net on
  an output track above its pads, and a net steps down between the two in the
  tap that opens the next stage. The nets of a stage of cells in parallel
  therefore never cross, and the wiring stays on met1.
- **Stage sums.** A stage is the sum of library inverters whose mean input
  capacitance is nearest to its target, with at most one of each inverter
  below uxt_inv_16, as the binary digits of a count of uxt_inv_1 would give.
  Without that bound the nearest sum took up to three of each small inverter.
- **Parallel cells in the walk.** Liberty has no arc for inverters in parallel.
  Each member takes the share of the net's load that its input capacitance is
  of the stage's, and the stage takes the mean of the members' delays and slews
  weighted by the same shares. For inverters scaled from one design every
  member then sees the delay of the whole stage.
- **Input edge.** The chooser and the bench drive the chain with a 0.06 ns edge
  from 20 to 80 %, a point of the Liberty index.
- **Tie.** Candidates whose mean delays differ by less than 1 fs are equal, and
  the chain of fewer stages is built because it is smaller.
