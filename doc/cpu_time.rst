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
