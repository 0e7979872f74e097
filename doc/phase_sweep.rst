Clock-phase sweep
=================

The regulated peak depends on where the crossing of the trip point falls in the clock period, so
the ``light`` bench (1.98 V, 10 uA, from 0 V) is run with CLK delayed by 0 to 90 ns in 10 ns
steps at fast_cold and fast_hot, the two corners of the highest supply. The run is
``make phase-sweep`` (``signoff run sweeps/phase.toml``) on the circuits of commit 4d648b1, with
``ccpump`` and ``auxpump`` extracted from the drawn core. It ran at the lowest CPU priority beside
a whole sign-off run.

.. list-table::
   :header-rows: 1

   * - CLK delay
     - vout_max at fast_cold
     - vout_max at fast_hot
   * - 0 ns
     - 3.0501 V
     - 3.0579 V
   * - 10 ns
     - 3.0501 V
     - 3.0578 V
   * - 20 ns
     - 3.0500 V
     - 3.0579 V
   * - 30 ns
     - 3.0501 V
     - 3.0577 V
   * - 40 ns
     - 3.0500 V
     - 3.0577 V
   * - 50 ns
     - 3.0502 V
     - 3.0577 V
   * - 60 ns
     - 3.0742 V
     - 3.0577 V
   * - 70 ns
     - 3.0501 V
     - 3.0577 V
   * - 80 ns
     - 3.0500 V
     - 3.0577 V
   * - 90 ns
     - 3.0500 V
     - 3.0578 V

In that run the eight fast_cold runs with a delay of 0 to 70 ns had not finished after 30
minutes each on the loaded machine and were stopped by signoff's time-out, so it ended SIGNOFF
FAIL. Those eight points were then run alone with ``signoff sim sweeps/phase.toml light --corner
fast_cold`` on the same commit, and their figures fill the fast_cold column. The highest peak of
the sweep is 3.074 V (fast_cold, 60 ns), 226 mV inside the 3.30 V limit and 16 mV above the
highest peak of the nominal ``light`` runs. Both configurations under ``sweeps/`` run with
ngspice's default integration rather than the Gear method of the sign-off configuration, and the
fast_cold point at 0 ns reads 3.0501 V here against 3.0500 V in the CI run.
