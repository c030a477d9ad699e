Ortrim offset drift, calibrated at the corner and read at 125 C

.include $ROOT/benches/channel.inc

.control
set num_threads=1
save v(out) v(vref) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* calibrate at the corner
tran 5n 19.5u 0 25n
meas tran out_cold find v(out) at=19.45u
meas tran vref_cold find v(vref) at=19.45u
meas tran b5 find v(trim5) at=19.4u
meas tran b4 find v(trim4) at=19.4u
meas tran b3 find v(trim3) at=19.4u
meas tran b2 find v(trim2) at=19.4u
meas tran b1 find v(trim1) at=19.4u
meas tran b0 find v(trim0) at=19.4u
let offset_cold_mv = (out_cold - vref_cold) * 1e3
let code = (b5 gt 0.9)*32 + (b4 gt 0.9)*16 + (b3 gt 0.9)*8 + (b2 gt 0.9)*4 + (b1 gt 0.9)*2 + (b0 gt 0.9)
print code offset_cold_mv

* hold that code and read at 125 C
let h5 = b5 gt 0.9
let h4 = b4 gt 0.9
let h3 = b3 gt 0.9
let h2 = b2 gt 0.9
let h1 = b1 gt 0.9
let h0 = b0 gt 0.9
alterparam force=1
alterparam bit5=$&h5
alterparam bit4=$&h4
alterparam bit3=$&h3
alterparam bit2=$&h2
alterparam bit1=$&h1
alterparam bit0=$&h0
reset
option temp=125
tran 5n 19.5u 0 25n
meas tran out_hot find v(out) at=19.45u
meas tran vref_hot find v(vref) at=19.45u
meas tran c5 find v(trim5) at=19.4u
let offset_hot_mv = (out_hot - vref_hot) * 1e3
let drift_mv = abs(offset_hot_mv - offset_cold_mv)
print offset_hot_mv drift_mv
.endc
.end
