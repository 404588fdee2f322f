"""Synthetic model run for the budget tests"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from benches import model_run  # noqa: E402


def main():
    # Run the whole sequence on the synthetic parameters and keep the testbench's printout
    folder = ROOT / "build" / "cases" / "synthetic_model"
    print(f"synthetic model run in {folder}", flush=True)
    model_run.run(folder, model_run.synthetic_params(), testbench="model_tb", plusargs=["+mode=full"])
    target = pathlib.Path(__file__).with_name("synthetic_model.log")
    target.write_text((folder / "run.log").read_text())
    print(f"written {target}")


if __name__ == "__main__":
    main()
