* stage one switch on-resistance
* A 1 Tohm shunt on every node gives the floating plates and latches a DC path, so the operating point converges.
.options rshunt=1e12

* supply, references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vground vss 0 0
vrefp_source vrefp 0 {vrefp}
vrefn_source vrefn 0 {vrefn}
vcm_source vcm 0 {vcm}
vcmi_source vcmi 0 0.3

* every signal node of the switches held at its worst level, mid-rail for the gates
vina_p ina_p 0 {vcm}
vina_n ina_n 0 {vcm}
vinb_p inb_p 0 {vcm}
vinb_n inb_n 0 {vcm}
vout_p out_p 0 {vcm}
vout_n out_n 0 {vcm}

* controls through kit buffers; sampling first, with both inputs selected
vsample sample_source 0 {vdd}
vamp amp_source 0 0
vsel sel_source 0 {vdd}
xbsample sample sample_source vdd vss sg13g2_buf_1
xbamp amp amp_source vdd vss sg13g2_buf_1
xbsel sel sel_source vdd vss sg13g2_buf_1
xblow low 0 vdd vss sg13g2_buf_1

* mdac switches, d = 0 in amplify so that both dac switch types conduct
xmdac ina_p ina_n inb_p inb_n sum_p sum_n out_p out_n vrefp vrefn vcmi sample sample amp low sel sel low low low vdd vss mdac

* comparator input select of stage one, amplifier output held by the sources
xone ina_p ina_n inb_p inb_n out_p out_n one_sum_p one_sum_n one_sum_p one_sum_n one_cm one_cm vrefp vrefn vcm vcmi ib
+ amp amp sample sample low sel low hi mid lo vdd vss stage_one
rib vdd ib 60k

.csparam vdd_level={vdd}

.control
save @n.xmdac.xnfpa1.nsg13_lv_nmos[gds] @n.xmdac.xnrs.nsg13_lv_nmos[gds] @n.xmdac.xnsapa1.nsg13_lv_nmos[gds] @n.xmdac.xnsbpa1.nsg13_lv_nmos[gds] @n.xmdac.xpfpa1.nsg13_lv_pmos[gds] @n.xmdac.xprs.nsg13_lv_pmos[gds] @n.xmdac.xpsapa1.nsg13_lv_pmos[gds] @n.xmdac.xpsbpa1.nsg13_lv_pmos[gds] @n.xmdac.xrnpb2.nsg13_lv_nmos[gds] @n.xmdac.xrppb1.nsg13_lv_pmos[gds] @n.xmdac.xtp.nsg13_lv_nmos[gds] @n.xone.xncap.nsg13_lv_nmos[gds] @n.xone.xpcap.nsg13_lv_pmos[gds]
op
let ron_sample_kohm = 1e-3/(@n.xmdac.xnsapa1.nsg13_lv_nmos[gds] + @n.xmdac.xpsapa1.nsg13_lv_pmos[gds])
let ron_sample_b_kohm = 1e-3/(@n.xmdac.xnsbpa1.nsg13_lv_nmos[gds] + @n.xmdac.xpsbpa1.nsg13_lv_pmos[gds])
let ron_reset_kohm = 1e-3/(@n.xmdac.xnrs.nsg13_lv_nmos[gds] + @n.xmdac.xprs.nsg13_lv_pmos[gds])
let ron_top_kohm = 1e-3/@n.xmdac.xtp.nsg13_lv_nmos[gds]
let ron_select_kohm = 1e-3/(@n.xone.xncap.nsg13_lv_nmos[gds] + @n.xone.xpcap.nsg13_lv_pmos[gds])
print ron_sample_kohm ron_sample_b_kohm ron_reset_kohm ron_top_kohm ron_select_kohm
let level = vdd_level
alter vsample dc=0
alter vamp dc=$&level
op
let ron_feedback_kohm = 1e-3/(@n.xmdac.xnfpa1.nsg13_lv_nmos[gds] + @n.xmdac.xpfpa1.nsg13_lv_pmos[gds])
let ron_dac_p_kohm = 1e-3/@n.xmdac.xrppb1.nsg13_lv_pmos[gds]
let ron_dac_n_kohm = 1e-3/@n.xmdac.xrnpb2.nsg13_lv_nmos[gds]
print ron_feedback_kohm ron_dac_p_kohm ron_dac_n_kohm
let ron_worst_kohm = ron_feedback_kohm
if op1.ron_sample_kohm > ron_worst_kohm
  let ron_worst_kohm = op1.ron_sample_kohm
end
if op1.ron_sample_b_kohm > ron_worst_kohm
  let ron_worst_kohm = op1.ron_sample_b_kohm
end
if op1.ron_reset_kohm > ron_worst_kohm
  let ron_worst_kohm = op1.ron_reset_kohm
end
print ron_worst_kohm
.endc
