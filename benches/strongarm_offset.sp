Ortrim StrongARM latch as drawn, input-referred offset

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* inputs at 1.20 V common mode
* Each input carries 2 pF behind a resistance far slower than a decision. On inp this is out's load, and
* on inn it is the 2 pF that the note "StrongARM kickback and clock edges" asks for on vref, so the
* kickback dips both inputs alike. With the channel testbench's 10 pF behind 200 Ohm on inn instead,
* the trip point moves up by 6 to 8 mV.
vinp inpsrc 0 1.2
rinp inpsrc inp 1meg
cinp inp 0 2p
vinn innsrc 0 1.2
rinn innsrc inn 1meg
cinn inn 0 2p

* clock
* One strobe after 0.5 ns of reset. The edges of 0.15 ns lie within the 0.1 to 0.2 ns that the kit
* buffer driving cmp_clk gives in the channel.
vclk clk 0 pulse(0 {vdd} 0.5n 0.15n 0.15n 20n 40n)

* device under test
xdut vdd vss inp inn clk q ortrim_strongarm
* the kit buffer's input on q
cq q 0 2f

* start every strobe from q low
.ic v(q)=0

* measurements
.control
set num_threads=1
save v(q) v(vdd) v(xdut.outp) v(xdut.outn)
op
let supply = v(vdd)
set supply = $&supply

* check q at both ends of the range
* Every tran starts from its own operating point with clk low, so each decision is one reset and one
* strobe. Here q is read 11.5 ns after the clock edge, long after the output latch has settled at
* the slowest corner, and it must agree with the sign of outp - outn. Each tran opens a new plot, so
* the search keeps its state in variables.
set low = -0.0512
set high = 0.0512
set agree = 1
foreach end $low $high
  alter vinp dc = 1.2 + $end
  tran 50p 12n
  let last = length(v(q)) - 1
  let decision = v(q)[last] gt $supply / 2
  let sign = v(xdut.outp)[last] gt v(xdut.outn)[last]
  echo "inp - inn = $end V: q = $&decision, outp above outn = $&sign"
  if decision ne sign
    set agree = 0
  end
  if $end lt 0
    set low_decision = $&decision
  else
    set high_decision = $&decision
  end
end

* bisect the trip point to 0.1 mV
* Each decision is read as the sign of outp - outn 2.5 ns after the clock edge, which gave the same trip
* points as q read 14.5 ns after it at every corner, in a third of the time. Ten halvings of
* 102.4 mV leave 0.1 mV.
if $agree = 1 & $low_decision = 0 & $high_decision = 1
  repeat 10
    let difference = ($low + $high) / 2
    set difference = $&difference
    alter vinp dc = 1.2 + $difference
    tran 20p 3n
    let last = length(v(q)) - 1
    let decision = v(xdut.outp)[last] gt v(xdut.outn)[last]
    if decision
      set high = $difference
    else
      set low = $difference
    end
  end
  let offset_mv = ($low + $high) / 2 * 1000
  let bracket_mv = ($high - $low) * 1000
  echo "trip point between $low and $high V"
  echo "offset_mv = $&offset_mv"
  echo "bracket_mv = $&bracket_mv"
else
  echo "no offset: q did not follow outp - outn, or the trip point lies beyond 51.2 mV"
end
.endc
.end
