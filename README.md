# Ricora

Ricora is one pixel channel of a wide-dynamic-range machine-vision sensor, built as a hard SKY130 macro.
It integrates photocurrent on a node of about 39 fF, and a clocked comparator resets the node whenever it
falls below the threshold at a rising edge of the 1 MHz clock. A counter records how many resets a frame
took (n) and the clock of the last one (t_last). At the end of the frame the residue on the node is read
through a source follower into the column. The photocurrent lies between Qthr/(k Tclk) and
Qthr/((k-1) Tclk) with k = t_last/n, and the residue places it inside that bound.

You find what the channel does for a camera, its pins, timing and electrical characteristics in the
datasheet, doc/datasheet.rst.

The node sees the shared supply only through cascodes and long channels: the reset switch, a thick-oxide
PMOS whose drain leaks femtoamps at 85 C, has its n-well on the reset reference, the preamplifier's input pair is cascoded from the reset reference, and the
column sink's gate is referred to ground by the bias cell.

Every reset leaves the node at the same level, and every compare takes the same charge from it: the
comparator clamps its pair's common source and drains to VTHR whenever the tail is off, so each compare
starts from the same state, whatever the node level and however long ago the last compare or reset was.
Turning the column sink on at READ would take 6 to 9 mV from the node through the follower's channel; a
PMOS overlap that READ swings to VRST gives that charge back, and the estimate subtracts what remains,
measured at each corner.

```
                 VRST          VTHR
                  |              |
   photodiode     |   +----------+-----------+
   (bench) ---+---o--| reset     |           |
              |      | switch    | comparator|--- FIRE --> reset_driver --> RSTB
            NODE ----+-----------| preamp +  |--- DEC ----------------------> counter (rtl/)
              |                  | StrongARM |--- READY --+                   n, t_last, over
              |                  +-----------+            |
              +-- follower --> COL ---+                   v
   pixel_core (drawn)                 |      CLK, EN, PD -> phase_gen --> CMP, CMPB, ENL
   -----------------------------      |                        ^
                          column_sink +-- READ                 | VBN
                                ^ VBR                          |
                            bias_cell <-- PD  -----------------+
```

The pixel core (node, reset switch, comparator, reset driver and follower) is drawn in Magic by
layout/pixel_core.tcl: 44.1 x 89.1 um (3,939 um2 as sign-off measures it, 342 fF of wiring), clean in the kit's KLayout rules
and Magic's, and matched by LVS. The column sink, phase generator and bias cell stay schematic.

## Results

Every figure below comes from the whole sign-off run of `.ci/run` on a clean clone of commit 36b36c4
beside the specification, with an empty HOME (`signoff run` on signoff/pixel_core.toml and
signoff/ricora.toml at once), in ngspice 45 with the kit's models. The pixel core is simulated as its
Magic extraction (capacitance only); the column sink, phase generator, bias cell and the bench around
them are schematics. Sign-off's own table labels every row "on the schematic" in this configuration of
kind models, but its netlist of pixel_core is the extraction. The model rows come from the per-frame
model (model/ricora_model.py) with the parameters that the model bench measured on that same netlist at
each corner. Every channel bench runs with gmin at 1e-15 and subtracts the dark current of a copy of the
photodiode's junction held at 1.25 V. Rows that are not met stand in signoff/pending with their figures.

| Row | Limit | Figure (tt / slow / fast) | Status |
|---|---|---|---|
| count_k4 | at most 1 count | 0 / 0 / 0 | met |
| count_k40 | at most 1 count | 0 / 0 / 0 | met |
| estimate | at least 0 % of bound | 44.1 / 41.7 / 10.6 % | met |
| frame | at least 0 % of bound, tt | 42.9 % | met |
| threshold_sigma | at most 8 mV, 40 seeds at tt | 5.76 mV | met |
| read_noise | at most 120 e- at 85 C | 94.5 / 102.6 / 87.4 e- (.noise estimate) | met |
| ripple | at most 2 mV | 0.73 / 0.69 / 0.45 mV | met |
| ripple, pixel_core configuration | at most 2 mV | 0.70 / 0.63 / 1.18 mV | met |
| power | at most 1.8 uW, tt | 1.439 uW | met |
| powerdown | at most 50 nA, fast | 11.7 nA | met |
| startup | at most 5 us | 1.95 / 2.25 / 1.95 us | met |
| bias_stability | at least 45 degrees | 59.9 / 60.3 / 70.0 degrees | met |
| dynamic_range (model) | at least 132 dB | 138.0 / 138.4 / 137.5 dB | met |
| model_count (model against transistors) | at most 1 count | 0 / 0 / 0 | met |
| model_residue (model against transistors) | at most 2 % of full scale | 0.37 / 0.31 / 0.36 % | met |
| snr_well (model, stretch) | at least 40 dB | 33.7 / 33.5 / 11.8 dB | not met (stretch): the threshold's offset at its 8 mV limit over every reset, and at fast the 5.7 pA junction dark current |
| logic_bench, logic_reset | 0 | 0, 0 | met |
| flow_setup, flow_hold | at least 0 ns, slow and fast | 296.3 ns, 0.24 ns | met |
| flow_route | 0 violations | 0 | met |
| wakeup (stretch) | at most 5 clocks | 2 / 2 / 2 | met |
| decision_time (project) | at most 30 ns | 29.3 / 45.7 / 18.1 ns | not met at slow: three attempts recorded; the release comes 80.9 ns after the edge there |
| decision_count (project) | 0 counts, tt | 0 | met |
| node_capacitance (project) | 38 to 40 fF at tt, at most 46 fF at slow | 39.3 / 44.5 fF | met |
| compare_spread (project) | at most 0.1 mV | 0.039 / 0.020 / 0.063 mV | met |
| clocked_dark (project) | -1 to 1 pA | -0.030 / -0.013 / -0.021 pA | met |
| column_creep (project) | -50 to 50 fA | -4.2 / -3.8 / -4.3 fA | met |
| node_leakage (project) | -50 to 50 fA, fast | -4.4 fA | met |
| readout_saturation (project) | at least 25 mV | 111 / 56 / 170 mV | met |
| readout_linearity (project) | at most 0.5 % | 0.26 / 0.29 / 0.23 % | met |
| read_step (project) | -1 to 1 mV | -0.34 / -0.65 / +0.74 mV | met |

The planted faults are caught: the missing via on NODE fails lvs, the DEC latch cleared by the precharge
phase fails decision_count, t_last one clock late fails the logic bench, and a reset switch drawn 4 um
long, too weak to settle NODE at slow, fails dynamic_range (130.9 dB at slow; 133.0 and 134.8 dB at tt
and fast).

The noise of a clocked circuit can't be simulated in ngspice's transient, so the read noise is an
estimate from .noise at two static states. The threshold charge Qthr measured by the count bench is
16.08 fC at tt, 18.24 fC at slow and 14.03 fC at fast, about 100,000, 114,000 and 88,000 electrons.

The estimate reads the column against a table that one calibration run at the corner takes at the
frames' own quiet phase of the clock, and counts the residue from the release of that table's interval
(d'); the bound carries the same d'. At the three crossings of the ranges outside the lock's corners
(doc/crossings.rst, run D2) the decision time misses at both cold crossings and the READ step at the
slow, cold one with low passives; they are listed under crossings in signoff/pending.

The counter, taken through the kit's stock OpenROAD flow on sky130hd by flow/run.sh (doc/flow.rst), is
206 cells (2,542 um2 of cells) in a core of 6,495 um2, routed with no violation (flow bench, same run).

## Cost of the sign-off

Each bench simulates only what its row needs. One run of the channel finds the threshold charge by
narrowing it over three self-reset intervals (about 37 us), and the estimate and frame benches take the
readout table in the same run. The table below is made by scripts/cost_table.py from the clean-clone
run named above: simulated microseconds and the seconds of each single-threaded run, with at most eight
runs at once on 8 cores, so the seconds stand for CPU time. That run took 38.8 minutes on 8 cores
(budget 40): 28.5 minutes for the channel's rows, 9.4 for its planted faults. Its decks took 212
CPU-minutes, the model bench 16 more (293, 336 and 313 s at tt, slow and fast), and the planted faults
about 17 (the model bench again at each corner with the faulty switch, 879 s), against a budget of 210
for the whole. The estimate runs take 20 to 24 minutes and the frame run 16, against the budget of 12 for
every run but count. All of it stands in signoff/pending. The column creep bench simulates two 30 ms
frames with the clock still, in about 10 seconds. The flow bench ran the counter's whole flow in 202 s
on two threads.

| Configuration | Bench | Corner | Runs | Simulated us | Seconds |
|---|---|---|---|---|---|
| ricora | column_creep | fast | 1 | 60010 | 12 |
| ricora | column_creep | slow | 1 | 60010 | 14 |
| ricora | column_creep | tt | 1 | 60010 | 12 |
| ricora | compare_charge | fast | 1 | 0 | 94 |
| ricora | compare_charge | slow | 1 | 0 | 100 |
| ricora | compare_charge | tt | 1 | 0 | 100 |
| ricora | count | fast | 1 | 449 | 1359 |
| ricora | count | slow | 1 | 460 | 1459 |
| ricora | count | tt | 1 | 452 | 1371 |
| ricora | decision | tt | 1 | 27 | 133 |
| ricora | decision_time | fast | 1 | 21 | 49 |
| ricora | decision_time | slow | 1 | 26 | 69 |
| ricora | decision_time | tt | 1 | 32 | 82 |
| ricora | estimate | fast | 1 | 411 | 1198 |
| ricora | estimate | slow | 1 | 443 | 1433 |
| ricora | estimate | tt | 1 | 426 | 1300 |
| ricora | frame | tt | 1 | 324 | 952 |
| ricora | noise | fast | 1 | 0 | 6 |
| ricora | noise | slow | 1 | 0 | 6 |
| ricora | noise | tt | 1 | 0 | 6 |
| ricora | power | tt | 1 | 64 | 135 |
| ricora | powerdown | fast | 1 | 32 | 28 |
| ricora | readout | fast | 1 | 10 | 69 |
| ricora | readout | slow | 1 | 10 | 65 |
| ricora | readout | tt | 1 | 10 | 32 |
| ricora | ripple | fast | 1 | 106 | 171 |
| ricora | ripple | slow | 1 | 106 | 204 |
| ricora | ripple | tt | 1 | 106 | 208 |
| ricora | startup | fast | 1 | 36 | 49 |
| ricora | startup | slow | 1 | 36 | 51 |
| ricora | startup | tt | 1 | 36 | 57 |
| ricora | threshold | tt | 40 | 510 | 1076 |
| ricora | wakeup | fast | 1 | 27 | 60 |
| ricora | wakeup | slow | 1 | 27 | 60 |
| ricora | wakeup | tt | 1 | 27 | 67 |
| pixel_core | ripple | fast | 1 | 106 | 192 |
| pixel_core | ripple | slow | 1 | 106 | 233 |
| pixel_core | ripple | tt | 1 | 106 | 235 |
| all | | | | 184558 | 12747 |

compare_charge simulates 34 us a corner and does not print it. The table leaves out the command benches
(model, bias_loop, flow, logic), which print their own times.

## Commands

You need the `signoff` command (only SIGNOFF PASS, its last line, is signed off), ngspice 45, Verilator,
Icarus Verilog, Magic, KLayout, the SKY130 kit under `PDK_ROOT` and OpenROAD-flow-scripts under
`FLOW_HOME`. `make test` installs pytest where it is missing; the datasheet's curves need matplotlib.

| Command | What it does |
|---|---|
| `make demo` | draws the core, then runs four short runs at the typical corner at once on the extracted core (the estimate bench's readout calibration with the threshold charge, and frames at about 4, 10 and 40 clocks a reset) and prints n, t_last, the bound, the sampled column level and the estimate of each beside the photocurrent that it ran (about 3 minutes) |
| `make test` | builds the counter's co-simulation library and runs the measurement and logic tests |

| Further command | What it does |
|---|---|
| `make signoff` | `signoff run` on each configuration in signoff/, every bench at every corner and the planted faults |
| `make layout` | draws the pixel core into build/layout/pixel_core.gds (about 2 s); doc/pixel_core_layout.rst tells how it is drawn and checked |
| `make crossings` | runs each block's shortest bench once at three crossings of the ranges, outside CI; doc/crossings.rst has the results |
| `make bin-edges` | searches both edges of the k = 4 bin at tt, slow and fast and confirms the lower edge with 200-clock frames, outside CI (about 75 CPU-minutes, 40 minutes on two cores); doc/crossings.rst has the results |
| `make flow` | takes the counter through the kit's stock OpenROAD flow into build/flow (about 4 minutes); doc/flow.rst |
| `make model-frame MODEL_PARAMETERS=FILE` | runs whole 30 ms frames through the model with the parameters that a model bench run wrote, into build/model; model/README.md |
| `python3 scripts/datasheet_curves.py doc build/signoff/ricora/spec/model/*/model_parameters.json` | draws the datasheet's curves from the model bench's parameters of the last whole run |
| `python3 scripts/cost_table.py build/signoff/ricora build/signoff/pixel_core` | the cost table above, from the last whole run |

## Layout of the project

| Folder | Contents |
|---|---|
| model/ | the per-frame model of the channel and its frame table |
| flow/ | the counter's flow script, its configuration and constraints, and the report reader |
| circuits/ | one SPICE subcircuit a block: pixel_node, comparator, reset_driver, follower, column_sink, phase_gen, bias_cell, and the levels pixel_core and ricora_channel |
| layout/ | the Magic script that draws the pixel core |
| rtl/, cosim/ | the counter in SystemVerilog and its d_cosim wrapper |
| benches/ | one ngspice deck a bench; lib/ holds the testbed, the stimulus and the shared calibration and frame steps; post/ the residue estimate, the compare charge and their readers; model/ and model_bench.py the model bench |
| signoff/ | the sign-off configurations (ricora, the channel; pixel_core, the drawn core), the locked limits and the pending list |
| crossings/ | the configuration of the crossings, outside CI |
| tests/ | tests of the measurement code and the logic, and the planted faults |
| scripts/ | the demonstration, the layout picture, the datasheet's curves and the cost table |
| doc/ | the datasheet, the design review, the design failures, the crossings, the pixel core's layout and the counter's flow |
