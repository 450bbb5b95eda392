.subckt stage_two in_p in_n out_p out_n sum_p sum_n gate_p gate_n cms cmg vrefp vrefn vcm vcmi ib
+ ph1 ph1e ph2 ph2e reset_en exch hi lo vdd vss

* phase gating
xgreset_b reset_b reset_en vdd vss sg13g2_inv_1
xgamp amp ph2 reset_b vdd vss sg13g2_and2_1
xgreset reset ph2 reset_en vdd vss sg13g2_and2_1
xgstrobe strobe ph1e vdd vss sg13g2_inv_1
xgdown down lo vdd vss sg13g2_inv_1

* comparators
xhi in_p in_n vrefp vrefn vcm ph1e strobe hi hi_b vdd vss comparator th=1
xlo in_p in_n vrefp vrefn vcm ph1e strobe lo lo_b vdd vss comparator th=-1

* residue, second input pair unused and parked at vcm
xmdac in_p in_n vcm vcm sum_p sum_n out_p out_n vrefp vrefn vcmi ph1 ph1e amp reset vdd vss exch hi down vdd vss mdac
xota gate_n gate_p out_p out_n vcm ph2 ph1 ph1 ib cms cmg vdd vss ota cc=12

* wiring
cwire_out_p out_p vss 16f $ estimate: amplifier output, feedback and reset routes
cwire_out_n out_n vss 16f $ estimate: amplifier output, feedback and reset routes
cwire_sum_p sum_p vss 4f $ estimate: top-plate route
cwire_sum_n sum_n vss 4f $ estimate: top-plate route
cwire_cms cms vss 2f $ estimate: sense node wire
.ends stage_two
