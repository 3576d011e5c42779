"""Self-checking sequencer bench around the real-number model, and the reset test, in Icarus."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import model
from .temperature import PRODUCT_ORDER
from .dvbe import BOLTZMANN, CHARGE, RATIO
from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "rt_sequencer.sv"
LOGIC_BENCH = ROOT / "benches" / "rt_logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "rt_reset_tb.sv"
MODULATOR = ROOT / "model" / "rt_modulator_model.sv"
ORDERS = model.ORDERS
RESET_SCENARIOS = 5                # power-up orders of rst_n, pd and the clock in the reset test

# FRONT END OF THE BENCH
# A typical-corner front end typed in from its equations, with a fixed pattern of state errors so that the three
# orders give different bitstreams, and no noise, so that conversions from reset repeat exactly.
TEMPERATURES = (-40.0, 27.0, 105.0)
VBE_27 = 0.6893                    # V, 5 uA side
VBE_SLOPE = -1.45e-3               # V/K
EMISSION = 1.018
DVBE_ERROR = 0.02                  # peak relative error of a state
VBE_ERROR = 0.5e-3                 # V, peak


def front_end():
    """A characterisation in the model's layout, from the equations of a diode pair with a fixed pattern of state
    errors."""
    vbe, dvbe = [], []
    for temp in TEMPERATURES:
        ideal = EMISSION * BOLTZMANN * (temp + 273.15) / CHARGE * math.log(RATIO)
        vbe.append([VBE_27 + VBE_SLOPE * (temp - 27.0) + VBE_ERROR * math.cos(2 * math.pi * (k + 2) / 12)
                    for k in range(model.STATES)])
        dvbe.append([ideal * (1 + DVBE_ERROR * math.sin(2 * math.pi * k / 12 + 0.3)) for k in range(model.STATES)])
    return {
        "temperatures_c": list(TEMPERATURES),
        "vbe_v": vbe,
        "dvbe_v": dvbe,
        "vcm_v": 1.17,
        "packet": {"dvbe_gain": 0.9993, "vbe_gain": 0.9991},
        "ota1": {"dc_gain": 27000.0, "offset_v": 0.4e-3},
        "ota2": {"dc_gain": 27000.0, "offset_v": -0.3e-3},
        "comparator": {"offset_v": 1.0e-3},
        "noise": {"cycle_vrms": 0.0},
    }


def run_bench(image, options, log):
    try:
        done = subprocess.run(["vvp", "-n", str(image), *options], capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"vvp did not start ({error})") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise MeasurementError(f"{image.name} stopped (exit {done.returncode}): {output.strip()[-2000:]}")
    return output


def synthesise(folder):
    """The sequencer mapped onto the kit's standard cells by Yosys, for the reset test at gate level; returns the
    netlist and the cells' simulation models."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    liberty = kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    cells = [kit / "verilog" / "sg13g2_stdcell.v", kit / "verilog" / "sg13g2_udp.v"]
    missing = [str(path) for path in (liberty, *cells) if not path.is_file()]
    if missing:
        raise MeasurementError(f"the kit's standard cells are missing: {', '.join(missing)}")
    netlist = folder / "rt_sequencer_gates.v"
    script = (f"read_slang {RTL} --top rt_sequencer; synth -flatten -top rt_sequencer; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; write_verilog -noattr {netlist}")
    try:
        done = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-p", script], capture_output=True,
                              text=True, env={**os.environ, "TMPDIR": "/tmp"})
    except OSError as error:
        raise MeasurementError(f"yosys did not start ({error})") from None
    if done.returncode != 0 or not netlist.is_file() or "module rt_sequencer" not in netlist.read_text():
        raise MeasurementError(f"the sequencer did not synthesise: {(done.stdout + done.stderr).strip()[-2000:]}")
    return netlist, cells


def reset_test(image, label, stem):
    """Unknown outputs over every power-up scenario of the reset test; each one found is printed."""
    unknown = 0
    for scenario in range(RESET_SCENARIOS):
        output = run_bench(image, [f"+scenario={scenario}"], Path(f"{stem}_{scenario}.log"))
        for line in output.splitlines():
            if line.startswith("unknown:"):
                print(f"{label} {line}")
        unknown += figure(output, "unknown_outputs", image.name)
    return unknown


def figure(output, name, source):
    """The one integer that a testbench printed as 'name = N'."""
    found = re.findall(rf"^{name} = (-?\d+)$", output, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{source} printed {len(found)} lines '{name} = N', where one is needed")
    return int(found[0])


def real_figure(output, name, source):
    """The one number that a testbench printed as 'name = X'; a negative one means that it found no value."""
    found = re.findall(rf"^{name} = (-?\d+(?:\.\d*)?)$", output, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{source} printed {len(found)} lines '{name} = X', where one is needed")
    value = float(found[0])
    if value < 0:
        raise MeasurementError(f"{source} found no value of {name}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder; $SIGNOFF_DIR when not given")
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        params = folder / "params.txt"
        params.write_text(model.parameters(front_end()))
        failures = unknown = conversions = 0
        worst_wakeup = worst_phase = -1.0
        for order in ORDERS:
            image = folder / f"rt_logic_tb_{order}.vvp"
            model.compile_testbench((RTL, MODULATOR, LOGIC_BENCH), "rt_logic_tb", order, image)
            output = run_bench(image, [f"+params={params}"], folder / f"logic_{order}.log")
            for line in output.splitlines():
                if line.startswith("failure:"):
                    print(f"{order} order {line}")
            failures += figure(output, "failures", image.name)
            conversions += figure(output, "conversions_checked", image.name)
            wakeup = real_figure(output, "wakeup_worst_us", image.name)
            if wakeup > worst_wakeup:
                worst_wakeup, worst_phase = wakeup, real_figure(output, "wakeup_worst_phase_ns", image.name)

            image = folder / f"rt_reset_tb_{order}.vvp"
            model.compile_testbench((RTL, RESET_BENCH), "rt_reset_tb", order, image)
            unknown += reset_test(image, f"{order} order", folder / f"reset_{order}")

        # RESET TEST AT GATE LEVEL
        # The cells' flops are UDPs, which carry an unknown state that the RTL's if (asleep) would hide. Their
        # specify blocks are left out, because Icarus cannot take the kit's edge-sensitive ifnone paths.
        netlist, cells = synthesise(folder)
        image = folder / "rt_reset_tb_gates.vvp"
        model.compile_testbench((netlist, *cells, RESET_BENCH), "rt_reset_tb", PRODUCT_ORDER, image,
                      ("-gno-specify", "-DGATE_LEVEL"))
        unknown += reset_test(image, "gate-level", folder / "reset_gates")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"conversions_checked = {conversions}")
    print(f"wakeup_worst_us = {worst_wakeup:.3f}")
    print(f"wakeup_worst_phase_ns = {worst_phase:.0f}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
