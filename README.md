# Ricora

Ricora is one pixel channel of a wide-dynamic-range machine-vision sensor, built as a hard SKY130 macro.
It integrates photocurrent on a node of about 31 fF, and a clocked comparator resets the node whenever it
falls below the threshold at a rising edge of the 1 MHz clock. A counter records how many resets a frame
took (n) and the clock of the last one (t_last). At the end of the frame the residue on the node is read
through a source follower. The photocurrent lies between Qthr/(k Tclk) and Qthr/((k-1) Tclk) with
k = t_last/n, and the residue places it inside that bound.

The node sees the shared supply only through cascodes and long channels: the reset switch has its n-well
on the reset reference, the preamplifier's input pair is cascoded from the reset reference, and the
column sink's gate is referred to ground by the bias cell.

Every reset leaves the node at the same level: the comparator clamps its pair's common source to VTHR
whenever it is idle, and the drains as well while the node is held, so a forced reset (EN low) and a
self-reset release the node within about 2 mV of each other. Turning the column sink on at READ would
take 4.5 to 6.3 mV from the node through the follower's channel; a PMOS overlap that READ swings to VRST
gives that charge back, and the estimate subtracts what remains, measured at each corner.

```
                 VRST          VTHR
                  |              |
   photodiode     |   +----------+-----------+
   (bench) ---+---o--| reset     |           |
              |      | switch    | comparator|--- FIRE --> reset_driver --> RSTB
            NODE ----+-----------| preamp +  |--- DEC ----------------------> counter (rtl/)
              |                  | StrongARM |--- READY --+                   n, t_last, over
              |                  +-----------+            |
              +-- follower --> COL (column line)          v
                     ^                       CLK, EN, PD -> phase_gen --> CMP, CMPB, ENL
                     | VBR                                     ^
                 bias_cell <-- PD  ----------------------------+ VBN
```

## Results

Every figure below comes from the transistor-level schematics (no layout yet) in ngspice 45 with the
kit's models, from the whole sign-off run `signoff run signoff/ricora.toml` on the circuits of this
commit. Rows that are not met stand in signoff/pending with their figures.

| Row | Limit | Figure (tt / slow / fast) | Status |
|---|---|---|---|
| count_k4 | at most 1 count | 0 / 0 / 0 | met |
| count_k40 | at most 1 count | 0 / 0 / 0 | met |
| estimate | at least 0 % of bound | -96 / -132 / -100 % | not met: the one-clock residue at k = 40 |
| frame | at least 0 % of bound, tt | 31 % | met |
| threshold_sigma | at most 8 mV, 40 seeds at tt | 6.0 mV | met |
| read_noise | at most 120 e- at 85 C | 84.3 / 93.0 / 76.6 e- (.noise estimate) | met |
| ripple | at most 2 mV | 0.26 / 0.34 / 0.07 mV | met (schematic; the extracted row comes with the drawn core) |
| power | at most 1.8 uW, tt | 1.07 uW | met |
| powerdown | at most 50 nA, fast | 11.8 nA | met |
| startup | at most 5 us | 1.95 / 2.25 / 1.95 us | met |
| bias_stability | at least 45 degrees | 59.9 / 60.3 / 70.0 degrees | met (from `signoff sim signoff/ricora.toml bias_loop --corner CORNER`) |
| logic_bench, logic_reset | 0 | 0, 0 | met |
| wakeup (stretch) | at most 5 clocks | 2 / 2 / 2 | met |
| model rows, flow rows | | not built yet | pending |

The noise of a clocked circuit can't be simulated in ngspice's transient, so the read noise is an
estimate from .noise at two static states. The threshold charge Qthr measured by the count bench is
12.9 fC at tt, 14.9 fC at slow and 11.1 fC at fast; the node is 31.9, 37.0 and 27.3 fF with the
comparator idle (noise bench).

In the estimate bench every frame at k = 10 and every k = 40 frame with a residue of 20 clocks or more
lies 11 to 48 % inside its bound; only the frame that ends one clock after its last reset at k = 40
misses, reading 3.7 to 4.6 % low against half a bin of 1.3 % (0.13 mV of a 10 mV residue).

## Commands

You need the `signoff` command (only SIGNOFF PASS, its last line, is signed off), ngspice 45, Verilator,
Icarus Verilog and the SKY130 kit under `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make demo` | runs six frames of 80 clocks at the typical corner and prints n, t_last, the sampled residue, the estimate and its bound for each (about 30 minutes) |
| `make test` | builds the counter's co-simulation library and runs the measurement and logic tests |
| `make crossings` | runs each block's shortest bench once at three crossings of the ranges, outside CI (about 20 CPU-minutes); doc/crossings.rst has the results |

`make signoff` runs `signoff run signoff/ricora.toml`, every bench at every corner and the planted
faults, which takes about 70 minutes on 8 cores.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: pixel_node, comparator, reset_driver, follower, phase_gen, bias_cell, and the levels pixel_core and ricora_channel |
| rtl/, cosim/ | the counter in SystemVerilog and its d_cosim wrapper |
| benches/ | one ngspice deck a bench; lib/ holds the testbed, the stimulus and shared control steps; post/ the residue estimate; blocks/ the block benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code and the logic, and the planted faults |
| doc/ | the design review and the design failures |
