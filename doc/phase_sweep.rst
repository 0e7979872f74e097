Clock-phase sweep
=================

The regulated peak depends on where the crossing of the trip point falls in the clock period, so
the ``light`` bench (1.98 V, 10 uA, from 0 V) is run with CLK delayed by 0 to 90 ns in 10 ns
steps at fast_cold and fast_hot, the two corners of the highest supply. The run is
``make phase-sweep`` (``signoff run sweeps/phase.toml``) on the circuits of commit d746b79, with
``ccpump`` and ``auxpump`` extracted from the drawn core and Gear integration, as in sign-off.
It ran alone on the machine and ended SIGNOFF PASS, with every point finished (583 s for the row).

.. list-table::
   :header-rows: 1

   * - CLK delay
     - vout_max at fast_cold
     - vout_max at fast_hot
   * - 0 ns
     - 3.0495 V
     - 3.0577 V
   * - 10 ns
     - 3.0497 V
     - 3.0576 V
   * - 20 ns
     - 3.0499 V
     - 3.0575 V
   * - 30 ns
     - 3.0501 V
     - 3.0574 V
   * - 40 ns
     - 3.0502 V
     - 3.0576 V
   * - 50 ns
     - 3.0503 V
     - 3.0574 V
   * - 60 ns
     - 3.0493 V
     - 3.0575 V
   * - 70 ns
     - 3.0494 V
     - 3.0577 V
   * - 80 ns
     - 3.0494 V
     - 3.0575 V
   * - 90 ns
     - 3.0492 V
     - 3.0577 V

The highest peak of the sweep is 3.0577 V (fast_hot, 90 ns), 242 mV inside the 3.30 V
limit. Over the period the peak moves by 1.1 mV at fast_cold and 0.3 mV at fast_hot, so where
the crossing falls in the clock period hardly matters to this design. The first sweep, on commit
4d648b1 before the start-up path, read 3.0500 to 3.0742 V, its highest point at fast_cold and
60 ns, with eight fast_cold points rerun alone after a time-out.
