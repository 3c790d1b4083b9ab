# ----------------------------------------------------------------------------
# sparams_post.py   Phase, amplitude and match figures of the states
# ----------------------------------------------------------------------------

import sys

import numpy as np

from badsel import measure
from badsel.ports import networks, run_folder, run_states, stack
from badsel.touchstone import write_s2p


def main() -> int:
    folder = run_folder()
    plots, count = run_states("sparams.raw", 2)
    states = networks(plots, count)
    frequency = states[0].f
    centre = measure.centre_index(frequency)

    s11 = stack(states, 0, 0)
    s21 = stack(states, 1, 0)
    s22 = stack(states, 1, 1)

    for network in states:
        write_s2p(network, folder / f"{network.name}.s2p")

    # state table at 13.6 GHz
    relative = measure.relative_phase_deg(s21[:, centre])
    error = measure.phase_error_deg(s21[:, centre])
    print("state  phase_deg  error_deg  loss_db  s11_db  s22_db  (13.6 GHz)")
    for state in range(count):
        print(f"{state:5d}  {relative[state]:9.2f}  {error[state]:9.2f}  "
              f"{-20 * np.log10(abs(s21[state, centre])):7.3f}  "
              f"{20 * np.log10(abs(s11[state, centre])):6.1f}  "
              f"{20 * np.log10(abs(s22[state, centre])):6.1f}")

    rms, worst = measure.rms_phase_error_deg(s21)
    print(f"worst RMS phase error at {frequency[worst] / 1e9:.3f} GHz")
    print(f"rms_phase_error_deg = {rms:.6g}")
    print(f"rms_amplitude_error_db = {measure.rms_amplitude_error_db(s21[:, centre]):.6g}")
    print(f"return_loss_db = {measure.return_loss_db(s11, s22):.6g}")
    print(f"insertion_loss_max_db = {(-20 * np.log10(abs(s21[:, centre]))).max():.6g}")
    print(f"phase_180_error_deg = {error[count // 2]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
