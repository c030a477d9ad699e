Ortrim channel: power-up, calibration and one pixel read

.include $ROOT/benches/channel.inc

.control
set num_threads=1
save v(out) v(vref) v(vsrc) v(col) v(sw_rst) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vsupply)
tran 5n 21.6u 0 25n

* measurements
meas tran t_done when v(cal_done)=0.9 rise=1
let cal_us = (t_done - 1u) * 1e6
print cal_us

let bits = (v(trim5) gt 0.9)*32 + (v(trim4) gt 0.9)*16 + (v(trim3) gt 0.9)*8 + (v(trim2) gt 0.9)*4 + (v(trim1) gt 0.9)*2 + (v(trim0) gt 0.9)
meas tran code find bits at=19.4u

meas tran out_closed find v(out) at=19.45u
meas tran vref_closed find v(vref) at=19.45u
meas tran out_open find v(out) at=19.95u
meas tran col_opened find v(col) at=19.5u
meas tran col_signal find v(col) at=19.95u
meas tran col_reset find v(col) at=20.45u
meas tran col_read find v(col) at=21.5u
meas tran out_read find v(out) at=21.5u
let offset_closed_mv = abs(out_closed - vref_closed) * 1e3
* Refer out to the column level at which S_rst opened, so that what the photodiode still leaks when hot is not counted as offset.
let col_drift_mv = (col_signal - col_opened) * 1e3
let offset_open_mv = abs(out_open - vref_closed + 4 * (col_signal - col_opened)) * 1e3 / 4
let offset_mv = max(offset_closed_mv, offset_open_mv)
let gain = (out_open - out_read) / (col_read - col_signal)
let kick_mv = (col_read - col_reset) * 1e3
let col_swing_mv = (col_read - col_signal) * 1e3

* col slope over the read window, 19.5 us to 19.95 us
let col_slope_mv_us = abs(col_drift_mv) / 0.45
print col_drift_mv col_slope_mv_us offset_closed_mv offset_open_mv offset_mv gain kick_mv col_swing_mv out_read

meas tran supply_current avg i(vsupply) from=19.0u to=19.4u
meas tran supply_level avg v(vsrc) from=19.0u to=19.4u
let power_uw = -supply_current * supply_level * 1e6
print power_uw

* residue at the end of each reset phase of the search
let residue = 0
let bit = 1
repeat 6
  meas tran t_open when v(sw_rst)=0.9 fall=$&bit
  meas tran out_end find v(out) at=$&t_open
  let t_before = t_open - 50n
  meas tran out_before find v(out) at=$&t_before
  let residue = max(residue, abs(out_end - out_before))
  let bit = bit + 1
end
let reset_residue_mv = residue * 1e3
print reset_residue_mv
.endc
.end
