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

Start-up transient
------------------

A start-up transient with uic stopped with 'timestep too small' in the npn13G2 during the ramp in one slow mismatch sample (seed 25). The bench now starts from the operating point at 0 V, which is trivial, with a maximum step of 0.1 us.
