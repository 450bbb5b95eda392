.subckt bias ibias ib_sh ib_one ib_two vdd vss

* reference cascode diode
xlevel ibias vss gate_bottom vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ triode, 21 kohm at tt, 18 to 24 kohm over corners: bottom drain at about 0.2 V
xref_casc gate_bottom ibias ref_mid vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ gm/id 15, l 0.5u, 10 uA
xref_bot ref_mid gate_bottom vss vss sg13_lv_nmos w=3.5u l=2u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ gm/id 10, l 2u for matching, 10 uA

* sink for the sample-and-hold
xsh_casc ib_sh ibias sh_mid vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ gm/id 15, l 0.5u, 10 uA
xsh_bot sh_mid gate_bottom vss vss sg13_lv_nmos w=3.5u l=2u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ gm/id 10, l 2u, 10 uA

* sink for stage one
xone_casc ib_one ibias one_mid vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ gm/id 15, l 0.5u, 10 uA
xone_bot one_mid gate_bottom vss vss sg13_lv_nmos w=3.5u l=2u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ gm/id 10, l 2u, 10 uA

* sink for stage two
xtwo_casc ib_two ibias two_mid vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ gm/id 15, l 0.5u, 10 uA
xtwo_bot two_mid gate_bottom vss vss sg13_lv_nmos w=3.5u l=2u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ gm/id 10, l 2u, 10 uA

* gate line decoupling
xdecouple_casc ibias vss cap_cmim w=25.8u l=25.8u
xdecouple_bottom gate_bottom vss cap_cmim w=25.8u l=25.8u

.ends bias
