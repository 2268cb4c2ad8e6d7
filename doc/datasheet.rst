alyinject datasheet
===================

alyinject writes the eight floating-gate cells of one filter-bank column and
then sleeps. A write ramps the selected cell's control gate at about 2 V/ms,
under feedback that holds its injection transistor's source still, and stops
when the control gate reaches vtarg. An erase by Fowler-Nordheim tunnelling
takes charge off all eight cells at once, so a column can be written again.
In this release the OTA, comparator and bias are drawn, and every
whole-circuit figure below comes from their extracted layouts together with
the schematics of the cells, switches and level shifter. The floating gates'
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
     - power-down, high in sleep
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
     - the last write stopped within 5 cycles of arm, so the cell was
       already at or above its target
   * - timeout
     - out
     - the last write ran 65535 cycles (6.55 ms) without a stop
   * - refused
     - out
     - the last start named a written cell without rewrite (a start
       dropped during an erase leaves it low)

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

The program bench shows a whole write of each target at tt:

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
  above the cell's present value. A cell that is already above it trips at
  once, takes one stop delay's worth of charge (the 0.13 mV above) and
  reports at_target. To lower a cell, erase the column and write every cell
  again.
- at_target means the cell was at or above its target when injection was
  armed. Its value is whatever it held before, not the new target.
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
- vtun must stay at or below 10.5 V, the rating of the g5v0d10v5 junctions.
  Below 9.5 V the erase slows sharply (the curve below).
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
extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - Erase time at 10 V, cell 5 from 1.2 V to 0.85 V (ms)
     - 1000
     - 481
     - 360
     - 680
   * - Level after 1 s at 10 V, cell 2 / cell 5 (mV)
     - 860
     - 596 / 678
     - 533 / 601
     - 661 / 764
   * - Level lost, cell 2 / cell 5 (mV)
     -
     - 304 / 522
     - 367 / 599
     - 239 / 436
   * - Erase time at 10 V from the model (ms), and its difference from the bench
     -
     - 479, -0.38 %
     - 359, -0.29 %
     - 677, -0.49 %
   * - Floating gate of a 1.2 V cell asleep at vtun = 10 V, model's block run (V)
     -
     - -0.080
     - -0.208
     - +0.066
   * - Field across Mtun's oxide at the start, model's block run (MV/cm)
     -
     - 8.58
     - 8.69
     - 8.45
   * - C_T at erase bias, model's block run (fF)
     -
     - 418
     - 470
     - 369

The budgets are the design's own, not the specification's. A cell written
high falls further than one written low (522 mV against 304 mV at tt), so an erase
also brings the cells closer together. The model (model/erase.py)
integrates dQ/dt = I_tun(V_tun - V_fg(Q)) with V_fg(Q) = V_fg0 + Q / C_T from
a short run of the loop and the cell at the same corner, which presets a
1.2 V write, puts the blocks to sleep and steps vtun, and it refers the
charge to the written level as the write does. It gives the erase time
against vtun:

.. image:: figures/erase_time.png
   :alt: erase time against vtun from 9.5 to 10.5 V at each corner, with the erase bench's point at 10 V

A write after an erase starts far below its target. ``make erase-write``
writes cell 5 to 1.2 V, erases the column for 1 s at 10 V, and writes cell 5
to 1.2 V again with the loop armed from bench sources and the stop latch
ending the write: at tt the write started at 680 mV, took 259 us at
2.01 V/ms, and stopped 0.15 mV above the target, as the program bench's
1.2 V write does (``make erase-write`` at commit 3ec820d, extracted core).

Performance
-----------

From ``.ci/run`` on a clean clone of commit 3ec820d with an empty HOME, which
ran ``signoff run`` on each configuration. Each of signoff/alyinject.toml,
ota.toml, comparator.toml and bias.toml ended SIGNOFF PASS, with nothing on
the pending list. The erase rows are budgets of the design, not limits of
the specification. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C,
resistors and capacitors high), ff_hot (1.98 V, 85 C, low), vneg = -2.5 V.
"Extracted core" is the whole circuit with the OTA, comparator and bias from
their layouts (capacitance only) and the rest from its schematic. A block
named as extracted was simulated alone from its layout. "Model" is the error
model on block figures that the model bench simulated at that corner. The
OTA's own bench feeds it a 7 uA bias, the low end of what the bias block
gives. Stretch rows are printed and gate nothing.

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
     - 0.14
     - 0.08
     - 0.19
     - extracted core
     - program
   * - Signed stop error, 0.9 V / 1.2 V write (mV)
     -
     - +0.13 / +0.14
     - +0.08 / +0.08
     - +0.19 / +0.17
     - extracted core
     - program
   * - Stop-error sigma, 1.2 V write, 20 mismatch samples (mV)
     - 1.2
     - 0.60
     -
     -
     - extracted core
     - program
   * - Stop error at 5 V/ms, worst of both writes (mV)
     - 3 (stretch)
     - 0.31
     - 0.35
     - 0.26
     - extracted core
     - program_fast
   * - Ramp, program / program_fast (V/ms)
     -
     - 2.01 / 5.00
     - 1.31 / 4.98
     - 3.38 / 5.00
     - extracted core
     - program, program_fast
   * - Readback offset, drain parked (mV)
     -
     - -19.3
     - -16.6
     - -23.7
     - extracted core
     - program
   * - Active current, both rails (uA)
     - 700 at tt
     - 247
     - 170
     - 372
     - extracted core
     - program
   * - Writes ended by done / timeouts
     -
     - 2 / 0
     - 2 / 0
     - 2 / 0
     - extracted core
     - program
   * - Loop phase margin at -20 / 85 C (deg)
     - 55
     - 67.3 / 68.9
     - 66.3 / 68.4
     - 67.6 / 68.1
     - extracted core
     - loop_ac
   * - Loop crossover at -20 / 85 C (MHz)
     -
     - 13.8 / 13.5
     - 11.1 / 11.1
     - 17.2 / 17.1
     - extracted core
     - loop_ac
   * - OTA unity-gain bandwidth into 2 pF at -20 / 85 C (MHz)
     - 25
     - 37.8 / 31.3
     - 36.7 / 30.9
     - 37.9 / 31.3
     - extracted OTA
     - ota_ac
   * - Wake, power-down release to ready (us)
     - 2
     - 0.93
     - 0.48
     - 1.12
     - extracted core
     - wake
   * - Bias start-up to 95 %, in the macro (us)
     - 2
     - 0.018
     - 0.026
     - 0.015
     - extracted core
     - wake
   * - Bias start-up to 95 %, bias alone (us)
     - 2
     - 0.023
     - 0.033
     - 0.018
     - extracted bias
     - bias_start
   * - Comparator trip-point sigma at 1.2 V, 20 mismatch samples (mV)
     - 1.2
     - 0.79
     -
     -
     - extracted comparator
     - comparator_tran
   * - Power-down current, both rails (nA)
     - 500 at ff_hot
     -
     -
     - 203
     - extracted core
     - powerdown
   * - Model against transistors, worst of both targets (mV)
     - 0.5
     - 0.04
     - 0.04
     - 0.06
     - model and extracted core
     - model
   * - Predicted stop error, worst over 0.9 to 1.2 V (mV)
     - 1.5 at tt, 3 at every corner
     - 0.17
     - 0.12
     - 0.23
     - model
     - model
   * - Repeatability sigma, worst over 0.9 to 1.2 V (uV, an estimate)
     - 340 (stretch)
     - 263
     - 251
     - 301
     - model
     - model
   * - Erase time at 10 V, cell 5 from 1.2 V to 0.85 V (ms)
     - 1000 (budget)
     - 481
     - 360
     - 680
     - extracted core
     - erase
   * - Level after 1 s at 10 V, cell 2 / cell 5 (mV)
     - 860 (budget)
     - 596 / 678
     - 533 / 601
     - 661 / 764
     - extracted core
     - erase

The programming loop, broken at the OTA output with the drain on vneg
(loop_ac at tt and 27 C, extracted core, from ``make plots``):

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

Error model
-----------

The model (model/error.py) refers everything to V_cg. For a target V_T and a
ramp S,

    e(V_T) = V_os(V_T) + S (t_comp(S) + t_stop) + S / (2 pi f_c)

with S = I_inj / (C_cg (1 + C_T / (A C_cg))). V_os is the comparator's trip
point less the target, found on a 0.2 V/ms ramp, t_comp its delay from the
crossing of that trip point at the write's own ramp and at 5 V/ms, t_stop
the charge that the cell still takes after comp rises, counted as time at the
steady injection rate, f_c the loop's crossover, A the OTA's gain with cgbus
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
     - +0.022 / +0.022
     - -0.010 / -0.001
     - +0.028 / +0.028
   * - Comparator delay at the write's ramp, 0.9 / 1.2 V (ns)
     - 61.5 / 61.2
     - 73.4 / 72.6
     - 49.6 / 49.4
   * - Comparator delay at 5 V/ms, 0.9 / 1.2 V (ns)
     - 57.5 / 57.3
     - 67.9 / 67.5
     - 47.6 / 47.4
   * - Stop path, as charge after comp rises (ns)
     - 2.1
     - 2.7
     - 1.8
   * - OTA gain, cgbus at 0.9 / 1.2 V (dB)
     - 61.4 / 62.7
     - 63.1 / 63.6
     - 58.2 / 60.3
   * - Loop crossover (MHz)
     - 13.6
     - 11.1
     - 17.1
   * - C_cg (fF) and C_cg / C_T
     - 400 and 0.974
     - 453 and 0.979
     - 352 and 0.968
   * - Injection current (nA)
     - 0.806
     - 0.594
     - 1.188
   * - Ramp, model / program bench (V/ms)
     - 2.011 / 2.011
     - 1.312 / 1.311
     - 3.374 / 3.376
   * - Stop error, 0.9 V, model / transistors (mV)
     - +0.173 / +0.129
     - +0.108 / +0.084
     - +0.233 / +0.192
   * - Stop error, 1.2 V, model / transistors (mV)
     - +0.173 / +0.144
     - +0.117 / +0.078
     - +0.232 / +0.169
   * - Stop error at 5 V/ms, 0.9 / 1.2 V, model (mV)
     - +0.378 / +0.377
     - +0.414 / +0.422
     - +0.322 / +0.321
   * - Comparator input noise, 0.9 / 1.2 V (uV rms)
     - 22.1 / 21.7
     - 23.3 / 22.0
     - 25.2 / 24.9
   * - V_cg noise of the closed loop (uV rms)
     - 262
     - 250
     - 300

The transistor values in this table come from the program deck that the
model bench runs itself, and equal the program bench's own. The model is
high by 0.02 to 0.06 mV at every corner, well within the 0.5 mV of the
specification. Between 0.019 and 0.031 mV of it is the loop's lag
S / (2 pi f_c), which the model adds as written charge while the bench's
definition of the stop error leaves it out, because the bench refers the
charge to V_cg as V_cg is during the ramp. At 5 V/ms the model
predicts +0.38, +0.42 and +0.32 mV where the program_fast bench measured
+0.31, +0.35 and +0.26 mV (worst of both writes at tt, ss_cold and ff_hot).

Repeatability is sqrt(sigma_comp^2 + sigma_loop^2). Both terms are
estimates from ``.noise``, because ngspice's devices make no noise in a
transient, integrated from 100 Hz (about the time between two writes of a
cell) to the comparator's whole band and to the loop's crossover. The loop
term dominates. At tt its largest parts are the iprog source in the bias
block (XMP4, 131 uV), the injection transistor itself (105 uV), the vsref
divider's diode (XMN3, 81 uV) and each of the three fingers of the OTA's
output-side folding sink (XMN2, 44 uV each). The names are the schematic's,
matched to the extracted devices by their nets. The fully-on g5v0d10v5 nFETs of the drain switch have negative
thermal noise in the kit's model and are left out. The loop run keeps the
stored charge of loop_ac, so cgbus sits at 1.07, 0.97 and 1.18 V at the
three corners.

.. image:: figures/model_stop_error.png
   :alt: predicted stop error against target at each corner, at the nominal ramp and at 5 V/ms

Reading a cell
--------------

A read sees the floating gate moved by Ccg/C_T of any change of vcg_read, so
vcg_read and vread are references that must not follow vdd. At vcg_read =
1.5 V and vread = 0.55 V both targets read in subthreshold at every corner.
Each read current changes by about -1.5 to -2.2 % for each mV of vcg_read,
which is the read sensitivity measured in the program bench. For example, a
cell written to 1.2 V reads 5.1 nA at tt, and 10 mV of error on vcg_read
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
     - 0.0123 / 5.14
     - 0.0026 / 2.85
     - 0.0598 / 9.02
     - extracted core
     - program
   * - Read sensitivity, 0.9 V / 1.2 V cell (% per mV of vcg_read)
     -
     - -2.14 / -1.74
     - -2.16 / -1.97
     - -1.79 / -1.48
     - extracted core
     - program
   * - Charge added to cell 2 by the write of cell 5 (mV)
     -
     - 0.0001
     - 0.0000
     - 0.0012
     - extracted core
     - program

The read curve comes from the read_curve bench, which writes cell 2 to
0.9 V and cell 5 to 1.2 V without a ramp (their charge preset so that V_cg
sits exactly at the target at injection bias), puts the macro to sleep and
sweeps vcg_read from 1.30 to 1.55 V over 1 ms. At 1.5 V it reads 0.0123 and
5.13 nA at tt, within 0.3 % of the program bench's reads
(``make plots`` at commit dcdcb68, extracted core):

.. image:: figures/read_curve_tt.png
   :alt: read current of the 0.9 V and 1.2 V cells against vcg_read at tt

Area
----

The drawn blocks, as ``signoff run`` measured them on commit 3ec820d. The
cells, switches, level shifter and compensation capacitor are not drawn in
this release, so the macro's own area is not known yet.

.. list-table::
   :header-rows: 1

   * - Block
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

.. image:: figures/core_layout.png
   :alt: The drawn OTA, comparator and bias, from left to right

