"""trim_flow bench: the stock OpenROAD flow on the trim search, and its final figures.

The flow's own output goes to flow.log in the run folder, so that none of its
lines can be read as a figure.
"""
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rutmix.flow_reports import ReportError, flow_figures, stage_paths, worst_power_mw  # noqa: E402


def main():
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    work = run_dir / "flow"
    log = run_dir / "flow.log"

    # flow
    with open(log, "w") as output:
        result = subprocess.run(
            [str(ROOT / "flow" / "trim_search.sh"), str(work)],
            cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
        )
    lines = log.read_text(errors="replace").splitlines()
    if result.returncode != 0:
        sys.stderr.write("\n".join(lines[-30:]) + "\n")
        sys.exit(f"trim_flow: flow/trim_search.sh exited {result.returncode}, see {log}")

    # figures
    try:
        figures = flow_figures(work)

        # The flow's power is at the 20 ns (50 MHz) clock of flow/trim_search.sdc,
        # vectorless, with OpenSTA's default activity on the inputs.
        figures["search_power_mw"] = worst_power_mw(stage_paths(work)["finish_report"])
    except ReportError as error:
        sys.exit(f"trim_flow: {error}")
    print("\n".join(line for line in lines if line.startswith("trim_search flow:")))
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
