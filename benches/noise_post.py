# ----------------------------------------------------------------------------
# noise_post.py   Worst-state noise figure at 13.6 GHz
# ----------------------------------------------------------------------------

import sys

from badsel.ports import run_states
from badsel.posts import state_noise_figures_db, worst_state


def main() -> int:
    plots, _ = run_states("noise.raw")

    figures = state_noise_figures_db([plot.vector("inoise_spectrum") for plot in plots])
    for state, figure in enumerate(figures):
        print(f"state {state:2d}  NF {figure:7.3f} dB")

    _, worst = worst_state(figures)
    print(f"noise_figure_db = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
