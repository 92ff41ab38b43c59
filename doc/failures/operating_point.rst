Operating point at 1.08 V
=========================

A DC sweep of the supply that starts at 1.08 V, and a .op at 1.08 V, stopped with a failed operating point (dynamic and true gmin stepping failed, then source stepping, then the transient operating point failed in the npn13G2). The same circuit converged at 1.2 V.

Cause
-----

The first Newton iteration from the initial guess leaves the core's nanoampere nodes in a state from which gmin stepping does not recover. Skipping that iteration lets dynamic gmin stepping converge at every supply and temperature tried (1.08, 1.2 and 1.32 V at -10, 27 and 90 C).

Fix
---

Every simulation sets noopiter, through the options of the sign-off configuration. A shunt of 1e12 ohm on every node also converged, but moves VREF by 20 uV and was not kept.

Mismatch samples
----------------

In the first whole sign-off run one trim sample at slow and two at typical still fell back to a transient operating point, which the bench reports as a failure. The operating point from scratch after a code change failed through every stepping method. Raising itl1 and itl2 to 500 cleared those samples, and both are now in the options of the configuration. In the next run one typical sample (seed 12) still fell back, so the trim bench runs a failing sample again with pivrel=1e-5, and then with a 1e15 ohm shunt on every node, and prints the set used as solver_retry. In the trim step Monte Carlo these sets agreed within 0.02 uV/K of slope and 2 uV of VREF. A reset between codes also converged, but it draws the mismatch again and was not used.

Time of the trim bench
----------------------

With the core drawn and extracted the trim bench took 110 to 225 s a sample, so the whole sign-off run took about 56 minutes on 8 cores. A copy of the nominal typical deck with ``rusage`` after each analysis showed about 4,300 Newton iterations in every operating point from scratch and about 15 in each step of a temperature sweep, so the sixteen operating points (a sweep and a 27 C point for each code) were nearly all of the time. Dynamic gmin stepping gives each gmin step itl2 iterations before it shrinks the step, and with itl2 at 500 a hard step spent hundreds of iterations before it was abandoned. With itl2 at 20 the same operating point took 560 to 920 iterations, and VREF at every code and temperature agreed within 5 uV.

Two more causes showed in the 40 mismatch samples at typical with itl2 at 20. An operating point from scratch that followed other analyses in the same ngspice process failed for some codes where a fresh process with the same deck converged in about 850 iterations, and the operating point at -10 C failed for code 7 in most samples where the one at 90 C converged. The ngspice fallback, an operating point by a short transient, never converged for this circuit and took about a minute to fail.

The configuration now sets itl2=20 and no itl1. The trim bench runs every code in an ngspice process of its own, as one DC sweep from 90 down to -10 C in 1 C steps, which also holds the 27 C point, and cuts the transient fallback to 10 ns so that it fails at once (the log check rejects any run that started it). A code that fails runs again sweeping upwards, then with itl2=500, then also with pivrel=1e-5, then also with gmin=1e-11. In ``signoff sim signoff/waver_trim.toml trim --corner slow --samples 40``, which ran the 81 samples at slow of both trim rows and the nominal one, every code converged with the first set, in 20 s a sample on average (1656 s of CPU time). At typical an earlier version that swept upwards first needed the second set in 51 of 81 samples, and all converged.

Start-up transient
------------------

A start-up transient with uic stopped with 'timestep too small' in the npn13G2 during the ramp in one slow mismatch sample (seed 25). The bench now starts from the operating point at 0 V, which is trivial, with a maximum step of 0.1 us.

With the 1.35 pF output capacitor added to wt_out the same stop came back at 5.7 us in another slow sample (seed 12), in ``signoff sim signoff/waver_trim.toml startup --corner slow --samples 40``. A copy of that sample's deck ran through with a maximum step of 0.05 us (13,208 iterations) or with trtol=1 (8,158 iterations), and both gave a settling time of 83.0 to 83.1 us. The bench now sets trtol=1.

Operating point from scratch
----------------------------

With the trim branch of the second version the operating point from scratch failed at tt, 27 C and at most corners and temperatures (dynamic and true gmin stepping, source stepping and the transient fallback all failed, the last with timestep too small in the npn13G2). The schematic copies of the op deck below were run at tt, slow and fast, -10 to 90 C, each a fresh ngspice process.

Two causes were found.

- The kit's dantenna steps by 22 pA at about 3 UT of reverse bias. Its area diode (darea) has a breakdown current that ngspice applies over the whole reverse branch, and at -3 UT the current jumps from the saturation current (1e-19 A) to ibv·exp(-bv/(nbv·UT)), about 2e-11 A for the 0.78 by 0.78 um diode. A one-diode DC sweep shows 0 A at 0 V and 38 pA at 0.1 V of reverse bias. Every Newton iteration that moves a code line through that point fails, so the DC sweep of the supply from 0 V stopped near 0.08 V, and with darea's breakdown parameters removed from a copy of the model the same sweep ran through. The kit's dpantenna has the same kind of step, but below 1e-23 A. The antenna diodes are now dpantenna (design failure note Antenna diode).
- Gmin stepping from scratch fails on the core without the first version's trim array, whatever the antenna diode. Gate-only PMOS loads of 8u/10u on pg, as the first version's add chains had 48 of, let it converge at tt, 27 C, tt, -10 C and slow with 48 loads, at two of the three with 24, at one with 12 and at none with 4, so the first version converged on the gate current of its own trim array. Nodesets of vref, of the bias lines and of the trim rails helped at some corners and not at others, and the outcome changed with the order of the nodes in the line. ngspice's transient operating point, chosen explicitly with gmin and source stepping off, converged in op and AC analyses but never inside a DC sweep, and only as the first analysis of a process.

Fix
---

A DC sweep of the supply from 0 V, where the operating point is trivial, follows the power-up and converges at every corner in about 2 s with 0.005 V steps (0.01 V steps failed near 1 V at slow, -10 C, in the psrr and stability benches of the clean-clone run of 9b2e06d) and 200 Newton iterations a point (20 failed where the start-up lets go at slow, -10 C). The op and line benches are such sweeps, and the op bench reads its figures at the corner's supply. A bench that needs an operating point for another analysis (psrr, stability and the model's temperature sweeps) first runs the supply sweep and gives the next deck a nodeset of every node at its last point, with the first Newton iteration on and gmin and source stepping off (benches/oppoint.py). That iteration converges at once, and the log check still fails any run that falls back to a transient operating point. The code-change and start-up benches start from 0 V with a supply ramp, and so does the trim bench's walk through the sixteen codes at 90 C, whose readings are the nodesets of its temperature sweeps.
