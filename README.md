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
target. vdd must stay on and vcg_read at its read level (1.5 V in the benches) through the erase,
because every sleeping control gate sits on vcg_read, which sets the floating gates' level and with it
the field across the tunnelling oxide. The deepest allowed erase, 1 s at 10.5 V, leaves a cell
written to 1.2 V at 155 mV at ss_cold, and the write back to 1.2 V then takes 848 us, well inside
the sequencer's timeout (`make erase-write VTUN=10.5`, doc/datasheet.rst, Erase).

The netlists in spice/ hold the kit's devices only. The charge that moves on and off each
floating gate has no kit device, so every bench adds it as an overlay: a Verilog-A model for
each cell (va/fgcharge.va), placed on the nets that the cell labels (fg, cg, chan and src) by
benches/overlay.spice in the benches that instantiate the macro, and by
benches/overlay_column.spice in those built from the blocks. Both name the nets as the drawn
column's extraction does (xcell2_fg). It reads the injection transistor's channel current across
a 100 ohm probe resistor in the cell, and its charge monitors (qmon0 to qmon7) are bench nodes.

```
 vtarg ----------------------------------------+
                                               v
 bias --ota_ibias--> OTA ----cgbus----+--> comparator --comp--> stop latch --> level shift --> drain switch
   |  \--vsref-->(+)  (-)  [6.4 pF]   |                          |    ^                           |
   |                   ^              v                  stopped |    | inj_en                    v
   |--iprog-------> srcbus <---- cell[sel]: Minj source          v    |                 drn: vneg (inject)
   |                              Ccg from cgbus             sequencer (SystemVerilog, 10 MHz)   or vss (park)
   \--comp_ibias--> comparator
 unselected cells: control gate on vcg_read, Minj source on vss; every Mread drives iout[k] from vread
```

## Results

Every figure below is from `make signoff` on commit 9f3930c, the sign-off step of the test command, which
ran `signoff run` on each configuration in signoff/, side by side. signoff/alyinject.toml, the drawn macro's
own configuration (signoff/macro.toml) and the seven block configurations (ota, comparator, bias,
level_shifter, drain_switch, fgcell and column) each ended SIGNOFF PASS, with nothing on the pending list,
and all eight planted faults were caught. The corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low), with
vneg = -2.5 V. The sigma rows run at tt only, the power-down row at ff_hot only, as the specification names
them. Stretch rows are printed and gate nothing. The erase rows and the rows of the level shifter, drain
switch, cell and column are budgets of the design, held in their configurations, not limits of the
specification. The macro's own row holds the specification's power-down limit on the drawn macro.

The whole macro is drawn: the six leaves (the OTA, comparator, bias, level shifter with the stop latch,
drain switch and floating-gate cell), the column of eight cells with its compensation capacitors, and the
top that joins them. The Source column says what was simulated. "Drawn macro" means the macro's whole
layout, extracted flat (capacitance only), with the charge overlay on every cell and the stop path's well
junctions beside it in the bench. "Extracted column and leaves" means a bench built from the blocks
(loop_ac, wake), with the column and the other five leaves from their layouts at the deck's top level and
5 fF for the wire from the column to the OTA and bias, where the macro's extraction has 4.1 fF.
"Extracted block" means that block's layout alone, in its own configuration. "Model" means the error model (model/) on block figures that the model bench
simulated on the extracted column and leaves at the same corner. The model bench's own program runs keep
the schematic top around the drawn column and leaves, so its agreement row compares the model with that
circuit.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| Stop error, worst of 0.9 V and 1.2 V (mV) | 1.5 at tt, 3 at every corner | 0.15 | 0.11 | 0.20 | drawn macro | program |
| Signed stop error, 0.9 V / 1.2 V write (mV) |  | +0.15 / +0.15 | +0.10 / +0.11 | +0.20 / +0.20 | drawn macro | program |
| Stop-error sigma, 1.2 V write, 20 mismatch samples (mV) | 1.2 | 0.57 |  |  | drawn macro | program |
| Stop error at 5 V/ms, worst of both writes (mV) | 3 (stretch) | 0.34 | 0.39 | 0.29 | drawn macro | program_fast |
| Ramp, program / program_fast (V/ms) |  | 1.90 / 5.00 | 1.24 / 5.00 | 3.17 / 5.00 | drawn macro | program, program_fast |
| Readback offset, drain parked (mV) |  | -20.6 | -17.7 | -25.2 | drawn macro | program |
| Active current, both rails (uA) | 700 at tt | 247 | 170 | 372 | drawn macro | program |
| Writes ended by done / timeouts |  | 2 / 0 | 2 / 0 | 2 / 0 | drawn macro | program |
| Loop phase margin, lowest of seven V_cg from 0.86 to 1.2 V, at -20 / 85 C (deg) | 55 | 68.2 / 68.3 | 66.6 / 68.4 | 67.6 / 67.7 | extracted column and leaves | loop_ac |
| V_cg of that lowest margin, at -20 / 85 C (V) |  | 0.88 / 1.10 | 0.86 / 1.10 | 0.86 / 1.10 | extracted column and leaves | loop_ac |
| Loop crossover, lowest of the seven V_cg, at -20 / 85 C (MHz), each at V_cg = 1.2 V |  | 10.7 / 10.8 | 8.6 / 8.9 | 13.4 / 13.6 | extracted column and leaves | loop_ac |
| OTA unity-gain bandwidth into 2 pF at -20 / 85 C (MHz) | 25 | 37.8 / 31.3 | 36.7 / 30.9 | 37.9 / 31.3 | extracted block | ota_ac |
| Wake, power-down release to ready (us) | 2 | 0.92 | 0.56 | 1.11 | extracted column and leaves | wake |
| Bias start-up to 95 %, in the macro (us) | 2 | 0.018 | 0.026 | 0.015 | extracted column and leaves | wake |
| Bias start-up to 95 %, bias alone (us) | 2 | 0.023 | 0.033 | 0.018 | extracted block | bias_start |
| Comparator trip-point sigma at 1.2 V, 20 mismatch samples (mV) | 1.2 | 0.79 |  |  | extracted block | comparator_tran |
| Power-down current, both rails (nA) | 500 at ff_hot |  |  | 204 | drawn macro | powerdown |
| Level shifter, comp to drive_b at -20 / 85 C (ns) | 10 (budget) | 0.75 / 0.71 | 1.29 / 1.11 | 0.45 / 0.45 | extracted block | level_shifter_tran |
| Drain switch, drive_b to drn parked at -20 / 85 C (ns) | 20 (budget) | 0.62 / 0.67 | 0.67 / 0.73 | 0.58 / 0.62 | extracted block | drain_switch_tran |
| Cell's gate share C_cg / C_T at write bias | 0.9 (budget) | 0.956 | 0.962 | 0.950 | extracted block | fgcell_ac |
| Column's capacitance at srcbus, cell 2 at write bias (fF) | 40 (budget) | 34.9 | 34.0 | 34.9 | extracted block | column_ac |
| Model against transistors, worst of both targets (mV) | 0.5 | 0.05 | 0.03 | 0.05 | model, extracted column and leaves | model |
| Predicted stop error, worst over 0.9 to 1.2 V (mV) | 1.5 at tt, 3 at every corner | 0.18 | 0.12 | 0.24 | model | model |
| Predicted stop error at 5 V/ms, worst over 0.9 to 1.2 V (mV) |  | 0.41 | 0.46 | 0.34 | model | model |
| Repeatability sigma, worst over 0.9 to 1.2 V (uV, an estimate from .noise) | 340 (stretch) | 245 | 224 | 281 | model | model |
| Erase time at vtun = 10 V, cell 5 from 1.2 V to 0.85 V (ms) | 1000 (budget) | 509 | 379 | 722 | drawn macro | erase |
| Level after 1 s at 10 V, cell 2 / cell 5 (mV) | 860 (budget) | 604 / 692 | 541 / 612 | 669 / 777 | drawn macro | erase |
| Erase time at 10 V from the model, and its difference from the bench (ms, %) |  | 508, -0.30 % | 378, -0.23 % | 719, -0.37 % | model | model |
| Read current, 0.9 V / 1.2 V cell (nA) |  | 0.0161 / 5.88 | 0.0035 / 3.38 | 0.0765 / 10.21 | drawn macro | program |
| Read sensitivity, 0.9 V / 1.2 V cell (% per mV of vcg_read) |  | -2.12 / -1.69 | -2.27 / -1.92 | -1.76 / -1.43 | drawn macro | program |
| Charge added to cell 2 by the write of cell 5 (mV) |  | 0.0001 | 0.0000 | 0.0002 | drawn macro | program |

Every erase figure rests on the tunnelling constants of the literature (Lenzlinger and Snow,
Fowler-Nordheim Tunneling into Thermally Grown SiO2), applied to the kit's oxide thickness, and none has
been checked against this oxide (doc/datasheet.rst, Erase).

The sequencer's rows, at one corner: its testbench ran 613 checks with no failure (sequencer_bench), the
reset test saw no unknown output bit over 132056 clock edges (sequencer_reset), and the kit's stock
OpenROAD flow on sky130hd routed it with no violation, a worst setup slack of 9.51 ns and a worst hold
slack of 0.22 ns over the slow and fast corners with a 5 % derate and a 100 ns clock (sequencer_flow).

The model adds the comparator's trip-point offset, its delay and the stop path's delay at the write's ramp,
and the loop's lag, each from a run of the blocks at the same corner (doc/datasheet.rst gives the
parameters). It runs 0.03 to 0.05 mV above its own transistor runs on the schematic top at every corner,
and 0.01 to 0.04 mV above the drawn macro. The planted comparator fault
moves its prediction to 31.7 mV at tt in the CI's fault run. The model and the transistors move together
under such a fault, which is why the model's own prediction has rows of its own. The model also
integrates the tunnelling law for the erase time, from a short run of the loop and the cell at the same
corner, and lands 0.23 to 0.37 % under the erase bench.

### The drawn leaves

Each leaf passes DRC (KLayout's deck and Magic's full rules) and matches its schematic in LVS alone, in its
own configuration, and every whole-circuit bench simulates its extraction. The stop path's nFETs sit in
isolated p-wells on vneg inside deep n-wells on vdd, and the well junctions, which Magic does not extract,
stand as kit diodes beside each instance with the drawn area and perimeter. The cell is 15.5 um wide, the
column's pitch, and its floating gate is the MIM's top plate, reached from the three gates by one short
stack. The pFET of its control-gate switch sits in an n-well of its own on the control gate, because with
its well on vdd the body effect left the switch too weak at the bottom of the write range at ss_cold
(doc/design_notes.rst). The floating gate has no diffusion for an antenna diode. Its largest antenna ratio against the
kit's limit is the MIM's via3, 0.98 against 6 (doc/datasheet.rst, Area).

| Leaf | Area (um2) | Outline (um) |
|---|---|---|
| OTA | 1374 | 33.75 x 40.71 |
| comparator | 3573 | 58.63 x 60.94 |
| bias | 1869 | 94.62 x 19.75 |
| level shifter and stop latch | 244 | 26.83 x 9.09 |
| drain switch | 196 | 11.47 x 17.08 |
| floating-gate cell | 305 | 15.50 x 19.70 |

![The six drawn leaves](doc/figures/leaves_layout.png)

Drawn against schematic, on the same circuit (the schematic runs are `signoff sim ... --schematic` at commit
a25c850, whose netlists, layouts and benches are those of b5496e1, with every leaf from its schematic, and
each block's row from its own configuration; the worse of -20 and 85 C where a row names both):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Level shifter delay, schematic / extracted (ns) | 0.51 / 0.75 | 0.94 / 1.29 | 0.27 / 0.45 |
| Drain switch park, schematic / extracted (ns) | 0.51 / 0.67 | 0.55 / 0.73 | 0.48 / 0.62 |
| Gate share, schematic / extracted | 0.971 / 0.956 | 0.975 / 0.961 | 0.966 / 0.950 |
| Stop error, worst of both writes, schematic / extracted (mV) | 0.11 / 0.14 | 0.06 / 0.10 | 0.15 / 0.19 |
| Loop phase margin, lower of -20 and 85 C, schematic / extracted (deg) | 76.0 / 64.7 | 75.0 / 63.6 | 76.3 / 65.0 |
| Erase time at 10 V, schematic / extracted (ms) | 481 / 519 | 360 / 387 | 680 / 736 |

The drawn leaves cost the loop 11 to 12 degrees, and most of it is the cell's: with the core already drawn,
drawing the cell and the stop path took 9.0 to 9.5 degrees at -20 C (four compensation units, `signoff run`
at commits 4091edd and 5d3cf0c). The cells' pieces of srcbus and their source wiring add about 34 fF to the
loop's source node, and the column's schematic then carried its own srcbus estimate on top. The cell's
srcbus runs narrow and alone to keep that down, and a fifth compensation unit (6.35 pF in all) keeps the
crossover low enough that the slowest crossed corner (ss silicon with low capacitors at -20 C) holds 57.9
degrees. The cell's wiring between control gate and floating gate adds about 5 % to C_cg, so the ramp is 4
to 5 % slower and the erase about 8 % longer. doc/design_notes.rst gives the runs behind each step.

### The drawn column

layout/column.py places the eight cells at the 15.5 um pitch from the cell's own draw function, so
the cells in the column are exactly the cell that passes DRC and LVS alone. The five compensation
units (25 x 25 um MIMs, 6.35 pF) sit in a row below the cells on one met3 sheet on vss, and cgbus
climbs to their met4 top plates at the column's end. The buses join by abutment, sel0 to sel7 run
down on met2 under the units to the bottom edge, and the eight Mtun share one n-well on vtun
(124 x 3.36 um) with 2 um to every other well, the kit's spacing for a well at 10 V. That well
reaches the column's left and right edges and stops 1.19 um below its top, so the macro must keep
2 um clear there. The column is 131.28 x 46.24 um (6070 um2), and it passes DRC and LVS alone in
signoff/column.toml. Every whole-circuit bench simulates its extraction.

![The drawn column](doc/figures/column_layout.png)

Its row, column_source_cap, holds the column's share of the loop's source node C_s: srcbus with
the eight source switches and the selected cell's Minj and n-well, read by column_ac at 1 MHz with
cell 2 at write bias. The first drawn column read 45.0 fF at tt against the 40 fF row, 28.5 fF of it
srcbus wiring in the cells. Msrc went from 1 to 0.42 um (it carries 1 uA inside the loop, at a
3.7 mV drop at tt) and the cell's MIM was lifted 2 um off srcbus, so the cell grew from 17.7 to
19.7 um tall. doc/design_notes.rst gives the runs.

| C_s at srcbus, column alone (fF) | tt | ss_cold | ff_hot |
|---|---|---|---|
| schematic, the same cell (scratch deck with the schematic's net names, `--schematic`) | 6.49 | 6.05 | 6.37 |
| extracted column (column_ac in signoff/column.toml, limit 40) | 34.86 | 34.03 | 34.86 |

Drawing the column changed the loop as below. "Before" is the CI run of commit b5496e1, where the
column was a schematic with a 10 fF srcbus estimate and the cell had the wide Msrc. "After" is the
CI run of commit cf079d6, on the drawn column with a 5 fF estimate for the wire from the column to the
OTA and bias, before loop_ac ran more than one V_cg.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Loop phase margin, lower of -20 and 85 C, before / after (deg) | 64.7 / 68.1 | 63.6 / 65.7 | 65.0 / 68.6 |
| Stop error, worst of both writes, before / after (mV) | 0.145 / 0.143 | 0.098 / 0.097 | 0.192 / 0.190 |
| Ramp, before / after (V/ms) | 1.92 / 1.90 | 1.26 / 1.24 | 3.20 / 3.17 |

The column's extraction puts 345 fF of wiring on cgbus, 292 fF of it to vss, which the plan's 250 fF
budget for all of cgbus's wire does not cover. Most of it is met4 over the compensation units' met3
plates as Magic's tech file counts it (84 aF/um2), so it adds to the compensation and moves no row.

### The drawn macro

layout/alyinject.py draws the whole macro as one cell, 258.91 x 91.99 um (23,817 um2 against the
plan's 30,000 um2). It places the column, the OTA, comparator, bias, level shifter and drain switch
from their own draw functions by explicit coordinates, so every block in the macro is the block that
passes DRC and LVS alone, and draws the buses between them, the met4 supply straps, the antenna diodes
and the pins. There is no router. The column stands at the right, the core at the left, and a 15.4 um
channel between them carries the buses and the channel's two supply straps. The bias runs along the
bottom with its ports at the channel, the OTA sits on it with its inputs and output turned to the
channel and its inn level with the column's srcbus, the comparator stands at the left edge beside the
vtarg pin, and the level shifter and drain switch sit over the OTA. The macro passes DRC (KLayout's
deck and Magic's full rules) and LVS whole, and its LEF passes signoff's lef check, in
signoff/macro.toml, which also holds the specification's power-down limit on the drawn macro
(macro_powerdown).

![The drawn macro](doc/figures/alyinject_layout.png)

The benches that instantiate the macro (program, program_fast, erase, erase_write, powerdown and
read_curve) now simulate its whole extraction, flat, with capacitance only. loop_ac and wake still
place the extracted column beside the extracted core at the deck's top level, with 5 fF for the wire
between the column and the OTA and bias, and the model keeps the schematic top around the drawn column
and leaves. signoff turns the overlay's names into the macro's (xdut.xcolumn.xcell2_fg becomes
xdut.xcolumn_xcell2_fg), and all 34 names that the benches give under xdut reach a net of the macro's
extraction.

The wires that the macro adds to its buses, from its extraction less the column's and the blocks' own
(`signoff extract` on commit 9f3930c):

| Net | Column's wiring (fF) | Macro's own wire (fF) | Budget |
|---|---|---|---|
| srcbus | 23.4 | 4.1 | 5 fF from the column to the OTA and bias |
| cgbus | 345.2 | 30.6 | 250 fF for all of cgbus's wire: over, at 376 fF |
| drn | 36.4 | 7.8 | 150 fF for all of drn's wire: 46.9 fF with the drain switch's own |

cgbus's wire stays over its budget because of the column: most of it is met4 over the compensation
units' met3 plates as Magic's tech file counts it, 6 % on top of the 6.35 pF of compensation, and the
loop's margin is measured with it. Drawing the units' met4 as strips raised it (doc/design_notes.rst).

The inputs that reach only gates (pd, sel0 to sel7, inj_en and vtarg) each carry a kit antenna diode
(sky130_fd_pr__diode_pw2nd_05v5) next to the pin, in spice/alyinject.spice as in the layout. vneg gets
none, because it goes below ground. spice/alyinject.spice holds only what Magic extracts, and the top's
wire estimates are gone. The floating gates reach no metal of the macro's own, so their antenna ratios
stay the cell's (largest 0.98 of the limit 6, the MIM's via3).

Drawing the macro moved the figures of the benches that instantiate it as below. "Column" is the CI run
of commit cf079d6, on the extracted column and leaves joined by the schematic top with its wire estimates
(srcbus 5 fF, cgbus 50 fF, drn 50 fF); "macro" is the CI run of commit b10850a, on the drawn macro. loop_ac, wake
and the blocks' own benches do not instantiate the macro, and their figures are unchanged.

| Figure, column / macro | tt | ss_cold | ff_hot |
|---|---|---|---|
| Stop error, worst of both writes (mV) | 0.143 / 0.152 | 0.097 / 0.108 | 0.190 / 0.199 |
| Stop error at 5 V/ms (mV) | 0.325 / 0.340 | 0.371 / 0.395 | 0.276 / 0.287 |
| Stop-error sigma, 20 samples (mV) | 0.595 / 0.661 | | |
| Ramp (V/ms) | 1.900 / 1.900 | 1.238 / 1.238 | 3.168 / 3.168 |
| Active current (uA) | 246.8 / 246.8 | 169.5 / 169.5 | 372.2 / 372.2 |
| Power-down current (nA) | | | 202.8 / 202.8 |
| Erase time at 10 V (ms) | 509.3 / 509.3 | 378.8 / 378.8 | 721.7 / 721.7 |
| Read current of the 1.2 V cell (nA) | 5.88 / 5.88 | 3.38 / 3.38 | 10.20 / 10.20 |

The stop error rose by 0.008 to 0.011 mV at 2 V/ms and by 0.011 to 0.023 mV at 5 V/ms. The model
bench's own program run, on the schematic top without the wire estimates, still gives 0.143 mV at tt,
so the rise comes with the macro's drawn wiring, not with the estimates' removal. Which of its wires
sets it has not been run. The sigma comes from 20 samples, whose own spread is about 16 %. Our guess, not
shown by a run, is that the flat netlist hands the fixed seeds' draws to other devices. The
erase-write at 10.5 V and ss_cold, outside CI, ends as on the drawn column: cell 5 starts
from 155 mV and is written back to 1.2 V in 848 us, 33 % inside the disarm time (`make erase-write
VTUN=10.5 CORNER=ss_cold` on commit 9f3930c, the same to 0.1 us as on commit 5f59db0).

Eight planted faults are [[fault]] entries, each a patch applied to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| one_compensation_unit | cgbus compensation drawn as one 1.27 pF unit instead of five, in the column's layout script and its schematic | loop_phase_margin (33.2 deg at ss_cold, -20 C) |
| comparator_load_link | a load link of the comparator's first_p side drawn to the wrong strip, in the layout script and the schematic, so the comparator trips about 31 mV high | model_stop_error_typ (31.7 mV at tt) |
| pair_rows_same_side | the comparator pair's second row wired to the wrong drain track | lvs, in signoff/comparator.toml |
| mtun_well_on_vss | the cell's Mtun well tap drawn onto the vss rail instead of vtun | lvs, in signoff/fgcell.toml |
| riser_short_of_met4 | the column's cgbus via stack stopped at met3, so the compensation units' top plates sit on a net of their own | lvs, in signoff/column.toml |
| at_target_window_short | at_target's 5-cycle window compared with < instead of <= | sequencer_bench (1 failure) |
| erase_keeps_flags | the written flags cleared by rst_n only, so they survive an erase | sequencer_bench (52 failures) |
| srcbus_via_left_out | the macro's via from the column's srcbus to its riser in the channel left out, so the OTA's inn and the bias's iprog never meet the cells | lvs, in signoff/macro.toml |

![Program bench at tt](doc/figures/program_tt.png)

![Loop gain at tt](doc/figures/loop_gain_tt.png)

![Model stop error against target](doc/figures/model_stop_error.png)

![Read curve at tt](doc/figures/read_curve_tt.png)

![Erase time against vtun](doc/figures/erase_time.png)

`make signoff` took 46 min 4 s of wall time on 8 cores for commit 9f3930c, the nine configurations side
by side: alyinject 2764 s, comparator 232 s, macro 162 s, drain_switch 91 s, column 81 s, fgcell 74 s, ota
68 s, level_shifter 64 s and bias 57 s, with a few single-bench runs sharing the machine. That is over the
30 minutes that CI aims at. This machine runs the same decks about twice as slowly as the one on which
`.ci/run` took 22 min 53 s for commit b10850a: the slowest single simulations, the program and program_fast
decks at ss_cold on the flat extraction, took 314 s of user and 3.4 s of system CPU each when run again
here under /usr/bin/time from the decks of this run, against 152 and 153 s there, so both are over the
plan's 4 CPU-minutes here. The cell's last change does not slow them: the program deck at tt of the cell
before it (commit 2465d9d) and of 9f3930c, run here side by side, took 373.6 and 363.4 s of user CPU. The
erase-write deck, outside CI, is slower: 879 s of CPU for the 10.5 V case at ss_cold on the drawn macro
(587 s on the earlier machine, sharing it with CI).

`make plots` makes the program and read-curve plots from fresh tt runs on the drawn macro, the loop-gain
plot from loop_ac on the extracted column and leaves, the model's stop error and erase time against
target and vtun from the model bench at every corner, and the layout pictures from the built GDS. The
plots committed here were made at commit 9f3930c. `make crossings` runs each block's shortest bench, the
column's, and the program, erase and powerdown benches at the crossed corners (slow and hot at the low
supply, fast and hot at the low supply, fast and cold at the high supply, and slow and fast silicon
against the other resistor and capacitor corner). At commit 9f3930c every run ended with its figures and
nothing failed: a loop margin of at least 61.2 degrees over the seven V_cg (slow silicon with low resistors
and capacitors, -20 C, at 0.86 V), column_ac between 34.0 and 34.9 fF, both writes done at every crossing
with a stop error of at most 0.21 mV, and at most 203 nA asleep. doc/design_notes.rst has the tables.

## Pins

Every pin sits on the macro's edge, on its own metal, one above each cell for iout and one below each
cell for sel. The LEF (`make views`) gives each pin's rectangle.

| Pin | Direction | Use | Edge | Metal |
|---|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | bottom and top, two straps each | met4 |
| vneg | supply | injection rail, -2.5 V | top, over the drain switch | met4 |
| vtarg | analog in | target for V_cg, 0.9 to 1.2 V | left | met3 |
| vcg_read | analog in | control-gate level of every cell that is not being written (1.5 V) | left | met3 |
| vread | analog in | source of every read pFET (0.55 V) | left | met3 |
| iout[7:0] | analog out | read currents, drains of the read pFETs | top | met3 |
| vtun | analog in | tunnelling well of the eight cells: 0 V in use, 10 V (at most 10.5 V) during an erase | right, along the tunnelling well | met4 |
| pd | digital in | power-down, high in sleep. It must be high at least once after vdd is up, before the first wake, or the bias never starts | bottom | met2 |
| sel[7:0] | digital in | one-hot cell select | bottom | met2 |
| inj_en | digital in | arms injection; low clears the stop latch | bottom | met2 |
| stopped | digital out | stop latch state, held while inj_en is high. While inj_en is low it follows comp, with a pulse of about 5 ns at wake | bottom | met2 |
| erase | digital in, sequencer | high for the whole erase; puts the macro to sleep and clears every written flag without the clock | sequencer's | |

pd, sel[7:0], inj_en and vtarg each carry a kit antenna diode inside the macro. For a chip, the views
are build/layout/alyinject.gds and build/layout/alyinject.lef (`make views`, which builds both from the
layout scripts, the LEF by Magic from the GDS), the port-only rtl/alyinject_blackbox.v, and
spice/alyinject.spice with the blocks' netlists. The LEF obstructs met1 to met4 over the whole macro and
met5 over the column, where the GDS also keeps met5 fill out, so no chip wire passes over a floating
gate. doc/datasheet.rst (Integration) gives each pin's place, the straps and the antenna areas.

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
| `make erase-write VTUN=10.5 CORNER=ss_cold` | writes cell 5 to 1.2 V, erases the column for 1 s at VTUN (10 V unless given), then writes cell 5 to 1.2 V again from its erased level, outside CI |
| `make test` | the test command: builds everything (the layouts too), runs the unit tests, the sequencer's Icarus testbench and reset test, and `signoff run` on each configuration in signoff/, side by side, with each one's verdict and wall time at the end |
| `make bench BENCH=loop_ac CORNER=ff_hot` | one bench at one corner |
| `make layout` | builds the six leaves', the column's and the macro's GDS in build/layout from the layout scripts |
| `make views` | builds the macro's GDS and, from it by Magic, its LEF abstract in build/layout, for a chip's flow with the port-only rtl/alyinject_blackbox.v |
| `make plots` | remakes the plots in doc/figures from fresh tt runs, the model at every corner (stop error and erase time) and the built GDS |
| `make crossings` | each block's shortest bench at the crossed corners, outside CI |

The datasheet (doc/datasheet.rst) gives the write sequence, the read interface and the rules
of use; doc/design_review.rst and doc/design_notes.rst keep the review cases and the failures
met while the circuit was built.

`signoff run` prints its verdict on the last line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the pending list
(signoff/pending), which also lists every part of the specification not built yet.
