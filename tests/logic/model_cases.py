"""Cases of the model bench, built from the ring table and parameters that the bench measured at its corner."""

import json
import os

from cases import Case, target_at
from model.ring import DAC_TOP, F_REF, load_ring, presets
from model.tables import TableError

PARAMETERS = "MSC_MODEL_PARAMS"
DIVIDES = (14, 16, 18)
SCALES = (0.997, 1.0, 1.003)
PHASES = ((0.13, 1), (0.51, 4), (0.89, 7))
# null of the first loop at ff_cold, both ways from the starting SKEW code
NULLS_PS = (0.0, 12.3, -12.3)
STEP = 0.005
STEP_N = 16
TRACKING_SEEDS = 128
TRACKING_PLACES = 8
KEYS = ("corner", "ring_table", "injection_table", "latch_noise_s", "trim_gain_hz", "trim_pole_hz", "tracking_step")


def parameters():
    """The bench's parameters from the file that MSC_MODEL_PARAMS names, or None outside the model bench."""
    path = os.environ.get(PARAMETERS)
    if not path:
        return None
    try:
        with open(path) as stream:
            found = json.load(stream)
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    missing = [key for key in KEYS if key not in found]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")
    for key in KEYS[3:]:
        if not isinstance(found[key], (int, float)) or not found[key] > 0:
            raise TableError(f"{path}: {key} must be a positive number, not {found[key]!r}")
    return found


def model_cases(settings):
    ring = load_ring(settings["ring_table"])
    found = []

    # lock from reset over ratios, free-running frequencies, counter phases and null offsets
    for n in DIVIDES:
        for scale_index, scale in enumerate(SCALES):
            for index, ((phase, start), null) in enumerate(zip(PHASES, NULLS_PS)):
                found.append(Case(f"model_n{n}_f{scale_index}_p{index}", "lock", n=n, seed=1000 + 10 * n + 3 * scale_index + index,
                                  scale=scale, ring_phase=(phase + 0.29 * scale_index) % 1,
                                  divider_start=(start + scale_index) % 8, null_ps=null,
                                  about=f"ring scaled by {scale:g}, null {null:+g} ps"))

    # 0.5% steps, with the target in the middle and at both ends of the preset band
    band = presets(ring, STEP_N).band
    targets = (("middle", 1.0), ("band_low", target_at(ring, STEP_N, band, 0)),
               ("band_high", target_at(ring, STEP_N, band, DAC_TOP)))
    for index, (label, scale) in enumerate(targets):
        for sign, direction in ((1, "up"), (-1, "down")):
            found.append(Case(f"model_step_{label}_{direction}", "step", n=STEP_N, seed=2000 + 2 * index + (sign > 0),
                              step=sign * STEP, scale=scale, ring_phase=0.37 + 0.2 * index, divider_start=2 + index,
                              about=f"free-running frequency steps {100 * sign * STEP:+g}%, target {label} of band {band}"))

    # small steps for the tracking bandwidth, both signs
    # The DAC dither toggles between two codes, and the detector gain depends on where those two levels
    # fall against the latch's threshold, so the cases place the target at eighths of a DAC code.
    share = ring.lsb(band) / (STEP_N * F_REF)
    for seed in range(TRACKING_SEEDS):
        place = (seed % TRACKING_PLACES) / TRACKING_PLACES
        for sign, direction in ((1, "up"), (-1, "down")):
            found.append(Case(f"model_tracking_{direction}{seed}", "tracking", n=STEP_N, seed=3000 + 2 * seed + (sign > 0),
                              scale=1 + place * share,
                              step=sign * settings["tracking_step"], ring_phase=(0.05 + 0.618034 * seed) % 1,
                              divider_start=seed % 8, about="small step of the free-running frequency"))
    return found
