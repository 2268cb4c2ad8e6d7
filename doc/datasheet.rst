alyinject datasheet
===================

alyinject writes the eight floating-gate cells of one filter-bank column and
then sleeps. A write ramps the selected cell's control gate at about 2 V/ms,
under feedback that holds its injection transistor's source still, and stops
when the control gate reaches vtarg. An erase by Fowler-Nordheim tunnelling
takes charge off all eight cells at once, so a column can be written again.
In this release the whole macro is drawn: the six leaf blocks (the OTA,
comparator, bias, level shifter, drain switch and floating-gate cell), the
column of eight cells and the top that joins them. Every figure of a bench
that instantiates the macro comes from its whole extracted layout, and the
benches built from blocks simulate the extracted column and leaves. The
floating gates'
charge is a bench overlay (va/fgcharge.va) on the cells' labelled nets, so
the netlists hold the kit's devices only. A Python model (model/) predicts
the stop error over the whole target range and the erase time from the
blocks' own figures, and the sequencer (rtl/sequencer.sv) has been through
the kit's stock OpenROAD flow. Each figure names the run that made it and
what was simulated.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - vdd
     - 1.62 to 1.98 V
   * - vneg (injection rail)
     - -2.5 V
   * - Temperature
     - -20 to 85 C
   * - Targets (vtarg)
     - 0.9 to 1.2 V
   * - Sequencer clock
     - 10 MHz
   * - vcg_read, vread
     - 1.5 V and 0.55 V, both apart from vdd

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss, vneg
     - supply
     - core supply, ground, injection rail
   * - vtarg
     - analog in
     - target for V_cg of the cell being written
   * - vcg_read
     - analog in
     - control-gate level of every cell that is not being written
   * - vread
     - analog in
     - source of every read pFET
   * - iout[7:0]
     - analog out
     - read currents, one for each cell
   * - vtun
     - analog in
     - tunnelling well of the eight cells: 0 V in use, 10 V (at most
       10.5 V) from the host during an erase
   * - pd
     - digital in
     - power-down, high in sleep. It must be high at least once after vdd is
       up and before the first wake, as the sequencer's reset state makes
       it, because the bias's start-up is charged only while pd is high and
       a macro held awake from power-up never starts its bias
   * - sel[7:0]
     - digital in
     - one-hot cell select
   * - inj_en
     - digital in
     - arms injection, and clears the stop latch when low
   * - stopped
     - digital out
     - stop latch, set by the comparator and held while inj_en is high.
       While inj_en is low it follows comp, so it pulses for about 5 ns as
       cgbus rises at wake

The sequencer (rtl/sequencer.sv) runs pd, sel and inj_en from a start
request and watches ``stopped`` through a two-flop synchroniser, which is
held clear while inj_en is low. Its own pins are:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - 10 MHz from the host
   * - rst_n
     - in
     - asynchronous reset, low active; clears every written flag
   * - start, addr[2:0]
     - in
     - a one-cycle start writes cell addr
   * - rewrite
     - in
     - with start, allows a write to a cell that has been written
   * - erase
     - in
     - asynchronous, high for the whole erase: puts the macro to sleep and
       clears every status and written flag without the clock; a start is
       taken from the third clock edge after it falls
   * - busy
     - out
     - high from an accepted start until the macro sleeps again
   * - done
     - out
     - the last write stopped on the comparator
   * - at_target
     - out
     - the last write stopped within 5 cycles of arm, because the cell was
       at or above its target or because the write started closer than
       40 mV below it. The cell keeps the level it had
   * - timeout
     - out
     - the last write ran 65535 cycles (6.55 ms) without a stop
   * - refused
     - out
     - the last start named a written cell without rewrite (a start
       dropped during an erase leaves it low)


Integration
-----------

The macro is one drawn cell, alyinject, 258.91 x 91.99 um. ``make views``
builds its GDS from the layout scripts and its LEF abstract from that GDS
with Magic (build/layout/alyinject.gds and .lef, never committed). The LEF
is CLASS BLOCK. Each pin is the drawn metal of its net within 1 um of the
macro's edge, on that net's own layer, and met1 to met4 are obstructed over
the rest of the macro. met5 is obstructed over the column, 131.28 x 46.24
um from (124.63, 11.74), where the GDS also carries the kit's met5 fill
keep-out (117/4), so that no chip wire or fill passes over a floating
gate. A chip may run met5 over the core. rtl/alyinject_blackbox.v is a
port-only module with the same pins in the schematic's order, for the
chip's netlist and flow. The sequencer (rtl/sequencer.sv) is RTL that the
chip's flow places beside the macro, on pd, sel[7:0], inj_en and stopped;
the kit's stock flow has routed it alone (Performance, sequencer_flow).

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
     - Place (um from the lower left corner)
   * - vdd
     - bottom and top
     - met4 straps, 2 um
     - x 66.0 to 68.0 and 119.6 to 121.6
   * - vss
     - bottom and top
     - met4 straps, 1.5 and 2 um
     - x 1.0 to 2.5 and 122.1 to 124.1
   * - vneg
     - top
     - met4, 1 um
     - x 96.3 to 97.3
   * - vtun
     - right
     - met4, 1 um
     - y 54.0 to 55.0, along the tunnelling well
   * - vtarg, vcg_read, vread
     - left
     - met3, 0.3 um
     - y 15.82 to 16.19, 9.85 to 10.15 and 11.35 to 11.65
   * - iout0 to iout7
     - top
     - met3, 0.37 um
     - x 135.0 + 15.5 k, one above each cell
   * - pd, stopped, inj_en
     - bottom
     - met2, 0.3 um
     - x 113.5, 114.3 and 115.1
   * - sel0 to sel7
     - bottom
     - met2, 0.26 um
     - x 126.0 + 15.5 k, one below each cell

Each supply pin is a met4 strap from the bottom edge to the top edge, with
a pin at both ends. The macro joins its two vdd straps and its two vss
straps inside, so one connection to each net works, but the chip should
reach both straps of each. vneg and drn are the only nets that go below
ground, and vneg touches nothing but the stop path's isolated p-wells.

The inputs that reach only gates, pd, sel0 to sel7, inj_en and vtarg, each
carry one kit antenna diode (sky130_fd_pr__diode_pw2nd_05v5, 0.58 x 0.58 um
of n+ diffusion in the substrate) inside the macro, next to the pin, so a
chip may hang long wires on them. The LEF gives each pin's gate and
diffusion area (ANTENNAGATEAREA and ANTENNADIFFAREA) for the chip's antenna
check. vneg gets no diode, because at -2.5 V the diode would conduct. The
other inputs reach diffusion already. The floating gates reach no pin and
no metal of the macro's own, so their antenna ratios are those of the cell
(Area).

A write
-------

.. list-table::
   :header-rows: 1

   * - Step
     - Length
     - What happens
   * - wake
     - 22 cycles (2.2 us)
     - pd falls and the cell is selected; the bias starts and the loop
       settles with the drain parked at vss
   * - inject
     - until stopped, or 65535 cycles
     - inj_en rises, the drain goes to vneg and V_cg ramps up; the comparator
       sets the stop latch, which parks the drain with no clock in the path
   * - stop
     - 1 cycle
     - inj_en falls; done, at_target (stopped within 5 cycles of arm) or
       timeout is set
   * - hold
     - 20 cycles
     - the loop stays closed with the drain parked, for readback
   * - sleep
     -
     - pd rises, every cell returns to vcg_read

The program bench shows a whole write of each target at tt (``make plots``
at commit 9f3930c, drawn macro):

.. image:: figures/program_tt.png
   :alt: cgbus ramping to 0.9 V and then to 1.2 V, with inj_en, stopped and the selects

Rules of use
------------

A write only adds charge, so it can only move a cell up. The sequencer keeps
a written flag for each cell, set when a write ends with done, at_target or
timeout, and refuses a start to a written cell unless rewrite is high
(refused is set, and the last status is kept). An erase takes charge off
every cell of the column at once and clears every flag.

- Write each cell once after reset or after an erase. A second write of a
  finished cell would add the charge of one comparator and stop delay again,
  S (t_comp + t_stop) in the error model, about 0.13 mV at tt, and more with
  every repeat.
- Set rewrite only to raise a target on purpose. The new target must lie
  at least 40 mV above the cell's present level, as for every write. From a
  closer start the drain's step to vneg at arm can carry cgbus past the
  target and trip the comparator at once, and at ss_cold such a write ends
  with at_target while the cell is still below its new target. A cell that
  is already above the new target also trips at once, takes one stop
  delay's worth of charge (the 0.13 mV above) and reports at_target. To
  lower a cell, erase the column and write every cell again.
- at_target means that the write stopped within 5 cycles of arm, because
  the cell was at or above its target or because the write started closer
  than 40 mV below it. The cell keeps the level it had, not the new
  target.
- A timeout means the cell injected for 6.55 ms without reaching its target
  (a target above the ramp's reach, or a fault). The cell's charge has moved
  by an unknown amount, and its written flag is set, so it is refused
  without rewrite. Read it before writing it again.
- rst_n clears every written flag. After a reset the sequencer no longer
  knows which cells were written, so the host must keep that record.

Erase
-----

Each cell carries Mtun, a 2 x 2 um pfet_g5v0d10v5 whose source, drain and
n-well sit on vtun and whose gate is the floating gate. The eight Mtun share
one n-well. With vtun at 10 V, electrons tunnel off every floating gate
through Mtun's oxide (Fowler-Nordheim), so the written level of every cell
falls. A cell written high erases faster than one written low, because the
field across the oxide is larger, so an erase also brings the cells closer
together. The erase is defined by the level it reaches: 1 s at 10 V brings a
cell written to 1.2 V below 0.85 V at every corner, and leaves every cell
written up to 1.2 V below 0.86 V. A write to the lowest target, 0.9 V, then
starts at least 40 mV below it, as a write must.

The erase sequence:

1. Let any write finish (busy low), or give up on it: erase ends it.
2. Raise the sequencer's erase input. The macro sleeps at once (pd high,
   every sel low, inj_en low), with or without the clock, which may stop.
3. Raise vtun to 10 V, hold it for 1 s, and bring it back to 0 V.
4. Lower erase. The sequencer takes a start from the third clock edge
   after it, and every cell can be written without rewrite.

Rules of use:

- Erase only with the macro asleep and the erase input high for the whole
  time vtun is above 0 V. The benches never erase with a cell selected.
- Keep vdd on and vcg_read at its read level for the whole erase. Asleep,
  every control gate sits on vcg_read through its cell's switches, which
  vdd drives, so vcg_read sets the floating gates' level and with it the
  field across Mtun's oxide. A lower vcg_read erases faster and deeper. The
  benches hold it at 1.5 V.
- vtun must stay at or below 10.5 V, the rating of the g5v0d10v5 junctions.
  Below 9.5 V the erase slows sharply (the curve below). The deepest
  allowed erase, 1 s at 10.5 V, leaves a cell written to 1.2 V at 155 mV of
  V_cg at ss_cold, and its next write to 1.2 V then takes 848 us, well
  inside the sequencer's 6.55 ms timeout (the table at the end of this
  section).
- An erase wears the tunnelling oxide. No endurance or retention after
  cycling has been simulated, and the model has no such term.
- Every erase figure rests on the tunnelling constants of Lenzlinger and
  Snow (Fowler-Nordheim Tunneling into Thermally Grown SiO2: A = 1.15e-6
  A/V2, B = 2.53e8 V/cm, for a 3.2 eV barrier and an effective mass of
  0.42 m0), applied to the kit's oxide thickness for g5v0d10v5 (11.75 nm).
  The kit has no tunnelling model, so the erase time has not been checked
  against this oxide, and a real erase time may differ by a large factor.
  Check it on silicon before the 1 s is relied on.

The erase bench (benches/erase.sp) writes cells 2 and 5 to 0.9 V and 1.2 V
by a preset, reads each back at parked programming bias, puts the macro to
sleep from bench sources, steps vtun to 10 V through 1 kohm for 1 s and reads
both cells again. The level lost is the change of the readback, and the
erase time follows cell 5's net-charge monitor, scaled by that loss. The
figures below are from the same CI run as the performance table, on the
drawn macro.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - Erase time at 10 V, cell 5 from 1.2 V to 0.85 V (ms)
     - 1000
     - 509
     - 379
     - 722
   * - Level after 1 s at 10 V, cell 2 / cell 5 (mV)
     - 860
     - 604 / 692
     - 541 / 612
     - 669 / 777
   * - Level lost, cell 2 / cell 5 (mV)
     -
     - 296 / 508
     - 359 / 587
     - 232 / 423
   * - Erase time at 10 V from the model (ms), and its difference from the bench
     -
     - 508, -0.30 %
     - 378, -0.23 %
     - 719, -0.37 %
   * - Floating gate of a 1.2 V cell asleep at vtun = 10 V, model's block run (V)
     -
     - -0.073
     - -0.202
     - +0.071
   * - Field across Mtun's oxide at the start, model's block run (MV/cm)
     -
     - 8.57
     - 8.68
     - 8.45
   * - C_T at erase bias, model's block run (fF)
     -
     - 444
     - 496
     - 396

The budgets are the design's own, not the specification's. A cell written
high falls further than one written low (508 mV against 296 mV at tt), so an erase
also brings the cells closer together. The model (model/erase.py)
integrates dQ/dt = I_tun(V_tun - V_fg(Q)) with V_fg(Q) = V_fg0 + Q / C_T from
a short run of the loop and the cell at the same corner, which presets a
1.2 V write, puts the blocks to sleep and steps vtun, and it refers the
charge to the written level as the write does. It gives the erase time
against vtun:

.. image:: figures/erase_time.png
   :alt: erase time against vtun from 9.5 to 10.5 V at each corner, with the erase bench's point at 10 V

A write after an erase starts far below its target. ``make erase-write``
writes cell 5 to 1.2 V, erases the column for 1 s at 10 V (or at the
voltage that ``VTUN=10.5`` gives), and writes cell 5 to 1.2 V again with
the loop armed from bench sources and the stop latch ending the write. The
write is disarmed 1127 us after arm, 33 % more than the slowest write, the
one after 10.5 V at ss_cold. The write steps at 10 ns, so that its trip
falls on several steps. Each case took 290 to 366 s of CPU. Figures from
``make erase-write`` at commit 05ed07e, extracted column and leaves. On the
drawn macro (commit 9f3930c) the deepest case, 10.5 V at ss_cold, starts at
155 mV and writes back in 848 us with a stop error of +0.113 mV, 32.8 %
inside the disarm time:

.. list-table::
   :header-rows: 1

   * - Erase at
     - Corner
     - V_cg at the start (mV)
     - Write to 1.2 V (us)
     - Ramp (V/ms)
     - Stop error (mV)
   * - 10 V
     - tt
     - 693
     - 268
     - 1.90
     - +0.195
   * - 10 V
     - ss_cold
     - 613
     - 474
     - 1.24
     - +0.119
   * - 10 V
     - ff_hot
     - 781
     - 133
     - 3.17
     - +0.292
   * - 10.5 V
     - tt
     - 245
     - 505
     - 1.90
     - +0.180
   * - 10.5 V
     - ss_cold
     - 155
     - 848
     - 1.24
     - +0.101
   * - 10.5 V
     - ff_hot
     - 349
     - 270
     - 3.17
     - +0.282

Performance
-----------

From ``make signoff`` on commit 9f3930c, the sign-off step of the test
command, which ran ``signoff run`` on each configuration side by side. Each
of signoff/alyinject.toml,
macro.toml, ota.toml, comparator.toml, bias.toml, level_shifter.toml,
drain_switch.toml, fgcell.toml and column.toml ended SIGNOFF PASS, with
nothing on the pending list. The erase rows and the rows of the level shifter, drain switch, cell
and column are budgets of the design, not limits of the specification.
Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors
high), ff_hot (1.98 V, 85 C, low), vneg = -2.5 V. "Drawn macro" is the
macro's whole layout, extracted flat (capacitance only), with the charge
overlay on every cell and the stop path's well junctions beside it in the
bench. "Extracted column and leaves" is a bench built from the blocks
(loop_ac, wake), with the column and the other five leaves from their
layouts at the deck's top level and 5 fF for the wire from the column to
the OTA and bias, where the macro's extraction has 4.1 fF. A block named as
extracted was simulated alone from its layout. "Model" is the error model
on block figures that the model bench simulated at that corner, whose own
program runs keep the schematic top around the drawn column and leaves. The OTA's own bench feeds it a 7 uA bias, the low
end of what the bias block gives. Stretch rows are printed and gate nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Bench
   * - Stop error, worst of 0.9 V and 1.2 V (mV)
     - 1.5 at tt, 3 at every corner
     - 0.15
     - 0.11
     - 0.20
     - drawn macro
     - program
   * - Signed stop error, 0.9 V / 1.2 V write (mV)
     -
     - +0.15 / +0.15
     - +0.10 / +0.11
     - +0.20 / +0.20
     - drawn macro
     - program
   * - Stop-error sigma, 1.2 V write, 20 mismatch samples (mV)
     - 1.2
     - 0.57
     -
     -
     - drawn macro
     - program
   * - Stop error at 5 V/ms, worst of both writes (mV)
     - 3 (stretch)
     - 0.34
     - 0.39
     - 0.29
     - drawn macro
     - program_fast
   * - Ramp, program / program_fast (V/ms)
     -
     - 1.90 / 5.00
     - 1.24 / 5.00
     - 3.17 / 5.00
     - drawn macro
     - program, program_fast
   * - Readback offset, drain parked (mV)
     -
     - -20.6
     - -17.7
     - -25.2
     - drawn macro
     - program
   * - Active current, both rails (uA)
     - 700 at tt
     - 247
     - 170
     - 372
     - drawn macro
     - program
   * - Writes ended by done / timeouts
     -
     - 2 / 0
     - 2 / 0
     - 2 / 0
     - drawn macro
     - program
   * - Loop phase margin, lowest of seven V_cg from 0.86 to 1.2 V, at -20 /
       85 C (deg)
     - 55
     - 68.2 / 68.3
     - 66.6 / 68.4
     - 67.6 / 67.7
     - extracted column and leaves
     - loop_ac
   * - V_cg of that lowest margin, at -20 / 85 C (V)
     -
     - 0.88 / 1.10
     - 0.86 / 1.10
     - 0.86 / 1.10
     - extracted column and leaves
     - loop_ac
   * - Loop crossover, lowest of the seven V_cg, at -20 / 85 C (MHz), each
       at V_cg = 1.2 V
     -
     - 10.7 / 10.8
     - 8.6 / 8.9
     - 13.4 / 13.6
     - extracted column and leaves
     - loop_ac
   * - OTA unity-gain bandwidth into 2 pF at -20 / 85 C (MHz)
     - 25
     - 37.8 / 31.3
     - 36.7 / 30.9
     - 37.9 / 31.3
     - extracted block
     - ota_ac
   * - Wake, power-down release to ready (us)
     - 2
     - 0.92
     - 0.56
     - 1.11
     - extracted column and leaves
     - wake
   * - Bias start-up to 95 %, in the macro (us)
     - 2
     - 0.018
     - 0.026
     - 0.015
     - extracted column and leaves
     - wake
   * - Bias start-up to 95 %, bias alone (us)
     - 2
     - 0.023
     - 0.033
     - 0.018
     - extracted block
     - bias_start
   * - Comparator trip-point sigma at 1.2 V, 20 mismatch samples (mV)
     - 1.2
     - 0.79
     -
     -
     - extracted block
     - comparator_tran
   * - Power-down current, both rails (nA)
     - 500 at ff_hot
     -
     -
     - 204
     - drawn macro
     - powerdown
   * - Level shifter, comp to drive_b at -20 / 85 C (ns)
     - 10 (budget)
     - 0.75 / 0.71
     - 1.29 / 1.11
     - 0.45 / 0.45
     - extracted block
     - level_shifter_tran
   * - Drain switch, drive_b to drn parked at -20 / 85 C (ns)
     - 20 (budget)
     - 0.62 / 0.67
     - 0.67 / 0.73
     - 0.58 / 0.62
     - extracted block
     - drain_switch_tran
   * - Cell's gate share C_cg / C_T at write bias
     - 0.9 (budget)
     - 0.956
     - 0.962
     - 0.950
     - extracted block
     - fgcell_ac
   * - Column's capacitance at srcbus, cell 2 at write bias (fF)
     - 40 (budget)
     - 34.9
     - 34.0
     - 34.9
     - extracted block
     - column_ac
   * - Model against transistors, worst of both targets (mV)
     - 0.5
     - 0.05
     - 0.03
     - 0.05
     - model, extracted column and leaves
     - model
   * - Predicted stop error, worst over 0.9 to 1.2 V (mV)
     - 1.5 at tt, 3 at every corner
     - 0.18
     - 0.12
     - 0.24
     - model
     - model
   * - Repeatability sigma, worst over 0.9 to 1.2 V (uV, an estimate)
     - 340 (stretch)
     - 245
     - 224
     - 281
     - model
     - model
   * - Erase time at vtun = 10 V, cell 5 from 1.2 V to 0.85 V (ms)
     - 1000 (budget)
     - 509
     - 379
     - 722
     - drawn macro
     - erase
   * - Level after 1 s at 10 V, cell 2 / cell 5 (mV)
     - 860 (budget)
     - 604 / 692
     - 541 / 612
     - 669 / 777
     - drawn macro
     - erase

The programming loop, broken at the OTA output with the drain on vneg, in
the case of loop_ac with the lowest margin at tt and 27 C (extracted column
and leaves, from ``make plots`` at commit 9f3930c):

.. image:: figures/loop_gain_tt.png
   :alt: loop gain and phase of the programming loop at tt

The sequencer's rows sit at one corner, because an RTL simulation has no
process corner and the flow times its own slow and fast corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Bench
   * - Testbench failures (613 checks)
     - 0
     - 0
     - sequencer_bench
   * - Unknown output bits after reset, over 132056 clock edges
     - 0
     - 0
     - sequencer_reset
   * - Routing violations
     - 0
     - 0
     - sequencer_flow
   * - Worst setup slack, slow / fast corner, 5 % derate, 100 ns clock (ns)
     - 0
     - 9.51 / 9.76
     - sequencer_flow
   * - Worst hold slack, slow / fast corner (ns)
     - 0
     - 0.48 / 0.22
     - sequencer_flow

The worst setup path is the 10 ns bound on the asynchronous ``stopped``
input into the synchroniser, which the constraints set in place of a clocked
budget. The erase input is asynchronous and its release passes a two-flop
synchroniser, so its paths are not timed. The flow placed 264 cells and 102
tap cells in a 100 x 100 um die on
sky130hd, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty of the kit.

Before and after drawing the macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each figure of the benches that instantiate the macro, before (the CI run
of commit cf079d6, extracted column and leaves joined by the schematic top
with its wire estimates of 5 fF on srcbus and 50 fF on cgbus and drn) and
after (the CI run of commit b10850a, drawn macro). The benches built from blocks and
the blocks' own benches do not instantiate the macro, and their figures
are unchanged.

.. list-table::
   :header-rows: 1

   * - Figure, before / after
     - tt
     - ss_cold
     - ff_hot
   * - Stop error, 0.9 V write (mV)
     - +0.143 / +0.152
     - +0.088 / +0.100
     - +0.190 / +0.199
   * - Stop error, 1.2 V write (mV)
     - +0.143 / +0.151
     - +0.097 / +0.108
     - +0.189 / +0.198
   * - Stop-error sigma, 20 samples (mV)
     - 0.595 / 0.661
     -
     -
   * - Stop error at 5 V/ms, worst of both writes (mV)
     - 0.325 / 0.340
     - 0.371 / 0.395
     - 0.276 / 0.287
   * - Ramp, program (V/ms)
     - 1.900 / 1.900
     - 1.238 / 1.238
     - 3.168 / 3.168
   * - Readback offset (mV)
     - -20.6 / -20.6
     - -17.7 / -17.7
     - -25.2 / -25.2
   * - Active current (uA)
     - 246.8 / 246.8
     - 169.5 / 169.5
     - 372.2 / 372.2
   * - Power-down current (nA)
     -
     -
     - 202.8 / 202.8
   * - Erase time at 10 V (ms)
     - 509.3 / 509.3
     - 378.8 / 378.8
     - 721.7 / 721.7
   * - Level after 1 s at 10 V, cell 2 / cell 5 (mV)
     - 604 / 692, 604 / 692
     - 541 / 612, 541 / 612
     - 669 / 777, 669 / 777
   * - Read current, 0.9 V cell (nA)
     - 0.0161 / 0.0161
     - 0.0035 / 0.0035
     - 0.0765 / 0.0765
   * - Read current, 1.2 V cell (nA)
     - 5.88 / 5.88
     - 3.38 / 3.38
     - 10.20 / 10.20
   * - Charge added to cell 2 by the write of cell 5 (mV)
     - 0.0002 / 0.0001
     - 0.0000 / 0.0000
     - 0.0012 / 0.0004

The stop error rose by 0.008 to 0.011 mV at 2 V/ms and by 0.011 to 0.023
mV at 5 V/ms, with the ramp, the currents and the erase unchanged. The
model bench's own program run, on the schematic top without the wire
estimates, still gives +0.143 mV at tt, so the rise comes with the drawn
wiring of the top. Which of its wires sets it has not been run. The sigma
comes from 20 samples, whose own spread is about 16 %. Our guess, not
shown by a run, is that the flat netlist hands the fixed seeds' draws to
other devices.

Error model
-----------

The model (model/error.py) refers everything to V_cg. For a target V_T and a
ramp S,

    e(V_T) = V_os(V_T) + S (t_comp(S) + t_stop) + S / (2 pi f_c)

with S = I_inj / (C_cg (1 + C_T / (A C_cg))). V_os is the comparator's trip
point less the target, found on a 0.2 V/ms ramp, t_comp its delay from the
crossing of that trip point at the write's own ramp and at 5 V/ms, t_stop
the charge that the cell still takes after comp rises, counted as time at the
steady injection rate, f_c the loop's lowest crossover over V_cg, A the OTA's gain with cgbus
at the target, and C_cg and C_T the coupling capacitor and the floating
gate's total capacitance. Each figure comes from a run of the blocks inside
the model bench at the same corner, on the same netlists as the program
bench. Values between the two characterised targets lie on a straight line.
The bench also runs the program deck itself and compares.

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - ss_cold
     - ff_hot
   * - Comparator trip point less target, 0.9 / 1.2 V (mV)
     - +0.023 / +0.023
     - -0.009 / +0.001
     - +0.029 / +0.029
   * - Comparator delay at the write's ramp, 0.9 / 1.2 V (ns)
     - 62.9 / 62.5
     - 75.8 / 74.6
     - 50.8 / 50.5
   * - Comparator delay at 5 V/ms, 0.9 / 1.2 V (ns)
     - 58.3 / 58.1
     - 69.3 / 68.7
     - 48.4 / 48.2
   * - Stop path, as charge after comp rises (ns)
     - 3.4
     - 4.4
     - 3.1
   * - OTA gain, cgbus at 0.9 / 1.2 V (dB)
     - 61.4 / 62.7
     - 63.1 / 63.6
     - 58.2 / 60.3
   * - Loop crossover, lowest over V_cg from 0.86 to 1.2 V (MHz)
     - 10.8
     - 8.6
     - 13.6
   * - C_cg (fF) and C_cg / C_T, on the drawn cell
     - 419 and 0.959
     - 472 and 0.966
     - 371 and 0.951
   * - Injection current (nA)
     - 0.798
     - 0.585
     - 1.175
   * - Ramp, model / program bench (V/ms)
     - 1.901 / 1.900
     - 1.239 / 1.238
     - 3.168 / 3.168
   * - Stop error, 0.9 V, model / transistors (mV)
     - +0.177 / +0.143
     - +0.113 / +0.088
     - +0.237 / +0.190
   * - Stop error, 1.2 V, model / transistors (mV)
     - +0.176 / +0.129
     - +0.121 / +0.097
     - +0.236 / +0.190
   * - Stop error at 5 V/ms, 0.9 / 1.2 V, model (mV)
     - +0.405 / +0.404
     - +0.452 / +0.458
     - +0.345 / +0.344
   * - Comparator input noise, 0.9 / 1.2 V (uV rms)
     - 21.8 / 21.4
     - 22.7 / 21.5
     - 24.9 / 24.6
   * - V_cg noise of the closed loop, cgbus at 0.9 / 1.2 V (uV rms)
     - 243.6 / 241.3
     - 222.5 / 217.1
     - 279.9 / 277.6

The transistor values in this table come from the program deck that the
model bench runs itself, and equal the program bench's own. The model is
high by 0.03 to 0.05 mV at every corner, well within the 0.5 mV of the
specification. Between 0.022 and 0.037 mV of it is the loop's lag
S / (2 pi f_c), which the model adds as written charge while the bench's
definition of the stop error leaves it out, because the bench refers the
charge to V_cg as V_cg is during the ramp. At 5 V/ms the model
predicts +0.41, +0.46 and +0.34 mV where the program_fast bench measured
+0.34, +0.39 and +0.29 mV on the drawn macro (worst of both writes at tt,
ss_cold and ff_hot).
C_cg is measured on the cell itself, against its control gate, so it holds
the drawn wiring between the control gate and the floating gate beside the
MIM (400, 453 and 352 fF alone at the three corners).

Repeatability is sqrt(sigma_comp^2 + sigma_loop^2). Both terms are
estimates from ``.noise``, because ngspice's devices make no noise in a
transient, integrated from 100 Hz (about the time between two writes of a
cell) to the comparator's whole band and to the loop's crossover. The loop
term dominates. At tt with cgbus at 0.9 V its largest parts are the iprog
source in the bias block (XMP4, 122 uV), the injection transistor itself (96 uV), the vsref
divider's diode (XMN3, 73 uV) and each of the three fingers of the OTA's
output-side folding sink (XMN2, 42 uV each). The names are the schematic's,
matched to the extracted devices by their nets. The fully-on g5v0d10v5 nFETs of the drain switch have negative
thermal noise in the kit's model and are left out. The loop term is taken
with cgbus at each of the two targets, where a write stops, and values
between lie on a straight line, as for the comparator's term.

.. image:: figures/model_stop_error.png
   :alt: predicted stop error against target at each corner, at the nominal ramp and at 5 V/ms

Reading a cell
--------------

A read sees the floating gate moved by Ccg/C_T of any change of vcg_read, so
vcg_read and vread are references that must not follow vdd. At vcg_read =
1.5 V and vread = 0.55 V both targets read in subthreshold at every corner.
Each read current changes by about -1.5 to -2.2 % for each mV of vcg_read,
which is the read sensitivity measured in the program bench. For example, a
cell written to 1.2 V reads 5.9 nA at tt, and 10 mV of error on vcg_read
moves that by about 17 %. A read takes the current of Mread (w 0.5, l 4) with
its source on vread and its drain held at 0 V by the reader.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Bench
   * - Read current, 0.9 V / 1.2 V cell (nA)
     -
     - 0.0161 / 5.88
     - 0.0035 / 3.38
     - 0.0765 / 10.21
     - drawn macro
     - program
   * - Read sensitivity, 0.9 V / 1.2 V cell (% per mV of vcg_read)
     -
     - -2.12 / -1.69
     - -2.27 / -1.92
     - -1.76 / -1.43
     - drawn macro
     - program
   * - Charge added to cell 2 by the write of cell 5 (mV)
     -
     - 0.0001
     - 0.0000
     - 0.0002
     - drawn macro
     - program

The read curve comes from the read_curve bench, which writes cell 2 to
0.9 V and cell 5 to 1.2 V without a ramp (their charge preset so that V_cg
sits exactly at the target at injection bias), puts the macro to sleep and
sweeps vcg_read from 1.30 to 1.55 V over 1 ms. At 1.5 V it reads 0.0164 and
5.86 nA at tt, within 1.6 % and 0.3 % of the program bench's reads
(``make plots`` at commit 9f3930c, drawn macro):

.. image:: figures/read_curve_tt.png
   :alt: read current of the 0.9 V and 1.2 V cells against vcg_read at tt

Area
----

Every leaf, the column and the macro are drawn, and each passes DRC
(KLayout's deck and Magic's full rules) and matches its schematic in LVS in
its own configuration. The macro is 258.91 x 91.99 um, 23,817 um2 against
the plan's 30,000 um2 (``signoff run signoff/macro.toml``). The leaves'
and the column's areas are as ``signoff run`` measured them on commit
05ed07e:

.. list-table::
   :header-rows: 1

   * - Leaf
     - Area (um2)
     - Outline (um)
   * - OTA
     - 1374
     - 33.75 x 40.71
   * - comparator
     - 3573
     - 58.63 x 60.94
   * - bias
     - 1869
     - 94.62 x 19.75
   * - level shifter and stop latch
     - 244
     - 26.83 x 9.09
   * - drain switch
     - 196
     - 11.47 x 17.08
   * - floating-gate cell (pitch 15.5 um)
     - 305
     - 15.50 x 19.70
   * - column: eight cells and five compensation units
     - 6070
     - 131.28 x 46.24
   * - macro
     - 23817
     - 258.91 x 91.99

.. image:: figures/leaves_layout.png
   :alt: The six drawn leaves, from left to right the OTA, comparator, bias, level shifter, drain switch and cell

The level shifter keeps its 1.8 V latch in its own p-tap ring and n-well,
and its two g5v0d10v5 nFETs in an isolated p-well on vneg inside a deep
n-well on vdd, whose n-well ring also holds its two g5v0d10v5 pFETs. The
drain switch does the same with its four nFETs and three inverter pFETs, and
its park pFET sits in an n-well of its own on vss. The junctions of the
isolated p-wells and deep n-wells are kit diodes beside each instance, with
the drawn area and perimeter (27.7 um2 and 21.3 um of p-well, 53.9 um2 and
29.6 um of deep n-well in the level shifter, 20.4 um2 and 19.7 um, 68.1 um2
and 33.1 um in the drain switch).

The cell places the switches and select inverter along its bottom edge under
the buses, Minj and Mread side by side above them, and Mtun at the top edge
in an n-well on vtun that runs across the cell, so eight cells placed at the
15.5 um pitch share one tunnelling well. The 14 x 14 um MIM covers the cell
above the buses. Its top plate is the floating gate, reached from the three
gates by one stack of met1, met2 and met3 up to met4. The pFET of the
control-gate switch sits at the right end of the switch row in an n-well of
its own on cg, so that it has no body effect when cg is low: with its well on
vdd the switch's pole into Ccg came near the loop's crossover at the bottom
of the write range at ss_cold. Each junction of that well stays reverse
biased, since an unselected cell's cg sits on vcg_read, above cgbus, and a
selected cell's cg follows cgbus. srcbus runs 0.14 um
wide with 0.7 um of space on either side, and the MIM's plate stays 0.68 um
clear of it, because its capacitance sets the loop's second pole.

The column places the eight cells at their pitch and the five 25 x 25 um
compensation units in a row below them on one met3 sheet on vss, with
cgbus taken up to the units' met4 plates at the column's end. The eight
Mtun share one n-well on vtun, 124 x 3.36 um, with 2 um to every other
well. It reaches the column's left and right edges and stops 1.19 um below
its top, so the macro keeps 2 um clear there. The column's own row holds
its capacitance at srcbus, the loop's source node, at 40 fF: it reads
34.86, 34.03 and 34.86 fF at tt, ss_cold and ff_hot on the extracted
column, against 6.49, 6.05 and 6.37 fF on its schematic.

.. image:: figures/column_layout.png
   :alt: The drawn column: eight cells in a row above five compensation units

The macro places the column at its right and the core to its left, with a
channel of 15.4 um between them for the buses and the two supply straps.
The bias runs along the bottom with its ports at the channel. The OTA sits
on it, turned so that its inputs and output face the channel, with its inn
level with the column's srcbus, so that srcbus crosses the channel on one
short line and its riser to the bias's iprog is the first in the channel.
The comparator stands at the left edge, beside vtarg's pin, and the level
shifter and drain switch sit over the OTA, 4 um apart for their deep
n-wells. drn runs 0.6 um wide from the drain switch into the channel and
down to the column. sel0 to sel7 run straight down from the column to the
bottom edge and iout0 to iout7 straight up to the top edge. No router was
used.

.. image:: figures/alyinject_layout.png
   :alt: The drawn macro: comparator, bias, OTA and stop path at the left, the column at the right

The plan budgets the wiring that the macro adds to its buses. The figures
are the capacitance on each net in the macro's extraction (``signoff
extract signoff/alyinject.toml`` on commit 9f3930c, to ground and coupling,
capacitance only), less that of the same nets in the column's and the
blocks' own extractions, so they are the macro's own wires:

.. list-table::
   :header-rows: 1

   * - Net
     - Column's wiring (fF)
     - Macro's own wire (fF)
     - Budget
   * - srcbus (C_s)
     - 23.4
     - 4.1
     - 5 fF for the wire from the column to the OTA and bias; 40 fF for
       the column's share, which column_ac reads as 34.9, 34.0 and 34.9 fF
   * - cgbus
     - 345.2
     - 30.6
     - 250 fF for all of cgbus's wire: over, at 376 fF
   * - drn
     - 36.4
     - 7.8
     - 150 fF for all of drn's wire: 46.9 fF with the drain switch's own

cgbus's wire stands over its budget because of the column. 292 fF of the
column's is to vss, most of it met4 over the compensation units' met3 plates
as Magic's tech file counts it. It adds 6 % to the 6.35 pF of compensation,
and the loop's margin is measured with it. Drawing the units' met4 as strips
raised it (design notes).

The floating gate has no diffusion that could carry an antenna diode, so its
metal must stay within the kit's antenna ratios to its 8 um2 of gate (Minj,
Mread and Mtun). signoff does not check antennas. The ratios below are
measured on the built GDS of the cell at commit 05ed07e, each layer's area or sidewall area
(perimeter times the layer's thickness in Magic's tech file) over the gate
area, against the partial-model limits of the antenna section of Magic's
sky130A tech file. The largest against its limit is the MIM's via3, 0.98
against 6.

.. list-table::
   :header-rows: 1

   * - Layer on the floating gate
     - Ratio
     - Limit
   * - poly beyond the gates (sidewall)
     - 0.72
     - 50
   * - licon / mcon / via1 / via2 (surface)
     - 0.07 / 0.07 / 0.003 / 0.005
     - 3 / 3 / 3 / 6
   * - li (sidewall)
     - 0.18
     - 75
   * - met1 / met2 / met3 (sidewall)
     - 1.67 / 0.63 / 0.25
     - 400
   * - via3 on the MIM (surface)
     - 0.98
     - 6
   * - met4 top-plate contact (sidewall)
     - 6.3
     - 400

