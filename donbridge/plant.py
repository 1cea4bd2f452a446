import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

TRIM_CODES = 64
TAP_CODES = 13

KEYS = ("corner", "source", "replica_ohm", "rext_ohm", "ical_a", "ical_mismatch",
        "comparator_offset_v", "decision_delay_ps", "replica_settle_ps", "cm_recovery_ps", "eye_mv")


class PlantError(ValueError):
    pass


@dataclass(frozen=True)
class Plant:
    """The link model's side of the two training loops at one corner."""
    corner: str
    source: str
    replica_ohm: tuple
    rext_ohm: float | None
    ical_a: float
    ical_mismatch: float
    comparator_offset_v: float
    decision_delay_ps: float
    replica_settle_ps: float
    cm_recovery_ps: float
    eye_mv: tuple

    def decide(self, code, swap):
        """cmp_out for the calibration replica on code `code`: True when rep is above rext.

        With cal_swap high the two ical legs and the comparator's inputs are exchanged, and
        zq_comp undoes the input swap, so the offset enters with the other sign.
        """
        if not 0 <= code < TRIM_CODES:
            raise PlantError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
        if self.rext_ohm is None:
            return False
        current_a = self.ical_a
        current_b = self.ical_a * (1 + self.ical_mismatch)
        replica = self.replica_ohm[code]
        if swap:
            return current_b * replica - current_a * self.rext_ohm - self.comparator_offset_v > 0
        return current_a * replica - current_b * self.rext_ohm + self.comparator_offset_v > 0

    def metric(self, tap):
        """fe_metric for tap code `tap`: the eye in mV rounded half up, held within 0 to 255."""
        if not 0 <= tap < TAP_CODES:
            raise PlantError(f"tap code {tap} is outside 0 to {TAP_CODES - 1}")
        return min(255, max(0, math.floor(self.eye_mv[tap] + 0.5)))

    def best_tap(self):
        """The code the search must keep: the highest metric, the lowest code on a tie."""
        metrics = [self.metric(tap) for tap in range(TAP_CODES)]
        return metrics.index(max(metrics))

    def sweep(self, swap):
        """First code that reads below after one that read above, or None (a time-out)."""
        if not self.decide(0, swap):
            return None
        for code in range(1, TRIM_CODES):
            if not self.decide(code, swap):
                return code
        return None

    def crossing(self):
        """Trim code, fractional, at which the replica equals rext; None outside the range."""
        if self.rext_ohm is None:
            return None
        ladder = self.replica_ohm
        for code in range(TRIM_CODES - 1):
            high, low = ladder[code], ladder[code + 1]
            if low <= self.rext_ohm <= high:
                return code + (high - self.rext_ohm) / (high - low)
        return None

    def bracket(self):
        """The two codes either side of the offset-free crossing."""
        crossing = self.crossing()
        if crossing is None:
            raise PlantError("rext lies outside the replica's range, so no code brackets it")
        low = math.floor(crossing)
        return low, min(low + 1, TRIM_CODES - 1)

    def step_v(self, code):
        """Replica voltage step from `code` to the next code, at ical of leg A."""
        return self.ical_a * (self.replica_ohm[code] - self.replica_ohm[code + 1])

    def to_dict(self):
        return {key: list(value) if isinstance(value, tuple) else value
                for key, value in self.__dict__.items()}


def _number(data, key):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlantError(f"{key} must be a finite number, got {value!r}")
    return float(value)


def _numbers(data, key, count):
    values = data[key]
    if not isinstance(values, list) or len(values) != count:
        raise PlantError(f"{key} must be a list of {count} numbers")
    return tuple(_number({key: value}, key) for value in values)


def parse(data):
    """A Plant from the decoded JSON object; every key must be present and no other."""
    if not isinstance(data, dict):
        raise PlantError("a plant file holds one JSON object")
    missing = [key for key in KEYS if key not in data]
    extra = sorted(set(data) - set(KEYS))
    if missing:
        raise PlantError(f"missing key(s): {', '.join(missing)}")
    if extra:
        raise PlantError(f"unknown key(s): {', '.join(extra)}")

    for key in ("corner", "source"):
        if not isinstance(data[key], str) or not data[key].strip():
            raise PlantError(f"{key} must be a non-empty string")

    replica = _numbers(data, "replica_ohm", TRIM_CODES)
    if any(value <= 0 for value in replica):
        raise PlantError("replica_ohm must be positive")
    if any(later >= earlier for earlier, later in zip(replica, replica[1:])):
        raise PlantError("replica_ohm must fall as the code rises")

    rext = None if data["rext_ohm"] is None else _number(data, "rext_ohm")
    if rext is not None and rext <= 0:
        raise PlantError("rext_ohm must be positive, or null for an open pin")

    ical = _number(data, "ical_a")
    if ical <= 0:
        raise PlantError("ical_a must be positive")
    mismatch = _number(data, "ical_mismatch")
    if mismatch <= -1:
        raise PlantError("ical_mismatch must be above -1")
    delay = _number(data, "decision_delay_ps")
    settle = _number(data, "replica_settle_ps")
    recovery = _number(data, "cm_recovery_ps")
    if delay < 0 or settle < 0 or recovery < 0:
        raise PlantError("decision_delay_ps, replica_settle_ps and cm_recovery_ps must not be negative")

    return Plant(corner=data["corner"], source=data["source"], replica_ohm=replica, rext_ohm=rext,
                 ical_a=ical, ical_mismatch=mismatch,
                 comparator_offset_v=_number(data, "comparator_offset_v"),
                 decision_delay_ps=delay, replica_settle_ps=settle, cm_recovery_ps=recovery,
                 eye_mv=_numbers(data, "eye_mv", TAP_CODES))


def load(path):
    path = Path(path)
    if not path.is_file():
        raise PlantError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlantError(f"{path}: not JSON ({error})") from None
    try:
        return parse(data)
    except PlantError as error:
        raise PlantError(f"{path}: {error}") from None


def dump(plant, path):
    Path(path).write_text(json.dumps(plant.to_dict(), indent=1) + "\n")


# REFERENCE PLANT
# An ideal replica for the bench's own sweeps: leg conductance rises 1.25% of the code-0
# conductance a code, so 1 kohm sits at code 32, and nothing comes from a transistor run.
# Its comparator delay and common-mode recovery are the zqcomp and cmfb benches' figures at ss.

REFERENCE_EYE_MV = (41.0, 47.5, 53.0, 58.2, 62.9, 66.8, 70.1, 72.6, 74.4, 75.1, 73.8, 70.9, 66.4)
REFERENCE_DECISION_DELAY_PS = 123.0
REFERENCE_CM_RECOVERY_PS = 7.9e6


def reference(**changes):
    ladder = tuple(1400.0 / (1 + 0.0125 * code) for code in range(TRIM_CODES))
    plant = Plant(corner="reference", source="donbridge.plant.reference (an ideal ladder, no simulation)",
                  replica_ohm=ladder, rext_ohm=1000.0, ical_a=350e-6, ical_mismatch=0.0,
                  comparator_offset_v=0.0, decision_delay_ps=REFERENCE_DECISION_DELAY_PS, replica_settle_ps=5000.0,
                  cm_recovery_ps=REFERENCE_CM_RECOVERY_PS,
                  eye_mv=REFERENCE_EYE_MV)
    return replace(plant, **changes)


def rext_for_crossing(plant, crossing):
    """rext that puts the offset-free crossing at a fractional code."""
    low = math.floor(crossing)
    fraction = crossing - low
    high_ohm, low_ohm = plant.replica_ohm[low], plant.replica_ohm[low + 1]
    return high_ohm - fraction * (high_ohm - low_ohm)


def tap_code(bits):
    """Tap code from the thermometer tap[11:0] (bit i is cell i); None if not a thermometer."""
    code = 0
    while code < TAP_CODES - 1 and (bits >> code) & 1:
        code += 1
    return code if bits >> code == 0 else None
