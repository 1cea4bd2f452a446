import json
from dataclasses import replace

import pytest

from donbridge import plant as plant_model


def plant_at(code, **changes):
    """Reference plant with rext equal to the replica at `code`."""
    base = plant_model.reference()
    return replace(base, rext_ohm=base.replica_ohm[code], **changes)


# COMPARATOR

@pytest.mark.parametrize("swap", [0, 1])
def test_comparator_reads_above_then_below(swap):
    plant = plant_at(20)
    assert plant.decide(19, swap) is True
    assert plant.decide(21, swap) is False


def test_offset_sign_flips_with_swap():
    plus = plant_at(20, comparator_offset_v=1e-3)
    minus = plant_at(20, comparator_offset_v=-1e-3)
    assert (plus.decide(20, 0), plus.decide(20, 1)) == (True, False)
    assert (minus.decide(20, 0), minus.decide(20, 1)) == (False, True)


def test_ical_mismatch_moves_the_two_sweeps_apart():
    plant = plant_at(20, ical_mismatch=0.01)
    # leg B 1% high: rext's side is larger with swap low, the replica's with swap high
    assert (plant.decide(20, 0), plant.decide(20, 1)) == (False, True)


def test_open_rext_reads_below_everywhere():
    plant = replace(plant_model.reference(comparator_offset_v=5e-3), rext_ohm=None)
    assert not any(plant.decide(code, swap) for code in range(64) for swap in (0, 1))
    assert plant.sweep(0) is None and plant.sweep(1) is None
    assert plant.crossing() is None


def test_offset_scale_lands_the_t5_case():
    # crossing at 20.6 codes and +0.45 step: the sweeps cross at 22 and 21
    base = plant_model.reference()
    plant = replace(base, rext_ohm=plant_model.rext_for_crossing(base, 20.6),
                    comparator_offset_v=0.45 * base.step_v(20))
    assert plant.crossing() == pytest.approx(20.6, abs=1e-9)
    assert (plant.sweep(0), plant.sweep(1)) == (22, 21)
    assert plant.bracket() == (20, 21)


@pytest.mark.parametrize("rext, expected", [(1600.0, None), (700.0, None)])
def test_out_of_range_rext_has_no_sweep_crossing(rext, expected):
    plant = plant_model.reference(rext_ohm=rext)
    assert plant.sweep(0) is expected and plant.sweep(1) is expected


def test_code_outside_the_trim_range_fails():
    with pytest.raises(plant_model.PlantError):
        plant_model.reference().decide(64, 0)


# FAR END

def test_metric_rounds_half_up_and_saturates():
    eye = (87.5, 87.4, 300.0, 255.4, -3.0, 0.49, 0.5, 10.0, 10.0, 10.0, 10.0, 10.0, 10.0)
    plant = plant_model.reference(eye_mv=eye)
    assert [plant.metric(tap) for tap in range(7)] == [88, 87, 255, 255, 0, 0, 1]


@pytest.mark.parametrize("eye, best", [
    ((1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13), 12),
    ((13, 12, 11, 10, 9, 8, 7, 6, 5, 4, 3, 2, 1), 0),
    ((1, 5, 1, 1, 1, 1, 1, 1, 5, 1, 1, 1, 5), 1),
    ((1, 1, 1, 1, 1, 1, 1, 1, 5, 1, 5.4, 1, 1), 8),
    ((1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 4, 5), 12),
])
def test_best_tap_takes_the_lowest_code_of_a_tie(eye, best):
    assert plant_model.reference(eye_mv=tuple(float(value) for value in eye)).best_tap() == best


@pytest.mark.parametrize("bits, code", [(0, 0), (0x1, 1), (0x1FF, 9), (0x7FF, 11), (0xFFF, 12), (0b101, None), (0x2, None), (0x1FFF, None)])
def test_tap_code_from_thermometer(bits, code):
    assert plant_model.tap_code(bits) == code


# FILES

def write(tmp_path, data):
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(data))
    return path


def test_round_trip(tmp_path):
    plant = plant_model.reference(rext_ohm=None)
    path = tmp_path / "plant.json"
    plant_model.dump(plant, path)
    assert plant_model.load(path) == plant


@pytest.mark.parametrize("key", plant_model.KEYS)
def test_missing_key_fails(tmp_path, key):
    data = plant_model.reference().to_dict()
    del data[key]
    with pytest.raises(plant_model.PlantError, match=key):
        plant_model.load(write(tmp_path, data))


@pytest.mark.parametrize("key, value", [
    ("ical_a", None), ("ical_a", "350e-6"), ("comparator_offset_v", True), ("corner", 3),
    ("eye_mv", [50.0] * 12), ("replica_ohm", list(range(1, 65))), ("decision_delay_ps", -1.0),
    ("rext_ohm", 0.0), ("cm_recovery_ps", -1.0), ("cm_recovery_ps", "8 us"), ("cm_recovery_ps", None),
])
def test_unparsable_value_fails(tmp_path, key, value):
    data = plant_model.reference().to_dict()
    data[key] = value
    with pytest.raises(plant_model.PlantError):
        plant_model.load(write(tmp_path, data))


def test_unknown_key_fails(tmp_path):
    data = plant_model.reference().to_dict()
    data["rext"] = 1000.0
    with pytest.raises(plant_model.PlantError, match="unknown"):
        plant_model.load(write(tmp_path, data))


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(plant_model.PlantError, match="missing"):
        plant_model.load(tmp_path / "plant_nokit.json")
    path = tmp_path / "plant.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(plant_model.PlantError, match="not JSON"):
        plant_model.load(path)
