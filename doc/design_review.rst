Design review
=============

The plan was reviewed once before any circuit existed, by reviewers who worked only from the
requirements and the plan. A second reading of the plan added case S1. Cases R9 to R15 come from
a reading of the first cut's clean-clone CI run and its waveforms, R16 from the worst mismatch
waveforms of a later one, R17 to R22 from a reading of the drawn core's clean-clone run (report,
extracted netlists and waveforms), R23 from the waveforms of a later one, and S2 to S6 from a second
review round on the plan for the corners, the drawn core, the model and the logic. The table keeps each
finding with the failing case, its severity, the fix, and the test or run that covers it. Where a
run is named, its results are in the datasheet and the README. "Not yet run" means what it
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
     - ``light`` bench at every corner in CI (regulated_max, 3.058 V at most in the CI run of
       4d648b1), and the ``light_trip`` mismatch samples (3.094 V at most). ``make phase-sweep``
       on d746b79, with CLK delayed 0 to 90 ns at fast_cold and fast_hot: 3.058 V at most (fast_hot, 90 ns); on
       4d648b1 it read 3.074 V at most.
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
     - ``unreg`` bench at every corner in CI (vout_unregulated). The datasheet's VOUT loss split
       at every corner comes from the ``model`` bench of the clean-clone CI run of d49dfc2.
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
     - ``logic`` bench (RTL against the model, in Icarus and Verilator) in the clean-clone CI run
       of d49dfc2: a run at VIN 1.62 V and 300 uA, where the model's rail ends at 2.732 V, below
       the trip point, checks that CMP never rises, SKIP never asserts and CLKG switches at every
       half-period. With the fitted figures of this design the unregulated rail at 1.62 V and
       100 uA settles above the trip point at every corner (3.014 V at least, slow_hot), so the
       run takes a heavier load to reach the case.
   * - R7
     - Benches read figures before the state the row names: unreg started 100 mV above the floor
       is still 14 mV high after 3 us, and light and idle need 8 to 40 us before the first
       restart.
     - Risk of false passes by up to 15 mV
     - unreg starts below the settled level without uic (now 3.01 V for 3.5 us, see R14).
       vout_min is valid only when the last two cycle means agree within 2 mV and the window as a
       whole moves by no more than 2 mV. Light and idle windows open at the first restart and need
       two whole periods.
     - Measurement tests for an unsettled window, a window that drifts slowly and a window with
       one period, all of which must fail.
   * - R8
     - Efficiency budget without the top-plate term, and switches under the capacitors, where
       met3 over met1 or met2 raises the bottom plate to about 0.75 pF a side.
     - Loses margin on the efficiency target
     - Top-plate term added. No met1 or met2 under CA and CB. Target restated as 73% at tt and
       70% at the slow corners.
     - ``reg`` bench efficiency at every corner (69.6% at least in the CI run of 4d648b1, with the
       extracted core). ``make layout`` fails when any met1 or met2 lies under a MIM top plate;
       in that run it found none in either cell.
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
       well_forward_light covers every junction of the core and is met at every corner in the
       CI run of 4d648b1 (271 mV at most, see R13).
   * - R9
     - The reverse-charge figure counts displacement current. In ``reg`` at slow_cold it read
       1.13% from every backward sample at the switches' terminals, most of it while MPA was off
       and VA fell at about 10 V/ns through its overlap capacitance.
     - False miss of reverse_charge
     - ``reverse_pct`` counts a backward sample only while the switch's terminals are reversed and
       its gate is on the conducting side of the terminal that is then the source. The terminal
       figure is printed beside it as ``reverse_terminal_pct``.
     - Tests of displacement pulses of each sign (nothing counted), a backward conduction (counted
       in full) and two unequal reversals in both orders. ``reg`` at every corner: 0.066% at most
       in the CI run of 4d648b1.
   * - R10
     - Start-up at slow_cold, 1.62 V, is slew-limited by the PMOS gate drive. While VOUT is below
       VIN + abs(Vtp) each transfer stops near VA = VIN + abs(Vtp), so the rail climbs at a
       constant 0.115 V/us and t90 was 12.2 us. NW floats while EN is low.
     - Loses most of startup_time's margin; well_forward_startup missed
     - MSA and MSB, 24 um start-up switches drawn under MPA and MPB, carry each transfer down to
       VOUT. The block ``startup`` drives their gates from 0 V while their plate is up (a NAND of
       the driver input, the plate through a delay stage and start-up mode) and holds them at NW
       otherwise. A latch leaves start-up mode once a replica PMOS with its gate at VIN conducts
       (VOUT above VIN + abs(Vtp)) or at the comparator's first trip, and only EN low re-arms it.
       NW is held at VIN while EN is low.
     - ``startup`` bench at every corner: t90 2.67 us at most (slow_cold) in the CI run of
       cf9383c, against 10.8 us in the CI run of 4d648b1. In the same run efficiency, reverse
       charge, the unregulated floor and the idle current moved by 0.5% at most.
       well_forward_startup is still missed (0.53 to 0.80 V). The pending list records three
       attempts and the causes that put the row out of reach without a start-up sequence.
   * - R11
     - The comparator bench took vdsat as 100 mV for the pair and 150 mV for the tail, so the
       saturation rows could not see a size or model change.
     - Rows blind to the design
     - The bench reads each device's own vdsat at the operating point.
     - ``comparator`` bench at every corner, which prints ``vdsat_pair_mv`` and ``vdsat_tail_mv``.
   * - R12
     - The comparator's offset (9.1 mV sigma at VFB, about 23 mV at VOUT) was in no regulated run.
     - Risk to regulated_min and regulated_max
     - ``light_trip``, a light-load run started just below the trip level, runs 8 fixed-seed
       mismatch samples at the corner of least margin for each row.
     - regulated_min_mismatch at fast_cold (2.9619 V at least) and regulated_max_mismatch at
       fast_hot (3.1006 V at most) in the CI run of c06e760.
   * - R13
     - Plate edges of 0.15 to 0.3 ns while both switches of a plate are off. The main p-well lagged
       a falling plate by up to 319 mV, and the extracted core raised this to 305 mV in
       ``light_trip`` at fast_hot.
     - well_forward_light missed
     - The driver's output stage has separate gate nodes, and its NMOS gate rises through a
       minimum PMOS, so a floating plate falls in about 0.3 ns at ff. The bulk doubler's wire
       loads come from the extraction.
     - well_forward_light at every corner: 271 mV at most in the CI run of 4d648b1. Dead time
       2.4 ns at most in the ``nonoverlap`` bench.
   * - R14
     - CI time: the 29 runs of ``unreg`` took 5,600 of 10,000 simulated core-seconds, and the
       extracted core slows every run.
     - Breaks the 30-minute aim
     - ``unreg`` starts at 3.01 V, below the settled level at every corner, runs 3.5 us and reads
       ten whole cycles, which must not move by more than 2 mV across the window. ``reg`` runs
       7 us with its window from 2 us, ``light`` 12 us from 0 V, ``light_trip`` 11.5 us,
       ``startup`` 8 us with its final value after 6 us, and ``idle`` 27 us with EN at 400 ns.
       The mismatch samples of the regulated level run on ``light_trip``.
     - CI time of the clean-clone run of c06e760: 42 minutes on 8 cores, against 45 for cf9383c
       and 31 for 4d648b1; over the aim, and open. Its simulated core-seconds (18,876) are close
       to those of 81df040 (19,093) although the benches are shorter: the unchanged
       ``nonoverlap`` and ``comparator`` decks took 1.2 and 1.5 times as long, and the 1 fF per
       node of R16 costs 14% in a light-load run. ``reg`` doubled (2,105 core-seconds against
       934), which was not traced. A clean-clone run of c78b516 on another machine of 8 cores took
       24.7 minutes with the same benches, so the two machines differ by about 1.7 times. The
       clean-clone runs of 82adb13 and d746b79, which add the ``model``, ``logic``,
       ``equivalence``, ``flow`` and ``reenable`` benches and two faults, took 28.6 minutes (a run
       that failed on ``unreg``, see the design failure notes) and 26.9 minutes, and the run of
       d49dfc2, which changes only the model, took 35.0 minutes (see R20).
   * - R15
     - The phase generator was a NOR and AOI form with four pasted copies of one delay stage.
     - Form differs from the specification
     - Rebuilt as the NAND latch with nested feedback: A1 and B1 are the outer latch,
       cross-coupled through PB1 and PA1, and A2 and B2 are nested inside it. The delay stage is
       the cell ``delay``, instanced four times.
     - ``nonoverlap`` bench at every corner (dead time 0.58 to 2.43 ns) and ``make crossings``.
   * - R16
     - In sample 2 of ``light_trip`` at fast_cold (CI run of 81df040) SKIP pulsed every 200 ns
       while CLKG stayed low. The enable flip-flop of ``skipctl``, a kit ``dfrtp_1``, lost its
       stored 1 at each falling CLK edge; the loss is numerical (see the design failure notes).
     - Figures from a run whose logic has failed; rows met for the wrong reason
     - 1 fF from every node to ground in the whole-circuit fixture and the ``skipctl`` bench,
       standing in for the wiring and junctions that the kit's standard-cell netlists leave out.
     - The deck of that sample, run again, holds its state. In the CI run of c06e760 samples 2
       and 6 at fast_cold show SKIP edges only at restarts (4 and 5 in 11.5 us), and ``skipctl``
       meets its rows at every corner.
   * - R17
     - The records of ``make crossings`` and ``make phase-sweep`` came from commit 4d648b1, before
       MSA, MSB and ``startup``, which change the first trip and the ``ccpump`` bench that the
       crossings run.
     - Records that describe another circuit
     - Both were run again, one at a time and beside no sign-off run.
     - ``make crossings`` on the block circuits of c78b516 (unchanged in d746b79): SIGNOFF PASS,
       every block row met at all six crossings. ``make phase-sweep`` on d746b79: SIGNOFF PASS,
       3.0492 to 3.0577 V over the 20 points, no time-out.
   * - R18
     - In ``startup`` the worst forward bias is PWA to VA and PWB to VB, 0.80 V at slow_cold and
       fast_cold in the first two cycles after EN, above 0.5 V for up to 15 ns: an n+ plate in an
       isolated p-well, collected by the deep n-well at VIN. VB and BY stand above NW by 0.56 to
       0.62 V while VIN ramps and EN is low, above 0.5 V for up to 7 ns: p+ in the n-well, which
       injects into the substrate.
     - Row well_forward_startup missed; injection into the substrate at power-up
     - No cure in this architecture. A fourth attempt, both main bottom plates held low while EN
       is low, kept VB below NW during the ramp but lifted BX above the unpumped NW by 1.13 to
       1.15 V at the first boost, and was not kept (pending list, design failure notes).
     - ``startup`` bench at every corner, which prints each junction's worst forward bias and its
       time above 0.5 V. The datasheet's power-up junction table comes from the clean-clone CI run
       of d746b79 (0.80 V at most, PWB to VB at slow_cold, with PWA to VA and PWB to VB above 0.5 V for up to 15.5 ns).
   * - R19
     - In ``reg`` at 1.8 V and 100 uA the pump transfers on 25 to 35% of the half-periods, and the
       ripple (30 to 41 mV, the stretch row) is one transfer's packet on 500 pF.
     - Stretch row ripple_stretch missed; the duty was in no record
     - The model reproduces the duty and the ripple against the transistors, and the datasheet
       shows both against load from the model's records.
     - Clean-clone CI run of d49dfc2, at tt: the model gives 0.291 transfers per half-period
       against the transistors' 0.292 at 1.8 V and 100 uA, and 0.458 CLKG edges per microsecond
       against 0.462 at 1.98 V and 10 uA. Its ripple is 38.7 against 36.7 mV at 1.8 V and 100 uA,
       since each packet now reaches the rail with the transfer loop's time constant (43.1 mV
       when it moved at the edge), and 57.0 against 49.6 mV at 1.98 V and 10 uA (see R23).
       ``doc/model_records`` holds the records and their runs.
   * - R20
     - The model, logic and flow benches add to a CI run that already missed its 30-minute aim.
     - Risk to the time that CI can take
     - The ``model`` bench runs its blocks for 2 us at two loads and the whole circuit once (168 to
       226 core-seconds a corner); the flow runs on two cores; the model fault runs at slow_hot
       alone.
     - Clean-clone CI runs of d746b79 and d49dfc2: 26.9 and 35.0 minutes on 8 cores, under 60
       minutes.
   * - R21
     - EN low for 40 us at no load from a regulated rail, then high: VOUT falls from about 3.1 to
       2.7 V while nothing holds NW at or above it, so MPB's junctions stand above 0.5 V of forward
       bias for 10.5 us at fast_cold, and the first boosts after the EN edge put VA and BX above
       NW by 0.40 to 1.14 V.
     - Injection into the substrate at a mode change; new row unmet
     - None kept. A selector that ties NW to VOUT while EN is low, with the start-up pass pairs
       waiting for the hold-off, took the disabled part below 10 mV and the run to 0.76 to 0.81 V,
       but changed the operating point from which ``unreg`` starts, and that bench then lost a
       CLKG edge (numerically) and settled too slowly at three corners. Priming NW before the first
       boost is left to the start-up sequence that well_forward_startup needs.
     - ``reenable`` bench at every corner (row well_forward_reenable, on the pending list with its
       attempts): 0.86 to 1.14 V (worst fast_cold) in the clean-clone CI run of d746b79.
   * - R22
     - ``light_trip`` starts VOUT at 2.97 V by ``.ic`` while the auxiliary pump, NW and the plates
       start from an operating point that no running pump has, so the first transfer lifts VOUT
       by about 0.12 V. In 14 of 16 samples of the CI run of c06e760 the peak was this packet.
     - regulated_max_mismatch blind to the offset
     - The floor, the peak and the wells are read from the first restart after 1 us, since one
       sample released inside the first packet.
     - regulated_max_mismatch at fast_hot in the clean-clone CI run of d746b79: 3.0236 to 3.1006 V.
   * - R23
     - At VIN 1.98 V and 10 uA the end of each transfer runs in subthreshold. MPA's gate falls only
       to VIN, so its drive at the end of a transfer is VOUT - VIN (about 1.0 V), below its
       threshold with its body at NW. 45 ns after each restart edge the plate still stands 74 to
       81 mV above VOUT at tt, 100 to 220 mV at slow_cold and 7 to 24 mV at the hot corners, at
       1.14 to 1.27 V above VIN at tt and at the cold corners. The rest of the packet reaches the
       rail during the skip, through the frozen transfer switch.
     - None on the rows; the model's ripple at 1.98 V is about 15% higher than the transistors'
     - None needed: every 1.98 V row is met, and by a hand estimate the charge above VIN +
       abs(Vtp) alone (about 0.65 V on 29 pF each half-period at slow_cold) carries near 400 uA.
       The model delivers each whole packet with the transfer loop's time constant, and the
       difference is stated with its records.
     - ``light`` waveforms of the clean-clone CI run of d746b79 at every corner; the model's
       ripple check at 1.98 V and 10 uA in ``doc/model_records``.
   * - R24
     - Power-up junction figures cover only the drawn core; the start-up block's p+ in NW
       (``xhold_out``'s drain, ``xtpa``, ``xtpb``) forward-biases during the VIN ramp.
     - Understated injection
     - Documents name the drawn core; no bench measures these.
     - Not yet run.
   * - S2
     - Pre-charging VOUT to VIN saves under 3 us of the slew-limited start-up at slow_cold.
     - Risk to startup_time's margin
     - As R10. The start-up switches remove the slew limit, so no pre-charge path was added.
     - As R10.
   * - S3
     - A model fault planted in the drawn core only breaks LVS.
     - Fault caught for the wrong reason
     - The model fault goes in a block that stays schematic: the drivers' output stage at a
       quarter of its width (``tests/faults/driver_quarter.patch``).
     - Its ``[[fault]]`` is caught by model_recharge_loop, which holds the recharge loop that the
       model reads (driver NMOS and MNA) to the budgets' 400 ohm at slow_hot: 509.98 ohm in the clean-clone CI runs of d746b79 and d49dfc2, against 275.5 ohm as designed
   * - S4
     - A model fitted at 100 uA agrees with the transistors by construction.
     - Row met without a prediction
     - The model is fitted at 20 and 60 uA and compared at 100 uA.
     - ``model`` bench: model_agreement 0.42 mV in the clean-clone CI run of d49dfc2; the bench
       prints both VOUTs and every fitted figure.
   * - S5
     - A layout fault aimed at a row through an unlabelled inner net proves nothing.
     - Fault proves nothing
     - The layout fault is aimed at LVS, and every inner net that the benches read is labelled in
       the top cell.
     - The ``[[fault]]`` of ``signoff/core.toml`` (deep n-well left out under MNB), caught by LVS
       in the CI run of 4d648b1.
   * - S6
     - Eight light runs from 0 V would cost about 3,100 core-seconds.
     - Breaks the 30-minute aim
     - The samples run on ``light_trip``, which reaches its first restart within a few
       microseconds, and the 0 V start stays for the nominal rows.
     - As R12, and the CI time of R14.
