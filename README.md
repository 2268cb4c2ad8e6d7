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

Every figure below is from `signoff run signoff/alyinject.toml` on the schematic (no layout is drawn yet),
in a clean clone of commit 04f243f, which ended SIGNOFF OPEN with every transistor row met.
The last column names the bench. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and
capacitors high) and ff_hot (1.98 V, 85 C, low), with vneg = -2.5 V. The sigma row runs at tt only, the
power-down row at ff_hot only, as the specification names them.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Stop error, worst of 0.9 V and 1.2 V (mV) | 1.5 at tt, 3 at every corner | 0.09 | 0.05 | 0.13 | program |
| Signed stop error, 0.9 V / 1.2 V write (mV) |  | +0.09 / +0.09 | +0.05 / +0.05 | +0.13 / +0.13 | program |
| Stop-error sigma, 1.2 V write, 20 mismatch samples (mV) | 1.2 | 0.65 |  |  | program |
| Ramp (V/ms) |  | 2.01 | 1.31 | 3.37 | program |
| Readback offset, drain parked (mV) |  | -19.1 | -16.5 | -23.4 | program |
| Active current, both rails (uA) | 700 at tt | 196 | 136 | 294 | program |
| Writes ended by done / timeouts |  | 2 / 0 | 2 / 0 | 2 / 0 | program |
| Loop phase margin at -20 / 85 C (deg) | 55 | 73.7 / 74.2 | 72.9 / 73.9 | 73.7 / 74.1 | loop_ac |
| Loop crossover at -20 / 85 C (MHz) |  | 11.3 / 11.1 | 9.0 / 9.0 | 14.2 / 14.0 | loop_ac |
| OTA unity-gain bandwidth into 2 pF at -20 / 85 C (MHz) | 25 | 33.7 / 34.2 | 29.1 / 30.0 | 39.1 / 39.6 | ota_ac |
| Wake, power-down release to ready (us) | 2 | 0.96 | 0.62 | 1.15 | wake |
| Bias start-up to 95 % (us) | 2 | 0.079 | 0.114 | 0.052 | wake |
| Power-down current, both rails (nA) | 500 at ff_hot |  |  | 202 | powerdown |
| Read current, 0.9 V / 1.2 V cell (nA) |  | 0.0107 / 4.86 | 0.0023 / 2.70 | 0.0519 / 8.50 | program |
| Read sensitivity, 0.9 V / 1.2 V cell (% per mV of vcg_read) |  | -2.15 / -1.77 | -2.11 / -2.00 | -1.82 / -1.51 | program |
| Charge added to cell 2 by the write of cell 5 (mV) |  | 0.0001 | 0.0000 | 0.0011 | program |

![Program bench at tt](doc/figures/program_tt.png)

![Loop gain at tt](doc/figures/loop_gain_tt.png)

`.ci/run` took 8 minutes of wall time on 8 cores for that commit (55 CPU-minutes). The slowest program
run, at ss_cold, took 101 s of CPU when its deck from that run was run again alone under /usr/bin/time.

The two plots are made by `make plots` from fresh tt runs of the program and loop_ac benches (schematic).

Not built yet, and so on the pending list: the error model and its rows (model_agreement, and the stretch
row repeatability), the sequencer's sign-off benches and its OpenROAD flow, the drawn OTA, comparator and
bias, the 5 V/ms stretch bench, and the planted model, layout and logic faults.

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vneg | supply | injection rail, -2.5 V |
| vtarg | analog in | target for V_cg, 0.9 to 1.2 V |
| vcg_read | analog in | control-gate level of every cell that is not being written (1.5 V) |
| vread | analog in | source of every read pFET (0.55 V) |
| iout[7:0] | analog out | read currents, drains of the read pFETs |
| qmon[7:0] | simulation only | charge monitor of the injection model, 1 V per 10 fC |
| pd | digital in | power-down, high in sleep |
| sel[7:0] | digital in | one-hot cell select |
| inj_en | digital in | arms injection; low clears the stop latch |
| stopped | digital out | stop latch state, held while inj_en is high. While inj_en is low it follows comp, with a pulse of about 5 ns at wake |

The sequencer (rtl/sequencer.sv) drives pd, sel and inj_en from a 10 MHz clock and adds
busy, done, at_target, timeout and refused. A written cell takes another write only with
rewrite set, because there is no erase and every write adds charge.

## Using it

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45
with XSPICE and the Icarus co-simulation library, OpenVAF, Icarus Verilog, and the SKY130
kit in `$PDK_ROOT`. Python packages come from requirements.txt into build/venv.

| Command | What it does |
|---|---|
| `make write` | builds the injection model and the sequencer image, then writes cell 2 to 0.9 V and cell 5 to 1.2 V at tt and prints the figures (`CORNER=ss_cold` for another corner) |
| `make test` | the test command: builds everything, runs the unit tests, the sequencer's Icarus testbench and `signoff run signoff/alyinject.toml` |
| `make bench BENCH=loop_ac CORNER=ff_hot` | one bench at one corner |
| `make plots` | remakes the plots in doc/figures from fresh tt runs |

The datasheet (doc/datasheet.rst) gives the write sequence, the read interface and the rules
of use; doc/design_review.rst and doc/design_notes.rst keep the review cases and the failures
met while the circuit was built.

`signoff run` prints its verdict on the last line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the pending list
(signoff/pending), which also lists every part of the specification not built yet.
