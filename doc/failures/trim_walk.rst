Trim walk stopped in the ramp
=============================

The trim bench reaches its sixteen operating points at 90 C through one transient (design failure note Trim bench at slow, 90 C, and doc/trim_step.rst). In the clean-clone run of 9b2e06d, 12 of 83 walks stopped with timestep too small near 7.3 us of the 10 us supply ramp, in the npn13G2 of wt_ctat or the dpantenna diodes of the code lines, and 3 of 80 in the run of 67d8653 stopped at code changes. Each such sample fell back to a supply sweep of its own for every code, which cost CPU time but no figure, since every temperature sweep must start within 0.5 mV of the VREF of its nodesets.

Cause
-----

The walk ran with the default charge tolerance and time steps of up to 2 us. A run of ``signoff sim signoff/waver_trim.toml trim --corner slow --samples 40`` with rst_n held low through the ramp stopped in 15 of the first 18 walks the same way. Copies of three of those decks ran through with chgtol=1e-16, the setting the code-change bench already uses for its steps of many switch pairs, in about 28 s of CPU each on an idle core, against about 68 s with the configuration's reltol of 1e-4 as well.

Fix
---

The walk keeps gear, reltol=1e-3 and chgtol=1e-16 (benches/trim.py, write_walk), holds rst_n low through the ramp as the chip's reset does, and releases it at code 0 25 us before the first reading. In the clean-clone runs of 5f2b8c4, 9285e47 and b277953, 2 of 83 walks fell back in each.
