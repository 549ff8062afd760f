# Cells

Every cell is drawn by a procedure of layout/cells.tcl from the call in
cells/CELL/CELL.tcl, in the kit's 2.72 um unithd row. The n row holds fingers of
up to 0.645 um and the p row fingers of up to 0.98 um, with an input track between
them. Each input has a poly pad in the track with two licons side by side under
an li1 pad of 0.69 um, which is also the input pin and holds two mcons when the
pin is routed. The unit fingers are those of uxt_inv_1: sky130_fd_pr__nfet_01v8
of W 0.645 um and sky130_fd_pr__pfet_01v8_hvt of W 0.98 um, L 0.15 um. The n
finger is the widest whose NSDM stays inside the kit's band, so that our cells
abut the kit's tap, and it holds two licons. The p finger is the widest that
keeps the widened poly.2 to the mirrored row. A stage of more than four p
fingers is wide, and its input and output are strapped in met1 as described
under Strapped stages.

## Drawn cells

| cell | sites | area um2 | devices | sizing | strap |
|---|---|---|---|---|---|
| uxt_inv_1 | 3 | 3.7536 | n 0.645 x 1, p 0.98 x 1 | unit finger | |
| uxt_inv_2 | 4 | 5.0048 | n 0.645 x 2, p 0.98 x 2 | two unit fingers | |
| uxt_inv_4 | 6 | 7.5072 | n 0.645 x 4, p 0.98 x 4 | four unit fingers | |
| uxt_inv_8 | 11 | 13.763 | n 0.645 x 8, p 0.98 x 8 | eight unit fingers | a feed pad every 4 gate lines |
| uxt_inv_16 | 19 | 23.773 | n 0.645 x 16, p 0.98 x 16 | sixteen unit fingers | a feed pad every 8 gate lines |
| uxt_buf_4 | 10 | 12.512 | first stage x 2, output stage x 4, unit fingers | first stage by the two-stage rule | |
| uxt_buf_8 | 15 | 18.768 | first stage x 3, output stage x 8, unit fingers | first stage by the two-stage rule | output stage, a feed pad every 8 gate lines |
| uxt_clkbuf_8 | 33 | 41.29 | first stage n 0.645 x 3, p 0.98 x 8; output stage n 0.645 x 8, p 0.98 x 20 | first stage by the two-stage rule, each stage balanced in rise and fall | both stages, a feed pad every 8 gate lines |
| uxt_clkbuf_16 | 55 | 68.816 | first stage n 0.645 x 4, p 0.98 x 10; output stage n 0.645 x 16, p 0.98 x 40 | first stage by the two-stage rule, each stage balanced in rise and fall | none yet |
| uxt_nand2_1 | 8 | 10.01 | n 0.645 x 2 on A and x 2 on B in two series stacks, p 0.65 x 2 on A and x 2 on B | falling output no slower than uxt_inv_1 at 10 fF | B pads joined in met1 |
| uxt_tie_1 | 5 | 6.256 | an nfet diode driving the HI pfet, a pfet diode driving the LO nfet, unit fingers | transistor ties, no resistors | |
| uxt_tap_1 | 2 | 2.5024 | ptap to VGND, ntap to VPWR | two sites hold two rail mcons | |

The areas are signoff's CELL.area_um2 figures from `signoff run
signoff/uxtaper.toml --only lvs`.

## Cuts on each node

| cell | n terminal licons | p terminal licons | input pad licons | tap licons | mcons on each rail |
|---|---|---|---|---|---|
| uxt_inv_1 | 2 | 3 | 2 | | 3 |
| uxt_inv_2, uxt_inv_4, uxt_inv_8, uxt_inv_16 | 2 | 3 | 2 | | one a site |
| uxt_buf_4, uxt_buf_8, uxt_clkbuf_16 | 2 | 3 | 2 on each stage | | one a site |
| uxt_nand2_1 | 2, none on the two inner X nodes | 2 | 2 on A and on each B pad | | 8 |
| uxt_clkbuf_8 | 2 | 3 | 2 on each stage | | 32 |
| uxt_tie_1 | 2 | 3 | 2 on each diode pad | | 5 |
| uxt_tap_1 | | | | 2 on the ptap and 2 on the ntap | 2 |

The inner node of each series stack of uxt_nand2_1 has no contact, which the
relaxed rules allow. The B pads of uxt_nand2_1 carry two mcons each under the
met1 strap that joins them. Gate endcaps beyond the diffusion carry no licon.
A strapped stage has two licons on each feed pad, and two mcons on each of
its input pads and on each of its p drains.

## Strapped stages

Fed from its input pad alone, a wide stage reaches its far gates through a
long run of poly: in the unstrapped uxt_inv_16 the farthest gate lay 1.6 kohm
from pin A. A wide stage therefore takes its input at more places and joins
them in met1.

- **Feed pads.** A feed pad, drawn like the input pad, sits in the track above
  the middle source of each group of gate lines, short of the last finger. A
  group is 8 gate lines unless the generator call gives another multiple of
  4. The two drains beside a feed pad carry their risers on their far sides,
  and the gates on either side of its source stand 0.07 um further out, so
  that the pad keeps the widened li.3 to the risers.
- **Input strap.** Every pad of the stage, the input pad included, carries two
  mcons, and a met1 strap just below the pads joins them. Pin A keeps its li1
  pad at the cell's left, now with met1 over it.
- **Drain strap.** The feed pads split the drain bar. Every p drain carries two
  mcons at its top, and a met1 bar along the top of the p row joins them,
  clear of VPWR by the widened m1.2. The output label sits at the middle of
  this bar.
- **Poly bar.** The poly bar fills the track to the widened poly.4 from both
  rows, 0.41 um tall instead of 0.27 um, which shortens every gate's stub.
- **Output pad.** The last drain bar ends with room for an output pad of two
  mcons whose met1 keeps the widened m1.2 to the input strap, because a
  ring's wiring leaves the cell there along the track.

The table gives the mean resistance from the pin to the gates it drives,
solved from the rc networks that `signoff extract signoff/uxtaper.toml CELL`
writes. For the inner net of a buffer it is taken from the first stage's
drains joined as one node. Sources are counted from 0 at the input pad.

| cell | stage | gate lines | feed pads above sources | unstrapped ohm | strapped ohm |
|---|---|---|---|---|---|
| uxt_inv_8 | | 8 | 2, 6 | 596 | 257 |
| uxt_inv_16 | | 16 | 4, 12 | 932 | 298 |
| uxt_buf_8 | output | 8 | 4 | 676 | 373 |
| uxt_clkbuf_8 | first | 8 | 4 | 554 | 299 |
| uxt_clkbuf_8 | output | 20 | 4, 12 | 1120 | 451 |

By the same measure the kit's sky130_fd_sc_hd__inv_8 and inv_16 have 275 and
396 ohm. uxt_inv_8 takes a feed pad every 4 gate lines because one every 8
leaves it at 300 ohm, and it grows from 10 to 11 sites either way. The first
stage of uxt_buf_8 has three fingers and stays as it was.

Note that uxt_clkbuf_16 is drawn unstrapped for now, with a group of 0. Its
p fingers were chosen while its far p gates switched late. Strapped at its
present sizes, the cell rises up to 7.6 % faster than it falls, outside the
balance rows. Its first stage needs an eleventh p finger, and the schematic
must change with the generator call.

## Sizing runs

`make sizing` runs the benches beside the schematics on the schematic netlists at
tt, 1.8 V and 25 C, with the combined models. The input edge is a 60 ps ramp for
uxt_nand2_1 and a 75 ps ramp for uxt_clkbuf_8. Delays are at 50 %.

**uxt_nand2_1** (cells/uxt_nand2_1/fall.spice). The series nfets have two fingers
of 0.645 um each. With one finger the stack is near half as strong as uxt_inv_1.
The pfets were cut from 0.98 to 0.65 um to take self-load off Y; each input still
pulls up through 1.3 um against the 0.98 um of uxt_inv_1.

| load | uxt_inv_1 fall ps | A fall ps | B fall ps |
|---|---|---|---|
| 5 fF | 35.3 | 34.3 | 36.9 |
| 10 fF | 51.7 | 48.2 | 50.7 |
| 20 fF | 84.3 | 75.4 | 77.9 |

At the stated load of 10 fF, about four uxt_inv_1 inputs, both edges are faster
than uxt_inv_1. Note that at 5 fF the B edge is 4.7 % slower, because the
uncontacted X nodes and the larger Y drain weigh more at a light load. The benches
cells/uxt_nand2_1/ramps_tt.spice and ramps_ss.spice, also run by `make sizing`,
hold the load at 10 fF and vary the input ramp, the second at ss, 1.6 V and
100 C:

| corner | ramp | uxt_inv_1 fall ps | A fall ps | B fall ps |
|---|---|---|---|---|
| tt | 25 ps | 43.9 | 41.0 | 44.2 |
| tt | 150 ps | 72.2 | 66.6 | 66.2 |
| ss | 25 ps | 64.5 | 65.0 | 70.2 |
| ss | 60 ps | 73.3 | 72.9 | 78.2 |
| ss | 150 ps | 96.3 | 93.7 | 96.7 |

The B edge is up to 8.8 % slower than uxt_inv_1 at ss, and A stays within
0.8 %. The rings therefore take their feedback on A, next to Y,
and the enable on B.

**Clock buffers** (cells/uxt_clkbuf_8/skew.spice and cells/uxt_clkbuf_16/skew.spice).
The first stage is sqrt(8 / 1) = 2.83 unit fingers, rounded to 3, and sqrt(16 /
1) = 4. A clock buffer must keep rise and fall delay equal over its range of
load and in a chain of itself, where its input edge is its own output edge.
A pair of stages that only cancel each other's imbalance at one load does not
do that: our first uxt_clkbuf_8, balanced at 50 fF alone, was -10 % at 10 fF,
+20 % at 200 fF and +6.7 % on the third buffer of a chain with 50 fF on each
output. So each stage now takes enough p fingers to be balanced on its own,
and the sign-off rows hold the skew within 5 % on the cell alone from 10 to
200 fF for each x8 of drive, and on the third buffer of a chain of the cell
with 50 fF on each output for each x8. The fingers were chosen on the
extracted cells with `signoff sim signoff/uxtaper.toml clkbuf_8_skew --at
cload=...` and the same for clkbuf_16_skew.

The rows judge no other chain. In a chain of the bare cell, each output loaded
by the next buffer's input alone, uxt_clkbuf_8 misses 5 % at ss_100C_1v60. No
bench of ours loads a chain that way.

| cell | p fingers, first and output stage | worst skew alone | at | skew in a chain at 50 fF for each x8 |
|---|---|---|---|---|
| uxt_clkbuf_8 | 8, 20 | 3.92 % | ss_100C_1v60, 10 fF | -1.83 % at tt_025C_1v80 |
| uxt_clkbuf_16 | 10, 40 | 4.87 % | ss_100C_1v60, 100 fF | -3.53 % at tt_025C_1v80 |

The skew is the rise delay less the fall delay over their mean, with a 75 ps
input ramp from 0 to 100 %. uxt_clkbuf_8 kept its fingers when it was
strapped, and its worst skew alone fell from 4.63 % to 3.92 %. The margins to
the 5 % limit are small, and the balance costs area: uxt_clkbuf_8 is 3.0
times the kit's sky130_fd_sc_hd clkbuf_8. The schematic runs of `make
sizing` (cells/uxt_clkbuf_8/sweep.spice and balance.spice) are kept as the
first estimate; the extracted cell rises slower than its schematic, which is
why the choice rests on the extracted runs.

**uxt_buf_4 and uxt_buf_8** are sized for speed with the unit p to n ratio. Their
first stages are sqrt(4 / 1) = 2 and sqrt(8 / 1) = 2.83, rounded to 3, unit
fingers. The thesis's rule will be replaced by the study's own figure once the
taper study has one.

**uxt_tie_1** ties HI and LO through transistors. The diode-connected nfet holds
its node N near the nfet threshold, which turns the HI pfet fully on; the
pfet diode does the same for the LO nfet. Neither output depends on a
resistor or on the other output.

## Flip-flop uxt_dff_1

uxt_dff_1 is a static master-slave flip-flop of transmission gates with clocked
feedback, and Q takes D at the rising edge of CLK. Two inverters inside the cell
make clock_inverted and clock_buffered from CLK, so the pin is one gate load and
the inner clock edges do not follow the driver's slew. D enters through an
inverter. While CLK is low the master gate passes the inverted D onto node
master, and the slave keeper, a clocked inverter, holds node slave. When CLK
rises the master gate closes and the master keeper closes the master loop, and
the slave gate opens, so slave takes the value that D had at the edge. The
slave inverter drives the output inverter, so Q is never driven straight from a
storage node.

| pin | direction | gate load or drive |
|---|---|---|
| CLK | input | n 0.645 um and p 0.98 um, as pin A of uxt_inv_1 |
| D | input | n 0.645 um and p 0.65 um |
| Q | output | n 0.645 um and p 0.98 um, as uxt_inv_1 |
| VPWR, VGND | supply | |
| VPB, VNB | body | tied by uxt_tap_1 |

The cell has 24 devices, as many as the kit's dfxtp_1, each of one finger with
L 0.15 um. The keepers are series stacks of two nfets and two pfets whose clocked
devices sit next to the storage node.

| stage | input | output | conducts while | n W um | p W um |
|---|---|---|---|---|---|
| clock inverter | CLK | clock_inverted | | 0.645 | 0.98 |
| clock buffer | clock_inverted | clock_buffered | | 0.645 | 0.98 |
| data inverter | D | data_inverted | | 0.645 | 0.65 |
| master gate | data_inverted | master | CLK low | 0.645 | 0.65 |
| master inverter | master | master_inverted | | 0.645 | 0.98 |
| master keeper | master_inverted | master | CLK high | 0.645 x 2 in series | 0.65 x 2 in series |
| slave gate | master_inverted | slave | CLK high | 0.645 | 0.65 |
| slave inverter | slave | slave_inverted | | 0.645 | 0.98 |
| slave keeper | slave_inverted | slave | CLK low | 0.645 x 2 in series | 0.65 x 2 in series |
| output inverter | slave_inverted | Q | | 0.645 | 0.98 |

Under the relaxed rules every contacted terminal holds two licons side by side,
which needs 0.61 um of diffusion across the finger: two licons of 0.17 um at the
widened 0.19 um, with 0.04 um of enclosure on each side. So no device is
narrower than the unit n finger of 0.645 um or the 0.65 um p finger of
uxt_nand2_1, where the kit's latches use 0.36 to 0.42 um. The inner node of each
keeper stack needs no contact, which the relaxed rules allow. The five inverters
on the path from CLK to Q take the unit fingers of uxt_inv_1. The transmission
gates, the keepers and the data inverter take the 0.65 um p finger, which keeps
the storage nodes light. With 0.65 um pfets in the master and slave inverters as well, Q
fell 19 ps later in the capture bench at 5 fF and tt (207.7 against 188.4 ps)
and rose within 1 ps of the same time.

The layout is not drawn yet. uxt_dff_1 has no generator call, so it has no
sites, area or cut counts and stands in none of the tables above, and its
checks stand in signoff/pending. The kit's sky130_fd_sc_hd__dfxtp_1 has 16
sites, 24 devices and 20.02 um2, and the specification row dff_1_area sets
our limit.

### Capture bench

cells/uxt_dff_1/capture.spice (tt, 1.8 V, 25 C) and capture_ss.spice (ss,
1.6 V, 100 C) clock four copies of the schematic netlist on one CLK and one D,
with 5, 10, 20 and 50 fF on Q. The period is 4 ns and every edge a 60 ps ramp.
D changes 1.5 ns before a rising edge. It also carries a pulse of 0.5 ns while
CLK is high, 1 ns after an edge, and one of 0.2 ns while CLK is low, ending
1 ns before an edge. After each of the eight rising edges Q must come
within 5 % of the supply to the value that D had at the edge and stay within
10 % until the next edge. A miss prints a line that starts with mismatch, and
the deck then exits with status 1. Clock to Q is timed from CLK at 50 % to Q at
50 %.

| load | tt rise ps | tt fall ps | ss rise ps | ss fall ps |
|---|---|---|---|---|
| 5 fF | 200.7 | 188.4 | 300.8 | 281.5 |
| 10 fF | 239.1 | 207.1 | 353.9 | 309.4 |
| 20 fF | 314.8 | 240.8 | 458.4 | 360.3 |
| 50 fF | 540.5 | 338.4 | 769.9 | 508.6 |

Both decks capture at every load. The figures come from `ngspice -b
cells/uxt_dff_1/capture.spice` and `ngspice -b cells/uxt_dff_1/capture_ss.spice`,
run in the project root on build/spice/uxt_dff_1.spice and the model files that
`make sizing` writes. Q rises more slowly than it falls at every load, and the
more so the larger the load, as uxt_inv_1 does, whose fingers the output
inverter has.
