* model: stage two's amplify-phase loop and the sample-and-hold's hold loop, flip-around networks with stage one as load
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

* stage two amplifying into stage one sampling
iib_two ib_two 0 10u
xota_two two_inp two_inn two_out_p two_out_n vcm high low ib_two two_cms two_cms vdd vss ota cc=12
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

* sample-and-hold holding into stage one sampling
iib_hold ib_hold 0 10u
xota_hold hold_inp hold_inn hold_out_p hold_out_n vcm high low ib_hold hold_cms hold_cms vdd vss ota cc=11.5
xcf_hold_p1 hold_sum_p hold_out_p cap_cmim w=8.1u l=8.1u
xcf_hold_p2 hold_sum_p hold_out_p cap_cmim w=8.1u l=8.1u
xcf_hold_p3 hold_sum_p hold_out_p cap_cmim w=8.1u l=8.1u
xcf_hold_p4 hold_sum_p hold_out_p cap_cmim w=8.1u l=8.1u
xcf_hold_n1 hold_sum_n hold_out_n cap_cmim w=8.1u l=8.1u
xcf_hold_n2 hold_sum_n hold_out_n cap_cmim w=8.1u l=8.1u
xcf_hold_n3 hold_sum_n hold_out_n cap_cmim w=8.1u l=8.1u
xcf_hold_n4 hold_sum_n hold_out_n cap_cmim w=8.1u l=8.1u
cpar_hold_p hold_sum_p 0 8f $ estimate: top-plate switch and route
cpar_hold_n hold_sum_n 0 8f
cload_hold_p hold_out_p 0 500f $ stage one's 400 ff, its three comparators behind the input select, hold switch and route
cload_hold_n hold_out_n 0 500f

* loop breaks, closed at dc
vbreak_two_p two_inp two_sum_n dc 0 ac 0.5
vbreak_two_n two_inn two_sum_p dc 0 ac 0.5 180
vbreak_hold_p hold_inp hold_sum_n dc 0 ac 0.5
vbreak_hold_n hold_inn hold_sum_p dc 0 ac 0.5 180

* dc paths open above 1 hz
vshift_two_p two_shift_p two_out_n -0.3
vshift_two_n two_shift_n two_out_p -0.3
ldc_two_p two_shift_p two_sum_n 1e12
ldc_two_n two_shift_n two_sum_p 1e12
raverage_two_p two_out_p two_average 1e9
raverage_two_n two_out_n two_average 1e9
vshift_two_cm two_shift_cm two_average -0.18
ldc_two_cm two_shift_cm two_cms 1e12
vshift_hold_p hold_shift_p hold_out_n -0.3
vshift_hold_n hold_shift_n hold_out_p -0.3
ldc_hold_p hold_shift_p hold_sum_n 1e12
ldc_hold_n hold_shift_n hold_sum_p 1e12
raverage_hold_p hold_out_p hold_average 1e9
raverage_hold_n hold_out_n hold_average 1e9
vshift_hold_cm hold_shift_cm hold_average -0.18
ldc_hold_cm hold_shift_cm hold_cms 1e12

.control
op
let shift_two = v(xota_two.vbn) - {vcm}
let shift_hold = v(xota_hold.vbn) - {vcm}
alter vshift_two_cm dc = $&shift_two
alter vshift_hold_cm dc = $&shift_hold
op

ac dec 10 10 3g
let two_gain_db = db((v(two_out_p)-v(two_out_n))/(v(two_inp)-v(two_inn)))
let two_loop = -(v(two_sum_n)-v(two_sum_p))/(v(two_inp)-v(two_inn))
let two_loop_db = db(two_loop)
let two_phase = 180/pi*cph(two_loop) - 360*floor((180/pi*cph(two_loop[0]) + 180)/360)
meas ac two_dc_gain_db find two_gain_db at=10
meas ac two_loop_gain_db find two_loop_db at=10
meas ac two_unity_hz when two_loop_db=0
meas ac two_crossing_deg find two_phase when two_loop_db=0
let hold_loop_db = db((v(hold_sum_n)-v(hold_sum_p))/(v(hold_inp)-v(hold_inn)))
meas ac hold_loop_gain_db find hold_loop_db at=10
let two_phase_margin_deg = 180 + two_crossing_deg
echo "two_dc_gain_db = $&two_dc_gain_db"
echo "two_loop_gain_db = $&two_loop_gain_db"
echo "two_unity_hz = $&two_unity_hz"
echo "two_phase_margin_deg = $&two_phase_margin_deg"
echo "hold_loop_gain_db = $&hold_loop_gain_db"

* Below half the sample rate the amplifier's noise changes little over a sample's two
* conversions, so the model holds that part over a sample and draws the rest on every pass (the
* s/h's on every conversion, since stage one samples its output once for each).
* Stage one has the same amplifier and compensation and nearly the same load, so the model gives
* it these figures.
noise v(two_out_p,two_out_n) vbreak_two_p dec 8 100 250k
let two_held_noise_uv = 1e6*onoise_total
echo "two_held_noise_uv = $&two_held_noise_uv"
noise v(two_out_p,two_out_n) vbreak_two_p dec 8 250k 3g
let two_pass_noise_uv = 1e6*onoise_total
echo "two_pass_noise_uv = $&two_pass_noise_uv"
noise v(hold_out_p,hold_out_n) vbreak_hold_p dec 8 100 250k
let hold_held_noise_uv = 1e6*onoise_total
echo "hold_held_noise_uv = $&hold_held_noise_uv"
noise v(hold_out_p,hold_out_n) vbreak_hold_p dec 8 250k 3g
let hold_pass_noise_uv = 1e6*onoise_total
echo "hold_pass_noise_uv = $&hold_pass_noise_uv"
.endc
