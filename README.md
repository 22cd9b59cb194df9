# Ricora

Ricora is one pixel channel of a wide-dynamic-range machine-vision sensor, built as a hard SKY130 macro.
It integrates photocurrent on a node of about 39 fF, and a clocked comparator resets the node whenever it
falls below the threshold at a rising edge of the 1 MHz clock. A counter records how many resets a frame
took (n) and the clock of the last one (t_last). At the end of the frame the residue on the node is read
through a source follower into the column. The photocurrent lies between Qthr/(k Tclk) and
Qthr/((k-1) Tclk) with k = t_last/n, and the residue places it inside that bound.

The node sees the shared supply only through cascodes and long channels: the reset switch has its n-well
on the reset reference, the preamplifier's input pair is cascoded from the reset reference, and the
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
layout/pixel_core.tcl: 41.3 x 86.6 um (3,583 um2 as sign-off measures it), clean in the kit's KLayout rules and Magic's, and matched by
LVS. The column sink, phase generator and bias cell stay schematic.

## Results

Every figure below comes from the whole sign-off run of `.ci/run` on a clean clone of commit 8f7b6ba
(`signoff run` on signoff/pixel_core.toml and signoff/ricora.toml), in ngspice 45 with the kit's models.
The pixel core is simulated as its Magic extraction (capacitance only); the column sink, phase generator,
bias cell and the bench around them are schematics. Sign-off's own table labels every row "on the
schematic" in this configuration of kind models, but its netlist of pixel_core is the extraction. Rows
that are not met stand in signoff/pending with their figures.

| Row | Limit | Figure (tt / slow / fast) | Status |
|---|---|---|---|
| count_k4 | at most 1 count | 0 / 0 / 0 | met |
| count_k40 | at most 1 count | 0 / 0 / 1 | met |
| estimate | at least 0 % of bound | 38.1 / -301 / 38.0 % | not met at slow: the k = 40 frame one clock after its reset reads 8.9 % low there; every other frame at every corner lies 35 to 50 % inside its bound |
| frame | at least 0 % of bound, tt | 43.3 % | met |
| threshold_sigma | at most 8 mV, 40 seeds at tt | 6.32 mV (mean 1059.8 mV) | met |
| read_noise | at most 120 e- at 85 C | 93.9 / 102.0 / 86.7 e- (.noise estimate) | met |
| ripple | at most 2 mV | 0.74 / 0.88 / 1.21 mV | met |
| ripple, pixel_core configuration | at most 2 mV | 0.75 / 0.88 / 1.10 mV | met |
| power | at most 1.8 uW, tt | 1.742 uW | met |
| powerdown | at most 50 nA, fast | 11.8 nA | met |
| startup | at most 5 us | 1.95 / 2.25 / 1.95 us | met |
| bias_stability | at least 45 degrees | 59.9 / 60.3 / 70.0 degrees | met |
| logic_bench, logic_reset | 0 | 0, 0 | met |
| wakeup (stretch) | at most 5 clocks | 2 / 2 / 2 | met |
| decision_count (project) | 0 counts, tt | 0 | met |
| node_capacitance (project) | 38 to 40 fF at tt, at most 46 fF at slow | 39.1 / 44.3 fF (34.4 fF at fast) | met |
| compare_spread (project) | at most 0.1 mV | 0.020 to 0.058 mV | met |
| clocked_dark (project) | -1 to 1 pA | -0.069 to -0.013 pA | met |
| readout_saturation (project) | at least 25 mV | 106 / 51 / 170 mV | met |
| readout_linearity (project) | at most 0.5 % | 0.23 to 0.29 % | met |
| read_step (project) | -1 to 1 mV | -0.36 to +0.69 mV | met |
| model rows, flow rows | | not built yet | pending |

Both configurations' planted faults are caught: the missing via on NODE fails lvs, the DEC latch
cleared by the precharge phase fails decision_count (24 counts), and t_last one clock late fails the
logic bench. The drawn core is 3,583 um2 with 401 fF of wiring capacitance.

The noise of a clocked circuit can't be simulated in ngspice's transient, so the read noise is an
estimate from .noise at two static states. The threshold charge Qthr measured by the count bench is
15.21 fC at tt, 17.28 fC at slow and 13.31 fC at fast, about 95,000, 108,000 and 83,000 electrons.

## Cost of the sign-off

Each bench simulates only what its row needs. One run of the channel finds the threshold charge by
narrowing it over three self-reset intervals (about 37 us), and the estimate and frame benches take the
readout table in the same run. The table below is made by scripts/cost_table.py from the clean-clone
run named above: simulated microseconds and the seconds of each single-threaded run, with at most eight
runs at once on 8 cores, so the seconds stand for CPU time. That run took 38 minutes and 255
CPU-minutes in all (ngspice and the rest of CI); the one before it, on commit 5df0f02, took 30.5 minutes
and 210 CPU-minutes. The plan's budget is 40 minutes and 3.5 CPU-hours, so the CPU budget is not met
yet and stands in signoff/pending.

| Configuration | Bench | Corner | Runs | Simulated us | Seconds |
|---|---|---|---|---|---|
| ricora | compare_charge | fast | 1 | 0 | 86 |
| ricora | compare_charge | slow | 1 | 0 | 93 |
| ricora | compare_charge | tt | 1 | 0 | 83 |
| ricora | count | fast | 1 | 449 | 1661 |
| ricora | count | slow | 1 | 453 | 1798 |
| ricora | count | tt | 1 | 450 | 1655 |
| ricora | decision | tt | 1 | 27 | 118 |
| ricora | estimate | fast | 1 | 359 | 1297 |
| ricora | estimate | slow | 1 | 387 | 1509 |
| ricora | estimate | tt | 1 | 376 | 1377 |
| ricora | frame | tt | 1 | 462 | 1815 |
| ricora | noise | fast | 1 | 0 | 7 |
| ricora | noise | slow | 1 | 0 | 9 |
| ricora | noise | tt | 1 | 0 | 5 |
| ricora | power | tt | 1 | 64 | 169 |
| ricora | powerdown | fast | 1 | 32 | 44 |
| ricora | readout | fast | 1 | 10 | 59 |
| ricora | readout | slow | 1 | 10 | 26 |
| ricora | readout | tt | 1 | 10 | 32 |
| ricora | ripple | fast | 1 | 106 | 217 |
| ricora | ripple | slow | 1 | 106 | 269 |
| ricora | ripple | tt | 1 | 106 | 251 |
| ricora | startup | fast | 1 | 36 | 58 |
| ricora | startup | slow | 1 | 36 | 66 |
| ricora | startup | tt | 1 | 36 | 61 |
| ricora | threshold | tt | 40 | 634 | 1708 |
| ricora | wakeup | fast | 1 | 27 | 69 |
| ricora | wakeup | slow | 1 | 27 | 54 |
| ricora | wakeup | tt | 1 | 27 | 56 |
| pixel_core | ripple | fast | 1 | 106 | 193 |
| pixel_core | ripple | slow | 1 | 106 | 219 |
| pixel_core | ripple | tt | 1 | 106 | 207 |
| all | | | | 4545 | 15269 |

compare_charge simulates 34 us a corner and does not print it.

## Commands

You need the `signoff` command (only SIGNOFF PASS, its last line, is signed off), ngspice 45, Verilator,
Icarus Verilog, Magic, KLayout and the SKY130 kit under `PDK_ROOT`. `make test` installs pytest where it
is missing.

| Command | What it does |
|---|---|
| `make demo` | draws the core, then runs four short runs at the typical corner at once on the extracted core (the threshold charge and frames at about 4, 10 and 40 clocks a reset) and prints n, t_last, the bound and the sampled column level of each (about 4 minutes) |
| `make test` | builds the counter's co-simulation library and runs the measurement and logic tests |

| Further command | What it does |
|---|---|
| `make signoff` | `signoff run` on each configuration in signoff/, every bench at every corner and the planted faults |
| `make layout` | draws the pixel core into build/layout/pixel_core.gds (about 2 s); doc/pixel_core_layout.rst tells how it is drawn and checked |
| `make crossings` | runs each block's shortest bench once at three crossings of the ranges, outside CI; doc/crossings.rst has the results |
| `make bin-edges` | searches both edges of the k = 4 bin at tt, slow and fast and confirms the lower edge with 200-clock frames, outside CI (about 75 CPU-minutes, 40 minutes on two cores); doc/crossings.rst has the results |
| `python3 scripts/cost_table.py build/signoff/ricora build/signoff/pixel_core` | the cost table above, from the last whole run |

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: pixel_node, comparator, reset_driver, follower, column_sink, phase_gen, bias_cell, and the levels pixel_core and ricora_channel |
| layout/ | the Magic script that draws the pixel core |
| rtl/, cosim/ | the counter in SystemVerilog and its d_cosim wrapper |
| benches/ | one ngspice deck a bench; lib/ holds the testbed, the stimulus and the shared calibration and frame steps; post/ the residue estimate and the compare charge |
| signoff/ | the sign-off configurations (ricora, the channel; pixel_core, the drawn core), the locked limits and the pending list |
| crossings/ | the configuration of the crossings, outside CI |
| tests/ | tests of the measurement code and the logic, and the planted faults |
| scripts/ | the demonstration, the layout picture and the cost table |
| doc/ | the design review, the design failures, the crossings and the pixel core's layout |
