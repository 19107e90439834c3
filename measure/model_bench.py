import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.waves import MeasureError, mean_between, read_table, run_folder

CODES = 64
BITS = 6
RELEASE = 2e-6
PERIOD = 1e-6
WINDOW_MARGIN = 1e-6  # the pulse measure's central 18 us of a 20 us phase
COMPLIANCE_LINEAR_V = 0.9  # the sink is well above its knee from here on
KNEE_SHARE = float(np.tanh(1.0))


def code_bits(codes):
    """Bit matrix of the codes, least significant bit first."""
    codes = np.asarray(codes, int)
    return (codes[:, None] >> np.arange(BITS)[None, :]) & 1


def fit_weights(codes, current, iref):
    """Replica ratio and bit weights from the sink current at every code and the IREF pin current.

    The current is fitted as an offset plus one current a bit. The ratio is IREF over the least
    significant bit's current, and each weight is its bit's current in units of that one.
    """
    codes, current = np.asarray(codes, float), np.asarray(current, float)
    if len(codes) != CODES or not np.array_equal(np.sort(np.rint(codes)), np.arange(CODES)):
        raise MeasureError(f"expected codes 0 to {CODES - 1} once each, got {len(codes)} points")
    if not iref > 0:
        raise MeasureError(f"IREF pin current {iref:g} A is not positive")
    design = np.column_stack([np.ones(CODES), code_bits(np.rint(codes))])
    solution, *_ = np.linalg.lstsq(design, current, rcond=None)
    offset, bit_current = solution[0], solution[1:]
    if not np.all(bit_current > 1e-3 * np.max(np.abs(bit_current))):
        raise MeasureError(f"a bit carries no current: {bit_current}")
    residual = current - design @ solution
    return {
        "ratio": float(iref / bit_current[0]),
        "weights": [float(value / bit_current[0]) for value in bit_current],
        "offset_a": float(offset),
        "residual_a": float(np.max(np.abs(residual))),
    }


def fit_compliance(voltage, current, vfit):
    """Output conductance and knee of the sink from its current against the voltage across it.

    Above the knee the current is a line through its value at vfit, whose slope over that value is
    lambda. The knee voltage is where the current falls to tanh(1) of that line, which is what the
    model's tanh knee gives there.
    """
    order = np.argsort(voltage)
    voltage, current = np.asarray(voltage, float)[order], np.asarray(current, float)[order]
    if len(voltage) < 8:
        raise MeasureError(f"{len(voltage)} compliance points, too few")
    if not voltage[0] < vfit < voltage[-1]:
        raise MeasureError(f"vfit {vfit:g} V lies outside the sweep {voltage[0]:g} to {voltage[-1]:g} V")
    linear = voltage >= COMPLIANCE_LINEAR_V
    if np.count_nonzero(linear) < 3:
        raise MeasureError("too few compliance points above the knee")
    slope, intercept = np.polyfit(voltage[linear], current[linear], 1)
    at_fit = slope * vfit + intercept
    if not at_fit > 0:
        raise MeasureError(f"sink current {at_fit:g} A at vfit is not positive")
    share = current / (slope * voltage + intercept)
    below = np.flatnonzero(share < KNEE_SHARE)
    if len(below) == 0 or below[-1] + 1 >= len(voltage):
        raise MeasureError("the sweep does not reach down through the knee")
    index = below[-1]
    knee = np.interp(KNEE_SHARE, share[index:index + 2], voltage[index:index + 2])
    return {"lambda": float(slope / at_fit), "vknee": float(knee)}


def fs_error_pct(model, transistor):
    """The model's stim-phase current against the transistors', in percent."""
    if not transistor > 0:
        raise MeasureError(f"transistor stim current {transistor:g} A is not positive")
    if not model > 0:
        raise MeasureError(f"model stim current {model:g} A is not positive")
    return abs(model / transistor - 1) * 100


def sink_blocks(load):
    """The regulated sink as stim_analog wires it, with the given load on s."""
    return f"""
vhigh vddh 0 {{vdd}}
xref x_source vddh reference_mirror
vref_pin x_source x_ref 0
vsweep sweep 0 63
xdrive sweep sw0_h sw1_h sw2_h sw3_h sw4_h sw5_h run run_b keep_gate code_drive
xbias run run_b ibias_ota ibias_dac vddh 0 bias_gen
xota r n cg ibias_ota run run_b vddh 0 sink_ota
xdac sw0_h sw1_h sw2_h sw3_h sw4_h sw5_h x_ref x_ref cg s r n ibias_dac run run_b vddh 0 dac_core
{load}
"""


def deck_head(title, root, header, netlist):
    return f"""* {title}
.include {header}
.include {netlist}
.include {root}/spice/stim_analog.spice
.include {root}/benches/parts.sp
"""


def code_deck(root, header, netlist):
    # the keep device is the bridge's own, on its own, because the parked bridge has no dc point
    load = """vkeep keep 0 {vddl}
xkeep s keep_gate keep 0 sg13_hv_nmos w=20u l=0.45u ng=4
"""
    return deck_head("sink current at every code", root, header, netlist) + sink_blocks(load) + """
.option klu
.control
optran 1 1 1 0 1u 0
dc vsweep 63 0 -1
let code = (v(sw0_h) + 2 * v(sw1_h) + 4 * v(sw2_h) + 8 * v(sw3_h) + 16 * v(sw4_h) + 32 * v(sw5_h)) / v(vddh)
let isink = -i(vkeep)
let iref = i(vref_pin)
let vs = v(s)
set wr_singlescale
set wr_vecnames
wrdata codes.txt code isink iref vs
.endc
.end
"""


def compliance_deck(root, header, netlist):
    load = "vs s 0 2.5\n"
    return deck_head("full-scale sink current against the voltage across it", root, header, netlist) + \
        sink_blocks(load) + """
.option klu
.control
optran 1 1 1 0 1u 0
dc vs 2.5 0.05 -0.025
let isink = -i(vs)
let vsink = v(s)
set wr_singlescale
set wr_vecnames
wrdata compliance.txt vsink isink
.endc
.end
"""


def transistor_deck(root, header, netlist, stim_start, stop):
    return deck_head("transistor stim phase at full scale into the standard load", root, header, netlist) + f"""
vhigh vddh 0 pwl(0 0 1u {{vdd}})
vlow vddl 0 {{vddl}}
xref x vddh reference_mirror

* release with the sink parked on the keep switch, then stim as the sequencer steers it
vpd pd 0 pwl(0 {{vddl}} {RELEASE:g} {{vddl}} {RELEASE + 1e-9:g} 0)
von on 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 1e-9:g} {{vddl}})
vpark park 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 1e-9:g} {{vddl}} {stim_start:g} {{vddl}} {stim_start + 1e-9:g} 0)
vstim stim 0 pwl(0 0 {stim_start:g} 0 {stim_start + 1e-9:g} {{vddl}})
xsite vddh vddl x x cg cg vddl we ce pd on on on on on on park stim 0 stim driven_analog

vload we_load we 0
xload we_load ce electrode_load

.save i(vload)
.control
set wr_singlescale
set wr_vecnames
tran 5n {stop:g} 0 20n uic
let iload = i(vload)
wrdata transistor.txt iload
.endc
.end
"""


def model_line(parameters, code=63, release=RELEASE):
    weights = " ".join(f"weight{bit}={value:.8g}" for bit, value in enumerate(parameters["weights"]))
    timing = parameters["timing"]
    return (f".model site stim_driver_model iref={parameters['iref']:.8g} ratio={parameters['ratio']:.8g} "
            f"{weights} code={code} lambda={parameters['lambda']:.8g} vknee={parameters['vknee']:.8g} "
            f"vfit={parameters['vfit']:.8g} release_time={release:g} period={PERIOD:g} "
            f"wake_cycles={timing['wake_cycles']} stim_cycles={timing['stim_cycles']} "
            f"gap_cycles={timing['gap_cycles']} reversal_cycles={timing['reversal_cycles']} "
            f"discharge_cycles={timing['discharge_cycles']}")


def model_deck(root, header, parameters, stop):
    return f"""* model stim phase at full scale into the standard load
.include {header}
.include {root}/benches/parts.sp
{model_line(parameters)}
nsite we_pin ce vddh 0 site
vhigh vddh 0 {{vdd}}
vload we we_pin 0
xload we ce electrode_load
.control
set wr_singlescale
set wr_vecnames
tran 5n {stop:g} 0 20n
let iload = i(vload)
wrdata model.txt iload
.endc
.end
"""


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or "error" in text.lower().replace("reltol", ""):
        raise MeasureError(f"{deck}: ngspice failed (exit {status}), see {log.name}")


def stim_window(timing):
    start = RELEASE + timing["wake_cycles"] * PERIOD
    return start, start + timing["stim_cycles"] * PERIOD


def run():
    from measure.logic import phase_timing

    folder = run_folder()
    root = Path.cwd()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    # block runs: the dac, the sink's compliance and the sequencer's phase timing
    simulate(folder, "codes", code_deck(root, header, netlist))
    codes = read_table(folder / "codes.txt", ["code", "isink", "iref", "vs"])
    full = int(np.argmax(codes["code"]))
    parameters = fit_weights(codes["code"], codes["isink"], codes["iref"][full])
    parameters["iref"] = float(codes["iref"][full])
    parameters["vfit"] = float(codes["vs"][full])

    simulate(folder, "compliance", compliance_deck(root, header, netlist))
    compliance = read_table(folder / "compliance.txt", ["vsink", "isink"])
    parameters.update(fit_compliance(compliance["vsink"], compliance["isink"], parameters["vfit"]))
    parameters["timing"] = phase_timing()
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")

    # the model and the transistors, one stim phase each
    start, stop = stim_window(parameters["timing"])
    window = (start + WINDOW_MARGIN, stop - WINDOW_MARGIN)
    simulate(folder, "model", model_deck(root, header, parameters, stop + 1e-6))
    simulate(folder, "transistor", transistor_deck(root, header, netlist, start, stop + 0.5e-6))
    model = read_table(folder / "model.txt", ["time", "iload"])
    transistor = read_table(folder / "transistor.txt", ["time", "iload"])
    model_current = mean_between(model["time"], model["iload"], *window)
    transistor_current = mean_between(transistor["time"], transistor["iload"], *window)

    return {
        "fs_error_pct": fs_error_pct(model_current, transistor_current),
        "model_ua": model_current * 1e6,
        "transistor_ua": transistor_current * 1e6,
        "ratio": parameters["ratio"],
        "lambda_per_v": parameters["lambda"],
        "vknee_v": parameters["vknee"],
    }


def main():
    try:
        figures = run()
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
