#!/usr/bin/env python3
"""Bias loop bench: phase margin of the bias cell's feedback loop.

The bias cell closes two loops of opposite sign, and both pass through the gate of Xdrive (net stack):
a negative one through Xsense and a positive one through the supply mirror. This bench breaks that one
gate in its own copy of $SIGNOFF_NETLIST, runs .op and .ac for the loop gain through an inductor break
and again by double injection at the same gate, and cross-checks the margin with a small supply step on
the unbroken cell. The row takes the lesser of the two margins. Run by signoff once per corner.
"""

import cmath
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

# the cell and its loop
CELL = "bias_cell"
DRIVE = "xdrive"
LOOP_NET = "stack"
OUTPUT_DIODE = "xdiode"
BROKEN_CELL = "bias_cell_broken"
PROBED_CELL = "bias_cell_probed"
LOOP_GATE = "loop_gate"

# reference current
DESIGN_CURRENT = 100e-9
CURRENT_LOW, CURRENT_HIGH = 60e-9, 170e-9

# break and sweep
BREAK_INDUCTANCE = 1e12  # 6 TOhm at 1 Hz, far above the GOhm of the stack node
INJECT_CAPACITANCE = 1.0
SWEEP = "dec 20 1 1e10"

# supply step
STEP_VOLTS = 0.05
STEP_TIME = 2e-6
STEP_EDGE = 1e-9
STEP_STOP = 14e-6

# the channel's wire loads on the outputs (ricora_channel)
OUTPUT_LOADS = "Cvbn vbn 0 5f\nCvbr vbr 0 5f\n"


class MeasurementError(Exception):
    pass


def progress(text):
    print(f"bias_loop: {text}", flush=True)


# Netlist copy with the loop broken


def split_instance(line):
    """An X line as (name, nodes, model, parameters): nodes are the words before the first key=value,
    less the last, which is the model."""
    words = line.split("$")[0].split()
    first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if first_parameter < 3:
        raise MeasurementError(f"can't read the instance line {line.strip()!r}")
    return words[0], words[1:first_parameter - 1], words[first_parameter - 1], words[first_parameter:]


def find_cell(lines, cell):
    """Indices of the .subckt and .ends lines of cell."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if start is None and key == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            start = index
        elif start is not None and key == ".ends":
            return start, index
    if start is None:
        raise MeasurementError(f"no subcircuit {cell} in the netlist: the break did not take")
    raise MeasurementError(f"subcircuit {cell} has no .ends: the break did not take")


def break_loop(netlist, name, dummy):
    """A copy of netlist in which Xdrive's gate is the new port loop_gate and stack is a port too.

    Returns (text, drive model). The copy's cell is called name, with the cell's ports and then
    stack loop_gate. With dummy, a device of Xdrive's size keeps Xdrive's gate load on stack. Its
    drain, source and bulk sit at DC copies of Xdrive's own, held by measurement elements that draw
    nothing from the cell and are grounded at AC: a dummy that followed them at AC would feed the
    injected signal back into stack through its capacitances and close a path around the break.
    """
    lines = netlist.splitlines()
    start, end = find_cell(lines, CELL)
    drives = [index for index in range(start + 1, end)
              if lines[index].split() and lines[index].split()[0].lower() == DRIVE]
    if len(drives) != 1:
        raise MeasurementError(f"{len(drives)} lines of {DRIVE} in {CELL}, expected one: the break did not take")
    instance, nodes, model, parameters = split_instance(lines[drives[0]])
    if len(nodes) != 4:
        raise MeasurementError(f"{instance} has {len(nodes)} nodes, expected drain gate source bulk")
    drain, gate, source, bulk = nodes
    if gate.lower() != LOOP_NET:
        raise MeasurementError(f"{instance}'s gate is {gate}, not {LOOP_NET}: the break did not take")
    header = lines[start].split()
    ports = [word.lower() for word in header[2:]]
    if LOOP_NET in ports or LOOP_GATE in ports:
        raise MeasurementError(f"{CELL} already has a port {LOOP_NET} or {LOOP_GATE}")
    copy = list(lines)
    copy[start] = " ".join([header[0], name] + header[2:] + [LOOP_NET, LOOP_GATE])
    copy[drives[0]] = " ".join([instance, drain, LOOP_GATE, source, bulk, model] + parameters)
    copy[end] = ".ends " + name
    if dummy:
        fixture = ["* measurement fixture of the bias_loop bench: Xdrive's gate load, kept on stack"]
        terminals = []
        for role, node in (("drain", drain), ("source", source), ("bulk", bulk)):
            fixture += [f"Lloop_{role}_hold {node} loop_{role}_dc {BREAK_INDUCTANCE:g}",
                        f"Cloop_{role}_hold loop_{role}_dc 0 {INJECT_CAPACITANCE:g}",
                        f"Eloop_{role} loop_{role} 0 loop_{role}_dc 0 1"]
            terminals.append(f"loop_{role}")
        fixture.append(" ".join(["Xloop_load", terminals[0], LOOP_NET, terminals[1], terminals[2], model]
                                + parameters))
        copy[end:end] = fixture
    text = "\n".join(copy) + "\n"
    # the copy must hold exactly one gate on loop_gate and keep stack off Xdrive's gate
    check_lines = text.splitlines()
    start, end = find_cell(check_lines, name)
    drive_lines = [line for line in check_lines[start:end] if line.split() and line.split()[0].lower() == DRIVE]
    if len(drive_lines) != 1 or split_instance(drive_lines[0])[1][1] != LOOP_GATE:
        raise MeasurementError("the copy's Xdrive gate is not on loop_gate: the break did not take")
    return text, model


def device_current(instance, model, path="xbias"):
    """ngspice's vector for the drain current of a kit device inside the cell."""
    return f"@m.{path}.{instance}.m{model.lower()}[id]"


def model_of(netlist, instance):
    lines = netlist.splitlines()
    start, end = find_cell(lines, CELL)
    for line in lines[start + 1:end]:
        if line.split() and line.split()[0].lower() == instance:
            return split_instance(line)[2]
    raise MeasurementError(f"no {instance} in {CELL}")


# Reading ngspice's tables


def read_table(path, columns):
    """Rows of wrdata (single scale, names on the first line) as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} is missing: the simulation wrote no data")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or (number == 1 and not re.match(r"^[-+0-9.]", words[0])):
            continue
        if len(words) != columns:
            raise MeasurementError(f"{path.name}:{number}: expected {columns} numbers, found {line.strip()!r}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path.name}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path.name}:{number}: not finite: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path.name} holds no data")
    return rows


# Loop gain and phase margin


def loop_gain(returned, injected):
    """Return ratio T = -v(return)/v(inject): real and positive at DC for negative feedback."""
    if injected == 0:
        raise MeasurementError("the injected node has no signal")
    return -returned / injected


def unwrap_degrees(phases):
    """Phases in degrees, unwrapped so that successive points differ by less than 180."""
    result = []
    for phase in phases:
        if result:
            while phase - result[-1] > 180:
                phase -= 360
            while phase - result[-1] < -180:
                phase += 360
        result.append(phase)
    return result


def unity_crossings(frequencies, gains):
    """Every crossing of |T| = 1 as (frequency, unwrapped phase in degrees), interpolated in log-log."""
    magnitudes = [abs(gain) for gain in gains]
    if min(magnitudes) <= 0:
        raise MeasurementError("the loop gain is zero at some frequency")
    phases = unwrap_degrees([math.degrees(cmath.phase(gain)) for gain in gains])
    levels = [math.log10(magnitude) for magnitude in magnitudes]
    crossings = []
    for index in range(len(gains) - 1):
        low, high = levels[index], levels[index + 1]
        if (low >= 0) == (high >= 0):
            continue
        share = 0.0 if low == high else low / (low - high)
        log_frequency = math.log10(frequencies[index]) + share * (
            math.log10(frequencies[index + 1]) - math.log10(frequencies[index]))
        phase = phases[index] + share * (phases[index + 1] - phases[index])
        crossings.append((10 ** log_frequency, phase))
    return crossings


def margin_of(phase):
    """Phase margin in degrees of a crossing at this unwrapped phase of T, in (-180, 180]."""
    margin = (180.0 + phase) % 360.0
    return margin - 360.0 if margin > 180.0 else margin


def worst_crossing(crossings):
    """The crossing with the least phase margin, as (frequency, margin)."""
    if not crossings:
        raise MeasurementError("no unity-gain crossing")
    return min(((frequency, margin_of(phase)) for frequency, phase in crossings), key=lambda pair: pair[1])


def phase_margin(frequencies, returned, injected):
    """Phase margin, unity-gain frequency and DC loop gain from .ac data of the broken loop."""
    if len(frequencies) < 10 or not len(frequencies) == len(returned) == len(injected):
        raise MeasurementError(f"{len(frequencies)} frequencies, too few for a loop gain")
    # the break took: the source drives Xdrive's gate, and stack does not simply follow it
    for frequency, value in zip(frequencies, injected):
        if abs(value - 1) > 0.01:
            raise MeasurementError(f"the injected gate is {abs(value):.3g} V at {frequency:.3g} Hz, not 1 V: "
                                   "the break did not take")
    followed = sum(1 for back, value in zip(returned, injected) if abs(back / value - 1) < 0.01)
    if abs(returned[0] / injected[0] - 1) < 0.01 or followed > len(frequencies) // 2:
        raise MeasurementError(f"stack follows the injected gate at {followed} of {len(frequencies)} frequencies: "
                               "the loop is still closed at AC")
    gains = [loop_gain(back, value) for back, value in zip(returned, injected)]
    return margin_from_gains(frequencies, gains)


def double_injection(voltage_return, voltage_gate, probe_current):
    """Loop gain by Middlebrook's double injection at Xdrive's gate, T = (Tv Ti - 1)/(Tv + Ti + 2).

    Tv = -v(stack)/v(gate) with a series voltage source from stack to the gate; Ti = -i_y/i_x with a
    unit current into the gate side, where probe_current is the source's current from the gate side to
    stack, so i_y = -probe_current and i_x = 1 - probe_current. Exact for the loading on both sides.
    """
    gains = []
    for back, forward, current in zip(voltage_return, voltage_gate, probe_current):
        voltage_ratio = loop_gain(back, forward)
        if current == 1:
            raise MeasurementError("the current injection reaches no gate")
        current_ratio = current / (1 - current)
        denominator = voltage_ratio + current_ratio + 2
        if denominator == 0:
            raise MeasurementError("the double injection is singular")
        gains.append((voltage_ratio * current_ratio - 1) / denominator)
    return gains


def margin_from_gains(frequencies, gains):
    """Phase margin, unity-gain frequency and DC loop gain from loop gains T over rising frequencies."""
    if len(frequencies) < 10 or len(gains) != len(frequencies):
        raise MeasurementError(f"{len(frequencies)} frequencies, too few for a loop gain")
    if frequencies[0] <= 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasurementError("the frequencies do not rise")
    dc = gains[0]
    if dc == 0:
        raise MeasurementError("the loop gain is zero at DC")
    dc_db = 20 * math.log10(abs(dc))
    if dc.real <= 0:
        kind = "above 1, the cell latches" if abs(dc) > 1 else "below 1"
        raise MeasurementError(f"the loop is positive feedback at DC, loop gain {abs(dc):.3g} ({dc_db:.1f} dB), "
                               f"{kind}")
    crossings = unity_crossings(frequencies, gains)
    if not crossings:
        where = "above" if abs(dc) > 1 else "below"
        raise MeasurementError(f"the loop gain never crosses unity: it stays {where} 1 from "
                               f"{frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz (DC {dc_db:.1f} dB)")
    frequency, margin = worst_crossing(crossings)
    return {"phase_margin_deg": margin, "unity_gain_hz": frequency, "dc_loop_gain_db": dc_db,
            "crossings": len(crossings)}


def least_margin(results):
    """Of several measurements of one loop, the one with the least phase margin."""
    if not results:
        raise MeasurementError("no phase margin measured")
    return min(results, key=lambda result: result["phase_margin_deg"])


# Supply step


def lobes(times, values, step_time, final):
    """Peak deviations from final after step_time, one for each run of one sign, in time order."""
    peaks = []
    for time, value in zip(times, values):
        if time < step_time:
            continue
        deviation = value - final
        if deviation == 0:
            continue
        if peaks and (peaks[-1] > 0) == (deviation > 0):
            if abs(deviation) > abs(peaks[-1]):
                peaks[-1] = deviation
        else:
            peaks.append(deviation)
    return peaks


def overshoot_pct(times, values, step_time):
    """Overshoot of the response to a step at step_time, in percent.

    The deviation from the settled level (the mean of the record's last tenth) rings in lobes of
    alternating sign. The overshoot is the peak of the lobe after the largest one over the largest: for a
    pair of closed-loop poles it is exp(-pi zeta/sqrt(1 - zeta^2)), the overshoot of their step response,
    whether the largest lobe is the step itself or a kick. Lobes before the largest (the step's edge) are
    left out. A response that never passes the settled level has no overshoot.
    """
    if len(times) != len(values) or len(times) < 10:
        raise MeasurementError("too few points for a step response")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("time runs backwards in the step response")
    if not times[0] < step_time < times[-1]:
        raise MeasurementError("the record does not span the step")
    tail_start = times[-1] - 0.1 * (times[-1] - step_time)
    settled = [value for time, value in zip(times, values) if time >= tail_start]
    final = sum(settled) / len(settled)
    peaks = lobes(times, values, step_time, final)
    if not peaks:
        raise MeasurementError("the response does not move after the step")
    largest = max(range(len(peaks)), key=lambda index: abs(peaks[index]))
    if largest + 1 == len(peaks):
        return 0.0
    return 100 * abs(peaks[largest + 1]) / abs(peaks[largest])


# Decks


def ac_deck(header, netlist, data, model):
    drive_current = device_current(DRIVE, model)
    return f"""* Bias loop: loop gain with Xdrive's gate broken
.include {header}
.include {netlist}
Vsupply vdd 0 {{vdd}}
Vpower_down pd 0 0
Xbias pd vbn vbr vdd 0 loop_stack loop_gate {BROKEN_CELL}
{OUTPUT_LOADS}
* break: DC closed through the inductor, AC driven through the capacitor
Lbreak loop_stack loop_gate {BREAK_INDUCTANCE:g}
Cinject loop_gate inject {INJECT_CAPACITANCE:g}
Vinject inject 0 dc 0 ac 1
.control
set num_threads=1
op
let pd_volts = v(pd)
let iref_amps = {drive_current}
let stack_volts = v(loop_stack)
let gate_volts = v(loop_gate)
echo "op pd_volts $&pd_volts"
echo "op iref_amps $&iref_amps"
echo "op stack_volts $&stack_volts"
echo "op gate_volts $&gate_volts"
ac {SWEEP}
set wr_singlescale
set wr_vecnames
wrdata {data} real(v(loop_stack)) imag(v(loop_stack)) real(v(loop_gate)) imag(v(loop_gate))
.endc
.end
"""


def injection_deck(header, netlist, voltage_data, current_data):
    return f"""* Bias loop: double injection at Xdrive's gate
.include {header}
.include {netlist}
Vsupply vdd 0 {{vdd}}
Vpower_down pd 0 0
Xbias pd vbn vbr vdd 0 probe_stack probe_gate {PROBED_CELL}
{OUTPUT_LOADS}
* probe: series voltage from stack to the gate, current into the gate side
Vprobe probe_gate probe_stack dc 0 ac 0
Iprobe 0 probe_gate dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vprobe acmag=1
ac {SWEEP}
wrdata {voltage_data} real(v(probe_stack)) imag(v(probe_stack)) real(v(probe_gate)) imag(v(probe_gate))
alter vprobe acmag=0
alter iprobe acmag=1
ac {SWEEP}
wrdata {current_data} real(i(vprobe)) imag(i(vprobe))
.endc
.end
"""


def step_deck(header, netlist, data, model):
    diode_current = device_current(OUTPUT_DIODE, model)
    return f"""* Bias loop: supply step on the unbroken cell
.include {header}
.include {netlist}
Vsupply vdd 0 pwl(0 {{vdd}} {STEP_TIME:g} {{vdd}} {STEP_TIME + STEP_EDGE:g} {{vdd+{STEP_VOLTS:g}}})
Vpower_down pd 0 0
Xbias pd vbn vbr vdd 0 {CELL}
{OUTPUT_LOADS}
.control
set num_threads=1
save {diode_current}
tran 1n {STEP_STOP:g} 0 5n
set wr_singlescale
set wr_vecnames
wrdata {data} {diode_current}
.endc
.end
"""


def run_ngspice(folder, name, deck):
    """Runs one deck in folder; returns its log. A failed run raises."""
    path = folder / f"{name}.spice"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed in {path.name} (exit {result.returncode}): "
                               + (errors[0].strip() if errors else f"see {log.name}"))
    return text


def op_values(log):
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "op":
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                raise MeasurementError(f"can't read the operating point line {line.strip()!r}") from None
    for name in ("pd_volts", "iref_amps", "stack_volts", "gate_volts"):
        if name not in values:
            raise MeasurementError(f"the operating point gave no {name}")
    return values


def check_operating_point(values):
    if values["pd_volts"] > 0.1:
        raise MeasurementError(f"PD is at {values['pd_volts']:.3g} V, not low")
    current = values["iref_amps"]
    if not CURRENT_LOW <= current <= CURRENT_HIGH:
        raise MeasurementError(f"the reference current is {current * 1e9:.1f} nA, outside "
                               f"{CURRENT_LOW * 1e9:.0f} to {CURRENT_HIGH * 1e9:.0f} nA of the "
                               f"{DESIGN_CURRENT * 1e9:.0f} nA design")
    if abs(values["stack_volts"] - values["gate_volts"]) > 1e-3:
        raise MeasurementError("stack and Xdrive's gate differ at DC: the break opens the loop at DC")


def complex_columns(rows, first):
    return [complex(row[first], row[first + 1]) for row in rows]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    progress(f"corner {corner}, breaking the gate of {DRIVE} in copies of {netlist.name}")
    text = netlist.read_text()
    broken, drive_model = break_loop(text, BROKEN_CELL, dummy=True)
    (folder / f"{BROKEN_CELL}.spice").write_text(broken)
    probed, _ = break_loop(text, PROBED_CELL, dummy=False)
    (folder / f"{PROBED_CELL}.spice").write_text(probed)
    diode_model = model_of(text, OUTPUT_DIODE)

    progress("operating point and loop gain through the inductor break")
    log = run_ngspice(folder, "bias_loop_ac", ac_deck(header, folder / f"{BROKEN_CELL}.spice", "loop_ac.txt",
                                                      drive_model))
    values = op_values(log)
    check_operating_point(values)
    rows = read_table(folder / "loop_ac.txt", 5)
    frequencies = [row[0] for row in rows]
    broken_loop = phase_margin(frequencies, complex_columns(rows, 1), complex_columns(rows, 3))
    progress(f"break: {broken_loop['phase_margin_deg']:.1f} degrees at {broken_loop['unity_gain_hz']:.4g} Hz")

    progress("loop gain by double injection")
    run_ngspice(folder, "bias_loop_injection", injection_deck(header, folder / f"{PROBED_CELL}.spice",
                                                              "injection_voltage.txt", "injection_current.txt"))
    voltage_rows = read_table(folder / "injection_voltage.txt", 5)
    current_rows = read_table(folder / "injection_current.txt", 3)
    if [row[0] for row in voltage_rows] != [row[0] for row in current_rows]:
        raise MeasurementError("the two injection runs have different frequencies")
    gains = double_injection(complex_columns(voltage_rows, 1), complex_columns(voltage_rows, 3),
                             complex_columns(current_rows, 1))
    injected_loop = margin_from_gains([row[0] for row in voltage_rows], gains)
    progress(f"double injection: {injected_loop['phase_margin_deg']:.1f} degrees at "
             f"{injected_loop['unity_gain_hz']:.4g} Hz")

    # For a pair of closed-loop poles, 45 degrees of margin gives about 23 % overshoot, 60 degrees
    # about 9 %, and 70 degrees about 2 %. The supply step also reaches the current around the loop,
    # through the mirror and the output follower, so the overshoot checks the margin's order only.
    progress(f"supply step of {STEP_VOLTS * 1e3:.0f} mV on the unbroken cell")
    run_ngspice(folder, "bias_loop_step", step_deck(header, netlist, "step_tran.txt", diode_model))
    rows = read_table(folder / "step_tran.txt", 2)
    before = [row[1] for row in rows if STEP_TIME / 2 <= row[0] < STEP_TIME]
    if not before or not CURRENT_LOW <= sum(before) / len(before) <= CURRENT_HIGH:
        raise MeasurementError("the unbroken cell does not carry its reference current before the step")
    overshoot = overshoot_pct([row[0] for row in rows], [row[1] for row in rows], STEP_TIME + STEP_EDGE)

    # The row takes the lesser margin: the break's dummy load only approximates the gate in the cell.
    loop = least_margin([broken_loop, injected_loop])
    print(f"iref_na = {values['iref_amps'] * 1e9:.2f}")
    print(f"phase_margin_deg = {loop['phase_margin_deg']:.2f}")
    print(f"unity_gain_hz = {loop['unity_gain_hz']:.4g}")
    print(f"dc_loop_gain_db = {loop['dc_loop_gain_db']:.2f}")
    print(f"break_margin_deg = {broken_loop['phase_margin_deg']:.2f}")
    print(f"injection_margin_deg = {injected_loop['phase_margin_deg']:.2f}")
    print(f"supply_step_overshoot_pct = {overshoot:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"bias_loop: error: {error}", file=sys.stderr)
        sys.exit(1)
