.subckt sample_hold in_p in_n out_p out_n sum_p sum_n gate_p gate_n cms cmg vcm vcmi ib track track_e hold ph1 ph2 vdd vss

* switch controls
xgtrack track_b track vdd vss sg13g2_inv_1
xghold hold_b hold vdd vss sg13g2_inv_1

* capacitors
xcp1 sum_p bottom_p cap_cmim w=8.1u l=8.1u
xcp2 sum_p bottom_p cap_cmim w=8.1u l=8.1u
xcp3 sum_p bottom_p cap_cmim w=8.1u l=8.1u
xcp4 sum_p bottom_p cap_cmim w=8.1u l=8.1u
xcn1 sum_n bottom_n cap_cmim w=8.1u l=8.1u
xcn2 sum_n bottom_n cap_cmim w=8.1u l=8.1u
xcn3 sum_n bottom_n cap_cmim w=8.1u l=8.1u
xcn4 sum_n bottom_n cap_cmim w=8.1u l=8.1u

* tracking
xninp in_p track bottom_p vss sg13_lv_nmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ ron 1.3k at 0.6 v, slow_cold, 400 ff
xpinp in_p track_b bottom_p vdd sg13_lv_pmos w=16u l=0.2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xninn in_n track bottom_n vss sg13_lv_nmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpinn in_n track_b bottom_n vdd sg13_lv_pmos w=16u l=0.2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xtopp sum_p track_e vcmi vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ron 1.1k at 0.3 v, slow_cold
xtopn sum_n track_e vcmi vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output reset while tracking
xnrs out_p track out_n vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ron 2.5k at 0.6 v, slow_cold
xprs out_p track_b out_n vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* hold
xnhp out_p hold bottom_p vss sg13_lv_nmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ ron 1.3k at 0.6 v, slow_cold
xphp out_p hold_b bottom_p vdd sg13_lv_pmos w=16u l=0.2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xnhn out_n hold bottom_n vss sg13_lv_nmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xphn out_n hold_b bottom_n vdd sg13_lv_pmos w=16u l=0.2u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* amplifier
* the common-mode refresh runs every clock cycle, reset included, so that the output common mode
* settles within a few cycles of power-up; its capacitors leave the output in ph2, while stage one
* samples
xota gate_n gate_p out_p out_n vcm ph1 ph2 track ib cms cmg vdd vss ota cc=11.5

* wiring
cwire_sum_p sum_p vss 4f $ estimate: top-plate route
cwire_sum_n sum_n vss 4f $ estimate: top-plate route
cwire_out_p out_p vss 11f $ estimate: amplifier output, hold and reset routes
cwire_out_n out_n vss 11f $ estimate: amplifier output, hold and reset routes
cwire_cms cms vss 2f $ estimate: sense node wire
.ends sample_hold
