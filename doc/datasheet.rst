withy-pump datasheet
====================

withy-pump is a regulated charge pump for SKY130. It turns the 1.62 to 1.98 V core supply into a
3.0 V rail that overdrives the g5v0d10v5 NMOS switches of a sensor chip's input multiplexer. The
power stage is a cross-coupled doubler with transfer blocking, so it has no reversion loss, driven
by a four-phase non-overlapping clock and helped by an auxiliary pump that lifts the NMOS gate
drive by VIN. Regulation skips whole clock half-periods: a comparator compares the divided rail
with a 1.2 V reference, and its decision, sampled on both clock edges, freezes the gated clock at
its level, so no phase is ever cut short.

Every figure below says whether it comes from the extracted core (``ccpump`` and ``auxpump``
extracted from the drawn layout, capacitance only, every other block as schematic), from the
schematic, or from the real-number model, and names the run that made it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 1.62 to 1.98 V
     - supply of the power stage, drivers, logic and comparator
   * - VSS
     - ground
     - 0 V
     -
   * - VOUT
     - output
     - 3.0 V
     - the rail
   * - CLK
     - input
     - 0 or VIN
     - 10 MHz clock
   * - EN
     - input
     - 0 or VIN
     - enable; low stops the phases and resets the logic
   * - REGDIS
     - input
     - 0 or VIN
     - high disables regulation, so the pump runs every half-period
   * - VREF
     - input
     - 1.2 V
     - reference, a gate input
   * - IBIAS
     - input
     - 2 uA
     - comparator bias, sunk into an NMOS diode
   * - SKIP
     - output
     - 0 or VIN
     - retimed skip state, high while the phases are frozen

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VIN
     - 1.62 to 1.98 V
   * - Junction temperature
     - -40 to 125 C
   * - Load current
     - 0 to 100 uA
   * - Load capacitance
     - 500 pF, characterised; the model covers 10 nF and 100 nF at start-up
   * - CLK
     - 10 MHz, 50% duty, edges of 1 ns
   * - VREF
     - 1.2 V, from a source of 10 kohm or less
   * - IBIAS
     - 2 uA

Operation
---------

In each half-period of CLKG one flying capacitor (CA or CB, 30 pF of MIM each) is recharged to VIN
through its NMOS while the other, boosted by its bottom plate, transfers to VOUT through its PMOS.
Each main switch is driven on a phase of its own, so no switch conducts backwards across a phase
edge. The auxiliary pump (CC1 and CC2, about a tenth of the main size) drives the NMOS gates GA
and GB from VIN to 2 VIN, and each main PMOS gate is driven by the other branch's top plate. The
PMOS wells sit on NW, which a small doubler of its own holds near 2 VIN, and each main NMOS sits in
an isolated p-well that is switched to the lower of VIN and its plate.

While VOUT is below VIN + abs(Vtp) the start-up switches MSA and MSB carry each transfer down to
VOUT. A latch releases them for good, until EN falls, once a replica PMOS conducts or the
comparator first trips.

The divider (1 Mohm, ratio 0.4) feeds the comparator, whose output is sampled by the skip
controller on both CLK edges. A stop freezes CLKG at its level and a restart releases it at the
next edge, so at most the transfer in progress and one more follow a decision. SKIP is high while
CLKG is frozen. With REGDIS high the pump runs every half-period whatever the comparator says. EN
low stops the phases and resets the logic, and while the rail is below VIN - abs(Vtp) it holds NW at
VIN.

Electrical characteristics
--------------------------

The tables below are written by ``doc/tables.py`` (``make datasheet``) from the output of the
clean-clone CI run of d49dfc2. Every row of the specification and every row of the project's own
is given at each corner where it is judged: tt; ss at 1.62 V, -40 C and 125 C with low passives
(slow_cold, slow_hot); ff at 1.98 V, -40 C and 125 C with high passives (fast_cold, fast_hot).
Where a row sets the supply or the load, it holds at every corner. The circuit rows come from the
extracted core (``ccpump`` and ``auxpump`` extracted from the drawn layout, every other block as
schematic). The rows named model, logic and flow come from the model, the RTL and the routed logic.
A mismatch row gives the range of its samples.

.. include:: results.rst

VOUT loss
---------

At VIN 1.62 V and 100 uA, regulation disabled, VOUT stands below 2 VIN by the terms of the loss
split above. They come from the ``model`` bench, which fits them from block runs of the extracted
core at 20 and 60 uA and predicts the 100 uA point. The capacitors' output resistance, 1/(2 f C)
with 30.4 pF at tt, takes almost all of the loss. The recharge and transfer loops (driver and
switch) settle within 5 to 8 ns in windows of about 46 ns, so the switches add less than 1 mV at
every corner, and the measured output resistance lies 4 to 5% below 1/(2 f C), which the fit
residual carries. The top plates take 23 to 30 mV and the reversion less than 1 mV, because each
switch runs on a phase of its own. The rest of the no-load intercept, 10 to 12 mV, is what the
intercept of the two block runs lies below the top-plate share. The comparator's systematic
offset moves the regulated level by less than 0.4 mV. Its mismatch offset is not in the split,
and is covered by the mismatch rows of the regulated level (``light_trip``, eight samples).

The model's steady VOUT agrees with the extracted transistors within 0.65 mV at every corner
(model_agreement, judged at tt: 0.42 mV). The equations and the parameters are given in
``doc/model_records/README.rst``.

Power-up junctions
------------------

The table above gives, for each well junction of the drawn core, its worst forward bias in the
``startup`` run (every node at 0 V, VIN ramped in 100 ns, then EN) and the whole time it spends
above 0.5 V, at each corner. The start-up block's p+ in NW (the drain at VIN of the NW hold device,
and the pass devices on na and nb) are not in the table. They also forward-bias while VIN ramps, and
with EN tied to VIN they fail the row. The n+ plates in their isolated p-wells inject electrons that
the deep n-well at VIN collects, and the p+ junctions in NW inject holes that the substrate
collects. The row well_forward_startup (300 mV at most) is not met, and is on the pending list with
four recorded attempts: the cure needs a start-up sequence that primes the auxiliary pump, the bulk
doubler, NW and the p-wells before the main plates first boost.

After a long disable from a charged rail (the ``reenable`` bench) the worst junction is VA over
NW at the first boost, 0.86 to 1.14 V over the corners (worst at fast_cold). While EN is low and
the rail is still up, NW floats, so VOUT and VB stand above it by up to 0.73 V. That row is on the
pending list too, with its attempts.

Skip duty and ripple
--------------------

Each transfer lifts VOUT by one packet of charge on the load capacitor, so the ripple at 500 pF
is set by the packet and not by the load: 36.7 mV at 1.8 V and 100 uA at tt (ripple_stretch),
and 49.6 mV at 1.98 V and 10 uA at tt (the transistor checks of the model's records), both on the
extracted core. The share of half-periods that transfer rises with the
load, from about 1% at no load to 29% at 100 uA (1.8 V, model). The model's duty agrees with the
transistors within 1% at 10 and 100 uA. Its ripple is 5% higher at 1.8 V and 100 uA, and 15%
higher at 1.98 V and 10 uA, where the transistors end each transfer in subthreshold: MPA's drive
at the end of a transfer, VOUT - VIN, is below its threshold with its body at NW, so about 12% of
the packet reaches the rail only during the skip that follows. The model delivers the whole
packet with the transfer loop's time constant.

.. image:: skip.png

.. image:: load.png

Start-up
--------

From every node at 0 V, VOUT reaches 90% of its final value within 2.67 us of EN at 1.62 V and
100 uA (startup_time, extracted core). The model, which leaves out the supply ramp and the
start-up switches' share, gives 1.82 us into 500 pF against 2.32 us for the transistors at tt,
34.7 us into 10 nF and 345.7 us into 100 nF.

.. image:: startup.png

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - ``ccpump``
     - 39,680 um2
     - drawn
   * - ``auxpump``
     - 4,642 um2
     - drawn
   * - ``skipctl``
     - 3,600 um2
     - the die of the OpenROAD flow run (cells 424 um2), bench ``flow`` of the clean-clone CI run
       of d49dfc2
   * - ``divider``
     - 2,740 um2
     - estimate: five 200 um res_high_po bodies at a 1.75 um pitch, two MIM plates with 2 um margins
   * - ``startup``, ``nonoverlap``, four ``driver``, ``comparator``
     - 8,090 um2
     - estimate: 100 um2 for each g5v0d10v5 device and 30 um2 for each 1.8 V device, with wells and
       guard rings, and 400 um2 for each driver's output stage
   * - whole block
     - about 0.062 mm2
     - the drawn core, plus the other parts with 20% added for the wiring between blocks

.. image:: core.png

Limits not met
--------------

Two of the project's own rows, both on the forward bias of the core's wells, are not met and stand
on the pending list with their attempts: well_forward_startup (power-up, 0.80 V at slow_cold on the
drawn core) and well_forward_reenable (re-enable after a long disable, 1.14 V at fast_cold). Every
row of the specification is met except the stretch row on ripple (40.9 mV against 20 mV at
fast_hot), which gates nothing.
