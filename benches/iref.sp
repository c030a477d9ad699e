Ortrim constant-gm reference start-up and supply change
.param tramp=1e-6

* supplies
* Ramp to the corner supply, hold, then step to 1.62 V and sweep slowly to 1.98 V.
vdd vdd 0 pwl(0 0 {tramp} {vdd} {tramp+10u} {vdd} {tramp+11u} 1.62 {tramp+16u} 1.62 {tramp+216u} 1.98)
vss vss 0 0

* device under test
xiref vdd vss iout ortrim_iref

* load
xcbias vdd vss iout ncrs ncas pcas pcrs ortrim_cbias

* ramp length for the measurements
vramp ramp 0 {tramp}

* analysis
* Step at tramp/200, at most 0.5 us, so that a 1 ms ramp stays quick.
.tran {min(tramp/200, 0.5u)} {tramp+216u}

* measurements
.control
set num_threads=1
save @m.xiref.xm5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xiref.xms.msky130_fd_pr__nfet_01v8[id] v(ramp)
run
let iout = @m.xiref.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
let tramp = v(ramp)[0]
let tsettled = tramp + 9.9e-6
let tlow = tramp + 16e-6
let tmid = tramp + 116e-6
let thigh = tramp + 215.9e-6
meas tran ifinal find iout at=$&tsettled
meas tran istart find @m.xiref.xms.msky130_fd_pr__nfet_01v8[id] at=$&tsettled
meas tran ilow find iout at=$&tlow
meas tran imid find iout at=$&tmid
meas tran ihigh find iout at=$&thigh

* last time after the ramp that iout is off by more than 2 %
let error = abs(iout / ifinal - 1)
let last = tramp
let k = 0
while k < length(time)
  if time[k] > tramp
    if time[k] < tsettled
      if error[k] > 0.02
        let last = time[k]
      end
    end
  end
  let k = k + 1
end
let startup = (last - tramp) * 1e6
let change = 100 * (ihigh - ilow) / imid
let iout_ua = ifinal * 1e6
let istart_na = abs(istart) * 1e9
* Leave startup_us out when the reference never came up, so that the row fails.
if ifinal > 1e-6
  echo "startup_us = $&startup"
else
  echo "reference did not start"
end
echo "change_pct = $&change"
echo "iout_ua = $&iout_ua"
echo "istart_na = $&istart_na"
.endc

.end
