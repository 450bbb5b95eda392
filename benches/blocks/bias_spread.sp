* bias fan-out, sink currents at dc
.options method=gear reltol=1e-4

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vground vss 0 0
iref 0 ibias dc 10u

xbias ibias ib_sh ib_one ib_two vdd vss bias

* each sink into the amplifier's own reference diode
vsh_sense sh_diode ib_sh 0
vone_sense one_diode ib_one 0
vtwo_sense two_diode ib_two 0
xsh_load sh_diode sh_diode vdd vdd sg13_lv_pmos w=12u l=1u ng=20
xone_load one_diode one_diode vdd vdd sg13_lv_pmos w=12u l=1u ng=20
xtwo_load two_diode two_diode vdd vdd sg13_lv_pmos w=12u l=1u ng=20

.control
op
let error_sh_pct = 100*(i(vsh_sense)/10u - 1)
let error_one_pct = 100*(i(vone_sense)/10u - 1)
let error_two_pct = 100*(i(vtwo_sense)/10u - 1)
echo "error_sh_pct = $&error_sh_pct"
echo "error_one_pct = $&error_one_pct"
echo "error_two_pct = $&error_two_pct"
.endc
