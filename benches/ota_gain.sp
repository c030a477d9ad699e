Ortrim OTA as drawn, open-loop gain over the output range

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference current
* The constant-gm reference gives 4.82 uA at tt, 3.63 uA at ss and -40 C, 5.34 uA at ss and 125 C
* and 6.81 uA at ff and 1.98 V (iref bench of the channel). The deck picks its corner's value from
* the supply and the temperature, because this bench may hold no cell that is not drawn.
biref vdd ncrs i='vdd > 1.9 ? 6.805u : (vdd > 1.7 ? 4.8174u : (temper < 50 ? 3.6265u : 5.3407u))'

* bias generator
* A copy of the channel's cascode bias in kit transistors, at its sizes. Its filter resistor on
* ncrs carries no current and is left out.
.param wnmirror=10 wpcrs=72 wncas=1.1 wpcas=5
xmdiode ncrs ncrs vss vss sky130_fd_pr__nfet_01v8 L=2 W={wnmirror} nf=1 ad={0.29*wnmirror} as={0.29*wnmirror} pd={2*(wnmirror+0.29)} ps={2*(wnmirror+0.29)} nrd={0.29/wnmirror} nrs={0.29/wnmirror} sa=0 sb=0 sd=0 mult=1
xmnpcrs pcrs ncrs vss vss sky130_fd_pr__nfet_01v8 L=2 W={wnmirror} nf=1 ad={0.29*wnmirror} as={0.29*wnmirror} pd={2*(wnmirror+0.29)} ps={2*(wnmirror+0.29)} nrd={0.29/wnmirror} nrs={0.29/wnmirror} sa=0 sb=0 sd=0 mult=1
xmpcrs pcrs pcrs vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W={wpcrs} nf=1 ad={0.29*wpcrs} as={0.29*wpcrs} pd={2*(wpcrs+0.29)} ps={2*(wpcrs+0.29)} nrd={0.29/wpcrs} nrs={0.29/wpcrs} sa=0 sb=0 sd=0 mult=1
xmpncas ncas pcrs vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W={wpcrs} nf=1 ad={0.29*wpcrs} as={0.29*wpcrs} pd={2*(wpcrs+0.29)} ps={2*(wpcrs+0.29)} nrd={0.29/wpcrs} nrs={0.29/wpcrs} sa=0 sb=0 sd=0 mult=1
xmncas ncas ncas vss vss sky130_fd_pr__nfet_01v8 L=1 W={wncas} nf=1 ad={0.29*wncas} as={0.29*wncas} pd={2*(wncas+0.29)} ps={2*(wncas+0.29)} nrd={0.29/wncas} nrs={0.29/wncas} sa=0 sb=0 sd=0 mult=1
xmnpcas pcas ncrs vss vss sky130_fd_pr__nfet_01v8 L=2 W={wnmirror} nf=1 ad={0.29*wnmirror} as={0.29*wnmirror} pd={2*(wnmirror+0.29)} ps={2*(wnmirror+0.29)} nrd={0.29/wnmirror} nrs={0.29/wnmirror} sa=0 sb=0 sd=0 mult=1
xmpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W={wpcas} nf=1 ad={0.29*wpcas} as={0.29*wpcas} pd={2*(wpcas+0.29)} ps={2*(wpcas+0.29)} nrd={0.29/wpcas} nrs={0.29/wpcas} sa=0 sb=0 sd=0 mult=1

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
