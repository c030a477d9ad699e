# OTA output stack

## Plain cascodes stop near 55 dB

The first cut was a plain folded cascode. With PMOS sources of W=40, L=1 it reached 43 dB at ss, 125 C, because the sources had a Vdsat of 0.18 V against about 0.19 V of Vsd. Widening them until every source and cascode had 50 mV of margin up to 1.26 V raised the gain only to 52 to 55 dB in mid-range, at every corner including tt.

The cause is the output conductance of these devices close to the knee. A pfet_01v8_lvt at 15 to 25 uA still has a gds of 12 to 25 uS at a Vsd of 0.16 to 0.20 V, which is Vdsat plus 50 to 80 mV, against 3 to 5 uS at 0.35 V. Longer channels help little there (L=3 gives 8 uS at 0.20 V), and a W of 300 to 400 moved the mid-range gain from 55 dB only to 58 dB. The PMOS cascode reaches a gm/gds of about 60, so the upper half of the output resistance stayed near 2 MOhm. The PMOS source gets the same Vsd at every supply, because PCAS is a diode drop below vdd, so tt was no better than ss.

## Gain boosting of the output-side cascodes

The output-side cascodes (Mpcn and Mncn) are therefore driven by small boosters. The PMOS booster is an NMOS pair that compares trimn with trimp, and the NMOS booster compares sinkn with sinkp, so the input-side branch, which PCAS and NCAS set, is the reference and no bias level is added. The boosters take 3 uA in all. With them the gain is 76 dB or more from 0.40 V to 1.20 V at the four corners.

The first NMOS booster was a PMOS pair with its gates on sinkn and sinkp at about 0.2 V. Its tail then sits one Vsg above 0.2 V, which at ff, 125 C is below what the cascode gate needs plus a Vdsat. The pair ran in triode with a gain near 2, and sinkn settled 50 mV below sinkp. Narrowing the pair to lift its Vsg raised its Vdsat by the same amount. The booster now lifts sinkn and sinkp by a PMOS follower each and compares them with an NMOS pair, which leaves room at every corner.

The PMOS booster pair uses L=2 so that its tail stays below pgate at ss, -40 C, where pgate is lowest (about 0.74 V). It was later lengthened to L=8, and its loads to L=2, for the untrimmed offset when hot (note: untrimmed offset when fast and hot).

## Headroom above 1.26 V

At 1.62 V the PMOS source and cascode share 0.36 V above 1.26 V, and the NMOS sink and cascode share 0.40 V below the bottom of the range. The first sizes (sources W=160, cascodes W=90, NMOS cascodes W=21 and sinks W=30) were set at ss, 125 C and at ff, 125 C, 1.98 V. Run at the crossings of the specification's ranges they left too little: 46.8 mV on the output cascode at ff, 125 C, 1.62 V and 49.0 mV on the NMOS cascode at ss, 125 C, 1.62 V with low-resistance poly (gain bench by hand, 2026-12-25). With the real trim DAC on the folding nodes in place of ideal 1 uA sinks, the first figure fell to 43.6 mV.

Widening the sources alone made it worse, because their gate voltage comes from the PCRS diode, so a wider source carries more current and its Vdsat does not fall. The sources are now W=240 with the PCRS diode and its copy widened in the same ratio (W=48), so the current stays at about 25 uA while the current density falls by a third. The cascodes went to W=135, the NMOS cascodes to W=30 and the sinks to W=40, and the level-shift bias devices in the booster to W=4.8. The PCAS diode (W=5) and the NCAS diode (W=1.1) were then set so that source and cascode have about equal margins at the worst crossing. The least margin over the four corners and five crossings is now 63.2 mV (ff, 125 C, 1.62 V, output cascode at 1.26 V), and the gain over the read range is 74.5 dB or more there (crossing runs of 2026-12-25 14:20 UTC, listed in the design review). The sources and the PCRS diode were later lengthened to L=1.5 at the same W/L (W=360 and W=72), which the same note gives with its figures.

## Bias levels

The PCAS and NCAS generators are single diodes at a higher current density than the cascodes that they bias. The margin that they give scales with Vdsat, so it is smallest cold, where Vdsat is smallest. The PMOS sources run at about 22 uA instead of 25 uA at tt, because the PCRS diode sits at a Vsd of about 0.55 V and the sources at about 0.2 V. Scaling the sources up by 10 percent to make up for this cost 5 mV of margin at ss, 125 C and was not kept.
