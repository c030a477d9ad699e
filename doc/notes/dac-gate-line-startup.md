# Trim DAC gate line after power-up

After the first channel runs the search ended on code 48 with 6 mV left at tt, where the trim bench put the right code near 34. A code step of 16 LSB applied in the channel moved out by only a third of its DC value at first, and the rest followed over several microseconds. The gate line of the DAC carries 78 sinks of 2 um by 16 um, about 8 pF in subthreshold, and it is charged by idac alone (0.55 uA), so it took about 8 us to reach its level after the supply ramp. The unit current was still rising through the first four decisions.

ortrim_trimref now has a charger on idac. An NMOS follower (Mk) pulls the line up while a sense device of four unit widths (Mks) is off, and a pull-up of about 55 nA mirrored from the pass device keeps the follower on. Near the final level Mks takes more than the pull-up and turns the follower off, about 30 mV below the line's level, and the diode takes it from there. With it the search ends on code 34 and leaves 0.22 mV at tt.
