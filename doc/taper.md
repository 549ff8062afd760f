# Taper study

We measure the stage delay t(S) of our inverters after extraction as a function
of the fanout S, the load of a stage over its own input capacitance, and read from
it the scaling factor S_o that a tapered chain of them should use. The reference
is Performance Analysis and Optimized Design of CMOS Buffers, Section 3.3. Its
model of a stage is t = tau0 (S + gamma), and the delay of a chain per e-fold of
load, t / ln S, is least at S_o = exp((S_o + gamma) / S_o). With gamma = 0 that is
e. The thesis found 3.27 to 3.49 for its process (Section 3.3.2).

## Method

Each of uxt_inv_1, uxt_inv_4 and uxt_inv_16 runs as a chain of seven stages of
the same cell, every stage driving S times its own input, on the netlists that
`signoff extract` writes with rc parasitics and the model lines of signoff's bench
header. A stage drives the next stage and a current source that draws the next
stage's input current S - 1 times more, so the load holds the Miller charge of
S cells that are themselves loaded at S. The seventh stage drives an eighth,
whose output is open, in the same way. The unit test fanout-charge holds this
load to whole instances by input charge at S = 1, 2 and 2.5, within 0.1 %, and
it agrees within 0.001 %.

The first stage sees the characteriser's shaped edge, and the fifth stage is
measured, so that its input edge is its own kind. The fourth and the sixth stage
are timed as well. The study stops if either differs from the fifth by more than
0.2 % at any point. The worst difference is 0.114 %, uxt_inv_16 at tt. Delays
are read at half of vdd, for the rising and the falling output, and t(S) is their
mean. S runs from 1 to 8 in quarter steps, 29 points, in one ngspice session per
cell and corner with the maximum time step fixed at 4 ps.

We fit t = tau0 (S + gamma) by least squares over the 29 points and take S_o
from the fitted gamma. The fit error is the greatest distance of a point from the
line, in % of the point. Because t / ln S is flat near its least, we also give
the least measured point and the range of S whose measured t / ln S lies within
1 % of it. The step was fixed by halving from 32 ps. From 8 to 4 ps the t(S)
of every cell at tt moved by more than 0.1 %, half the agreement limit, and from
4 to 2 ps no point of any cell at either corner moved by 0.1 % (at most 0.089 %,
uxt_inv_4 at tt). Against 1 ps runs of uxt_inv_1 and uxt_inv_4 at tt, 4 ps lies
within 0.097 % at every point. The step of 4 ps in place of the earlier 2 ps
moved S_o by at most 0.0006 and the fit error by at most 0.054 points, and left
every least point and range as it was.

## Results

Every row comes from `make taper` at commit d87f849 with the study's step of
4 ps, run in the folder that the row names.

| cell | corner | tau0 (ps) | gamma | S_o from the model | least measured | within 1 % | fit error (%) | run |
|---|---|---|---|---|---|---|---|---|
| uxt_inv_1 | tt_025C_1v80 | 21.93 | 0.900 | 3.51 | 3.5 | 3.25 to 4 | 0.08 | build/study/taper/uxt_inv_1/tt_025C_1v80 |
| uxt_inv_1 | ss_100C_1v60 | 31.99 | 0.961 | 3.56 | 3.5 | 3.25 to 4 | 0.06 | build/study/taper/uxt_inv_1/ss_100C_1v60 |
| uxt_inv_4 | tt_025C_1v80 | 21.48 | 0.807 | 3.44 | 3.5 | 3 to 4 | 0.10 | build/study/taper/uxt_inv_4/tt_025C_1v80 |
| uxt_inv_4 | ss_100C_1v60 | 31.05 | 0.839 | 3.46 | 3.5 | 3 to 4 | 0.12 | build/study/taper/uxt_inv_4/ss_100C_1v60 |
| uxt_inv_16 | tt_025C_1v80 | 22.90 | 0.748 | 3.39 | 3.5 | 3 to 3.75 | 0.11 | build/study/taper/uxt_inv_16/tt_025C_1v80 |
| uxt_inv_16 | ss_100C_1v60 | 33.22 | 0.792 | 3.43 | 3.5 | 3 to 4 | 0.77 | build/study/taper/uxt_inv_16/ss_100C_1v60 |

The line fits each cell within 0.8 %, well inside the 5 % of the locked
taper_*_fit rows. The rows of uxt_inv_16 come from the cell with its input
strapped (doc/cells.md). Before the strap its resistive poly input gave it a
gamma of 1.40, an S_o of 3.90 and a fit error of 1.26 % at tt.

![t(S) / ln S over its least, for the three cells at tt](taper.svg)

The figure is written by the study from its own runs and shows t(S) / ln S at tt
over its least, with each cell's S_o from the model dashed. Beside it stand e =
2.72 and the thesis's 3.27 to 3.49. Our S_o is 3.51 for uxt_inv_1 at tt and lies
between 3.39 and 3.56 for the three cells at both corners. That is above e,
because our gamma of 0.75 to 0.96 is far from zero, and at the top of the thesis's
range or just past it.

## What it means for the design

- A chain should step by about 3.5 to 4 between stages. The ranges within 1 %
  of the least overlap from 3.25 to 3.75 for all three cells at both corners,
  and the measured t / ln S at S = 4 lies 0.5 to 1.0 % above the least.
- Our drives double from x1 to x16, so a chain that uses every drive steps by 2,
  which costs 17 to 20 % of delay per e-fold of load. A step of 8 costs 21 to
  24 %. Chains and buffers should therefore go x1, x4, x16 and leave out x2 and
  x8 as stages of their own. Where a load needs another step, a stage is the
  closest sum of library inverters, as the chain sizing already builds it.
- The chain sizing takes S_o = 3.51, the figure of uxt_inv_1 at tt, in place of
  the thesis's 3.37.

## Self-load by hand

The thesis's gamma is the output capacitance of a stage over its input
capacitance (Section 2.2.3). We worked it out for uxt_inv_1 at tt from its
extracted netlist and the kit's model parameters of its two devices, with the
input held.

| part of the capacitance on Y | fF |
|---|---|
| drain junctions of both devices, averaged over the swing as in Section 2.2.2 | 0.804 |
| gate-drain overlap and fringe of both devices | 0.229 |
| extracted capacitors from Y to the rails, the wells and A | 0.345 |
| capacitance on Y with the input held | 1.379 |
| input capacitance of A, typical Liberty | 2.434 |

The ratio is 0.57 against a fitted gamma of 0.90, so the hand figure is 37 % low
and outside the 20 % that we aimed at. The two measure different things. The hand
figure holds only the charge stored on Y against nodes that do not move. The
fitted gamma is the delay of a stage with no load in units of tau0, and it also
carries the coupling from Y to A counted twice, because the input moves against
the output (0.26 fF more), and the channel charge of the transistors as they
switch. If we put that at half of Cox W L of the device, 0.40 fF for the nfet and
0.60 fF for the pfet, 0.50 fF on the mean of the two edges, the sum reaches
2.14 fF and a ratio of 0.88, within 3 % of the fit. Those two terms are our
estimates and are not read from the netlist.

## Running

`make taper` runs the six sessions two at a time, writes doc/taper.svg and the
table above to build/study/taper/table.md, and prints its CPU time: 7.9 CPU-min
in 280 s wall in the run of the table, on a machine that other runs loaded, 6.6
CPU-min of them for uxt_inv_16. At the step of 2 ps the sessions took 35563
time points at tt and 49135 at ss, and at 4 ps 19275 and 26061, and the bench's
CPU time fell by 39 to 46 % in four runs side by side (doc/budget.md).
`tclsh study/taper.tcl -report`
reads the runs again and writes the table and the figure without simulating. The
figure then comes out byte for byte the same.

signoff runs the same sessions as the bench taper at each corner and judges the
rows taper_CELL_fit and taper_CELL_optimum from its figures fit_error_inv_1_pct,
s_opt_inv_1 and the same for inv_4 and inv_16. signoff passes the bench the
netlist of uxt_inv_1, and the bench reads the other two from build/extracted/.
