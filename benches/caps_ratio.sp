Ortrim capacitor array as drawn, sampling over feedback capacitance

* supplies
vss vss 0 0

* device under test
xcaps col sum out vss ortrim_caps

* virtual ground
* sum is held at vref as the OTA holds it, so its capacitance to vss carries no current
* and every coupling into sum counts.
vsum sum 0 dc 1.2 ac 0

* drives
vcol col 0 dc 0.85 ac 1
vout out 0 dc 0.83 ac 0

* measurements
.control
set num_threads=1
save i(vsum)

* drive col, then out
ac lin 1 1meg 1meg
let cs = abs(imag(i(vsum))) / (2 * pi * 1e6)
alter @vcol[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1meg 1meg
let cf = abs(imag(i(vsum))) / (2 * pi * 1e6)

let ratio = ac1.cs / cf
let cs_ff = ac1.cs * 1e15
let cf_ff = cf * 1e15
echo "ratio = $&ratio"
echo "cs_ff = $&cs_ff"
echo "cf_ff = $&cf_ff"
.endc
.end
