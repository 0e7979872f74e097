Pump model
==========

``model/withy_pump.sv`` is a real-number SystemVerilog model of VOUT against VIN, the load
current, the clock and the skip state. It holds three modules: ``pump_stage`` (the power stage,
drivers and phase generator as one block), ``rail_comparator`` (divider and comparator) and
``withy_pump``, which joins them around the skip controller's own RTL (``rtl/skipctl.sv``). It
compiles without warnings in Icarus (``iverilog -g2012 -Wall``) and in Verilator (``--lint-only
-Wall``), which ``make model-lint`` and the project's tests run.

Equations
---------

Every CLKG edge, rising or falling, is one transfer. The open-circuit level is
``Voc = VIN (1 + cfly / (cfly + ctop)) - vdrop``, and the output resistance is the two loops'
``R_out = (1 - ab) / (2 f cfly (1 - a)(1 - b)) + r_residual`` with ``a = exp(-t_recharge /
(r_recharge cfly))`` and ``b = exp(-t_transfer / (r_transfer Cs))``, where Cs is cfly in series
with the load capacitance. With a and b at zero the formula is the capacitors' own slow-switching
limit 1 / (2 f cfly), and the switches add their fast-switching term as a and b grow.

A transfer moves the packet ``q = (Voc - V) / (2 f R_out + (1/2 - tau / T) / cload)`` from the
plate, where T is the half-period and ``tau = r_transfer Cs`` the transfer loop's time constant.
The rail receives ``(1 - reversion) q`` with that time constant, so VOUT rises by
``(1 - reversion) q (1 - exp(-t / tau)) / cload`` after the edge. The packet is taken against the
level before the edge, and the elastance term is half the load's less the share of the mean that
the late arrival takes, ``tau / T``, so the mean VOUT falls by exactly R_out times the load
current. The form holds for cload much larger than cfly and for tau much shorter than T. Each
transfer draws ``2 q + ctop (V - VIN) + cbottom VIN + q_drive`` from VIN, spread over its half-period. Between
edges VOUT droops with the sink (which falls to zero at 0 V, as in the benches) and the divider's
VOUT / rdiv, in steps of ``timestep`` (1 ns).

CMP is high while EN is high and ``ratio VOUT > VREF + offset``, after ``delay_rise`` or
``delay_fall``. The comparator's current and the clock and logic current are drawn from VIN while
EN is high.

Parameters
----------

The model bench fits every parameter at the corner it is run at, at VIN 1.62 V. The defaults in
the model are the figures of the tt run below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Taken from
   * - cfly
     - 30.42 pF
     - the kit's capacitance of each MIM unit between VA and PA1 (an operating point at the corner),
       summed over the netlist, plus the extracted coupling between the two nets
   * - ctop
     - 0.493 pF
     - the step of VA over the step of PA1 while both switches are off, which is cfly / (cfly + ctop)
   * - cbottom
     - 0.253 pF
     - the extracted and wiring capacitors from PA1 and the driver's output to the supplies
   * - r_recharge, r_transfer
     - 191 ohm, 214 ohm
     - the decay of MNA's and MPA's own currents at 60 uA: the times at which each window's charge
       passes 25% and 75% of the whole decay give the time constant, which is divided by the loop's
       capacitance
   * - t_recharge, t_transfer
     - 45.9 ns, 48.2 ns
     - the windows in which GA is high and PA1 low, and in which PA1 is high and PB1 low
   * - r_residual
     - -72.9 ohm
     - the output resistance measured between 20 and 60 uA (1579 ohm) less the formula's (1645 ohm)
   * - vdrop
     - 11.0 mV
     - the no-load intercept of the same line (3.2032 V) below VIN (1 + boost ratio)
   * - reversion
     - 0.42%
     - the mean share of the forward charge that the main switches' channels carry backwards at
       60 uA, by the definition of the reverse-charge figure
   * - q_drive
     - 1.15 pC
     - the input current's intercept against the pump's current, per transfer, less the top and
       bottom plates' share
   * - rdiv, ratio
     - 1.000 Mohm, 0.400
     - the divider's operating point at 3.0 V
   * - offset, delay_rise, delay_fall, i_comparator
     - -61 uV, 20.7 ns, 25.3 ns, 2.95 uA
     - the comparator's own bench: the trip point, the delays at 10 mV overdrive and the current
   * - i_logic
     - 1.0 uA
     - an estimate, since no block run measures the clock and logic current

At 20 uA the rail sits within 15 mV of its open-circuit level. Each transfer's slow tail, which
the load's droop sets, then carries a large share of the packet, and the fall of the other plate,
coupled through MPA's gate, pulls the boosted plate below VOUT as MPA turns on, so the backward
charge is about half the net packet. The loops and the reversion are therefore read at 60 uA
alone, and the reversion is held constant in the model.

Model bench
-----------

The command bench ``model`` (``python3 -m model.bench``) simulates at the corner it is run at:
the phase generator, the four drivers, ``auxpump`` and ``ccpump`` unregulated at 20 and 60 uA
(2 us each, with a 0 V probe on each main switch), one MIM unit of each size with the divider, and
the comparator's bench. It fits the parameters above, runs the model unregulated at the row's
supply and load from 3.01 V for 10 us, and runs the whole circuit as ``benches/unreg.sp`` does. It
prints both steady VOUTs (means over ten whole clock cycles), their difference ``vout_error_mv``,
every parameter and the split below. The fit never sees the 100 uA point, so the agreement is a
prediction. Any failed simulation, fit or model run exits non-zero. One run takes 168 to 226
core-seconds.

The runs below are the ``model`` bench of the clean-clone CI run of d49dfc2, with ``ccpump`` and
``auxpump`` extracted from the drawn core and every other block schematic, at VIN 1.62 V and
100 uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - VOUT, model (V)
     - 3.04052
     - 3.01684
     - 3.01430
     - 3.06181
     - 3.05881
   * - VOUT, extracted (V)
     - 3.04010
     - 3.01627
     - 3.01434
     - 3.06118
     - 3.05923
   * - Difference (mV)
     - 0.42
     - 0.57
     - 0.04
     - 0.64
     - 0.42
   * - Output resistance (ohm)
     - 1579
     - 1767
     - 1775
     - 1415
     - 1429
   * - Recharge loop (ohm)
     - 191
     - 170
     - 275
     - 134
     - 226
   * - Transfer loop (ohm)
     - 214
     - 226
     - 253
     - 182
     - 208

The datasheet splits the loss of VOUT below 2 VIN at VIN 1.62 V and 100 uA (103 uA with the
divider) into the terms below, from the same runs. The switch term is what the loop formula adds
to the capacitors' own term, and the residual is the measured output resistance less the
formula's. The offset's effect is the comparator's systematic offset referred to VOUT, and
mismatch is not in it.

.. list-table::
   :header-rows: 1

   * - Loss (mV)
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Capacitors' output resistance
     - 169.3
     - 191.7
     - 191.1
     - 151.1
     - 150.7
   * - Switch resistance
     - 0.13
     - 0.06
     - 0.57
     - 0.04
     - 0.45
   * - Fit residual
     - -7.5
     - -9.2
     - -9.0
     - -6.4
     - -5.6
   * - Top-plate parasitics
     - 25.8
     - 27.4
     - 29.8
     - 22.9
     - 24.8
   * - Reversion
     - 0.69
     - 0.73
     - 0.92
     - 0.56
     - 0.75
   * - Other intercept loss
     - 11.0
     - 12.4
     - 12.2
     - 10.0
     - 10.0
   * - Comparator offset at the regulated level
     - -0.15
     - -0.35
     - -0.19
     - -0.13
     - 0.28

The loops settle within 5 to 8 ns in windows of 45 ns, so the pump runs deep in the slow-switching
regime and the switches cost less than 1 mV at every corner. The measured output resistance lies
4 to 5% below 1 / (2 f cfly) at every corner, and the residual carries that difference.

The rows ``model_recharge_loop`` (at most 400 ohm, the driver's 100 ohm and MNA's 300 ohm) and
``model_transfer_loop`` (at most 600 ohm, the driver's 100 ohm and MPA's 500 ohm) hold the loops to
their budgets at slow_hot, where the budgets are set. The planted fault
``tests/faults/driver_quarter.patch`` gives the drivers' output stage a quarter of its width. It was
applied by hand to a copy of the tree and the model bench run there at slow_hot: the recharge loop
read 510.0 ohm and the transfer loop 772.0 ohm, so both rows failed, while VOUT of the model and of
the transistors still agreed within 0.01 mV. The fault's ``[[fault]]`` entry in the CI run of
d49dfc2 read the same two figures.

Records
-------

``make model-records`` runs the model bench at tt into ``build/model_records`` and then
``python3 -m model.records build/model_records doc/model_records``, which writes the CSV files in
this folder with the parameters of that run (``parameters.csv``). The files here were written by
``python3 -m model.records`` from the tt run of the table above, in the clone of that CI run.
Each start-up begins with VOUT at 0 V and EN rising at 0.3 us, regulated at VIN 1.62 V and 100 uA, and its final value is the mean over the last quarter of the
run. The duty records start near the trip level and are read over whole regulation periods
(SKIP falling to SKIP falling) from 20 us to 120 us.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``startup.csv``
     - t90 and the final VOUT into 500 pF, 10 nF and 100 nF
   * - ``startup_500pf.csv``, ``startup_10000pf.csv``, ``startup_100000pf.csv``
     - VOUT and SKIP against time, at most about 1000 points each
   * - ``duty.csv``
     - transfers per half-period, CLKG edges per microsecond, ripple, mean VOUT and input current
       against the load from 0 to 100 uA, at VIN 1.8 V and 1.98 V
   * - ``parameters.csv``
     - the model's parameters for these records

Each record was checked against the transistors at one point that they can reach, at tt with the
extracted core. The transistor figures come from the benches named below in the same CI run.

.. list-table::
   :header-rows: 1

   * - Point
     - Model
     - Transistors
     - Bench
   * - t90 into 500 pF, 1.62 V, 100 uA
     - 1.82 us
     - 2.32 us
     - ``startup``
   * - CLKG edges per microsecond, 1.98 V, 10 uA
     - 0.458
     - 0.462 (4 CLKG edges from 3.41 to 9.91 us)
     - ``light``
   * - Ripple, 1.98 V, 10 uA
     - 57.0 mV
     - 49.6 mV
     - ``light``
   * - Transfers per half-period, 1.8 V, 100 uA
     - 0.291
     - 0.292 (28 CLKG edges in 4.8 us)
     - ``reg``
   * - Ripple, 1.8 V, 100 uA
     - 38.7 mV
     - 36.7 mV
     - ``reg``

The duty agrees within 1% at both points. At 1.8 V and 100 uA the model's ripple is 5% higher
than the transistors'. At 1.98 V and 10 uA it is 15% higher, because the transistors' transfer
ends in subthreshold there: MPA's drive at the end of a transfer, VOUT - VIN, is below its
threshold with its body at NW, so the plate still stands 74 to 81 mV above VOUT 45 ns after the
edge, and about 12% of the packet (read from the slope of VOUT) reaches the rail through the
frozen switch during the skip that follows. The model delivers each whole packet with the transfer loop's time constant. Before
the packets were spread over that time constant (commit d746b79 and earlier) the model moved each
packet at the edge, and its ripple was 16 to 17% higher at both points (43.1 and 57.6 mV). Its start-up
into 500 pF is 21% faster than the transistors', because it leaves out the supply ramp, the
auxiliary pump's first cycles and the start-up switches' share of the first transfers.
