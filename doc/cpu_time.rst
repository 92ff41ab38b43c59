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

Clean-clone runs of the second version, with /usr/bin/time around ``bash .ci/run`` (empty HOME, CI=true, 8 cores). The phases are read from the signoff report lines and the run folders' file times.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU
     - Wall
     - What set the wall time
   * - 67d8653, stopped in its planted faults
     - 199 min (11,915 s user) up to the stop
     - 44.8 min up to the stop; waver_trim spec 36.1 min as signoff reported it; model bench runs outside CI shared the cores for about 9 minutes
     - The model bench's compliance deck at slow, -10 C fell back to a transient operating point at every point, 18 minutes in the spec check and again in the fault run (design failure note Model bench compliance sweep at slow, -10 C). Its trim bench spent 113 CPU minutes on 83 samples.
   * - 9b2e06d
     - 184.6 min (10,924 s user, 149 s system)
     - 39.5 min; waver_trim spec 22.0 min and planted faults 14.4 min as signoff reported them; trim bench runs outside CI shared the cores for most of the planted faults
     - The trim bench, 86 CPU minutes on 83 samples, 12 of them after a failed walk; the psrr and stability benches at slow, whose supply sweeps in 10 mV steps fell back to a transient operating point for minutes before the 5 mV steps ran; and the model bench of the planted fault on the subtract gates, which ran one ngspice at a time, 7 minutes a corner.
   * - 5f2b8c4
     - 193.3 min (11,450 s user, 148 s system)
     - 29.5 min; waver_trim spec 21.6 min and planted faults 4.9 min as signoff reported them; nothing else ran
     - The trim bench, 110 CPU minutes on 83 samples (80 s a sample, 2 of them after a failed walk). Its walk now keeps the code-change bench's charge tolerance, which about doubles the walk's time but let all but 2 walks through where 12 of 83 had stopped, and for 5 minutes the model bench's three processes at each corner left 14 processes on the 8 cores, which slows every process. The model bench of the planted fault took 5 minutes instead of 14.
   * - 9285e47, the same code with the README, the datasheet and this page brought up to date
     - 204.0 min (12,089 s user, 153 s system)
     - 31.2 min; waver_trim spec 22.9 min and planted faults 4.9 min as signoff reported them; nothing else ran
     - The same figure in every row as the run of 5f2b8c4. The trim bench took 120 CPU minutes, 2 of its 83 samples after a failed walk.
   * - 6bb6dd3, the same circuit and benches as 9285e47 with documents changed
     - 125.9 min (7,389 s user, 164 s system)
     - 19.7 min; waver_trim spec 13.8 min and planted faults 3.5 min as signoff reported them; nothing else ran
     - Every figure that the README and the datasheet give from the run of 5f2b8c4 came out the same, and the same 2 of 83 trim samples ran after a failed walk. Nothing that runs changed, so the shorter times do not come from the benches.
   * - 6e2c068, this page only changed over 6bb6dd3, with the locked limits compared
     - 119.4 min (7,011 s user, 154 s system)
     - 18.9 min; waver_trim spec 13.1 min and planted faults 4.2 min as signoff reported them; nothing else ran
     - The same verdicts and the same code_kick, psrr, startup_settle, function and model_low_supply figures as the run of 6bb6dd3.
   * - f3949ed, this page and the pending list only changed over 6e2c068, on the same machine as the two runs above
     - 152.9 min (8,967 s user, 209 s system)
     - 32.3 min; waver_trim spec 23.7 min and planted faults 5.6 min as signoff reported them; no other process of the project ran
     - The same verdicts, the same code_kick, psrr, startup_settle, function, model_low_supply, vref_typ and line_reg_ends figures and the same 2 failed walks as the run of 6bb6dd3. The machine is a virtual one, and its speed varied between these runs for a cause not seen from inside it.

The run of 5f2b8c4 is the one the README and the datasheet cite. It and the run of 9285e47 miss both aims of this page: CI at most 20 minutes of wall time on 8 cores, and about 150 CPU minutes. The runs of 6bb6dd3 and 6e2c068 meet both with the same benches, and the run of f3949ed on the same machine misses the 20 minutes and reaches about 150 CPU minutes, so the same work takes 119 to 204 CPU minutes and 19 to 32 minutes of wall time from run to run, and neither aim is met with any margin. On a machine with 2 cores the 119 to 204 CPU minutes of these runs would take at least 60 to 102 minutes of wall time, inside the 120 minutes that CI must end in there, with little to spare at the upper end.

Where the time goes: each trim sample runs one walk (about 28 s of CPU on an idle core at slow) and sixteen temperature sweeps, each an ngspice process that spends about 1.2 s of its 2.1 s loading the mismatch netlist, so the nominal sample at slow took 56 s alone on the machine and a sample took 80 s on average in the full run. The model bench simulates sixteen codes of the whole circuit at each corner and runs twice, once for its rows and once for the planted fault. A shared process for the sixteen temperature sweeps, each started from the middle code's nodesets with the register altered, was tried at slow: it took five times as long, for reasons not traced, and it moved the box TC by up to 0.13 ppm/C, so it was dropped.
