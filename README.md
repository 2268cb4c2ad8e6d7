# alyinject

alyinject is a hard analog macro for SKY130 that writes the eight floating-gate cells
setting the corner currents of one filter-bank column on an acoustic sensor chip. It
writes each cell to within 3 mV of its target and then sleeps.

A write uses below-ground hot-electron injection with linearised feedback. The selected
cell's injection pFET carries a fixed programming current (iprog) from srcbus while its
drain is pulled to a -2.5 V rail. A folded-cascode OTA holds srcbus at vsref by driving
the control-gate bus (cgbus), so the floating gate stays put while electrons arrive and
V_cg ramps linearly, at about 2 V/ms. A comparator watches cgbus against vtarg and ends
injection through a stop latch and the drain switch, with no clock in that path. The
sequencer only selects the cell, waits out the wake-up, arms, and reports the result.

An erase takes charge off all eight cells at once by Fowler-Nordheim tunnelling. Each cell
carries a small pFET capacitor (Mtun) on its floating gate, with its well on the vtun pin. With
the macro asleep and the sequencer's erase input high, the host holds vtun at 10 V for 1 s, and
every written level falls below 0.86 V, so each cell can be written again from below its lowest
target.

The netlists in spice/ hold the kit's devices only. The charge that moves on and off each
floating gate has no kit device, so every bench adds it as an overlay: a Verilog-A model for
each cell (va/fgcharge.va), placed by benches/overlay.spice on the nets that the cell labels
(fg, cg, chan and src). It reads the injection transistor's channel current across a 100 ohm
probe resistor in the cell, and its charge monitors (qmon0 to qmon7) are bench nodes.

```
 vtarg ----------------------------------------+
                                               v
 bias --ota_ibias--> OTA ----cgbus----+--> comparator --comp--> stop latch --> level shift --> drain switch
   |  \--vsref-->(+)  (-)   [5 pF]    |                          |    ^                           |
   |                   ^              v                  stopped |    | inj_en                    v
   |--iprog-------> srcbus <---- cell[sel]: Minj source          v    |                 drn: vneg (inject)
   |                              Ccg from cgbus             sequencer (SystemVerilog, 10 MHz)   or vss (park)
   \--comp_ibias--> comparator
 unselected cells: control gate on vcg_read, Minj source on vss; every Mread drives iout[k] from vread
```

## Results

Every figure below is from `.ci/run` on a clean clone of commit 3ec820d with an empty HOME, which ran
`signoff run` on each configuration in signoff/. signoff/alyinject.toml, ota.toml, comparator.toml and
bias.toml each ended SIGNOFF PASS, with nothing on the pending list, and all five planted faults were
caught. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high) and
ff_hot (1.98 V, 85 C, low), with vneg = -2.5 V. The sigma rows run at tt only, the power-down row at ff_hot
only, as the specification names them. Stretch rows are printed and gate nothing. The erase rows are
budgets of the design, held in signoff/alyinject.toml, not limits of the specification.

The Source column says what was simulated. "Extracted core" means the whole circuit with the OTA, comparator
and bias from their drawn layouts (capacitance only) and the cells, switches and level shifter from their
schematics with estimated wire loads, with the charge overlay on every cell. "Extracted block" means that
block's layout alone, in its own configuration. "Model" means the error model (model/) on block figures
that the model bench simulated on the extracted core at the same corner.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| Stop error, worst of 0.9 V and 1.2 V (mV) | 1.5 at tt, 3 at every corner | 0.14 | 0.08 | 0.19 | extracted core | program |
| Signed stop error, 0.9 V / 1.2 V write (mV) |  | +0.13 / +0.14 | +0.08 / +0.08 | +0.19 / +0.17 | extracted core | program |
| Stop-error sigma, 1.2 V write, 20 mismatch samples (mV) | 1.2 | 0.60 |  |  | extracted core | program |
| Stop error at 5 V/ms, worst of both writes (mV) | 3 (stretch) | 0.31 | 0.35 | 0.26 | extracted core | program_fast |
| Ramp, program / program_fast (V/ms) |  | 2.01 / 5.00 | 1.31 / 4.98 | 3.38 / 5.00 | extracted core | program, program_fast |
| Readback offset, drain parked (mV) |  | -19.3 | -16.6 | -23.7 | extracted core | program |
| Active current, both rails (uA) | 700 at tt | 247 | 170 | 372 | extracted core | program |
| Writes ended by done / timeouts |  | 2 / 0 | 2 / 0 | 2 / 0 | extracted core | program |
| Loop phase margin at -20 / 85 C (deg) | 55 | 67.3 / 68.9 | 66.3 / 68.4 | 67.6 / 68.1 | extracted core | loop_ac |
| Loop crossover at -20 / 85 C (MHz) |  | 13.8 / 13.5 | 11.1 / 11.1 | 17.2 / 17.1 | extracted core | loop_ac |
| OTA unity-gain bandwidth into 2 pF at -20 / 85 C (MHz) | 25 | 37.8 / 31.3 | 36.7 / 30.9 | 37.9 / 31.3 | extracted block | ota_ac |
| Wake, power-down release to ready (us) | 2 | 0.93 | 0.48 | 1.12 | extracted core | wake |
| Bias start-up to 95 %, in the macro (us) | 2 | 0.018 | 0.026 | 0.015 | extracted core | wake |
| Bias start-up to 95 %, bias alone (us) | 2 | 0.023 | 0.033 | 0.018 | extracted block | bias_start |
| Comparator trip-point sigma at 1.2 V, 20 mismatch samples (mV) | 1.2 | 0.79 |  |  | extracted block | comparator_tran |
| Power-down current, both rails (nA) | 500 at ff_hot |  |  | 203 | extracted core | powerdown |
| Model against transistors, worst of both targets (mV) | 0.5 | 0.04 | 0.04 | 0.06 | model, extracted core | model |
| Predicted stop error, worst over 0.9 to 1.2 V (mV) | 1.5 at tt, 3 at every corner | 0.17 | 0.12 | 0.23 | model | model |
| Predicted stop error at 5 V/ms, worst over 0.9 to 1.2 V (mV) |  | 0.38 | 0.42 | 0.32 | model | model |
| Repeatability sigma, worst over 0.9 to 1.2 V (uV, an estimate from .noise) | 340 (stretch) | 263 | 251 | 301 | model | model |
| Erase time at vtun = 10 V, cell 5 from 1.2 V to 0.85 V (ms) | 1000 (budget) | 481 | 360 | 680 | extracted core | erase |
| Level after 1 s at 10 V, cell 2 / cell 5 (mV) | 860 (budget) | 596 / 678 | 533 / 601 | 661 / 764 | extracted core | erase |
| Erase time at 10 V from the model, and its difference from the bench (ms, %) |  | 479, -0.38 % | 359, -0.29 % | 677, -0.49 % | model | model |
| Read current, 0.9 V / 1.2 V cell (nA) |  | 0.0123 / 5.14 | 0.0026 / 2.85 | 0.0598 / 9.02 | extracted core | program |
| Read sensitivity, 0.9 V / 1.2 V cell (% per mV of vcg_read) |  | -2.14 / -1.74 | -2.16 / -1.97 | -1.79 / -1.48 | extracted core | program |
| Charge added to cell 2 by the write of cell 5 (mV) |  | 0.0001 | 0.0000 | 0.0012 | extracted core | program |

Every erase figure rests on the tunnelling constants of the literature (Lenzlinger and Snow,
Fowler-Nordheim Tunneling into Thermally Grown SiO2), applied to the kit's oxide thickness, and none has
been checked against this oxide (doc/datasheet.rst, Erase).

The sequencer's rows, at one corner: its testbench ran 613 checks with no failure (sequencer_bench), the
reset test saw no unknown output bit over 132056 clock edges (sequencer_reset), and the kit's stock
OpenROAD flow on sky130hd routed it with no violation, a worst setup slack of 9.51 ns and a worst hold
slack of 0.22 ns over the slow and fast corners with a 5 % derate and a 100 ns clock (sequencer_flow).

The model adds the comparator's trip-point offset, its delay and the stop path's delay at the write's ramp,
and the loop's lag, each from a run of the blocks at the same corner (doc/datasheet.rst gives the
parameters). It runs 0.04 to 0.06 mV above the transistors at every corner. The planted comparator fault
moves its prediction to 31.7 mV at tt in the CI's fault run. The model and the transistors move together
under such a fault, which is why the model's own prediction has rows of its own. The model also
integrates the tunnelling law for the erase time, from a short run of the loop and the cell at the same
corner, and lands 0.3 to 0.5 % under the erase bench.

The overlay was checked against the netlists it replaced before anything else changed: `signoff run` on the
overlay alone gave the same figures as the run before it, within 0.021 mV of stop error, and both runs'
program decks at ss_cold agree within 5 uV once reltol is tightened, so the difference is the simulator's
step sequence (doc/design_notes.rst). Mtun then added about 5 fF to each floating gate at write bias
(12 fF with vtun at 10 V): C_cg / C_T fell from 0.985 to 0.974 at tt, and the loop's margin moved by under
1 degree.

The OTA's bandwidth comes from the OTA alone, fed by a 7 uA bench sink (the low end of what the bias block
gives) and loaded by 2 pF. Drawn against schematic, the OTA loses under 1 % of its bandwidth and the loop
about 3 degrees of phase margin (`signoff sim ... --schematic` against the CI run; the OTA's schematic runs
are from commit 722db99, whose OTA is unchanged, and the loop's from commit cb0738d, whose loop bench and
circuit differ from the CI run's only in how the unselected cells' retention is held at 1 Gohm for the
operating point):

| Corner and temperature | OTA ugb, schematic / extracted (MHz) | Loop margin, schematic / extracted (deg) |
|---|---|---|
| tt, -20 C | 38.0 / 37.8 | 70.4 / 67.3 |
| tt, 85 C | 31.4 / 31.3 | 71.8 / 68.9 |
| ss_cold, -20 C | 36.9 / 36.7 | 69.1 / 66.3 |
| ss_cold, 85 C | 31.0 / 30.9 | 71.2 / 68.4 |
| ff_hot, -20 C | 38.0 / 37.9 | 70.8 / 67.6 |
| ff_hot, 85 C | 31.4 / 31.3 | 71.1 / 68.1 |

The drawn core, from left to right the OTA (1374 um2), the comparator (3573 um2) and the bias (1869 um2),
as `signoff run` measured them:

![Drawn core](doc/figures/core_layout.png)

![Program bench at tt](doc/figures/program_tt.png)

![Loop gain at tt](doc/figures/loop_gain_tt.png)

![Model stop error against target](doc/figures/model_stop_error.png)

![Read curve at tt](doc/figures/read_curve_tt.png)

![Erase time against vtun](doc/figures/erase_time.png)

`.ci/run` took 24 min 14 s (1454 s) of wall time on 8 cores for that commit, with an empty HOME and other
runs beside it, and 18 min 55 s (1135 s) alone for commit 8808d00, whose later changes are comments and
documents only and whose figures were the same to every printed digit. The slowest
single simulation is the program deck at ss_cold: run again under /usr/bin/time from the CI run's deck it took
159 s of user and 2 s of system CPU, 2.7 of the 4 CPU-minutes budgeted. The erase deck at ss_cold took 20 s, and the model bench
at ss_cold, which runs the program and erase decks beside its block runs, took 416 s of user and 7 s of system CPU in
all, and 4 min 11 s of wall time on two processes (`signoff sim` under /usr/bin/time, on the CI clone).

`make plots` makes the program, loop-gain and read-curve plots from fresh tt runs on the extracted core, the
model's stop error and erase time against target and vtun from the model bench at every corner, and the
layout picture from the built GDS. The plots committed here were made at commit dcdcb68. `make crossings`
runs each block's shortest bench at the crossed corners (slow and hot at the low supply, fast and hot at the low supply, fast and cold at the high supply, and slow and fast silicon against
the other resistor and capacitor corner). Its results are in doc/design_notes.rst.

Five planted faults are [[fault]] entries, each a patch applied to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| one_compensation_unit | cgbus compensation drawn as one 1.27 pF unit instead of four | loop_phase_margin (39.0 deg at ss_cold, -20 C) |
| comparator_load_link | a load link of the comparator's first_p side drawn to the wrong strip, in the layout script and the schematic, so the comparator trips about 31 mV high | model_stop_error_typ (31.7 mV at tt) |
| pair_rows_same_side | the comparator pair's second row wired to the wrong drain track | lvs, in signoff/comparator.toml |
| at_target_window_short | at_target's 5-cycle window compared with < instead of <= | sequencer_bench (1 failure) |
| erase_keeps_flags | the written flags cleared by rst_n only, so they survive an erase | sequencer_bench (52 failures) |

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vneg | supply | injection rail, -2.5 V |
| vtarg | analog in | target for V_cg, 0.9 to 1.2 V |
| vcg_read | analog in | control-gate level of every cell that is not being written (1.5 V) |
| vread | analog in | source of every read pFET (0.55 V) |
| iout[7:0] | analog out | read currents, drains of the read pFETs |
| vtun | analog in | tunnelling well of the eight cells: 0 V in use, 10 V (at most 10.5 V) during an erase |
| pd | digital in | power-down, high in sleep |
| sel[7:0] | digital in | one-hot cell select |
| inj_en | digital in | arms injection; low clears the stop latch |
| stopped | digital out | stop latch state, held while inj_en is high. While inj_en is low it follows comp, with a pulse of about 5 ns at wake |
| erase | digital in, sequencer | high for the whole erase; puts the macro to sleep and clears every written flag without the clock |

The sequencer (rtl/sequencer.sv) drives pd, sel and inj_en from a 10 MHz clock and adds
busy, done, at_target, timeout and refused. A written cell takes another write only with
rewrite set or after an erase, because every write adds charge. Its erase input acts without
the clock, as rst_n does: while it is high the macro sleeps, a write in progress ends with
neither done nor at_target, a start is dropped and every written flag is clear. A start is
taken from the third clock edge after erase falls.

## Using it

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45
with XSPICE and the Icarus co-simulation library, OpenVAF, Icarus Verilog, Magic, Netgen and
KLayout (for signoff's DRC and LVS), Yosys and OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME` (for the sequencer's flow), GNU time, and the SKY130 kit in `$PDK_ROOT`. Python
packages, the klayout module for the layout scripts among them, come from requirements.txt
into build/venv.

| Command | What it does |
|---|---|
| `make write` | builds the charge overlay and the sequencer image, then writes cell 2 to 0.9 V and cell 5 to 1.2 V at tt and prints the figures (`CORNER=ss_cold` for another corner) |
| `make erase-write` | writes cell 5 to 1.2 V, erases the column at 10 V for 1 s, then writes cell 5 to 1.2 V again from its erased level, outside CI |
| `make test` | the test command: builds everything (the layouts too), runs the unit tests, the sequencer's Icarus testbench and reset test, and `signoff run` on each configuration in signoff/ |
| `make bench BENCH=loop_ac CORNER=ff_hot` | one bench at one corner |
| `make layout` | builds build/layout/{ota,comparator,bias}.gds from the layout scripts |
| `make plots` | remakes the plots in doc/figures from fresh tt runs, the model at every corner (stop error and erase time) and the built GDS |
| `make crossings` | each block's shortest bench at the crossed corners, outside CI |

The datasheet (doc/datasheet.rst) gives the write sequence, the read interface and the rules
of use; doc/design_review.rst and doc/design_notes.rst keep the review cases and the failures
met while the circuit was built.

`signoff run` prints its verdict on the last line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the pending list
(signoff/pending), which also lists every part of the specification not built yet.
