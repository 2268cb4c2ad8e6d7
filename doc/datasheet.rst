alyinject datasheet
===================

alyinject writes the eight floating-gate cells of one filter-bank column and
then sleeps. A write ramps the selected cell's control gate at about 2 V/ms,
under feedback that holds its injection transistor's source still, and stops
when the control gate reaches vtarg. In this release the OTA, comparator
and bias are drawn, and every whole-circuit figure below comes from their
extracted layouts together with the schematics of the cells, switches and
level shifter. Each figure names the run that made it and what was
simulated.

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
   * - qmon[7:0]
     - simulation only
     - charge monitor of the injection model (1 V for 10 fC)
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

The sequencer (rtl/sequencer.sv) runs these pins from a start request. It adds
``rewrite`` (in), and ``busy``, ``done``, ``at_target``, ``timeout`` and
``refused`` (out).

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

Every write adds charge and there is no erase. So the sequencer keeps a
written flag for each cell, set by done or at_target, and refuses a start to a
written cell unless rewrite is high (refused is set). The flags are cleared
only by reset. After a reset the sequencer no longer knows which cells were
written, so the user must not start a cell that holds its target again, and
must set rewrite only to raise a target on purpose.

Performance
-----------

From ``.ci/run`` on a clean clone of commit 722db99, which ran ``signoff run``
on each configuration. signoff/alyinject.toml ended SIGNOFF OPEN with every
transistor row met, and ota, comparator and bias each ended SIGNOFF PASS.
Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors
high), ff_hot (1.98 V, 85 C, low), vneg = -2.5 V. "Extracted core" is the
whole circuit with the OTA, comparator and bias from their layouts
(capacitance only). A block named as extracted was simulated alone from its
layout. The OTA's own bench feeds it a 7 uA bias, the low end of what the
bias block gives.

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
     - 0.09
     - 0.20
     - extracted core
     - program
   * - Signed stop error, 0.9 V / 1.2 V write (mV)
     -
     - +0.15 / +0.13
     - +0.07 / +0.09
     - +0.17 / +0.20
     - extracted core
     - program
   * - Stop-error sigma, 1.2 V write, 20 mismatch samples (mV)
     - 1.2
     - 0.62
     -
     -
     - extracted core
     - program
   * - Ramp (V/ms)
     -
     - 2.01
     - 1.31
     - 3.38
     - extracted core
     - program
   * - Readback offset, drain parked (mV)
     -
     - -19.1
     - -16.5
     - -23.4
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
     - 66.7 / 67.8
     - 65.8 / 67.7
     - 66.7 / 67.5
     - extracted core
     - loop_ac
   * - Loop crossover at -20 / 85 C (MHz)
     -
     - 13.7 / 13.4
     - 11.1 / 11.0
     - 17.1 / 16.9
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

Reading a cell
--------------

A read sees the floating gate moved by Ccg/C_T of any change of vcg_read, so
vcg_read and vread are references that must not follow vdd. At vcg_read =
1.5 V and vread = 0.55 V both targets read in subthreshold at every corner.
Each read current changes by about -1.5 to -2.2 % for each mV of vcg_read,
which is the read sensitivity measured in the program bench.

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
     - 0.0107 / 4.87
     - 0.0023 / 2.70
     - 0.0520 / 8.52
     - extracted core
     - program
   * - Read sensitivity, 0.9 V / 1.2 V cell (% per mV of vcg_read)
     -
     - -2.15 / -1.77
     - -2.11 / -2.00
     - -1.82 / -1.51
     - extracted core
     - program
   * - Charge added to cell 2 by the write of cell 5 (mV)
     -
     - 0.0001
     - 0.0000
     - 0.0011
     - extracted core
     - program

Area
----

The drawn blocks, as ``signoff run`` measured them on the same commit. The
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

