import os

import numpy as np
import pytest

from conftest import ROOT
from comet_sar import carries, linearity
from comet_sar.carries import CaptureError, Plan
from comet_sar.linearity import NOMINAL_WEIGHTS, TRIMMED
from test_linearity import LSB_V, exact_levels, sar_codes

CASES = os.path.join(ROOT, "tests", "cases")
SMALL = os.path.join(CASES, "trim_local_small.cap")
SMALL_PLAN = os.path.join(CASES, "trim_segments_small.txt")
OFFSET = 2e-3


def weights(errors):
    """P and N weights with the trimmed capacitors off by errors in LSB, P C8..C5 then N C8..C5."""
    result = np.array([NOMINAL_WEIGHTS, NOMINAL_WEIGHTS], dtype=float)
    result[0, list(TRIMMED)] += errors[:4]
    result[1, list(TRIMMED)] += errors[4:]
    return result


def levels_of(errors):
    converter = weights(errors)
    return exact_levels(converter[0], converter[1], offset=OFFSET, lsb=LSB_V)


def capture_of(path, errors, plan, noise, seed):
    converter = weights(errors)
    rng = np.random.default_rng(seed)
    codes = []
    for index in range(len(plan.starts)):
        inputs = plan.inputs(index)[:, np.newaxis]
        x = (inputs - OFFSET) / LSB_V + rng.normal(0, noise, (inputs.size, plan.repeats))
        codes.append(sar_codes(x, converter[0], converter[1]))
    carries.write_local_capture(path, "W01_D042", [8] * 4, [8] * 4, plan, codes)
    return carries.read_local_capture(path)


def known_widths(levels, result):
    """Carry widths of the exact edges, in the LSB their line gives over the edges the capture measured."""
    codes = sorted(result.levels)
    _, lsb = linearity.line_fit(np.array(codes, dtype=float), levels[codes])
    return np.array([(levels[code + 1] - levels[code]) / lsb for code in carries.CARRY_CODES])


def refusal(read, path):
    with pytest.raises(CaptureError) as caught:
        read(path)
    return str(caught.value)


def edited(tmp_path, source, number, text):
    lines = open(source).read().splitlines()
    if text is None:
        del lines[number - 1]
    else:
        lines[number - 1] = text
    path = tmp_path / f"edited{os.path.splitext(source)[1]}"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# carry codes

def test_groups_hold_the_thirty_carry_codes():
    assert [label for label, _ in carries.GROUPS] == ["P C8", "P C7", "P C6", "P C5", "N C8", "N C7", "N C6", "N C5"]
    groups = dict(carries.GROUPS)
    assert groups["P C8"] == [512] and groups["N C8"] == [511]
    assert groups["P C7"] == [256, 768] and groups["N C7"] == [255, 767]
    assert groups["P C6"] == [128, 384, 640, 896]
    assert groups["N C5"] == [63, 191, 319, 447, 575, 703, 831, 959]
    assert len(carries.CARRY_CODES) == 30 and carries.CARRY_CODES == sorted(set(carries.CARRY_CODES))
    assert carries.PAIRS == list(range(64, 1024, 64))
    assert sorted(carries.PAIRS + [code - 1 for code in carries.PAIRS]) == carries.CARRY_CODES


@pytest.mark.parametrize("group", range(8))
def test_each_capacitor_widens_its_own_carry_codes(group):
    errors = np.zeros(8)
    errors[group] = 0.3
    widths = np.diff(levels_of(errors)) / LSB_V
    nominal = np.diff(levels_of(np.zeros(8))) / LSB_V
    label, codes = carries.GROUPS[group]
    wider = np.flatnonzero(widths - nominal > 0.29).tolist()
    assert wider == codes, label


# segment plans

def test_plan_covers_every_carry_pair():
    levels = levels_of(np.zeros(8))
    plan = carries.plan_segments(levels, LSB_V, 0.25e-3, 22)
    assert len(plan.starts) == len(carries.PAIRS) == len(plan.counts)
    for index, pair in enumerate(carries.PAIRS):
        inputs = plan.inputs(index)
        assert inputs[0] <= levels[pair - 1] - LSB_V < inputs[0] + plan.step
        assert inputs[-1] - plan.step < levels[pair + 1] + LSB_V <= inputs[-1]
        assert plan.starts[index] / plan.step == pytest.approx(round(plan.starts[index] / plan.step), abs=1e-6)
        assert plan.starts[index] == round(plan.starts[index], 9)
    assert all(28 <= count <= 31 for count in plan.counts)
    assert plan.conversions() == sum(plan.counts) * 22


def test_plan_takes_a_mapping_of_levels():
    levels = levels_of(np.zeros(8))
    mapping = {code: float(levels[code]) for pair in carries.PAIRS for code in (pair - 1, pair, pair + 1)}
    assert carries.plan_segments(mapping, LSB_V, 0.25e-3, 22) == carries.plan_segments(levels, LSB_V, 0.25e-3, 22)


@pytest.mark.parametrize("change, arguments, what", [
    ("drop 513", {}, "no predicted level for the edge into code 513"),
    ("nan 191", {}, "predicted level of the edge into code 191 is nan"),
    (None, {"step": 0.0}, "ramp step 0.0 must be a positive number"),
    (None, {"lsb": -LSB_V}, "must be a positive number"),
    (None, {"repeats": 0}, "repeats 0 must be a whole number of at least 1"),
    (None, {"repeats": 2.5}, "repeats 2.5 must be a whole number"),
    (None, {"margin_lsb": -1.0}, "margin -1.0 must be a number of at least 0"),
])
def test_plan_refusals(change, arguments, what):
    levels = {code: float(level) for code, level in enumerate(levels_of(np.zeros(8))) if code}
    if change:
        action, code = change.split()
        if action == "drop":
            del levels[int(code)]
        else:
            levels[int(code)] = float("nan")
    values = dict(lsb=LSB_V, step=0.25e-3, repeats=22)
    values.update(arguments)
    with pytest.raises(ValueError, match=what):
        carries.plan_segments(levels, **values)


def test_overlapping_segments_are_named():
    with pytest.raises(ValueError, match=r"segment 2 starts at -0\.7395000 V, inside or below segment 1, "
                                         r"which ends at -0\.7355000 V"):
        carries.plan_segments(levels_of(np.zeros(8)), LSB_V, 0.5e-3, 4, margin_lsb=32.0)


def test_plan_round_trip(tmp_path):
    plan = carries.plan_segments(levels_of([0.3, 0, 0, 0, 0, 0, -0.2, 0]), LSB_V, 0.25e-3, 22)
    path = tmp_path / "segments.txt"
    carries.write_plan(path, plan)
    assert carries.read_plan(path) == plan
    lines = path.read_text().splitlines()
    assert lines[:3] == ["comet_sar trim segments 1", "ramp_step 0.00025", "repeats 22"]
    assert lines[3] == f"segment {plan.starts[0]:.7f} {plan.counts[0]}"


def test_plan_keeps_starts_off_the_seventh_decimal(tmp_path):
    plan = Plan(1e-8, 2, [0.123456789, 0.2], [3, 4])
    path = tmp_path / "fine.txt"
    carries.write_plan(path, plan)
    assert "segment 0.123456789 3\nsegment 0.2000000 4\n" in path.read_text()
    assert carries.read_plan(path) == plan


def test_small_plan_reads():
    plan = carries.read_plan(SMALL_PLAN)
    assert plan == Plan(0.0005, 4, [-0.115, -0.0015, 0.1125], [12, 13, 12])
    assert plan.inputs(1)[[0, -1]].tolist() == pytest.approx([-0.0015, 0.0045])


@pytest.mark.parametrize("number, text, line, what", [
    (1, "comet_sar trim segments 2", 1, "segment plan version '2', this reader knows version 1"),
    (1, "comet_sar trim capture 2", 1, "first line must be 'comet_sar trim segments 1'"),
    (2, "ramp_step 0", 2, "ramp_step '0' is not a positive number"),
    (2, None, 3, "header ramp_step missing before the first segment"),
    (3, "ramp_step 0.0005", 3, "header ramp_step given twice"),
    (3, "repeats four", 3, "repeats 'four' is not a count"),
    (5, "segment -0.0015000", 5, "segment line must be 'segment START COUNT', got 'segment -0.0015000'"),
    (5, "segment -0.0015000 13 2", 5, "segment line must be 'segment START COUNT', got 'segment -0.0015000 13 2'"),
    (5, "segment -0.00I5 13", 5, "segment line must be 'segment START COUNT', got 'segment -0.00I5 13'"),
    (5, "segment -0.0015000 1", 5, "segment 2 needs at least 2 steps, count 1 given"),
    (5, "segment -0.1100000 13", 5,
     "segment 2 starts at -0.1100000 V, inside or below segment 1, which ends at -0.1095000 V"),
    (5, "segment -0.1300000 13", 5,
     "segment 2 starts at -0.1300000 V, inside or below segment 1, which ends at -0.1095000 V"),
    (6, "repeats 4", 6, "header repeats after the first segment"),
    (6, "segmnet 0.1125000 12", 6, "segment line must be 'segment START COUNT', got 'segmnet 0.1125000 12'"),
])
def test_bad_plan_lines_are_named(tmp_path, number, text, line, what):
    path = edited(tmp_path, SMALL_PLAN, number, text)
    assert refusal(carries.read_plan, path) == f"{path}:{line}: {what}"


@pytest.mark.parametrize("text, line, what", [
    ("", 1, "file is empty"),
    ("comet_sar trim segments 1\nramp_step 0.0005\nrepeats 4\n", 4, "no segments"),
    ("comet_sar trim segments 1\nramp_step 0.0005\nrepeats 4\nsegment 0.0 12", 4,
     "last line has no line end, so the file was cut short"),
    ("comet_sar trim segments 1\nramp_step 0.0005\n", 3, "header repeats missing before the first segment"),
    ("comet_sar trim segments 1\nramp_step 0.0005\nsegment 0.0 12\n", 3,
     "header repeats missing before the first segment"),
])
def test_bad_plan_files_are_named(tmp_path, text, line, what):
    path = tmp_path / "plan.txt"
    path.write_text(text)
    assert refusal(carries.read_plan, str(path)) == f"{path}:{line}: {what}"


def test_missing_plan_file(tmp_path):
    path = str(tmp_path / "absent.txt")
    assert refusal(carries.read_plan, path) == f"{path}: cannot read: No such file or directory"


def test_plan_writer_refuses_overlap(tmp_path):
    with pytest.raises(ValueError, match="segment 2 starts at 0.0010000 V, inside or below segment 1"):
        carries.write_plan(tmp_path / "x.txt", Plan(0.0005, 4, [0.0, 0.001], [4, 4]))
    with pytest.raises(ValueError, match="segment 1 count 1 must be a whole number of at least 2"):
        carries.write_plan(tmp_path / "x.txt", Plan(0.0005, 4, [0.0], [1]))
    assert not (tmp_path / "x.txt").exists()


# local captures

def test_small_case_reads():
    capture = carries.read_local_capture(SMALL)
    assert capture.die == "W01_D007" and capture.trim_p == [8] * 4 and capture.trim_n == [8] * 4
    assert capture.step == 0.0005 and capture.repeats == 4
    assert capture.starts == [-0.115, -0.0015, 0.1125]
    assert [codes.shape for codes in capture.codes] == [(12, 4), (13, 4), (12, 4)]
    assert capture.inputs[1][0] == -0.0015 and capture.codes[1][2].tolist() == [510, 511, 511, 510]
    assert capture.plan() == carries.read_plan(SMALL_PLAN)


@pytest.mark.parametrize("name, line, what", [
    ("trim_local_truncated.cap", 29, "file ends after 7 of 13 steps of segment 2"),
    ("trim_local_garbled.cap", 26, "code '5l1' is not a whole number"),
    ("trim_local_segment.cap", 35,
     "segment 3 starts at 0.0040000 V, inside or below segment 2, which ends at 0.0045000 V"),
])
def test_bad_case_files_name_their_line(name, line, what):
    path = os.path.join(CASES, name)
    assert refusal(carries.read_local_capture, path) == f"{path}:{line}: {what}"


@pytest.mark.parametrize("number, text, line, what", [
    (1, "comet_sar trim capture 3", 1, "capture version '3', this reader knows version 2"),
    (1, "comet_sar trim capture 1", 1, "capture version '1', this reader knows version 2"),
    (1, "comet_sar capture 2", 1, "first line must be 'comet_sar trim capture 2'"),
    (1, "comet_sar trim capture 2 local", 1, "first line must be 'comet_sar trim capture 2'"),
    (2, "die W01 D007", 2, "die name 'W01 D007' must be one word of letters, digits and _.+-"),
    (2, None, 7, "header die missing before the first segment"),
    (3, "trim_p 8 8 8", 3, "trim_p needs 4 codes from 0 to 15 (C8 first), got '8 8 8'"),
    (4, "trim_n 8 8 16 8", 4, "trim_n needs 4 codes from 0 to 15 (C8 first), got '8 8 16 8'"),
    (5, "ramp_step -0.0005", 5, "ramp_step '-0.0005' is not a positive number"),
    (5, "ramp_step 0.5 mV", 5, "ramp_step needs one value, got '0.5 mV'"),
    (5, None, 7, "header ramp_step missing before the first segment"),
    (6, "repeats 0", 6, "repeats '0' is not a count"),
    (7, "segments three", 7, "segments 'three' is not a count"),
    (7, "die W01_D008", 7, "header die given twice"),
    (8, None, 8, "ramp step before the first segment line"),
    (8, "segment 1 -0.1150000", 8, "segment line must be 'segment NUMBER START COUNT', got 'segment 1 -0.1150000'"),
    (8, "segment one -0.1150000 12", 8,
     "segment line must be 'segment NUMBER START COUNT', got 'segment one -0.1150000 12'"),
    (8, "segment 1 -0.1150000 twelve", 8,
     "segment line must be 'segment NUMBER START COUNT', got 'segment 1 -0.1150000 twelve'"),
    (21, "segment 3 -0.0015000 13", 21, "segment 3 where segment 2 expected"),
    (21, "segment 1 -0.0015000 13", 21, "segment 1 where segment 2 expected"),
    (21, "segment 2 -0.0015000 1", 21, "segment 2 needs at least 2 steps, count 1 given"),
    (21, "segment 2 -0.1100000 13", 21,
     "segment 2 starts at -0.1100000 V, inside or below segment 1, which ends at -0.1095000 V"),
    (21, "segment 2 -0.0015000 12", 34, "more steps than the 12 of segment 2"),
    (21, "segment 2 -0.0015000 14", 35, "segment line after 13 of 14 steps of segment 2"),
    (7, "segments 2", 35, "more segments than the 2 declared"),
    (7, "segments 4", 48, "file ends after 3 of 4 segments"),
    (24, "-0.0005000 510 511 511", 24, "3 codes, repeats is 4"),
    (24, "-0.0005000 510 511 511 510 510", 24, "5 codes, repeats is 4"),
    (24, "-0.000500O 510 511 511 510", 24, "input '-0.000500O' is not a number"),
    (24, "inf 510 511 511 510", 24, "input 'inf' is not a number"),
    (24, "-0.0005000 510 511 1024 510", 24, "code 1024 is outside 0 to 1023"),
    (24, "-0.0005000 510 -1 511 510", 24, "code -1 is outside 0 to 1023"),
    (24, "-0.0005000 510 511.0 511 510", 24, "code '511.0' is not a whole number"),
    (24, "-0.0010000 510 511 511 510", 24, "input -0.001 V does not rise from -0.001 V"),
    (24, "-0.0002000 510 511 511 510", 24, "input -0.0002 V is off the ramp, step 2 of segment 2 should be -0.0005 V"),
    (22, "-0.0012000 510 510 510 510", 22,
     "input -0.0012 V is off the ramp, step 0 of segment 2 should be -0.0015 V"),
    (30, None, 30, "input 0.003 V is off the ramp, step 8 of segment 2 should be 0.0025 V"),
])
def test_bad_lines_are_named(tmp_path, number, text, line, what):
    path = edited(tmp_path, SMALL, number, text)
    assert refusal(carries.read_local_capture, path) == f"{path}:{line}: {what}"


def test_comments_and_blank_lines_are_skipped(tmp_path):
    lines = open(SMALL).read().splitlines()
    lines[7:7] = ["", "# bench 2, ramp generator warm"]
    lines[23:23] = ["   ", "# half way"]
    path = tmp_path / "commented.cap"
    path.write_text("\n".join(lines) + "\n")
    capture = carries.read_local_capture(path)
    small = carries.read_local_capture(SMALL)
    assert all(np.array_equal(a, b) for a, b in zip(capture.codes, small.codes))


def test_extra_segment_is_named(tmp_path):
    path = tmp_path / "extra.cap"
    path.write_text(open(SMALL).read() + "segment 4 0.2000000 2\n")
    assert refusal(carries.read_local_capture, str(path)) == f"{path}:48: more segments than the 3 declared"


@pytest.mark.parametrize("data, line, what", [
    (b"", 1, "file is empty"),
    (b"comet_sar trim capture 2\ndie W01_D007\ntrim_p 8 8 8 8", 3,
     "last line has no line end, so the file was cut short"),
    (b"comet_sar trim capture 2\ndie W01_\xff\xfe\x00\n", 2, "not a text file"),
    (b"comet_sar trim capture 2\n", 2, "header die missing before the first segment"),
])
def test_bad_files_are_named(tmp_path, data, line, what):
    path = tmp_path / "bad.cap"
    path.write_bytes(data)
    assert refusal(carries.read_local_capture, str(path)) == f"{path}:{line}: {what}"


def test_line_cut_inside_its_last_code(tmp_path):
    path = tmp_path / "cut.cap"
    path.write_text(open(SMALL).read()[:-2])
    assert refusal(carries.read_local_capture, str(path)) == \
        f"{path}:47: last line has no line end, so the file was cut short"


def test_missing_capture_file(tmp_path):
    path = str(tmp_path / "absent.cap")
    assert refusal(carries.read_local_capture, path) == f"{path}: cannot read: No such file or directory"


def test_capture_round_trip(tmp_path):
    plan = carries.plan_segments(levels_of(np.zeros(8)), LSB_V, 0.25e-3, 3)
    rng = np.random.default_rng(5)
    codes = [rng.integers(0, 1024, (count, 3)) for count in plan.counts]
    path = tmp_path / "round.cap"
    carries.write_local_capture(path, "W02_D101", [1, 2, 3, 4], [15, 0, 8, 9], plan, codes)
    capture = carries.read_local_capture(path)
    assert capture.path == str(path) and capture.die == "W02_D101"
    assert capture.trim_p == [1, 2, 3, 4] and capture.trim_n == [15, 0, 8, 9]
    assert capture.plan() == plan
    for index in range(len(plan.starts)):
        assert np.allclose(capture.inputs[index], plan.inputs(index), atol=1e-9)
        assert np.array_equal(capture.codes[index], codes[index])
    carries.check_plan(capture, plan)


@pytest.mark.parametrize("change, what", [
    (dict(die="W01 D042"), "die name 'W01 D042' must be one word"),
    (dict(trim_p=[8, 8, 8]), "trim_p needs 4 codes"),
    (dict(trim_n=[8, 8, 8, 16]), "trim_n code 16 is not a 4-bit code"),
    (dict(trim_n=[8, 8, True, 8]), "trim_n code True is not a 4-bit code"),
    (dict(codes=[[[510]] * 3]), "codes for 1 segments, the plan has 2"),
    (dict(codes=[[[510]] * 2, [[520]] * 4]), "segment 1: 2 steps of codes for 3 inputs"),
    (dict(codes=[[[510, 511]] * 3, [[520]] * 4]), "segment 1 has 2 repeats, the plan 1"),
    (dict(codes=[[[510]] * 3, [[520], [521], [1024], [522]]]), "segment 2: code 1024 at step 2 is outside 0 to 1023"),
    (dict(plan=Plan(0.001, 1, [0.0, 0.002], [3, 4])), "segment 2 starts at 0.0020000 V, inside or below"),
    (dict(plan=Plan(0.001, 0, [0.0, 0.01], [3, 4])), "repeats 0 must be a whole number of at least 1"),
])
def test_writer_refusals(tmp_path, change, what):
    values = dict(die="W01_D042", trim_p=[8] * 4, trim_n=[8] * 4, plan=Plan(0.001, 1, [0.0, 0.01], [3, 4]),
                  codes=[[[510]] * 3, [[520]] * 4])
    values.update(change)
    with pytest.raises(ValueError, match=what):
        carries.write_local_capture(tmp_path / "x.cap", values["die"], values["trim_p"], values["trim_n"],
                                    values["plan"], values["codes"])
    assert not (tmp_path / "x.cap").exists()


# capture against its plan

def test_small_capture_matches_its_plan():
    carries.check_plan(carries.read_local_capture(SMALL), carries.read_plan(SMALL_PLAN))
    plan = carries.read_plan(SMALL_PLAN)
    plan.starts[1] += 0.0002
    carries.check_plan(carries.read_local_capture(SMALL), plan)


@pytest.mark.parametrize("change, what", [
    (dict(step=0.00025), "ramp step 0.0005 V, 0.00025 V asked for"),
    (dict(step=0.0005 * (1 + 3e-6)), "ramp step 0.0005 V, 0.0005000015 V asked for"),
    (dict(repeats=22), "4 repeats, 22 asked for"),
    (dict(starts=[-0.115, -0.0015], counts=[12, 13]), "3 segments, 2 asked for"),
    (dict(starts=[-0.115, -0.001, 0.1125]), "segment 2 starts at -0.0015000 V, -0.0010000 V asked for"),
    (dict(starts=[-0.115, -0.0015, 0.1128]), "segment 3 starts at 0.1125000 V, 0.1128000 V asked for"),
    (dict(counts=[12, 13, 14]), "segment 3 has 12 steps, 14 asked for"),
])
def test_capture_off_its_plan_is_named(change, what):
    capture = carries.read_local_capture(SMALL)
    values = dict(step=0.0005, repeats=4, starts=[-0.115, -0.0015, 0.1125], counts=[12, 13, 12])
    values.update(change)
    with pytest.raises(CaptureError) as caught:
        carries.check_plan(capture, Plan(**values))
    assert str(caught.value) == f"{SMALL}: {what}"


# carry widths

KNOWN_ERRORS = [0.3, 0.0, 0.0, 0.0, 0.0, 0.0, -0.2, 0.0]


@pytest.mark.parametrize("seed", [1, 2])
def test_carry_widths_under_noise(tmp_path, seed):
    # One LSB of margin is 3.3 sigma of this noise, and about one die in ten then has a
    # conversion at a segment end cross the next edge, so that segment loses an edge.
    levels = levels_of(KNOWN_ERRORS)
    plan = carries.plan_segments(levels, LSB_V, 0.25e-3, 22, margin_lsb=1.5)
    capture = capture_of(tmp_path / "noisy.cap", KNOWN_ERRORS, plan, 0.3, seed)
    result = carries.carry_widths(capture)
    known = known_widths(levels, result)

    assert result.codes.tolist() == carries.CARRY_CODES
    assert result.lsb == pytest.approx(LSB_V, rel=1e-3)
    assert np.sqrt(np.mean((result.widths - known) ** 2)) < 0.07
    assert np.max(np.abs(result.widths - known)) < 0.15
    assert result.worst()[0] == 512 and result.worst()[1] == pytest.approx(0.5, abs=0.15)
    assert result.group("P C8") == pytest.approx([0.5], abs=0.15)
    assert result.group("N C6") == pytest.approx([-0.2] * 4, abs=0.15)
    assert result.group("N C8") == pytest.approx([0.0], abs=0.15)


def test_carry_widths_without_noise_are_within_a_step(tmp_path):
    errors = [0.3, -0.25, 0.1, 0.0, -0.1, 0.15, -0.2, 0.05]
    levels = levels_of(errors)
    step = 20e-6
    plan = carries.plan_segments(levels, LSB_V, step, 1)
    result = carries.carry_widths(capture_of(tmp_path / "fine.cap", errors, plan, 0.0, 0))
    known = known_widths(levels, result)
    assert np.max(np.abs(result.widths - known)) <= step / LSB_V
    assert result.errors() == pytest.approx(result.widths - 1)
    assert set(result.levels) >= {code for pair in carries.PAIRS for code in (pair - 1, pair, pair + 1)}


def test_ideal_converter_has_even_carries(tmp_path):
    levels = levels_of(np.zeros(8))
    plan = carries.plan_segments(levels, LSB_V, 20e-6, 1)
    result = carries.carry_widths(capture_of(tmp_path / "ideal.cap", np.zeros(8), plan, 0.0, 0))
    assert np.max(np.abs(result.errors())) <= 20e-6 / LSB_V
    assert result.lsb == pytest.approx(LSB_V, rel=1e-4)


def test_segment_that_misses_an_edge_is_named(tmp_path):
    # the plan believes edges 511 to 513 sit two LSB higher than they do
    levels = levels_of(KNOWN_ERRORS)
    predicted = levels.copy()
    predicted[511:514] += 2 * LSB_V
    plan = carries.plan_segments(predicted, LSB_V, 0.25e-3, 22)
    capture = capture_of(tmp_path / "missed.cap", KNOWN_ERRORS, plan, 0.3, 3)
    with pytest.raises(CaptureError) as caught:
        carries.carry_widths(capture)
    message = str(caught.value)
    assert message.startswith(f"{tmp_path / 'missed.cap'}: segment 8 measures edges ")
    assert message.endswith(", not the edges 511 to 513 of carry codes 511 and 512")


def test_segment_that_crosses_no_code_is_named(tmp_path):
    plan = carries.plan_segments(levels_of(np.zeros(8)), LSB_V, 0.25e-3, 2)
    capture = capture_of(tmp_path / "flat.cap", np.zeros(8), plan, 0.0, 0)
    capture.codes[4][:] = 320
    with pytest.raises(CaptureError, match=r"flat.cap: segment 5: ramp from .* crosses no whole code"):
        carries.carry_widths(capture)


def test_widths_need_every_pair():
    with pytest.raises(CaptureError) as caught:
        carries.carry_widths(carries.read_local_capture(SMALL))
    assert str(caught.value) == f"{SMALL}: 3 segments, the carry widths need one for each of the 15 carry pairs"


def test_unknown_group_is_refused(tmp_path):
    plan = carries.plan_segments(levels_of(np.zeros(8)), LSB_V, 20e-6, 1)
    result = carries.carry_widths(capture_of(tmp_path / "ideal.cap", np.zeros(8), plan, 0.0, 0))
    with pytest.raises(ValueError, match="no carry group 'P C4'"):
        result.group("P C4")
