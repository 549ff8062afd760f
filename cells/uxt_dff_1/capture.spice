* uxt_dff_1 capture and clock to Q over four loads, schematic netlist, tt
.include build/sizing/models_tt.spice
.include build/spice/uxt_dff_1.spice
.param vdd=1.8 period=4n ramp=60p
.temp 25

* CLOCK
* Rising edges cross 50 % at 1 ns and every period after.
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} '1n - ramp / 2' {ramp} {ramp} 'period / 2 - ramp' {period})

* DATA
* D changes 1.5 ns before a rising edge, so the edges capture 1 0 0 1 1 0 1 0.
* The pulses at 10 and 18 ns come while CLK is high and the one at 19.8 ns
* while it is low. None of them may reach Q.
vd d 0 pwl(0 {vdd} 3.5n {vdd} 3.56n 0 10n 0 10.06n {vdd} 10.5n {vdd} 10.56n 0
+ 11.5n 0 11.56n {vdd} 18n {vdd} 18.06n 0 18.5n 0 18.56n {vdd} 19.5n {vdd} 19.56n 0
+ 19.8n 0 19.86n {vdd} 20n {vdd} 20.06n 0 23.5n 0 23.56n {vdd} 27.5n {vdd} 27.56n 0)

* FLIP-FLOPS
xff_5f clk d 0 0 vdd vdd q_5f uxt_dff_1
c_5f q_5f 0 5f
xff_10f clk d 0 0 vdd vdd q_10f uxt_dff_1
c_10f q_10f 0 10f
xff_20f clk d 0 0 vdd vdd q_20f uxt_dff_1
c_20f q_20f 0 20f
xff_50f clk d 0 0 vdd vdd q_50f uxt_dff_1
c_50f q_50f 0 50f

.control
set num_threads=1
tran 5p 33n
let supply = v(vdd)[0]
let half = supply / 2
meas tran first when v(clk)=$&half rise=1
meas tran second when v(clk)=$&half rise=2
let cycle = second - first
let failures = 0

* CAPTURE
* After each rising edge Q must come within 5 % of the supply to the value
* that D had at the edge, and stay within 10 % until the next edge.
foreach load 5f 10f 20f 50f
  let edge = 1
  while edge <= 8
    meas tran edge_time when v(clk)=$&half rise=$&edge
    meas tran data find v(d) at=$&edge_time
    meas tran before find v(q_$load) at=$&edge_time
    let stop = edge_time + cycle
    let reached = 0
    if data > half
      let level = 0.95 * supply
      if before > level
        let reached = edge_time
      else
        meas tran reached when v(q_$load)=$&level td=$&edge_time rise=1
      end
    else
      let level = 0.05 * supply
      if before < level
        let reached = edge_time
      else
        meas tran reached when v(q_$load)=$&level td=$&edge_time fall=1
      end
    end
    if reached < edge_time
      echo "mismatch load $load edge $&edge Q never reached $&level"
      let failures = failures + 1
    else
      meas tran low min v(q_$load) from=$&reached to=$&stop
      meas tran high max v(q_$load) from=$&reached to=$&stop
      if data > half
        if low < 0.9 * supply
          echo "mismatch load $load edge $&edge D 1 Q fell to $&low"
          let failures = failures + 1
        end
      else
        if high > 0.1 * supply
          echo "mismatch load $load edge $&edge D 0 Q rose to $&high"
          let failures = failures + 1
        end
      end
    end
    let edge = edge + 1
  end
end

* CLOCK TO Q
* Q falls at the second rising edge of CLK and rises at the fourth.
meas tran fall_edge when v(clk)=$&half rise=2
meas tran rise_edge when v(clk)=$&half rise=4
foreach load 5f 10f 20f 50f
  meas tran fall trig at=$&fall_edge targ v(q_$load) val=$&half td=$&fall_edge fall=1
  meas tran rise trig at=$&rise_edge targ v(q_$load) val=$&half td=$&rise_edge rise=1
  echo "load $load tt clock_to_q rise $&rise fall $&fall"
end

* CPU TIME
* rusage reports wall time in this ngspice build, so the bench reads its own
* ticks from /proc. ngspice substitutes every dollar sign it sees, so the
* shell's are written as {$dollar}.
set dollar = "$"
shell echo cpu_s {$dollar}(cut -d " " -f 14,15 /proc/{$dollar}PPID/stat | tr " " + | sed "s|.*|scale=2; (&) / {$dollar}(getconf CLK_TCK)|" | bc)

if failures > 0
  echo "capture failed $&failures times"
  quit 1
end
.endc
.end
