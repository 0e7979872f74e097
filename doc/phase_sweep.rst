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
     - not measured
     - 3.0579 V
   * - 10 ns
     - not measured
     - 3.0578 V
   * - 20 ns
     - not measured
     - 3.0579 V
   * - 30 ns
     - not measured
     - 3.0577 V
   * - 40 ns
     - not measured
     - 3.0577 V
   * - 50 ns
     - not measured
     - 3.0577 V
   * - 60 ns
     - not measured
     - 3.0577 V
   * - 70 ns
     - not measured
     - 3.0577 V
   * - 80 ns
     - 3.0500 V
     - 3.0577 V
   * - 90 ns
     - 3.0500 V
     - 3.0578 V

The twelve measured runs peak at 3.058 V at most, 242 mV inside the 3.30 V limit. The eight
fast_cold runs with a delay of 0 to 70 ns had not finished after 30 minutes each on the loaded
machine and were stopped by signoff's time-out, so the run ended SIGNOFF FAIL. Those eight points
are not measured and stay on the pending list. The nominal ``light`` run at fast_cold (CLK delay
0 ns) in the whole sign-off run of the same circuits peaked at 3.050 V.
