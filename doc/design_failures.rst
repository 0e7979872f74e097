Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and fix. Figures are
from schematic simulations in ngspice at the corner named.

P-well lifted above VIN while both plates are high
--------------------------------------------------

The plate-side p-well switch of MNA was first gated by the other plate. While PA1 and PB1 are
both high (one dead time at each CLKG edge), that switch and the VIN-side switch conduct together
from the boosted plate to VIN. At tt, 1.8 V the well rose to 2.14 V, a forward bias of 0.34 V
against the deep n-well, and the plate lost charge to VIN.

Fix: the plate-side switch is gated from a small bootstrap of its own (an inverter on PA1, a 50 fF
MIM and a recharge NMOS), which is high exactly while PA1 is low. The worst forward bias in the
power-stage run at tt fell to 0.19 V.

Dead time too short with plain gates
------------------------------------

With the feedback taken straight from the driver outputs into the NOR and AOI gates, the dead time
was 0.31 to 0.38 ns at tt and would have fallen below 0.3 ns at the fast corners, because the
drivers' own delay is short. Fix: each feedback input passes a delay buffer with a long-channel
first stage (L = 0.7 um) and two gate capacitors. The dead time is now 0.51 to 1.73 ns over the
five corners in the nonoverlap bench.

Comparator too slow with a wide pair and mirror
-----------------------------------------------

A pair of W = 4 um and lvt loads of W = 1 um at L = 1 um gave 35 to 48 ns at 10 mV overdrive,
because the first stage's output node was too heavily loaded. Fix: pair of W = 2 um and loads of
0.42 um, the narrowest lvt device. The slowest delay is now 28.9 ns (slow_cold, falling). A
shorter lvt load (L = 0.5 um) moved the trip point 2.5 mV off balance at fast_hot, so L stays at
1 um.

Switch currents without a sign
------------------------------

The reverse-charge figure first read each switch's current from ngspice's ``[id]`` vector. For
the kit's BSIM4 NMOS this vector is positive for either direction of conduction, so the recharge
current of MNA was counted as reverse charge (103% at tt). Fix: the ``reg`` bench runs through
``measure.probe``, which finds the four main switches by their nets in the netlist under test
and puts a 0 V source in series with each outer terminal, so each current keeps its sign.

Well figure read from a forced start
------------------------------------

The ``reg``, ``unreg`` and ``idle`` benches start from an operating point with VOUT held by
``.ic``, where the PMOS well is still far below VOUT. Read over the whole run, the well figure
was 1.1 V at tt, all of it in the first 0.5 us. Fix: these three benches read the well figure
over their measurement window. The ``startup`` and ``light`` benches, which start from 0 V, read
it over the whole run.
