Ortrim switch charge left on 1.4 pF as it opens from 1.20 V

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* held side and floating side
* Each side has its 1.4 pF and a source at 1.20 V behind a resistor. The control block sets one
* resistor to 1 Ohm and the other to 1 TOhm, then swaps them, so one switch is measured both ways.
vlevel level 0 1.2
rhold_a level a 1
rhold_b level b 1T
ca a 0 1.4p
cb b 0 1.4p

* device under test
xswitch vdd vss a b en ortrim_switch

* enable through a kit buffer
* The logic's bridge gives 1 ns edges, and the buffer sharpens them to the switch's own.
ven enin 0 pwl(0 {vdd} 1n {vdd} 2n 0)
xbufen enin vss vss vdd vdd en sky130_fd_sc_hd__buf_2

* solver
* The limit of 0.4 fC is 0.29 mV on 1.4 pF, so the tolerances are tight. Tighter ones move the charge
* by less than 0.0001 fC.
.options reltol=1e-5 vntol=1e-8 chgtol=1e-18

* measurements
.control
set num_threads=1
save v(a) v(b) v(en)

* capacitor on a, b held
* The floating side is read 8 ns after the buffer's input falls, long after it has settled.
alter rhold_a = 1e12
alter rhold_b = 1
tran 10p 10n
let last = length(v(a)) - 1
let charge = (v(a)[last] - v(a)[0]) * 1.4e-12 * 1e15
set charge_a_fc = "$&charge"

* capacitor on b, a held
alter rhold_a = 1
alter rhold_b = 1e12
tran 10p 10n
let last = length(v(b)) - 1
let charge = (v(b)[last] - v(b)[0]) * 1.4e-12 * 1e15
set charge_b_fc = "$&charge"

* figure: the larger magnitude, with its sign
* Every tran opens a new plot, so the two charges were kept in variables.
let charge_fc = $charge_a_fc
if abs($charge_b_fc) > abs($charge_a_fc)
  let charge_fc = $charge_b_fc
end
echo "charge_a_fc = $charge_a_fc"
echo "charge_b_fc = $charge_b_fc"
echo "charge_fc = $&charge_fc"
.endc
.end
