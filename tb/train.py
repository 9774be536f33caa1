"""Bring-up and training of tx_core on the model, for the lane and model benches."""

import argparse
import json
import os
import sys
from pathlib import Path

import cocotb

# the sequencer's own time-outs at their reset values end every run well inside this
RUN_CYCLES = 1_500_000
MISSION_WORDS = 48


@cocotb.test()
async def training_run(dut):
    """Bring-up to a final state, then 48 bytes of d in mission with PRBS7 selected."""
    from tb.bench import FINAL, PATTERNS, Bench, parameters
    from tb.cases import capture_words

    folder = Path(os.environ["LOGIC_FOLDER"])
    bench = Bench(dut)
    state = await bench.bring_up(parameters(), RUN_CYCLES, seed=int(os.environ["TRAIN_SEED"]))
    if state not in FINAL:
        raise AssertionError(f"no final state within {RUN_CYCLES} cycles, state {state}")
    result = {"state": state}
    for name in ("pre", "post", "trim", "ost"):
        result[name] = await bench.read(name)
    result["words"] = []
    if state == "mission":
        await bench.write("pattern", PATTERNS["prbs7"])
        await bench.cycles(8)
        words = await capture_words(bench, MISSION_WORDS // 4)
        result["words"] = [(word >> (8 * index)) & 255 for word in words for index in range(4)]
        result["cycles"] = bench.mission_cycles()
    else:
        result["cycles"] = None
    result["trace"] = bench.trace()
    (folder / "training.json").write_text(json.dumps(result) + "\n")


def train(params_path, folder, seed=1):
    """Run tx_core's bring-up and training on the model in folder; the result also goes to training.json."""
    from tb.logic import BenchError, build, simulate

    params_path = Path(params_path).resolve()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "training.json"
    output.unlink(missing_ok=True)
    try:
        from lieedgetx.model import ModelError, Parameters
        from tb.bench import settle_setting
        settle_setting(Parameters.load(params_path))
        simulator = build(folder)
        outcome = simulate(simulator, folder, "tb.train", ["training_run"],
                           {"LOGIC_PARAMS": str(params_path), "TRAIN_SEED": str(int(seed))})
    except (BenchError, ModelError, ValueError) as error:
        raise RuntimeError(f"training did not run: {error}") from None
    if outcome["training_run"] is not None:
        raise RuntimeError(f"training failed: {outcome['training_run']}")
    try:
        return json.loads(output.read_text())
    except (OSError, ValueError) as error:
        raise RuntimeError(f"training left no result in {output}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, required=True, help="model parameters (JSON)")
    parser.add_argument("--folder", type=Path, required=True, help="run folder")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        result = train(args.params, args.folder, args.seed)
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("state", "pre", "post", "trim", "ost", "cycles"):
        print(f"{name} = {result[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
