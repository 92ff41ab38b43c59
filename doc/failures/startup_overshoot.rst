Overshoot at power-up
=====================

After a 10 us supply ramp, VREF of the first circuit peaked at 0.617 V at slow, -10 C (12.6 % over its final value) and at 0.602 V at fast, -10 C, 1.32 V, and by 26 % with tt MOS and res wcs at -10 C. The start-up bench only printed the settling time, which stayed under 60 us, so the peak was not seen.

Cause
-----

While the core is dead, the pg injector's gate sp sits low and the injector, a long NMOS stack of 3u units, holds a large channel charge. When the core starts and sp falls, that charge returns to pg and pulls it below its running value for several microseconds, while pc, pulled down by xmnb with ng still lifted by the ng injector, has not recovered. Every PMOS branch then carries more than its share of I1 and VREF overshoots. A weaker ng injector made it worse, because the core then started later with pg further down.

Fix
---

The pg injector was first made twenty 1.5u/10u units in series, a quarter of the old gate area, which removed the kick. In the same runs (start-up deck with the cells of the schematic, ramp to 1.08, 1.2 or 1.32 V) the overshoot fell to 0.01 % or less at ss, ff, tt, tt with res wcs and ss with res bcs, at -10 and 90 C, and the settling time rose to at most 68 us (slow, 90 C), against the 100 us limit. The injector is now ten 0.75u/10u units, the same W/L with half that gate area, because the longer stack of floating off nodes slowed every operating point of the trim bench. The start-up deck gave 0 % overshoot with four, eight and twelve 1.5u units, and the clean-clone rehearsal of the whole sign-off gave 0 % at every corner with settling at most 83.9 us (slow, -10 C, sample 18). The startup bench prints the peak and its overshoot, and the own row startup_peak holds the overshoot to 10 % at every corner and both temperature ends.
