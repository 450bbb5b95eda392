* ota settling after a full-scale step
.options method=gear reltol=1e-4

* supplies and bias
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vvcm vcm 0 {vcm}
iib ib 0 10u
von cm_on 0 {vdd}
voff cm_off 0 0

xota sum_p sum_n outp outn vcm cm_on cm_off cm_off ib cms cms vdd 0 ota cc=12

* flip-around network in amplify, dac plates step at 10 ns
xcfp1 sum_n outp cap_cmim w=8.1u l=8.1u
xcfp2 sum_n outp cap_cmim w=8.1u l=8.1u
xcfn1 sum_p outn cap_cmim w=8.1u l=8.1u
xcfn2 sum_p outn cap_cmim w=8.1u l=8.1u
xcsp1 sum_p dac_p cap_cmim w=8.1u l=8.1u
xcsp2 sum_p dac_p cap_cmim w=8.1u l=8.1u
xcsn1 sum_n dac_n cap_cmim w=8.1u l=8.1u
xcsn2 sum_n dac_n cap_cmim w=8.1u l=8.1u
cpar_p sum_p 0 20f
cpar_n sum_n 0 20f
vdac_p dac_p_source 0 pwl(0 {vcm} 10n {vcm} 10.2n {vcm+0.25})
vdac_n dac_n_source 0 pwl(0 {vcm} 10n {vcm} 10.2n {vcm-0.25})
rdac_p dac_p_source dac_p 100
rdac_n dac_n_source dac_n 100

* next stage sampling capacitors and comparators
cload_p outp 0 460f
cload_n outn 0 460f

* dc paths for the initial operating point only, small enough in l to stay quiet in the transient
vshift_p shifted_p outn -0.3
vshift_n shifted_n outp -0.3
ldc_p shifted_p sum_p 1e6
ldc_n shifted_n sum_n 1e6
raverage_p outp average 1e9
raverage_n outn average 1e9
vshift_cm shifted_cm average -0.18
ldc_cm shifted_cm cms 1e6

.control
op
let shift = v(xota.vbn) - 0.6
alter vshift_cm dc = $&shift
save outp outn cms vsupply#branch
tran 0.05n 1.01u
let out = v(outp) - v(outn)
meas tran final find out at=1u
meas tran at88 find out at=98n
meas tran at92 find out at=102n
meas tran at70 find out at=80n
let error88_mv = abs(at88 - final)*1e3
let error92_mv = abs(at92 - final)*1e3
let error70_mv = abs(at70 - final)*1e3
meas tran cm_end find v(outp) at=102n
meas tran cm_end_n find v(outn) at=102n
let cm_end_mv = ((cm_end + cm_end_n)/2 - 0.6)*1e3
meas tran supply_avg avg vsupply#branch from=0 to=1u
let supply_ua = -supply_avg*1e6
print final error70_mv error88_mv error92_mv cm_end_mv supply_ua
wrdata step.txt out v(outp) v(outn) v(cms)
.endc
