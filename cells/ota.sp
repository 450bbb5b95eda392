.subckt ota inp inn outp outn vcm cm_on cm_off rs ib cms cmg vdd vss cc=8.1

* reference and pmos mirrors
xpref ib ib vdd vdd sg13_lv_pmos w=12u l=1u ng=20 as=4.08p ad=4.08p ps=37.6u pd=37.6u $ gm/id 12, l 1u, 10 uA
xptail tail ib vdd vdd sg13_lv_pmos w=7.2u l=1u ng=12 as=2.448p ad=2.448p ps=22.56u pd=22.56u $ 6 uA
xpbn vbn ib vdd vdd sg13_lv_pmos w=2.4u l=1u ng=4 as=0.816p ad=0.816p ps=7.52u pd=7.52u $ 2 uA
xpcn vcn ib vdd vdd sg13_lv_pmos w=1.2u l=1u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u $ 1 uA

* bias voltages
xnbn vbn vbn vss vss sg13_lv_nmos w=0.72u l=2u as=0.2448p ad=0.2448p ps=2.12u pd=2.12u $ gm/id 10, l 2u, 2 uA a finger
xncn1 vcn vcn stack vss sg13_lv_nmos w=0.36u l=0.5u as=0.122p ad=0.122p ps=1.4u pd=1.4u $ cascode density, 1 uA
xncn2 stack stack vss vss sg13_lv_nmos w=0.36u l=2u as=0.122p ad=0.122p ps=1.4u pd=1.4u $ sink density, 1 uA
xncp vcp vbn vss vss sg13_lv_nmos w=0.36u l=2u as=0.122p ad=0.122p ps=1.4u pd=1.4u $ 1 uA
xpcpa vcpx vcp vdd vdd sg13_lv_pmos w=0.6u l=1.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ triode, sets about 0.18 v across the top devices
xpcpb vcp vcp vcpx vdd sg13_lv_pmos w=1.4u l=0.5u as=0.476p ad=0.476p ps=3.48u pd=3.48u $ cascode density, 1 uA

* input pair
xpinp foldp inp tail vdd sg13_lv_pmos w=8.4u l=0.5u as=2.856p ad=2.856p ps=17.48u pd=17.48u $ gm/id 20, l 0.5u, 3 uA
xpinn foldn inn tail vdd sg13_lv_pmos w=8.4u l=0.5u as=2.856p ad=2.856p ps=17.48u pd=17.48u $ gm/id 20, l 0.5u, 3 uA

* folded cascode
xpcasp firstp vcp topp vdd sg13_lv_pmos w=4.1u l=0.5u as=1.394p ad=1.394p ps=8.88u pd=8.88u $ gm/id 16, 3 uA
xpcasn firstn vcp topn vdd sg13_lv_pmos w=4.1u l=0.5u as=1.394p ad=1.394p ps=8.88u pd=8.88u $ gm/id 16, 3 uA
xncasp firstp vcn foldp vss sg13_lv_nmos w=1.1u l=0.5u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ gm/id 16, 3 uA
xncasn firstn vcn foldn vss sg13_lv_nmos w=1.1u l=0.5u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ gm/id 16, 3 uA
xnsinkp foldp vbn vss vss sg13_lv_nmos w=2.16u l=2u ng=3 as=0.7344p ad=0.7344p ps=6.36u pd=6.36u $ 6 uA
xnsinkn foldn vbn vss vss sg13_lv_nmos w=2.16u l=2u ng=3 as=0.7344p ad=0.7344p ps=6.36u pd=6.36u $ 6 uA

* common-mode control
* cmg sets the top current through a pmos mirror. A direct nmos or pmos control on the
* first stage would close the loop with positive sign through the inverting output stage.
xncm cmx cmg vss vss sg13_lv_nmos w=0.74u l=2u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ 2.8% over vbn density, which the sinks' 2% excess and the tail's 0.5% shortfall need
xncmc cmd vcn cmx vss sg13_lv_nmos w=0.72u l=0.5u as=0.2448p ad=0.2448p ps=2.12u pd=2.12u $ holds cmx near vbn
* the cascodes hold each diode half's drain at the level of topp and topn, so that the 3:2 mirror
* compares equal drain voltages. The top devices have only about 0.14 v across them, and against a plain
* diode they ran 11% under ratio at tt, which put cmg and the output common mode 15 mV above vbn and vcm.
xpcmdp cmdp cmd vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ gm/id 12, l 0.5u for a fast mirror, 1 uA a half
xpcmdn cmdn cmd vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpcmcp cmd vcp cmdp vdd sg13_lv_pmos w=1.37u l=0.5u as=0.4658p ad=0.4658p ps=3.42u pd=3.42u $ xpcasp density, 1 uA
xpcmcn cmd vcp cmdn vdd sg13_lv_pmos w=1.37u l=0.5u as=0.4658p ad=0.4658p ps=3.42u pd=3.42u
xpcmp topp cmd vdd vdd sg13_lv_pmos w=1.8u l=0.5u ng=3 as=0.612p ad=0.612p ps=4.96u pd=4.96u $ all of the top current, 3 uA
xpcmn topn cmd vdd vdd sg13_lv_pmos w=1.8u l=0.5u ng=3 as=0.612p ad=0.612p ps=4.96u pd=4.96u $ all of the top current, 3 uA

* output stage
xpoutp outp firstp vdd vdd sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ gm/id 14, l 0.3u, 12 uA
xpoutn outn firstn vdd vdd sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ gm/id 14, l 0.3u, 12 uA
xnoutp outp vbn vss vss sg13_lv_nmos w=4.32u l=2u ng=6 as=1.469p ad=1.469p ps=12.72u pd=12.72u $ gm/id 10, l 2u, 12 uA
xnoutn outn vbn vss vss sg13_lv_nmos w=4.32u l=2u ng=6 as=1.469p ad=1.469p ps=12.72u pd=12.72u $ gm/id 10, l 2u, 12 uA

* miller capacitors
xccp firstp zerop cap_cmim w={cc*1u} l={cc*1u}
xccn firstn zeron cap_cmim w={cc*1u} l={cc*1u}
xrzp zerop outp vss rppd w=0.5u l=40u $ about 21 kohm, zero near twice the loop crossover
xrzn zeron outn vss rppd w=0.5u l=40u

* first-stage reset, closed with the output reset: the miller capacitors would otherwise keep
* about -0.8 of the previous residue on firstp and firstn, and the next amplify phase would start
* slewing toward the old residue; the outputs and summing nodes are reset by the block around it
xirs rs_b rs vdd vss sg13g2_inv_1
xrsn firstp rs firstn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ refresh switch size; ron under 10k at slow_cold against 1 ns of reset needed
xrsp firstp rs_b firstn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cmfb sense
xcsp cms outp cap_cmim w=4.5u l=4.5u
xcsn cms outn cap_cmim w=4.5u l=4.5u

* cmfb refresh
xion on_b cm_on vdd vss sg13g2_inv_1
xioff off_b cm_off vdd vss sg13g2_inv_1
xcrp rtopp rbotp cap_cmim w=4.5u l=4.5u
xcrn rtopn rbotn cap_cmim w=4.5u l=4.5u
xsonp1 rbotp cm_on outp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsonp2 rbotp on_b outp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsonn1 rbotn cm_on outn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsonn2 rbotn on_b outn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsont1 rtopp cm_on cms vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsont2 rtopp on_b cms vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsont3 rtopn cm_on cms vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsont4 rtopn on_b cms vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsoffp1 rbotp cm_off vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsoffp2 rbotp off_b vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsoffn1 rbotn cm_off vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsoffn2 rbotn off_b vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsofft1 rtopp cm_off vbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsofft2 rtopp off_b vbn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsofft3 rtopn cm_off vbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsofft4 rtopn off_b vbn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ota
