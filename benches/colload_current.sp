Ortrim column load current over the column swing

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference current and cascode bias
.include $ROOT/benches/cascode_bias.inc

* device under test
xcolload col ncrs ncas vss ortrim_colload

* column level
vcol col 0 0.9

* measurements
.control
set num_threads=1
save i(vcol) v(ncrs) v(ncas)

* current at 0.9 V
op
let level = i(vcol)
set reference = "$&level"
let ncrs = v(ncrs)
let ncas = v(ncas)
echo "ncrs $&ncrs V, ncas $&ncas V"

* sweep the column from 0.55 V to 1.2 V
dc vcol 0.55 1.2 0.01
let change = abs(i(vcol) / $reference - 1) * 100
let change_pct = vecmax(change)
let current_ua = -$reference * 1e6
let low_pct = (i(vcol)[0] / $reference - 1) * 100
echo "current_ua = $&current_ua"
echo "low_pct = $&low_pct"
echo "change_pct = $&change_pct"
.endc
.end
