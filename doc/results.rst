.. written by doc/tables.py from the sign-off output of the clean-clone CI run of d49dfc2; do not edit

Rows at every corner
--------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - vout_unregulated
     - at least 2.8 V
     - 3.036
     - 3.012
     - 3.01
     - 3.057
     - 3.056
   * - efficiency
     - at least 50 %
     - 73.99
     - 72.56
     - 73.15
     - 75.53
     - 69.48
   * - reverse_charge
     - at most 1 %
     - 0.04148
     - 0.04127
     - 0.05429
     - 0.03646
     - 0.06254
   * - mismatch_dead_time
     - at least 0.01 ns
     - 
     - 1.359 to 1.484 (24 samples)
     - 
     - 
     - 
   * - mismatch_vout
     - at least 2.8 V
     - 
     - 3.012 to 3.013 (24 samples)
     - 
     - 
     - 
   * - startup_time
     - at most 15 us
     - 2.316
     - 2.669
     - 2.619
     - 2.018
     - 1.982
   * - regulated_min
     - at least 2.85 V
     - 2.998
     - 2.998
     - 2.998
     - 2.998
     - 2.999
   * - regulated_max
     - at most 3.3 V
     - 3.048
     - 3.035
     - 3.044
     - 3.05
     - 3.058
   * - idle_current
     - at most 30 uA
     - 13.43
     - 
     - 
     - 
     - 
   * - model_agreement
     - at most 50 mV
     - 0.4169
     - 
     - 
     - 
     - 
   * - function_typical
     - at least 2.85, at most 3.3 V
     - 3.005
     - 
     - 
     - 
     - 
   * - function_corners
     - at least 2.85, at most 3.3 V
     - 3.005
     - 3.002
     - 3.005
     - 3.007
     - 3.008
   * - logic_bench
     - at most 0
     - 0
     - 
     - 
     - 
     - 
   * - logic_reset
     - at most 0
     - 0
     - 
     - 
     - 
     - 
   * - flow_setup_slack
     - at least 0 ns
     - 26.94
     - 
     - 
     - 
     - 
   * - flow_hold_slack
     - at least 0 ns
     - 0.3679
     - 
     - 
     - 
     - 
   * - flow_violations
     - at most 0
     - 0
     - 
     - 
     - 
     - 
   * - efficiency_stretch (stretch)
     - at least 65 %
     - 73.99
     - 
     - 
     - 
     - 
   * - ripple_stretch (stretch)
     - at most 20 mV
     - 36.71
     - 30.37
     - 33.96
     - 39
     - 40.89
   * - rtl_equivalence
     - at most 0
     - 0
     - 
     - 
     - 
     - 
   * - well_forward_unreg
     - at most 300 mV
     - 121.2
     - 126.4
     - 139.7
     - 99.25
     - 111.1
   * - well_forward_reg
     - at most 300 mV
     - 152.8
     - 166.6
     - 153.3
     - 155.3
     - 148.4
   * - well_forward_startup
     - at most 300 mV
     - 699.4
     - 799.5
     - 530.1
     - 799.2
     - 527.7
   * - well_forward_light
     - at most 300 mV
     - 271.8
     - 258.1
     - 245.8
     - 274.3
     - 254.8
   * - well_forward_idle
     - at most 300 mV
     - 165.1
     - 
     - 
     - 
     - 
   * - well_forward_reenable
     - at most 300 mV
     - 1036
     - 1129
     - 855.9
     - 1140
     - 866
   * - regulated_min_mismatch
     - at least 2.85 V
     - 
     - 
     - 
     - 2.962 to 3.044 (8 samples)
     - 
   * - regulated_max_mismatch
     - at most 3.3 V
     - 
     - 
     - 
     - 
     - 3.024 to 3.101 (8 samples)
   * - divider_step
     - at most 2 %
     - 0.1266
     - 0.06234
     - 0.05944
     - 0.1757
     - 0.1647
   * - comparator_delay_rise
     - at most 30 ns
     - 22.2
     - 18.8
     - 21.83
     - 21.17
     - 28.65
   * - comparator_delay_fall
     - at most 30 ns
     - 25.24
     - 28.91
     - 28.25
     - 22.09
     - 15.39
   * - comparator_current
     - at most 4 uA
     - 2.974
     - 2.898
     - 2.968
     - 2.992
     - 3.07
   * - comparator_pair_saturated
     - at least 0 mV
     - 534
     - 231.5
     - 316
     - 771.9
     - 855.3
   * - comparator_tail_saturated
     - at least 0 mV
     - 380.7
     - 336
     - 384.1
     - 378.9
     - 427.3
   * - nonoverlap_dead_time_min
     - at least 0.3 ns
     - 0.8163
     - 1.348
     - 1.169
     - 0.5784
     - 0.615
   * - nonoverlap_dead_time_max
     - at most 3 ns
     - 1.494
     - 2.403
     - 2.425
     - 0.9613
     - 1.17
   * - skipctl_function
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - skipctl_whole_phases
     - at least 49.5 ns
     - 49.76
     - 49.6
     - 49.75
     - 49.79
     - 49.84
   * - model_vout_floor
     - at least 2.8 V
     - 3.041
     - 3.017
     - 3.014
     - 3.062
     - 3.059
   * - model_recharge_loop
     - at most 400 ohm
     - 
     - 
     - 275.5
     - 
     - 
   * - model_transfer_loop
     - at most 600 ohm
     - 
     - 
     - 252.9
     - 
     - 

VOUT loss split
---------------

.. list-table::
   :header-rows: 1

   * - Loss (mV)
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - capacitors' output resistance, 1/(2fC)
     - 169.30
     - 191.72
     - 191.13
     - 151.05
     - 150.72
   * - switch resistance, recharge and transfer loops
     - 0.13
     - 0.06
     - 0.57
     - 0.04
     - 0.45
   * - fit residual of the output resistance
     - -7.50
     - -9.16
     - -9.00
     - -6.39
     - -5.58
   * - top-plate parasitics
     - 25.82
     - 27.37
     - 29.82
     - 22.89
     - 24.80
   * - reversion
     - 0.69
     - 0.73
     - 0.92
     - 0.56
     - 0.75
   * - rest of the no-load intercept
     - 10.96
     - 12.38
     - 12.21
     - 9.96
     - 9.96
   * - comparator offset, on the regulated level
     - -0.15
     - -0.35
     - -0.19
     - -0.13
     - 0.28

Power-up junctions
------------------

.. list-table::
   :header-rows: 1

   * - Junction
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Carriers
   * - PWA to VA
     - 696 mV, 1.4 ns
     - 790 mV, 15.5 ns
     - 530 mV, 0.1 ns
     - 799 mV, 6.6 ns
     - 528 mV, 0.2 ns
     - n+ plate in the isolated p-well; electrons collected by the deep n-well at VIN
   * - PWB to VB
     - 699 mV, 0.7 ns
     - 799 mV, 13.3 ns
     - 516 mV, 0.2 ns
     - 795 mV, 3.0 ns
     - 509 mV, 0.2 ns
     - n+ plate in the isolated p-well; electrons collected by the deep n-well at VIN
   * - PWA to VIN
     - 121 mV, 0.0 ns
     - 129 mV, 0.0 ns
     - 140 mV, 0.0 ns
     - 100 mV, 0.0 ns
     - 111 mV, 0.0 ns
     - p-well over the deep n-well; holes collected by the substrate
   * - PWB to VIN
     - 121 mV, 0.0 ns
     - 129 mV, 0.0 ns
     - 140 mV, 0.0 ns
     - 117 mV, 0.0 ns
     - 112 mV, 0.0 ns
     - p-well over the deep n-well; holes collected by the substrate
   * - VSS to GA
     - 32 mV, 0.0 ns
     - 41 mV, 0.0 ns
     - 28 mV, 0.0 ns
     - 30 mV, 0.0 ns
     - 12 mV, 0.0 ns
     - n+ in the substrate; electrons into the substrate
   * - VSS to GB
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - n+ in the substrate; electrons into the substrate
   * - VSS to BX
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - n+ in the substrate; electrons into the substrate
   * - VSS to BY
     - -0 mV, 0.0 ns
     - 40 mV, 0.0 ns
     - 3 mV, 0.0 ns
     - 11 mV, 0.0 ns
     - 3 mV, 0.0 ns
     - n+ in the substrate; electrons into the substrate
   * - VSS to BZA
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - n+ in the substrate; electrons into the substrate
   * - VSS to BZB
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - n+ in the substrate; electrons into the substrate
   * - VA to NW
     - 509 mV, 0.3 ns
     - 483 mV, 0.0 ns
     - 472 mV, 0.0 ns
     - 537 mV, 0.9 ns
     - 483 mV, 0.0 ns
     - p+ in NW; holes collected by the substrate
   * - VB to NW
     - 578 mV, 3.7 ns
     - 619 mV, 5.2 ns
     - 440 mV, 0.0 ns
     - 595 mV, 3.7 ns
     - 455 mV, 0.0 ns
     - p+ in NW; holes collected by the substrate
   * - VOUT to NW
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - -0 mV, 0.0 ns
     - p+ in NW; holes collected by the substrate
   * - BX to NW
     - 460 mV, 0.0 ns
     - 442 mV, 0.0 ns
     - 375 mV, 0.0 ns
     - 406 mV, 0.0 ns
     - 396 mV, 0.0 ns
     - p+ in NW; holes collected by the substrate
   * - BY to NW
     - 564 mV, 5.3 ns
     - 600 mV, 6.7 ns
     - 427 mV, 0.0 ns
     - 581 mV, 4.0 ns
     - 443 mV, 0.0 ns
     - p+ in NW; holes collected by the substrate
