Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below is a failing case that was
worked by hand. A second reading of the plan added case 7. Cases 8 to 12 come
from a review of the plan's later stages (the drawn core, the model and the
logic flow), and cases 13 to 16 from a review of the first cut's netlists and
waveforms. Cases 17 to 21 come from a review of the later plan, which moves
the floating gate's charge into a bench overlay, adds the tunnelling erase,
and draws the cell and the stop path. Cases 22 to 26 come from a review of
the plan's drawn column and macro. The table says how the design answers
each case and which run shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Parking the drain after a stop lifts the floating gate, the loop pulls
       V_cg back under V_targ within about 60 ns and comp falls again. A comp
       pulse that short slips between the 100 ns clock edges, so the
       sequencer misses the stop, times out after 6.55 ms, and the second
       write of a run never starts.
     - serious
     - The stop latch in level_shifter holds its state until inj_en falls and
       brings it out as ``stopped``. The sequencer synchronises ``stopped``,
       never comp.
     - program bench at every corner (``writes_done = 2``, ``timeouts = 0``);
       sequencer testbench case with a 30 ns comp pulse
   * - 2
     - With vcg_read on vdd, a read sees the gate move by Ccg/C_T of any
       supply change. At about 2 % of subthreshold current per mV, a 1 %
       droop moves every stored current by about 45 %.
     - serious
     - vcg_read and vread are reference pins held apart from vdd (1.5 V and
       0.55 V in the benches), inside the range that keeps every switch
       junction reverse biased.
     - program bench reads both cells at fixed vcg_read and vread at every
       corner (``iread2_na``, ``iread5_na``)
   * - 3
     - An at-target check made with the drain parked sees V_cg 1 to 20 mV
       low, passes a cell that is already over target, and reports a write
       with several mV of error as done.
     - minor
     - The sequencer arms first and reports at_target when ``stopped``
       arrives within 5 cycles of arm.
     - sequencer_bench, cases "cell at target when armed" and "cell at
       target at arm" (comp high at arm, 50 ns after, and over arm)
   * - 4
     - Arming at 20 cycles is exactly the 2 us wake limit, so a design that
       only just meets the limit could arm while comp is still invalid and
       stop a write that wrote nothing.
     - serious
     - The wake wait is 22 cycles. In power-down cgbus is pulled to vss and
       comp is held low, so V_cg settles from below and comp stays low.
     - wake bench at every corner; the sequencer's 22-cycle wait in the
       d_cosim smoke bench and the sequencer testbench
   * - 5
     - The source-node pole was taken as iprog/U_T over C_s. With the n-well
       on the source, g_s is the gate transconductance, so the pole sits at
       33 to 45 MHz and an OTA that just meets 25 MHz leaves about 50 degrees
       of margin at ff_hot.
     - serious
     - About 5 pF on cgbus moves the crossover to near 10 MHz, C_s is kept
       under 60 fF with the well counted, and the OTA's input pair is small.
     - loop_ac at every corner at -20 C and 85 C
   * - 6
     - The CPU estimate missed nine long runs and the slow ss_cold ramp.
     - minor
     - The slowest program run is the ss_cold one, and it is held under
       4 CPU-minutes.
     - CPU time of the ss_cold program run and the CI wall time, recorded
       with each release
   * - 7
     - A repeat write of a finished cell adds the charge of one comparator
       and stop delay each time (about 0.8 mV at 4 V/ms), because parking
       the drain drops comp and the next arm injects again. There is no
       erase, so the error grows with every repeat.
     - serious in use
     - The sequencer keeps a written flag for each cell, cleared only by
       reset, and refuses a start to a written cell unless ``rewrite`` is
       set (``refused`` reports it). The datasheet gives the rule.
     - sequencer testbench and the d_cosim smoke bench (refused repeat,
       rewrite override)
   * - 8
     - The wake bench read the bias current through a device inside the
       OTA. Once the OTA is drawn its extracted netlist is flat and
       renumbered, the probe fails, and wake_time and bias_startup fail at
       every corner.
     - serious
     - No bench probes a device inside a drawn block. wake is built from
       the blocks and reads the current through a 0 V source in the wire
       from the bias block to the OTA.
     - wake at every corner on the extracted core
   * - 9
     - A comparator slip of about 3 mV moves the model and the transistors
       alike, so model.agreement_mv stays small and no model row catches it.
     - serious
     - The model prints its worst predicted stop error over 0.9 to 1.2 V,
       held by model_stop_error_typ and model_stop_error, and the planted
       fault names model_stop_error_typ.
     - the model bench at every corner; the planted fault
       comparator_load_link (a first_p load link drawn to the wrong strip)
       moves model.stop_error_mv to 31.7 mV at tt while model.agreement_mv
       stays at 0.04 mV, and model_stop_error_typ catches it
   * - 10
     - A slip patched into a drawn block's schematic reaches no simulation,
       because the benches run the netlist extracted from the unpatched GDS.
     - serious
     - Circuit faults go into blocks that stay schematic, or patch the
       layout script and rebuild the GDS in the fault's build step. The
       layout fault does the latter.
     - the comparator's planted layout fault, caught by lvs;
       comparator_load_link patches the layout script and the schematic and
       rebuilds the comparator's GDS in its build step
   * - 11
     - A resistor drawn as series strips extracts about 11 % high, because
       each strip adds its heads. The bias current falls 15 to 19 %, the
       OTA's ugb falls near its limit and the ss_cold ramp falls below what
       the program bench's fixed second start needs.
     - serious
     - Each resistor is written in the schematic strip by strip, as drawn,
       and the lengths are re-centred. The second write starts 10 us later,
       so each write has 1.3 times the time it needs at the slowest ramp.
     - bias_start and ota_ac on the extracted blocks; program at ss_cold on
       the extracted core
   * - 12
     - Repeatability from the OTA's and comparator's own .noise misses the
       iprog mirror and the vsref divider, about 95 uV where the loop gives
       about 210 uV.
     - minor (stretch row)
     - sigma_loop from .noise of the closed loop, with the largest
       contributions printed.
     - the model bench at every corner (``model.loop_noise_09_uv`` and
       ``loop_noise_12_uv``, with the largest contributions in its log)
   * - 13
     - The isolated p-well and deep n-well junctions of the level shifter
       and drain switch were left out. Without area the kit's diode is a
       square metre and leaks milliamps.
     - minor (record)
     - Both junctions are back with their drawn area and perimeter. The
       p-well junction uses the kit's model without series resistance,
       because the other one's resistance turns rounding error into
       microamps (design notes).
     - powerdown at ff_hot, program at every corner
   * - 14
     - While inj_en is low, ``stopped`` follows comp, which pulses for about
       5 ns as cgbus rises at wake. The pin table said it is held, and the
       sequencer testbench's analog model kept it low while disarmed.
     - minor
     - The datasheet states the pin's behaviour. The testbench's model is to
       follow the transistor latch, pulse at wake included.
     - datasheet pin table; sequencer_bench, with the pulse in every wake
       and swept over each of the 22 wake edges
   * - 15
     - A write that times out leaves its cell's written flag clear, so the
       next start to it is taken without rewrite.
     - minor
     - A timeout sets the written flag as done and at_target do.
     - sequencer_bench, case "timed-out cell refused without rewrite, taken
       with it"
   * - 16
     - The comparator bench measures delay from the nominal crossing, so a
       sample's offset reads as delay.
     - minor
     - The model takes the delay from the crossing of the trip point found
       on a slow ramp.
     - the model bench's comparator runs at every corner
   * - 17
     - A bench that holds the cell at write bias with the overlay's injection
       on has no DC solution, because only the 1e15 ohm retention path can
       return the 0.8 nA of injection. Source stepping lands on a floating
       gate at -5.5e8 V and the gate share still reads 0.994.
     - serious
     - The cell's AC bench turns the overlay's injection and tunnelling off
       and prints V(fg) at its operating point. The drain switch's bench
       loads drn with unselected cells and a 1 uA source.
     - fgcell_ac at every corner on the drawn cell, which prints V(fg) at
       its operating point (-0.64, -0.76 and -0.50 V, with 1 uA in Minj),
       and drain_switch_tran at every corner on the drawn drain switch
       (CI run of commit b5496e1)
   * - 18
     - An erase defined by 300 mV of loss leaves a cell written to 1.2 V at
       0.90 V. A write to 0.9 V then trips at arm, reports at_target with
       whatever the erase left, and injection can't lower it.
     - serious
     - An erase is defined by the level it reaches: cell 5 from 1.2 V down
       to 0.85 V (``erase.erase_ms``), and every written cell below 0.86 V
       after 1 s at 10 V (``erase.level_mv``).
     - erase bench at every corner (rows erase_time and erase_level);
       ``make erase-write``
   * - 19
     - The erase time did not follow from the cited tunnelling constants,
       and the oxide voltage was taken as a round 9.5 V where the sleep level
       gives 10.0 to 10.3 V. With 2 um2 of Mtun the erase misses 1 s at
       ff_hot.
     - serious
     - The overlay's A and B are stated with their source and t_ox is the
       kit's toxe. V_ox comes from each corner's own sleep level in the
       transistor run, Mtun is 2 x 2 um, and the erase phase of the bench
       steps at 1 ms.
     - erase bench at every corner; the model's erase time and its agreement
       with the bench at 10 V
   * - 20
     - The erase input acted only on clock edges while the host may stop the
       clock for the erase. An erase raised in the middle of a write with the
       clock stopped would leave the OTA on and the drain on vneg for up to a
       second, and the write would later report done with its flag set.
     - serious
     - erase acts without the clock, as rst_n does. While it is high the
       macro sleeps, a write in progress ends with neither done nor
       at_target, a start is dropped and every written flag is clear. A start
       is taken from the third clock edge after erase falls.
     - sequencer_bench, the erase cases (with the clock stopped for the
       whole erase, in the wake, in injection, in the hold, a start during
       and just after an erase); the planted fault erase_keeps_flags
   * - 21
     - The layout table put five nFETs in the drain switch's isolated p-well
       and its park pFET in the n-well on vdd, while the netlist has four
       nFETs and the park pFET's body on vss. The cell's floating gate was to
       run on poly and met1 only, yet it is the MIM's top plate.
     - minor
     - Four nFETs in the isolated p-well, three pFETs in n-well on vdd and
       the park pFET in its own n-well on vss. The floating gate climbs to
       met4 in one short stack away from drn and vtun.
     - lvs in signoff/drain_switch.toml and signoff/fgcell.toml, matched
       in the CI run of commit b5496e1; the planted fault mtun_well_on_vss
       is caught by the cell's lvs
   * - 22
     - The macro's schematic would still hold the stop path's well diodes,
       which Magic does not extract, and the ideal well capacitors of the
       cell and the column. LVS counts the kit diodes and refuses ideal
       elements, so the drawn macro would fail LVS and with it every bench
       that instantiates it.
     - serious
     - A drawn block's netlist holds only what Magic extracts. The column
       lost its wire estimates and Cwell_vtun (the cell had lost Cwell),
       and the level shifter's and drain switch's well diodes stand in the
       benches beside the instance that holds the wells, with the drawn
       area and perimeter. The drawn macro's netlist lost the top's wire
       estimates and holds its antenna diodes as they are drawn.
     - lvs in signoff/column.toml, signoff/fgcell.toml and
       signoff/macro.toml; powerdown at ff_hot with the diodes in the
       bench (202.8 nA before the move and on the drawn macro)
   * - 23
     - The erase bench carried each cell's charge through a name built in
       a loop, which signoff does not rewrite for an extracted cell, so on
       a drawn column or macro erase_time and erase_level would fail.
     - serious
     - Every probe and alter names a cell's nets literally, cell by cell,
       as the drawn column's extraction does (xdut.xcolumn.xcell2_fg).
     - erase at every corner on the drawn column
   * - 24
     - A second overlay with flat names for the macro's benches would reach
       no net when the model pastes those decks onto its schematic top.
     - serious
     - One overlay for the benches that instantiate the macro, with the
       drawn column's names. The benches built from blocks (loop_ac, wake
       and the model's loop decks) place the column at the deck's top
       level as Xcolumn with an overlay of their own. The model lists the
       column and keeps its schematic top. On the drawn macro signoff turns
       the overlay's names into the macro's (xdut.xcolumn_xcell2_fg), and
       all 34 names that the benches give under xdut reach a net of the
       macro's extraction.
     - model, loop_ac and wake at every corner on the drawn column;
       program, program_fast, erase, powerdown and read_curve on the drawn
       macro
   * - 25
     - ``make signoff`` ran the configurations one after another, leaving
       cores idle behind single-thread jobs, and with more configurations
       CI would pass 30 minutes.
     - serious
     - The configurations run side by side, each one's wall time printed,
       and the sequencer's flow is the first bench of its configuration.
     - CI's wall time, serial and side by side, in the README
   * - 26
     - loop_ac carried the buses as typed-in capacitances, so a longer
       srcbus would move no figure although C_s sets the loop's second
       pole.
     - minor
     - The column is drawn and signed off alone with its own row on C_s
       (column_source_cap, at most 40 fF), and loop_ac and wake simulate
       the extracted column with only the 5 fF wire to the OTA and bias as
       an estimate.
     - column_ac at every corner (34.9, 34.0 and 34.9 fF); loop_ac on the
       drawn column; the drawn macro's extraction puts 4.1 fF of wire on
       srcbus between the column and the OTA and bias
   * - 27
     - loop_ac held one stored charge and missed the bottom of a 0.9 V
       write, 50.7 degrees at ss_cold, -20 C, 0.86 V.
     - serious
     - Seven V_cg from 0.86 to 1.2 V, and Mcgp's well on cg.
     - loop_ac, worst 66.6 degrees
   * - 28
     - A rewrite allowed just below its target trips at arm and reports
       at_target while the cell stays low, and pd had no power-up rule.
     - minor
     - Rewrites need 40 mV, and at_target and pd's rule are stated.
     - datasheet's Rules of use and pin tables
