Ortrim OTA open-loop gain over the output range

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias
xiref vdd vss iin ortrim_iref
xcbias vdd vss iin ncrs ncas pcas pcrs ortrim_cbias

* device under test
xota vdd vss inp inn out trimp trimn ncrs ncas pcas pcrs ortrim_ota

* offset trim
xtrimref vdd vss vref ncrs idac ortrim_trimref
xtrimdac vdd vss idac trim5 trim4 trim3 trim2 trim1 trim0 half trimp trimn ortrim_trimdac
vbit5 level5 0 {vdd}
vbit4 level4 0 0
vbit3 level3 0 0
vbit2 level2 0 0
vbit1 level1 0 0
vbit0 level0 0 0
vhalf levelh 0 0
xbuf5 level5 vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuf4 level4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf3 level3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 level2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 level1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 level0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbufh levelh vss vss vdd vdd half sky130_fd_sc_hd__buf_2

* loads
cload out 0 2p
clatch out 0 20f

* stimulus
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 100
rinp vref inp 100
* Close the loop only at DC, so the output sits at the level while the 1 Hz test sees the open loop.
* The servo gain of 100 holds out within a fraction of a millivolt of the level at any trim code.
vlevel level 0 0.8
eservo servo 0 vol='v(inp) + 100 * (v(out) - v(level))'
lservo servo inn 1e12
cdrive inn drive 1
vdrive drive 0 dc 0 ac 1

* stack replicas
* Each stack device is copied at its own size and driven at the OTA's node voltages, so its vdsat
* can be read without probing the OTA's devices, which extraction renumbers. Keep the sizes equal
* to ortrim_ota's.
.param wps=240 nfps=12 wpc=135 nfpc=9 wnc=30 nfnc=3 wns=40 nfns=4 wtail=40 nftail=4
ercvdd rvdd 0 vdd 0 1
ercpcrs rpcrs 0 pcrs 0 1
ercpcas rpcas 0 pcas 0 1
ercncas rncas 0 ncas 0 1
ercncrs rncrs 0 ncrs 0 1
ercpgate rpgate 0 xota.pgate 0 1
ercngate rngate 0 xota.ngate 0 1
ercleft rleft 0 xota.left 0 1
ercsinkp rsinkp 0 xota.sinkp 0 1
ercsinkn rsinkn 0 xota.sinkn 0 1
erctrimp rtrimp 0 trimp 0 1
erctrimn rtrimn 0 trimn 0 1
ercout rout 0 out 0 1
erctail rtail 0 xota.tail 0 1
xrpsp rtrimp rpcrs rvdd rvdd sky130_fd_pr__pfet_01v8_lvt L=1 W={wps} nf={nfps} ad={0.29*wps/2} as={0.29*wps/2} pd={wps+0.58*nfps} ps={wps+0.58*nfps}
xrpsn rtrimn rpcrs rvdd rvdd sky130_fd_pr__pfet_01v8_lvt L=1 W={wps} nf={nfps} ad={0.29*wps/2} as={0.29*wps/2} pd={wps+0.58*nfps} ps={wps+0.58*nfps}
xrpcp rleft rpcas rtrimp rvdd sky130_fd_pr__pfet_01v8_lvt L=1 W={wpc} nf={nfpc} ad={0.29*wpc/2} as={0.29*wpc/2} pd={wpc+0.58*nfpc} ps={wpc+0.58*nfpc}
xrpcn rout rpgate rtrimn rvdd sky130_fd_pr__pfet_01v8_lvt L=1 W={wpc} nf={nfpc} ad={0.29*wpc/2} as={0.29*wpc/2} pd={wpc+0.58*nfpc} ps={wpc+0.58*nfpc}
xrncp rleft rncas rsinkp 0 sky130_fd_pr__nfet_01v8 L=1 W={wnc} nf={nfnc} ad={0.29*wnc/2} as={0.29*wnc/2} pd={wnc+0.58*nfnc} ps={wnc+0.58*nfnc}
xrncn rout rngate rsinkn 0 sky130_fd_pr__nfet_01v8 L=1 W={wnc} nf={nfnc} ad={0.29*wnc/2} as={0.29*wnc/2} pd={wnc+0.58*nfnc} ps={wnc+0.58*nfnc}
xrnsp rsinkp rleft 0 0 sky130_fd_pr__nfet_01v8 L=2 W={wns} nf={nfns} ad={0.29*wns/2} as={0.29*wns/2} pd={wns+0.58*nfns} ps={wns+0.58*nfns}
xrnsn rsinkn rleft 0 0 sky130_fd_pr__nfet_01v8 L=2 W={wns} nf={nfns} ad={0.29*wns/2} as={0.29*wns/2} pd={wns+0.58*nfns} ps={wns+0.58*nfns}
xrtail rtail rncrs 0 0 sky130_fd_pr__nfet_01v8 L=2 W={wtail} nf={nftail} ad={0.29*wtail/2} as={0.29*wtail/2} pd={wtail+0.58*nftail} ps={wtail+0.58*nftail}

* measurements
.control
set num_threads=1
set gain_min=1000
set margin_min=1000
set levels = ( 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10 1.20 1.26 )

* step the trim code and the output level
* Step the sources with alter, because a reset loads the model files again for every point. The
* codes at the ends of the range are taken at the ends of the output range and at mid-range.
* Each point is one ac analysis, whose operating point the replicas report.
foreach code 32 0 63
  let weight = 32
  foreach bit 5 4 3 2 1 0
    let high = floor($code / weight) - 2 * floor($code / (2 * weight))
    let drive = high * @vdd[dc]
    alter vbit$bit dc = $&drive
    let weight = weight / 2
  end
  if $code = 32
    set points = ( $levels )
  else
    set points = ( 0.40 0.80 1.20 1.26 )
  end
  foreach level $points
    alter vlevel dc = $level
    ac lin 1 1 1
    let vo = @m.xrncn.msky130_fd_pr__nfet_01v8[vds] + @m.xrnsn.msky130_fd_pr__nfet_01v8[vds]
    let mpsp = abs(@m.xrpsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrpsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let mpsn = abs(@m.xrpsn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrpsn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let mpcp = abs(@m.xrpcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let mpcn = abs(@m.xrpcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let mncp = @m.xrncp.msky130_fd_pr__nfet_01v8[vds] - @m.xrncp.msky130_fd_pr__nfet_01v8[vdsat]
    let mncn = @m.xrncn.msky130_fd_pr__nfet_01v8[vds] - @m.xrncn.msky130_fd_pr__nfet_01v8[vdsat]
    let mnsp = @m.xrnsp.msky130_fd_pr__nfet_01v8[vds] - @m.xrnsp.msky130_fd_pr__nfet_01v8[vdsat]
    let mnsn = @m.xrnsn.msky130_fd_pr__nfet_01v8[vds] - @m.xrnsn.msky130_fd_pr__nfet_01v8[vdsat]
    let mtail = @m.xrtail.msky130_fd_pr__nfet_01v8[vds] - @m.xrtail.msky130_fd_pr__nfet_01v8[vdsat]
    set stack = 1000
    set worst = none
    foreach device mpsp mpsn mpcp mpcn mncp mncn mnsp mnsn
      let value = 1000 * $device
      set value = "$&value"
      if $value < $stack
        set stack = "$value"
        set worst = $device
      end
    end
    let tail = 1000 * mtail
    set vo = "$&vo"
    set margin = "$stack"
    set tail = "$&tail"
    let gain = db(mag(v(out)))
    set gain = "$&gain"
    echo "code $code level $level V: out $vo V, gain $gain dB, stack margin $margin mV ($worst)"
    let margins = 1000 * vector(8)
    let margins[0] = 1000 * mpsp
    let margins[1] = 1000 * mpsn
    let margins[2] = 1000 * mpcp
    let margins[3] = 1000 * mpcn
    let margins[4] = 1000 * mncp
    let margins[5] = 1000 * mncn
    let margins[6] = 1000 * mnsp
    let margins[7] = 1000 * mnsn
    echo "  margins in mV, psp psn pcp pcn ncp ncn nsp nsn: $&margins"
    if $level = 1.26
      if $code = 32
        echo "gain_cal_db = $gain"
      end
      if $margin < $margin_min
        set margin_min = "$margin"
      end
    else
      if $gain < $gain_min
        set gain_min = "$gain"
      end
    end
    if $level = 0.40
      if $margin < $margin_min
        set margin_min = "$margin"
      end
      if $code = 32
        echo "tail_margin_mv = $tail"
      end
    end
  end
end
echo "gain_min_db = $gain_min"
echo "margin_min_mv = $margin_min"
.endc
.end
