Ortrim gain-of-4 and reset loops, broken at the OTA output

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias
xiref1 vdd vss iin1 ortrim_iref
xcbias1 vdd vss iin1 ncrs1 ncas1 pcas1 pcrs1 ortrim_cbias
xiref2 vdd vss iin2 ortrim_iref
xcbias2 vdd vss iin2 ncrs2 ncas2 pcas2 pcrs2 ortrim_cbias

* stimulus
vref vrefsrc 0 1.2
rref vrefsrc vref 100
vcolumn colsrc 0 {vdd - 0.80}

* gain-of-4 loop with S_rst open
xota1 vdd vss vref sum1 amp1 trimp1 trimn1 ncrs1 ncas1 pcas1 pcrs1 ortrim_ota
xcaps1 col1 sum1 out1 vss ortrim_caps
* Leave out the open S_rst and S_cal, because their junction leakage into the 1 TOhm would move the
* operating point by hundreds of millivolts. A 10 fF wire and switch load takes their place on sum.
rbleed1 sum1 out1 1e12
csum1 sum1 0 10f
rcolumn1 colsrc col1 10k
ccolumn1 col1 0 1p
xcolload1 col1 ncrs1 ncas1 vss ortrim_colload

* unity-gain reset loop with S_rst closed
xota2 vdd vss vref sum2 amp2 trimp2 trimn2 ncrs2 ncas2 pcas2 pcrs2 ortrim_ota
xcaps2 col2 sum2 out2 vss ortrim_caps
csum2 sum2 0 5f
xsrst2 vdd vss sum2 out2 vdd ortrim_switch
rcolumn2 colsrc col2 10k
ccolumn2 col2 0 1p
xcolload2 col2 ncrs2 ncas2 vss ortrim_colload

* offset trim at code 32 for both amplifier loops
xtrimref1 vdd vss vref ncrs1 idac1 ortrim_trimref
xtrimdac1 vdd vss idac1 trim5 trim4 trim3 trim2 trim1 trim0 half trimp1 trimn1 ortrim_trimdac
xtrimref2 vdd vss vref ncrs2 idac2 ortrim_trimref
xtrimdac2 vdd vss idac2 trim5 trim4 trim3 trim2 trim1 trim0 half trimp2 trimn2 ortrim_trimdac
xbuf5 vdd vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuf4 vss vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf3 vss vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 vss vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 vss vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 vss vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbufh vss vss vss vdd vdd half sky130_fd_sc_hd__buf_2

* trimref loop
* The amplifier drives its own pass device, so vref to sense is a unity follower and the loop gain is
* T = H / (1 - H) with H = v(sense) / v(vref3). A Tian break at the amplifier input agrees within 0.5 degree.
xiref3 vdd vss iin3 ortrim_iref
xcbias3 vdd vss iin3 ncrs3 ncas3 pcas3 pcrs3 ortrim_cbias
vref3 vref3src 0 dc 1.2 ac 1
rref3 vref3src vref3 200
xtrimref3 vdd vss vref3 ncrs3 idac3 ortrim_trimref
* Code 32 with half low. The folding nodes go to vdd, because their level does not reach the trimref loop.
xtrimdac3 vdd vss idac3 trim53 trim43 trim33 trim23 trim13 trim03 half3 vdd vdd ortrim_trimdac
xbuf53 vdd vss vss vdd vdd trim53 sky130_fd_sc_hd__buf_2
xbuf43 vss vss vss vdd vdd trim43 sky130_fd_sc_hd__buf_2
xbuf33 vss vss vss vdd vdd trim33 sky130_fd_sc_hd__buf_2
xbuf23 vss vss vss vdd vdd trim23 sky130_fd_sc_hd__buf_2
xbuf13 vss vss vss vdd vdd trim13 sky130_fd_sc_hd__buf_2
xbuf03 vss vss vss vdd vdd trim03 sky130_fd_sc_hd__buf_2
xbufh3 vss vss vss vdd vdd half3 sky130_fd_sc_hd__buf_2

* loads
cload1 out1 0 2p
clatch1 out1 0 20f
cload2 out2 0 2p
clatch2 out2 0 20f

* loop breaks, voltage and current injection
vinj1 out1 amp1 dc 0 ac 1
iinj1 0 amp1 dc 0 ac 0
vinj2 out2 amp2 dc 0 ac 1
iinj2 0 amp2 dc 0 ac 0

* Start the operating point near the reset level, which helps it through the 1 TOhm bleed.
.nodeset v(sum1)=1.2 v(amp1)=1.2 v(out1)=1.2 v(sum2)=1.2 v(amp2)=1.2 v(out2)=1.2

* measurements
.control
set num_threads=1
save v(out1) v(amp1) i(vinj1) v(out2) v(amp2) i(vinj2) v(vref) v(xtrimref3.sense) v(vref3)
op
let out_dc = v(out1)
let error = 1000 * abs(v(out1) - v(vref))
let reset_dc = v(out2)
echo "out_dc = $&out_dc"
echo "out_dc_error_mv = $&error"
echo "reset loop out at $&reset_dc V"

* voltage injection
ac dec 20 1k 1g
let tv1 = -v(amp1) / v(out1)
let tv2 = -v(amp2) / v(out2)

* trimref loop
let follower = v(xtrimref3.sense) / v(vref3)
let loop3 = follower / (1 - follower)
let gain3 = db(loop3)
let phase3 = 180 + 180 / pi * cph(loop3)
meas ac ugf_trimref when gain3 = 0
meas ac pm_trimref_deg find phase3 at = ugf_trimref
let ugf_trimref_mhz = ugf_trimref / 1e6
echo "ugf_trimref_mhz = $&ugf_trimref_mhz"

* current injection
alter vinj1 acmag=0
alter vinj2 acmag=0
alter iinj1 acmag=1
alter iinj2 acmag=1
ac dec 20 1k 1g
let forward1 = -i(vinj1)
let forward2 = -i(vinj2)
let ti1 = (1 - forward1) / forward1
let ti2 = (1 - forward2) / forward2

* combine both injections
let loop1 = (ac1.tv1 * ti1 - 1) / (ac1.tv1 + ti1 + 2)
let loop2 = (ac1.tv2 * ti2 - 1) / (ac1.tv2 + ti2 + 2)
let gain1 = db(loop1)
let gain2 = db(loop2)
let phase1 = 180 + 180 / pi * cph(loop1)
let phase2 = 180 + 180 / pi * cph(loop2)
meas ac ugf when gain1 = 0
meas ac ugf_reset when gain2 = 0
meas ac pm_deg find phase1 at = ugf
meas ac pm_reset_deg find phase2 at = ugf_reset
let ugf_mhz = ugf / 1e6
let ugf_reset_mhz = ugf_reset / 1e6
let dc_loop_db = gain1[0]
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
echo "loop gain at 1 kHz $&dc_loop_db dB"
* write the gain-of-4 loop gain for the datasheet plot
wrdata loop_gain.txt gain1 phase1
.endc
.end
