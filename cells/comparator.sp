.subckt comparator inp inn vrefp vrefn vcm track strobe outp outn vdd vss th=0

* switch phases
* the plates are reset six delay cells after tracking ends, once the latch has decided
xtrackb trackb track vdd vss sg13g2_inv_1
xlag1 lag1 track vdd vss sg13g2_dlygate4sd3_1
xlag2 lag2 lag1 vdd vss sg13g2_dlygate4sd3_1
xlag3 lag3 lag2 vdd vss sg13g2_dlygate4sd3_1
xlag4 lag4 lag3 vdd vss sg13g2_dlygate4sd3_1
xlag5 lag5 lag4 vdd vss sg13g2_dlygate4sd3_1
xlag6 lag6 lag5 vdd vss sg13g2_dlygate4sd3_1
xreset reset track lag6 vdd vss sg13g2_nor2_1
xsample sample trackb reset vdd vss sg13g2_nor2_1
xresetb resetb reset vdd vss sg13g2_inv_1
xsampleb sampleb sample vdd vss sg13g2_inv_1
xfire fireb strobe sampleb vdd vss sg13g2_nand2_1

* input capacitors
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
* each side has a falling (vrefp to vrefn) and a rising capacitor of 7.5 fF plus or minus
* 2.5 fF times th, so the threshold is th vref/4 and the common mode stays put
xfall_p top_p fall_p cap_cmim w='1e-6*sqrt((7.5+2.5*th)/1.5)' l='1e-6*sqrt((7.5+2.5*th)/1.5)'
xrise_p top_p rise_p cap_cmim w='1e-6*sqrt((7.5-2.5*th)/1.5)' l='1e-6*sqrt((7.5-2.5*th)/1.5)'
xfall_n top_n fall_n cap_cmim w='1e-6*sqrt((7.5-2.5*th)/1.5)' l='1e-6*sqrt((7.5-2.5*th)/1.5)'
xrise_n top_n rise_n cap_cmim w='1e-6*sqrt((7.5+2.5*th)/1.5)' l='1e-6*sqrt((7.5+2.5*th)/1.5)'
xfall_p_hi vrefp resetb fall_p vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10 fF at most, minimum size
xfall_p_lo vrefn sample fall_p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrise_p_lo vrefn reset rise_p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrise_p_hi vrefp sampleb rise_p vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfall_n_hi vrefp resetb fall_n vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfall_n_lo vrefn sample fall_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrise_n_lo vrefn reset rise_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrise_n_hi vrefp sampleb rise_n vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* top plate reset
xtop_p vrefn reset top_p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small to keep injection low
xtop_n vrefn reset top_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwire_top_p top_p vss 2f $ estimate: capacitor plates to the input gate
cwire_top_n top_n vss 2f $ estimate: capacitor plates to the input gate

* pmos strongarm
xtail tail fireb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 100 uA peak, a few fC a decision
xpair_p drive_p top_p tail vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/id 6 at the start of a decision, l 0.3u for offset
xpair_n drive_n top_n tail vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/id 6 at the start of a decision, l 0.3u for offset
xcross_pp below above drive_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration, minimum length
xcross_np above below drive_n vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross_pn below above vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration, minimum length
xcross_nn above below vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclear_dp drive_p fireb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears in well under 1 ns
xclear_dn drive_n fireb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_b below fireb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_a above fireb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output latch
xhold_p outp below outn vdd vss sg13g2_nor2_1
xhold_n outn above outp vdd vss sg13g2_nor2_1

.ends comparator
