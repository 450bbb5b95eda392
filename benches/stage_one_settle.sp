stage_one_settle: stage one's residue after a full-scale step from a residue of the opposite sign, against a long amplify phase

.subckt stage_pair clk inp inn vrefp vrefn vcm vcmi ibias exch out_p out_n ph1 ph1e vdd vss
xphases clk ph1 ph1e ph2 ph2e vdd vss phases
xbias ibias ib_spare ib_one ib_two vdd vss bias
rspare vdd ib_spare 1k
xone inp inn two_p two_n out_p out_n one_sum_p one_sum_n one_sum_p one_sum_n one_cm one_cm vrefp vrefn vcm vcmi ib_one
+ ph1 ph1e ph2 ph2e vss vdd exch one_hi one_mid one_lo vdd vss stage_one
xtwo out_p out_n two_p two_n two_sum_p two_sum_n two_sum_p two_sum_n two_cm two_cm vrefp vrefn vcm vcmi ib_two
+ ph1 ph1e ph2 ph2e vss vss two_hi two_lo vdd vss stage_two
.ends stage_pair

* supply ramped from zero, so that the run needs no operating point; references, bias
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

* clock offset, moved by the robustness set
.param clock_delay=0

* the input alternates between +0.5 V and -0.5 V differential from sample to sample, so that every
* amplify phase takes the output from its reset to a full-scale residue of the sign opposite to
* the residue before it; it changes halfway through each amplify phase, while stage one is not sampling
* five 5 mhz cycles, then in each exchange state two normal amplify phases and two 300 ns ones;
* each long phase amplifies a sample equal to that of the normal phase two before it, after the same
* opposite residue, and gives its settled residue, over thirty time constants on
vclk clk_s 0 pwl(0 {vdd} 100n {vdd} 101n 0 200n 0 201n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd} 500n {vdd} 501n 0
+ 600n 0 601n {vdd} 700n {vdd} 701n 0 800n 0 801n {vdd} 900n {vdd} 901n 0 1000n 0 1001n {vdd} 1100n {vdd} 1101n 0
+ 1200n 0 1201n {vdd} 1300n {vdd} 1301n 0 1400n 0 1401n {vdd} 1700n {vdd} 1701n 0 1800n 0 1801n {vdd} 2100n {vdd} 2101n 0
+ 2200n 0 2201n {vdd} 2300n {vdd} 2301n 0 2400n 0 2401n {vdd} 2500n {vdd} 2501n 0 2600n 0 2601n {vdd} 2900n {vdd} 2901n 0
+ 3000n 0 3001n {vdd} 3300n {vdd} 3301n 0) td={clock_delay}
rclk clk_s clk 50
vexch exch 0 pwl(0 0 2150n 0 2151n {vdd})

vinp_src inp_s 0 pwl(0 {vcm+0.25} 250n {vcm+0.25} 251n {vcm-0.25} 450n {vcm-0.25} 451n {vcm+0.25}
+ 650n {vcm+0.25} 651n {vcm-0.25} 850n {vcm-0.25} 851n {vcm+0.25} 1050n {vcm+0.25}
+ 1051n {vcm-0.25} 1250n {vcm-0.25} 1251n {vcm+0.25} 1550n {vcm+0.25} 1551n {vcm-0.25}
+ 1950n {vcm-0.25} 1951n {vcm+0.25} 2250n {vcm+0.25} 2251n {vcm-0.25} 2450n {vcm-0.25}
+ 2451n {vcm+0.25} 2750n {vcm+0.25} 2751n {vcm-0.25} 3150n {vcm-0.25} 3151n {vcm+0.25}) td={clock_delay}
vinn_src inn_s 0 pwl(0 {vcm-0.25} 250n {vcm-0.25} 251n {vcm+0.25} 450n {vcm+0.25} 451n {vcm-0.25}
+ 650n {vcm-0.25} 651n {vcm+0.25} 850n {vcm+0.25} 851n {vcm-0.25} 1050n {vcm-0.25}
+ 1051n {vcm+0.25} 1250n {vcm+0.25} 1251n {vcm-0.25} 1550n {vcm-0.25} 1551n {vcm+0.25}
+ 1950n {vcm+0.25} 1951n {vcm-0.25} 2250n {vcm-0.25} 2251n {vcm+0.25} 2450n {vcm+0.25}
+ 2451n {vcm-0.25} 2750n {vcm-0.25} 2751n {vcm+0.25} 3150n {vcm+0.25} 3151n {vcm-0.25}) td={clock_delay}
rinp inp_s vinp 300 $ the sample-and-hold's output, as a source through its switch
cinp vinp 0 1p
rinn inn_s vinn 300
cinn vinn 0 1p

xpair clk vinp vinn vrefp vrefn vcm vcmi ibias exch out_p out_n ph1 ph1e vdd 0 stage_pair

* a tight tolerance, because the row is read to tens of microvolts; the edge windows, because gear
* alone stopped at fast_hot
* the levels that the stage one configuration does not list
.include ../cells/phases.sp
.include ../cells/bias.sp
.include ../cells/stage_two.sp
.include ../cells/mdac.sp
.include ../cells/ota.sp
.include ../cells/comparator.sp
.include edges.inc
.include edges_ramp_100n.inc
.options reltol=1e-4 method=gear klu

.control
save ph1e out_p out_n
tran 0.5n 3.35u uic
rusage time
wrdata settle.txt ph1e out_p out_n
.endc
.end
