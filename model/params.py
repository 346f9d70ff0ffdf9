# ==============================================================================
# params.py  copy a model bench fit into tests/cases
# ==============================================================================

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.parameters import ParameterError, Parameters

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "coeur_lock.sim.model" / "spec" / "model"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="copy the fitted parameters of one corner into tests/cases")
    parser.add_argument("corner", choices=["tt", "slow", "fast"])
    options = parser.parse_args(arguments)
    source = RUNS / options.corner / "parameters.json"
    try:
        parameters = Parameters.load(source)
    except ParameterError as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    if parameters.corner != options.corner:
        print(f"params: {source} was fitted at {parameters.corner}, not {options.corner}", file=sys.stderr)
        return 1
    parameters.generated_by = (f"model/fit.py and model/charge.py in the model bench, signoff sim signoff/coeur_lock.toml "
                               f"model --corner {options.corner}, schematic")
    target = ROOT / "tests" / "cases" / f"params_{options.corner}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    parameters.save(target)
    print(f"params: {target.relative_to(ROOT)} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
