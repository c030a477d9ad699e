Ortrim trim DAC gate-line kick at the major carries, with the OTA in unity gain

* solver
.options klu

.include $ROOT/spice/ortrim_afe.spice

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vrefsrc vrefsrc 0 1.2
rvref vrefsrc vref 200
cvref vref 0 10p

* column stand-in
vcolsrc colsrc 0 0.9
rcol colsrc col 1k
ccol col 0 1p

* device under test
xafe vdd vss col out vref sw_rst sw_cal cmp_clk half trim5 trim4 trim3 trim2 trim1 trim0 cmp_q ortrim_afe
cadc out 0 2p
rcmp cmp_q 0 1meg

* controls
* S_rst stays closed and the half-LSB cell off, as in the reset phase of a tracking check.
vlow low 0 0
vhigh high 0 {vdd}
xbufrst high vss vss vdd vdd sw_rst sky130_fd_sc_hd__buf_2
xbufcal low vss vss vdd vdd sw_cal sky130_fd_sc_hd__buf_2
xbufclk low vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xbufhalf low vss vss vdd vdd half sky130_fd_sc_hd__buf_2

* trim code
* Each carry k (15, 31, 47) is entered at k-1 and stepped through k, k+1, k-1, k+1, k, k+2 and k,
* 12 us per code, which covers the trial and return moves of checks at c = k and c = k+1.
* The jumps between carries get 24 us.
vbit5 level5 0 pwl(0 0 132u 0 132.002u {vdd} 144u {vdd} 144.002u 0 156u 0 156.002u {vdd}
+ 168u {vdd} 168.002u 0 180u 0 180.002u {vdd} 192u {vdd} 192.002u 0 204u 0 204.002u {vdd})
vbit4 level4 0 pwl(0 0 24u 0 24.002u {vdd} 36u {vdd} 36.002u 0 48u 0 48.002u {vdd}
+ 60u {vdd} 60.002u 0 72u 0 72.002u {vdd} 84u {vdd} 84.002u 0 96u 0 96.002u {vdd}
+ 132u {vdd} 132.002u 0 144u 0 144.002u {vdd} 156u {vdd} 156.002u 0 168u 0 168.002u {vdd}
+ 180u {vdd} 180.002u 0 192u 0 192.002u {vdd} 204u {vdd} 204.002u 0 240u 0 240.002u {vdd}
+ 252u {vdd} 252.002u 0 264u 0 264.002u {vdd} 276u {vdd} 276.002u 0 288u 0 288.002u {vdd}
+ 300u {vdd} 300.002u 0)
vbit3 level3 0 pwl(0 {vdd} 24u {vdd} 24.002u 0 36u 0 36.002u {vdd} 48u {vdd} 48.002u 0
+ 60u 0 60.002u {vdd} 72u {vdd} 72.002u 0 84u 0 84.002u {vdd} 132u {vdd} 132.002u 0
+ 144u 0 144.002u {vdd} 156u {vdd} 156.002u 0 168u 0 168.002u {vdd} 180u {vdd} 180.002u 0
+ 192u 0 192.002u {vdd} 240u {vdd} 240.002u 0 252u 0 252.002u {vdd} 264u {vdd} 264.002u 0
+ 276u 0 276.002u {vdd} 288u {vdd} 288.002u 0 300u 0 300.002u {vdd})
vbit2 level2 0 pwl(0 {vdd} 24u {vdd} 24.002u 0 36u 0 36.002u {vdd} 48u {vdd} 48.002u 0
+ 60u 0 60.002u {vdd} 72u {vdd} 72.002u 0 84u 0 84.002u {vdd} 132u {vdd} 132.002u 0
+ 144u 0 144.002u {vdd} 156u {vdd} 156.002u 0 168u 0 168.002u {vdd} 180u {vdd} 180.002u 0
+ 192u 0 192.002u {vdd} 240u {vdd} 240.002u 0 252u 0 252.002u {vdd} 264u {vdd} 264.002u 0
+ 276u 0 276.002u {vdd} 288u {vdd} 288.002u 0 300u 0 300.002u {vdd})
vbit1 level1 0 pwl(0 {vdd} 24u {vdd} 24.002u 0 36u 0 36.002u {vdd} 48u {vdd} 48.002u 0
+ 60u 0 60.002u {vdd} 72u {vdd} 72.002u 0 84u 0 84.002u {vdd} 132u {vdd} 132.002u 0
+ 144u 0 144.002u {vdd} 156u {vdd} 156.002u 0 168u 0 168.002u {vdd} 180u {vdd} 180.002u 0
+ 192u 0 192.002u {vdd} 240u {vdd} 240.002u 0 252u 0 252.002u {vdd} 264u {vdd} 264.002u 0
+ 276u 0 276.002u {vdd} 288u {vdd} 288.002u 0 300u 0 300.002u {vdd})
vbit0 level0 0 pwl(0 0 12u 0 12.002u {vdd} 24u {vdd} 24.002u 0 60u 0 60.002u {vdd}
+ 96u {vdd} 96.002u 0 120u 0 120.002u {vdd} 132u {vdd} 132.002u 0 168u 0 168.002u {vdd}
+ 204u {vdd} 204.002u 0 228u 0 228.002u {vdd} 240u {vdd} 240.002u 0 276u 0 276.002u {vdd})
xbuf5 level5 vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuf4 level4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf3 level3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 level2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 level1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 level0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(out) v(vref) v(vdd)
tran 5n 312u 0 25n

* code changes of the stimulus
compose change_us values 12 24 36 48 60 72 84 96 120 132 144 156 168 180 192 204 228 240 252 264 276 288 300
compose hold_us values 12 12 12 12 12 12 12 24 12 12 12 12 12 12 12 24 12 12 12 12 12 12 12
compose code_before values 14 15 16 14 16 15 17 15 30 31 32 30 32 31 33 31 46 47 48 46 48 47 49
compose code_after values 15 16 14 16 15 17 15 30 31 32 30 32 31 33 31 46 47 48 46 48 47 49 47
let offset = v(out) - v(vref)
let supply = vecmax(v(vdd))
set supply = $&supply
set first_code = 14

* read the offset at the end of every hold
* The meas lines write to /dev/null, so that only the figures below are printed.
meas tran first_final find offset at=11.99u > /dev/null
let finals = vector(23)
let index = 0
repeat 23
  let read_at = (change_us[index] + hold_us[index]) * 1u - 10n
  meas tran final find offset at=$&read_at > /dev/null
  let finals[index] = final
  let index = index + 1
end

* take the LSB from codes 14 and 49
let lsb = (finals[21] - first_final) / (code_after[21] - $first_code)
let threshold = lsb / 10
let lsb_mv = lsb * 1e3
echo "lsb_mv = $&lsb_mv"

* settling time and window averages of every step
* The settling time is the last time that the offset is more than a tenth of an LSB from the end
* of its hold. The offset is also read 1, 2, 4 and 6 us after the change, and averaged over windows
* of 1.8 us, an integrate phase, that start 2 to 6 us after it.
set separator = _
set settle = _settle_us
set units = _mv
let index = 0
repeat 23
  let before = code_before[index]
  let after = code_after[index]
  set step = step_$&before$separator$&after
  let change_at = change_us[index] * 1u
  let end_at = change_at + hold_us[index] * 1u - 10n
  let error = abs(offset - finals[index])
  meas tran crossing when error=$&threshold fall=last from=$&change_at to=$&end_at > /dev/null
  let settle_us = (crossing - change_at) * 1e6
  echo "$step$settle = $&settle_us"
  foreach delay 1 2 4 6
    let point_at = change_at + $delay * 1u
    meas tran point find offset at=$&point_at > /dev/null
    let point_mv = (point - finals[index]) * 1e3
    set suffix = _after$delay
    echo "$step$suffix$units = $&point_mv"
  end
  foreach wait 2 3 4 5 6
    let window_start = change_at + $wait * 1u
    let window_stop = window_start + 1.8u
    meas tran window avg offset from=$&window_start to=$&window_stop > /dev/null
    let window_mv = (window - finals[index]) * 1e3
    set suffix = _w$wait
    echo "$step$suffix$units = $&window_mv"
  end
  let index = index + 1
end

* keep the hold ends, because every op opens a new plot
let first_mv = first_final * 1e3
set codes = ( $first_code )
set ends = ( $&first_mv )
let index = 0
repeat 23
  let code = code_after[index]
  let end_mv = finals[index] * 1e3
  set codes = ( $codes $&code )
  set ends = ( $ends $&end_mv )
  let index = index + 1
end

* compare every hold end with an operating point at its code
* An op takes each bit source's altered dc value in place of its PWL.
set worst = 0
set place = 1
foreach code $codes
  foreach bit 0 1 2 3 4 5
    let level = $supply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vbit$bit dc = $&level
  end
  op
  let difference = abs((v(out) - v(vref)) * 1e3 - ($ends[$place]))
  let larger = max(difference, $worst)
  set worst = $&larger
  let next = $place + 1
  set place = $&next
end
let hold_end_error_mv = $worst
echo "hold_end_error_mv = $&hold_end_error_mv"
.endc

.end
