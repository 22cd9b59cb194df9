* Model bench channel run

* One transient of the whole channel with the counter in d_cosim. It narrows the threshold charge, then
* runs three short frames, each with READ and the residue sample as in a frame: the middle frame at about
* 6.65 clocks a reset (k = 7, between the bins of the other benches), with a dark interval of compares
* after its closing reset; the band frame inside the band under the k = 4 bin's lower edge, where the
* release makes each reset take 5 clocks; and the empty frame, with no reset. The caller includes the
* header, the netlist, ricora_channel, the testbed, the photodiode, the counter library and the standard
* cells ahead of this file.
* Writes channel_schedule.txt (name value) and channel_trace.txt (wrdata), and echoes its progress.

.param tclk=1u e0=5 ifirst={15.6e-15/5.5e-6}

* supply, clock and the idle pins; EN, READ, SAMPLE and IPH are set again once the threshold is known
VSUPPLYSOURCE VSUPPLY 0 pwl(0 0 1u {vdd})
VCLK CLK_N 0 pulse({vdd} 0 {tclk-0.5n} 1n 1n {tclk/2-1n} {tclk})
VEN EN_N 0 pwl(0 {vdd} {(e0+0.5)*tclk} {vdd} {(e0+0.5)*tclk+1n} 0)
VPD PD_N 0 {vdd}
VREAD READ_N 0 pwl(0 {vdd} 1 {vdd})
VSAMPLE SAMPLE_N 0 pwl(0 {vdd} 1 {vdd})
VRESET RESET_N 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

* no photocurrent while the forced resets hold the node
IPH NODE 0 pwl(0 0 {(e0-0.2)*tclk} 0 {(e0-0.2)*tclk+1n} {ifirst})

XCOUNTER CLK RST_N DECBUF EN PD N_VALUE T_VALUE OVER VDRIVE 0 counter

.control
set num_threads=1
save v(vdrive) v(node) v(col) v(xdut.xcore.rstb) v(n_value) v(t_value) i(v.xdark.vdark) i(vrstsource)
+ i(vthrsource)

* schedule
let edge0 = 5
let qguess = 15.6e-15
let ifast = qguess/5.5e-6
let stages = 2
* A node whose reset level follows its level at the decision narrows slowly: five stages reach 0.2 %
* where three left 5.8 % (a reset switch 4 um long, tt).
let most_stages = 5
let bracket_target = 0.01
* the bench's own limit on the bracket (BRACKET_LIMIT in model_bench.py)
let bracket_limit = 0.02
let crossing = 6
let middle_clocks = 19
let middle_target = 6.65
* band frame: Qthr/(I Tclk) just under 4, so each self-reset takes 5 clocks
let band_clocks = 17
let band_bin = 4
* empty frame: 14 clocks a reset, closed before the first
let empty_clocks = 10
let empty_target = 14
* band edge probes, each halving the range of the count's dead time
let edge_probes = 4
let dark_compares = 5
let lead = 21e-9
echo "model channel: forced resets up to edge $&edge0"

* forced resets up to edge0, half the supply, the replica junction's dark current
let pause = (edge0 + 0.6)*1e-6
stop when time > $&pause
tran 1n 400u 0 5n
delete all
let supply = v(vdrive)[length(v(vdrive))-1]
let half = supply/2
set half = "$&half"
let dark1 = (edge0 - 3.25)*1e-6
let dark2 = (edge0 - 0.25)*1e-6
* A failed measure keeps an older value, so each starts from a value that no measure can give.
let darkcurrent = 1
meas tran darkcurrent avg i(v.xdark.vdark) from=$&dark1 to=$&dark2
if darkcurrent = 1
  echo "Error: model channel: no dark current from the replica junction"
end
let idark = -darkcurrent
let from = (edge0 - 0.5)*1e-6
let start = -1
meas tran start when v(xdut.xcore.rstb)=$half rise=1 from=$&from
if start < 0
  echo "Error: model channel: no forced release at edge $&edge0"
end
let current = ifast + idark

* first interval, fast, from the forced release
stop when v(xdut.xcore.rstb) < $half
resume
delete all
let edge = floor(time[length(time)-1]*1e6 + 0.5)*1e-6
let low = current*(edge - 1e-6 - start)
let high = current*(edge - start)
let first_bracket = (high - low)/high
let previous = edge
echo "model channel: first decision at edge $&edge"

* narrowing stages from a self-reset, each crossing the bracket in about crossing clocks
* A stage that decides before its slow current brackets the charge by one fast clock from its own
* release; further stages, up to most_stages, narrow that. It happens where the forced release leaves
* NODE at another level than a self-reset does, and the first bracket is then not a self-reset's.
let stage = 1
let release_stage1 = 0
let bracket = first_bracket
let trip_time = 0
let islow = ifast
while stage <= most_stages
  stop when v(xdut.xcore.rstb) > $half
  resume
  delete all
  let from = previous + 0.02e-6
  let release = -1
  meas tran release when v(xdut.xcore.rstb)=$half rise=1 from=$&from
  if release < 0
    echo "Error: model channel: no release in stage $&stage"
  end
  if stage = 1
    let release_stage1 = release
    let edge_stage1 = previous
  end

  * slow current and its switch, so that the first slow edge carries the bracket's lower end less a margin
  let margin = 0.1*(high - low)
  let target = low - margin
  let slow = (high - low + 2*margin)/(crossing*1e-6)
  let edge = ceil((release + target/current)*1e6 - 1e-6)*1e-6
  let lead_time = (current*(edge - release) - target)/(current - slow)
  let switch = edge - lead_time
  let now = time[length(time)-1]
  let hold = now + 1e-9
  if switch < hold
    let edge = edge + 1e-6
    let lead_time = (current*(edge - release) - target)/(current - slow)
    let switch = edge - lead_time
  end
  let islow = slow - idark
  let switch2 = switch + 1e-9
  alter @iph[pwl] = [ 0 $&ifast $&hold $&ifast $&switch $&ifast $&switch2 $&islow ]

  * decision of this stage
  let limit = edge + 2*crossing*1e-6
  stop when v(xdut.xcore.rstb) < $half
  stop when time > $&limit
  resume
  delete all
  let now = time[length(time)-1]
  let decided = floor(now*1e6 + 0.5)*1e-6
  * A stage past the first that makes no decision within its window leaves its node above the bracket:
  * the previous stage's bracket stands if it is within the bench's limit (a node whose reset level
  * follows its decision level), and the frame's forced reset starts from here.
  if now > limit - 0.01e-6
    if stage > 1 and bracket < bracket_limit
      echo "model channel: stage $&stage made no decision within its window; the bracket of the stage before stands"
      let previous = decided
      break
    end
    echo "Error: model channel: stage $&stage made no decision within its window"
  end
  if decided <= switch
    let high = current*(decided - release)
    let low = current*(decided - 1e-6 - release)
  else
    let high = current*(switch - release) + slow*(decided - switch)
    let low = high - slow*1e-6
    if decided - 1e-6 <= switch
      let low = current*(decided - 1e-6 - release)
    end
  end
  let bracket = (high - low)/high
  let trip_time = decided - release
  echo "model channel: stage $&stage decided at edge $&decided, bracket $&bracket"
  let previous = decided
  let stage = stage + 1
  if stage > stages and bracket < bracket_target
    break
  end
end
let qthr = (low + high)/2
let delay = (release_stage1 - edge_stage1)*1e6
let forced_delay = (start - edge0*1e-6)*1e6

* reset levels at the forced release of edge0 and at stage 1's self-reset release, each ramp taken back
let level_points = 0
foreach release start release_stage1
  let early = -1
  let late = -1
  let at_early = $release + 0.1e-6
  let at_late = $release + 0.35e-6
  meas tran early find v(node) at=$&at_early
  meas tran late find v(node) at=$&at_late
  if early < 0 or late < 0
    echo "Error: model channel: no reset level after the release $release"
  end
  let level = early + (early - late)*0.1/0.25
  if level_points = 0
    let forced_level = level
  else
    let self_level = level
  end
  let level_points = level_points + 1
end

* count's dead time d_c at the k = 4 bin's lower edge: a reset takes 5 clocks where Qthr/(I Tclk) lies
* within d_c under 4. d_c is the release less the comparator's aperture, so it lies between 0 and d. One
* interval at the middle of that range settles the release, then each probe's interval halves the range.
let lower = 0
let upper = delay
let probe = 0
let icurrent = islow
let previous = decided
while probe <= edge_probes
  let position = (lower + upper)/2
  let total = qthr/((band_bin - position)*1e-6)
  let iprobe = total - idark
  let now = time[length(time)-1]
  let change = now + 0.01e-6
  let change2 = change + 1e-9
  alter @iph[pwl] = [ 0 $&icurrent $&change $&icurrent $&change2 $&iprobe ]
  let icurrent = iprobe
  * the settling interval may first finish a narrowing stage's slow interval
  let limit = now + 8e-6
  if probe = 0
    let limit = now + 20e-6
  end
  stop when v(xdut.xcore.rstb) > $half
  resume
  delete all
  stop when v(xdut.xcore.rstb) < $half
  stop when time > $&limit
  resume
  delete all
  let now = time[length(time)-1]
  if now > limit - 0.01e-6
    echo "Error: model channel: edge probe $&probe made no decision in time"
    break
  end
  let edge = floor(now*1e6 + 0.5)*1e-6
  let clocks = floor((edge - previous)*1e6 + 0.5)
  * A probe that takes more than band_bin clocks lies inside the band. A channel whose intervals wander
  * (a reset that does not settle NODE) can take other counts; the halving goes on, and the band frame shows it.
  if probe > 0
    if clocks > band_bin
      let lower = position
    else
      let upper = position
    end
    if clocks < band_bin or clocks > band_bin + 1
      echo "model channel: note: edge probe $&probe took $&clocks clocks, neither $&band_bin nor one more"
    end
  end
  echo "model channel: edge probe $&probe at $&position clocks under the edge took $&clocks clocks"
  let previous = edge
  let probe = probe + 1
end
let count_dead = (lower + upper)/2
let count_dead_step = upper - lower
let decided = previous
let islow = icurrent

* band frame's place: inside the band of the later intervals (4 - d_c to 4) and, where the frame's first
* interval sees a shorter dead time (its earlier release less the same aperture, and its lower level), below
* the band of the first, halfway between the two edges; 0.41 V is about the swing, close enough here
let first_dead = forced_delay - (delay - count_dead) - band_bin*(self_level - forced_level)/0.41
if first_dead < 0
  let first_dead = 0
end
if first_dead > count_dead
  let first_dead = count_dead
end
let band_clocks_per_reset = band_bin - (count_dead + first_dead)/2
echo "model channel: forced release $&forced_delay clocks at $&forced_level V, self-reset release $&delay clocks at $&self_level V, count's dead time $&count_dead clocks"

* middle frame: forced reset at edge middle_edge, EN taken high at the next edge (index 1), closed at index middle_clocks
let middle_edge = decided*1e6 + 1
let middle_total = qthr/((middle_target - delay)*1e-6)
let middle_current = middle_total - idark
let now = time[length(time)-1]
let back = now + 0.01e-6
let back2 = back + 1e-9
let close = (middle_edge + middle_clocks)*1e-6
let close2 = close + 1e-9

* The band and empty frames start two clocks after the dark compares, clear of the last compare's window.
let band_edge = middle_edge + middle_clocks + dark_compares + 2
let band_total = qthr/(band_clocks_per_reset*1e-6)
let band_current = band_total - idark
let band_on = band_edge*1e-6 + 0.01e-6
let band_on2 = band_on + 1e-9
let band_close = (band_edge + band_clocks)*1e-6
let empty_edge = band_edge + band_clocks + 1
let empty_total = qthr/(empty_target*1e-6)
let empty_current = empty_total - idark
let empty_on = empty_edge*1e-6 + 0.01e-6
let empty_on2 = empty_on + 1e-9
let empty_close = (empty_edge + empty_clocks)*1e-6
alter @iph[pwl] = [ 0 $&islow $&back $&islow $&back2 $&middle_current $&close $&middle_current $&close2 0 $&band_on 0 $&band_on2 $&band_current $&empty_on $&band_current $&empty_on2 $&empty_current ]

* EN high from each on time to the next off time (the pin's driver inverts EN_N); low for the forced
* reset before each frame and at each closing edge, high through the dark compares
let on_first = (edge0 + 0.5)*1e-6
let off_middle = (middle_edge - 0.5)*1e-6
let on_middle = (middle_edge + 0.5)*1e-6
let off_close = close - 0.5e-6
let on_dark = close + 0.5e-6
let off_band = (band_edge - 0.5)*1e-6
let on_band = (band_edge + 0.5)*1e-6
let off_band_close = band_close - 0.5e-6
let on_empty = (empty_edge + 0.5)*1e-6
let off_empty_close = empty_close - 0.5e-6
compose en_on values $&on_first $&on_middle $&on_dark $&on_band $&on_empty
compose en_off values $&off_middle $&off_close $&off_band $&off_band_close $&off_empty_close
set en_pwl = "0 $&supply"
let index = 0
while index < length(en_on)
  let rise = en_on[index]
  let rise2 = rise + 1e-9
  let fall = en_off[index]
  let fall2 = fall + 1e-9
  set en_pwl = "$en_pwl $&rise $&supply $&rise2 0 $&fall 0 $&fall2 $&supply"
  let index = index + 1
end
alter @ven[pwl] = [ $en_pwl ]

* READ and the sample switch 3.5 clocks before each closing edge; the switch opens 20 ns before it
* READ falls 10 ns before the closing edge, after the sample, so that its step on NODE is cleared by the
* closing reset and does not fall into the idle slope before the first dark compare.
compose closes values $&close $&band_close $&empty_close
set read_pwl = "0 $&supply"
set sample_pwl = "0 $&supply"
let index = 0
while index < length(closes)
  let edge = closes[index]
  let read = edge - 3.5e-6
  let read2 = read + 1e-9
  let sample_open = edge - 20e-9
  let sample_open1 = sample_open - 1e-9
  let read_fall = edge - 10e-9
  let read_fall2 = read_fall + 1e-9
  set read_pwl = "$read_pwl $&read $&supply $&read2 0 $&read_fall 0 $&read_fall2 $&supply"
  set sample_pwl = "$sample_pwl $&read $&supply $&read2 0 $&sample_open1 0 $&sample_open $&supply"
  let index = index + 1
end
alter @vread[pwl] = [ $read_pwl ]
alter @vsample[pwl] = [ $sample_pwl ]

* three frames, the dark compares after the first; the counter is read 0.55 clocks after each closing edge
let stop_time = empty_close + 0.6e-6
echo "model channel: middle frame from edge $&middle_edge, $&middle_clocks clocks at $&middle_current A"
echo "model channel: band frame from edge $&band_edge, $&band_clocks clocks at $&band_current A"
echo "model channel: empty frame from edge $&empty_edge, $&empty_clocks clocks at $&empty_current A"
stop when time > $&stop_time
resume
delete all

* current drawn from each reference over the dark compares, no photocurrent
let quiet_from = close + 0.6e-6
let quiet_to = close + (dark_compares + 0.6)*1e-6
let vrst_current = 1
let vthr_current = 1
meas tran vrst_current avg i(vrstsource) from=$&quiet_from to=$&quiet_to
meas tran vthr_current avg i(vthrsource) from=$&quiet_from to=$&quiet_to
if vrst_current = 1 or vthr_current = 1
  echo "Error: model channel: no reference current over the dark compares"
end
let vrst_drawn = -vrst_current
let vthr_drawn = -vthr_current

* schedule and trace for the bench
let qthr_low = low
let qthr_high = high
echo "tclk 1e-6" > channel_schedule.txt
echo "half_supply $&half" >> channel_schedule.txt
echo "junction_dark_current $&idark" >> channel_schedule.txt
echo "first_release $&start" >> channel_schedule.txt
echo "forced_edge $&edge0" >> channel_schedule.txt
echo "count_dead $&count_dead" >> channel_schedule.txt
echo "count_dead_step $&count_dead_step" >> channel_schedule.txt
echo "first_bracket $&first_bracket" >> channel_schedule.txt
echo "qthr_low $&qthr_low" >> channel_schedule.txt
echo "qthr_high $&qthr_high" >> channel_schedule.txt
echo "trip_time $&trip_time" >> channel_schedule.txt
echo "release_edge $&edge_stage1" >> channel_schedule.txt
echo "release_time $&release_stage1" >> channel_schedule.txt
echo "middle_edge $&middle_edge" >> channel_schedule.txt
echo "middle_clocks $&middle_clocks" >> channel_schedule.txt
echo "middle_current $&middle_current" >> channel_schedule.txt
echo "band_edge $&band_edge" >> channel_schedule.txt
echo "band_clocks $&band_clocks" >> channel_schedule.txt
echo "band_current $&band_current" >> channel_schedule.txt
echo "empty_edge $&empty_edge" >> channel_schedule.txt
echo "empty_clocks $&empty_clocks" >> channel_schedule.txt
echo "empty_current $&empty_current" >> channel_schedule.txt
echo "sample_lead $&lead" >> channel_schedule.txt
echo "dark_compares $&dark_compares" >> channel_schedule.txt
echo "vrst_current $&vrst_drawn" >> channel_schedule.txt
echo "vthr_current $&vthr_drawn" >> channel_schedule.txt
echo "stop $&stop_time" >> channel_schedule.txt
set wr_singlescale
set wr_vecnames
let rstb = v(xdut.xcore.rstb)
let darkreplica = -i(v.xdark.vdark)
wrdata channel_trace.txt v(node) v(col) rstb v(n_value) v(t_value) darkreplica
let simulated_us = stop_time*1e6
echo "model channel: simulated $&simulated_us us"
.endc
