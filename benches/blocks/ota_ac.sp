* ota loop gain at the stage feedback factor
.options method=gear reltol=1e-4

* supplies and bias
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vvcm vcm 0 {vcm}
iib ib 0 10u
von cm_on 0 {vdd}
voff cm_off 0 0

xota gate_p gate_n outp outn vcm cm_on cm_off cm_off ib cms cmg vdd 0 ota cc=12

* flip-around network in amplify, beta about 0.42
xcfp1 sum_n outp cap_cmim w=8.1u l=8.1u
xcfp2 sum_n outp cap_cmim w=8.1u l=8.1u
xcfn1 sum_p outn cap_cmim w=8.1u l=8.1u
xcfn2 sum_p outn cap_cmim w=8.1u l=8.1u
xcsp1 sum_p 0 cap_cmim w=8.1u l=8.1u
xcsp2 sum_p 0 cap_cmim w=8.1u l=8.1u
xcsn1 sum_n 0 cap_cmim w=8.1u l=8.1u
xcsn2 sum_n 0 cap_cmim w=8.1u l=8.1u
cpar_p sum_p 0 20f
cpar_n sum_n 0 20f

* next stage sampling capacitors and comparators
cload_p outp 0 460f
cload_n outn 0 460f

* loop breaks, closed at dc
vbreak_p gate_p sum_p dc 0 ac 0.5
vbreak_n gate_n sum_n dc 0 ac 0.5 180
vbreak_cm cmg cms dc 0 ac 0

* dc paths open above 1 hz
vshift_p shifted_p outn -0.3
vshift_n shifted_n outp -0.3
ldc_p shifted_p sum_p 1e12
ldc_n shifted_n sum_n 1e12
raverage_p outp average 1e9
raverage_n outn average 1e9
vshift_cm shifted_cm average -0.18
ldc_cm shifted_cm cms 1e12

.control
op
let shift = v(xota.vbn) - {vcm}
alter vshift_cm dc = $&shift
op
let supply_ua = -i(vsupply)*1e6
print v(outp) v(outn) v(gate_p) v(cms) v(xota.vbn) v(xota.firstp) v(xota.topp) v(xota.foldp) v(xota.tail) v(xota.vcp) supply_ua

ac dec 20 10 10g
let gain = (v(outp)-v(outn))/(v(gate_p)-v(gate_n))
let loop = -(v(sum_p)-v(sum_n))/(v(gate_p)-v(gate_n))
let gain_db = db(gain)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop) - 360*floor((180/pi*cph(loop[0]) + 180)/360)
meas ac dc_gain_db find gain_db at=10
meas ac gbw_hz when gain_db=0
meas ac unity_hz when loop_db=0
meas ac loop_phase_deg find loop_phase when loop_db=0
let phase_margin_deg = 180 + loop_phase_deg
print phase_margin_deg
let tr_gain = gain
wrdata ota_diff.txt gain_db loop_db loop_phase

alter @vbreak_p[acmag] = 0
alter @vbreak_n[acmag] = 0
alter @vbreak_cm[acmag] = 1
ac dec 20 10 10g
let cm_loop = -v(cms)/v(cmg)
let cm_loop_db = db(cm_loop)
let cm_phase = 180/pi*cph(cm_loop) - 360*floor((180/pi*cph(cm_loop[0]) + 180)/360)
meas ac cm_dc_db find cm_loop_db at=1e3
meas ac cm_unity_hz when cm_loop_db=0
meas ac cm_phase_deg find cm_phase when cm_loop_db=0
let cm_phase_margin_deg = 180 + cm_phase_deg
print cm_phase_margin_deg
.endc
