.subckt stage_one ina_p ina_n inb_p inb_n out_p out_n sum_p sum_n gate_p gate_n cms cmg vrefp vrefn vcm vcmi ib
+ ph1 ph1e ph2 ph2e reset_en sel_a exch hi mid lo vdd vss

* phase gating
xgreset_b reset_b reset_en vdd vss sg13g2_inv_1
xgamp amp ph1 reset_b vdd vss sg13g2_and2_1
xgreset reset ph1 reset_en vdd vss sg13g2_and2_1
xgstrobe strobe ph2e vdd vss sg13g2_inv_1
xgdown down lo vdd vss sg13g2_inv_1
xgsel_b sel_b sel_a vdd vss sg13g2_inv_1

* comparator input select
xncap ina_p sel_a comp_p vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ron 12k at 0.6 v, slow_cold, 120 ff
xpcap ina_p sel_b comp_p vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncan ina_n sel_a comp_n vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcan ina_n sel_b comp_n vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncbp inb_p sel_b comp_p vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcbp inb_p sel_a comp_p vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncbn inb_n sel_b comp_n vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcbn inb_n sel_a comp_n vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* comparators
* the mid threshold sits 3.9 mV above zero, because a zero residue (mid-scale, or the first frames
* after reset) would otherwise leave its latch balanced; 15 uV at the input
xhi comp_p comp_n vrefp vrefn vcm ph2e strobe hi hi_b vdd vss comparator th=1
xmid comp_p comp_n vrefp vrefn vcm ph2e strobe mid mid_b vdd vss comparator th=0.03125
xlo comp_p comp_n vrefp vrefn vcm ph2e strobe lo lo_b vdd vss comparator th=-1

* residue
xmdac ina_p ina_n inb_p inb_n sum_p sum_n out_p out_n vrefp vrefn vcmi ph2 ph2e amp reset sel_a sel_b exch hi down vdd vss mdac
* twice the first-stage current, so that the full-scale step from reset slews for less of the
* amplify phase
xota gate_n gate_p out_p out_n vcm ph1 ph2 ph2 ib cms cmg vdd vss ota_split cc=11 rz=60 first=2

.ends stage_one
