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
                     | VBN                                     ^
                 bias_cell <-- PD                              | VBN
```

## Results

Every figure below comes from the transistor-level schematics (no layout yet) in ngspice 45 with the
kit's models, from the whole sign-off run `signoff run signoff/ricora.toml` on this design, except the
power and threshold rows, which come from `signoff sim signoff/ricora.toml BENCH --corner tt` after
their benches were mended. Rows that are not met stand in signoff/pending with their figures.

| Row | Limit | Figure (tt / slow / fast) | Status |
|---|---|---|---|
| count_k4 | at most 1 count | 0 / 0 / 0 | met |
| count_k40 | at most 1 count | 0 / 0 / 0 | met |
| estimate | at least 0 % of bound | -161 / -5534 / -1567 % | not met: READ step |
| frame | at least 0 % of bound, tt | -103 % | not met: READ step |
| threshold_sigma | at most 8 mV, 40 seeds at tt | 10.8 mV | not met |
| read_noise | at most 120 e- at 85 C | 86.8 / 97.6 / 77.7 e- (.noise estimate) | met |
| ripple | at most 2 mV | 1.28 / 2.15 / 0.40 mV | not met at slow |
| power | at most 1.8 uW, tt | 0.86 uW | met |
| powerdown | at most 50 nA, fast | 10.7 nA | met |
| startup | at most 5 us | 5.25 / 6.25 / 4.25 us | not met |
| logic_bench, logic_reset | 0 | 0, 0 | met |
| model rows, flow rows | | not built yet | pending |

The noise of a clocked circuit can't be simulated in ngspice's transient, so the read noise is an
estimate from .noise at two static states. The threshold charge Qthr measured by the count bench is
13.5 fC at tt, 16.0 fC at slow and 11.4 fC at fast.

## Commands

You need the `signoff` command (only SIGNOFF PASS, its last line, is signed off), ngspice 45, Verilator,
Icarus Verilog and the SKY130 kit under `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make demo` | runs six frames of 80 clocks at the typical corner and prints n, t_last, the sampled residue, the estimate and its bound for each (about 15 minutes) |
| `make test` | builds the counter's co-simulation library and runs the measurement and logic tests |

`make signoff` runs `signoff run signoff/ricora.toml`, every bench at every corner, which takes about
40 minutes on 8 cores.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: pixel_node, comparator, reset_driver, follower, phase_gen, bias_cell, and the levels pixel_core and ricora_channel |
| rtl/, cosim/ | the counter in SystemVerilog and its d_cosim wrapper |
| benches/ | one ngspice deck a bench; lib/ holds the testbed, the stimulus and shared control steps; post/ the residue estimate; blocks/ the block benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code and the logic, and the planted faults |
| doc/ | the design review and the design failures |
