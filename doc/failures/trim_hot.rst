Trim bench at slow, 90 C
========================

In the clean-clone runs of the second version, three of the 40 mismatch samples at slow, 1.08 V (seeds 15, 22 and 38) failed the trim bench's temperature sweep from 90 C down, at 90 C or a few degrees below, for most codes. Each code's sweep started from the node voltages of its own supply sweep at 90 C, given as nodesets, with gmin and source stepping turned off. In these samples the Newton iteration from the nodesets did not converge within the configuration's 20 iterations a point, so ngspice fell back to a transient operating point. That failed with timestep too small in the npn13G2 or, where it finished, landed elsewhere, and the next point of the sweep failed. A copy of seed 22's deck at code 0 swept in 0.25 C steps showed VREF at 0.3771 V at 89.75 C before it stopped, which was first read as a second operating point of the circuit.

It is not one. For seed 15 at code 10, supply sweeps from 0 V at 80, 85, 88, 89 and 90 C all end on the working point (VREF 0.5498 to 0.5500 V), and the temperature sweep from the 90 C nodesets runs through to -10 C with gmin and source stepping allowed, starting at the supply sweep's VREF within a microvolt. The failure was the solver's, not the circuit's.

The trim bench now allows gmin and source stepping after the first iteration from the nodesets. Every temperature sweep must start within 0.5 mV of the VREF of its nodesets and may not move VREF by more than 1 mV in one step of the sweep (2 C then, 4 C now), so that no stepping can land on another operating point unnoticed. In the clean-clone run of 09eccba the three samples gave 11.74, 7.13 and 6.84 ppm/C after trim with pick losses of 1.36, 0 and 0 ppm/C. Seed 15 still needs true gmin stepping at the first point of most codes and took 478 s of ngspice CPU time against about 100 s for the other samples.
