# Ricora per-frame model

The model runs whole frames of the channel at a steady photocurrent, from the parameters that block runs
measure at one corner. It gives the counts (n, t_last), the residue at NODE and COL, the channel's
estimate and its bound, and the noise and error terms of the frame. From these it prints the dynamic
range, the dark-limited range and the least SNR from 1 to 100 wells, the figures of the model rows.

## How the model sees a frame

The clock period is T and the frame is tint clocks (30,000 for the range rows, 30 ms at 1 MHz). Two
times enter the channel, both in clocks after a deciding edge:

| Time | Parameter | What it is | What takes it |
|---|---|---|---|
| d | dead_fraction | release of the reset switch after its deciding edge | the residue's origin with the lag |
| d_c | count_dead_fraction | d less the comparator's aperture, the time after an edge at which it takes the node's level | the counts and the bound |
| d' | residue_origin | d and the lag of COL behind NODE | the residue at COL, the estimate and its dead_fraction correction |
| d_f | forced_release | release of the frame's forced reset after its edge | the first interval and, with no reset, the residue |

The frame opens with a forced reset released d_f·T after edge 0. A forced reset does not wait for a
decision, so it releases earlier than a self-reset (0.036 against 0.054 clocks at tt, model bench in the
clean-clone CI run of commit ae26c4a), and at its own level (forced_level, 1.6 mV under a self-reset's at
tt in the same run). NODE starts there and falls as the photocurrent, the junction's dark current, the IP's
leakage and the clocked dark current discharge it. At each rising edge m from 1 to tint - 1 the comparator
trips if the charge since the last release, taken an aperture after the edge, has reached Qthr; a trip
counts (n += 1, t_last = m) and releases the node d·T after the edge. The first compare after a release
takes an extra charge, the first-compare part, after it decides, so that charge counts from the second edge
on. A steady current therefore trips every k = ceil((Qthr - first-compare part)/(I·T) + d_c) clocks, with
d_c = d less the aperture (0.035 clocks at tt in the same run, which the channel run measures with probes at
the k = 4 bin's lower edge); the lag of COL plays no part in it. The first interval needs the charge from
the forced reset's level and takes k1 = ceil((Qthr - Q(forced_level) - first-compare part)/(I·T) + d_f -
aperture) clocks, which is one clock less than the later intervals in part of the band under each bin's
lower edge. At Qthr/(I·T) = 3.90 in a frame of 200 clocks with d = d_c = d_f = 0.05, k = 4 and
n = floor(199/4) = 49; a d' of 0.15 in its place would give k = 5 and n = 39. The counter saturates at 8191
and t_last stops with it; the frame is then marked over range.

The residue is sampled just before edge tint. COL follows NODE with a lag, so the sample sees the charge
of tint - t_last - d' clocks. Charge turns into voltage through C(V), which is linear between the
table's levels and held at its end values beyond them. READ rises four clocks before tint, and its step
on NODE is in the sample whenever the last release came before READ. COL is gain·NODE + offset.

The estimate is formed as the residue bench's post-processing forms it: NODE is read back from COL, the
READ step is removed where READ came after the last reset, the charge below VRST is taken through C(V),
and that charge over (tint - t_last - d') clocks is the estimate of the total current. The photocurrent
estimate then removes the first-compare part and the measured dark currents. The bound takes d_c:
Qthr/((k - d_c)·T) to Qthr/((k - 1 - d_c)·T) with k = t_last/n, and 0 to Qthr/((tint - 1 - d_c)·T) with
no reset. With every measured term corrected, the model's photocurrent estimate returns the photocurrent.

## Parameters

You give the model one JSON file that the model bench writes. It names its origin (`schematic` or
`extracted` for a simulation run, `test` for a test input), the run that made it, where its threshold
sigma comes from, and one set of parameters a corner:

```json
{"origin": "extracted", "run": "build/signoff/ricora/model at commit ...",
 "sources": {"threshold_sigma": "bound: 8 mV, the most that the fixed-seed mismatch run at slow shows"},
 "corners": {"tt": {"qthr": 15.85e-15, "node_capacitance": [[0.95, 39.9e-15], [1.25, 39.2e-15], [1.45, 38.6e-15]], ...}}}
```

| Key | What it holds |
|---|---|
| origin | `schematic`, `extracted` or `test` |
| run | the run that made the file |
| sources | an object; its `threshold_sigma` is a string that starts with `run:` (a fixed-seed mismatch run at that corner, named after the colon) or `bound:` (a bound that such a run shows at that corner, named after the colon). Other entries are free notes. |
| corners | one object of the terms below for each corner |

The model prints the threshold sigma's source beside its figures. It refuses a file without
sources.threshold_sigma or with one that starts with neither `run:` nor `bound:`. It refuses a corner
that lacks a term, holds a term it does not know, holds a value that is not a number or lies outside its
range, whose residue_origin is less than its dead_fraction, whose count_dead_fraction is more than its
dead_fraction, or whose qthr differs from the C(V) table's
charge from VRST to VTHR by more than 10 %. It refuses a corner that is not in the file, a negative or
non-numeric photocurrent, and a frame outside 5 to 32,767 clocks. Each refusal names the term.

Every term below must be there, as a number in the unit shown. The model bench measures them all
itself, in three runs: the node run (clock still), the noise run (.noise at 85 C) and the channel run
(clocked, with the counter).

| Term | Unit | What it is | Model bench run |
|---|---|---|---|
| qthr | C | threshold charge | channel |
| node_capacitance | [[V, F], ...] | C(V) of NODE at two levels or more, from VTHR or below to VRST or above | node |
| vrst | V | reset level: NODE at a self-reset's release, the ramp after it taken back to the release (a few mV above the VRST pin, by the switch's turn-off) | channel |
| vthr | V | threshold | the corner's reference level |
| dead_fraction | clocks | d: release of the reset switch after its deciding edge, 0 to 0.49 | channel |
| count_dead_fraction | clocks | d_c: d less the comparator's aperture, 0 to dead_fraction | channel (probes at the k = 4 bin's lower edge) |
| residue_origin | clocks | d': d and the lag of COL behind NODE, dead_fraction to 0.99 | channel (d) and node (lag) |
| forced_release | clocks | d_f: release of the forced reset before the narrowing after its edge, 0 to 0.49 | channel |
| forced_level | V | NODE at that release, the ramp after it taken back | channel |
| ktc_noise | e- rms | kTC of one reset: the larger of .noise in the state of a reset and sqrt(kT·C)/q at the reset level, since .noise with the channel powered down reads 6 to 7 % under kT/C | noise |
| readout_noise | e- rms | follower, sink and sample, as an object of three | noise |
| threshold_sigma | V | sigma of the reset threshold: a fixed-seed mismatch run at the corner, or a bound such a run shows there, as sources.threshold_sigma says | the bound of the threshold spread row at the corner (threshold bench, 40 seeds at tt, 20 at slow and fast) |
| follower_gain | | slope of COL against NODE | node (follower line) |
| follower_offset | V | COL at NODE = 0 on that line | node (follower line) |
| read_step | V | change of NODE as READ rises; negative when NODE falls | node |
| clocked_dark_current | A | apparent current of the compares with no light | channel |
| first_compare_step | V | extra fall of NODE at the first compare after a release, the compare charge | channel |
| junction_dark_current | A | the photodiode junction's dark current, 0 or more | node (30 ms) |
| node_leakage_current | A | the IP's own leakage and the column creep onto NODE, positive when it discharges NODE | node (30 ms) |
| temperature | C | temperature of the corner | corner |
| clock_period | s | T | corner |

## Terms of a frame

`frame(current, parameters, tint_clocks)` names each term in its result. A noise or pattern term is the
variance of the estimate, in A², as Section 6 of "Quantitative Study of High Dynamic Range Image Sensor
Architectures" counts it for a whole frame of tint clocks. A correction is the signed error of the
photocurrent estimate, in A, if the estimate left that term out; its square stands beside it. The
estimate applies every correction, so only the noise and pattern terms make up the SNR.

| Term | Kind | Value | Source |
|---|---|---|---|
| shot_noise | noise | q·I/tint | Section 2 and 6 |
| reset_ktc | noise | (n + 1)·(q·kTC/tint)², the kTC of every reset | Section 6, noise run |
| readout | noise | (q·σ_readout/tint)², follower, sink and sample in quadrature | Section 6, noise run |
| comparator_offset | pattern | (n·threshold_sigma·C(VTHR)/tint)², the offset over the n resets | Section 6, the run or bound of sources.threshold_sigma |
| junction_dark_shot | noise | q·(\|I_junction\| + \|I_leakage\|)/tint | Section 2, node run |
| capacitance_nonlinearity | correction | error when C is taken as its mean over the swing | node run |
| follower_gain_offset | correction | error when COL is read against its reset level with unit gain; the offset cancels there | node run |
| dead_fraction | correction | error when d' (residue_origin) is taken as 0 | channel and node runs |
| read_step | correction | error when the READ step is left in | node run |
| compare_charge | correction | the clocked dark current and the first-compare part over the residue's time | channel run |
| junction_dark | correction | the junction's dark current and the IP's leakage | node run |

Two terms of Section 6 are not carried. Its distortion term counts the charge lost past the threshold
before each edge, which the channel's bound follows exactly. Its gain FPN needs a spread of the gain from
pixel to pixel, which no bench measures.

## Figures

| Figure | Definition |
|---|---|
| dr_db | 20·log10((tint/4)·Qthr/σ_read), σ_read = kTC and readout in quadrature, tint = 30 ms over T; the specification's definition |
| dark_limited_dr_db | the same down to the dark-limited floor, the model's own noise at zero photocurrent over the frame (below) |
| snr_min_db | least of Section 6's SNR, I²/(sum of the noise and pattern terms), over I·tint = 1 to 100 Qthr |

Within one count of resets the SNR rises with the current, so the sweep for snr_min_db holds the lowest
current of each count beside a log grid of 200 points a decade.

The dark-limited floor counts the resets that the dark current alone forces into a frame, n_dark, from
the junction's dark current, the IP's leakage and the clocked dark current together. The floor is the
square root of the noise and pattern terms at zero photocurrent with n = n_dark, referred to electrons
over the frame: the kTC of n_dark + 1 resets, the readout, the threshold offset over the n_dark resets
and the dark current's shot noise. Where the dark current forces resets, the offset over them dominates:
5.72 pA of junction dark current against Qthr = 14.03 fC gives n_dark = 12 in 30,000 clocks, and with 8 mV
of threshold sigma on 36 fF a floor of 21,598 e- and a dark-limited range of 89.7 dB (a known answer of
the model's tests, not a run).

## Commands

| Command | What it does |
|---|---|
| `python3 model/ricora_model.py PARAMETERS.json --corner tt` | prints the threshold sigma's source (`threshold sigma: bound: ...`) and dr_db, dark_limited_dr_db and snr_min_db of one corner as `name = value` lines; exits 1 on bad input |
| `make model-frame MODEL_PARAMETERS=PARAMETERS.json` | runs whole 30 ms frames of every corner in the file, from the dark-limited floor to 4 clocks a reset, 50 a decade, into build/model/frame.csv, and the corners' figures, n_dark and the dark-limited floor, the threshold sigma's source and the worst corner into build/model/summary.txt |
| `python3 -m pytest tests/test_model.py` | tests the model against known answers |

`make model-frame` takes only a file from a simulation run: it fails without MODEL_PARAMETERS and
refuses a test input. The test inputs are in tests/cases/model/ and serve the tests alone.

The table has one row a frame: the corner, the photocurrent and its electrons a frame, n, t_last, the
over-range flag, the residue at NODE and COL and its charge, the estimate, the photocurrent estimate and
its error, the photocurrent bound, the SNR, the dominant term, the sigma of each noise and pattern term
and the error of each correction.
