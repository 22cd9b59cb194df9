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

Every figure below comes from the whole sign-off run of `.ci/run` on a clean clone of commit ae26c4a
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
| read_noise | at most 120 e- at 85 C | 99.5 / 107.6 / 92.4 e- (.noise estimate and kT/C, the larger) | met |
| ripple | at most 2 mV | 0.73 / 0.69 / 0.45 mV | met |
| ripple, pixel_core configuration | at most 2 mV | 0.70 / 0.63 / 1.18 mV | met |
| power | at most 1.8 uW, tt | 1.439 uW | met |
| powerdown | at most 50 nA, fast | 11.7 nA | met |
| startup | at most 5 us | 1.95 / 2.25 / 1.95 us | met |
| bias_stability | at least 45 degrees | 59.9 / 60.3 / 70.0 degrees | met |
| dynamic_range (model) | at least 132 dB | 137.6 / 138.0 / 137.1 dB | met |
| model_count (model against transistors, worst of three frames) | at most 1 count | 0 / 0 / 0 | met |
| model_residue (model against transistors, worst of three frames) | at most 2 % of full scale | 0.84 / 0.73 / 0.82 % | met |
| snr_well (model, stretch) | at least 40 dB | 35.4 / 35.3 / 13.6 dB | not met (stretch): the threshold's offset (6.5 mV bound) over every reset, and at fast the 5.7 pA junction dark current |
| logic_bench, logic_reset | 0 | 0, 0 | met |
| flow_setup, flow_hold | at least 0 ns, slow and fast | 296.3 ns, 0.24 ns | met |
| flow_route | 0 violations | 0 | met |
| wakeup (stretch) | at most 5 clocks | 2 / 2 / 2 | met |
| decision_time (project) | at most 30 ns | 29.3 / 45.7 / 18.1 ns | not met at slow: three attempts recorded; the release comes 80.9 ns after the edge there (decision_time bench) |
| decision_count (project) | 0 counts, tt | 0 | met |
| threshold_sigma_typical, _slow, _fast (project) | at most 6.5 mV; 40 seeds at tt, 20 at slow and fast | 5.76 / 6.04 / 5.89 mV | met |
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
long, too weak to settle NODE at slow, fails dynamic_range (130.5 dB at slow; 132.6 and 134.4 dB at tt
and fast).

The noise of a clocked circuit can't be simulated in ngspice's transient, so the read noise is an
estimate from .noise at two static states. kTC is the larger of .noise with the switch closed by
power-down (82.1 / 87.2 / 77.4 e-) and sqrt(kT C)/q of the node at the reset level (87.3 / 92.7 /
82.1 e-): the kit's thick-oxide switch makes less channel noise in .noise than its conductance implies
(doc/failures.rst). The threshold charge Qthr measured by the count bench is 16.08 fC at tt, 18.24 fC at
slow and 14.03 fC at fast, about 100,000, 114,000 and 88,000 electrons. The model takes the threshold's
offset from the 6.5 mV bound that the threshold spread row holds at its corner. Down to its own noise at
zero photocurrent, the dark-limited range is 136.2 / 137.7 / 91.8 dB: at fast and 85 C the junction's
5.7 pA forces 12 resets into a dark frame, and the offset over them sets the floor.

The model is compared with three transistor frames at each corner: one at mid-bin (6.65 clocks a reset),
one inside the band under the k = 4 bin's lower edge, and one with no reset. The transistors showed two
terms that the model now carries. The comparator takes the node's level about 19 to 36 ns after the edge
(its aperture), so the counts see the release less that aperture: d_c = 0.035 / 0.040 / 0.021 clocks,
against a release d of 0.054 / 0.076 / 0.045 (model bench, same run). And the frame's first interval
starts at the forced reset, which releases earlier than a self-reset (0.036 / 0.050 / 0.032 clocks) and
0.5 to 1.6 mV lower.

Within d_c under a whole number of clocks k, each reset takes k + 1 clocks where the count rows'
formula floor(200/ceil(Qthr/(I Tclk))) counts k, so n falls short by up to n/(k + 1): 40 against 50 in
200 clocks at the k = 4 bin's lower edge. At k = 4 the band is the lowest 2.6 % (tt), 3.8 % (slow) and
1.9 % (fast) of the bin (`make bin-edges`, run W in doc/crossings.rst, on the present core). The count
rows run mid-bin and are met; the bound Qthr/((k - d_c) Tclk) to Qthr/((k - 1 - d_c) Tclk) holds
throughout.

The estimate reads the column against a table that one calibration run at the corner takes at the
frames' own quiet phase of the clock, and counts the residue from the release of that table's interval
(d'). Its bound takes the release d, so near a bin's lower edge the bound's low end stands up to
(d - d_c)/k too high (0.5 % at k = 4, tt); the estimate rows run mid-bin. At the three crossings of the ranges outside the lock's corners
(doc/crossings.rst, run D2) the decision time misses at both cold crossings and the READ step at the
slow, cold one with low passives; they are listed under crossings in signoff/pending.

The counter, taken through the kit's stock OpenROAD flow on sky130hd by flow/run.sh (doc/flow.rst), is
206 cells (2,542 um2 of cells) in a core of 6,495 um2, routed with no violation (flow bench, same run).

## Cost of the sign-off

Each bench simulates only what its row needs. One run of the channel finds the threshold charge by
narrowing it over a few self-reset intervals, and the estimate and frame benches take the readout table in
the same run. The table below is made by scripts/cost_table.py from the clean-clone run named above:
simulated microseconds and the seconds of each single-threaded run, with at most eight runs at once on 8
cores, so the seconds stand for CPU time. That run took 20.6 minutes on this machine's 8 cores (budget 40,
aim 30): 13.5 minutes for the channel's rows and 6.4 for its planted faults, with the drawn core's
configuration beside them. Its decks took 101 CPU-minutes, the model bench 9.6 more (193, 207 and 175 s
at tt, slow and fast), the flow bench 87 s on two threads, and the planted faults about 10 (the model
bench again at each corner with the faulty switch, 572 s): about 124 CPU-minutes against a budget of 210.
The longest runs are the count bench's, 10 to 11 minutes, and every other run is under 10 minutes,
against the budget of 12. The same decks took 2.2 times as long in the clean-clone run of commit 36b36c4
on an earlier machine (38.8 minutes), so the cost depends on the machine; the table gives this one's.
The column creep bench simulates two 30 ms frames with the clock still, in about 5 seconds.

| Configuration | Bench | Corner | Runs | Simulated us | Seconds |
|---|---|---|---|---|---|
| ricora | column_creep | fast | 1 | 60010 | 5 |
| ricora | column_creep | slow | 1 | 60010 | 5 |
| ricora | column_creep | tt | 1 | 60010 | 5 |
| ricora | compare_charge | fast | 1 | 0 | 27 |
| ricora | compare_charge | slow | 1 | 0 | 32 |
| ricora | compare_charge | tt | 1 | 0 | 30 |
| ricora | count | fast | 1 | 449 | 582 |
| ricora | count | slow | 1 | 460 | 654 |
| ricora | count | tt | 1 | 452 | 607 |
| ricora | decision | tt | 1 | 27 | 42 |
| ricora | decision_time | fast | 1 | 21 | 18 |
| ricora | decision_time | slow | 1 | 26 | 24 |
| ricora | decision_time | tt | 1 | 32 | 30 |
| ricora | estimate | fast | 1 | 411 | 540 |
| ricora | estimate | slow | 1 | 443 | 610 |
| ricora | estimate | tt | 1 | 426 | 573 |
| ricora | frame | tt | 1 | 324 | 446 |
| ricora | noise | fast | 1 | 0 | 3 |
| ricora | noise | slow | 1 | 0 | 4 |
| ricora | noise | tt | 1 | 0 | 3 |
| ricora | power | tt | 1 | 64 | 50 |
| ricora | powerdown | fast | 1 | 32 | 11 |
| ricora | readout | fast | 1 | 10 | 23 |
| ricora | readout | slow | 1 | 10 | 24 |
| ricora | readout | tt | 1 | 10 | 13 |
| ricora | ripple | fast | 1 | 106 | 78 |
| ricora | ripple | slow | 1 | 106 | 91 |
| ricora | ripple | tt | 1 | 106 | 91 |
| ricora | startup | fast | 1 | 36 | 19 |
| ricora | startup | slow | 1 | 36 | 21 |
| ricora | startup | tt | 1 | 36 | 21 |
| ricora | threshold | fast | 20 | 168 | 162 |
| ricora | threshold | slow | 20 | 318 | 341 |
| ricora | threshold | tt | 40 | 510 | 477 |
| ricora | wakeup | fast | 1 | 27 | 22 |
| ricora | wakeup | slow | 1 | 27 | 21 |
| ricora | wakeup | tt | 1 | 27 | 21 |
| pixel_core | ripple | fast | 1 | 106 | 91 |
| pixel_core | ripple | slow | 1 | 106 | 111 |
| pixel_core | ripple | tt | 1 | 106 | 111 |
| all | | | | 185045 | 6039 |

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
| `make bin-edges` | searches both edges of the k = 4 bin at tt, slow and fast and confirms the lower edge with 200-clock frames, outside CI (about 31 CPU-minutes, 16 minutes on two cores in run W); doc/crossings.rst has the results |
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
