uxt_clkbuf_8 rise against fall delay, alone at a load and in a chain
vdd vdd 0 {vdd}
vin in 0 pwl(0 0 100p 0 175p {vdd} 1.6n {vdd} 1.675n 0)
xbuf in 0 0 vdd vdd out uxt_clkbuf_8
cload out 0 {cload}

* chain of three at 50 fF each, judged on the last
xone in 0 0 vdd vdd one uxt_clkbuf_8
cone one 0 50f
xtwo one 0 0 vdd vdd two uxt_clkbuf_8
ctwo two 0 50f
xthree two 0 0 vdd vdd three uxt_clkbuf_8
cthree three 0 50f

* KLU gives every printed figure to the last digit at about 40 % of the
* default solver's CPU time.
.options klu
.tran 1p 3.2n
.meas tran rise trig v(in) val={vdd/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran fall trig v(in) val={vdd/2} fall=1 targ v(out) val={vdd/2} fall=1
.meas tran skew_pct param='200 * (rise - fall) / (rise + fall)'
.meas tran chain_rise trig v(two) val={vdd/2} rise=1 targ v(three) val={vdd/2} rise=1
.meas tran chain_fall trig v(two) val={vdd/2} fall=1 targ v(three) val={vdd/2} fall=1
.meas tran chain_skew_pct param='200 * (chain_rise - chain_fall) / (chain_rise + chain_fall)'
.end
