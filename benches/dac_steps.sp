Ortrim trim DAC steps over all 64 codes

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias
* idac and the folding-node level are those of the channel at each corner, read from an op of the
* trim bench (1.80 V 27 C, 1.62 V -40 C, 1.62 V 125 C, 1.98 V 125 C). The temperature picks between
* the two 1.62 V corners, so a B source carries them.
bidac vdd idac i = {vdd} > 1.9 ? 0.548e-6 : ({vdd} > 1.7 ? 0.510e-6 : (temper > 50 ? 0.437e-6 : 0.473e-6))
bfold fold 0 v = {vdd} - ({vdd} > 1.9 ? 0.193 : ({vdd} > 1.7 ? 0.153 : (temper > 50 ? 0.172 : 0.127)))
vtrimp fold trimp 0
vtrimn fold trimn 0

* device under test
xtrimdac vdd vss idac trim5 trim4 trim3 trim2 trim1 trim0 half trimp trimn ortrim_trimdac

* stimulus
vbit5 trim5 0 0
vbit4 trim4 0 0
vbit3 trim3 0 0
vbit2 trim2 0 0
vbit1 trim1 0 0
vbit0 trim0 0 0
vhalf half 0 0

* measurements
.control
set num_threads=1
save v(vdd) i(vtrimp) i(vtrimn)

* step through every code, one op each
op
let supply = v(vdd)
set supply = $&supply
set code = 0
set results = ( )
repeat 64
  foreach bit 0 1 2 3 4 5
    let level = $supply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vbit$bit dc = $&level
  end
  op
  let difference = i(vtrimp) - i(vtrimn)
  set results = ( $results $&difference )
  let next = $code + 1
  set code = $&next
end

* turn the half cell on at code 63, where trimn carries nothing else
let trimn_off = i(vtrimn)
set trimn_off = $&trimn_off
alter vhalf dc = $supply
op
let half_na = (i(vtrimn) - $trimn_off) * 1e9

* gather the codes and find the worst step
* Every op opens a new plot, so the results were kept in variables until now.
let output = vector(64)
set code = 0
foreach difference $results
  let output[$code] = $difference
  let next = $code + 1
  set code = $&next
end
let lsb = (output[63] - output[0]) / 63
let steps = output[1,63] - output[0,62]
let step_error_lsb = vecmax(abs(steps / lsb - 1))
let lsb_na = lsb * 1e9
let half_lsb = half_na / lsb_na
echo "step_error_lsb = $&step_error_lsb"
echo "lsb_na = $&lsb_na"
echo "half_na = $&half_na"
echo "half_lsb = $&half_lsb"
.endc

.end
