# Ortrim

Ortrim is the column readout channel of an automotive camera sensor on SKY130. A 3T pixel drives a column line with a cascoded NMOS load, and a gain-of-4 capacitive-feedback amplifier on a folded-cascode OTA passes the pixel's reset-to-signal difference to the 2 pF sampling capacitor of the column ADC. At power-up a successive-approximation search sets a 6-bit trim DAC inside the OTA, so that the offset stays within 1.0 mV from -40 C to 125 C and from 1.62 V to 1.98 V. A constant-gm reference feeds a four-level cascode bias network (NCRS, NCAS, PCAS, PCRS) that keeps every cascode in saturation while the output swings from 1.20 V down to 0.40 V on a 1.62 V supply.

```
 vdd ─┬──────────────┐
   rst_n  sel        │                      Cf (1 unit)
  ┌──┴──────┴──┐     │               ┌──────┤├──────┐
  │ pixel (3T) ├─col─┼──Cs (4 units)─┤sum  S_rst    │
  └────────────┘     │               ├────/ ────────┤
   column load ──────┘      S_cal    │   ┌────────┐ │
   (NCRS, NCAS)      vref ───/ ──────┘   │        │ │
                                  sum ───┤-  OTA  ├─┴── out ─── 2 pF (ADC)
                     vref ───────────────┤+       │      │
                                         └─┬───┬──┘      │   ┌──────────┐
                 trim DAC (trim[5:0], half)┘   │ bias    └───┤ StrongARM├── cmp_q
                 trimref (Iu tracks gm) ─┘     │             │  vs vref │
   iref (beta multiplier) ── four-level bias ──┘             └────┬─────┘
                                                                 cmp_clk
   ortrim_cal (SystemVerilog): clk, rst_n, cal_en, phi_rst, cmp_q ─> trim, half, sw_rst, sw_cal, cmp_clk, cal_done
```

## Results

RESULTS_TABLE

## Using the channel

The analog front end `ortrim_afe` (spice/ortrim_afe.spice) contains every analog block but the pixel. The trim search `ortrim_cal` (rtl/ortrim_cal.sv) sequences it.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V | channel supply |
| col | inout | about vdd - 0.9 V at pixel reset | column line, carries the 5 uA column load |
| out | output | 0.40 V to 1.26 V | amplifier output into the 2 pF of the column ADC |
| vref | input | 1.20 V | reset level of out, from the chip's reference |
| sw_rst, sw_cal | input | CMOS at vdd | close S_rst and S_cal while high |
| cmp_clk | input | CMOS at vdd | strobes the latch on its rising edge |
| half, trim5 to trim0 | input | CMOS at vdd | trim code and the half-LSB cell |
| cmp_q | output | CMOS at vdd | high when out was above vref at the last strobe |

| Logic port | Direction | Function |
|---|---|---|
| clk | input | 10 MHz |
| rst_n | input | asynchronous reset, active low; the code returns to 100000 |
| cal_en | input | a rising edge, sampled by clk, starts a calibration; high when rst_n is released counts as one |
| phi_rst | input | outside calibration, sw_rst follows it through gates alone |
| cmp_q | input | latch decision |
| trim[5:0], half | output | trim code, held after calibration |
| sw_rst, sw_cal, cmp_clk | output | switch and latch controls; S_rst and S_cal break before they make |
| cal_busy, cal_done | output | calibration running; calibration finished with the code held |

Calibration waits 20 cycles for the bias, then decides the six bits from the MSB, each in 4 cycles of reset, 18 of open-loop integration and 2 of strobe, with the half-LSB cell on. It ends 167 cycles (16.7 us) after the clock edge that samples cal_en. The pixel row must be deselected during calibration, and cal_en may be raised as soon as the supply ramp ends.

To read a pixel, select the row and raise phi_rst, so that out sits at vref plus the trimmed offset while col holds the signal level. Then let phi_rst fall, wait at least 0.5 us, and reset the pixel. Out falls by four times the rise of col. Col must be static while out is sampled.

## Building and testing

The project needs ngspice with d_cosim and Icarus Verilog, xschem with the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which is installed on the design machines and judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics, compiles the trim search and runs the channel testbench at typical |
| `make test` | the project's own tests, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what the build uses and runs `make test`.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics; ortrim_trimdac and ortrim_trimref are written by the Tcl scripts beside them |
| spice/ | ortrim_afe, hand-written SPICE above the leaf cells |
| rtl/ | the trim search and its d_cosim wrapper |
| benches/ | ngspice testbenches, one for each analysis |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests |
| doc/ | design review and design notes |
