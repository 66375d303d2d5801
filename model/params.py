#!/usr/bin/env python3
"""Model parameters at the corner being run, characterised from the blocks' transistors, and the compiled
model's own turn-off thresholds on the threshold deck's ramp with those parameters."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.ngspice import SimulationError  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402
from measure.ngspice import CPU_SECONDS  # noqa: E402
from model import run  # noqa: E402
from model.characterise import characterise, header_temperature  # noqa: E402

# the threshold decks' ramp
DECK_SLOPE_MV_PER_MS = 15.0

# printed name and scale of each parameter
PRINTED = {
    "ron_hs": ("ron_hs_ohm", 1.0),
    "ron_ls": ("ron_ls_ohm", 1.0),
    "vth_hs": ("vth_hs_mv", 1e3),
    "vth_ls": ("vth_ls_mv", 1e3),
    "von_hs": ("von_hs_mv", 1e3),
    "von_ls": ("von_ls_mv", 1e3),
    "lag_hs": ("lag_hs_us", 1e6),
    "lag_ls": ("lag_ls_us", 1e6),
    "iq": ("iq_na", 1e9),
    "iaux": ("iaux_na", 1e9),
    "vd_pump": ("vd_pump_mv", 1e3),
    "n_pump": ("n_pump", 1.0),
    "ir_pump": ("ir_pump_na", 1e9),
    "iq_clamp": ("iq_clamp_na", 1e9),
    "vtrip_clamp": ("vtrip_clamp_v", 1.0),
    "vs_clamp": ("vs_clamp_mv", 1e3),
}


def settings():
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
            Path(os.environ["SIGNOFF_DIR"]))


def main():
    try:
        header, netlist, vdd, folder = settings()
    except (KeyError, ValueError) as error:
        print(f"model_params: missing or bad setting {error}", file=sys.stderr)
        return 2

    try:
        result = characterise(header, netlist, vdd, folder)
        osdi = run.compile_model(folder)
        temperature = header_temperature(header)
        model = {side: run.threshold_ramp(osdi, result.params, side, result.readings["vout_level_v"],
                                          result.readings["rail_v"], folder, DECK_SLOPE_MV_PER_MS, temperature)
                 for side in ("hs", "ls")}
    except (OSError, SimulationError, WaveformError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1

    for name, value in result.params.items():
        printed, scale = PRINTED[name]
        print(f"{printed} = {scale * value:.6g}")
    for name, value in result.readings.items():
        print(f"{name} = {value:.6g}")
    print(f"characterisation_cpu_s = {result.cpu_s:.3g}")
    print(f"deck_slope_mv_per_ms = {DECK_SLOPE_MV_PER_MS:g}")
    for side, reading in model.items():
        print(f"model_threshold_{side}_mv = {reading:.6g}")
    print(f"model_cpu_s = {sum(CPU_SECONDS[f'model_threshold_{side}'] for side in model):.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
