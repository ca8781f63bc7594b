import math
import re
import shutil
import subprocess

import pytest

from sizer import equations, mismatch

FILTER = {"resistance": 16e3, "capacitance": 1e-12, "swing": 1.0, "threshold": 0.05}


def simulated_width(folder, rise_time, tau_scale):
    """Pulse width at 50 mV of a 1 V ramp into the 16 kOhm, 1 pF high-pass, from an ngspice transient."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = folder / f"width_{rise_time:.3g}_{tau_scale:.3f}.sp"
    deck.write_text(f"""* ramp into the differentiator
Vin in 0 PWL(0 0 10n 0 {10e-9 + rise_time:.6e} 1)
C1 in out 1p
R1 out 0 {16e3 * tau_scale:.6e}
.control
set num_threads=1
tran 5p {rise_time + 400e-9:.6e} 0 5p
meas tran up when v(out)=0.05 rise=1
meas tran down when v(out)=0.05 fall=1
let width = down - up
print width
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    match = re.search(r"^width = (\S+)$", result.stdout, re.M)
    assert match, result.stdout + result.stderr
    return float(match.group(1))


# finding R6: 1% of R C moves the measured rise time by 0.64 ns at 50 ns edges and 0.95 ns at 10 ns
@pytest.mark.parametrize("rise_time, review", [(10e-9, 0.95e-9), (50e-9, 0.64e-9)])
def test_rise_time_error_per_percent_of_tau(rise_time, review):
    error = 0.01 * equations.rise_time_error_per_tau(rise_time=rise_time, **FILTER)
    assert round(error, 11) == pytest.approx(review)


# a second simulation: the widths of an ngspice transient, differentiated the same way
@pytest.mark.parametrize("rise_time", [10e-9, 50e-9, 100e-9])
def test_sensitivity_against_transient(tmp_path, rise_time):
    step = 0.01
    per_tau = (simulated_width(tmp_path, rise_time, 1 + step)
               - simulated_width(tmp_path, rise_time, 1 - step)) / (2 * step)
    per_edge = (simulated_width(tmp_path, rise_time * (1 + step), 1)
                - simulated_width(tmp_path, rise_time * (1 - step), 1)) / (2 * step * rise_time)
    simulated = per_tau / per_edge
    predicted = equations.rise_time_error_per_tau(rise_time=rise_time, **FILTER)
    assert simulated == pytest.approx(predicted, rel=0.02)
    assert simulated > 0


# the resistor of the differentiator: 16 kOhm of rppd matches to 0.32% (pair sigma) at w 1 um,
# and to 0.1% at w 3 um, where 1% of R C costs 0.21 ns and 0.06 ns at 50 ns edges
@pytest.mark.parametrize("width, sigma", [(1.0, 0.0032), (3.0, 0.00097)])
def test_differentiator_resistor_matching(width, sigma):
    rppd = mismatch.load("/opt/pdk").rppd
    weff = width + rppd.dw_um
    length = 16e3 * weff / rppd.rsh["typ"]
    assert rppd.resistance(width, length, 0) == pytest.approx(16e3)
    assert rppd.pair_sigma(width, length, 0) == pytest.approx(sigma, rel=0.03)
    error = rppd.pair_sigma(width, length, 0) * equations.rise_time_error_per_tau(rise_time=50e-9, **FILTER)
    assert error == pytest.approx(0.64e-9 * sigma * 100, rel=0.05)
    assert math.isfinite(error)
