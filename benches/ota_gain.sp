Ortrim OTA as drawn, open-loop gain over the output range

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference current and cascode bias
.include $ROOT/benches/cascode_bias.inc

* device under test
xota vdd vss inp inn out trimp trimn ncrs ncas pcas pcrs ortrim_ota

* loads
* The trim DAC's switches draw 1 uA from each folding node.
cload out 0 2p
ctrimp trimp 0 100f
ctrimn trimn 0 100f
itrimp trimp 0 1u
itrimn trimn 0 1u

* stimulus
vref vrefsrc 0 1.2
rref vrefsrc inp 100
* Close the loop only at DC, so the output sits at the level while the 1 Hz test sees the open loop.
* The servo gain of 100 holds out within a fraction of a millivolt of the level.
vlevel level 0 0.8
eservo servo 0 vol='v(inp) + 100 * (v(out) - v(level))'
lservo servo inn 1e12
cdrive inn drive 1
vdrive drive 0 dc 0 ac 1

* measurements
.control
set num_threads=1
set gain_min=1000
set levels = ( 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10 1.20 )

* step the output level
* Step the level with alter, because a reset loads the model files again for every point.
foreach level $levels
  alter vlevel dc = $level
  op
  let vo = v(out)
  let vtrimp = v(trimp)
  let vleft = v(xota.left)
  let vsinkn = v(xota.sinkn)
  set vo = "$&vo"
  set vtrimp = "$&vtrimp"
  set vleft = "$&vleft"
  set vsinkn = "$&vsinkn"
  ac lin 1 1 1
  let gain = db(mag(v(out)))
  set gain = "$&gain"
  echo "level $level V: out $vo V, trimp $vtrimp V, left $vleft V, sinkn $vsinkn V, gain $gain dB"
  if $gain < $gain_min
    set gain_min = "$gain"
  end
end
echo "gain_min_db = $gain_min"
.endc
.end
