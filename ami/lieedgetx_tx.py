"""Writes lieedgetx_tx.ami, lieedgetx_tx.ibs and lieedgetx_tx.cpp from characterisations at tt, ss and ff."""

import argparse
import pathlib
import shlex
import sys
import tomllib

import numpy as np
from pyibisami.ami.config import mk_model

from lieedgetx.model import Parameters
from lieedgetx.model.parameters import EDGES, TAPS

MODEL_NAME = "lieedgetx_tx"
FOLDER = pathlib.Path(__file__).resolve().parent
ROOT = FOLDER.parent
# typical, minimum and maximum columns
CORNERS = ("tt", "ss", "ff")
# every second sample of the characterised 1 ps steps
STEP_SAMPLE = 2e-12
DIGITS = 5
PAD_CAPACITANCE = 150e-15


def quoted(text):
    return f'"{text}"'


def listed(values, digits=None):
    return quoted(" ".join(f"{value:.{digits}f}" if digits else f"{value:.6e}" for value in values))


def corner_parameter(kind, values, description):
    typical, slow, fast = values
    return {"usage": "In", "type": kind, "format": "Corner", "default": typical, "min": slow, "max": fast,
            "description": quoted(description)}


def thinned(step, period):
    every = round(STEP_SAMPLE / period)
    if every < 1 or abs(every * period - STEP_SAMPLE) > 1e-3 * period:
        raise ValueError(f"steps sampled every {period:g} s can't be thinned to {STEP_SAMPLE:g} s")
    return np.asarray(step, dtype=float)[::every]


def ami_parameters(corners):
    model = {
        "pre": {"usage": "In", "type": "INT", "format": "Range", "default": 0, "min": 0, "max": 15,
                "description": quoted("pre-cursor code, 75 uA a step")},
        "post": {"usage": "In", "type": "INT", "format": "Range", "default": 0, "min": 0, "max": 63,
                 "description": quoted("post-cursor code, 50 uA a step; 3 pre + 2 post must not exceed 140")},
        "corner": corner_parameter("STRING", [quoted(params.corner) for params in corners],
                                   "corner of the characterisation"),
        "step_sample": corner_parameter("FLOAT", [STEP_SAMPLE] * 3, "sample period of the steps (s)"),
        "main_zero": corner_parameter("FLOAT", [f"{params.main_zero_current:.6e}" for params in corners],
                                      "main tap current at pre 0 and post 0 (A)"),
    }
    for name, description in (("pre_bits", "pre tap current of each pre code bit, LSB first (A)"),
                              ("post_bits", "post tap current of each post code bit, LSB first (A)"),
                              ("main_pre_bits", "main tap current that each pre code bit takes away (A)"),
                              ("main_post_bits", "main tap current that each post code bit takes away (A)")):
        field = {"pre_bits": "pre_bit_currents", "post_bits": "post_bit_currents",
                 "main_pre_bits": "main_pre_bit_currents", "main_post_bits": "main_post_bit_currents"}[name]
        model[name] = corner_parameter("STRING", [listed(getattr(params, field)) for params in corners], description)
    for tap in TAPS:
        for edge in EDGES:
            values = [listed(thinned(params.pad_steps[tap][edge], params.sample_period), DIGITS) for params in corners]
            model[f"{tap}_{edge}"] = corner_parameter(
                "STRING", values, f"{tap} tap's differential current at the held pads after its data {edge}s, "
                                  "from 0 to 1, sampled from the edge")
    reserved = {
        "AMI_Version": {"usage": "Info", "type": "STRING", "format": "Value", "default": quoted("7.1"),
                        "description": quoted("IBIS-AMI version")},
        "Init_Returns_Impulse": {"usage": "Info", "type": "BOOL", "format": "Value", "default": "True",
                                 "description": quoted("Init returns the channel through the FFE")},
        "GetWave_Exists": {"usage": "Info", "type": "BOOL", "format": "Value", "default": "True",
                           "description": quoted("GetWave gives the pad current, rising and falling edges apart")},
    }
    return {"reserved": reserved, "model": model}


def twenty_eighty(step, period):
    """Time of the normalised step from 20% to 80% (s)."""
    step = np.asarray(step, dtype=float)
    return (np.argmax(step >= 0.8) - np.argmax(step >= 0.2)) * period


def ibis_parameters(corners, source):
    with (ROOT / "signoff" / "lane.limits.toml").open("rb") as handle:
        locked = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    voltages = [params.vdd for params in corners]
    impedances = [params.output_resistance for params in corners]
    # the template's ramp is 60% of the swing into 50 ohm
    slews = []
    for params, voltage, impedance in zip(corners, voltages, impedances):
        rise = twenty_eighty(params.pad_steps["main"]["rise"], params.sample_period)
        slews.append(0.6 * voltage * 50 / (50 + impedance) / rise)
    return {
        "version": "7.1",
        "file_name": f"{MODEL_NAME}.ibs",
        "file_rev": "1",
        "copyright": "lieedgetx",
        "source": source,
        "component": MODEL_NAME,
        "manufacturer": "lieedgetx",
        "r_pkg": [0.0, 0.0, 0.0],
        "l_pkg": [0.0, 0.0, 0.0],
        "c_pkg": [0.0, 0.0, 0.0],
        "model_name": MODEL_NAME,
        "model_type": "Output",
        "c_comp": [params.output_capacitance + PAD_CAPACITANCE for params in corners],
        "c_ref": 0,
        "v_ref": f"{corners[0].vdd:g}",
        "v_meas": f"{corners[0].common_mode:.3f}",
        "r_ref": 50,
        "temperature_range": [float(locked[name]["temp"]) for name in CORNERS],
        "voltage_range": voltages,
        "impedance": impedances,
        "slew_rate": slews,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for name in CORNERS:
        parser.add_argument(f"--{name}", required=True, help=f"parameter file of the characterisation at {name}")
    parser.add_argument("--out", default=str(FOLDER))
    args = parser.parse_args(argv)

    corners = [Parameters.load(getattr(args, name)) for name in CORNERS]
    for name, params in zip(CORNERS, corners):
        if params.corner != name or params.source != "schematic":
            raise ValueError(f"{getattr(args, name)} is not a schematic characterisation at {name}")
    digests = {params.notes.get("netlist_digest", "none")[:12] for params in corners}
    command = "python -m ami.lieedgetx_tx " + " ".join(shlex.quote(arg) for arg in argv or sys.argv[1:])
    # the .ibs keeps its lines under 120 characters
    source = [f"generated by {command} (make ami-data)",
              "from python -m lieedgetx.model.characterise at tt, ss and ff on the schematic,",
              f"netlist digest {', '.join(sorted(digests))}"]
    description = ("lieedgetx 16 Gb/s NRZ transmitter with a 3-tap current-mode FFE, as tap currents and pad current "
                   "steps of each tap at the corner. Init and GetWave give the differential pad current (A) for a "
                   "stimulus of +-0.5, one UI late, so the channel's impulse response runs from pad current to "
                   "far-end voltage (V/A/s) with the pads, the driver's output admittance and the far-end load in it; "
                   f"{' '.join(source)}")
    mk_model(ibis_parameters(corners, "\n".join(source)), ami_parameters(corners), MODEL_NAME, description,
             out_dir=args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
