Operating point at 1.08 V
=========================

A DC sweep of the supply that starts at 1.08 V, and a .op at 1.08 V, stopped with a failed operating point (dynamic and true gmin stepping failed, then source stepping, then the transient operating point failed in the npn13G2). The same circuit converged at 1.2 V.

Cause
-----

The first Newton iteration from the initial guess leaves the core's nanoampere nodes in a state from which gmin stepping does not recover. Skipping that iteration lets dynamic gmin stepping converge at every supply and temperature tried (1.08, 1.2 and 1.32 V at -10, 27 and 90 C).

Fix
---

Every simulation sets noopiter, through the options of the sign-off configuration. A shunt of 1e12 ohm on every node also converged, but moves VREF by 20 uV and was not kept.
