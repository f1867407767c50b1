# ==============================================================================
# copy_fits.py    Copies the model bench's fits as plant cases
# ==============================================================================
"""Writes ladder_fit_CORNER.json from the fit.json a model bench run wrote,
for the logic bench cases that judge the pump choice on the fitted ring.
Run from the project's root:

    python3 tests/cases/copy_fits.py RUN_FOLDER CORNER COMMIT [...]

where RUN_FOLDER is a `signoff sim ... model --out` folder."""

import json
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent


def copy(folder, corner, commit):
    source = pathlib.Path(folder) / "spec" / "model" / corner / "fit.json"
    params = json.loads(source.read_text())
    if "gain_count" not in params or "kp_windows" not in params:
        raise SystemExit(f"{source} holds no gain count or no Kp windows")
    params["generator"] = (f"tests/cases/copy_fits.py from the model bench's fit at corner {corner}, "
                           f"commit {commit}, extracted ring")
    target = HERE / f"ladder_fit_{corner}.json"
    target.write_text(json.dumps(params, indent=1) + "\n")
    return target


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) % 3 or not arguments:
        raise SystemExit(__doc__)
    for index in range(0, len(arguments), 3):
        print(copy(*arguments[index:index + 3]))
