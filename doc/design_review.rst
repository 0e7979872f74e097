Design review
=============

The plan was reviewed once before any circuit existed, by reviewers who worked only from the
requirements and the plan. A second reading of the plan added case S1. The table keeps each
finding with the failing case, its severity, the fix, and the test or run that covers it. Where a
run is named, its results are in the datasheet tables of the README. "Not yet run" means what it
says.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Overshoot at fast_cold and fast_hot, 1.98 V, 10 uA. With a rising-edge sample and a latch
       clock gate, four transfers follow the comparator's decision, and the peak reaches 3.28 to
       3.34 V against 3.30 V.
     - Breaks regulated_max
     - ``skipctl`` samples CMP on both CLK edges and freezes CLKG at its level, so at most the
       transfer in progress and one more follow a decision. The comparator delay is specified at
       10 mV overdrive. The budget is counted from the crossing step (3.21 V).
     - ``light`` bench at every corner in CI (regulated_max). The light bench with CLK delayed in
       10 ns steps against the crossing is not yet run.
   * - R2
     - Divider tap with 0.69 um units and a top capacitor equal to the tap's reaches 67% of a
       step in 20 ns, and kickback moves the tap by 4 to 10 mV.
     - Loses margin on regulated_max
     - 0.35 um units, 1 pF of MIM on the tap, top capacitor at two thirds of the tap's total
       capacitance, VFB on the pair's diode side.
     - ``divider`` bench at every corner (divider_step, at least 98% of a 60 mV step in 20 ns).
   * - R3
     - Comparator at 1.62 V and -40 C with a pfet_01v8 mirror: the pair runs in triode and the
       inverter trips within 0.1 V of the first stage's low level.
     - Risk to startup_time and any regulated run at 1.62 V
     - pfet_01v8_lvt mirror; gain stage with a PMOS matched to the mirror and an NMOS sink from
       IBIAS, so it trips at the mirror's balance.
     - ``comparator`` bench at every corner: delay at 10 mV overdrive and the first stage's
       saturation margins.
   * - R4
     - Droop at slow_hot, 1.62 V, 100 uA, with the drivers' resistance left out, a 30 ns window
       where 22 ns remain, and switches budgeted at slow_cold. VOUT fell to 2.86 to 2.89 V.
     - Loses most of vout_unregulated's margin
     - Driver output stage at most 100 ohm at the slow corners, dead time at most 3 ns, window
       formulas stated, switches budgeted at slow_hot, both slow corners in the droop table.
     - ``unreg`` bench at every corner in CI (vout_unregulated). The VOUT loss split of the
       datasheet is not yet made.
   * - R5
     - NMOS p-well at VIN: after each transfer the plate drops 0.6 to 0.96 V below the well on
       every pumped half-cycle. The plan's PMOS well selector needed more than abs(Vtp) to switch.
     - Risk to efficiency and reverse_charge against silicon
     - Each main NMOS and the auxiliary pair in a p-well of its own in deep n-well at VIN. Each
       main p-well is switched to the lower of VIN and its plate. PMOS wells on a bulk node near
       2*VIN (see S1).
     - Every bench prints ``well_forward_mv``, held below 300 mV by the well_forward rows.
   * - R6
     - Ready and time-out flags built on SKIP never rise at 1.62 V and the slow corners, where the
       rail settles below the trip point.
     - Risk of a false start-up failure
     - Flags dropped. The controller is the skip controller alone.
     - Logic bench with a low-supply run in which SKIP never asserts: not built yet.
   * - R7
     - Benches read figures before the state the row names: unreg started 100 mV above the floor
       is still 14 mV high after 3 us, and light and idle need 8 to 40 us before the first
       restart.
     - Risk of false passes by up to 15 mV
     - unreg starts at 2.7 V without uic and runs 10 us. vout_min is valid only when the last two
       cycle means agree within 2 mV. Light and idle windows open at the first restart and need
       two whole periods.
     - Measurement tests for an unsettled window and for a window with one period, both of which
       must fail.
   * - R8
     - Efficiency budget without the top-plate term, and switches under the capacitors, where
       met3 over met1 or met2 raises the bottom plate to about 0.75 pF a side.
     - Loses margin on the efficiency target
     - Top-plate term added. No met1 or met2 under CA and CB. Target restated as 73% at tt and
       70% at the slow corners.
     - ``reg`` bench efficiency at every corner. The layout review is not yet run, since the core
       is not drawn.
   * - S1
     - With the PMOS bulk node fed from the plates through small PMOS gated by the opposite plate,
       it settles at VOUT during a skip (1.98 V, 10 uA). On restart the other plate jumps to about
       3.9 V while its own bulk switch has only 0.9 V of drive, so MPB's plate junction is
       forward-biased by up to 0.9 V.
     - Risk to efficiency and substrate injection against silicon
     - The bulk node is held by a small doubler of its own on PA1 and PB1, with no path to VOUT,
       so it stays near 2*VIN through transfers and skips.
     - Shown on the plan's circuit with the ``light`` bench at tt, 1.98 V, 10 uA: after each
       restart the boosted plate stood 0.65 V above the bulk node (3.91 V against 3.26 V). With
       the fix, the ``light`` bench of the clean-clone CI run at commit 931eb55 keeps both plates
       0.32 to 0.36 V below the bulk node after the first restart at all five corners. Row
       well_forward_light covers every junction of the core and still misses by up to 19 mV at
       another junction (the main p-well), which is listed as open.
