# Ricora per-frame model

The model runs whole frames of the channel at a steady photocurrent, from the parameters that block runs
measure at one corner. It gives the counts (n, t_last), the residue at NODE and COL, the channel's
estimate and its bound, and the noise and error terms of the frame. From these it prints the dynamic
range, the dark-limited range and the least SNR from 1 to 100 wells, the figures of the model rows.

## How the model sees a frame

The clock period is T and the frame is tint clocks (30,000 for the range rows, 30 ms at 1 MHz). The
frame opens with a forced reset released d'·T after edge 0, at the phase of a self-reset. NODE starts at
VRST and falls as the photocurrent, the junction's dark current, the IP's leakage and the clocked dark
current discharge it. At each rising edge m from 1 to tint - 1 the comparator trips if the charge since
the last release has reached Qthr; a trip counts (n += 1, t_last = m) and releases the node d'·T after
the edge. The first compare after a release takes an extra charge, the first-compare part, after it
decides, so that charge counts from the second edge on. A steady current therefore trips every
k = ceil(Qthr/(I·T) + d') clocks. The counter saturates at 8191 and t_last stops with it; the frame is
then marked over range.

The residue is sampled just before edge tint. Charge turns into voltage through C(V), which is linear
between the table's levels and held at its end values beyond them. READ rises four clocks before tint,
and its step on NODE is in the sample whenever the last release came before READ. COL is
gain·NODE + offset.

The estimate is formed as benches/post/residue.py forms it: NODE is read back from COL, the READ step is
removed where READ came after the last reset, the charge below VRST is taken through C(V), and that
charge over (tint - t_last - d') clocks is the estimate of the total current. The photocurrent estimate
then removes the first-compare part and the measured dark currents. The bound is
Qthr/((k - d')·T) to Qthr/((k - 1 - d')·T) with k = t_last/n, and 0 to Qthr/((tint - 1 - d')·T) with no
reset. With every measured term corrected, the model's photocurrent estimate returns the photocurrent.

## Parameters

You give the model one JSON file that the model bench writes. It names its origin (`schematic` or
`extracted` for a simulation run, `test` for a test input), the run that made it, and one set of
parameters a corner:

```json
{"origin": "extracted", "run": "build/signoff/ricora/model at commit ...",
 "corners": {"tt": {"qthr": 15.85e-15, "node_capacitance": [[0.95, 39.9e-15], [1.25, 39.2e-15], [1.45, 38.6e-15]], ...}}}
```

Every term below must be there, as a number in the unit shown. The model refuses a file that lacks a
term, holds a term it does not know, holds a value that is not a number or lies outside its range, or
whose qthr differs from the C(V) table's charge from VRST to VTHR by more than 10 %. It refuses a corner
that is not in the file, a negative or non-numeric photocurrent, and a frame outside 5 to 32,767 clocks.
Each refusal names the term.

| Term | Unit | What it is | Bench |
|---|---|---|---|
| qthr | C | threshold charge | count, model |
| node_capacitance | [[V, F], ...] | C(V) of NODE at two levels or more, from VTHR or below to VRST or above | noise |
| vrst | V | reset level: NODE at a self-reset's release, the ramp after it taken back to the release (a few mV above the VRST pin, by the switch's turn-off) | model |
| vthr | V | threshold | bench reference |
| dead_fraction | clocks | d': release delay after the edge and the lag of COL | model |
| ktc_noise | e- rms | kTC of one reset | noise |
| readout_noise | e- rms | follower, sink and sample, as an object of three | noise |
| threshold_sigma | V | sigma of the reset threshold over the mismatch seeds; the model bench gives the threshold row's limit, a bound | threshold |
| follower_gain | | slope of COL against NODE | readout |
| follower_offset | V | COL at NODE = 0 on that line | readout |
| read_step | V | change of NODE as READ rises; negative when NODE falls | readout |
| clocked_dark_current | A | apparent current of the compares with no light | compare_charge |
| first_compare_step | V | extra fall of NODE at the first compare after a release | compare_charge |
| junction_dark_current | A | the photodiode junction's dark current, 0 or more | compare_charge |
| node_leakage_current | A | the IP's own leakage and the column creep onto NODE, positive when it discharges NODE | column_creep |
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
| reset_ktc | noise | (n + 1)·(q·kTC/tint)², the kTC of every reset | Section 6, noise bench |
| readout | noise | (q·σ_readout/tint)², follower, sink and sample in quadrature | Section 6, noise bench |
| comparator_offset | pattern | (n·threshold_sigma·C(VTHR)/tint)², the offset over the n resets | Section 6, threshold bench |
| junction_dark_shot | noise | q·(\|I_junction\| + \|I_leakage\|)/tint | Section 2, compare_charge and column_creep benches |
| capacitance_nonlinearity | correction | error when C is taken as its mean over the swing | noise bench |
| follower_gain_offset | correction | error when COL is read against its reset level with unit gain; the offset cancels there | readout bench |
| dead_fraction | correction | error when d' is taken as 0 | model bench |
| read_step | correction | error when the READ step is left in | readout bench |
| compare_charge | correction | the clocked dark current and the first-compare part over the residue's time | compare_charge bench |
| junction_dark | correction | the junction's dark current and the IP's leakage | compare_charge and column_creep benches |

Two terms of Section 6 are not carried. Its distortion term counts the charge lost past the threshold
before each edge, which the channel's bound follows exactly. Its gain FPN needs a spread of the gain from
pixel to pixel, which no bench measures.

## Figures

| Figure | Definition |
|---|---|
| dr_db | 20·log10((tint/4)·Qthr/σ_read), σ_read = kTC and readout in quadrature, tint = 30 ms over T; the specification's definition |
| dark_limited_dr_db | the same with the shot noise of the dark charge over the frame, (\|I_junction\| + \|I_leakage\|)·tint/q, added to σ_read² |
| snr_min_db | least of Section 6's SNR, I²/(sum of the noise and pattern terms), over I·tint = 1 to 100 Qthr |

Within one count of resets the SNR rises with the current, so the sweep for snr_min_db holds the lowest
current of each count beside a log grid of 200 points a decade.

## Commands

| Command | What it does |
|---|---|
| `python3 model/ricora_model.py PARAMETERS.json --corner tt` | prints dr_db, dark_limited_dr_db and snr_min_db of one corner as `name = value` lines; exits 1 on bad input |
| `make model-frame MODEL_PARAMETERS=PARAMETERS.json` | runs whole 30 ms frames of every corner in the file, from the dark-limited floor to 4 clocks a reset, 50 a decade, into build/model/frame.csv, and the corners' figures and the worst corner into build/model/summary.txt |
| `python3 -m pytest tests/test_model.py` | tests the model against known answers |

`make model-frame` takes only a file from a simulation run: it fails without MODEL_PARAMETERS and
refuses a test input. The test inputs are in tests/cases/model/ and serve the tests alone.

The table has one row a frame: the corner, the photocurrent and its electrons a frame, n, t_last, the
over-range flag, the residue at NODE and COL and its charge, the estimate, the photocurrent estimate and
its error, the photocurrent bound, the SNR, the dominant term, the sigma of each noise and pattern term
and the error of each correction.
