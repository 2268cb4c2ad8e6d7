Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below is a failing case that was
worked by hand. A second reading of the plan added case 7. Cases 8 to 12 come
from a review of the plan's later stages (the drawn core, the model and the
logic flow), and cases 13 to 16 from a review of the first cut's netlists and
waveforms. The table says how the design answers each case and which run
shows it.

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
     - the model bench at every corner (``model.loop_noise_uv`` and the
       largest contributions in its log)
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
