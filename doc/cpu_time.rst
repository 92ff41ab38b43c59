CPU time
========

The trim bench runs one DC temperature sweep per code and one operating point at 27 C per code, in a single ngspice process. The figures below were taken with /usr/bin/time around ``signoff sim signoff/waver_trim.toml trim --samples 0`` at one corner, and around the whole ``signoff run signoff/waver_trim.toml`` on this machine (8 cores), with other simulations sharing the cores.

.. list-table::
   :header-rows: 1

   * - Run
     - User CPU
     - Wall
   * - trim bench, one nominal sample, tt
     - 11 s
     - 11 s
   * - trim bench, one nominal sample, slow, 1.08 V
     - 37 s
     - 37 s
   * - signoff run, whole, every row and the planted fault
     - 62 min
     - 10.1 min
   * - .ci/run on a clean clone with an empty HOME, unit tests and the whole signoff run
     - 65 min
     - 11.5 min

The whole run holds 83 trim runs (40 samples at slow, 40 at tt and three nominal corners), 80 start-up transients and the other benches. The CI run adds the decoder synthesis and the unit tests, which take a few seconds.

Extracted core
--------------

With the drawn core extracted, every trim sample took 110 s on average at slow, 1.08 V, and 114 to 225 s at tt, in a ``bash .ci/run`` rehearsal on a clean clone with other simulations sharing the cores (command logs of build/signoff/waver_trim/spec/trim). The same sample on the schematic took 105 s, and 37 s on the first schematic. The longer series stacks of the start-up and the dump-node replicas of wt_tca slow every operating point, and the extracted core doubles it. A 1e15 ohm shunt on every node (rshunt) and a shorter start-up injector stack brought one extracted sample from 219 to 127 s. The whole ``bash .ci/run`` rehearsal on a clean clone (empty HOME, CI=true, 8 cores, crossings runs sharing the cores) took 56 min of wall time (3361 s) and 374 CPU minutes (22,415 s user, 35 s system), and ended SIGNOFF OPEN with wt_core at SIGNOFF PASS. That is over the 150 CPU minutes kept for a 2-core machine and over the 30-minute aim, which stands in the pending list. In the same run 7 of the 40 trim samples at tt failed every solver option set, so the stretch row tc_stretch was not measured there.
