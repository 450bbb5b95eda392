* ota offset, unity feedback at dc
.options method=gear reltol=1e-4

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vvcm vcm 0 {vcm}
iib ib 0 10u
von cm_on 0 {vdd}
voff cm_off 0 0

xota gate_p gate_n outp outn vcm cm_on cm_off cm_off ib cms cmg vdd 0 ota cc=12

* The switched-capacitor sense has no dc path, so its settled level shift (vbn - vcm) is
* rebuilt here by a source; the inputs are fed back at vcmi through 0.3 V shifts.
vshift_p gate_p outn -0.3
vshift_n gate_n outp -0.3
eaverage average 0 poly(2) outp 0 outn 0 0 0.5 0.5
vshift_cm cms average -0.18
vsense cmg cms 0

.control
op
let shift = v(xota.vbn) - {vcm}
alter vshift_cm dc = $&shift
op
let offset_mv = 1000*(v(outp) - v(outn))
let output_cm_mv = 1000*((v(outp) + v(outn))/2 - {vcm})
echo "offset_mv = $&offset_mv"
echo "output_cm_mv = $&output_cm_mv"
.endc
