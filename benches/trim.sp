Ortrim trim range and step at codes 0, 31, 32 and 63
.param code=0

* supplies
vdd vdd 0 {vdd}
vtrim vddtrim 0 {vdd}
vss vss 0 0

* bias
xiref vdd vss iin ortrim_iref
xcbias vdd vss iin ncrs ncas pcas pcrs ortrim_cbias

* device under test
xtrimref vddtrim vss vref ncrs idac ortrim_trimref
xtrimdac vdd vss idac trim5 trim4 trim3 trim2 trim1 trim0 half trimp trimn ortrim_trimdac
xota vdd vss shifted out out trimp trimn ncrs ncas pcas pcrs ortrim_ota

* loads
cload out vss 2p

* stimulus
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 200
* A known input offset can be added, to check that it moves the mean and leaves sigma alone.
.param added_offset=0
vadded shifted vref {added_offset}
* Start at code 0. Half stays low, so codes 31 and 32 straddle zero.
vbit5 level5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vbit4 level4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vbit3 level3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vbit2 level2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vbit1 level1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vbit0 level0 0 {vdd * (code - 2 * floor(code / 2))}
vhalf levelh 0 0
xbuf5 level5 vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuf4 level4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf3 level3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 level2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 level1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 level0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbufh levelh vss vss vdd vdd half sky130_fd_sc_hd__buf_2

* measurements
.control
set num_threads=1
save v(out) v(vref) v(vdd) i(vtrim) @m.xiref.xm5.msky130_fd_pr__pfet_01v8_lvt[id]

* measure the input-referred offset at each code
* Step the bit sources with alter rather than alterparam and reset, because every reset loads the
* model files again and doubles the run time. The mismatch sample is the same for every code.
op
let supply = v(vdd)
set supply = $&supply
let trimref = -i(vtrim) * 1e6
set trimref_ua = $&trimref
let iref = @m.xiref.xm5.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
set iref_ua = $&iref
let offset = v(out) - v(vref)
set offset0 = $&offset
foreach value 31 32 63
  foreach bit 0 1 2 3 4 5
    let level = $supply * (floor($value / 2^$bit) - 2 * floor($value / 2^($bit + 1)))
    alter vbit$bit dc = $&level
  end
  op
  let offset = v(out) - v(vref)
  set offset$value = $&offset
end

* Keep each result in a variable, because every op opens a new plot.
let offset0 = $offset0
let offset31 = $offset31
let offset32 = $offset32
let offset63 = $offset63
let trimref_ua = $trimref_ua
let iref_ua = $iref_ua

* derive the step, range and untrimmed offset
let span = abs(offset63 - offset0)
let lsb_mv = span / 63 * 1e3
let range_mv = span / 2 * 1e3
let untrimmed_mv = (offset31 + offset32) / 2 * 1e3
let offset_to_range = untrimmed_mv / range_mv
let dnl_msb_lsb = (offset32 - offset31) * 1e3 / lsb_mv - 1
let polarity = (offset63 - offset0) / span
echo "offset_to_range = $&offset_to_range"
echo "lsb_mv = $&lsb_mv"
echo "range_mv = $&range_mv"
echo "untrimmed_mv = $&untrimmed_mv"
echo "dnl_msb_lsb = $&dnl_msb_lsb"
echo "polarity = $&polarity"
echo "trimref_ua = $&trimref_ua"
echo "iref_ua = $&iref_ua"
* write the offsets for the datasheet plot
wrdata trim_offsets.txt offset0 offset31 offset32 offset63
.endc

.end
