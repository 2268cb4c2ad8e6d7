Design notes
============

Failures met while the first-cut circuit was built, each with its cause and
the fix. Figures are from schematic runs at tt unless a corner is named.

Well junctions of the drain switch and level shifter
----------------------------------------------------
The g5v0d10v5 nFETs of the drain switch and level shifter sit in an isolated
p-well (vneg) inside a deep n-well (vdd). The first cut carried the kit's
diodes for both junctions, saw microamps flow into vneg with every device
off, and removed them. Two causes were at work. Without area and perimeter
the kit's diodes default to an area of 1e12 um2, a square metre, which leaks
milliamps at 85 C and 4.48 V. With the area and perimeter given as they would
be drawn (48 and 60 um2 of p-well, 80 and 96 um2 of deep n-well), the deep
n-well to substrate diode (ps2dn) behaves, but the p-well to deep n-well diode
(pw2dn) still put 9.9 uA into vneg at ff_hot while vdd's current did not move
(``signoff sim signoff/alyinject.toml powerdown --corner ff_hot``). That
current breaks Kirchhoff's law, so it is rounding error. The pw2dn model has
a series resistance of 900e-12 Ohm for each um2, so its branch conductance is
near 1e10 S, and a node voltage that has converged within reltol carries
microamps through it. A copy of the model with rs = 0 gave 0.54 nA into vneg
on the same deck, against 0.53 nA with no diode. The kit ships the same
junction without the resistance
(``sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor``), and both blocks
now use it with the drawn area and perimeter. spice/well_junction.spice sets
its two corner multipliers, which the combined models leave undefined, to
the typical values. The power-down current at ff_hot is then 204 nA on the
schematic, the same as without the junctions.

Injection at zero drain voltage
-------------------------------
The injection law as fitted, beta I_s^alpha exp(V_sd/V_inj), is not zero at
V_sd = 0. With the gate's retention path at 1e15 Ohm, 30 fA of false injection
at the operating point moved the floating gate by 30 V. The model now uses
exp(V_sd/V_inj) - 1, which changes the current by under 1e-5 at injection
bias and clears it where the drain and source are equal.

Drain-induced shift of the readback
-----------------------------------
With the injection transistor at its minimum size (1 x 0.5 um), parking the
drain moved V_cg down by 80 mV, because the gate voltage that carries iprog
changes that much between V_sd = 2.95 V and 0.45 V. At 2 x 1 um the device
alone shifts by 16 mV at tt with about the same gm/I (12 per volt at 1 uA), so
the cell uses that size. The program bench now reads a readback offset of
-16.5 to -23.4 mV over the corners, the drain's coupling to the gate included.

One analysis for each ngspice process with d_cosim
--------------------------------------------------
A second analysis in the same ngspice process (an ``op`` before the ``tran``,
or ``reset`` and a second ``tran``) leaves d_cosim with no co-simulator ports,
and the Verilog stops. So the program bench can't find each cell's starting
charge in a first run. It stops the one transient 0.6 us after each arm,
reads the gate voltage that the loop holds, sets the stored charge so that
V_cg sits 40 mV below target by lowering the retention resistance for 1 us,
and resumes. ``stop`` and ``resume`` keep the co-simulation running.

Sequencer and d_cosim traps
---------------------------
``adc_bridge`` gives an unknown value between in_low and in_high, and Icarus
took 0 to x and x to 1 as two rising clock edges, so the sequencer ran at
twice the clock rate. The bridges now have one threshold at vdd/2. d_cosim
holds every output at 0 until Icarus first runs, which would leave pd low at
the operating point, so pd leaves the cosim top inverted and its bridge swaps
the levels. ``cell`` is a Verilog keyword, and the address is named
``address``.

OTA input pair
--------------
An lvt input pair needs L of 0.35 um or more, and at that length it met only
22 MHz into 2 pF at ff_hot and 85 C with 13 to 15 fF on inn. A standard pFET
at L = 0.18 um gives 31 MHz there with 9 fF on inn. At L = 0.15 um the pair's
own output conductance took a quarter of the signal current at the folding
node. The folding nodes first sat at 0.15 V and lost a third of the signal
current, so the cascode bias was raised to put them near 0.24 V. The vbp2
sink, first gated from vbn2, went into triode at ss_cold and now has its own
low-overdrive diode. The power-down inverter's pFET leaked 52 nA at ff_hot at
L = 0.15 um and is now 1 um long.

Bias leakage and mirror ratios
------------------------------
The first bias drew 53 nA in power-down at ff_hot, because its power-down
inverter used a minimum-length pFET, which leaks about 53 nA for each um of
width there. Every switch and inverter in the bias now has L of 0.5 um or
more, and the leakage is 0.1 nA (bias_start at ff_hot). The mirrors first
copied about 25 % high, because one wide PMOS falls in another model bin than
the narrow unit it copies. Every mirror is now built from equal unit devices,
drawn as separate instances.

Comparator offset and delay
---------------------------
A plain output inverter gave -0.07, -0.34 and +0.63 mV of systematic offset at
tt, ss_cold and ff_hot, because its threshold does not follow the balance
point of the second stage. The output stage is now one mirror unit over a
pull-down at the same current density, so it switches exactly at that balance
point, and the trip point stays within 40 uV. With a 5 uA first stage the
delay was 90 to 148 ns. The second stage's output current coupled back through
the second pair's gate-drain capacitance into the 220 kOhm loads. The first
stage now runs at 20 uA with 54 kOhm loads, for the same gain, and the delay
is 52 to 64 ns (comparator_tran). The random offset was estimated at 0.89 mV
with small second-stage devices, so the pair grew to 200 um2 a side and the
loads and second stage were widened. ``signoff sim ... comparator_tran
--samples 20`` at tt then gave a sigma of 0.68 mV.

Comparator headroom at ss_cold
------------------------------
Fed from the bias block, the comparator gets 3.66 uA at ss_cold instead of
5 uA. The first-stage drop then shrinks while the PMOS mirror's Vsg grows at
-20 C, so the second pair left saturation. Its trip point moved by -0.45 mV
and it switched 155 ns before the crossing. Short, wide mirror units lower the
Vsg and fix it.

OTA on its own bias source
--------------------------
Signed off alone, the OTA runs on a 7 uA sink with 3 MOhm beside it (the
output resistance of the bias block's two units), which is the low end of
what the bias gives, and inp sees vsref through 92 kOhm, the divider's own
resistance. On that bench the first cut met 25 MHz at -20 C but gave only
24.1 to 24.4 MHz at 85 C at every corner (``signoff sim signoff/ota.toml
ota_ac --schematic --at temp=85``). The tail mirror went from 10:1 to 14:1,
and the folding sinks, cascodes and load sources grew 1.5 times by fingers,
so their current density and headroom stay where they were. The gain at
cgbus = 1.30 V and 1.62 V is 62.1 dB (ota_dc at ss_cold), the loop's phase
margin fell from about 73 to 69 degrees on the schematic, and the OTA draws
about 188 uA at tt from the bias block's 10 uA.

Resistors written as drawn
--------------------------
Each res_high_po instance carries its own heads and 0.25 um of extra length,
so a resistor drawn as several strips is written as several instances and
the lengths are set for that. The bias's core resistor is two strips of
7.765 um, and its vsref divider is 7 strips of 12.745 um over 15 of 12.765 um
(w = 0.35). Its outputs stay within 0.2 % of the first cut at every corner
(bias_start). Each comparator load is four strips of 27.415 um (w = 0.69),
53.75 kOhm as before, and the comparator's figures moved by under 0.1 ns.

Bias start-up on the drawn layout
---------------------------------
On the first layout the bias's ota_ibias overshot to 36.8 uA at tt after
release, against 13.7 uA on the schematic. Zeroing the 2 fF between kick and
pd_b in the extracted netlist cut the peak to 22 uA, and zeroing all of
kick's wiring brought it to 13.4 uA, so kick's wiring is the cause. kick now
runs as one straight riser from XS3 to XS4, and its wiring fell from 5.3 to
3.0 fF. The peak is still 29 uA at tt (20.6 uA at ss_cold, 39.5 uA at ff_hot),
most of it from the 15 um crossing from the n-well to the NMOS, and the
current settles within 5 % by 0.19 us. bias_start_us reads the first
crossing of 95 %, so it does not see the overshoot. The start-up row holds
with a wide margin, so the circuit was left as it is.

Comparator delay on the drawn layout
------------------------------------
Extraction slowed the comparator from 56 to 75 ns at tt (52 to 69 ns at
ss_cold, 64 to 85 ns at ff_hot, ``signoff sim signoff/comparator.toml
comparator_tran``). Deleting groups of extracted capacitors from a copy of
the tt netlist showed where it comes from: without the first-stage drains'
wiring it was 72 ns, without that of second, mirror and out 55 ns, and
without the 0.9 fF from out to second alone 68 ns, because the output stage
multiplies it. Moving the pd track between second and out took that to
0.79 fF and about 0.5 ns. Our guess, not checked, is that the rest sits
inside the drawn devices, where contacts and straps run beside the gates.
The delay stays inside the 100 ns (tt) and 150 ns (worst corner) of the
stop-error budget. The offset sigma over 20 samples at tt is 0.79 mV on the
extracted layout against 0.71 mV on the schematic, a gap within the spread
of a 20-sample sigma.

The program bench's second write
--------------------------------
The second write started at 42.5 us, which left the first write about 36 us
after its preset, enough down to a ramp of 1.12 V/ms. The slowest corner
ramps at 1.31 V/ms, so the margin was only 15 %, and a bias that lost 15 to
19 % of its current to resistor heads would have missed the second start
altogether. The second write now starts at 52.5 us and the reads end at
100 us, so each write has about 40 us, 1.3 times what 40 mV takes at
1.31 V/ms. The program run at ss_cold then took 196 s of CPU, its deck from
the CI run of commit 722db99 run again under /usr/bin/time.

Probes inside drawn blocks
--------------------------
The wake bench read the OTA's bias current as the drain current of a device
inside the OTA. The extracted netlist is flat and renumbered, so that probe
can't reach it. The bench is now built from the blocks, as loop_ac is, and
reads the current through a 0 V source in the wire from the bias block to
the OTA. That current also charges the OTA's mirror gates, so it reaches
95 % sooner than the diode's own drain current: 0.028 us against 0.100 us at
tt and 0.039 against 0.146 us at ss_cold, both read in one schematic run of
the wake bench with the old probe added. Either is far inside the 2 us
limit, and the wake figure still waits for cgbus to settle within 1 mV.

Layout traps
------------
Three faults of the first device functions showed up in the blocks' DRC
runs, and each is now fixed in layout/devices.py. Contact centres were
snapped one by one, so where a span's midpoint fell on half a grid step two
neighbours came out 0.165 um apart (licon.2, ct.2). Centres are now counted
in grid steps. Resistor strips placed at their own pitch left 0.26 um
between their p implants (psdm.1), so a strip's psdm and rpm now reach half
the gap. The end contacts of a tap ring's long sides could sit 0.105 um from
the corner, where Magic's rule wants 0.12 um (licon.7), and now keep that
distance. Within the blocks, MOSFET cells closer than about 0.63 um need one
implant box over both (nsdm.1, psdm.1), and poly, met1 and met2 notches were
moved apart by hand.

Crossed corners
---------------
The locked corners pair slow silicon with cold and the low supply, and fast
with hot and the high supply. Each block's shortest bench is also run at the
crossings that the specification's ranges allow, outside CI
(``make crossings``, sweeps/crossings.toml). The table gives the six drawn
leaves with five compensation units (commit e9c8fb2). The phase margin is the
lower of -20 C and 85 C, the comparator delay is the worst of both targets,
and the stop error the worst of both writes. Nothing stopped working, every
run wrote both cells with done and no timeout, and no figure missed its row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - OTA ugb (MHz)
     - Loop margin (deg)
     - Wake (us)
     - Comparator delay (ns)
     - Power-down (nA)
     - Stop error (mV)
     - Ramp (V/ms)
     - Level shifter / drain switch (ns)
     - Gate share
   * - ss, 1.62 V, 85 C, R and C high
     - 30.9
     - 63.6
     - 0.77
     - 85
     - 3.6
     - 0.15
     - 1.66
     - 1.17 / 1.05
     - 0.961
   * - ff, 1.62 V, 85 C, R and C low
     - 29.9
     - 65.3
     - 0.75
     - 85
     - 102
     - 0.20
     - 3.05
     - 0.82 / 0.89
     - 0.950
   * - ff, 1.98 V, -20 C, R and C low
     - 37.9
     - 65.0
     - 1.05
     - 67
     - 2.0
     - 0.14
     - 2.34
     - 0.47 / 0.81
     - 0.951
   * - ss, 1.62 V, -20 C, R and C low
     - 36.7
     - 57.9
     - 0.37
     - 56
     - 0.7
     - 0.17
     - 2.80
     - 1.37 / 0.96
     - 0.951
   * - ff, 1.98 V, 85 C, R and C high
     - 31.3
     - 68.6
     - 1.12
     - 84
     - 203
     - 0.13
     - 1.37
     - 0.47 / 0.88
     - 0.960

The closest case is the loop's phase margin at ss with low capacitors, 57.9
degrees at -20 C, where the compensation capacitor is at its smallest and
the crossover rises to 13.2 MHz. With four compensation units, the same
crossings on the six drawn leaves (commit d4084bf) gave 53.0 degrees there,
below the 55 degree row, at a crossover of 15.4 MHz: the drawn cells' srcbus
lowers the source-node pole (see The source node of the drawn cell). The
other crossings then gave 59.2 to 65.2 degrees. Lowering the column's 10 fF
srcbus estimate to 5 fF and to nothing gave 54.3 and 55.6 degrees at that
crossing, about 0.25 degrees a femtofarad, so no cut in C_s that the layout
can make leaves room. A fifth unit of 1.27 pF brings the crossover down by
about 15 % at every corner. The locked corners then measure 63.6 to 66.3 degrees
(``signoff sim signoff/alyinject.toml loop_ac``), and the wake, which
charges the larger cgbus, stays at or under 1.12 us. On the first cut, with
the cells, level shifter and drain switch still schematics, the lowest
crossing margin was 62.5 degrees, at the same corner.

The loop bench's operating point had the stop latch set
-------------------------------------------------------
loop_ac broke the loop at the OTA with inj_en high and the latch's comp
input low. With inj_en high the set-dominant latch holds either state, and
the operating point, which ngspice reaches only by source stepping, left it
set: the drain sat at 4.8 mV (parked) instead of on vneg, with the latch's q
at 1.8 V. This showed up when the model bench's first stop-path run, built on
loop_ac's circuit, measured 30 fA of injection at tt. A ``.nodeset`` of the
latch did not help (qb settled at 0.89 V, the latch's balance point). So the
loop was measured with Minj at V_sd = 0.45 V instead of 2.95 V. loop_ac now
drives the drain switch from bench sources, prints the drain voltage
(-2.50 V), and leaves the level shifter out, as it is not in the loop. At
tt the phase margin went from 66.7 and 67.8 to 67.5 and 68.8 degrees at -20
and 85 C, and the crossover from 13.7 and 13.4 to 13.9 and 13.7 MHz
(``signoff sim signoff/alyinject.toml loop_ac --corner tt``, against the CI
run of commit 722db99). The crossed-corner margins above were run again
after this fix.

Model bench traps
-----------------
The model's decks run on the netlists that signoff hands a command bench, and
met four ngspice traps, each shown by a run of the tt model bench.

- A noise analysis stopped with "Too many iterations without convergence"
  while ``op`` and ``ac`` on the same circuit converged. Giving the noise
  input source an AC value (``alter vtarg ac = 1``) cured it.
- A fine DC sweep to find the comparator's trip point needed gmin stepping at
  every point, about 0.12 s each, so 2000 points took four minutes. The trip
  point is now found by halving a 4 mV bracket, 27 operating points in all.
- ``$&vector`` keeps about six digits, so a trip point near 1.2 V was only
  known to 10 uV and the operating point fell off the comparator's 40 uV
  linear range. The search moves cgbus through a separate offset source,
  whose small values keep their digits.
- After each analysis a vector of the previous plot is out of reach, so
  values that later analyses need are kept in ``set`` variables. In the
  control language ``<`` and ``>`` redirect, so comparisons use ``lt`` and
  ``gt``.

On the netlist of the planted comparator fault (a load link drawn to the
wrong strip, about 31 mV of offset) the model bench met two more faults of
its own, both from a run of it at tt on a patched copy. The comparator's
output gave a short glitch as it powered up with its input 27 mV above
target, which the slow ramp read as the trip (+26.6 mV, with negative
delays). Each ramp now reads comp's events only after the ramp starts at
2 us, and fails if comp is high then. And moving cgbus to each target by
shifting the stored charge did not settle: successive operating points put
cgbus at 0.885 and 0.915 V in turn, and once at the OTA's rail, because the
unselected cells' floating gates leave the matrix ill-conditioned. The loop
noise run then kept loop_ac's stored charge (cgbus at 1.07, 0.97 and 1.18 V
at tt, ss_cold and ff_hot), since the noise moved by about 2 % over the
target range at tt (261 against 256 uV at 0.9 and 1.2 V in the first tt
run). It now runs at both targets (The loop at the bottom of a write).

The stop path's charge
----------------------
The stop-path run steps comp at the level shifter's input while cell 2
injects, and counts the charge that arrives after the step as time at the
steady rate. At tt it is 2.1 ns, so the latch, level shifter, drain switch
and park take a small part of the 50 ns in the budget. The charge added in
the last 50 ns of the run is 0.1 % of it, so the count is complete.

Sequencer written flag and the wake pulse
-----------------------------------------
A write that ended in a timeout left the cell's written flag clear, so a
cell that had injected for 6.55 ms was taken again without rewrite. The
timeout now sets the flag as done and at_target do. While inj_en is low the
stop latch passes comp straight to ``stopped``, and comp pulses for about
5 ns about 0.64 us after pd falls, as cgbus rises. The testbench's analog
model now does the same, and a pulse that covered one of the last two wake
edges was carried by the two-flop synchroniser into the first injection
cycles and gave at_target with nothing written (the new testbench against
the old RTL: 4 failures in the sweep of the pulse over the 22 wake edges,
at edges 21 and 22). The synchroniser is now held clear while inj_en is low,
so it starts clean at arm. The latency from a stop to the state machine (the
next edge plus two) and the 5-cycle at_target window are unchanged.

The model bench's own program run
---------------------------------
The model bench runs the program deck itself, on the same netlists, and at
first its stop errors at ss_cold differed from the program bench's by up to
0.02 mV (+0.085 and +0.076 mV against +0.069 and +0.095 mV), while tt and
ff_hot agreed to every printed digit. Running the program bench's own deck
from the CI run of commit bb1e154 with the model bench's ``.spiceinit`` gave
the model bench's values, and adding ``set ng_nomodcheck``, which signoff
sets for its own runs, gave the program bench's exactly. The model bench now
sets it too. So the stop error at ss_cold carries about 0.02 mV of numerical
spread between two equally valid simulator settings, far below the limits.

The charge overlay against the first cut
----------------------------------------
The floating gate's charge left the cell's netlist for a bench overlay
(va/fgcharge.va, placed by benches/overlay.spice), so that spice/ holds kit
devices only. The cell gained a 100 ohm local-interconnect probe between
Minj's source and its well, across which the overlay's 10 mohm sense reads
the channel current, and took its select inverter from the column. Before
Mtun or anything else changed, ``signoff run signoff/alyinject.toml`` on the
overlay (commit 01029a2) was compared with the same run on commit b065cbf.
The 0.9 V write, wake and power-down figures agreed within 0.003 mV, 1 ns
and 0.1 nA, and the loop's phase margin at -20 C to 0.001 degree. The 1.2 V
write's signed stop error moved by +0.011 mV at tt, -0.021 mV at ss_cold and
-0.020 mV at ff_hot, and the same write at 5 V/ms at tt by +0.020 mV. The
worst-of-both stop error moved by +0.0003, -0.0209 and -0.0203 mV. The
loop's phase margin at 85 C moved by -0.40 degree at ss_cold and -0.37
degree at ff_hot, and not at tt. Our guess for that is the unselected
cells' operating point, whose gates the 1e15 ohm retention path held
loosely (next note); loop_ac now holds them at 1 Gohm. The model bench
failed at ss_cold in the run of b065cbf and at tt in the run of 01029a2 (both
below), so its figures compare at ff_hot only: agreement 0.0626 and
0.0602 mV, predicted stop error 0.2326 and 0.2331 mV. The circuit is the same, and the move is the trip of the second
write shifting by about 15 ns in time, so we take it for the simulator's
step sequence, which an added node changes. The two runs' program decks at
ss_cold, rerun by hand with reltol tightened from 1e-4 to 1e-5, gave +0.0848
and +0.0947 mV on both commits, equal within 5 uV, so the spread is the
simulator's. The same 0.02 mV spread between equally valid simulator
settings was seen before in the model bench's own program run.

Operating points with the 10 mohm sense
---------------------------------------
The model bench's closed-loop noise run failed its operating point at tt on
the overlay (gmin and source stepping failed, "Transient op failed", commit
01029a2 in a full ``signoff run``). The same deck converged with the
overlay's sense at 1 ohm, and with the unselected cells' retention paths at
1 Gohm. With the shared drain on vneg, every unselected cell has 2.5 V
across its injection junction, and any small voltage across a 10 mohm
conductance reads as a large channel current whose injection the 1e15 ohm
retention path can't return, so the gates' rows of the matrix are near
singular. Once Mtun was in, the power-down bench's operating point failed
the same way at ff_hot (commit 09c0a11 in a full ``signoff run``). The
sense, which must stay at 10 mohm, is now written in voltage form (see the
note on mismatch samples below), and the power-down deck of that run then
converged (202.7 nA, as before). loop_ac, the loop noise run and the erase
bench set the unselected or all retention paths to 1 Gohm for their
operating points. No gate moves, because no DC current flows into those
gates.

We also tried the retention path at 1 Gohm inside the overlay whenever the
simulation time is zero, which covered every operating point at once. With
it, two and then one of the 20 mismatch samples of the program bench stopped
at the comparator's trip in CI (commits 129fec7 and cb0738d), and each of
those three samples ran to the end without it. The cause is not shown. Our
guess is that the model reads the simulation time in some transient
evaluations as zero. The overlay no longer reads the time. A trial version
that computed the retention conductance as 1/rleak ahead of its use ignored
``alter rleak``, so the erase bench's presets at ss_cold left cgbus near
0.54 V instead of moving it to the target. Our explanation is that the
compiler evaluates such a term once for each instance; the division stays
inline in the contribution.

Erase bench timesteps
---------------------
ngspice never steps past the tran step, and the erase must cover 1 s. One
transient at ``tran 1m`` stopped with "Timestep too small" at 11.15 us at
ss_cold, in the wake before the second write (``signoff sim
signoff/alyinject.toml erase --corner ss_cold``), and at ``tran 100u`` it
passed the writes and stopped at the wake after the erase (at 1.0001 s). The
bench now runs three transients: the writes and first readbacks at 50 ns,
the erase asleep at 1 ms, and the second readbacks at 50 ns. Between phases
each cell's retention path is set to the V(fg, cg) the phase before ended on,
with the macro asleep at both ends, so the charge carries over exactly. At
tt and ff_hot the three-phase bench gave the one-transient bench's erase
time to 0.01 %. The third phase's operating point then failed at ss_cold
with the erased gates, for the same reason as the loop noise run above, so
each phase's operating point takes the retention paths at 1 Gohm, and the
first nanosecond restores 1e15 ohm.

The model bench's program run at ss_cold
----------------------------------------
In the ``signoff run`` of commit b065cbf made to compare with the overlay,
the model bench failed at ss_cold: its own program run stopped at the first
preset with "Too many iterations without convergence" where the deck pauses
(3.35 us), and after that the sequencer's outputs stayed low, so the run
found no write. The program bench's deck, in the same run, passed. A full
rerun of the failing deck repeated it, and reruns cut at 2 us, before the
pause, selected the cell normally. The same message appears without harm in
other runs (at ss_cold and ff_hot in the overlay's run, at tt and ss_cold in
the CI run of 3ec820d). The cause is not shown. Our guess is the co-simulation losing its ports when
the paused analysis is marked as failed, as it does after a second analysis.
The model bench fails loudly when this happens, and no figure is taken from
such a run.

The erase model's first runs
----------------------------
The first model bench run with the erase at tt exited with an import error:
``signoff sim`` run from a shell finds a python3 without scipy, so
model/erase.py integrates with numpy alone (a 32-point Gauss-Legendre sum,
checked against a 64-point one and, in the unit tests, against scipy's
``solve_ivp``). At ss_cold, while the erase bench still ran as one
transient, its "Timestep too small" came back to the model bench as "vtun
never rises", because model/spice.py matched that message case by case and
ngspice exits 0 after it. It now fails the run on the message itself.

The erase model's gate capacitance
----------------------------------
The erase model first took C_T at erase bias from an AC probe of the cell,
which read 407 fF at 10 MHz and 413 fF at 10 kHz at tt, against 417.2 fF from
a charge step in the same circuit and 417.5 fF from the erase bench's gate
voltage against its charge monitor. With the AC value the model ran 1.25 %
off the bench. The model's block run now pushes the erase's own charge onto
the gate at 10 V and reads the step. Why the AC probe reads low is a guess:
the retention path, made stiff for the operating point, in series with the
select switches.

The target at the trip
----------------------
The first ``make erase-write`` at tt printed a stop error of +0.327 mV for
the write after the erase, against +0.146 mV for the program bench's 1.2 V
write. Its trace of vtarg showed the cause: the measurement read the target
at the trip, where the comparator's switching kicks vtarg down by up to
0.3 mV through its 1 kohm source for a few tens of ns, and that trip landed
in the dip (1.19982 V). The target is now read 0.3 us before the trip, where
V_cg is read, and the same run measures +0.147 mV (+0.149 mV at commit
3ec820d). The program bench's trips
had landed before the dip, so their targets read within 5 uV of the source.

Mismatch samples that stopped at the trip
-----------------------------------------
In the CI run of commit 129fec7, two of the 20 mismatch samples of the
program bench at tt stopped with "Timestep too small": sample 11 at
23.2 us and sample 8 at 76.9 us, each just as its comparator began to trip.
Sample 8's deck, rerun by hand, stopped at the same instant, and ran to the
end with the overlay's sense at 1 ohm (the retention path then also read
the simulation time, see above). Our explanation, not shown by a run, is
that a 10 mohm conductance turned every volt across the sense into 100 A of
channel current, so the injection pulled on the floating gate with about
0.1 S against the gate's 0.4 pF, and Newton's iterations at the trip failed
to settle. The sense is
now written in voltage form, V = rsense I, so its current is an unknown of
its own and injection depends on it with a gain near 1e-3. It still takes
all but 1e-4 of the channel current. Both samples then ran to the end
(+0.894 and +0.485 mV for the 0.9 V write, against +0.882 mV for sample 8
with the 1 ohm sense, whose 1 % share slows its ramp by 1 %).

Well junctions of the drawn stop path
-------------------------------------
The level shifter's and drain switch's netlists carried the kit's p-well to
deep n-well and deep n-well to substrate diodes. Magic does not extract
these parasitic devices, so a drawn block that keeps them fails LVS: with
the two diodes put back into the drawn drain switch's netlist,
``signoff run signoff/drain_switch.toml --only lvs`` reported one pw2dn and
one ps2dn in the schematic and none in the layout. Both pairs now stand one
level up, beside each instance (subcircuits level_shifter_wells and
drain_switch_wells in spice/well_junction.spice, placed in spice/alyinject.spice
and in every bench that places the blocks), with the drawn area and
perimeter: 27.72 um2 and 21.32 um of isolated p-well and 53.92 um2 and
29.56 um of deep n-well in the level shifter, 20.44 um2 and 19.68 um and
68.06 um2 and 33.1 um in the drain switch. The cell's estimated 8 fF of
n-well capacitance went too, because Magic extracts a well's area
capacitance and an ideal capacitor fails LVS.

Junction sizes of the drawn leaves
----------------------------------
LVS compares W and L but not the junction areas and perimeters, so a netlist
can match its layout and still simulate other junctions than it has. The
extraction of the drawn drain switch showed pd = 4.58 um for its 2 um wide
thick pFETs, where the netlist had 5.16 um, the figure for a 0.58 um strip;
the netlist now has the drawn values. The cell's cgbus pFET is drawn as four
1 um fingers to keep the switch row 1 um tall, so its netlist line gives
cgbus three strips and cg two.

DRC of the drawn stop path and cell
-----------------------------------
The first DRC run of the level shifter found 15 met1 spacings under 0.14 um
in Magic's rules (met1.2) and 3 in KLayout's deck (m1.2), all same-net
notches: the vdd pin's via pad sat 0.11 um from a source strap, and a gate
riser narrower than its via pad left a 0.01 um step under the pFET gate
strap. The pad now sits on the strap and every gate riser is as wide as its
pad. The first DRC run of the cell found separate implant boxes of
neighbouring switch devices 0.35 um apart (nsdm.1 and psdm.1 want 0.38 um),
the trap the core met before, and one implant box now covers each half of
the switch row. The drain switch was clean at its first run.

The source node of the drawn cell
---------------------------------
The first whole run on the six drawn leaves (``signoff run
signoff/alyinject.toml`` at commit 4349897) gave a loop phase margin of
56.7 to 60.2 degrees, where the same run with the cell, level shifter and
drain switch as schematics had given 68.7 to 71.6 degrees. The cell's
extraction showed the cause: each cell carries its 15.5 um piece of srcbus
on met1, 0.2 um from vcg_read and 0.25 um from the vss rail, and Magic put
5.0 fF on it, so the eight cells added 40 fF to the loop's source node,
whose pole sits near 3 times the crossover. srcbus now runs 0.14 um wide
with 0.7 um of space on either side, which lifts every row above it by
0.8 um (the cell grows from 262 to 274 um2). That leaves 3.6 fF a cell, and
the margin at ss_cold and -20 C rose from 56.7 to 59.2 degrees (``signoff
sim signoff/alyinject.toml loop_ac --corner ss_cold``). A trial bench that
drives srcbus of the column alone at 1 MHz, cell 2 selected at write bias,
then read 21 fF with schematic cells and 55 fF with the drawn ones, both
with the column's 10 fF wire estimate, at tt. About 1.4 fF a cell is the wire's own
capacitance to the substrate, so a wire on met1 under the control-gate
plate can't give much less. The column's wire estimates (cgbus 150 fF,
srcbus 10 fF, drn 100 fF) now count the buses that the drawn cells already
carry, so every loop figure on six drawn leaves is about 2 degrees
pessimistic until the column is drawn and its estimates go.

Operating points at ss_cold on the drawn cell
---------------------------------------------
The same first run failed the program, wake and model benches at ss_cold:
the operating point stopped with "singular matrix: check nodes qmon4 and
ncharge5#flow(sense)", gmin and source stepping failed, and the transient
operating point ended "timestep too small". The wake deck of that run,
reduced to its operating point, failed the same way, and converged at
once with every cell's retention path at 1 Gohm instead of 1e15 ohm. Each
floating gate's only DC path is that retention path, so the gates' rows of
the matrix are near singular. Why the drawn cell tipped it over at ss_cold
alone was not shown; our guess is the extraction's other ordering of the
matrix, since the drawn cell after the srcbus change above converged at
ss_cold without the change below. The erase bench had met the same failure
and already took its operating points at 1 Gohm. The program, wake and
read-curve benches now do the same: the retention paths are 1 Gohm for the
operating point and return to 1e15 ohm after the first nanosecond
(benches/retention_hold.spice and retention_release.spice). No gate carries
any other DC current, so the operating point itself does not change.

The model's coupling on the drawn cell
--------------------------------------
The model took C_cg from the MIM device of the cell's netlist, simulated
alone. On the drawn cell that misses the wiring between the control gate
and the floating gate, which the extraction puts at about 19 fF beside the
MIM's 400 fF. The model bench of the first full run on six drawn leaves
(commit 5d3cf0c) then predicted a ramp of 2.01 V/ms at tt where the program
bench ramped at 1.92 V/ms, and an erase time 7.5 % under the erase bench's
(6.6 % at ss_cold, 8.6 % at ff_hot), where it had been within 0.5 % on
schematic cells. The model's cell run now measures the coupling on the cell
itself, as the current into the floating gate held at AC ground. A first
version referred that current to cgbus and read 444 fF at ss_cold, less
than the MIM alone (453 fF), and the erase time there 9.3 % under the
bench's (CI run of commit a25c850). A trial deck showed why: with the gate
held at AC ground the control gate hangs its whole C_cg on the select
switch, and at ss_cold it follows cgbus's step only to 0.94 at 10 MHz (0.92
on the schematic cell). Both the coupling and the share are now referred to
the control gate itself, and the model reads 419, 471 and 370 fF at tt,
ss_cold and ff_hot. Its ramp at tt is then 1.921 V/ms against the program
bench's 1.921 V/ms, and its erase time lands 0.35, 0.27 and 0.45 % under the
bench's, as it did on schematic cells (``signoff sim
signoff/alyinject.toml model`` at each corner). In a write the switch sees
only C_cg (1 - C_cg / C_T) and the wiring of cg, so the loop is not slowed
by it.

The drawn column
----------------
The first draw of the column failed DRC on one shape (``signoff run
signoff/column.toml --only drc,lvs``, before commit f6c53d0): the met3
landing of the via3 that takes cgbus up to the compensation's top plates
was 0.4 um square, 0.16 um2, under the 0.24 um2 of met3.6 (one error in
KLayout's deck, three in Magic's). The landing is now 0.5 um square. LVS
matched at the first run.

The drawn column then missed its source-node row. At commit f6c53d0 it read
44.96, 44.82 and 44.52 fF at tt, ss_cold and ff_hot against 40 fF
(``signoff sim signoff/column.toml column_ac`` at each corner). Its
extraction put 28.5 fF of wiring on srcbus, 3.56 fF for each cell: 1.40 fF
to vss, 0.78 fF to vcg_read, 0.71 fF to cg (the MIM's met3 plate ran over
the bus), 0.26 fF to sel, 0.22 fF to src and 0.13 fF to vdd. The rest was
the eight source switches, the selected cell's Minj and its n-well, and
that cell's src wiring. Wider space round the bus did not help: with 1.1
and 1.6 um to its neighbours instead of 0.7 um, the cell alone carried 3.45
and 3.50 fF (``signoff extract signoff/fgcell.toml fgcell``), because the
fringe that left the neighbours went to the plate and the substrate. Two
changes did. Msrc went from 1 to 0.42 um, which alone gave 38.18 fF at tt.
The MIM and its plate were lifted off the bus, so that the plate's lower
edge passes 0.68 um above srcbus, and lifts of 1.0, 1.5 and 2.0 um then gave
37.33, 35.91 and 34.82 fF at tt. We took 2.0 um. The cell's srcbus wiring
is now 2.91 fF, of which 0.24 fF goes to cg, and at commit d646c88 the
column reads 34.81, 33.76 and 34.89 fF (``signoff run
signoff/column.toml``, extracted layout), 5.1 fF under the row at its worst
corner. The cell grows from 17.7 to 19.7 um tall (274.35 to 305.35 um2) and
the column is 131.28 by 46.24 um (6070 um2). The narrow Msrc drops 3.7 mV
at tt, 7.3 mV at ss_cold and 2.8 mV at ff_hot with 1 uA through it, read
from trial copies of the column_ac deck, and that drop stays inside the
loop. The cell's gate share moved from 0.9563, 0.9614 and 0.9501 to
0.9562, 0.9615 and 0.9499 (``signoff run signoff/fgcell.toml``).

The lift first failed DRC in the cell: the cg via2s moved up among the via1
pads that take the switch sources onto cgbus and vcg_read, and their 0.37 um
met2 pads sat 0.125 um from them (six m2.2 errors in KLayout's deck, 28
met2.2 in Magic's). The cg via2 pads are now 0.28 um across, with 0.04 um of
met2 beside the cut and 0.085 um above and below it, as both decks allow.

column_ac now names the cells' nets as the drawn column's extraction does
(xcolumn.xcell2_fg), so it runs on the extracted column only: with
``--schematic`` its overlay lands on nets that the schematic doesn't have,
and the operating point fails. For the schematic figure we ran a scratch
copy of the deck with the schematic's names (xcolumn.xcell2.fg) under
``signoff sim ... --schematic`` on the same cell: 6.49, 6.05 and 6.37 fF at
tt, ss_cold and ff_hot, so the drawn column's wiring is about 28 fF of the
35 fF.

Once signoff/alyinject.toml took the column's layout, the cgbus wiring that
the column's extraction holds came in too: 346 fF, of which 292 fF is to
vss (``signoff extract signoff/alyinject.toml column`` at commit ffb3142).
Magic's tech file gives met4 over met3 84 aF/um2, so the units' 3125 um2
of met4 over their met3 plates account for about 263 fF of it, and it adds
to the 6.35 pF of the units. In silicon the capm plate, itself on cgbus,
lies between the two metals, so we guess the extraction counts this
capacitance high, but no run has shown that. The plan's
250 fF budget for cgbus wire is therefore passed by the column alone, as
extracted, and the macro's own wire comes on top. It costs the loop
nothing that a run shows, because it is compensation capacitance, but the
macro's drawing will have to report it against that budget.

Timestep too small at the comparator's trip
-------------------------------------------
A ``make crossings`` run stopped the program bench with "Timestep too small"
at ss_cold_rc_low, at the first write's trip (17.88 us, cgbus 0.05 mV above
vtarg, stopped still low), and the write after an erase at 10.5 V, the
datasheet's highest erase voltage, stopped the same way at ss_cold. On commit
08397f3 the crossing ran to the end (``signoff sim sweeps/crossings.toml
program --corner ss_cold_rc_low --samples 0``, stop error 0.169 mV). Its deck
rerun by hand with the stop path's well junctions beside the macro instead of
inside it ran through as well, and so did six reruns with a breakpoint added
between 12 and 17.85 us, up to the first trip. We could not reproduce that
case. The erase case stopped on every run. With the write's disarm moved out
to 1060 us, ``signoff sim signoff/alyinject.toml erase_write --corner
ss_cold --at vtun_erase=10.5`` stopped at 831.62 us of the write, with cgbus at 1.20003 V,
comp at 0.28 V and stopped low. Its deck with a breakpoint added at 200, 500,
800 or 825 us of the write stopped between 831.63 and 831.72 us. The last
step was 6.25e-20 s, an eighth of ngspice's smallest step, so Newton's
iteration had failed at every step length, and "singular matrix" warnings at
xcell1.chan and drn came just before.

To watch the iteration, we reran that deck with a copy of the overlay that
prints every Newton trial (``$debug``) in which a cell's V_sd leaves -1 to
4 V or its channel current passes 10 uA. For the step after 831.619 us, one
trial put cell 5's V_sd at -12.3 V and the next put every unselected cell's
at 20.1 V. There exp(V_sd / V_inj) is past e^69, where OpenVAF's limexp turns
linear at 1e30, and each cell got about 1e16 A of injection into its gate.
Two trials later the nodes stood at 1e13 V with 1e48 A of injection. ngspice
starts each retry, at an eighth of the step, from the last trial, so not even
a 5e-19 s step converged again. The cause is the injection law, which had no
limit on how far one Newton trial may move it. At the trip the latch, the
level shifter and the drain switch all change state within one step, and
Newton's first trials land volts away from the answer.

V_sd now enters the injection law through ``$limit`` with SPICE's junction
limit (pnjlim, with V_inj as its thermal voltage and 3.5 V as its critical
voltage), so a trial above 3.5 V moves only logarithmically from the one
before. A write runs near 2.95 V, and ngspice takes no limited iteration as
converged, so no converged point moves, and the model stays continuous-time.
On the same deck the trials then stayed within 4.2 V and 68 uA and the write
ran through its trip. The four decks with breakpoints ran through as well,
where the old overlay had stopped in all five. The program bench at tt gave
+0.14466 and +0.14461 mV for its two writes before and after
(``signoff sim signoff/alyinject.toml program --corner tt``), the same to
every printed digit, and the erase bench at tt gave 518.50 ms and 696.19 mV
both times. The crossing ss_cold_rc_low's stop error moved by 0.02 uV. With
the limit, the program bench's 20 mismatch samples at tt all ran to the end
(sigma 0.597 mV for the 1.2 V write, ``--samples 20``), and the model bench
at tt gave an agreement of 0.033 mV and a predicted stop error of 0.178 mV.

The failing deck showed the ringing that was seen with the abort, but over
the whole write. Every cell's sense current, cell 5's gate and the level
shifter's drive alternate at every 50 ns step (cell 1's sense current by
2.1 nA, cell 5's gate by 0.4 uV, drive by 7 uV) from the arm at 3.2 us to the
end, at the same amplitude. This is the trapezoidal rule's undamped mode on
stiff nodes, started by the drain's step at arm, and no source edge after arm
resets the integration order. It did not cause the abort, since the limited
overlay runs through with the same ringing. The step sequence does decide
where Newton's first trials land. As experiments only, the old overlay also
ran through the same write with nothing changed but a breakpoint at 831.5 us,
with gear integration, or with 10 ns steps in the write. With 10 ns steps the
old and the limited overlay gave the same stop error to six digits
(0.103289 mV). Our guess for the crossing's abort, which we could not
reproduce, is the same unlimited trial.

The erase-write timeline
------------------------
The erase-write deck disarmed its write at 400 us, while the write after a
10 V erase takes 462 us at ss_cold and the write after 10.5 V takes 828 us.
The erase voltage is now the deck's parameter vtun_erase, 10 V unless a run
sets it (``make erase-write VTUN=10.5 CORNER=ss_cold`` passes it with
``--at``), and the write is disarmed at 1090 us, 31 % past the slowest write,
as the program bench leaves 30 %. ``measure/erase.py --rewrite`` now prints
that margin.

The write also steps at 10 ns instead of 50 ns. At 50 ns the whole trip fell
inside one step and the stop error depended on where the steps fell. After
10.5 V at tt it read 0.155 mV on the old overlay and 0.090 mV on the limited
one, where 5 ns steps give 0.1796 mV with either overlay and 10 ns steps
0.1803 mV. At ss_cold the four decks with breakpoints read 0.063 to 0.098 mV,
against 0.1106 mV at 5 ns and 0.1033 mV at 10 ns. The program bench resolves
its trips at 50 ns: its tt deck at 5 ns gave +0.14474 and +0.14465 mV. Its
sequencer's clock puts a source edge into every 50 ns, and a bench source
with the same edges, added to the erase-write deck after 10.5 V at tt as an
experiment, gave 0.1790 mV at 50 ns, at more than twice the CPU time of 10 ns
steps. The 10 ns step costs the erase-write run 348 s of CPU at ss_cold after
10.5 V (``/usr/bin/time make erase-write VTUN=10.5 CORNER=ss_cold``, against
97 s at 50 ns), and 325 to 406 s at the other five settings.

The write after each erase, from ``make erase-write VTUN=V CORNER=C`` at
commit 2a99c88 on extracted leaves. The start is V_cg 1 us after arm, and the
margin is how much longer the time from arm to disarm is than the write.

.. list-table::
   :header-rows: 1

   * - Erase, corner
     - Start (mV)
     - Write (us)
     - Margin (%)
     - Ramp (V/ms)
     - Stop error (mV)
   * - 10.5 V, ss_cold
     - 161.9
     - 828.5
     - 31
     - 1.26
     - +0.103
   * - 10.5 V, tt
     - 250.1
     - 496.9
     - 119
     - 1.92
     - +0.180
   * - 10.5 V, ff_hot
     - 355.3
     - 265.4
     - 309
     - 3.20
     - +0.274
   * - 10 V, ss_cold
     - 619.4
     - 461.9
     - 135
     - 1.26
     - +0.116
   * - 10 V, tt
     - 698.1
     - 262.3
     - 314
     - 1.92
     - +0.196
   * - 10 V, ff_hot
     - 785.3
     - 130.4
     - 733
     - 3.20
     - +0.292

Program and erase at the crossed corners
----------------------------------------
sweeps/crossings.toml now carries the erase bench, and ``sweeps/crossings.sh
program erase`` ran both benches at every crossing at commit 2a99c88 on
extracted leaves. Every program run wrote both cells with done and no
timeout, and no run stopped. The stop error is the worse of the two writes.
The level after the erase, cell 2 written to 0.9 V and cell 5 to 1.2 V, is
where a write after it starts.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Stop error (mV)
     - Ramp (V/ms)
     - Erase time (ms)
     - Level after erase, cell 2 / 5 (mV)
   * - ss, 1.62 V, 85 C, R and C high
     - 0.153
     - 1.66
     - 607.7
     - 638.3 / 736.2
   * - ff, 1.62 V, 85 C, R and C low
     - 0.205
     - 3.05
     - 733.7
     - 671.7 / 781.4
   * - ff, 1.98 V, -20 C, R and C low
     - 0.142
     - 2.34
     - 467.7
     - 586.8 / 669.2
   * - ss, 1.62 V, -20 C, R and C low
     - 0.169
     - 2.80
     - 358.0
     - 528.3 / 596.4
   * - ff, 1.98 V, 85 C, R and C high
     - 0.128
     - 1.37
     - 797.0
     - 685.1 / 800.4

The erase-write and the crossings on the drawn column
-----------------------------------------------------
With the column drawn and in signoff/alyinject.toml, the write after a
10.5 V erase at ss_cold took 848.2 us, and the disarm at 1090 us left it
only 28.1 % (``signoff sim signoff/alyinject.toml erase_write --corner
ss_cold --at vtun_erase=10.5`` at commit 32f0d8d). The ramp there is
1.238 V/ms on the drawn column against 1.26 V/ms before, and the erase
leaves the cell 6 mV lower. The write is now disarmed at 1130 us, and the
six cases, rerun at commit 05ed07e, read as below (extracted column and
leaves, 10 ns steps in the write; user CPU 290 to 366 s for each whole
``signoff sim``, extraction included).

.. list-table::
   :header-rows: 1

   * - Erase, corner
     - Start (mV)
     - Write (us)
     - Margin (%)
     - Stop error (mV)
   * - 10 V, tt
     - 693.5
     - 267.6
     - 321
     - +0.195
   * - 10 V, ss_cold
     - 613.5
     - 474.5
     - 137
     - +0.119
   * - 10 V, ff_hot
     - 780.6
     - 133.4
     - 745
     - +0.292
   * - 10.5 V, tt
     - 244.6
     - 505.4
     - 123
     - +0.180
   * - 10.5 V, ss_cold
     - 155.4
     - 848.2
     - 33
     - +0.101
   * - 10.5 V, ff_hot
     - 349.3
     - 270.5
     - 317
     - +0.282

``make crossings`` at commit 32f0d8d, on the drawn column, ran every bench
of sweeps/crossings.toml (column_ac and erase among them) at the five
crossings and ended with no failure. The program bench wrote both cells
with done and no timeout at every crossing, ss_cold_rc_low included. The
lowest loop margin is 58.3 degrees (ss silicon with low R and C, -20 C,
13.6 MHz crossover), column_ac reads 33.8 to 34.9 fF, and the level shifter
and park delays are at most 1.37 and 1.05 ns.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Stop error (mV)
     - Ramp (V/ms)
     - Erase time (ms)
     - Level after erase, cell 2 / 5 (mV)
   * - ss, 1.62 V, 85 C, R and C high
     - 0.150
     - 1.62
     - 591.1
     - 632.9 / 729.3
   * - ff, 1.62 V, 85 C, R and C low
     - 0.202
     - 3.00
     - 716.6
     - 667.4 / 775.8
   * - ff, 1.98 V, -20 C, R and C low
     - 0.141
     - 2.32
     - 460.3
     - 583.2 / 664.9
   * - ss, 1.62 V, -20 C, R and C low
     - 0.165
     - 2.72
     - 346.4
     - 520.4 / 587.0
   * - ff, 1.98 V, 85 C, R and C high
     - 0.128
     - 1.36
     - 785.5
     - 682.5 / 797.1

CI side by side
---------------
``make signoff`` now starts every configuration at once and prints each
one's verdict and wall time at the end, and the sequencer's flow is the
first bench of signoff/alyinject.toml. On a clean clone of commit cf079d6
with an empty HOME, ``.ci/run`` took 925 s: alyinject 887 s, comparator
99 s and the other six 26 to 38 s each. The same code with the serial loop
put back into the clone's Makefile (commit 05ed07e) took 881 s, with the
same figures. Running side by side did not shorten CI, against the plan's
expectation: alyinject alone is the long pole, and its spec check took
724 s beside the other configurations against 578 s alone, so the others
took their CPU from it rather than from idle cores. Both runs stay well
under 30 minutes.

The drawn macro
---------------
layout/alyinject.py places the column, the core and the stop path by
coordinates, with the buses in a channel between the core and the column.
Each step below is a ``signoff run signoff/macro.toml --only drc,lvs`` on
a draft before commit 9381a07 unless another run is named.

The first draft failed LVS with "the ports pd and inj_en are shorted; the
port vdd is open", and DRC with 225 met1 spacing errors along the OTA's top
edge and one nsdm.1. pd's antenna diode sat 0.9 um right of its riser,
which is the next riser's place, so the diode's met1 landed on inj_en's via.
The two vdd straps, the middle one for the comparator, OTA and level shifter
and the channel's for the column, bias and drain switch, had no metal
between them. The stop path's vss line ran 0.1 um above the OTA's guard
ring. Each diode now sits to the left of its riser, pd and inj_en are two
risers apart, the comparator's vdd spur goes on to the channel's strap, a
met1 rail along the bottom joins the left vss strap to the channel's, and
the gap over the OTA grew.

The second draft lost srcbus in LVS (the OTA's inn on a net of its own) and
had one met2 spacing error beside it. The OTA's inn stub started at the
OTA's box, which reaches 0.125 um past its pins. Every stub now starts at
its pin.

That draft passed DRC and LVS, but ``signoff extract`` gave srcbus 37.31
fF against 31.48 fF for the column's srcbus, the OTA's inn and the bias's
iprog on their own, so 5.84 fF of wire against the plan's 5 fF budget. The
cause was about 55 um of minimum-width met1 and met2, at roughly 0.08 fF/um
to the substrate in Magic's tech file: the stubs from the OTA and the bias
each crossed the whole channel to the last riser, and the OTA sat 4.5 um
above the bias to leave room for three lines under it. srcbus became the
first riser, the three lines moved over the OTA, and the OTA sits 0.8 um
above the bias. srcbus's wire is now 4.09 fF, cgbus's 30.6 fF and drn's
7.8 fF (commit 9381a07).

The third draft shorted cgbus to vss in LVS ("port vss lacks 1
cap_mim_m3_1 bottom plate"), with seven capm.11 errors. The narrower
channel put the vss strap over the compensation units' met4 at the
column's edge. The straps are now placed from the column's edge, 1.5 um
clear, and the script stops if the channel is too narrow for them.

The first LEF gave pd a second pin at the top edge. Magic's ``lef write``
takes as a pin all of a pin's net within 1 um of the edge, and pd's route
over the comparator ran 0.8 um below the top edge. The iout vias, the
antenna diodes' vias on pd and inj_en and the vtarg riser were also within
1 um of their edges. The top margin is now 4 um and each pin runs 1 um on
its own metal before any via or turn. A met1 to met4 keep-out drawn in the
column's GDS for the LEF's obstruction failed DRC at every via (631
via.5a, 512 met2.5 and 64 via2.4a, ``signoff run signoff/column.toml --only
drc,lvs`` on that variant of the column's GDS). Our guess at the cause,
not shown by a run, is that Magic grows each via's contact into the
keep-out. The script obstructs met1 to met4 in Magic instead, and the GDS
draws only met5's keep-out, over the column.

The column's compensation units carry 346 fF of wiring on cgbus, most of
it met4 over their met3 plates as Magic counts it, against the plan's
250 fF for all of cgbus's wire. Drawing each unit's met4 as strips over its
rows of via3 raised it to 400.7 fF (``signoff extract`` on the column
with strips), because the strips' sides add more fringe than the sheet's
area. The sheets stay, and cgbus's wire stays above its budget (see the
datasheet's Area).

The crossings on the drawn macro
--------------------------------
sweeps/crossings.toml lists the drawn macro too, so its program, erase and
powerdown benches simulate the macro's extraction. ``sweeps/crossings.sh
program erase powerdown`` on commit 5f59db0 ended with no failure. Both
writes ended with done and no timeout at every crossing, and the erase
figures are those of the drawn column to the last digit. The other benches
of the sweep do not instantiate the macro and were not run again.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Stop error, column / macro (mV)
     - Ramp (V/ms)
     - Erase time (ms)
     - Power-down (nA)
   * - ss, 1.62 V, 85 C, R and C high
     - 0.150 / 0.157
     - 1.62
     - 591.1
     - 3.6
   * - ff, 1.62 V, 85 C, R and C low
     - 0.202 / 0.211
     - 3.00
     - 716.6
     - 101.6
   * - ff, 1.98 V, -20 C, R and C low
     - 0.141 / 0.150
     - 2.32
     - 460.3
     - 1.9
   * - ss, 1.62 V, -20 C, R and C low
     - 0.165 / 0.176
     - 2.72
     - 346.5
     - 0.7
   * - ff, 1.98 V, 85 C, R and C high
     - 0.128 / 0.135
     - 1.36
     - 785.5
     - 202.9

The loop at the bottom of a write
---------------------------------
loop_ac held one stored charge, which put cgbus at 1.06, 0.96 and 1.18 V
at tt, ss_cold and ff_hot. A write runs the loop from 40 mV below its
target, so V_cg spans 0.86 to 1.2 V, and at ss_cold the bottom of that
span missed the specification's 55 degrees. loop_ac now lands the loop at
seven V_cg from 0.86 to 1.2 V and prints the lowest margin and the lowest
crossover with their V_cg. On the cell as it was (commit 2465d9d, ``signoff
sim signoff/alyinject.toml loop_ac`` at each corner, -20 and 85 C, extracted
column and leaves) ss_cold at -20 C gave 50.68 degrees at 0.86 V, 54.14 at
0.88 V and 58.09 at 0.90 V, and the other five runs 66.9 to 68.2 degrees.
The selected cell's cg lagged cgbus by 20.2 degrees at the crossover at
0.86 V and by 0.4 degrees at 1.2 V.

The control gate reaches cgbus through Mcgn and Mcgp. At ss_cold and 0.86 V
Mcgn has 0.76 V of gate drive, and Mcgp, with its well on vdd, has 0.86 V
with 0.76 V of reverse bias under its source, so neither conducts well and
their resistance into Ccg puts a pole near the 8.5 MHz crossover. Runs on
copies of the extracted loop_ac deck at ss_cold and -20 C, with only cell
2's switch changed, showed which device sets it:

.. list-table::
   :header-rows: 1

   * - Cell 2's switch
     - Margin at V_cg 0.86 / 0.88 / 0.90 V (deg)
   * - as drawn (Mcgn 1 um, Mcgp 4 um with its well on vdd)
     - 50.7 / 54.1 / 58.1
   * - Mcgn 3 um
     - 58.3 / 57.4 / 59.0
   * - Mcgn 4 um
     - 60.2 / 58.5 / 59.3
   * - Mcgn 6 um
     - 64.2 / 61.9 / 61.0
   * - Mcgn as nfet_01v8_lvt, 1 um
     - 62.3 / 60.8 / 60.9
   * - Mcgp 8 um
     - 54.1 at 0.86, 61.0 at 0.90
   * - Mcgn 2 um and Mcgp 8 um
     - 57.4 / 58.7 / 61.2
   * - Mcgp's well on cg
     - 66.7 / 67.4 / 67.9

A wider Mcgn helps only at the bottom of the span, because its drive fades
as V_cg rises while Mcgp is still held back by its body. Mcgp's well on cg
takes the body effect away and mends the whole span with no more width or
gate drive. Mcgp therefore sits at the right end of the cell's switch row in
an n-well of its own on cg, 1.28 um clear of the vdd well, with an n-tap
joined to its drain strap. The nFETs moved 0.8 um left and the sel riser
from x = 2.3 to 1.5 um, and the cell keeps its outline. Every junction of
the new well stays reverse biased: a selected cell's cg follows cgbus
through the switch, and an unselected or sleeping cell's cg sits on
vcg_read (1.3 to 1.55 V) while cgbus stays at the targets' level or at
vss. The cell, the column and the macro pass DRC and LVS, and the macro's
LEF check, on commit 9f3930c.

The lowest margin over the seven V_cg, with that V_cg, before (``signoff
sim`` on commit 2465d9d) and after (``make signoff`` on commit 9f3930c):

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Before (deg at V)
     - After (deg at V)
   * - tt, -20 C
     - 66.93 at 0.95
     - 68.19 at 0.88
   * - tt, 85 C
     - 68.22 at 1.10
     - 68.33 at 1.10
   * - ss_cold, -20 C
     - 50.68 at 0.86
     - 66.57 at 0.86
   * - ss_cold, 85 C
     - 68.23 at 0.86
     - 68.35 at 1.10
   * - ff_hot, -20 C
     - 67.54 at 0.86
     - 67.61 at 0.86
   * - ff_hot, 85 C
     - 67.62 at 1.10
     - 67.70 at 1.10

Below 0.86 V, which a write after an erase passes through, a copy of the
ss_cold, -20 C deck landed at lower V_cg gives 64.1 degrees at 0.80 V,
65.7 at 0.84 V and 67.5 to 70.1 from 0.3 to 0.7 V on the drawn cell of
9f3930c. The cell as it was gave 55.1 at 0.80 V and 49.4 at 0.84 V. The
deepest erase-write (``make erase-write VTUN=10.5 CORNER=ss_cold`` on
9f3930c), whose write starts at 155 mV, ends as on commit 5f59db0: 848.25 us
of write, a stop error of +0.113 mV and 32.8 % of margin to the disarm.

The comparator watches cgbus, and with V_cg at vtarg its operating point
lands anywhere on the trip: with V_cg within 2 mV of vtarg = 1.2 V the
same deck gave 70.3 to 75.6 degrees. vtarg therefore sits at 1.24 V in
loop_ac, 40 mV over the highest case. At 0.86 V it gives 50.68 degrees on
the old cell against 50.83 at vtarg = 1.2 V, and 52.69 with vtarg 40 mV
over V_cg, so the fixed 1.24 V is the lowest of the three.

The model's loop-noise run had the same single charge. It now runs with
cgbus at each characterised target, 0.9 and 1.2 V, and gives the model a
pair, as the comparator's noise is. On the old cell at ss_cold the pair was
248.3 and 217.3 uV (``signoff sim ... model --corner ss_cold`` on commit
2465d9d), against 227 uV at the old single charge, and the repeatability
estimate rose from 228 to 249.3 uV. On 9f3930c the pair is 222.5 and 217.1
uV at ss_cold, 243.6 and 241.3 uV at tt and 279.9 and 277.6 uV at ff_hot,
and the repeatability is 245, 224 and 281 uV. In the earlier trial of
moving cgbus by the stored charge (Model bench traps) successive operating
points did not settle. Here one operating point at the old charge gives
the charge of each case, since the loop holds V_fg and V_cg follows the
charge one for one, and every case landed within 0.35 mV of its V_cg,
which the decks check against 2 mV.

The power-down current of the drawn macro rose from 202.84 to 203.76 nA at
ff_hot (vdd 202.29 to 203.13 nA, vneg 0.54 to 0.62 nA), and vcg_read now
supplies 0.93 nA asleep where it gave 0.27 nA. A copy of the new
extraction with the eight Mcgp's wells put back on vdd gives 202.29 and
0.54 nA again, so the rise comes with the well on cg. Which of the model's
currents carries it was not run. The stop-error sigma over the 20 fixed
samples went from 0.661 to 0.570 mV. Our guess, not shown by a run, is
that the renumbered extraction hands the seeds' draws to other devices, as
when the macro was drawn. The other figures moved by at most 0.27 fF
(column_ac at ss_cold, 33.76 to 34.03 fF) or a few microvolts, except the
model bench's own 1.2 V write at tt on the schematic top, which went from
+0.143 to +0.129 mV while the drawn macro's stayed at +0.151 mV. Which
part of the schematic top moves it was not run.

On this machine ``make signoff`` took 46 minutes, alyinject 2764 s. The
program deck at tt of the old commit 2465d9d and of 9f3930c, run here one
beside the other under /usr/bin/time, took 373.6 and 363.4 s of user CPU,
so the machine, not the cell, sets the time. The program and program_fast
decks at ss_cold of 9f3930c took 314 s each here, against 152 and 153 s for
commit b10850a on the earlier machine.

``make crossings`` on commit 9f3930c ended with no failure. Its loop_ac
runs, at -20 and 85 C with each crossing's silicon, supply and R and C,
give these lowest margins over the seven V_cg:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lowest margin at -20 / 85 C (deg at V)
     - Stop error (mV)
     - Power-down (nA)
   * - ss, 1.62 V, R and C high
     - 66.57 at 0.86 / 68.35 at 1.10
     - 0.157
     - 3.6
   * - ff, 1.62 V, R and C low
     - 66.83 at 0.86 / 66.43 at 1.10
     - 0.211
     - 101.5
   * - ff, 1.98 V, R and C low
     - 67.61 at 0.86 / 67.70 at 1.10
     - 0.150
     - 1.7
   * - ss, 1.62 V, R and C low
     - 61.18 at 0.86 / 62.55 at 1.10
     - 0.176
     - 0.6
   * - ff, 1.98 V, R and C high
     - 71.24 at 0.86 / 71.23 at 0.86
     - 0.135
     - 202.6

The stop error and power-down columns are those benches at each
crossing's own temperature (85 C for the first two and the last, -20 C for
the other two). Both writes ended with done and no timeout everywhere, and
the erase times are within 0.7 ms of those on commit 5f59db0. column_ac
read 34.0 to 34.9 fF, the gate share 0.950 to 0.961, the level shifter at
most 1.37 ns, the park at most 1.05 ns, the OTA's ugb at least 29.9 MHz and
the wake at most 1.12 us.
