* comparator thresholds of stage one, from a staircase input
.include ../edges.inc
.options method=gear reltol=1e-4 klu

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

* early phase as a stage makes it: tracks while the clock is high, strobes as it falls
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclock clock_source clock 50
xtrack track clock vdd vss sg13g2_buf_4
xstrobe strobe track vdd vss sg13g2_inv_2

* One 4 mV step of the staircase a cycle, 40 ns after the strobe, while the comparators hold;
* 25 steps span 96 mV around each nominal threshold. Strobe k falls at 100 ns + k 200 ns.
.param step=4m steps=25 start=-48m
.param high=0.125 middle=0.0039063 low=-0.125
vstair stair 0 pwl(0 {start} 140n {start+0*step} 141n {start+1*step} 340n {start+1*step}
+ 341n {start+2*step} 540n {start+2*step} 541n {start+3*step} 740n {start+3*step}
+ 741n {start+4*step} 940n {start+4*step} 941n {start+5*step} 1140n {start+5*step}
+ 1141n {start+6*step} 1340n {start+6*step} 1341n {start+7*step} 1540n {start+7*step}
+ 1541n {start+8*step} 1740n {start+8*step} 1741n {start+9*step} 1940n {start+9*step}
+ 1941n {start+10*step} 2140n {start+10*step} 2141n {start+11*step} 2340n {start+11*step}
+ 2341n {start+12*step} 2540n {start+12*step} 2541n {start+13*step} 2740n {start+13*step}
+ 2741n {start+14*step} 2940n {start+14*step} 2941n {start+15*step} 3140n {start+15*step}
+ 3141n {start+16*step} 3340n {start+16*step} 3341n {start+17*step} 3540n {start+17*step}
+ 3541n {start+18*step} 3740n {start+18*step} 3741n {start+19*step} 3940n {start+19*step}
+ 3941n {start+20*step} 4140n {start+20*step} 4141n {start+21*step} 4340n {start+21*step}
+ 4341n {start+22*step} 4540n {start+22*step} 4541n {start+23*step} 4740n {start+23*step}
+ 4741n {start+24*step})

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

xhigh stair vrefp vrefn vcm track strobe high_p high_n vdd vss driven_comparator th=1 nominal={high}
xmiddle stair vrefp vrefn vcm track strobe middle_p middle_n vdd vss driven_comparator th=0.03125 nominal={middle}
xlow stair vrefp vrefn vcm track strobe low_p low_n vdd vss driven_comparator th=-1 nominal={low}

.csparam supply_level={vdd} step={step} start={start}
.control
save v(high_p) v(middle_p) v(low_p) v(stair)
tran 0.5n 5.1u uic
let half = supply_level/2
let flips = vector(3)
let found = 1
let index = 0
foreach name high_p middle_p low_p
  let first = -1
  let strobe = 1
  while strobe lt 25
    let at = 100n + strobe*200n + 60n
    meas tran level find v($name) at=$&at
    if (level gt half) & (first lt 0)
      let first = strobe
    end
    let strobe = strobe + 1
  end
  let flips[index] = first
  let index = index + 1
end
let high_mv = 1000*(start + (flips[0] - 0.5)*step)
let middle_mv = 1000*(start + (flips[1] - 0.5)*step)
let low_mv = 1000*(start + (flips[2] - 0.5)*step)
echo "flips = $&flips"
* the first strobe decides on the start-up state, so a flip counts from the second on, and
* an output already high there means a threshold below the staircase
if (flips[0] gt 1) & (flips[1] gt 1) & (flips[2] gt 1)
  echo "offset_high_mv = $&high_mv"
  echo "offset_middle_mv = $&middle_mv"
  echo "offset_low_mv = $&low_mv"
end
.endc
