CPU time
========

CI runs the unit tests, ``signoff run signoff/wt_core.toml`` (extraction, DRC, LVS, the core's VREF at three corners and the layout fault) and ``signoff run signoff/waver_trim.toml`` (every bench at tt, slow and fast, the mismatch samples and three planted faults). The trim bench is the largest part: 83 runs (40 samples at slow, 40 at tt and the three nominal corners), each an ngspice process for every code with one DC temperature sweep from 90 down to −10 C in 1 C steps.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU
     - Wall
   * - ``bash .ci/run`` on a clean clone of 10c40be, empty HOME, CI=true, 8 cores, with a model record run sharing three of them for part of the time
     - 49.1 min (2,912 s user, 32 s system)
     - 9.3 min (558 s)
   * - the same on a clean clone of 1ba34f0 (the model's records, the datasheet and documents added), same figures in every row
     - 51.0 min (3,028 s user, 32 s system)
     - 9.0 min (537 s)
   * - ``make core-signoff`` (signoff/wt_core.toml)
     - 42 s
     - 24 s
   * - ``signoff sim signoff/waver_trim.toml trim --corner tt --samples 0``
     - 22 s
     - 21 s
   * - ``signoff sim signoff/waver_trim.toml trim --corner slow --samples 40`` (81 runs of both trim rows at slow)
     - 27.6 min
     - 3.7 min
   * - ``signoff sim signoff/waver_trim.toml model --corner tt --samples 0``
     - 70 s
     - 70 s
   * - ``signoff sim signoff/waver_trim.toml flow --corner tt --samples 0``
     - 45 s
     - 49 s

The CPU time of the whole run is under the 150 minutes kept for a machine with 2 cores, on which the same CPU time spread over both cores comes to about 25 minutes. The figures were measured with /usr/bin/time.

Earlier figures
---------------

With the core first drawn and extracted, every trim sample took 110 to 225 s, and the same clean-clone run took 56 min of wall time and 374 CPU minutes (22,415 s user), with other simulations sharing the cores. Nearly all of it was operating points from scratch with 500 Newton iterations a gmin step. The design failure note Operating point at 1.08 V describes the change to 20 iterations, one process a code and the sweep that holds 27 C, which brought a trim sample to about 20 s. The first schematic, before the core was drawn, took 11 s a trim sample at tt and 37 s at slow, and the whole run 62 CPU minutes.

Second version
--------------

The second version's benches reach their operating points through supply sweeps from 0 V (design failure note Operating point from scratch), and the trim bench runs sixteen codes, each with a supply sweep of its own at 90 C and a temperature sweep from there, about 58 s of CPU a sample at slow. In a clean-clone run of 21bf739 (empty HOME, CI=true) the waver_trim configuration ran its trim samples twice at slow, once for the locked rows at 1.08 V and once more for the own rows that named the corner without its supply, and two slow samples spent minutes in their retry sets. That run was stopped after 45 minutes of wall time, with every other bench's figures in hand. The own rows now share the locked rows' samples.
