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
layout/pixel_core.tcl: 41.3 x 86.8 um, clean in the kit's KLayout rules and Magic's, and matched by
LVS. The column sink, phase generator and bias cell stay schematic.

## Results

RESULTS_TABLE

## Cost of the sign-off

COST_TABLE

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
