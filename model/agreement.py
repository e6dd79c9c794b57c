"""Model against the extracted core's own period"""

import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import bench  # noqa: E402
import period  # noqa: E402
import trim  # noqa: E402

AGREEMENT_VDD = 1.2


def error_pct(model_period, core_period):
    """Model period against the core's, as a share of the core's"""
    for name, value in (("model", model_period), ("core", core_period)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise ValueError(f"the {name} period {value!r} is not a positive number")
    return abs(model_period / core_period - 1) * 100


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    started = time.process_time()
    with open(os.path.join(folder, "stdcells.spice"), "w") as handle:
        handle.write(bench.kit_cells(bench.KIT_CELLS))

    # block figures and one free-running period of the core, code 16 at the corner's temperature and 1.2 V
    figures, setting, (blocks, _) = bench.measure_view("agreement", temp, AGREEMENT_VDD, trim.MIDDLE, True, folder)
    core_period = bench.number(figures, "clock_second") - bench.number(figures, "clock_first")
    model_period = period.period(blocks)
    bench.print_blocks("agreement", blocks)
    print(f"core_period_us = {core_period * 1e6:.6g}")
    print(f"model_period_us = {model_period * 1e6:.6g}")
    print(f"period_error_pct = {error_pct(model_period, core_period):.4g}")
    print(f"agreement: {time.process_time() - started + bench.children_time():.1f} s of CPU, {setting}",
          file=sys.stderr)


if __name__ == "__main__":
    main()
