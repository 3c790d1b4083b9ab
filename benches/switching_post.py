# ----------------------------------------------------------------------------
# switching_post.py   Phase settling after the word steps
# ----------------------------------------------------------------------------

import sys

from badsel.ports import run_plots
from badsel.posts import settle_ns, word_edges


def main() -> int:
    plot, = run_plots("switching.raw", 1)
    time = plot.vector("time").real
    output = plot.vector("v(rfout)").real

    rise, fall, rest_end = word_edges(time, plot.vector("v(word)").real)
    print(f"settle_ns = {settle_ns(time, output, rise, rest_end):.6g}")
    print(f"settle_back_ns = {settle_ns(time, output, fall, time[-1]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
