# withy-pump

withy-pump is a regulated charge-pump IP on SKY130. It turns the 1.62 to 1.98 V core supply into a
3.0 V rail that overdrives the g5v0d10v5 NMOS switches of a sensor chip's input multiplexer, and it
is specified to hold at least 2.8 V at 100 uA from 1.62 V over -40 to 125 C.

The power stage is a cross-coupled doubler with transfer blocking, so it has no reversion loss
(Kim, Jun and Kong, "CMOS charge pump with transfer blocking technique for no reversion loss and
relaxed clock timing restriction", IEEE TCAS-II, 2009, as used in "High-Efficiency High Voltage
Hybrid Charge Pump Design With an Improved Chip Area", IEEE Access, 2021, sections III-B and
III-C). A four-phase non-overlapping clock drives every main switch on its own phase, and an
auxiliary pump lifts the NMOS gate drive by VIN. Regulation skips whole clock half-periods: a
comparator compares the divided rail with a 1.2 V reference, and its decision, sampled on both
clock edges, freezes the gated clock at its level.

While VOUT is below VIN + |Vtp| the main PMOS stop each transfer near VA = VIN + |Vtp|, so the
rail would climb at a constant slew. Two small start-up switches, MSA and MSB, sit beside MPA and
MPB and are driven from 0 V while their plate is up, so that each transfer runs down to VOUT. The
block `startup` drives them and releases them to NW, for good until EN falls, once a replica
PMOS with its gate at VIN conducts (VOUT above VIN + |Vtp|) or at the comparator's first trip. In
regulation they are off and no start-up circuit draws current. While EN is low it also holds NW at
VIN.

The skip controller is written in SystemVerilog (`rtl/skipctl.sv`), proved equal in CI to the
standard cells that the circuit benches simulate, and taken through the OpenROAD flow. A
real-number SystemVerilog model (`model/withy_pump.sv`) takes its parameters from block runs at
each corner and covers long start-ups and the skip duty. The datasheet is `doc/datasheet.rst`.

```
        CLK ──►┌─────────┐ CLKG ┌────────────┐ A1 A2 B1 B2 ┌────────┐ PA1 PB1 ──► bottom plates of CA, CB
         EN ──►│ skipctl │─────►│ nonoverlap │────────────►│ driver │ PA2 PB2 ──► bottom plates of CC1, CC2
     REGDIS ──►│         │      │            │◄─ PA1..PB2 ─│ x4     │
   SKIP ◄──────│         │      └────────────┘             └────────┘
               └────▲────┘                          ┌─────────┐ GA GB  ┌──────────────┐
                    │ CMP                           │ auxpump │──────► │ ccpump       │
  VREF ──►┌────────────┐ VFB ┌─────────┐            │ MN3 MN4 │        │ MNA MNB      │
 IBIAS ──►│ comparator │◄────│ divider │◄── VOUT ◄──│ CC1 CC2 │        │ MPA MPB      │──► VOUT
          └─────┬──────┘     └─────────┘            └─────────┘ SGA SGB│ MSA MSB      │
                │ CMP    A1 B1 PA1 PB1 EN ──►┌─────────┐ ───────────►  │ CA CB, wells │
                └───────────────────────────►│ startup │ ◄── VOUT, NW  └──────────────┘
                                             └─────────┘
```

## Results

The figures come from one run of `bash .ci/run` in a clean clone of commit d49dfc2 (35.0 minutes
on 8 cores), through `signoff run signoff/withy_pump.toml`, in which `ccpump` and `auxpump` are
extracted from the drawn core (capacitance only) and every other block is schematic. The
schematic column comes from the clean-clone CI run of commit 931eb55, with estimated wire loads
in place of the drawn core, the first phase generator and the first driver, and with the
reverse-charge figure still counting every backward sample at the switches' terminals. Each
figure is the worst over the five locked corners (tt; ss at 1.62 V, -40 and 125 C with low
passives; ff at 1.98 V, -40 and 125 C with high passives) unless its row names fewer. Where a row
sets the supply, it applies at every corner. The model's row compares the model, with its
parameters fitted from block runs at the same corner, with the extracted transistors; the logic
rows come from the RTL in Icarus and Verilator and the flow rows from the routed logic. The
datasheet, `doc/datasheet.rst`, gives every row at every corner, the VOUT loss split, the power-up
junctions, the area and the curves.

| Row | Limit | Schematic, 931eb55 | Extracted, d49dfc2 | Where | Status |
|---|---|---|---|---|---|
| Unregulated VOUT, 1.62 V, 100 uA | at least 2.8 | 3.00519 V | 3.01037 V | slow_hot, extracted | met |
| Efficiency, 1.8 V, 100 uA, regulated | at least 50 | 70.27 % | 69.4796 % | fast_hot, extracted | met |
| Reverse charge, worst cycle, 1.8 V, 100 uA | at most 1 | 1.12765 % (terminals) | 0.0625398 % | fast_hot, extracted | met |
| Least dead time, slow_cold, 24 mismatch samples | at least 0.01 | 1.07283 ns | 1.35912 ns | slow_cold, extracted | met |
| Unregulated VOUT, slow_cold, 24 mismatch samples | at least 2.8 | 3.00765 V | 3.01241 V | slow_cold, extracted | met |
| Start-up to 90%, 1.62 V, 100 uA | at most 15 | 12.1699 us | 2.66919 us | slow_cold, extracted | met |
| Regulated VOUT, lowest, 1.98 V, 10 uA | at least 2.85 | 2.99698 V | 2.99754 V | slow_cold, extracted | met |
| Regulated VOUT, highest, 1.98 V, 10 uA | at most 3.3 | 3.05549 V | 3.05765 V | fast_hot, extracted | met |
| Input current at no load, tt | at most 30 | 11.7003 uA | 13.4331 uA | tt, extracted | met |
| Model against transistors, tt, 1.62 V, 100 uA | at most 50 | not built | 0.416882 mV | tt, model against extracted | met |
| Mean regulated VOUT, tt, 1.8 V, 100 uA | at least 2.85, at most 3.3 | 3.00566 V | 3.00486 V | tt, extracted | met |
| Mean regulated VOUT, every corner | at least 2.85, at most 3.3 | 3.00281 V | 3.00212 V | slow_cold, extracted | met |
| Failed checks of the logic bench (RTL against the model) | at most 0 | not built | 0 | RTL | met |
| Unknown outputs after reset (RTL, Icarus) | at most 0 | not built | 0 | RTL | met |
| Setup slack, routed logic, slow and fast corners, 5% derate | at least 0 | not built | 26.941 ns | routed | met |
| Hold slack, routed logic, slow and fast corners, 5% derate | at least 0 | not built | 0.3679 ns | routed | met |
| Routing violations and unrouted nets | at most 0 | not built | 0 | routed | met |
| Efficiency at tt (stretch) | at least 65 | 75.3712 % | 73.9882 % | tt, extracted | stretch, met |
| Ripple, 1.8 V, 100 uA (stretch) | at most 20 | 39.5696 mV | 40.889 mV | fast_hot, extracted | stretch, missed |

The verdict of the d49dfc2 run is SIGNOFF OPEN: every failure stands on the pending list, and
`signoff/core.toml` ends SIGNOFF PASS. Besides the rows above, the project's own rows hold each
block to its budget (comparator delay below 30 ns at 10 mV overdrive, non-overlap dead time 0.3 to 3
ns, divider tap within 2% of a step in 20 ns, skip controller function), hold the model's floor and
the switch loops that it reads to their budgets, prove the skip controller's cells equal to its RTL,
and hold every well junction of the drawn core below 300 mV of forward bias. Two well rows are not
met, and both stand on the pending list with their attempts. At power-up the worst junction of the
drawn core reaches 0.80 V at slow_cold (VIN ramped in 100 ns, then EN): VB rises above NW during the
supply ramp, VA above NW at the first boost, and the main p-wells lag the first plate falls. The
start-up block's p+ in NW (the drain at VIN of the NW hold device, and the pass devices on na and
nb) are not in that figure. They also forward-bias while VIN ramps, and with EN tied to VIN they
fail the row. After a long disable from a charged rail (`reenable`) it reaches 0.86 to 1.14 V (worst
fast_cold), because nothing holds NW at or above VOUT while EN is low and the first boost finds NW
below the plates. Both need a start-up sequence that primes the auxiliary pump, the bulk doubler and
the wells before the first boost. After each restart at light load the worst junction stays at 274
mV (fast_cold), and at no load at 165 mV (tt).

The regulated floor and peak are also run with 8 fixed-seed mismatch samples on `light_trip`, a
light-load run started just below the trip level and read from the first restart after 1 us:
the floor spans 2.9622 to 3.0445 V at fast_cold and the peak 3.0236 to 3.1006 V at fast_hot, rising with each
sample's offset. Four planted faults are caught: the divider's compensation capacitor sized to
the tap (divider row), the drivers' output stage at a quarter width (the model's recharge-loop
row), CMP sampled on the rising clock edge alone (logic bench), and the deep n-well left out under
MNB (LVS, in `signoff/core.toml`).

CI took 35.0 minutes on 8 cores. The aim is 30 minutes and the limit that the project keeps is 60.
The run of d746b79 before it took 26.9 minutes with the same circuits and benches: its sign-off
simulations took 1,469 s against 1,908 s here, and its fault runs 119 s against 166 s. d49dfc2
changes only the model and no circuit deck, so the difference is put down to the machine; it was
not traced further. The c06e760 run took 42 minutes on
a machine that ran the unchanged block decks 1.2 to 1.5 times slower. The commit after d49dfc2
changes only documentation: the datasheet's tables and curves and the model's records from this
run, the results above and the design review.

## Drawn core

`ccpump` and `auxpump` are drawn by `layout/core.tcl` from the PDK's device generators and signed
off by `signoff/core.toml` at tt, slow_hot and fast_cold: zero DRC errors in KLayout and Magic, an
LVS match, and one row on each block alone (GA and GB at least 95% of 2*VIN, and VOUT at least
2.8 V at 100 uA with the phases from the project's drivers). CA and CB are two 4 by 4 arrays of
30 um MIM units, mirrored, with no met1 or met2 under any capacitor (`make layout` checks this),
and each main NMOS sits in its own p-well over deep n-well. The start-up switches MSA and MSB are drawn under MPA and MPB, inside the strip
that the switches already occupied, so the core's area did not change. The planted layout fault leaves out
the deep n-well under MNB and is caught by LVS.

| Cell | Area |
|---|---|
| `ccpump` | 39,680 um2 |
| `auxpump` | 4,642 um2 |
| core | 44,322 um2, within 0.045 mm2 |

![drawn core](doc/core.png)

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | supply of the power stage, drivers, logic and comparator |
| VSS | ground | 0 V | |
| VOUT | output | 3.0 V | the rail, loaded by 500 pF and 0 to 100 uA |
| CLK | input | 0 or VIN | 10 MHz clock |
| EN | input | 0 or VIN | enable; low stops the phases and resets the logic |
| REGDIS | input | 0 or VIN | high disables regulation, so the pump runs every half-period |
| VREF | input | 1.2 V | reference, a gate input |
| IBIAS | input | 2 uA | comparator bias, sunk into an NMOS diode |
| SKIP | output | 0 or VIN | retimed skip state |

## Set-up

Two commands do all the set-up on a fresh machine of this project's kind. The first runs the main
job (it installs what it uses, runs the tests and signs off every configuration); the second
installs the test dependencies and passes the tests:

```
bash .ci/run
make test
```

The project needs `signoff`, the sign-off command installed on the machine. Its verdict is the last
line of `signoff run signoff/withy_pump.toml`, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure stands on the pending list, `signoff/pending`, which CI prints. ngspice,
Magic, Icarus Verilog, Verilator, Yosys with read_slang, sby, OpenROAD with the OpenROAD flow under
`$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with NumPy and the Python of
`$PYTHON_EXE` with the klayout module come with the machine. pytest is installed from PyPI by
`make test`, and matplotlib by `make datasheet`.

While designing, one bench runs at one corner with `make sim BENCH=reg CORNER=tt`. `make layout`
draws the core into `build/gds/` with Magic, which the machine also provides, and every sign-off
run simulates its extracted netlist. `make logic`, `make equivalence` and `make flow` run the skip
controller's bench and reset test, its proof and its flow alone. Four runs stay outside CI:
`make crossings` runs each block's bench at the crossings of the specification's ranges,
`make phase-sweep` runs the light bench with CLK delayed in 10 ns steps, `make model-records`
writes the model's long records into `doc/model_records/`, and `make datasheet` writes the
datasheet's tables and curves from a sign-off run's output. Each record names the run that made
it.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `withy_pump.spice` is the top level |
| `layout/` | the Magic Tcl script of the drawn core, the check that no met1 or met2 lies under the capacitors, and the script of the core's picture |
| `benches/` | ngspice decks, one for each group of rows and one for each block |
| `measure/` | the figures computed from the benches' waveforms, and the switch probes of `reg` |
| `rtl/` | the skip controller in SystemVerilog, its bench and reset test, and its proof against the cells |
| `flow/` | the OpenROAD flow script of the skip controller |
| `model/` | the real-number model, its parameter fit from block runs, and its long records |
| `tests/` | tests of `measure/` and `model/` on synthetic waveforms (`cases/`), and planted faults (`faults/`) |
| `signoff/` | the configurations of the whole circuit and of the drawn core, the locked limits and the pending list |
| `sweeps/` | the configurations of the runs outside CI: the crossings and the clock-phase sweep |
| `doc/` | the datasheet and its generators, the model's records, the design review table, the notes on design failures, the crossing and phase-sweep records, and the pictures |
