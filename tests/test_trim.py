import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from comet_sar import carries, linearity, trim
from comet_sar.linearity import CODES, NOMINAL_WEIGHTS, TRIMMED, UNTRIMMED
from comet_sar.trim import CaptureError, TrimError
from test_linearity import LSB_V

CASES = os.path.join(ROOT, "tests", "cases")
RAMP_STEP = 0.25e-3
RAMP = np.round(np.arange(-0.95, 0.95 + RAMP_STEP / 2, RAMP_STEP), 7)


class SyntheticDie:
    """A converter with known weight errors at code 8 and a linear trim, writing real capture files.

    offset_slope makes the comparator's offset follow the common mode of each
    decision (LSB per volt, the top plates falling from 0.5 V), and
    deviations widens chosen codes by known amounts (LSB) beyond the linear
    edge model.
    """

    def __init__(self, folder, errors, step=0.1, seed=1, step_spread=0.1, noise=0.15, offset=3e-3,
                 name="W01_D042", offset_slope=0.0, deviations=None):
        self.rng = np.random.default_rng(seed)
        self.folder = folder
        self.errors = np.array(errors, dtype=float)
        self.steps = step * (1 + step_spread * self.rng.uniform(-1, 1, 8))
        self.untrimmed = self.rng.normal(0, 0.0087, (2, 9)) * np.sqrt(NOMINAL_WEIGHTS)
        self.untrimmed[:, list(TRIMMED)] = 0
        self.noise = noise
        self.offset = offset
        self.offset_slope = offset_slope
        self.deviations = dict(deviations or {})
        self.name = name
        self.path = None
        self.calls = []

    def error(self, codes):
        return self.errors + self.steps * (np.array(codes) - 8)

    def weights(self, codes):
        weights = NOMINAL_WEIGHTS + self.untrimmed
        weights[0, list(TRIMMED)] += self.error(codes)[:4]
        weights[1, list(TRIMMED)] += self.error(codes)[4:]
        return weights

    def levels(self, codes):
        """Every code edge in volts at the given trim codes."""
        weights = self.weights(codes)
        terms = linearity.edge_matrix(np.arange(1, CODES))
        levels = np.full(CODES, np.nan)
        levels[1:] = self.offset + LSB_V * (terms @ np.concatenate(weights))
        if self.offset_slope:
            switched = np.abs(terms) @ np.concatenate(weights)
            common_mode = 0.5 - switched / 1024
            levels[1:] -= LSB_V * self.offset_slope * (common_mode - 0.5)
        for code, extra in self.deviations.items():
            levels[code + 1:] += LSB_V * extra
        return levels

    def convert(self, codes, inputs, repeats):
        edges = self.levels(codes)[1:]
        noisy = np.asarray(inputs)[:, np.newaxis] + LSB_V * self.rng.normal(0, self.noise, (len(inputs), repeats))
        return np.searchsorted(edges, noisy, side="right")

    def widths(self, codes):
        """Each code's width less the average, in LSB, from the die's own edges."""
        return linearity.dnl(self.levels(codes))

    def expected_errors(self, codes):
        """Each trimmed capacitor against the weight that makes its carry code one code width wide.

        The targets take the other half's untrimmed weights and its lower
        targets, as the procedure does, and the code width is the whole range
        over its 1022 edges.
        """
        weights = self.weights(codes)
        width = weights.sum() / 1022
        targets = {}
        below = [weights[1, list(UNTRIMMED)].sum(), weights[0, list(UNTRIMMED)].sum()]
        for index in sorted(TRIMMED):
            for half in (0, 1):
                targets[half, index] = width + below[half]
            for half in (0, 1):
                below[half] += targets[1 - half, index]
        return np.array([(weights[half, index] - targets[half, index]) / width
                         for half in (0, 1) for index in TRIMMED])

    def best(self):
        """Codes that make the carry codes least wrong, C5 first, each given the other half's lower codes."""
        codes = [8] * 8
        for bit in sorted(TRIMMED):
            for half in (0, 1):
                index = 4 * half + TRIMMED.index(bit)
                group = dict(carries.GROUPS)[trim.LABELS[index]]

                def worst(code):
                    trial = list(codes)
                    trial[index] = code
                    return np.max(np.abs(self.widths(trial)[group]))

                codes[index] = min(range(16), key=worst)
        return codes

    def carry_worst(self, codes):
        return np.max(np.abs(self.widths(codes)[carries.CARRY_CODES]))

    def __call__(self, trim_p, trim_n):
        codes = list(trim_p) + list(trim_n)
        self.calls.append(codes)
        path = self.path or os.path.join(self.folder, f"{self.name}_{len(self.calls)}.cap")
        trim.write_capture(path, self.name, trim_p, trim_n, RAMP, self.convert(codes, RAMP, 8))
        return trim.read_capture(path)

    def local(self, trim_p, trim_n, plan):
        codes = list(trim_p) + list(trim_n)
        self.calls.append(codes)
        path = self.path or os.path.join(self.folder, f"{self.name}_{len(self.calls)}.cap")
        converted = [self.convert(codes, plan.inputs(index), plan.repeats) for index in range(len(plan.starts))]
        carries.write_local_capture(path, self.name, trim_p, trim_n, plan, converted)
        return carries.read_local_capture(path)


def run_trim(*arguments):
    # one BLAS thread, because OpenBLAS starts one per core in every process that imports numpy
    environment = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "python"), OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "comet_sar.trim", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# trim words

def test_trim_words_put_c8_in_the_top_nibble():
    assert trim.trim_word([8, 8, 8, 8]) == 0x8888
    assert trim.trim_word([5, 10, 8, 7]) == 0x5A87
    assert trim.word_codes(0x5A87) == [5, 10, 8, 7]


# capture files

def test_capture_round_trip(tmp_path):
    inputs = [-0.002, -0.001, 0.0, 0.001, 0.002]
    codes = [[510, 510], [511, 510], [511, 512], [512, 512], [513, 513]]
    path = tmp_path / "round.cap"
    trim.write_capture(path, "W02_D001", [8, 7, 9, 15], [0, 8, 8, 8], inputs, codes)
    capture = trim.read_capture(path)
    assert capture.die == "W02_D001"
    assert capture.trim_p == [8, 7, 9, 15] and capture.trim_n == [0, 8, 8, 8]
    assert (capture.count, capture.repeats) == (5, 2)
    assert capture.start == pytest.approx(-0.002) and capture.step == pytest.approx(0.001)
    assert np.allclose(capture.inputs, inputs)
    assert capture.codes.tolist() == codes


def test_small_case_reads():
    capture = trim.read_capture(os.path.join(CASES, "trim_small.cap"))
    assert capture.die == "W01_D007"
    assert capture.codes.shape == (21, 4)


@pytest.mark.parametrize("name, line, what", [
    ("trim_truncated.cap", 21, "file ends after 12 of 21 ramp steps"),
    ("trim_cut_line.cap", 17, "last line has no line end, so the file was cut short"),
    ("trim_garbled.cap", 14, "code '5l10' is not a whole number"),
])
def test_bad_case_files_name_their_line(name, line, what):
    path = os.path.join(CASES, name)
    with pytest.raises(CaptureError) as caught:
        trim.read_capture(path)
    assert str(caught.value) == f"{path}:{line}: {what}"


def edited(tmp_path, number, text):
    lines = open(os.path.join(CASES, "trim_small.cap")).read().splitlines()
    if text is None:
        del lines[number - 1]
    else:
        lines[number - 1] = text
    path = tmp_path / "edited.cap"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.mark.parametrize("number, text, line, what", [
    (1, "comet_sar trim capture 3", 1, "capture version '3', this reader knows versions 1 and 2"),
    (1, "comet_sar capture 1", 1, "first line must be"),
    (6, None, 8, "header ramp_step missing"),
    (3, "trim_p 8 8 8", 3, "trim_p needs 4 codes"),
    (4, "trim_n 8 8 16 8", 4, "trim_n needs 4 codes from 0 to 15"),
    (7, "ramp_count twenty", 7, "ramp_count 'twenty' is not a count"),
    (12, "-0.0035000 510 509 510", 12, "3 codes, repeats is 4"),
    (12, "-0.0035000 510 509 510 510 510", 12, "5 codes, repeats is 4"),
    (12, "-0.003500O 510 509 510 510", 12, "input '-0.003500O' is not a number"),
    (12, "-0.0035000 510 509 1024 510", 12, "code 1024 is outside 0 to 1023"),
    (12, "-0.0035000 510 -1 510 510", 12, "code -1 is outside 0 to 1023"),
    (12, "-0.0045000 510 509 510 510", 12, "input -0.0045 V does not rise"),
    (12, "-0.0030000 510 509 510 510", 12, "off the ramp"),
    (12, "nan 510 509 510 510", 12, "input 'nan' is not a number"),
])
def test_bad_lines_are_named(tmp_path, number, text, line, what):
    path = edited(tmp_path, number, text)
    with pytest.raises(CaptureError) as caught:
        trim.read_capture(path)
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert what in str(caught.value)


def test_extra_step_is_named(tmp_path):
    path = tmp_path / "extra.cap"
    path.write_text(open(os.path.join(CASES, "trim_small.cap")).read() + "0.0055000 514 514 515 514\n")
    with pytest.raises(CaptureError, match=r"extra.cap:30: more ramp steps than ramp_count 21"):
        trim.read_capture(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.cap"
    path.write_text("")
    with pytest.raises(CaptureError, match=r"empty.cap:1: file is empty"):
        trim.read_capture(path)


def test_line_cut_inside_its_last_code(tmp_path):
    path = tmp_path / "cut.cap"
    path.write_text(open(os.path.join(CASES, "trim_small.cap")).read()[:-2])
    with pytest.raises(CaptureError, match=r"cut.cap:29: last line has no line end"):
        trim.read_capture(path)


def test_writer_refuses_an_uneven_ramp(tmp_path):
    with pytest.raises(ValueError, match="step 2 is off the even ramp"):
        trim.write_capture(tmp_path / "x.cap", "D1", [8] * 4, [8] * 4, [0.0, 0.1, 0.26, 0.3], [[1], [2], [3], [4]])


def test_writer_refuses_bad_codes(tmp_path):
    with pytest.raises(ValueError, match="4-bit"):
        trim.write_capture(tmp_path / "x.cap", "D1", [8, 8, 8, 16], [8, 8, 8, 8], [0.0, 0.1], [[1], [2]])
    with pytest.raises(ValueError, match="outside 0 to 1023"):
        trim.write_capture(tmp_path / "x.cap", "D1", [8] * 4, [8] * 4, [0.0, 0.1], [[1], [1024]])


# analysis

def test_analysis_of_known_errors(tmp_path):
    errors = [0.4, -0.2, 0.0, 0.0, -0.3, 0.0, 0.1, 0.0]
    die = SyntheticDie(str(tmp_path), errors, seed=4)
    analysis = trim.analyse(die([8] * 4, [8] * 4))
    assert np.allclose(analysis.errors(), die.expected_errors([8] * 8), atol=0.12)
    assert np.allclose(analysis.errors(), errors, atol=0.2)
    assert analysis.weights.offset == pytest.approx(3e-3, abs=0.15e-3)
    assert analysis.gain == pytest.approx(1 / 0.91, abs=0.002)
    assert analysis.missing == []
    assert analysis.first == 1 and analysis.last == 1023


def test_offset_and_gain_of_an_even_die(tmp_path):
    die = SyntheticDie(str(tmp_path), [0.0] * 8, seed=3, offset=-5e-3)
    analysis = trim.analyse(die([8] * 4, [8] * 4))
    assert analysis.offset_mv == pytest.approx(-5.0, abs=0.15)
    assert analysis.offset_lsb == pytest.approx(-5.0 / (1e3 * LSB_V), abs=0.1)
    assert analysis.gain == pytest.approx(1 / 0.91, abs=0.002)
    assert abs(analysis.inl_worst) < 0.7
    assert abs(analysis.dnl_worst) < 0.3


def test_noiseless_ideal_die_shows_quantization_in_averaged_inl_only(tmp_path):
    die = SyntheticDie(str(tmp_path), [0.0] * 8, seed=7, noise=0.0, offset=0.0)
    die.untrimmed[:] = 0
    analysis = trim.analyse(die([8] * 4, [8] * 4))
    assert abs(analysis.inl_worst) == pytest.approx(0.5, abs=0.06)
    assert abs(analysis.inl_edges_worst) < 0.1
    result = run_trim("analyse", die.path or os.path.join(str(tmp_path), f"{die.name}_1.cap"))
    assert result.returncode == 0, result.stderr
    lines = {line.split()[0]: line for line in result.stdout.splitlines()}
    assert "averaged code" in lines["inl"] and "code edges" in lines["edge"]


def test_missing_code_is_reported(tmp_path):
    # N C7 more than one LSB short, beyond the trim, so codes 255 and 767 are missing
    die = SyntheticDie(str(tmp_path), [0, 0, 0, 0, 0, -1.2, 0, 0], seed=5)
    capture = die([8] * 4, [8] * 4)
    analysis = trim.analyse(capture)
    assert analysis.missing == [255, 767]
    assert analysis.dnl[255] == pytest.approx(-1.0, abs=0.01)
    assert analysis.dnl[767] == pytest.approx(-1.0, abs=0.01)
    result = run_trim("analyse", capture.path)
    assert result.returncode == 0, result.stderr
    assert "missing  255 767" in result.stdout


def test_analyse_command_prints_every_figure(tmp_path):
    die = SyntheticDie(str(tmp_path), [0.3, 0, 0, 0, 0, 0, 0, -0.2], seed=6)
    capture = die([8] * 4, [8] * 4)
    result = run_trim("analyse", capture.path)
    assert result.returncode == 0, result.stderr
    lines = {line.split()[0]: line for line in result.stdout.splitlines()}
    for key in ("dnl", "inl", "missing", "offset", "gain", "error", "P", "N"):
        assert key in lines
    printed = [float(value) for value in lines["P"].split()[1:] + lines["N"].split()[1:]]
    expected = die.expected_errors([8] * 8)
    assert np.allclose(printed, expected, atol=0.12)


def test_analyse_command_names_the_bad_line():
    path = os.path.join(CASES, "trim_garbled.cap")
    result = run_trim("analyse", path)
    assert result.returncode == 1
    assert f"{path}:14:" in result.stderr


# trim search

@pytest.mark.parametrize("seed, step, errors", [
    (11, 0.1, [0.45, -0.3, 0.12, -0.05, -0.5, 0.25, 0.0, 0.08]),
    (12, 0.075, [-0.55, 0.35, -0.2, 0.1, 0.3, -0.4, 0.15, -0.1]),
    (13, 0.13, [0.6, 0.6, -0.6, -0.6, 0.2, -0.2, 0.4, -0.4]),
])
def test_search_finds_the_known_codes(tmp_path, seed, step, errors):
    die = SyntheticDie(str(tmp_path), errors, step=step, seed=seed)
    result = trim.search(die, die.local, die.name)
    chosen = result.trim_p + result.trim_n
    assert die.carry_worst(chosen) <= die.carry_worst(die.best()) + trim.ACCEPT_LSB
    assert result.step == pytest.approx(step, rel=0.2)
    assert len(result.captures) <= trim.MAX_CAPTURES
    assert die.carry_worst(chosen) < die.carry_worst([8] * 8)


@pytest.mark.parametrize("sign", [1, -1])
def test_swapped_sign_msb_error(tmp_path, sign):
    error = 0.45 * sign
    die = SyntheticDie(str(tmp_path), [error, 0, 0, 0, -error, 0, 0, 0], seed=20 + sign)
    result = trim.search(die, die.local, die.name)
    best = die.best()
    assert abs(result.trim_p[0] - best[0]) <= 1 and abs(result.trim_n[0] - best[4]) <= 1
    if sign > 0:
        assert result.trim_p[0] < 8 < result.trim_n[0]
        assert die.calls[1][0] < 8 < die.calls[1][4]
    else:
        assert result.trim_n[0] < 8 < result.trim_p[0]
        assert die.calls[1][4] < 8 < die.calls[1][0]


def test_flipped_correction_is_caught(tmp_path, monkeypatch):
    # read every error with the wrong sign: the search must stop on the step, not trim the wrong way
    errors = trim.Analysis.errors
    monkeypatch.setattr(trim.Analysis, "errors", lambda self, lsb=None: -errors(self, lsb))
    die = SyntheticDie(str(tmp_path), [0.45, 0, 0, 0, -0.45, 0, 0, 0], seed=22)
    with pytest.raises(TrimError, match="move against the trim code"):
        trim.search(die, die.local, die.name)
    assert die.calls[1][0] > 8 > die.calls[1][4]


def test_flipped_carry_move_is_caught(tmp_path, monkeypatch):
    # carry moves with the wrong sign walk away from the best codes, so the search must not accept them
    moves = trim.carry_moves

    def flipped(codes, widths, step):
        chosen, centres = moves(codes, widths, step)
        return [min(max(2 * old - new, 0), 15) for old, new in zip(codes, chosen)], centres

    monkeypatch.setattr(trim, "carry_moves", flipped)
    die = SyntheticDie(str(tmp_path), [0.45, -0.3, 0.12, -0.05, -0.5, 0.25, 0.0, 0.08], seed=11)
    try:
        result = trim.search(die, die.local, die.name)
    except TrimError:
        return
    chosen = result.trim_p + result.trim_n
    assert die.carry_worst(chosen) > die.carry_worst(die.best()) + trim.ACCEPT_LSB


def test_search_over_random_dice(tmp_path):
    # codes can differ from the best ones along a chain of lower codes that leaves every carry alike,
    # so the dice are judged on their carries
    rng = np.random.default_rng(2024)
    within = 0
    count = 12
    for seed in range(count):
        errors = rng.uniform(-0.6, 0.6, 8)
        die = SyntheticDie(str(tmp_path), errors, step=rng.uniform(0.07, 0.13), seed=100 + seed)
        try:
            result = trim.search(die, die.local, die.name)
        except TrimError:
            continue
        chosen = result.trim_p + result.trim_n
        within += die.carry_worst(chosen) <= die.carry_worst(die.best()) + trim.ACCEPT_LSB
    assert within >= count - 1


@pytest.mark.parametrize("seed", [41, 42, 43])
def test_offset_against_common_mode(tmp_path, seed):
    # the offset moves by 0.6 LSB from the first decision to the last, so the
    # weight fit alone misjudges the top carries
    die = SyntheticDie(str(tmp_path), [0.3, -0.2, 0.1, 0.0, -0.3, 0.1, 0.0, 0.1], seed=seed, offset_slope=1.2)
    result = trim.search(die, die.local, die.name)
    chosen = result.trim_p + result.trim_n
    assert die.carry_worst(chosen) <= die.carry_worst(die.best()) + trim.ACCEPT_LSB
    assert die.carry_worst(chosen) < die.carry_worst([8] * 8)


@pytest.mark.parametrize("seed", [51, 52, 53])
def test_known_carry_deviations(tmp_path, seed):
    # carry widths off the linear edge model by known amounts; the best codes come from the die's own widths
    deviations = {511: 0.25, 512: -0.2, 255: -0.15, 768: 0.2, 383: 0.12, 640: -0.1, 191: 0.08, 704: -0.12}
    die = SyntheticDie(str(tmp_path), [0.2, -0.3, 0.1, 0.05, -0.2, 0.3, -0.1, 0.0], seed=seed,
                       deviations=deviations)
    result = trim.search(die, die.local, die.name)
    chosen = result.trim_p + result.trim_n
    assert die.carry_worst(chosen) <= die.carry_worst(die.best()) + trim.ACCEPT_LSB


@pytest.mark.parametrize("seed", range(60, 66))
def test_noisy_die_confirms_within_six_captures(tmp_path, seed):
    # carry widths off the linear model by 0.108 LSB rms, as the fit residual of
    # ss_cold sample 3, and input noise of 0.108 LSB rms at every conversion
    rng = np.random.default_rng(seed)
    deviations = dict(zip(carries.CARRY_CODES, rng.normal(0, 0.108, 30)))
    die = SyntheticDie(str(tmp_path), rng.uniform(-0.5, 0.5, 8), seed=seed, noise=0.108, deviations=deviations)
    result = trim.search(die, die.local, die.name)
    chosen = result.trim_p + result.trim_n
    assert len(result.captures) <= 6
    assert die.carry_worst(chosen) <= die.carry_worst(die.best()) + trim.ACCEPT_LSB


def test_probe_codes_are_never_returned(tmp_path):
    rng = np.random.default_rng(70)
    for seed in range(70, 76):
        die = SyntheticDie(str(tmp_path), rng.uniform(-0.5, 0.5, 8), seed=seed)
        result = trim.search(die, die.local, die.name)
        chosen = result.trim_p + result.trim_n
        measured = [capture.trim_p + capture.trim_n for capture in result.captures
                    if isinstance(capture, carries.LocalCapture)]
        assert chosen in measured
        assert isinstance(result.captures[-1], carries.LocalCapture)


def test_reversed_trim_is_refused(tmp_path):
    die = SyntheticDie(str(tmp_path), [0.3, 0, 0, 0, 0, 0, 0, 0], step=-0.1, seed=30)
    with pytest.raises(TrimError, match="move against the trim code"):
        trim.search(die, die.local, die.name)


def test_one_reversed_capacitor_is_named(tmp_path):
    die = SyntheticDie(str(tmp_path), [0.3, 0, 0, 0, 0, -0.2, 0, 0], seed=31, step_spread=0)
    die.steps[5] = -die.steps[5]
    with pytest.raises(TrimError, match="N C7 moves against its trim code"):
        trim.search(die, die.local, die.name)


def test_dead_trim_is_refused(tmp_path):
    die = SyntheticDie(str(tmp_path), [0.3, 0, 0, 0, 0, 0, 0, 0], step=0.0, seed=32)
    with pytest.raises(TrimError, match="barely moves the weights"):
        trim.search(die, die.local, die.name)


def drifting_devices(die, drift):
    def drifting(take):
        def device(*arguments):
            die.errors += drift
            return take(*arguments)
        return device
    return drifting(die), drifting(die.local)


# A listed miss: a drift of 0.08 LSB per capture is below the acceptance band
# of the carry widths, so the second local capture accepts its codes.
@pytest.mark.xfail(strict=True, reason="a drift under ACCEPT_LSB per capture is accepted as noise")
def test_die_drifting_under_a_step_does_not_converge(tmp_path):
    die = SyntheticDie(str(tmp_path), [0.0] * 8, seed=33)
    with pytest.raises(TrimError, match="no convergence in 6 captures"):
        trim.search(*drifting_devices(die, 0.08), die.name)


def test_die_drifting_beyond_the_band_is_refused(tmp_path):
    # the edges leave the planned segments before the captures run out
    die = SyntheticDie(str(tmp_path), [0.0] * 8, seed=33)
    with pytest.raises(CaptureError, match="measures edges .* not the edges"):
        trim.search(*drifting_devices(die, 0.2), die.name)


def test_device_may_return_a_path(tmp_path):
    die = SyntheticDie(str(tmp_path), [0.2, 0, 0, 0, 0, 0, 0, -0.2], seed=36)
    result = trim.search(lambda trim_p, trim_n: die(trim_p, trim_n).path,
                         lambda trim_p, trim_n, plan: die.local(trim_p, trim_n, plan).path, die.name)
    assert result.trim_p[0] < 8 < result.trim_n[3]


def test_capture_with_other_codes_is_refused(tmp_path):
    die = SyntheticDie(str(tmp_path), [0.3] * 8, seed=34)
    with pytest.raises(CaptureError, match="asked for"):
        trim.search(lambda trim_p, trim_n: die([8] * 4, [8] * 4), die.local, die.name)


def test_local_capture_with_other_codes_is_refused(tmp_path):
    die = SyntheticDie(str(tmp_path), [0.3] * 8, seed=34)
    with pytest.raises(CaptureError, match="asked for"):
        trim.search(die, lambda trim_p, trim_n, plan: die.local([8] * 4, [8] * 4, plan), die.name)


def test_local_capture_of_other_segments_is_refused(tmp_path):
    die = SyntheticDie(str(tmp_path), [0.3] * 8, seed=37)

    def shifted(trim_p, trim_n, plan):
        moved = carries.Plan(plan.step, plan.repeats, [start + 4 * plan.step for start in plan.starts],
                             plan.counts)
        return die.local(trim_p, trim_n, moved)

    with pytest.raises(CaptureError, match="segment 1 starts at"):
        trim.search(die, shifted, die.name)


def test_ramp_in_place_of_a_local_capture_is_refused(tmp_path):
    die = SyntheticDie(str(tmp_path), [0.3] * 8, seed=38)
    with pytest.raises(TrimError, match="not a local capture"):
        trim.search(die, lambda trim_p, trim_n, plan: die(trim_p, trim_n), die.name)


def test_capture_of_another_die_is_refused(tmp_path):
    die = SyntheticDie(str(tmp_path), [0.3] * 8, seed=35)
    with pytest.raises(CaptureError, match="die W01_D042, W01_D043 expected"):
        trim.search(die, die.local, "W01_D043")


# search command

def test_search_command(tmp_path):
    out = tmp_path / "W01_D042.trim"
    device = f"{sys.executable} {os.path.abspath(__file__)} {{trim_p}} {{trim_n}} {{capture}}"
    local = device + " {segments}"
    result = run_trim("search", "--device", device, "--local-device", local, "--die", "W01_D042",
                      "--out", str(out), "--captures", str(tmp_path / "captures"))
    assert result.returncode == 0, result.stderr
    written = trim.read_result(out)
    assert written["die"] == "W01_D042"
    chosen = written["trim_p"] + written["trim_n"]
    die = command_die(str(tmp_path))
    assert die.carry_worst(chosen) <= die.carry_worst(die.best()) + trim.ACCEPT_LSB
    text = out.read_text()
    assert f"trim_p 0x{trim.trim_word(written['trim_p']):04x}" in text
    assert "codes_p " + " ".join(map(str, written["trim_p"])) in text
    for key in ("carry_dnl_lsb", "conversions", "dnl_untrimmed_lsb"):
        assert f"\n{key} " in text
    assert "trim_p 0x" in result.stdout
    assert os.path.exists(tmp_path / "captures" / "W01_D042_1.cap")
    assert os.path.exists(tmp_path / "captures" / "W01_D042_3.seg")


def test_local_device_needs_the_segments_placeholder(tmp_path):
    result = run_trim("search", "--device", "true {capture}", "--local-device", "true {capture}",
                      "--die", "W01_D042", "--out", str(tmp_path / "out.trim"))
    assert result.returncode == 1
    assert "local device command has no {segments} placeholder" in result.stderr


def test_failing_device_command(tmp_path):
    result = run_trim("search", "--device", "echo no ramp source >&2; exit 3 # {capture}",
                      "--local-device", "true {capture} {segments}", "--die", "W01_D042", "--out", str(tmp_path / "out.trim"))
    assert result.returncode == 1
    assert "device command failed with exit status 3" in result.stderr
    assert "no ramp source" in result.stderr
    assert not (tmp_path / "out.trim").exists()


def test_device_command_that_writes_nothing(tmp_path):
    result = run_trim("search", "--device", "true {capture}", "--local-device", "true {capture} {segments}",
                      "--die", "W01_D042",
                      "--out", str(tmp_path / "out.trim"))
    assert result.returncode == 1
    assert "wrote no capture" in result.stderr


def test_device_command_needs_the_capture_placeholder(tmp_path):
    result = run_trim("search", "--device", "true", "--local-device", "true {capture} {segments}",
                      "--die", "W01_D042", "--out", str(tmp_path / "out.trim"))
    assert result.returncode == 1
    assert "no {capture} placeholder" in result.stderr


def test_device_command_with_a_garbled_capture(tmp_path):
    garbled = os.path.join(CASES, "trim_garbled.cap")
    result = run_trim("search", "--device", f"cp {garbled} {{capture}}", "--local-device", "true {capture} {segments}",
                      "--die", "W01_D007",
                      "--out", str(tmp_path / "out.trim"))
    assert result.returncode == 1
    assert ".cap:14: code '5l10' is not a whole number" in result.stderr


def test_result_file_errors_name_the_line(tmp_path):
    path = tmp_path / "bad.trim"
    path.write_text("comet_sar trim result 2\ndie W01_D042\ntrim_p 0x88g8\ntrim_n 0x8888\n")
    with pytest.raises(CaptureError, match=r"bad.trim:3: trim_p '0x88g8' is not a 16-bit hex word"):
        trim.read_result(path)


def command_die(folder):
    return SyntheticDie(folder, [0.35, -0.25, 0.1, 0.0, -0.4, 0.2, 0.0, -0.15], step=0.09, seed=40)


if __name__ == "__main__":
    # synthetic device for the search command: TRIM_P, TRIM_N, the capture path and the segment plan
    word_p, word_n, path = int(sys.argv[1], 16), int(sys.argv[2], 16), sys.argv[3]
    synthetic = command_die(os.path.dirname(path))
    synthetic.rng = np.random.default_rng([word_p, word_n, len(sys.argv)])
    synthetic.path = path
    if len(sys.argv) > 4:
        synthetic.local(trim.word_codes(word_p), trim.word_codes(word_n), carries.read_plan(sys.argv[4]))
    else:
        synthetic(trim.word_codes(word_p), trim.word_codes(word_n))
