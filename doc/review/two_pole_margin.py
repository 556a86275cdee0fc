# ----------------------------------------------------------------------------
# two_pole_margin.py: Miller two-stage phase margin against second-stage gm
# ----------------------------------------------------------------------------

import math

COMPENSATION = 2e-12
LOAD         = 10e-12


def margin(gm_ratio):
    """Phase margin in degrees, with gm1 / Cc normalised to 1 rad/s."""
    pole = gm_ratio * COMPENSATION / LOAD
    zero = gm_ratio
    gain = lambda w: math.hypot(1, w / zero) / (w * math.hypot(1, w / pole))

    # bisect for unity loop gain
    low, high = 1e-3, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)

    # the right-half-plane zero adds lag like the pole
    return 90 - math.degrees(math.atan(low / pole) + math.atan(low / zero))


for ratio in (6, 3):
    print(f"gm2/gm1 = {ratio}: phase margin {margin(ratio):.1f} deg")
