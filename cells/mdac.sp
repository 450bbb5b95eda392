.subckt mdac ina_p ina_n inb_p inb_n sum_p sum_n out_p out_n vrefp vrefn vcmi sample sample_e amp reset sel_a sel_b exch up down vdd vss

* switch controls
xgsa take_a sample sel_a vdd vss sg13g2_and2_1
xgsb take_b sample sel_b vdd vss sg13g2_and2_1
xgisa take_a_b take_a vdd vss sg13g2_inv_1
xgisb take_b_b take_b vdd vss sg13g2_inv_1
xgtop top sample_e reset vdd vss sg13g2_or2_1
xgsh short sample reset vdd vss sg13g2_or2_1
xgish short_b short vdd vss sg13g2_inv_1
xgix exch_b exch vdd vss sg13g2_inv_1
xgan amp_n amp exch_b vdd vss sg13g2_and2_1
xgax amp_x amp exch vdd vss sg13g2_and2_1
xgian amp_n_b amp_n vdd vss sg13g2_inv_1
xgiax amp_x_b amp_x vdd vss sg13g2_inv_1
xgiu up_b up vdd vss sg13g2_inv_1
xgid down_b down vdd vss sg13g2_inv_1

* dac controls, a is the dac when exchanged
xgh1a_b h1a_b amp_x down_b vdd vss sg13g2_nand2_1
xgh1a h1a h1a_b vdd vss sg13g2_inv_1
xgl1a_b l1a_b amp_x down vdd vss sg13g2_nand2_1
xgl1a l1a l1a_b vdd vss sg13g2_inv_1
xgl2a_b l2a_b amp_x up_b vdd vss sg13g2_nand2_1
xgl2a l2a l2a_b vdd vss sg13g2_inv_1
xgh2a_b h2a_b amp_x up vdd vss sg13g2_nand2_1
xgh2a h2a h2a_b vdd vss sg13g2_inv_1
xgh1b_b h1b_b amp_n down_b vdd vss sg13g2_nand2_1
xgh1b h1b h1b_b vdd vss sg13g2_inv_1
xgl1b_b l1b_b amp_n down vdd vss sg13g2_nand2_1
xgl1b l1b l1b_b vdd vss sg13g2_inv_1
xgl2b_b l2b_b amp_n up_b vdd vss sg13g2_nand2_1
xgl2b l2b l2b_b vdd vss sg13g2_inv_1
xgh2b_b h2b_b amp_n up vdd vss sg13g2_nand2_1
xgh2b h2b h2b_b vdd vss sg13g2_inv_1

* capacitors, common centroid a b b a per side
xcpa1 sum_p pa1 cap_cmim w=8.1u l=8.1u
xcpb1 sum_p pb1 cap_cmim w=8.1u l=8.1u
xcpb2 sum_p pb2 cap_cmim w=8.1u l=8.1u
xcpa2 sum_p pa2 cap_cmim w=8.1u l=8.1u
xcna1 sum_n na1 cap_cmim w=8.1u l=8.1u
xcnb1 sum_n nb1 cap_cmim w=8.1u l=8.1u
xcnb2 sum_n nb2 cap_cmim w=8.1u l=8.1u
xcna2 sum_n na2 cap_cmim w=8.1u l=8.1u

* top plates to vcmi
xtp sum_p top vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ron 2.2k at 0.3 v, slow_cold, small charge
xtn sum_n top vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output reset
xnrs out_p short out_n vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ron 2.5k at 0.6 v, slow_cold
xprs out_p short_b out_n vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* sampling, p side
xnsapa1 ina_p take_a pa1 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ron 2.5k at 0.6 v, slow_cold
xpsapa1 ina_p take_a_b pa1 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsbpa1 inb_p take_b pa1 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpsbpa1 inb_p take_b_b pa1 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsapa2 ina_p take_a pa2 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpsapa2 ina_p take_a_b pa2 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsbpa2 inb_p take_b pa2 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpsbpa2 inb_p take_b_b pa2 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsapb1 ina_p take_a pb1 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpsapb1 ina_p take_a_b pb1 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsbpb1 inb_p take_b pb1 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpsbpb1 inb_p take_b_b pb1 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsapb2 ina_p take_a pb2 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpsapb2 ina_p take_a_b pb2 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsbpb2 inb_p take_b pb2 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpsbpb2 inb_p take_b_b pb2 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* sampling, n side
xnsana1 ina_n take_a na1 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpsana1 ina_n take_a_b na1 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsbna1 inb_n take_b na1 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpsbna1 inb_n take_b_b na1 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsana2 ina_n take_a na2 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpsana2 ina_n take_a_b na2 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsbna2 inb_n take_b na2 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpsbna2 inb_n take_b_b na2 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsanb1 ina_n take_a nb1 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpsanb1 ina_n take_a_b nb1 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsbnb1 inb_n take_b nb1 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpsbnb1 inb_n take_b_b nb1 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsanb2 ina_n take_a nb2 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpsanb2 ina_n take_a_b nb2 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsbnb2 inb_n take_b nb2 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpsbnb2 inb_n take_b_b nb2 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* feedback, p side
xnfpa1 out_p amp_n pa1 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ron 2.5k at 0.6 v, slow_cold
xpfpa1 out_p amp_n_b pa1 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnfpa2 out_p amp_n pa2 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpfpa2 out_p amp_n_b pa2 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnfpb1 out_p amp_x pb1 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpfpb1 out_p amp_x_b pb1 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnfpb2 out_p amp_x pb2 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpfpb2 out_p amp_x_b pb2 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* feedback, n side
xnfna1 out_n amp_n na1 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpfna1 out_n amp_n_b na1 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnfna2 out_n amp_n na2 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpfna2 out_n amp_n_b na2 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnfnb1 out_n amp_x nb1 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpfnb1 out_n amp_x_b nb1 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnfnb2 out_n amp_x nb2 vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpfnb2 out_n amp_x_b nb2 vdd sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* dac, p side
xrppa1 pa1 h1a_b vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ron 1.3k at 0.85 v, slow_cold
xrnpa1 pa1 l1a vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ron 1.3k at 0.35 v, slow_cold
xrppa2 pa2 h2a_b vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrnpa2 pa2 l2a vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrppb1 pb1 h1b_b vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrnpb1 pb1 l1b vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrppb2 pb2 h2b_b vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrnpb2 pb2 l2b vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dac, n side
xrpna1 na1 l1a_b vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrnna1 na1 h1a vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrpna2 na2 l2a_b vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrnna2 na2 h2a vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrpnb1 nb1 l1b_b vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrnnb1 nb1 h1b vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrpnb2 nb2 l2b_b vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrnnb2 nb2 h2b vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends mdac
