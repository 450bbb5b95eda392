* model: stage two's amplify window from the phase generator at the corner
.include ../edges.inc
.options method=gear reltol=1e-4

vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

* the converter's 5 MHz clock
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclock clock_source clk 50
xphases clk ph1 ph1e ph2 ph2e vdd vss phases

* a dozen gate inputs and wire on every phase
.subckt phase_load node vdd vss
xload1 l1 node vdd vss sg13g2_inv_1
xload2 l2 node vdd vss sg13g2_inv_1
xload3 l3 node vdd vss sg13g2_inv_1
xload4 l4 node vdd vss sg13g2_inv_1
xload5 l5 node vdd vss sg13g2_inv_1
xload6 l6 node vdd vss sg13g2_inv_1
xload7 l7 node vdd vdd vss sg13g2_nand2_1
xload8 l8 node vdd vdd vss sg13g2_nand2_1
xload9 l9 node vdd vdd vss sg13g2_nand2_1
xload10 l10 node vdd vdd vss sg13g2_nand2_1
xload11 l11 node vss vdd vss sg13g2_nor2_1
xload12 l12 node vss vdd vss sg13g2_nor2_1
cwire node vss 30f
.ends phase_load
xload1 ph1 vdd vss phase_load
xload1e ph1e vdd vss phase_load
xload2 ph2 vdd vss phase_load
xload2e ph2e vdd vss phase_load

* Stage two amplifies from the rise of ph2 until stage one, sampling its output, opens its top
* plates on the fall of ph2e.
.csparam supply_level={vdd}
.control
save v(ph2) v(ph2e)
tran 0.2n 630n uic
let half = supply_level/2
let ph2_rise = -1
let ph2e_fall = -1
meas tran ph2_rise when v(ph2)=half rise=1 td=495n
meas tran ph2e_fall when v(ph2e)=half fall=1 td=595n
if (ph2_rise gt 0) & (ph2e_fall gt ph2_rise)
  let two_window_ns = (ph2e_fall - ph2_rise)*1e9
  echo "two_window_ns = $&two_window_ns"
end
.endc
