* model: both stages' amplify-phase loops, flip-around network in amplify with the next stage as load
.options method=gear reltol=1e-4

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vground vss 0 0
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vvcm vcm 0 {vcm}
vvcmi vcmi 0 0.3
vhigh high 0 {vdd}
vlow low 0 0

* stage one amplifying into stage two sampling
iib_one ib_one 0 10u
xota_one one_inp one_inn one_out_p one_out_n vcm high low low ib_one one_cms one_cms vdd vss ota_split cc=11 rz=60 first=2
xcf_one_p1 one_sum_p one_out_p cap_cmim w=8.1u l=8.1u
xcf_one_p2 one_sum_p one_out_p cap_cmim w=8.1u l=8.1u
xcf_one_n1 one_sum_n one_out_n cap_cmim w=8.1u l=8.1u
xcf_one_n2 one_sum_n one_out_n cap_cmim w=8.1u l=8.1u
xcs_one_p1 one_sum_p 0 cap_cmim w=8.1u l=8.1u
xcs_one_p2 one_sum_p 0 cap_cmim w=8.1u l=8.1u
xcs_one_n1 one_sum_n 0 cap_cmim w=8.1u l=8.1u
xcs_one_n2 one_sum_n 0 cap_cmim w=8.1u l=8.1u
cpar_one_p one_sum_p 0 20f $ estimate: top-plate switch and route
cpar_one_n one_sum_n 0 20f
cload_one_p one_out_p 0 460f $ stage two's 400 ff, its two comparators and the route
cload_one_n one_out_n 0 460f

* stage two amplifying into stage one sampling
iib_two ib_two 0 10u
xota_two two_inp two_inn two_out_p two_out_n vcm high low low ib_two two_cms two_cms vdd vss ota cc=12
xcf_two_p1 two_sum_p two_out_p cap_cmim w=8.1u l=8.1u
xcf_two_p2 two_sum_p two_out_p cap_cmim w=8.1u l=8.1u
xcf_two_n1 two_sum_n two_out_n cap_cmim w=8.1u l=8.1u
xcf_two_n2 two_sum_n two_out_n cap_cmim w=8.1u l=8.1u
xcs_two_p1 two_sum_p 0 cap_cmim w=8.1u l=8.1u
xcs_two_p2 two_sum_p 0 cap_cmim w=8.1u l=8.1u
xcs_two_n1 two_sum_n 0 cap_cmim w=8.1u l=8.1u
xcs_two_n2 two_sum_n 0 cap_cmim w=8.1u l=8.1u
cpar_two_p two_sum_p 0 20f $ estimate: top-plate switch and route
cpar_two_n two_sum_n 0 20f
cload_two_p two_out_p 0 490f $ stage one's 400 ff, its three comparators behind the input select and the route
cload_two_n two_out_n 0 490f

* loop breaks, closed at dc
vbreak_one_p one_inp one_sum_n dc 0 ac 0.5
vbreak_one_n one_inn one_sum_p dc 0 ac 0.5 180
vbreak_two_p two_inp two_sum_n dc 0 ac 0.5
vbreak_two_n two_inn two_sum_p dc 0 ac 0.5 180

* dc paths open above 1 hz
vshift_one_p one_shift_p one_out_n -0.3
vshift_one_n one_shift_n one_out_p -0.3
ldc_one_p one_shift_p one_sum_n 1e12
ldc_one_n one_shift_n one_sum_p 1e12
raverage_one_p one_out_p one_average 1e9
raverage_one_n one_out_n one_average 1e9
vshift_one_cm one_shift_cm one_average -0.18
ldc_one_cm one_shift_cm one_cms 1e12
vshift_two_p two_shift_p two_out_n -0.3
vshift_two_n two_shift_n two_out_p -0.3
ldc_two_p two_shift_p two_sum_n 1e12
ldc_two_n two_shift_n two_sum_p 1e12
raverage_two_p two_out_p two_average 1e9
raverage_two_n two_out_n two_average 1e9
vshift_two_cm two_shift_cm two_average -0.18
ldc_two_cm two_shift_cm two_cms 1e12

.control
op
let shift_one = v(xota_one.vbn) - {vcm}
let shift_two = v(xota_two.vbn) - {vcm}
alter vshift_one_cm dc = $&shift_one
alter vshift_two_cm dc = $&shift_two
op

ac dec 10 10 3g
let one_gain_db = db((v(one_out_p)-v(one_out_n))/(v(one_inp)-v(one_inn)))
let one_loop = -(v(one_sum_n)-v(one_sum_p))/(v(one_inp)-v(one_inn))
let one_loop_db = db(one_loop)
let one_phase = 180/pi*cph(one_loop) - 360*floor((180/pi*cph(one_loop[0]) + 180)/360)
let two_gain_db = db((v(two_out_p)-v(two_out_n))/(v(two_inp)-v(two_inn)))
let two_loop = -(v(two_sum_n)-v(two_sum_p))/(v(two_inp)-v(two_inn))
let two_loop_db = db(two_loop)
let two_phase = 180/pi*cph(two_loop) - 360*floor((180/pi*cph(two_loop[0]) + 180)/360)
meas ac one_dc_gain_db find one_gain_db at=10
meas ac one_loop_gain_db find one_loop_db at=10
meas ac one_unity_hz when one_loop_db=0
meas ac one_crossing_deg find one_phase when one_loop_db=0
meas ac two_dc_gain_db find two_gain_db at=10
meas ac two_loop_gain_db find two_loop_db at=10
meas ac two_unity_hz when two_loop_db=0
meas ac two_crossing_deg find two_phase when two_loop_db=0
let one_phase_margin_deg = 180 + one_crossing_deg
let two_phase_margin_deg = 180 + two_crossing_deg
echo "one_dc_gain_db = $&one_dc_gain_db"
echo "one_loop_gain_db = $&one_loop_gain_db"
echo "one_unity_hz = $&one_unity_hz"
echo "one_phase_margin_deg = $&one_phase_margin_deg"
echo "two_dc_gain_db = $&two_dc_gain_db"
echo "two_loop_gain_db = $&two_loop_gain_db"
echo "two_unity_hz = $&two_unity_hz"
echo "two_phase_margin_deg = $&two_phase_margin_deg"

noise v(one_out_p,one_out_n) vbreak_one_p dec 8 100 3g
let one_output_noise_uv = 1e6*onoise_total
echo "one_output_noise_uv = $&one_output_noise_uv"
noise v(two_out_p,two_out_n) vbreak_two_p dec 8 100 3g
let two_output_noise_uv = 1e6*onoise_total
echo "two_output_noise_uv = $&two_output_noise_uv"
.endc
