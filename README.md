# Ricora

Ricora is one pixel channel of a wide-dynamic-range machine-vision sensor, built as a hard SKY130 macro.
It integrates photocurrent on a node of about 34 fF, and a clocked comparator resets the node whenever it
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

Figures from transistor-level schematics (no layout yet) in ngspice 45 with the kit's models, each from
`signoff sim signoff/ricora.toml BENCH --corner CORNER` on this commit. The whole sign-off table is in
the output of `signoff run signoff/ricora.toml`; what is not met stands in signoff/pending.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| count_k4 | at most 1 count | 0 | tt | schematic, count bench |
| count_k40 | at most 1 count | 0 | tt | schematic, count bench |
| read_noise | at most 120 e- | 94.4 / 102.3 / 86.1 | tt / slow / fast, all at 85 C | schematic, noise bench (.noise estimate) |
| ripple | at most 2 mV | 1.13 | tt | schematic, ripple bench |
| power | at most 1.8 uW | 0.86 | tt | schematic, power bench |
| powerdown | at most 50 nA | 10.6 | fast | schematic, powerdown bench |
| startup | at most 5 us | 0.95 / 2.25 / 1.95 | tt / slow / fast | schematic, startup bench |
| wakeup (stretch) | at most 5 clocks | 1 | tt | schematic, wakeup bench |
| threshold (nominal) | sigma at most 8 mV | 1050.1 mV, no mismatch | tt | schematic, threshold bench |

The noise of a clocked circuit can't be simulated in ngspice's transient, so the read noise is an
estimate from .noise at two static states.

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
