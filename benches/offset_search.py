"""Slicer offset search of the logic on the model"""
import pathlib

from benches import model_run

TESTBENCH = "offset_tb"
CODES = [f"ocode_{name}" for name in model_run.SLICERS]
FIGURES = CODES + ["slicer_range_flag", "slicer_search_clocks", "train_flag"]


def result(figures):
    """Return {"codes": {slicer: code}, "range_flag": 0 or 1, "clocks": word clocks} from the testbench's figures.

    Raises model_run.ModelRunError on a missing figure, a code outside the trim, a flag other than 0 or 1,
    a clock count that is not a positive whole number, or a search that ended without decisions.
    """
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise model_run.ModelRunError(f"the offset search printed no {', '.join(missing)}")
    values = {name: figures[name] for name in FIGURES}
    for name, value in values.items():
        if not isinstance(value, int) or isinstance(value, bool):
            raise model_run.ModelRunError(f"the offset search printed {name} = {value!r}, not a whole number")
    for name in CODES:
        if not 0 <= values[name] < model_run.TRIM_CODES:
            raise model_run.ModelRunError(f"the offset search printed {name} = {values[name]}, outside the trim")
    for name in ("slicer_range_flag", "train_flag"):
        if values[name] not in (0, 1):
            raise model_run.ModelRunError(f"the offset search printed {name} = {values[name]}, not a flag")
    if values["slicer_search_clocks"] <= 0:
        raise model_run.ModelRunError(f"the offset search took {values['slicer_search_clocks']} word clocks")
    if values["train_flag"]:
        raise model_run.ModelRunError("the offset search ended without its decisions (training flag set)")
    return {"codes": {name: values[f"ocode_{name}"] for name in model_run.SLICERS},
            "range_flag": values["slicer_range_flag"], "clocks": values["slicer_search_clocks"]}


def offset_search(tables, folder):
    """Run the logic's slicer offset search on the model with one sample's trim tables and return its result.

    tables is {slicer: (offset at code 0, step)} in volts for the slicers rh, rm, rl, fh, fm and fl. The
    real plaq_ctrl runs reset, ZQCL and level trim, then training's offset search, in Verilator in folder.
    The rest of the model takes the synthetic nominal parameters, because the tied pin and its Vref are one
    node, so a decision rests on the trim table alone. Returns the dict of result().
    """
    folder = pathlib.Path(folder)
    params = model_run.synthetic_params(slicer_tables=tables)
    print(f"offset_search: running the logic's search on the model in {folder}", flush=True)
    figures = model_run.run(folder, params, testbench=TESTBENCH, expected=FIGURES, quick=True)
    found = result(figures)
    print(f"offset_search: codes {found['codes']}, range flag {found['range_flag']}, "
          f"{found['clocks']} word clocks", flush=True)
    return found
