stage_one_gain: stage one's static gain and DAC levels in both exchange states

.subckt stage_pair clk inp inn vrefp vrefn vcm vcmi ibias exch out_p out_n hi lo ph1e ph2e vdd vss
xphases clk ph1 ph1e ph2 ph2e vdd vss phases
xbias ibias ib_spare ib_one ib_two vdd vss bias
rspare vdd ib_spare 1k
xone inp inn two_p two_n out_p out_n one_sum_p one_sum_n one_sum_p one_sum_n one_cm one_cm vrefp vrefn vcm vcmi ib_one
+ ph1 ph1e ph2 ph2e vss vdd exch hi one_mid lo vdd vss stage_one
xtwo out_p out_n two_p two_n two_sum_p two_sum_n two_sum_p two_sum_n two_cm two_cm vrefp vrefn vcm vcmi ib_two
+ ph1 ph1e ph2 ph2e vss vss two_hi two_lo vdd vss stage_two
.ends stage_pair

* supply ramped from zero, so that the run needs no operating point; references, bias
* a short ramp, so that the bias has settled by the first measured cycle; the 100 ns ramp's windows cover it
vsupply vdd_src 0 pwl(0 0 20n {vdd})
rsupply vdd_src vdd 1
cdec_vdd vdd 0 4p
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp_l 100
lrefp vrefp_l vrefp 1n
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn_l 100
lrefn vrefn_l vrefn 1n
vcm_src vcm_s 0 {vcm}
rvcm vcm_s vcm_l 100
lvcm vcm_l vcm 1n
vcmi_src vcmi_s 0 0.3
rvcmi vcmi_s vcmi_l 100
lvcmi vcmi_l vcmi 1n
cdec_refp vrefp 0 4p
cdec_refn vrefn 0 4p
cdec_vcm vcm 0 2p
cdec_vcmi vcmi 0 2p
ibias_src 0 ibias 10u
ribias ibias 0 10meg
cibias ibias 0 1p

* clock offset, moved by the robustness set
.param clock_delay=0

* 5 mhz clock, high first: stage one samples while it is low and amplifies while it is high
vclk clk_s 0 pulse({vdd} 0 100n 1n 1n 99n 200n) td={clock_delay}
rclk clk_s clk 50

* one input and exchange state for each sampling phase, set 4 ns after the clock falls, inside its edge
* window. Every measured input follows a conditioning cycle at xc, whose residue is zero, because the
* amplifier carries a share of the previous residue into the next one (design notes, residue memory).
* The first conditioning cycle is a warm-up, whose residue is 1.5 mv off while the bias settles. Each
* state converts two inputs for every decision, interleaved with the other state, which takes the
* opposite signs in the same order, so a slow drift cancels in the mean of the two gains. The inputs
* lie 45 mv or more from the comparator thresholds.
.param xc=0.25 x1=0.23 x2=0.17 x3=0.075
vinp_src inp_s 0 pwl(0 {vcm} 104n {vcm} 105n {vcm+xc/2} 304n {vcm+xc/2} 305n {vcm+xc/2} 504n {vcm+xc/2}
+ 505n {vcm+x1/2} 704n {vcm+x1/2} 705n {vcm+xc/2} 904n {vcm+xc/2} 905n {vcm-x1/2} 1104n {vcm-x1/2}
+ 1105n {vcm+xc/2} 1304n {vcm+xc/2} 1305n {vcm-x3/2} 1504n {vcm-x3/2} 1505n {vcm+xc/2} 1704n {vcm+xc/2}
+ 1705n {vcm+x3/2} 1904n {vcm+x3/2} 1905n {vcm+xc/2} 2104n {vcm+xc/2} 2105n {vcm+x2/2} 2304n {vcm+x2/2}
+ 2305n {vcm+xc/2} 2504n {vcm+xc/2} 2505n {vcm-x2/2} 2704n {vcm-x2/2} 2705n {vcm+xc/2} 2904n {vcm+xc/2}
+ 2905n {vcm-x1/2} 3104n {vcm-x1/2} 3105n {vcm+xc/2} 3304n {vcm+xc/2} 3305n {vcm+x1/2} 3504n {vcm+x1/2}
+ 3505n {vcm+xc/2} 3704n {vcm+xc/2} 3705n {vcm+x3/2} 3904n {vcm+x3/2} 3905n {vcm+xc/2} 4104n {vcm+xc/2}
+ 4105n {vcm-x3/2} 4304n {vcm-x3/2} 4305n {vcm+xc/2} 4504n {vcm+xc/2} 4505n {vcm-x2/2} 4704n {vcm-x2/2}
+ 4705n {vcm+xc/2} 4904n {vcm+xc/2} 4905n {vcm+x2/2}) td={clock_delay}
vinn_src inn_s 0 pwl(0 {vcm} 104n {vcm} 105n {vcm-xc/2} 304n {vcm-xc/2} 305n {vcm-xc/2} 504n {vcm-xc/2}
+ 505n {vcm-x1/2} 704n {vcm-x1/2} 705n {vcm-xc/2} 904n {vcm-xc/2} 905n {vcm+x1/2} 1104n {vcm+x1/2}
+ 1105n {vcm-xc/2} 1304n {vcm-xc/2} 1305n {vcm+x3/2} 1504n {vcm+x3/2} 1505n {vcm-xc/2} 1704n {vcm-xc/2}
+ 1705n {vcm-x3/2} 1904n {vcm-x3/2} 1905n {vcm-xc/2} 2104n {vcm-xc/2} 2105n {vcm-x2/2} 2304n {vcm-x2/2}
+ 2305n {vcm-xc/2} 2504n {vcm-xc/2} 2505n {vcm+x2/2} 2704n {vcm+x2/2} 2705n {vcm-xc/2} 2904n {vcm-xc/2}
+ 2905n {vcm+x1/2} 3104n {vcm+x1/2} 3105n {vcm-xc/2} 3304n {vcm-xc/2} 3305n {vcm-x1/2} 3504n {vcm-x1/2}
+ 3505n {vcm-xc/2} 3704n {vcm-xc/2} 3705n {vcm-x3/2} 3904n {vcm-x3/2} 3905n {vcm-xc/2} 4104n {vcm-xc/2}
+ 4105n {vcm+x3/2} 4304n {vcm+x3/2} 4305n {vcm-xc/2} 4504n {vcm-xc/2} 4505n {vcm+x2/2} 4704n {vcm+x2/2}
+ 4705n {vcm-xc/2} 4904n {vcm-xc/2} 4905n {vcm-x2/2}) td={clock_delay}
vexch exch 0 pwl(0 0 704n 0 705n {vdd} 1104n {vdd} 1105n 0 1504n 0 1505n {vdd} 1904n {vdd} 1905n 0
+ 2304n 0 2305n {vdd} 2704n {vdd} 2705n 0 3104n 0 3105n {vdd} 3504n {vdd} 3505n 0 3904n 0 3905n {vdd}
+ 4304n {vdd} 4305n 0 4704n 0 4705n {vdd}) td={clock_delay}
rinp inp_s vinp 500
cinp vinp 0 1p
rinn inn_s vinn 500
cinn vinn 0 1p

xpair clk vinp vinn vrefp vrefn vcm vcmi ibias exch out_p out_n hi lo ph1e ph2e vdd 0 stage_pair

* the levels that the stage one configuration does not list
.include ../cells/phases.sp
.include ../cells/bias.sp
.include ../cells/stage_two.sp
.include ../cells/mdac.sp
.include ../cells/ota.sp
.include ../cells/comparator.sp
.include edges.inc
.include edges_ramp_100n.inc

* a tight tolerance: the default one took 28% less cpu but moved the common gain error by up to
* 0.0035% (fast_hot)
.options reltol=1e-4 method=trap klu

.control
save ph1e ph2e vinp vinn out_p out_n hi lo exch
tran 0.5n 5.103u uic
rusage time
wrdata gain.txt ph1e ph2e vinp vinn out_p out_n hi lo exch
.endc
.end
