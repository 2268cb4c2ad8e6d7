alyinject datasheet
===================

alyinject writes the eight floating-gate cells of one filter-bank column and
then sleeps. A write ramps the selected cell's control gate at about 2 V/ms,
under feedback that holds its injection transistor's source still, and stops
when the control gate reaches vtarg. This release is a first cut on
transistors. Every figure below comes from the schematic (no layout is
drawn yet), and each names the run that made it.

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

From ``signoff run signoff/alyinject.toml`` on the schematic, in a clean clone
of commit 04f243f (SIGNOFF OPEN, every transistor row met). Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C,
resistors and capacitors high), ff_hot (1.98 V, 85 C, low), vneg = -2.5 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Stop error, worst of 0.9 V and 1.2 V (mV)
     - 1.5 at tt, 3 at every corner
     - 0.09
     - 0.05
     - 0.13
     - program
   * - Signed stop error, 0.9 V / 1.2 V write (mV)
     -
     - +0.09 / +0.09
     - +0.05 / +0.05
     - +0.13 / +0.13
     - program
   * - Stop-error sigma, 1.2 V write, 20 mismatch samples (mV)
     - 1.2
     - 0.65
     -
     -
     - program
   * - Ramp (V/ms)
     -
     - 2.01
     - 1.31
     - 3.37
     - program
   * - Readback offset, drain parked (mV)
     -
     - -19.1
     - -16.5
     - -23.4
     - program
   * - Active current, both rails (uA)
     - 700 at tt
     - 196
     - 136
     - 294
     - program
   * - Writes ended by done / timeouts
     -
     - 2 / 0
     - 2 / 0
     - 2 / 0
     - program
   * - Loop phase margin at -20 / 85 C (deg)
     - 55
     - 73.7 / 74.2
     - 72.9 / 73.9
     - 73.7 / 74.1
     - loop_ac
   * - Loop crossover at -20 / 85 C (MHz)
     -
     - 11.3 / 11.1
     - 9.0 / 9.0
     - 14.2 / 14.0
     - loop_ac
   * - OTA unity-gain bandwidth into 2 pF at -20 / 85 C (MHz)
     - 25
     - 33.7 / 34.2
     - 29.1 / 30.0
     - 39.1 / 39.6
     - ota_ac
   * - Wake, power-down release to ready (us)
     - 2
     - 0.96
     - 0.62
     - 1.15
     - wake
   * - Bias start-up to 95 % (us)
     - 2
     - 0.079
     - 0.114
     - 0.052
     - wake
   * - Power-down current, both rails (nA)
     - 500 at ff_hot
     -
     -
     - 202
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
     - Bench
   * - Read current, 0.9 V / 1.2 V cell (nA)
     -
     - 0.0107 / 4.86
     - 0.0023 / 2.70
     - 0.0519 / 8.50
     - program
   * - Read sensitivity, 0.9 V / 1.2 V cell (% per mV of vcg_read)
     -
     - -2.15 / -1.77
     - -2.11 / -2.00
     - -1.82 / -1.51
     - program
   * - Charge added to cell 2 by the write of cell 5 (mV)
     -
     - 0.0001
     - 0.0000
     - 0.0011
     - program

Area
----

No layout is drawn in this release, so the area is not known yet.
