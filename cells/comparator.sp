.subckt comparator inp inn vrefp vrefn vcm track strobe outp outn vdd vss th=0

* switch phases
* the plates are reset once tracking has been off for the lag delay, well after the latch has decided
xlag_p lag_b track vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow pull-up: 200 fF in 3.9 ns at tt, 2.8 ns at fast_hot
xlag_n lag_b track vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlag_c lag_b vss cap_cmim w=11.5u l=11.5u
xlag lag lag_b vdd vss sg13g2_inv_1
xreset reset track lag vdd vss sg13g2_nor2_1
xresetb resetb reset vdd vss sg13g2_inv_1
xsample sample strobe reset vdd vss sg13g2_nor2_1
xsampleb sampleb sample vdd vss sg13g2_inv_1

* input capacitors
* the top plates float while tracking, because the input reaches them as charge on top of the reset level;
* the bottom plates float only from the strobe until the reset
xcin_p top_p bottom_p cap_cmim w=5.16u l=5.16u $ 40 fF
xcin_n top_n bottom_n cap_cmim w=5.16u l=5.16u $ 40 fF
xin_pn inp sample bottom_p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 40 fF in well under 10 ns at slow_cold
xin_pp inp sampleb bottom_p vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin_nn inn sample bottom_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xin_np inn sampleb bottom_n vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmid_pn vcm reset bottom_p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmid_pp vcm resetb bottom_p vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmid_nn vcm reset bottom_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmid_np vcm resetb bottom_n vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* threshold capacitors
* one falling (vrefp to vrefn) and one rising capacitor a side, 7.5 fF plus or minus 2.5 fF times th,
* so the threshold is th vref/4 and the common mode stays put; both sides share the two bottom nodes
xfall_p top_p fall cap_cmim w='1e-6*sqrt((7.5+2.5*th)/1.5)' l='1e-6*sqrt((7.5+2.5*th)/1.5)'
xrise_p top_p rise cap_cmim w='1e-6*sqrt((7.5-2.5*th)/1.5)' l='1e-6*sqrt((7.5-2.5*th)/1.5)'
xfall_n top_n fall cap_cmim w='1e-6*sqrt((7.5-2.5*th)/1.5)' l='1e-6*sqrt((7.5-2.5*th)/1.5)'
xrise_n top_n rise cap_cmim w='1e-6*sqrt((7.5+2.5*th)/1.5)' l='1e-6*sqrt((7.5+2.5*th)/1.5)'
xfall_hi vrefp resetb fall vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 15 fF, minimum size
xfall_lo vrefn sample fall vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrise_lo vrefn reset rise vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrise_hi vrefp sampleb rise vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* top plate reset
xtop_p vrefn reset top_p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small to keep injection low
xtop_n vrefn reset top_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pmos strongarm
* it fires when sample falls and stays on through the reset
xtail tail sample vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 100 uA peak, a few fC a decision
xpair_p drive_p top_p tail vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/id 6 at the start of a decision, l 0.3u for offset
xpair_n drive_n top_n tail vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/id 6 at the start of a decision, l 0.3u for offset
xcross_pp below above drive_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration, minimum length
xcross_np above below drive_n vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross_pn below above vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration, minimum length
xcross_nn above below vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclear_dp drive_p sample vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears in well under 1 ns
xclear_dn drive_n sample vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_b below sample vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_a above sample vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output latch
xhold_p outp below outn vdd vss sg13g2_nor2_1
xhold_n outn above outp vdd vss sg13g2_nor2_1

.ends comparator
