Ortrim OTA open-loop gain over the output range
.param level=0.8

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias
xiref vdd vss iin ortrim_iref
xcbias vdd vss iin ncrs ncas pcas pcrs ortrim_cbias

* device under test
xota vdd vss inp inn out trimp trimn ncrs ncas pcas pcrs ortrim_ota

* loads
cload out 0 2p
clatch out 0 20f
ctrimp trimp 0 100f
ctrimn trimn 0 100f
itrimp trimp 0 1u
itrimn trimn 0 1u

* stimulus
vref vrefsrc 0 1.2
rref vrefsrc inp 100
* Close the loop only at DC, so the output sits at the level while the 1 Hz test sees the open loop.
eservo servo 0 vol='1.2 + v(out) - level'
lservo servo inn 1e12
cdrive inn drive 1
vdrive drive 0 dc 0 ac 1

* measurements
.control
set num_threads=1
set gain_min=1000
set margin_min=1000
set levels = ( 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10 1.20 1.26 )

* step the output level
foreach level $levels
  alterparam level=$level
  reset
  op
  let vo = v(out)
  let mpsn = v(vdd) - v(trimn) - abs(@m.xota.xmpsn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mpsp = v(vdd) - v(trimp) - abs(@m.xota.xmpsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mpcn = v(trimn) - v(out) - abs(@m.xota.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mpcp = v(trimp) - v(xota.left) - abs(@m.xota.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mncn = v(out) - v(xota.sinkn) - @m.xota.xmncn.msky130_fd_pr__nfet_01v8[vdsat]
  let mncp = v(xota.left) - v(xota.sinkp) - @m.xota.xmncp.msky130_fd_pr__nfet_01v8[vdsat]
  let mnsn = v(xota.sinkn) - @m.xota.xmnsn.msky130_fd_pr__nfet_01v8[vdsat]
  let mnsp = v(xota.sinkp) - @m.xota.xmnsp.msky130_fd_pr__nfet_01v8[vdsat]
  let mtail = v(xota.tail) - @m.xota.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
  let gm = @m.xota.xminn.msky130_fd_pr__nfet_01v8[gm]
  set stack = 1000
  foreach device mpsn mpsp mpcn mpcp mncn mncp mnsn mnsp
    let value = 1000 * $device
    set value = "$&value"
    if $value < $stack
      set stack = "$value"
    end
  end
  let tail = 1000 * mtail
  let gmus = 1e6 * gm
  set vo = "$&vo"
  set margin = "$stack"
  set tail = "$&tail"
  set gmus = "$&gmus"
  ac lin 1 1 1
  let gain = db(mag(v(out)))
  set gain = "$&gain"
  echo "level $level V: out $vo V, gain $gain dB, stack margin $margin mV"
  if $level = 1.26
    echo "gain_cal_db = $gain"
  else
    if $gain < $gain_min
      set gain_min = "$gain"
    end
  end
  if $level = 0.40
    set margin_min = "$margin"
    echo "tail_margin_mv = $tail"
  end
  if $level = 1.20
    echo "gm_us = $gmus"
  end
  if $level = 1.26
    if $margin < $margin_min
      set margin_min = "$margin"
    end
  end
end
echo "gain_min_db = $gain_min"
echo "margin_min_mv = $margin_min"
.endc
.end
