Ortrim channel: power-up, calibration and one pixel read

.include $ROOT/benches/channel.inc

* solver time points
* The solver's own error control follows neither the 10 fF photodiode through the fast edges of the
* pixel's row lines nor out to the 0.01 mV that the residue row reads over 50 ns. Breakpoints every
* 0.25 ns through each row-line ramp, at each fixed-time read and every 10 ns through each reset phase
* of the search keep the steps short there. Where the buffers of prst_n and sel switch, 0.8 ns to 1.8 ns
* into each rising ramp, the breakpoints are 10 ps apart, then 0.1 ns apart to 3 ns, and 1 ns apart
* through the photocurrent's edges (both set below).
vmarks marks 0 pwl(0 0
+ 16u 0 16.00025u 0 16.0005u 0 16.00075u 0 16.001u 0 16.00125u 0 16.0015u 0 16.00175u 0 16.002u 0
+ 18u 0 18.00025u 0 18.0005u 0 18.00075u 0 18.001u 0 18.00125u 0 18.0015u 0 18.00175u 0 18.002u 0
+ 19u 0 19.4u 0 19.45u 0 19.5u 0 19.95u 0
+ 20u 0 20.00025u 0 20.0005u 0 20.00075u 0 20.001u 0 20.00125u 0 20.0015u 0 20.00175u 0 20.002u 0
+ 20.45u 0
+ 20.5u 0 20.50025u 0 20.5005u 0 20.50075u 0 20.501u 0 20.50125u 0 20.5015u 0 20.50175u 0 20.502u 0
+ 21.5u 0)
* The search's outputs change 30 ns after a clock edge, at the times below, set by ortrim_cal's cycle
* counts (20 cycles of wait, then 24 a bit: 4 of reset, 18 of integration, 2 of strobe). With breakpoints
* only there the solver also resolves the latch's reset as cmp_clk falls; without them it once stepped over
* it and flipped a held decision, with out at the rail.
vedgesearch searchedges 0 pwl(0 0
+ 1.0521u 0 1.0531u 0 1.1021u 0 1.1031u 0 3.1521u 0 3.1531u 0 3.6521u 0 3.6531u 0 3.7021u 0 3.7031u 0
+ 5.4521u 0 5.4531u 0 5.5521u 0 5.5531u 0 5.6521u 0 5.6531u 0 5.7021u 0 5.7031u 0 6.0521u 0 6.0531u 0 6.1021u 0 6.1031u 0
+ 7.8521u 0 7.8531u 0 7.9521u 0 7.9531u 0 8.0521u 0 8.0531u 0 8.1021u 0 8.1031u 0 8.4521u 0 8.4531u 0 8.5021u 0 8.5031u 0
+ 10.2521u 0 10.2531u 0 10.3521u 0 10.3531u 0 10.4521u 0 10.4531u 0 10.5021u 0 10.5031u 0 10.8521u 0 10.8531u 0 10.9021u 0 10.9031u 0
+ 12.6521u 0 12.6531u 0 12.7521u 0 12.7531u 0 12.8521u 0 12.8531u 0 12.9021u 0 12.9031u 0 13.2521u 0 13.2531u 0 13.3021u 0 13.3031u 0
+ 15.0521u 0 15.0531u 0 15.1521u 0 15.1531u 0 15.2521u 0 15.2531u 0 15.3021u 0 15.3031u 0 15.6521u 0 15.6531u 0 15.7021u 0 15.7031u 0
+ 17.4521u 0 17.4531u 0 17.5521u 0 17.5531u 0 17.6521u 0 17.6531u 0 17.7521u 0 17.7531u 0)
vphases phases 0 pwl(0 0 21.6u 0)
vedges edges 0 pwl(0 0 21.6u 0)
rmarks marks 0 1meg
rphases phases 0 1meg
redges edges 0 1meg
rsearchedges searchedges 0 1meg

.control
set num_threads=1

* mark each reset phase, 3.25 us to 3.66 us and every 2.4 us after
let phases = vector(504)
let index = 0
let bit = 0
while bit < 6
  let point = 0
  while point < 42
    let phases[index] = 3.25u + bit * 2.4u + point * 10n
    let phases[index + 1] = 0
    let index = index + 2
    let point = point + 1
  end
  let bit = bit + 1
end
alter @vphases[pwl] = phases

* mark the switching of prst_n at 16 us and 20.5 us and of sel at 18 us, and the photocurrent's edges,
* in time order
let edges = vector(762) * 0
let index = 0
foreach start 16u 16.5u 17.52u 18u 20.5u
  if $start = 16.5u | $start = 17.52u
    let point = 0
    while point < 21
      let edges[index] = $start + point * 1n
      let index = index + 2
      let point = point + 1
    end
  else
    let point = 0
    while point < 101
      let edges[index] = $start + 0.8n + point * 10p
      let index = index + 2
      let point = point + 1
    end
    let point = 1
    while point < 13
      let edges[index] = $start + 1.8n + point * 0.1n
      let index = index + 2
      let point = point + 1
    end
  end
end
alter @vedges[pwl] = edges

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
* Read out 2 ns before S_rst opens, because at the crossing itself out carries the switch's own charge.
let residue = 0
let bit = 1
repeat 6
  meas tran t_open when v(sw_rst)=0.9 fall=$&bit
  let t_end = t_open - 2n
  meas tran out_end find v(out) at=$&t_end
  let t_before = t_end - 50n
  meas tran out_before find v(out) at=$&t_before
  let residue = max(residue, abs(out_end - out_before))
  let bit = bit + 1
end
let reset_residue_mv = residue * 1e3
print reset_residue_mv
.endc
.end
