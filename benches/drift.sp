Ortrim offset drift, trimmed at the corner and read at -40 C and 125 C

* solver
* Without gmin stepping each operating point goes straight to source stepping, which is several times
* faster on the extracted DAC, and KLU factors it faster again.
.options klu gminsteps=0

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias
xiref vdd vss iin ortrim_iref
xcbias vdd vss iin ncrs ncas pcas pcrs ortrim_cbias

* device under test
xtrimref vdd vss vref ncrs idac ortrim_trimref
xtrimdac vdd vss idac trim5 trim4 trim3 trim2 trim1 trim0 half trimp trimn ortrim_trimdac
xota vdd vss vref sum out trimp trimn ncrs ncas pcas pcrs ortrim_ota
xsrst vdd vss sum out high ortrim_switch
xcaps vss sum out vss ortrim_caps

* loads
cload out vss 2p

* stimulus
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 200
vhigh high 0 {vdd}
vbit5 level5 0 0
vbit4 level4 0 0
vbit3 level3 0 0
vbit2 level2 0 0
vbit1 level1 0 0
vbit0 level0 0 0
vhalf levelh 0 {vdd}
xbuf5 level5 vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuf4 level4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf3 level3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 level2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 level1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 level0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbufh levelh vss vss vdd vdd half sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(out) v(vref) v(vdd)

* search the code at the corner with the half-LSB cell on
* The search runs here at DC, in the order and polarity of the trim search, because ngspice's
* d_cosim can't start a second transient at the other temperature.
op
let supply = v(vdd)
set supply = $&supply
set code = 0
foreach bit 5 4 3 2 1 0
  let trial = $code + 2^$bit
  foreach place 0 1 2 3 4 5
    let level = $supply * (floor(trial / 2^$place) - 2 * floor(trial / 2^($place + 1)))
    alter vbit$place dc = $&level
  end
  op
  let offset = v(out) - v(vref)
  if offset lt 0
    let kept = $code + 2^$bit
    set code = $&kept
  end
end

* restore the code that was kept and turn the half-LSB cell off
let final = $code
foreach place 0 1 2 3 4 5
  let level = $supply * (floor(final / 2^$place) - 2 * floor(final / 2^($place + 1)))
  alter vbit$place dc = $&level
end
alter vhalf dc = 0
op
let offset = (v(out) - v(vref)) * 1e3
set offset_trimmed = $&offset

* read the same code at 125 C and at -40 C
option temp=125
op
let offset_hot = (v(out) - v(vref)) * 1e3
set offset_hot = $&offset_hot
option temp=-40
op
let offset_cold_mv = (v(out) - v(vref)) * 1e3

* measurements
* The model takes the signed changes, and the stretch row drift the magnitude at 125 C.
let code = $code
let offset_trimmed_mv = $offset_trimmed
let offset_hot_mv = $offset_hot
let drift_cold_mv = offset_cold_mv - offset_trimmed_mv
let drift_hot_mv = offset_hot_mv - offset_trimmed_mv
let drift_mv = abs(drift_hot_mv)
print code offset_trimmed_mv offset_cold_mv offset_hot_mv drift_cold_mv drift_hot_mv drift_mv
.endc

.end
