stage_one_gain: stage one's settled transfer in both exchange states, for the model

.subckt stage_pair clk inp inn vrefp vrefn vcm vcmi ibias exch out_p out_n hi lo ph1e ph2e vdd vss
xphases clk ph1 ph1e ph2 ph2e vdd vss phases
xbias ibias ib_spare ib_one ib_two vdd vss bias
rspare vdd ib_spare 1k
xone inp inn two_p two_n out_p out_n one_sum_p one_sum_n one_sum_p one_sum_n one_cm one_cm vrefp vrefn vcm vcmi ib_one
+ ph1 ph1e ph2 ph2e vss vdd exch hi one_mid lo vdd vss stage_one
xtwo out_p out_n two_p two_n two_sum_p two_sum_n two_sum_p two_sum_n two_cm two_cm vrefp vrefn vcm vcmi ib_two
+ ph1 ph1e ph2 ph2e vss vss two_hi two_lo vdd vss stage_two
.ends stage_pair

* supplies and references
vsupply vdd_src 0 pwl(0 0 100n {vdd})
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

* clock, inputs and exchange
* two 5 mhz cycles, then eight measured cycles of 100 ns sampling and 200 ns amplify, long enough
* that each residue settles to well under 1e-5; the settling bench gives the shortfall of a normal
* phase. The states alternate from cycle to cycle, so that a slow drift of the bias falls on both
* alike. Each state takes +-450 mv (d = +-1) and +-75 mv (d = 0), 50 mv or more from the
* thresholds, so the gain comes from the middle pair and each level from its own inputs. Inputs
* change halfway through the amplify phase before their sample, and the exchange state halfway
* through the sampling phase, while neither is in use.
vclk clk_s 0 pwl(0n {vdd} 100n {vdd} 101n 0 200n 0 201n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd}
+ 500n {vdd} 501n 0 600n 0 601n {vdd} 800n {vdd} 801n 0 900n 0 901n {vdd} 1100n {vdd} 1101n 0
+ 1200n 0 1201n {vdd} 1400n {vdd} 1401n 0 1500n 0 1501n {vdd} 1700n {vdd} 1701n 0 1800n 0
+ 1801n {vdd} 2000n {vdd} 2001n 0 2100n 0 2101n {vdd} 2300n {vdd} 2301n 0 2400n 0 2401n {vdd}
+ 2600n {vdd} 2601n 0 2700n 0 2701n {vdd} 2900n {vdd} 2901n 0)
rclk clk_s clk 50
vinp_src inp_s 0 pwl(0n {vcm+0.15} 450n {vcm+0.15} 451n {vcm+0.225} 750n {vcm+0.225}
+ 751n {vcm-0.225} 1050n {vcm-0.225} 1051n {vcm-0.0375} 1350n {vcm-0.0375} 1351n {vcm+0.0375}
+ 1650n {vcm+0.0375} 1651n {vcm+0.0375} 1950n {vcm+0.0375} 1951n {vcm-0.0375} 2250n {vcm-0.0375}
+ 2251n {vcm-0.225} 2550n {vcm-0.225} 2551n {vcm+0.225})
vinn_src inn_s 0 pwl(0n {vcm-0.15} 450n {vcm-0.15} 451n {vcm-0.225} 750n {vcm-0.225}
+ 751n {vcm+0.225} 1050n {vcm+0.225} 1051n {vcm+0.0375} 1350n {vcm+0.0375} 1351n {vcm-0.0375}
+ 1650n {vcm-0.0375} 1651n {vcm-0.0375} 1950n {vcm-0.0375} 1951n {vcm+0.0375} 2250n {vcm+0.0375}
+ 2251n {vcm+0.225} 2550n {vcm+0.225} 2551n {vcm-0.225})
vexch exch 0 pwl(0n 0 850n 0 851n {vdd} 1150n {vdd} 1151n 0 1450n 0 1451n {vdd} 1750n {vdd} 1751n 0
+ 2050n 0 2051n {vdd} 2350n {vdd} 2351n 0 2650n 0 2651n {vdd})
rinp inp_s vinp 300 $ the sample-and-hold's output, as a source through its switch
cinp vinp 0 1p
rinn inn_s vinn 300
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

* the settling bench's tolerance and method, because the residues are read to microvolts
.options reltol=1e-4 method=gear klu

.control
save ph1e ph2e vinp vinn out_p out_n hi lo exch
tran 0.5n 2.91u uic
rusage time
wrdata gain.txt ph1e ph2e vinp vinn out_p out_n hi lo exch
.endc
.end
