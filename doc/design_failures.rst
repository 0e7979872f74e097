Design failures
===============

Each entry is a failure met while the design was built, with its cause and fix. Figures are
from ``signoff sim`` runs of the bench named, at the corner named, with the circuit as it stood at
that step, on the schematic unless an entry names the extracted core. They are not rerun after
later changes.

P-well lifted above VIN while both plates are high
--------------------------------------------------

The plate-side p-well switch of MNA was first gated by the other plate. While PA1 and PB1 are
both high (one dead time at each CLKG edge), that switch and the VIN-side switch conduct together
from the boosted plate to VIN. At tt, 1.8 V the well rose to 2.14 V, a forward bias of 0.34 V
against the deep n-well, and the plate lost charge to VIN.

Fix: the plate-side switch is gated from a small bootstrap of its own (an inverter on PA1, a 50 fF
MIM and a recharge NMOS), which is high exactly while PA1 is low. The worst forward bias in the
power-stage run at tt fell to 0.19 V. The inverter later became a NOR of A1 and PA1 (see "P-well
lag behind fast plate edges").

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

Trapezoidal ringing in the switch probes
----------------------------------------

With the probes in place the reverse-charge figure still read 89.7% at tt. The probe currents
changed sign at every time point, about 0.35 mA through an MNB that was off, which is the
trapezoidal rule ringing on a loop of capacitors and ideal sources. Fix: every simulation uses
Gear integration (``method=gear`` in the configuration). The same run then read 0.76%, and a run
with a five times smaller step agreed within 0.01 points.

Skip controller bench stopped at input steps
--------------------------------------------

The first ``skipctl`` bench fed EN, REGDIS and CMP from ideal sources, and most runs stopped with
"timestep too small" at a CMP step. Fix: 100 ohm in series with each of those inputs. With 200 ps
steps a rising-edge flip-flop also changed state at a falling edge at the fast corners, which
20 ps steps removed, so that bench uses a 50 ps maximum step.

Well figure read from a forced start
------------------------------------

The ``reg``, ``unreg`` and ``idle`` benches start from an operating point with VOUT held by
``.ic``, where the PMOS well is still far below VOUT. Read over the whole run, the well figure
was 1.1 V at tt, all of it in the first 0.5 us. Fix: these three benches read the well figure
over their measurement window. The ``startup`` and ``light`` benches, which start from 0 V, read
it over the whole run.

Well junctions forward-biased at power-up
-----------------------------------------

In the ``startup`` bench (every node at 0 V, VIN ramped in 100 ns, EN 200 ns later) the first cut
showed two faults at tt, 1.62 V. The small NMOS of the auxiliary pair, the bulk doubler and the
bootstraps sat in p-wells at VIN, and while VIN ramped their n+ nodes (GA, GB, BX, BY), held low by
their capacitors, were up to 1.1 V below the well. The bulk doubler, with 0.3 pF capacitors against
a 1 pF hold capacitor, took about 500 ns to lift NW, and during that time the boosted plates stood
up to 1.2 V above it (VA over NW for 372 ns above 0.3 V).

Fix: the small NMOS have their bodies on VSS, where no junction can forward-bias as long as its n+
node stays above ground; the auxiliary pair grew from 6 to 18 um to make up for the body effect.
The bulk doubler has 1 pF capacitors, 4 um PMOS and a 0.3 pF hold capacitor, and NW now reaches
2*VIN about 150 ns after the first boost. Plates above NW by more than 0.3 V now last about 10 ns
in that run.

Still open: while EN is low after power-up, the plate on the boosted side sits about 0.45 to
0.65 V above the floating NW, and the first boost still lifts VA above NW by 0.95 V for a few
nanoseconds. The well_forward_startup row stays on the pending list.

Missed clock edges from a coarse time step
------------------------------------------

With ``.tran 1n`` and no maximum step, one mismatch sample of ``unreg`` at slow_cold lost 44 CLKG
edges in 10 us although regulation was disabled, and VOUT failed the 2 mV settling check. The same
sample with a 0.1 ns maximum step toggled at every edge and gave 3.0072 V. The skip controller's
flip-flops were stepped over, so the missed edges came from the simulator, not the circuit. A
0.25 ns maximum step gave the same figures as 0.1 ns on samples 1 to 4. Fix: the whole-circuit
benches set a 0.25 ns maximum step, and the ``unreg`` figures fail when any CLKG
half-period in the window differs from 50 ns by more than 2 ns.

P-well lag behind fast plate edges
----------------------------------

The plate edges at PA1 and PB1 take about 0.15 ns, since a plate drives only its parasitics while
both of its switches are off. The main p-well follows through its bootstrapped switch about 60 ps
late. Three sizes were tried in the ``light`` bench at tt, 1.98 V, 10 uA, reading the well figure
from the first restart:

.. list-table::
   :header-rows: 1

   * - Plate-side switch
     - VIN-side switch
     - Worst forward bias
   * - 1 um
     - 1 um
     - 382 mV
   * - 4 um
     - 1 um
     - 340 mV
   * - 4 um
     - 4 um
     - 341 mV
   * - 4 um, bootstrap from NOR(A1, PA1)
     - 1 um
     - 305 mV

The third row showed that the peak came at the rising edge, where the switch turned off only once
the bootstrap inverter had seen PA1 rise. The bootstrap is now a NOR of the plate's driver input
A1 and the plate itself. A1 leads PA1 by the driver's delay, so the switch is off before the
plate rises, and strong series PMOS turn it on as soon as PA1 starts to fall. In ``reg`` at
fast_cold the well figure fell from 337 to 207 mV. The remaining light-load peak lies at the
falling edge, and the row stays on the pending list.

P-well lag grown by the drawn core
----------------------------------

With the extracted core in place of the schematic, the ``light_trip`` bench at fast_hot (1.98 V,
10 uA, ``signoff sim --samples 0``) read 305 mV on the junction between PWA and VA at the first
restart, against 195 mV for the schematic without wire loads. The plate still fell in 0.15 ns,
and the bootstrap of the plate-side switch, a NOR of A1 and PA1, flipped only once PA1 was half
way down.

Fix: the driver's output stage has separate gate nodes. The PMOS gate is driven as before, and
the NMOS gate by a minimum PMOS, so the output falls in about 0.3 ns at ff while the rising edge
and the output resistance stay as they were. The same run read 255 mV. A pull-up of L = 0.5 um
gave 189 mV but stretched the longest dead time to 3.9 ns at slow_cold in the ``nonoverlap``
bench, over the 3 ns budget. With L = 0.15 um the longest is 2.4 ns (slow_hot), and ``reg`` at
fast_cold gave 75.8% efficiency and 109 mV on the well figure.

Reverse charge counted at the terminals
---------------------------------------

The first reverse-charge figure counted every backward sample of the switches' terminal currents,
and read 1.13% at slow_cold in ``reg``. Most of that charge was displacement current: 2 to 4 ns
after a CLKG edge VA falls at about 10 V/ns through MPA's overlap capacitance while MPA's gate
sits above VOUT, and a tail of a few uA follows as NW droops through MPA's source junction. Fix:
the figure counts a backward sample only while the switch's terminals are reversed and its gate is
on the conducting side of the terminal that is then the source. The old figure is printed beside
it as ``reverse_terminal_pct``. On the same run the channel figure is 0.029% at slow_cold.

Slips in the first drawn core
-----------------------------

The checks of ``signoff run signoff/core.toml`` found these slips while the core was drawn, each
mended in ``layout/core.tcl``:

- GA shorted to VIN in ``auxpump``, where a wire procedure drew met4 past its end points.
- Met3 pads of the cross-coupling tracks too close to the MIM bottom plates (capm.2b_a, capm.11).
  The tracks now run below the switches.
- N+ guard rings of MP5 and MPA too close (nsdm.1). MP5 moved down and the two n-wells were joined.
- Via1 without its metal1 enclosure on the generator's 0.23 um finger stripes, and the gate pads
  of the 1.8 V devices below the metal1 minimum area. Metal1 is widened under each strap, and the
  pads are covered by gate bars.
- The PMOS wells floating in LVS, because their guard ring was not tied to NW. A via from MP5's
  ring to the NW riser ties them.

Start-up pass pair gated from VIN
---------------------------------

The first start-up drive passed the gate signal of MSA and MSB through a g5v0d10v5 pass pair whose
NMOS gate sat at VIN. That NMOS cannot pass the high level, and the PMOS of the pair, with its body
at NW, barely conducts at 1.62 V, so SGA took about 13 ns to rise after A1 fell. MSA was still on
when PA1 fell and carried charge back from VOUT into VA, and at slow_cold the rail stopped at
2.70 V (``signoff sim signoff/withy_pump.toml startup --corner slow_cold --schematic`` on a working
copy, with MSA and MSB still 50 um wide). Fix: the NMOS gate is driven from HIGH_B, which sits at
NW in start-up mode, and the pair is 10 um wide. The same run then reached 90% in 2.67 us and
regulated at 2.995 V. With the switches at 24 um the clean-clone CI run of cf9383c gives 2.67 us
on the extracted core.

Start-up released at the EN edge
--------------------------------

A version of ``startup`` that turned the detector's sink off while EN was low never entered
start-up mode: DET floated up with VIN to about 1.2 V during the supply ramp, so the latch was set
at the EN edge and t90 at slow_cold stayed at 10.9 us
(``signoff sim signoff/withy_pump.toml startup --corner slow_cold``, extracted core). Fix: the sink is gated by RUN, which is
high while EN is low, so DET is held at 0 V until the latch is released.

Slips in the start-up switches' layout
--------------------------------------

``signoff run signoff/core.toml`` found two slips when MSA and MSB were first drawn, both mended in
``layout/core.tcl``:

- VOUT shorted to VA and VB, because the met3 riser from MSA's sources crossed the met3 pads of
  MPA's drain vias. The riser now meets the shared VOUT bar beyond the end of MPA.
- HV n-well spacing (nwell.8, 2 um) between MSA and MP5. MSA moved 0.6 um towards the centre.

Flip-flop state lost in simulation
----------------------------------

In the clean-clone CI run of 81df040, sample 2 of ``light_trip`` at fast_cold regulated between
2.996 and 3.114 V, but SKIP pulsed high for one CLK-high phase every 200 ns for microseconds
while CLKG stayed low and VOUT fell. Its deck, run again with the skip controller's inner nodes
saved, showed the cause: the enable flip-flop of ``skipctl`` (a kit ``dfrtp_1`` with D at VIN)
lost its stored 1 at every falling CLK edge from 0.26 us on. Its slave node fell from 1.97 V to
0.1 V in one 0.2 ns time step as the clock inverters switched, so the resets that follow it
pulsed, and the skip-state pair left its valid states. The same cell alone at the same corner
held its state in 300 of 300 seeds, and the same deck held it with a 0.02 ns step or with reltol
5e-4 or 1e-4: the loss is numerical. The kit's standard-cell netlists carry no junction areas
and no wiring, so inner nodes such as the one between the slave's clocked NMOS and its feedback
NMOS have almost no capacitance. A tighter reltol was not a fix: at 5e-4 the nominal ``unreg``
run at fast_cold dropped one CLKG edge at 2.86 us (caught by its half-period check; ``signoff sim
signoff/withy_pump.toml unreg --corner fast_cold`` on a working copy), and 1e-4 cost 60% in run
time over the first 2.5 us of the deck of sample 2. Fix: the whole-circuit fixture and the ``skipctl`` bench put 1 fF from
every node to ground (``.option cshunt``), a stand-in for the missing wiring and junctions. With
it the deck of sample 2 held its state at the default tolerances, in the same time over its first
2.5 us; over the first 3 us of sample 1 at fast_hot, from the clean-clone CI run of a9148af, it
took 14% longer.

Idle run started with an unpumped well
--------------------------------------

In the clean-clone CI run of a9148af, ``idle`` at tt read a forward bias of 302 mV (VA above NW at
the second restart, 21 us), against 162 mV in the run of 81df040. The run started from VOUT at
3.0 V with EN rising at 20 ns, before the comparator's bias had settled: the pump ran unregulated
for 0.25 us and lifted VOUT to 3.10 V, but NW, which the operating point had put at 2.70 V, reached
only 3.0 V in that burst and stayed there through 17 us of skipping. At the first restarts VA boosted above a well that had never been
pumped, a state that does not follow a real start-up. Fix: EN rises at 400 ns, once VIN, the
comparator's bias and the well holds have settled. NW then reaches 3.63 V before the first trip,
and the worst junction in the window read 165 mV at tt (``signoff sim signoff/withy_pump.toml idle
--corner tt``, 20 us, on the working copy). The same run showed what long skips do: GB droops to
2.07 V, VB and BY fall below VIN, and the first restart shares NW's charge with BY, which takes NW
from 3.62 to 3.31 V.

Repeated time stamp
-------------------

The same CI run lost ``unreg`` at slow_cold: ngspice wrote two rows at 3.61 us, closer than the
printed digits, at a CLK breakpoint, and the waveform reader stopped on "time does not
increase". The reader now keeps the later of two rows that share a time stamp and still fails on
time that runs backwards.

Well below VOUT through a long disable
--------------------------------------

While EN is low, ``startup`` held NW at VIN only while VOUT was below VIN - abs(Vtp). From a
charged rail nothing held NW at all. In a debug copy of the ``reenable`` deck at fast_cold (extracted
core, EN high from 0.4 us, low from 2.5 to 42.5 us, 45.5 us in all), the divider drew VOUT from 3.10
to 2.72 V while NW leaked from 3.4 to 2.05 V, so VOUT and VB (held at VOUT by MPB) stood above NW by
up to 0.68 V, above 0.5 V for 11.3 us. At the EN edge NW fell by a further 0.3 V, and the first boost
lifted VA and BX above NW by 1.14 V. At slow_cold the same run (0.5 ns maximum step) kept NW above
VOUT through the disable (2.95 V against 2.77 V after 40 us), and the first boost gave 0.77 V.

The ``reenable`` bench stands for this case in 3 us. Its operating point is taken with VOUT at
2.72 V and with GA, BY and BZA at the levels that the long run leaves, so that the rest of the core
starts from its leakage-settled state, and EN rises at 1 us. At fast_cold it reads 1140 mV at the
first boost, as the long run does, and 733 mV while disabled, against 676 mV (NW starts at 1.99 V
instead of 2.05 V). At the slow corners NW leaks far more slowly, so there the start stands for a
longer disable.

Tried: a selector in ``startup`` that ties NW to VOUT while EN is low and VOUT is above VIN - abs(Vtp),
where the hold to VIN is off, so there is no path from VOUT to VIN. A detector (a PMOS from VIN
gated by VOUT, against a weak sink) drives the gate of a PMOS from VOUT, and a series PMOS gated
by EN_HIGH turns the path off while EN is high. In ``reenable`` the disabled part now reads 1 to
7 mV, against 140 to 733 mV as drawn. The first boost still lifts VA above NW, and the row stays
on the pending list. The selector is not kept (see "Well selector and the unregulated bench").

Pass pair and hold-off conducting together
------------------------------------------

With the selector in place, NW still fell from 2.71 to 2.39 V within 3 ns of the EN edge in
``reenable`` at fast_cold. HIGH falls at once when START rises, but HIGH_B rises through its weak
pull-up, so the pass pair of the parked side pulled SGB to 0 V while its hold-off PMOS, gated by
HIGH_B, still held SGB at NW.

Tried: the pass pairs gated from late copies of HIGH and HIGH_B, two NW-powered inverters after
HIGH_B, so they turn on only once the hold-off PMOS is off. The fall at the EN edge was then 0.17 V,
the rest being the gate charge of the pass pairs and the level shifters. Not kept, with the
selector.

.. list-table:: ``reenable`` (``signoff sim``, extracted core), well figure in mV
   :header-rows: 1

   * - Corner
     - As drawn
     - As drawn, EN low
     - Selector
     - Selector and late pass pairs
     - EN low, both fixes
   * - tt
     - 1036
     - 411
     - 943
     - 808
     - 4
   * - slow_cold
     - 1129
     - 657
     - 935
     - 800
     - 7
   * - slow_hot
     - 856
     - 141
     - 820
     - 759
     - 1
   * - fast_cold
     - 1140
     - 733
     - 971
     - 814
     - 5
   * - fast_hot
     - 866
     - 140
     - 851
     - 810
     - 2

The worst junction is VA over NW at the first boost in every column but the EN-low ones. The other
benches, rerun with ``signoff sim`` at tt and at the corner of least margin of their rows, met every
row they met before; the ``startup`` well figure moved from 799 to 805 mV at slow_cold.

Well selector and the unregulated bench
---------------------------------------

The clean-clone CI run of 82adb13, with the selector and the late pass pairs in ``startup``, lost
``unreg`` at three corners. At fast_hot CLKG missed its edge at 2.91 us: a rerun of that deck with
the skip controller's nodes saved showed the toggle flip-flop ``xqp`` (a kit ``dfrtp_1``) holding
its 1 through a rising CLK edge with its D at 0 for 50 ns before it. The same deck with 3 fF from
every node to ground, or with reltol 5e-4, kept every edge, so the miss is numerical, like R16's
in the design review. At fast_cold and slow_cold
the forced start settled too slowly for the drift check (2.4 mV across the window): at the
operating point the selector holds NW at VOUT, and the plates VA and VB then start at 2.6 V
instead of 3.0 V, so the first transfers are small and VOUT dips to 2.97 V before it climbs with
a time constant of about 1 us. The same decks with the ``startup`` of c78b516 met their rows at all
three corners (``signoff sim`` on a copy of 82adb13). Both changes were taken out. Keeping them
needs an ``unreg`` start that no longer depends on the operating point of the plates, and the
larger shunt or the tighter tolerance checked on every bench, neither of which was made here.

Main phases held back to prime NW (not kept)
--------------------------------------------

With the selector in place, both main plates were held low while EN was low and for about 230 ns
after it rose (a 0.42/20 um PMOS charging 200 fF, gating A1 and B1 in ``nonoverlap``), while the
auxiliary pump ran alone and two PMOS from GA and GB pumped NW. NW reached 3.4 V before the first
main boost and VA stayed below NW. The ``reenable`` figure fell to 328 mV at fast_cold (the p-well
lag at the first plate fall) but read 465 mV at slow_cold and 1038 mV at fast_hot (debug decks).
With both plates low, BX and BY sit at VIN, so MP5 and MP6 of the bulk doubler both conduct. They
drain NW into VIN and charge BY up to NW after each fall of GB, and the first rise of PB1 then lifts
BY above NW by up to 1.0 V. The change also needed new ports on ``nonoverlap`` and ``startup``.

Both main plates held low while EN is low (not kept)
----------------------------------------------------

In the ``startup`` bench, A1 and B1 were gated by EN in ``nonoverlap`` so that PB1 is not parked high
during the supply ramp (debug decks). VB and BY no longer rise above NW during the ramp (619 to
below 200 mV at slow_cold), but the p-wells stand 0.59 V above the plates during the ramp, and the
first boost lifts BX above the unpumped NW by 1.13 V at slow_cold and 1.15 V at fast_cold, against
0.80 V as drawn at both corners.

Mismatch peak read from the forced start
----------------------------------------

``light_trip`` starts VOUT at 2.97 V by ``.ic``, while the auxiliary pump, NW and the plates start
from an operating point that no running pump has, so the first transfer lifts VOUT by about
0.12 V. In 14 of the 16 samples of the clean-clone CI run of c06e760, ``vout_max`` was this first
packet (3.085 to 3.088 V at 0.24 to 0.36 us, whatever the sample's offset). Reading the peak from
the first restart was not enough: in sample 8 at fast_hot (``signoff sim`` on the working copy) the
comparator released inside that first packet, at 0.31 us, and the window still held it, with a
well figure of 903 mV. Fix: ``light_trip`` reads the floor, the peak and the wells from the first
restart after 1 us. The eight samples at fast_hot then read peaks of 3.024 to 3.101 V, which rise
with the sample's offset, and wells of 240 to 267 mV.

Model ripple from packets moved at the edge
-------------------------------------------

The model moved each transfer's whole packet onto the rail at the CLKG edge, so its ripple at tt
was 43.1 mV against the transistors' 36.7 mV at 1.8 V and 100 uA, and 57.6 against 49.6 mV at
1.98 V and 10 uA (model records of the run of d746b79). In the transistors the packet reaches the
rail over about 15 ns while the load drains it. Fix: the rail receives each packet with the
transfer loop's time constant, and the packet's elastance term loses the share that the late
arrival takes from the mean, so the fitted output resistance still holds: 38.7 mV at 1.8 V and
100 uA in the clean-clone CI run of d49dfc2. At 1.98 V and 10 uA the model stays at 57.0 mV,
because there the transistors end each transfer in subthreshold and about 12% of the packet
arrives during the following skip (design-review entry R23). That tail is not modelled.

Power-up junction figures limited to the drawn core
---------------------------------------------------

The power-up junction figures in the README, the datasheet and the reason of
well_forward_startup on the pending list were stated for "the core", and they come from the
junctions that ``measure/figures.py`` lists, which are the drawn core's alone. The start-up
block also has p+ diffusions in NW: the drain at VIN of the NW hold device ``xhold_out`` (body
NW), through which NW is charged while it lags VIN, and the p+ on ``na`` and ``nb`` of the pass
devices ``xtpa`` and ``xtpb``. They forward-bias while VIN ramps. A whole-circuit run outside the
project's benches (every node at 0 V, EN tied to VIN, extracted core) put them above the row's
300 mV at fast_cold, slow_cold and tt. No bench of the project measures them, so no figure of
theirs is given here. Cause: the figures did not say which junctions they cover. Fix: the
documents name the drawn core beside the figure, and state that the start-up block's p+ in NW is
not in it and fails the row with EN tied to VIN. Not done: a bench that measures those junctions.
