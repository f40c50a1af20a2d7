"""Model bench: block simulations at the run's corner, the model's figures, and the transistors' gain."""

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import piewake_model as model  # noqa: E402

DEFAULT_SETTLE_COUNT = 100
AUDIO = (20.0, 20e3)
THD_AMPLITUDE = 0.02


def thd_amplitude():
    """The THD rows' input peak: 20 mV in the 20 dB range, 10 mV in the 26 dB range."""
    return THD_AMPLITUDE / (1 + blocks.GAIN_HIGH)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    cells = blocks.subcircuits(netlist_path.read_text())
    channel = blocks.Channel(blocks.CHANNEL.read_text(), cells)
    corner = {"corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
              "temp_c": float(os.environ["SIGNOFF_TEMP"])}
    blocks.GAIN_HIGH = blocks.gain_high_from(os.environ)

    probes = blocks.Probes(channel, cells)
    for name, text in blocks.small_signal_decks(header, netlist_path, channel, probes).items():
        deck = folder / f"model_{name}.sp"
        deck.write_text(text)
        blocks.run_ngspice(deck, folder / f"model_{name}.log")
    transfers = folder / "model_transfers.sp"
    transfers.write_text(blocks.transfer_deck(header, netlist_path, channel, blocks.ota_rest(folder), cells))
    blocks.run_ngspice(transfers, folder / "model_transfers.log")
    wake = folder / "model_wake.sp"
    wake.write_text(blocks.wake_deck(header, netlist_path, probes.bias_nets()))
    blocks.run_ngspice(wake, folder / "model_wake.log", fallback=True)

    results = blocks.read_results(folder, probes, corner, cells)

    # stack and gate node driven at the model's own swings for the THD level
    p = model.check_parameters(results["parameters"])
    swing = thd_amplitude() * abs(model.channel_gain(1e3, p))
    stack = folder / "model_stack.sp"
    stack.write_text(blocks.stack_deck(header, netlist_path, cells, results["rest"], swing))
    blocks.run_ngspice(stack, folder / "model_stack.log")
    results["stack_drive"] = blocks.read_stack(folder / "stack_drive.raw", results["rest"]["out"])

    swing = thd_amplitude() * abs(model.input_divider(1e3, p["c_source"], p["c_node"], p["g_node"]))
    gate = folder / "model_gate.sp"
    gate.write_text(blocks.gate_deck(header, netlist_path, channel, results["rest"], swing))
    blocks.run_ngspice(gate, folder / "model_gate.log")
    results["gate_drive"] = blocks.read_gate(folder / "gate_drive.raw", results["rest"]["in"])

    samples = int(os.environ.get("MODEL_OFFSET_SAMPLES", "0"))
    paths = []
    for seed in range(1, samples + 1):
        sample = folder / f"offset_{seed}"
        sample.mkdir(exist_ok=True)
        (sample / "model_offset.sp").write_text(blocks.offset_deck(header, netlist_path, channel, seed))
        blocks.run_ngspice(sample / "model_offset.sp", sample / "model_offset.log")
        paths.append(sample / "offset.raw")
    if paths:
        results["offset"] = blocks.read_offset(paths)

    paths = model.supply_paths(1e3, model.check_parameters(results["parameters"]))
    results["supply_paths_1k"] = {name: blocks.pair(value) for name, value in paths.items()}
    (folder / "params.json").write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
    figures = evaluate(results)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def evaluate(results):
    """The model's figures from its parameters, and its distance from the transistors' gain."""
    p = model.check_parameters(results["parameters"])
    gain_db = float(model.db(model.channel_gain(1e3, p)))
    figures = {"gain_db": gain_db, "gain_error_db": abs(gain_db - results["transistor_gain_db"]),
               "transistor_gain_db": results["transistor_gain_db"]}

    follower, ota = blocks.transfer_curves(results)
    stack = blocks.stack_curves(results)
    gate = blocks.gate_curves(results)
    figures["thd_pct"] = model.thd_pct(model.channel_period(thd_amplitude(), p, follower, ota, stack, gate))

    spectra = results["noise"]
    frequency = np.asarray(spectra["frequency"])
    densities = model.noise_contributors(frequency, p, spectra["at_bufout"], spectra["at_out"])
    inside = (frequency >= AUDIO[0]) & (frequency <= AUDIO[1])
    total = sum(densities.values())
    figures["noise_uvrms"] = 1e6 * model.integrated_rms(frequency[inside], total[inside])

    paths = model.supply_paths(1e3, p)
    figures["psr_db"] = model.supply_rejection_db(model.channel_gain(1e3, p), paths.values())
    figures["wake_us"] = model.wake_us(DEFAULT_SETTLE_COUNT, p)
    figures["bias_us"] = p["bias_us"]
    if "offset" in results:
        figures["offset_sigma_mv"] = results["offset"]["out_sigma_mv"]
    return figures


if __name__ == "__main__":
    try:
        main()
    except blocks.DeadBlock as error:
        print(f"void: {error}")
        sys.exit(1)
    except (ValueError, RuntimeError, OSError, KeyError) as error:
        sys.exit(f"model: {error}")
