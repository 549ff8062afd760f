# Test structures

The structures are blocks made of our row cells, drawn to be measured on the
die. structures/ring.tcl describes each ring once, and three things are built
from that description: the netlist of cell instances that LVS compares with,
the Magic layout, and the netlist of the rings of uxt_bank, which OpenROAD
places and routes in its own rows. The ring bench simulates the
extracted ring and holds it to the walk of our Liberty around its loop.
structures/chain.tcl chooses and describes the tapered chains in the same way,
and the chain bench holds each chain's delay at its stated load to the walk of
our Liberty along it.

## Rings

A ring is uxt_nand2_1 with the feedback on A and EN on B, followed by 30
inverters or 15 buffers of one cell. The NAND has the drive of uxt_inv_1, so a
cell whose input is more than four times that of uxt_inv_1 is reached through
a pair of inverters. The pair keeps the loop odd, and no stage then drives
more than four times the input of the inverter of its own drive.

| ring | taper | stages | inversions | greatest load over own input |
|---|---|---|---|---|
| uxt_ring_inv_1 | none | 30 x uxt_inv_1 | 31 | 1.00 |
| uxt_ring_inv_2 | none | 30 x uxt_inv_2 | 31 | 1.93 |
| uxt_ring_inv_4 | none | 30 x uxt_inv_4 | 31 | 3.79 |
| uxt_ring_inv_8 | uxt_inv_2, uxt_inv_4 | 30 x uxt_inv_8 | 33 | 2.11 |
| uxt_ring_inv_16 | uxt_inv_4, uxt_inv_8 | 30 x uxt_inv_16 | 33 | 3.79 |
| uxt_ring_buf_4 | none | 15 x uxt_buf_4 | 1 | 1.95 |
| uxt_ring_buf_8 | none | 15 x uxt_buf_8 | 1 | 2.88 |
| uxt_ring_clkbuf_8 | uxt_inv_2, uxt_inv_4 | 15 x uxt_clkbuf_8 | 3 | 1.97 |
| uxt_ring_clkbuf_16 | uxt_inv_2, uxt_inv_4 | 15 x uxt_clkbuf_16 | 3 | 1.97 |

The ratios are input capacitances from the typical Liberty, checked by the
unit test ring-taper-rule. All nine rings are drawn.

With EN low the NAND gives 1 and every node settles. A uxt_inv_1 taps node_01,
the first node after the NAND, so that the tap loads the first stage after the
NAND and not the NAND itself. Where node_01 idles at 1, as in a buffer ring
without a taper, a second uxt_inv_1 restores the level, so OUT idles at 1 in
every ring.

| port | direction | function |
|---|---|---|
| EN | input | 1 runs the ring; 0 stops it |
| OUT | output | the tapped ring, 1 while stopped |
| VPWR | inout | supply, the shared rail of the two rows |
| VGND | inout | ground, on the outer rail of each row, joined by the level above |

### Floorplan

Each ring is two abutted rows that share the VPWR rail. Row 0 runs from the
NAND to the right. Row 1 is turned through 180 degrees and runs back, so both
the turn and the feedback cross between rows at the row ends. The split
between rows makes the two rows as nearly equal in width as the order allows.
Each row starts and ends with uxt_tap_1 and holds a further tap wherever a
cell would lie more than 14 um from one, the distance the block's tapcell
uses. The taps tie the wells inside the ring.

### Wiring

Every net is joined on pads of two mcons. An input pad sits on the cell's
input pin along x. An output pad sits on the rightmost piece of the output pin
that holds a pair, along x on the li1 strip that joins the fingers of a wide
cell, and along y on the narrow column of a single finger. A net whose pads
see nothing else between them takes a met1 bar on the input track, so every
stage of one row sees the same short bar. Where another pad or the NAND's B
pin lies between, the net takes an upper met1 track with a jog
from each pad; this is the case for the NAND's output, node_01 past the tap,
and the feedback into the NAND. A net that changes rows goes through the end
taps, on two via1 cuts and met2. Only those two nets, and the stages that
step over an inner tap, see a longer wire.

All met1 spacings of the wiring are at least the widened 0.16 um, and the
yield deck runs on every ring's GDS.

### Bench

structures/bench.tcl is the bench that signoff runs for each ring at each
corner, on the ring's rc extraction with signoff's model header. The ring's
VGND is node 0, VPWR comes from the corner's supply and OUT drives a fixed
2.5 fF, about the input of uxt_inv_1. EN is low for 0.5 ns, high for 2.6
periods and low again for 1.5 periods, in periods of the bench's table. A ring
that has not stopped by then is run again with EN low for 3 periods, which
leaves room for a stop of 2 periods, the limit, and a quiet period after it.
The transient uses the trapezoidal rule at a fixed maximum step and the KLU
solver, in one ngspice thread.

| figure | definition |
|---|---|
| period_ps, high_ps | mean period and high time of OUT over 2 periods from its first rise after the first full-swing edge, timed at half of vdd |
| period_error_pct, high_error_pct | the walk's figure less ngspice's, over ngspice's, in % |
| swing_pct | OUT halfway through each high time less OUT halfway through each low time, over vdd |
| start_periods | EN rising to the first full-swing OUT edge, over the period |
| stop_periods | EN falling to the last moment at which any ring node lies more than 10 % of vdd from both rails, over the period |
| cpu_s | user and system time of the ngspice run |

The swing is read mid-level because OUT overshoots both rails by about 5 % of
vdd at its edges. The bench fails, with no figure, when OUT makes no full-swing
edge, rises fewer than three times, or has a node between the rails in the last
period of the longer run, and on any ngspice error or a missing or garbled
output.

The walk (structures/walk.tcl) goes round the loop on the corner's Liberty.
Each stage's load is the next pin capacitance of the edge it sees, the tap's
pin on node_01, and the net's wiring. The wiring of a net is its capacitance in
the flat ring extraction less the driver's output node and the receivers' input
nodes in their own cell extractions, which the Liberty tables already hold. The
slew is carried from stage to stage, and rising and falling walks alternate
until a walk ends on the slew the walk before it started from, within 1 fs, or
fail after 40 walks. A point past the end of a table index is extended along
the line through the two points at that end. The period is the sum of a rising
and a falling walk, and the high time follows node_01 through the tap and the
restoring inverter to OUT, which carries the bench's 2.5 fF.

### Time step

`tclsh structures/bench.tcl -halve RING` runs the deck at a maximum step of
40 ps and halves it until two runs differ by less than 0.2 % in period; the
coarser of that pair is fixed in the bench's table. The periods below are in ps.
The first three rings were halved on the extractions of build/extracted/ made
while the bench was written. The other six were halved from 20 ps (`-from 20`)
on signoff's extractions, each run as a command bench of `signoff sim` at one
corner.

| ring | corner | 40 ps | 20 ps | 10 ps | 5 ps | 2.5 ps | fixed |
|---|---|---|---|---|---|---|---|
| uxt_ring_inv_1 | tt | 2955.11 | 2862.32 | 2841.23 | 2834.91 | 2833.27 | 5 ps |
| uxt_ring_inv_1 | ss | 4351.87 | 4302.55 | 4288.88 | 4285.19 | | 10 ps |
| uxt_ring_buf_4 | tt | 2834.44 | 2720.25 | 2694.63 | 2688.31 | 2686.65 | 5 ps |
| uxt_ring_buf_4 | ss | 4073.27 | 4019.03 | 3999.36 | 3995.56 | | 10 ps |
| uxt_ring_clkbuf_8 | tt | 4039.07 | 3968.05 | 3946.29 | 3940.75 | | 10 ps |
| uxt_ring_clkbuf_8 | ss | 5718.03 | 5671.77 | 5659.27 | 5656.21 | | 10 ps |
| uxt_ring_inv_2 | tt | | 2510.16 | 2475.97 | 2469.03 | 2467.22 | 5 ps |
| uxt_ring_inv_2 | ss | | 3710.50 | 3693.32 | 3689.26 | | 10 ps |
| uxt_ring_inv_4 | tt | | 2559.49 | 2525.23 | 2518.42 | 2516.75 | 5 ps |
| uxt_ring_inv_4 | ss | | 3751.66 | 3735.55 | 3731.77 | | 10 ps |
| uxt_ring_inv_8 | tt | | 2820.63 | 2807.05 | 2800.59 | 2798.86 | 5 ps |
| uxt_ring_inv_8 | ss | | 4171.75 | 4156.78 | 4152.92 | | 10 ps |
| uxt_ring_inv_16 | tt | | 2949.46 | 2927.06 | 2920.94 | 2919.33 | 5 ps |
| uxt_ring_inv_16 | ss | | 4314.97 | 4301.40 | 4297.81 | | 10 ps |
| uxt_ring_buf_8 | tt | | 3160.32 | 3138.65 | 3133.06 | | 10 ps |
| uxt_ring_buf_8 | ss | | 4662.95 | 4649.95 | 4646.70 | | 10 ps |
| uxt_ring_clkbuf_16 | tt | | 5878.04 | 5862.24 | 5858.52 | | 10 ps |
| uxt_ring_clkbuf_16 | ss | | 7856.01 | 7845.99 | | | 20 ps |

The moves shrink three to four times at each halving, as a second-order method
gives, so the period at the fixed step lies 0.07 to 0.19 % above that of a
vanishing step, and the error figures read that much more negative.

### Cost

Most of a wide ring's CPU time goes into the transient: for uxt_ring_clkbuf_8 at
tt, 53 s of 60 s, of which 55 % is device evaluation and 34 % is factoring, at
3.4 Newton iterations a 10 ps step. We measured these levers on short runs:

- The KLU solver takes a third of the time of ngspice's default solver for the
  same points and the same period.
- The cells' rc networks double the equations and make the transient 2.4 times
  as long. They also make the ring 26 % slower than a capacitance-only
  extraction, so that resistance is real delay and stays in the netlist.
- Each kit transistor carries its 48 model bins. `ngspice -D skywaterpdk`
  halves the time to expand them and leaves the waveform the same byte for
  byte.
- The step is the largest lever. Halving it costs 1.6 to 1.7 times the
  transient. A free step with ngspice's default truncation error gave a wrong
  period, and the Gear method read 2.6 % off at 20 ps against 0.7 % for the
  trapezoidal rule.
- reltol between 1e-4 and 3e-3 moved the iteration count by about 3 %.

A ring of uxt_nand2_1 and 15 uxt_clkbuf_8 with the default solver and a 2 ps cap
would take about 13 times our transient, some 12 minutes for 28 ns. That agrees
with a trial outside the project that did not finish in 14 minutes; we did not
run that trial.

### Results

From the signoff run of `taskset -c 0,1 bash .ci/run` on a clean clone of
commit ac5af29, two cores shared with the other steps of make check
(doc/budget.md). Times are in ps and errors are the walk against ngspice. A bold
error misses its 5 % row and stands in signoff/pending.

| ring | stages | size um | area um2 | corner | period | high | period error % | high error % | swing % | start | stop | bench CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| uxt_ring_inv_1 | NAND + 30 | 25.30 x 5.44 | 152.03 | tt | 2834.9 | 1416.6 | -2.26 | -2.07 | 100.05 | 0.054 | 0.261 | 5.2 |
| | | | | ss | 4288.9 | 2144.5 | **-5.22** | -5.00 | 100.06 | 0.055 | 0.282 | 4.1 |
| uxt_ring_inv_2 | NAND + 30 | 33.58 x 5.44 | 201.04 | tt | 2469.0 | 1221.7 | -1.05 | -1.14 | 100.00 | 0.058 | 0.272 | 7.8 |
| | | | | ss | 3693.3 | 1830.7 | -3.90 | -4.03 | 100.01 | 0.059 | 0.263 | 6.9 |
| uxt_ring_inv_4 | NAND + 30 | 46.92 x 5.44 | 280.02 | tt | 2518.4 | 1233.0 | 0.57 | 0.29 | 100.01 | 0.061 | 0.272 | 23.3 |
| | | | | ss | 3735.6 | 1834.5 | -2.28 | -2.68 | 100.00 | 0.064 | 0.258 | 19.9 |
| uxt_ring_inv_8 | NAND + 2 + 30 | 85.56 x 5.44 | 508.76 | tt | 2800.6 | 1392.1 | -1.59 | -1.75 | 99.95 | 0.059 | 0.268 | 57.9 |
| | | | | ss | 4156.8 | 2069.2 | -3.87 | -3.99 | 99.94 | 0.060 | 0.254 | 44.1 |
| uxt_ring_inv_16 | NAND + 2 + 30 | 146.28 x 5.44 | 868.23 | tt | 2920.6 | 1441.8 | -3.20 | -3.56 | 99.97 | 0.062 | 0.246 | 153.1 |
| | | | | ss | 4301.2 | 2127.8 | **-5.75** | **-6.09** | 99.98 | 0.064 | 0.285 | 113.5 |
| uxt_ring_buf_4 | NAND + 15 | 41.40 x 5.44 | 247.34 | tt | 2688.3 | 1217.8 | -1.19 | -2.59 | 100.01 | 0.086 | 0.251 | 19.8 |
| | | | | ss | 3999.4 | 1833.0 | -2.15 | -3.49 | 100.01 | 0.088 | 0.276 | 13.3 |
| uxt_ring_buf_8 | NAND + 15 | 57.96 x 5.44 | 345.37 | tt | 3138.7 | 1357.4 | -1.98 | -3.63 | 100.00 | 0.082 | 0.272 | 27.9 |
| | | | | ss | 4649.9 | 2044.2 | -2.40 | -3.86 | 100.00 | 0.084 | 0.265 | 36.3 |
| uxt_ring_clkbuf_8 | NAND + 2 + 15 | 129.72 x 5.44 | 770.19 | tt | 3671.6 | 1863.1 | -2.98 | -4.64 | 99.99 | 0.045 | 0.066 | 55.9 |
| | | | | ss | 5474.6 | 2826.7 | -3.78 | **-5.07** | 99.99 | 0.046 | 0.179 | 81.6 |
| uxt_ring_clkbuf_16 | NAND + 2 + 15 | 210.68 x 5.44 | 1249.48 | tt | 5859.5 | 2904.2 | **-6.92** | **-5.81** | 100.04 | 0.028 | 0.253 | 144.8 |
| | | | | ss | 7853.4 | 3962.4 | **-7.28** | **-5.81** | 100.03 | 0.032 | 0.273 | 99.3 |

Size is the LEF's and area signoff's area figure. The nine benches took 915
CPU-s, 15.2 CPU-min, in that run, against 1302 CPU-s with the longer run
window of the bench before (commit 70082c4, eight benches sharing the
machine). signoff extracts the wide rings again on each run, which alone can
move the period of the uxt_clkbuf_16 ring by 10 ps. Of the 90 ring rows 82 pass. The
misses are the ring of uxt_inv_1 at ss, the high time of the uxt_clkbuf_8 ring
at ss, and the rings of uxt_inv_16 at ss and of uxt_clkbuf_16 at both corners,
where the walk runs fastest (Supply of the wide rings, below).

### Mismatch spread

The row ring_inv_1_spread runs the uxt_inv_1 ring's bench at tt on 30
mismatch samples with signoff's fixed seeds and reports the sample standard
deviation of the period over its mean. It is a stretch row, printed and
gating nothing, and it is the spread against which a measured die is judged.
signoff sets SIGNOFF_SEED for a sample run only, and the bench then ends the
run where EN would fall and prints the period, the step and the CPU time
alone, without the walk and the stop.

| ring | corner | samples | least period ps | greatest ps | mean ps | sigma ps | sigma / mean | CPU s |
|---|---|---|---|---|---|---|---|---|
| uxt_ring_inv_1 | tt | 30 | 2816.2 | 2870.7 | 2838.1 | 13.5 | 0.475 % | 154.7 |

From the same signoff run. signoff printed 0.004751766, and the ratio
computed again from the 30 periods in the runs' logs is the same.

The wiring of one net was summed by hand as a second figure: node_05 of
uxt_ring_inv_1 holds 16 capacitors, 0.91623 fF in all, less 0.34535 fF of
uxt_inv_1's Y node and 0.37058 fF of its A node in their own extractions,
0.20030 fF of wiring, where the walk gives 0.2003 fF. Most nets of that ring
carry about 0.20 fF; node_00, node_01, the turn node_13 and the feedback
node_30 carry 0.55, 0.55, 0.88 and 1.09 fF.

### Where the walk misses

The walk is fast on every ring at both corners. We looked for the cause on a
chain of eight uxt_inv_1 from their extraction, each node carrying 0.2 fF as in
the ring, at a 0.5 ps step, and timed its fourth stage. Delays are falling and
rising output, in ps.

| run | ss | tt |
|---|---|---|
| stage in the chain | 55.95 / 75.42 | 35.50 / 51.83 |
| straight ramp of the chain's slews, the same real load | 51.96 / 70.27 | 33.73 / 49.12 |
| straight ramp, an ideal capacitor of the Liberty pin capacitance | 54.83 / 73.59 | 35.87 / 51.17 |
| the chain's own edge, the same ideal capacitor | 59.42 / 78.72 | 37.84 / 53.85 |
| Liberty at the chain's slews | 54.16 / 73.61 | 35.18 / 51.51 |
| the walk's settled chain | 54.08 / 71.46 | 35.00 / 50.64 |

Two effects pull against each other:

- **Edge shape.** A stage driven by a real edge is 7.5 % slower at ss than one
  driven by a straight ramp of the same 20 to 80 % slew, and 5.4 % at tt,
  because the real edge has a long tail.
- **Load.** The Liberty pin capacitance is the whole charge over the swing,
  which holds the receiver's full Miller charge. Up to its own 50 % crossing
  a receiving uxt_inv_1 draws 2.10 and 1.88 fF at ss, rising and falling,
  against 2.38 fF over the whole swing, so a stage sees a lighter load than
  Liberty charges it with.

On a straight ramp the edge effect is the larger, and the walk runs fast. We
then characterised the ring cells with a cell-shaped edge (char/waveform.tcl
takes it from the fourth stage of that chain at tt and averages the rising and
falling shapes; the characteriser has it behind one word in char/method.tcl).
The walk then ran slow on every ring, past the limit on the uxt_inv_1 ring.
These runs were made before the input of uxt_clkbuf_8 was strapped.

| ring | corner | straight edge, period / high % | shaped edge, period / high % |
|---|---|---|---|
| uxt_ring_inv_1 | tt | -2.26 / -2.07 | +6.85 / +6.66 |
| uxt_ring_inv_1 | ss | -5.22 / -5.00 | +6.41 / +6.26 |
| uxt_ring_buf_4 | tt | -1.19 / -2.59 | +3.57 / +2.14 |
| uxt_ring_buf_4 | ss | -2.15 / -3.49 | +3.32 / +2.10 |
| uxt_ring_clkbuf_8 | tt | -4.26 / -4.59 | +0.45 / -0.29 |
| uxt_ring_clkbuf_8 | ss | -4.73 / -5.08 | +0.87 / +0.07 |

The shaped edge therefore stays off and the library keeps the straight ramp,
which misses two rows by 0.22 and 0.08 points where the shaped edge would miss
four by up to 1.85. A capacitance read up to the input's 50 % crossing brought
every ring within 2.4 % in a trial, but it moved with the grid point (inv_1 to
-3.5 % at the fastest point) and put the falling capacitance of uxt_clkbuf_8 at
9.27 fF against 13.19 fF, past the factor of 1.35 that signoff's capacitance
check allows. We leave the definition as charge over the whole swing.

The bottom row of the uxt_inv_1 ring is about 1.7 % slower per stage than the
top row with the same 0.2 fF of wiring; we have not found why.

### Supply of the wide rings

The rings of uxt_inv_16 and uxt_clkbuf_16 miss their rows by more than the
others, and the wide cells draw the most current. We ran the ring bench by hand
on copies of signoff's extraction in which resistors between two pieces of
VPWR or of VGND were set to 1 mohm, at the step of the bench's table. Errors
are the walk against ngspice, period / high, in %.

| ring | corner | as extracted | supply resistors under 2 ohm shorted | every supply resistor shorted |
|---|---|---|---|---|
| uxt_ring_inv_1 | ss | -5.22 / -5.00 | -5.21 / -4.98 | -1.33 / -1.23 |
| uxt_ring_inv_16 | tt | -3.20 / -3.56 | | +4.39 / +3.98 |
| uxt_ring_inv_16 | ss | -5.75 / -6.09 | -4.58 / -4.93 | +0.40 / +0.01 |
| uxt_ring_clkbuf_8 | tt | -2.98 / -4.65 | | +4.00 / +1.65 |
| uxt_ring_clkbuf_16 | tt | -6.92 / -5.81 | -6.24 / -5.10 | -1.77 / -1.25 |
| uxt_ring_clkbuf_16 | ss | -7.28 / -5.81 | | -2.58 / -1.79 |

To see what the met1 rails themselves cost, we then drew a met3 strap over
each rail of every ring and chain, joined to the rail through two via1 and two
via2 cuts in the taps, and ran the benches in `signoff sim` on that layout. The
strap passed signoff's drc, lvs, lef and original checks and the yield deck.
It moved the ngspice period of the uxt_inv_16 ring at ss from 4301.3 to 4299.4
ps and of the uxt_clkbuf_16 ring at tt from 5859.5 to 5860.3 ps, and the mean
delay of uxt_chain_1000ff from 480.94 to 479.10 ps at tt. The rails fed at one
label therefore cost the rings nothing that matters, and the strap is not kept.

The walk's bias lies instead in the larger supply resistances of the flat ring,
its li1 and contact paths and the well pieces between taps. Shorting every
supply resistor also removes the paths inside each cell that its own
extraction holds and its Liberty already carries, so the last column
overshoots. We did not separate the two shares, and the rows of the two rings
stand in signoff/pending.

### The rise and fall fault

The fault ring_reader_rise_fall_swapped makes the walk's reader give fall tables
for rise and rise for fall. The reader's unit test reader-rise-fall-order fails
on it, and signoff's faults check runs it that way. We also ran the three ring
benches with the fault in a copy of the project, before the input of
uxt_clkbuf_8 was strapped. The period does not see it;
the high time sees it where the two walks differ.

| ring | corner | high error % clean | high error % with the fault |
|---|---|---|---|
| uxt_ring_inv_1 | tt | -2.07 | -2.32 |
| uxt_ring_inv_1 | ss | -5.00 | -5.45 |
| uxt_ring_buf_4 | tt | -2.59 | +20.71 |
| uxt_ring_buf_4 | ss | -3.49 | +16.97 |
| uxt_ring_clkbuf_8 | tt | -4.59 | -5.92 |
| uxt_ring_clkbuf_8 | ss | -5.08 | -9.21 |

uxt_ring_buf_4 sees it plainly, because its rising walk is a fifth longer than
its falling one. uxt_ring_clkbuf_8 is balanced stage by stage, so its walks
differ only through the NAND and the taper, and the fault moves its high time
by 1.3 and 4.1 points. uxt_ring_inv_1 moves by less than half a point, because
each inverter takes one rise and one fall in either walk: its high-time row
does not see the fault at tt, and at ss only because that row already misses.

## The bank in ngspice

uxt_bank takes its rings from the same description as the ring structures.
The unit tests under RINGS AS MEASURED in tests/block.test compare each ring of
the bank with its structure instance by instance, by cell, instance name and
the net on every signal pin, and fail on five planted differences.

OpenROAD routes the bank's rings in its own rows, so their nets carry more
wire than the abutted structures. block/analog.tcl runs the routed bank in
ngspice at tt, one run for each address. `signoff extract` cannot extract the
bank through signoff/uxtaper.toml, which holds it only under [routed]
("uxt_bank is not in library.cells and has no [[cell]] entry"), so
block/analog_bank.toml lists it as a cell whose schematic is the routed
Verilog written as SPICE. signoff extract then runs LVS on it and writes a
flat rc netlist with the Verilog's net names, 4,991 devices. ADDR is set from
the start and EN rises after every ring node has settled at its idle level.
Each ring runs at the step that halving fixed for its structure.

The check fails when OUT makes no full-swing edge or fewer edges than two
periods need, when an address without a ring moves OUT, when a ring node has
not settled before EN rises, or on any ngspice error or garbled output. It
holds each bank ring's period to the walk on the bank's own wiring within the
5 % of the ring rows. `make bank-analog` runs every address. `make check` runs
address 6 alone, because one run takes 4 to 14 CPU-min and 3.3 GB.

From `make bank-analog` on this machine, two runs at a time. Errors are the walk
against ngspice, and the structure periods are those of the Results above.

| address | ring | bank period ps | walk on the bank's wiring ps | error % | structure period ps | bank over structure % | CPU s |
|---|---|---|---|---|---|---|---|
| 0 | uxt_ring_inv_1 | 3547.9 | 3362.0 | **-5.24** | 2834.9 | +25.2 | 856.1 |
| 1 | uxt_ring_inv_2 | 2726.4 | 2636.6 | -3.29 | 2469.0 | +10.4 | 772.8 |
| 2 | uxt_ring_inv_4 | 2735.9 | 2653.0 | -3.03 | 2518.4 | +8.6 | 792.6 |
| 3 | uxt_ring_inv_8 | 2911.5 | 2819.9 | -3.14 | 2800.6 | +4.0 | 790.5 |
| 4 | uxt_ring_inv_16 | 2990.1 | 2873.6 | -3.89 | 2920.2 | +2.4 | 806.1 |
| 5 | uxt_ring_buf_4 | 2844.4 | 2745.1 | -3.49 | 2688.3 | +5.8 | 770.1 |
| 6 | uxt_ring_buf_8 | 3288.1 | 3146.7 | -4.30 | 3138.7 | +4.8 | 514.5 |
| 7 | uxt_ring_clkbuf_8 | 3856.4 | 3635.4 | **-5.73** | 3671.3 | +5.0 | 561.2 |
| 8 | uxt_ring_clkbuf_16 | 5574.3 | 5552.9 | -0.38 | 5859.5 | -4.9 | 734.2 |

Every ring toggled with a swing of 99.93 to 99.99 % of vdd. The seven
addresses without a ring, 9 to 15, held OUT between 1.799 and 1.827 V for
4.37 ns with EN high, at 232 to 268 CPU-s each. All sixteen runs took 8,365
CPU-s, about 139 CPU-min. The runs of addresses 0 and 5 were made with a
longer window than the others, 10.6 and 8.7 ns, so their CPU times are a
little higher.

- The bank's rings run slower than the structures, by a quarter for
  uxt_inv_1, whose loop nets carry 1.30 fF each of routed wiring against 0.20
  fF in the structure. The wide rings, whose own input loads dwarf the
  wiring, differ by 2 to 5 %.
- The uxt_clkbuf_16 ring is the one bank ring faster than its structure, and
  the walk agrees with it within 0.4 %. We have not found why.
- The walk runs fast on eight of the nine bank rings, as on the structures,
  and misses the 5 % on the uxt_inv_1 and uxt_clkbuf_8 rings. Both stand in
  signoff/pending.
- Two checks of the step: the uxt_inv_1 ring at 10 ps gave 3552.8 ps against
  3547.9 ps at 5 ps, and the uxt_buf_8 ring at 5 ps 3282.8 ps against 3288.1
  ps at 10 ps, both within 0.2 %.
- Three extractions of the same GDS gave between 64,532 and 64,727 resistors,
  because Magic builds the resistor networks in another order on each run. The
  capacitances and the walk did not change, and the periods of addresses 6
  and 8 moved by 0.07 % at most.

## Chains

A chain drives a stated load of 100 fF, 300 fF or 1 pF from a first stage of
uxt_inv_1. With Y the load over the input of uxt_inv_1 and S_o = 3.51, the
scaling factor of uxt_inv_1 at tt from the taper study (doc/taper.md, Results,
`make taper` in build/study/taper/uxt_inv_1/tt_025C_1v80), the optimum stage
count is N_o = ln Y / ln S_o and r is its integer part. As in Performance
Analysis and Optimized Design of CMOS Buffers, Section 3.3.2, chains of r and
r + 1 stages are compared, each at S = Y^(1/N). Where the thesis compares its
model, we time both candidates from the typical Liberty, and the faster is
built. Both are drawn, so the bench can measure the choice after extraction.

- Stage i after the first is the sum of library inverters whose input
  capacitance is nearest to S^i times that of uxt_inv_1. The input of a cell is
  the mean of its rise and fall capacitance on A, and a sum holds at most one of
  each inverter below uxt_inv_16. Among sums equally near, the one of fewer
  cells wins, then the one with its larger cells first.
- The walk starts from a 0.06 ns edge, 20 to 80 %, at A and carries the slew
  from stage to stage. Each net is loaded by the pin capacitance of the edge
  that it carries.
- A stage of cells in parallel splits the net's load among its members in
  proportion to their input capacitance, and its delay and slew are the means
  of the members' figures weighted in the same way.
- The choice is made on the mean of the rising and the falling input edge.
  Candidates within 1 fs of each other are equal, and then the chain of r
  stages is built because it is smaller.
- The chooser reads the committed typical Liberty, lib/uxtaper__tt_025C_1v80.lib,
  the view that a user of the library has.

An odd count of stages inverts, and the output pin is then Y. An even count
buffers, and the output pin is X.

| port | direction | function |
|---|---|---|
| A | input | chain input, the A pin of the first uxt_inv_1 |
| Y or X | output | drives the stated load; Y is the inverse of A and X equals A |
| VPWR | inout | supply, the top rail |
| VGND | inout | ground, the bottom rail |

### The choice

From `tclsh structures/chain.tcl table` on the committed typical Liberty.
The thesis's column takes its own S_o of 3.37 with the gamma that gives it,
3.37 (ln 3.37 - 1) = 0.724, and its comparison of r (Y^(1/r) + gamma) with
(r + 1) (Y^(1/(r+1)) + gamma).

| load | Y | N_o at 3.51 | r | built | N_o at 3.37 | r | the thesis builds |
|---|---|---|---|---|---|---|---|
| 100 fF | 41.1 | 2.96 | 2 | 3 | 3.06 | 3 | 3 |
| 300 fF | 123.3 | 3.83 | 3 | 4 | 3.96 | 3 | 4 |
| 1000 fF | 410.8 | 4.79 | 4 | 5 | 4.95 | 4 | 5 |

Both rules build the same stage count at every load. They differ at 100 fF in
what they compare. Our S_o puts N_o just under 3, so we weigh 2 stages against
3, while the thesis's puts it just over and weighs 3 against 4. At 300 fF and 1
pF both compare the same pair.

The candidates, with the Liberty delays of the chooser's walk at tt. Cell area
is the sum of the cells' Liberty areas without the taps.

| chain | stages | output | S | stages after uxt_inv_1 | cell area (um2) | rise (ps) | fall (ps) | mean (ps) |
|---|---|---|---|---|---|---|---|---|
| uxt_chain_100ff | 3 | Y, inverting | 3.451 | uxt_inv_4; uxt_inv_8 + uxt_inv_4 | 32.531 | 239.0 | 309.4 | 274.2 |
| uxt_chain_100ff_alternate | 2 | X, buffering | 6.410 | uxt_inv_4 + uxt_inv_2 + uxt_inv_1 | 20.019 | 262.1 | 306.6 | 284.4 |
| uxt_chain_300ff | 4 | X, buffering | 3.332 | uxt_inv_2 + uxt_inv_1; uxt_inv_8 + uxt_inv_2 + uxt_inv_1; 2 x uxt_inv_16 + uxt_inv_4 + uxt_inv_2 | 95.091 | 355.3 | 366.4 | 360.9 |
| uxt_chain_300ff_alternate | 3 | Y, inverting | 4.977 | uxt_inv_4 + uxt_inv_1; uxt_inv_16 + uxt_inv_8 + uxt_inv_1 | 56.304 | 327.8 | 403.2 | 365.5 |
| uxt_chain_1000ff | 5 | Y, inverting | 3.332 | uxt_inv_2 + uxt_inv_1; uxt_inv_8 + uxt_inv_2 + uxt_inv_1; 2 x uxt_inv_16 + uxt_inv_4 + uxt_inv_2; 7 x uxt_inv_16 + uxt_inv_8 + uxt_inv_4 + uxt_inv_1 | 286.525 | 431.2 | 478.0 | 454.6 |
| uxt_chain_1000ff_alternate | 4 | X, buffering | 4.502 | uxt_inv_4 + uxt_inv_1; uxt_inv_16 + uxt_inv_4 + uxt_inv_1; 5 x uxt_inv_16 + uxt_inv_8 + uxt_inv_4 | 190.182 | 439.8 | 478.9 | 459.4 |

The two candidates lie 3.7 %, 1.3 % and 1.1 % apart, less than the 5 % that
Liberty is held to, which is why both are drawn and the bench reports the
regret.

### Floorplan and wiring

A chain is one row from its input to its load. A tap opens the row and every
stage and closes the row, and a further tap goes into a stage wherever a cell
would lie more than 14 um from one. Each stage takes its input net on the
input track, where an input pad of two mcons sits on each A pin. It drives its
output net on an output track from 2.055 to 2.285 um, above pads of two mcons
that stand along y on the p drains of Y. A cell with a met1 strap on a pin
joins the track with its strap and gets no pad. A net steps down from the
output track to the input track on a met1 jog in the middle of the tap that
opens the next stage. The nets of a stage of cells in parallel therefore never
cross, and all wiring is met1.

| chain | LEF size (um) | LEF area (um2) |
|---|---|---|
| uxt_chain_100ff | 15.64 x 2.72 | 42.54 |
| uxt_chain_100ff_alternate | 10.12 x 2.72 | 27.53 |
| uxt_chain_300ff | 39.56 x 2.72 | 107.60 |
| uxt_chain_300ff_alternate | 24.38 x 2.72 | 66.31 |
| uxt_chain_1000ff | 112.70 x 2.72 | 306.54 |
| uxt_chain_1000ff_alternate | 75.44 x 2.72 | 205.20 |

The floorplan checks every met1 shape against the others of another net for
the widened 0.16 um before Magic draws it. signoff's drc, lvs, lef and original
checks pass on all six chains, and the yield deck finds no marker in their GDS.

### Liberty walk by hand

The second figure for the walk is uxt_chain_100ff_alternate at tt with A
rising on a 0.06 ns edge and no wiring, from the typical Liberty by hand.

- Stage 1, uxt_inv_1, output falling. The load is 9.236 + 4.691 + 2.434 =
  16.361 fF. On the 0.06 ns row of cell_fall, the load lies 0.530083 of the
  way from 10 to 22 fF, so the delay is 0.06725 + 0.530083 x 0.04186 =
  0.089439 ns. The fall_transition row gives 0.05396 + 0.530083 x 0.05454 =
  0.082871 ns.
- Stage 2, output rising, input slew 0.082871 ns, 0.254119 of the way from
  0.06 to 0.15 ns. The members' shares are 0.564513, 0.286718 and 0.148768
  of 100 fF.

| member | load (fF) | cell_rise at 0.06 ns | at 0.15 ns | at 0.082871 ns |
|---|---|---|---|---|
| uxt_inv_4 | 56.451 | 0.162460 | 0.203266 | 0.172829 |
| uxt_inv_2 | 28.672 | 0.159799 | 0.200742 | 0.170204 |
| uxt_inv_1 | 14.877 | 0.166563 | 0.207516 | 0.176970 |

The stage takes 0.564513 x 0.172829 + 0.286718 x 0.170204 + 0.148768 x
0.176970 = 0.172693 ns, and the chain 0.089439 + 0.172693 = 0.262132 ns. The
walk gives 0.2621318 ns.

### Bench

structures/chain_bench.tcl is the bench that signoff runs for each load at each
corner. signoff passes the built chain's rc extraction, and the bench reads the
rejected chain's from build/extracted/, which `make check` writes with `signoff
extract` before signoff runs. Before any simulation the bench holds each
extraction to its description: for each kit device it must hold as many
fingers and as much width as the cells' own extractions hold for the cells
that the description places, so a stale netlist of the other chain fails.

A drives each chain with a linear ramp of 0.1 ns from 0 to 100 %, which is
0.06 ns from 20 to 80 %, rising and then falling 2.5 ns later, with the stated
load from the output to VGND. Delays are read from A at half of vdd to the
output at half of vdd, and the output must lie within 1 % of vdd of its rail
before A moves again and at the end of the run. The maximum step is 10 ps,
fixed by halving from 10 ps until each of the four delays of a load moved by
less than 0.2 %; the largest move from 10 to 5 ps was 0.045 %. Each run is one
ngspice thread with KLU, as in the ring bench.

The walk is the chooser's walk at the corner's Liberty with each net's wiring
added. The wiring of a net is its total in the flat extraction less the output
node of every driver and the input node of every receiver in their own cell
extractions, as for a ring, but with every member of a stage counted.

| figure | definition |
|---|---|
| rise_ps, fall_ps, mean_ps | ngspice delay of the built chain for a rising and a falling A, and their mean |
| walk_rise_ps, walk_fall_ps | the same from the walk |
| delay_error_pct | the walk less ngspice over ngspice, in %, on the edge where it is larger |
| alternate_rise_ps, alternate_fall_ps, alternate_mean_ps | ngspice delays of the rejected chain |
| regret_pct | at tt only, the built chain's mean less the rejected chain's, over the rejected chain's, in %, and 0 where the built chain is faster |
| cpu_s | user and system time of both ngspice runs |

### Results

From the signoff run of `make check` on this machine at commit 7d20012, which
added the bench. Delays are in ps, rise / fall, for a rising and a falling A.

| load | corner | built, ngspice | built, walk | delay error % | rejected, ngspice | built mean | rejected mean | regret % | bench CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 100 fF | tt | 242.97 / 314.18 | 243.56 / 316.27 | 0.666 | 268.59 / 318.06 | 278.58 | 293.33 | 0 | 1.1 |
| | ss | 351.02 / 440.62 | 346.98 / 438.30 | -1.149 | 382.72 / 448.60 | 395.82 | 415.66 | | 0.7 |
| 300 fF | tt | 365.17 / 380.26 | 365.65 / 379.92 | 0.129 | 331.96 / 412.68 | 372.72 | 372.32 | 0.106 | 2.0 |
| | ss | 525.63 / 545.65 | 515.44 / 538.08 | -1.938 | 481.33 / 582.24 | 535.64 | 531.78 | | 2.0 |
| 1 pF | tt | 453.55 / 508.32 | 443.25 / 492.77 | -3.059 | 454.44 / 490.27 | 480.94 | 472.36 | 1.816 | 7.3 |
| | ss | 656.37 / 723.26 | 632.55 / 693.47 | -4.118 | 652.63 / 700.32 | 689.81 | 676.48 | | 5.9 |

Every delay and regret row passes. The chain bench takes 19 CPU-s over the
three loads and both corners.

- At 100 fF the built chain of three stages is 5.0 % faster than the rejected
  chain of two, close to the 3.7 % that the chooser's Liberty walk gave.
- At 300 fF and 1 pF Liberty put the built chain ahead by 1.3 % and 1.1 %, but
  in ngspice it is 0.11 % and 1.82 % slower. Both stay inside the 3 % regret
  row. The rejected chains are also 38 % and 33 % smaller, so at these loads the
  choice costs area for no speed.
- The walk is fastest on the 1 pF chain, -3.06 % at tt and -4.12 % at ss. Its
  last two nets carry 5.7 and 4.9 fF of wiring, and the walk takes wire
  capacitance but not the resistance of the 70 um output bar and of the rails.
  Each uxt_inv_16 of its last stage also takes 0.128 pF, past the last load
  point of its table, so the lookup extends the table's last two points.

The fault chain_choice_inverted builds the slower candidate. The chooser's unit
test choose-hand fails on it, and that is the test that signoff's faults check
runs. From the delays above, the regret rows would see the inverted choice
only at 100 fF, at 5.3 %. At 300 fF and 1 pF the inverted choice is the one
that ngspice finds faster.

The rails of uxt_chain_1000ff run 112.7 um, and the bench feeds them where the
extraction puts the supply labels. How a die would feed them is open in
signoff/pending.
