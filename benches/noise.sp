Ortrim output noise of pixel follower, column and gain stage, estimated from .noise

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vrefsrc vrefsrc 0 1.2
rvref vrefsrc vref 200
cvref vref 0 10p

* pixel and column line
* The photodiode is held by a noiseless 1 TOhm. The reset device, which stays in, still puts the
* photodiode's kT/C on col when it conducts, so its share is taken out of out_uv below.
vpdsrc pdsrc 0 {vdd - 0.1} ac 1
rpd pdsrc pd 1e12 noisy=0
cpd pd 0 10f
xpixel vdd vss pd prst_n sel col ortrim_pixel
ccol col 0 1p

* bias
xiref vdd vss ibias ortrim_iref
xcbias vdd vss ibias ncrs ncas pcas pcrs ortrim_cbias
xcolload col ncrs ncas vss ortrim_colload

* amplifier with S_rst open
* A noiseless 1 TOhm across Cf sets the operating point in place of the open S_rst. The open
* switches are left out, because their junction leakage through the 1 TOhm would move out by
* hundreds of millivolts, and 10 fF stands in for them on sum.
xota vdd vss vref sum out trimp trimn ncrs ncas pcas pcrs ortrim_ota
xcaps col sum out vss ortrim_caps
rbleed sum out 1e12 noisy=0
csum sum vss 10f

* offset trim at mid code
xtrimref vdd vss vref ncrs idac ortrim_trimref
xtrimdac vdd vss idac trim5 trim4 trim3 trim2 trim1 trim0 half trimp trimn ortrim_trimdac

* loads
xcmp vdd vss out vref cmp_clk cmp_q ortrim_strongarm
cadc out 0 2p
rcmp cmp_q 0 1meg

* controls
vlow low 0 0
vhigh high 0 {vdd}
xbufsel high vss vss vdd vdd sel sky130_fd_sc_hd__buf_2
xbufprst high vss vss vdd vdd prst_n sky130_fd_sc_hd__buf_2
xbufclk low vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xbufhalf low vss vss vdd vdd half sky130_fd_sc_hd__buf_2
xbuf5 high vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuf4 low vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf3 low vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 low vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 low vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 low vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2

* solver
* KLU gives wrong .noise results, so the default sparse solver is named here.
.options sparse

.control
set num_threads=1
op
let out_dc = v(out)
let out_dc_error_mv = abs(v(out) - v(vref)) * 1e3
print out_dc out_dc_error_mv

* noise of each device
* The last argument keeps each device's integrated noise in the noise2 plot.
noise v(out) vpdsrc dec 20 1 10meg 1
setplot noise2

* device groups
* ngspice cannot list the vectors of a plot, so the device names are read back from a printout of
* noise2. Cells that signoff takes from their extracted layout have other device names than their
* schematics, so no list is kept by hand. The grep patterns hold no quotes, spaces or variables,
* because ngspice does not pass those through to the shell. A group whose devices are not found
* reads 0, and their noise shows in rest_uv instead.
print all > noise2.txt
set reset = ( `grep -o ^onoise_total[.]m[.]xpixel[.]xmrst[.][^.[:space:]]*[[:space:]] noise2.txt` )
set follower = ( `grep -o ^onoise_total[.]m[.]xpixel[.]xmsf[.][^.[:space:]]*[[:space:]] noise2.txt` )
set select = ( `grep -o ^onoise_total[.]m[.]xpixel[.]xmsel[.][^.[:space:]]*[[:space:]] noise2.txt` )
set colload = ( `grep -o ^onoise_total[.]m[.]xcolload[.][^.[:space:]]*[.][^.[:space:]]*[[:space:]] noise2.txt` )
set bias = ( `grep -o -e ^onoise_total[.]m[.]xcbias[.][^.[:space:]]*[.][^.[:space:]]*[[:space:]] -e ^onoise_total_r[.]xcbias[.][^[:space:]]*[.]r[bh][oe][da][yd][[:space:]] noise2.txt` )
set reference = ( `grep -o -e ^onoise_total[.]m[.]xiref[.][^.[:space:]]*[.][^.[:space:]]*[[:space:]] -e ^onoise_total_r[.]xiref[.][^[:space:]]*[.]r[bh][oe][da][yd][[:space:]] noise2.txt` )
set ota = ( `grep -o ^onoise_total[.]m[.]xota[.][^.[:space:]]*[.][^.[:space:]]*[[:space:]] noise2.txt` )
set trim = ( `grep -o -e ^onoise_total[.]m[.]xtrim[dr][ae][cf][.][^.[:space:]]*[.][^.[:space:]]*[[:space:]] -e ^onoise_total_r[.]xtrim[dr][ae][cf][.][^[:space:]]*[.]r[bh][oe][da][yd][[:space:]] noise2.txt` )

* sum each group
foreach group reset follower select colload bias reference ota trim
  let {$group}_sq = 0
end
foreach device $reset
  let reset_sq = reset_sq + {$device}^2
end
foreach device $follower
  let follower_sq = follower_sq + {$device}^2
end
foreach device $select
  let select_sq = select_sq + {$device}^2
end
foreach device $colload
  let colload_sq = colload_sq + {$device}^2
end
foreach device $bias
  let bias_sq = bias_sq + {$device}^2
end
foreach device $reference
  let reference_sq = reference_sq + {$device}^2
end
foreach device $ota
  let ota_sq = ota_sq + {$device}^2
end
foreach device $trim
  let trim_sq = trim_sq + {$device}^2
end

* split and figure
* The comparator, the buffers and the vref resistor make up the rest.
let total_sq = onoise_total^2
let rest_sq = total_sq - reset_sq - follower_sq - select_sq - colload_sq - bias_sq - reference_sq - ota_sq - trim_sq
let total_uv = sqrt(total_sq) * 1e6
let reset_uv = sqrt(reset_sq) * 1e6
let follower_uv = sqrt(follower_sq) * 1e6
let select_uv = sqrt(select_sq) * 1e6
let colload_uv = sqrt(colload_sq) * 1e6
let bias_uv = sqrt(bias_sq) * 1e6
let reference_uv = sqrt(reference_sq) * 1e6
let ota_uv = sqrt(ota_sq) * 1e6
let trim_uv = sqrt(trim_sq) * 1e6
let rest_uv = sqrt(max(rest_sq, 0)) * 1e6
print total_uv reset_uv follower_uv select_uv colload_uv bias_uv reference_uv ota_uv trim_uv rest_uv

* Pixel reset noise is left out of the row, and the reset device stays in the circuit.
let out_uv = sqrt(total_sq - reset_sq) * 1e6
print out_uv
* write the output spectrum for the datasheet plot
wrdata noise_spectrum.txt noise1.onoise_spectrum
.endc
.end
