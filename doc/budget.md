# Time budget of make check

`.ci/run` must end within 60 minutes on two cores, and the flip-flops and the
array still have to fit in that time. This note gives how make check shares the
cores, what each of its steps costs on two cores, and what was changed in the
costliest benches to make room.

## How the steps share the cores

- `.ci/run` calls `make -j$(nproc) check`, so make runs as many steps at once as
  there are cores. The Magic runs, the extractions, the characteriser, the
  OpenROAD flow, the bank's analog run, the unit tests, the yield check and the
  signoff run are all steps of one make.
- Every ngspice runner of the project goes through one worker pool, char/pool.tcl:
  the characteriser, the comparison, the taper study, the bank's analog run, the
  ring and chain benches and the characteriser's sessions. Under make -j the pool
  takes its slots from make's job server. The step's own slot goes to its first
  run, and each further run takes a token from make's fifo and gives it back when
  it ends. When the run that holds the own slot ends first, a run still going
  takes the own slot over and gives its token back at once. make is then the one
  scheduler of our own runs, and a core that one step leaves free goes to the
  next run of another.
- Note that the signoff run and the OpenROAD flow each take one slot from make
  but use both cores on their own. While either runs beside another step, three
  processes share the two cores. No core idles then, but a step's wall time in
  the table below is longer than it would be alone.
- The same file holds the one reader of a process's CPU time from /proc and the
  one reader of the `times` output that each ngspice run leaves in its folder.
- The signoff run starts as soon as the views, the block and the chains'
  extractions are built. The unit tests, the power report, the yield check and
  the bank's analog run go on beside it. The bank's analog run waits for the
  Liberty, so that it does not hold back the views.
- The comparison with the kit is not part of make check, for the reason that the
  README gives.
- The flow and the GDS script of the bank read every LEF and layout of build/, so
  they wait for the structures as well.
- make keeps every file that it builds (`.NOTINTERMEDIATE`). Before, make removed
  build/spice/uxt_chain_*.spice at the end of make check, and a signoff run after
  make check failed its liberty check. The unit test kept-project fails when make
  would remove a built file.

Each step prints a line `make STEP: W s wall, U s user, S s sys, from T`, where
the CPU time is that of the step and every process it waited for. `.ci/run`
samples the load of its cores from /proc/stat every 5 s beside make, and ends
with `tclsh .ci/steps.tcl table`, which lists the steps and every stretch longer
than 60 s in which the cores together were idle for more than half a core.

## Cheaper benches

Each change below keeps what the bench measures. The figures before and after
come from runs on one netlist, because signoff extracts the wide rings again on
each run and their period can move by up to 10 ps from that alone. The CPU
figures come from pairs of runs made at the same time on two cores of an
otherwise idle machine, except where the table says so.

### Ring benches

EN is now high for 2.6 periods of the bench's table instead of 3.5, and the run
ends 1.5 periods after EN falls instead of 3.2. The rows need the third rise of
OUT, which came at most 2.52 periods after EN rose (uxt_ring_buf_8 at tt), and a
stop that came within 0.35 periods on every ring. A ring that has not stopped at
the end of the run is run again with 3 periods after EN falls, room for a stop
of 2 periods, the limit, and a quiet period after it. No ring needed that run.

A mismatch sample, a run for which signoff sets SIGNOFF_SEED, now ends where EN
would fall and prints its period alone, because the spread row reads nothing
else. The 30 samples give the same periods and the same spread, 0.004751766.

| ring | corner | period ps | high ps | stop periods, before and after | period error % | high error % | CPU s, before and after |
|---|---|---|---|---|---|---|---|
| uxt_ring_inv_1 | tt | 2834.91 | 1416.56 | 0.309, 0.261 | -2.256 | -2.071 | 6.6, 6.2 |
| uxt_ring_inv_1 | ss | 4288.88 | 2144.46 | 0.338, 0.282 | -5.223 | -4.996 | 7.4, 4.9 |
| uxt_ring_inv_2 | tt | 2469.03 | 1221.72 | 0.324, 0.272 | -1.055 | -1.139 | 10.3, 8.8 |
| uxt_ring_inv_2 | ss | 3693.32 | 1830.68 | 0.312, 0.263 | -3.897 | -4.032 | 11.5, 9.0 |
| uxt_ring_inv_4 | tt | 2518.42 | 1233.00 | 0.325, 0.272 | 0.574 | 0.286 | 44.2, 31.5 |
| uxt_ring_inv_4 | ss | 3735.55 | 1834.51 | 0.306, 0.258 | -2.278 | -2.682 | 32.8, 22.2 |
| uxt_ring_inv_8 | tt | 2800.59 | 1392.14 | 0.320, 0.268 | -1.589 | -1.745 | 114.4, 74.3 |
| uxt_ring_inv_8 | ss | 4156.78 | 2069.18 | 0.301, 0.254 | -3.873 | -3.990 | 84.9, 58.3 |
| uxt_ring_inv_16 | tt | 2920.94 | 1441.82 | 0.292, 0.247 | -3.213 | -3.557 | 207.9, 131.4 |
| uxt_ring_inv_16 | ss | 4301.19 | 2127.79 | 0.344, 0.285 | -5.751 | -6.090 | 208.2, 134.5 |
| uxt_ring_buf_4 | tt | 2688.31 | 1217.85 | 0.297, 0.251 | -1.190 | -2.591 | 23.7, 19.6 |
| uxt_ring_buf_4 | ss | 3999.36 | 1833.02 | 0.331, 0.276 | -2.154 | -3.491 | 18.3, 11.8 |
| uxt_ring_buf_8 | tt | 3138.65 | 1357.38 | 0.326, 0.272 | -1.979 | -3.628 | 50.0, 35.0 |
| uxt_ring_buf_8 | ss | 4649.95 | 2044.21 | 0.317, 0.265 | -2.401 | -3.857 | 68.5, 35.4 |
| uxt_ring_clkbuf_8 | tt | 3671.65 | 1863.17 | 0.049, 0.066 | -2.978 | -4.647 | 90.1, 59.8 |
| uxt_ring_clkbuf_8 | ss | 5474.61 | 2826.74 | 0.200, 0.179 | -3.778 | -5.073 | 136.2, 79.8 |
| uxt_ring_clkbuf_16 | tt | 5859.47 | 2904.15 | 0.300, 0.253 | -6.920 | -5.808 | 219.2, 146.7 |
| uxt_ring_clkbuf_16 | ss | 7858.31 | 3964.45 | 0.329, 0.274 | -7.338 | -5.860 | 153.3, 95.8 |

Period, high time, swing and start did not move at their printed precision on
any ring, and the swing and start columns are therefore left out. The largest
move is in the stop, 0.059 periods on uxt_ring_inv_16 at ss, because EN now
falls at another phase of the ring. The CPU column of this table ran while a
build shared the cores. In pairs on an idle machine the five costliest benches
went from 1608 to 1040 CPU-s of `signoff sim`, ngspice's iterations over the 18
runs fell by 35.5 %, and those of the 30 samples by 54 %.

Two options were measured and not taken. `bypass=1` added iterations and moved
the period and the high time by 0.12 ps. `noopiter` left the waveform byte for
byte as it was and saved 0.7 % of the iterations. Cutting the 0.5 ns before EN
rises to 0.1 ns saved 0.6 to 1.2 % of the iterations.

### Taper study

The maximum step of the taper sessions is now 4 ps instead of 2 ps, fixed by
halving as doc/taper.md describes. uxt_inv_16 is the costliest cell, at 85 % of
the bench. Its chain has 2603 equations, and the step sets every time point.

| cell | corner | tau0 ps | gamma | S_o | least measured | within 1 % | fit error % | neighbour agreement % | session CPU s |
|---|---|---|---|---|---|---|---|---|---|
| uxt_inv_1 | tt | 21.934, 21.932 | 0.8995, 0.9003 | 3.512, 3.512 | 3.5 | 3.25 to 4 | 0.058, 0.083 | -0.011, -0.033 | 9.2, 5.8 |
| uxt_inv_1 | ss | 31.994, 31.993 | 0.9602, 0.9605 | 3.560, 3.560 | 3.5 | 3.25 to 4 | 0.058, 0.064 | -0.008, -0.019 | 10.3, 7.2 |
| uxt_inv_4 | tt | 21.485, 21.483 | 0.8063, 0.8070 | 3.437, 3.438 | 3.5 | 3 to 4 | 0.157, 0.103 | -0.025, -0.088 | 45.9, 26.8 |
| uxt_inv_4 | ss | 31.055, 31.054 | 0.8391, 0.8394 | 3.463, 3.464 | 3.5 | 3 to 4 | 0.129, 0.123 | -0.012, -0.015 | 48.5, 35.3 |
| uxt_inv_16 | tt | 22.900, 22.898 | 0.7478, 0.7484 | 3.389, 3.390 | 3.5 | 3 to 3.75 | 0.117, 0.105 | -0.132, -0.114 | 337.3, 203.3 |
| uxt_inv_16 | ss | 33.217, 33.216 | 0.7917, 0.7920 | 3.425, 3.425 | 3.5 | 3 to 4 | 0.797, 0.774 | -0.062, -0.089 | 368.1, 205.8 |

Each pair of values is before and after. The largest moves are those of
uxt_inv_4 at tt: S_o by 0.0006 and the fit error by 0.054 points. The least
measured S and the range within 1 % did not move. The time points fell from 35563
to 19275 at tt and from 49135 to 26061 at ss, and the bench's CPU time by 39 to
46 % in four pairs of `signoff sim` runs on a machine that other work loaded.

A shorter time allowance for each stage was measured and not taken: at 28 ps
uxt_inv_16 at tt failed the neighbour agreement at -0.233 %, though every stage
output had settled. `-D ngbehavior=hsa` left the figures as they were and loaded
the matrix more slowly, the default solver took 2.2 times as long as KLU, and a
chain without its eighth stage failed the neighbour agreement.

### Clock buffer skew decks

The skew decks of uxt_clkbuf_8 and uxt_clkbuf_16 ran on the default solver. With
`.options klu` every figure that they print came out the same to the last digit
at both corners and every load, for example a skew of 4.61 % for uxt_clkbuf_16
at 100 fF at tt and 4.8731 % at ss.

| deck | corner | runs | CPU s of `signoff sim`, before and after |
|---|---|---|---|
| uxt_clkbuf_16 skew | tt | 3 | 287.7, 98.3 |
| uxt_clkbuf_16 skew | ss | 3 | 251.6, 102.3 |
| uxt_clkbuf_8 skew | tt and ss | 6 | 198.0, 84.4 |

## Steps on two cores

The table is the one that `.ci/run` printed at the end of `taskset -c 0,1 bash
.ci/run` on a clean clone of commit ac5af29 with an empty HOME. The run passed,
with the verdict SIGNOFF OPEN and 601 unit tests passed, in 2543 s, 42 min 23 s.
Start is counted from the first step. The cores column is CPU over wall, so a
step that shares the two cores with others shows less than its own use of them.

| step | start (s) | wall (s) | CPU (s) | cores |
|---|---|---|---|---|
| cell netlists (12) | 0 | 1.3 | 1.0 | 0.76 |
| cell layouts (12) | 1 | 7.5 | 8.5 | 1.14 |
| ring netlists (9) | 9 | 0.1 | 0.1 | 0.68 |
| chain netlists (6) | 9 | 0.3 | 0.4 | 1.32 |
| ring layouts (9) | 9 | 6.6 | 12.0 | 1.82 |
| chain layouts (6) | 14 | 4.3 | 7.1 | 1.65 |
| chain Verilog (6) | 18 | 0.4 | 0.4 | 0.95 |
| extractions (18) | 19 | 28.0 | 53.0 | 1.89 |
| build/lef/uxtaper_route.tlef | 35 | 0.0 | 0.0 | 0.96 |
| build/block/uxt_bank.v | 35 | 0.0 | 0.0 | 1.00 |
| build/block/analog/uxt_bank.schematic.spice | 46 | 0.1 | 0.1 | 1.00 |
| liberty | 46 | 635.3 | 928.9 | 1.46 |
| bank-view | 47 | 0.0 | 0.0 | 1.00 |
| bank-bench | 48 | 0.1 | 0.1 | 0.95 |
| build/block/uxt_bank.odb | 72 | 263.9 | 272.4 | 1.03 |
| build/block/uxt_bank.gds | 424 | 6.0 | 5.9 | 1.00 |
| build/block/analog/uxt_bank.spice | 478 | 51.3 | 51.1 | 1.00 |
| verilog | 681 | 0.0 | 0.0 | 1.00 |
| bank-analog-ci | 681 | 789.7 | 651.7 | 0.83 |
| views | 681 | 0.0 | 0.0 | 0.74 |
| signoff-run | 681 | 1861.7 | 2818.1 | 1.51 |
| unit-tests | 1471 | 62.1 | 40.0 | 0.64 |
| power | 1533 | 1.4 | 0.7 | 0.50 |
| yield | 1535 | 122.6 | 109.8 | 0.90 |

The steps took 4962 CPU-s, 82.7 CPU-min, in 2543 s wall, so the two cores were
busy for 97.6 % of the run. The sampler found one stretch of over 60 s with half
a core or more idle, from 2381 to 2461 s, 80 s near the end of the signoff run,
when only its last checks ran. That stretch lies inside signoff's own
scheduling.

| step | issue's run of bce5254 | run of ac5af29 |
|---|---|---|
| whole run, wall | 49 min 42 s | 42 min 23 s |
| whole run, CPU | 86.4 CPU-min | 82.7 CPU-min |
| make liberty | 324 s wall, 10.7 CPU-min | 635 s wall, 15.5 CPU-min |
| signoff run | about 28 min wall | 1862 s wall, 47.0 CPU-min |
| faults in the signoff run | 304 s wall | 236 s wall |
| bank's analog run, address 6 | 539 s on one core, the other idle | 790 s beside the signoff run |
| comparison with the kit | 92 s wall, 3.0 CPU-min | not in make check |

The run is under the 60 minutes of CI but not under the 38 minutes set for it.
Note that the same work cost more CPU on this machine than in the issue's run:
the characterisation took 15.5 CPU-min against 10.7. CPU times also move from
run to run here: the characteriser's session of the arc of uxt_clkbuf_8 at tt
took 87.1 CPU-s in this run, 77.2 CPU-s in the run before it and 99.4 CPU-s
alone on an idle core. The cores were kept busy, so what remains is
CPU time. The largest items left are the signoff run's own logic and arcs
checks, the characterisation and the bank's analog run.
