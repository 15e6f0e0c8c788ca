"""The model bench: characterise the blocks at the corner, run the loop model, print its figures."""

import argparse
import importlib
import json
import os
import sys
import time

# one core: numpy's and numba's thread pools stay at one thread
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS", "NUMBA_NUM_THREADS"):
    os.environ[variable] = "1"

FIGURES = ("jitter_ps", "frac_spur_dbc", "jtf_peaking_db", "bandwidth_mhz", "lms_settle_us")


def characterised_parameters(environment):
    # Imported here so that a missing characterisation fails this bench with its own message.
    try:
        characterise = importlib.import_module("model.characterise")
    except ModuleNotFoundError as error:
        if error.name not in ("model.characterise", "model"):
            raise
        raise RuntimeError("model.characterise is missing, so the corner's block figures cannot be measured") from error
    if not hasattr(characterise, "measure"):
        raise RuntimeError("model.characterise has no measure(environment)")
    return characterise.measure(environment)


def file_parameters(path):
    with open(path) as handle:
        params = json.load(handle)
    params.pop("_note", None)
    return params


def keep_parameters(params, folder):
    """Leaves the corner's measured inputs in the run folder, for the datasheet's noise plot."""
    if not folder:
        return
    record = {"_note": "written by model/bench.py from this corner's block simulations"}
    record.update({name: value.tolist() if hasattr(value, "tolist") else value for name, value in params.items()})
    with open(os.path.join(folder, "model_params.json"), "w") as handle:
        json.dump(record, handle, indent=1, default=lambda value: value.tolist() if hasattr(value, "tolist") else str(value))


def main(argv=None):
    # The lock bench has the tightest time-out of the sign-off, so this bench and its simulations
    # run at a lower priority and leave it the cores it needs.
    os.nice(10)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="read the model's inputs from this JSON file instead of characterising the corner")
    args = parser.parse_args(argv)

    def report(line):
        print(line, file=sys.stderr, flush=True)

    try:
        from model import figures

        started = time.process_time()
        if args.params:
            report(f"model inputs from {args.params}, not from the corner's blocks")
            params = file_parameters(args.params)
        else:
            params = characterised_parameters(os.environ)
            keep_parameters(params, os.environ.get("SIGNOFF_DIR"))
        results = figures.corner_figures(params, report=report)
        report(f"model CPU time {time.process_time() - started:.0f} s")
    except Exception as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {results[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
