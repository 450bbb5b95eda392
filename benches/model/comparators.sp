* model: thresholds of the five comparators, from a staircase input
.include edges_short.inc
.options method=gear klu

vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

vrefp_source refp_source 0 {vrefp}
rrefp refp_source refp_mid 100
lrefp refp_mid vrefp 1n
vrefn_source refn_source 0 {vrefn}
rrefn refn_source refn_mid 100
lrefn refn_mid vrefn 1n
vcm_source cm_source 0 {vcm}
rcm cm_source cm_mid 100
lcm cm_mid vcm 1n

* tracks while the clock is high and strobes as it falls, at 100 ns + k 200 ns
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclock clock_source clock 50
xtrack track clock vdd vss sg13g2_buf_4
xstrobe strobe track vdd vss sg13g2_inv_2

* one 8 mV step a cycle, 40 ns after each strobe; 13 levels span 96 mV about each nominal threshold
.param step=8m start=-48m
vstair stair 0 pwl(0 {start} 140n {start} 141n {start+1*step} 340n {start+1*step}
+ 341n {start+2*step} 540n {start+2*step} 541n {start+3*step} 740n {start+3*step}
+ 741n {start+4*step} 940n {start+4*step} 941n {start+5*step} 1140n {start+5*step}
+ 1141n {start+6*step} 1340n {start+6*step} 1341n {start+7*step} 1540n {start+7*step}
+ 1541n {start+8*step} 1740n {start+8*step} 1741n {start+9*step} 1940n {start+9*step}
+ 1941n {start+10*step} 2140n {start+10*step} 2141n {start+11*step} 2340n {start+11*step}
+ 2341n {start+12*step})

.subckt driven_comparator stair vrefp vrefn vcm track strobe outp outn vdd vss th=0 nominal=0
einp source_p vcm stair 0 0.5
einn source_n vcm stair 0 -0.5
vnominal_p inp_offset source_p {nominal/2}
vnominal_n source_n inn_offset {nominal/2}
rsource_p inp_offset inp 1k
rsource_n inn_offset inn 1k
cload_p inp vss 200f
cload_n inn vss 200f
xcomp inp inn vrefp vrefn vcm track strobe outp outn vdd vss comparator th={th}
xload_p loadp outp vdd vss sg13g2_inv_1
xload_n loadn outn vdd vss sg13g2_inv_1
.ends driven_comparator

* stage one's three, then stage two's two, each its own instance
xone_high stair vrefp vrefn vcm track strobe one_high outn_1 vdd vss driven_comparator th=1 nominal=0.125
xone_middle stair vrefp vrefn vcm track strobe one_middle outn_2 vdd vss driven_comparator th=0.03125 nominal=0.0039063
xone_low stair vrefp vrefn vcm track strobe one_low outn_3 vdd vss driven_comparator th=-1 nominal=-0.125
xtwo_high stair vrefp vrefn vcm track strobe two_high outn_4 vdd vss driven_comparator th=1 nominal=0.125
xtwo_low stair vrefp vrefn vcm track strobe two_low outn_5 vdd vss driven_comparator th=-1 nominal=-0.125

.csparam supply_level={vdd} step={step} start={start}
.control
save v(one_high) v(one_middle) v(one_low) v(two_high) v(two_low)
tran 0.5n 2.6u 0 2n uic
let half = supply_level/2
* the first strobe decides on the start-up state, so a flip counts from the second on; an
* output already high there, or never high, leaves the figure unprinted and the run fails
foreach name one_high one_middle one_low two_high two_low
  let first = -1
  let strobe = 1
  while strobe le 12
    let at = 100n + strobe*200n + 60n
    meas tran level find v($name) at=$&at
    if (level gt half) & (first lt 0)
      let first = strobe
    end
    let strobe = strobe + 1
  end
  if first gt 1
    let error_mv = 1000*(start + (first - 0.5)*step)
    echo "offset_$name = $&error_mv"
  end
end
.endc
