import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import make_raw
from slimcopy import extract
from slimcopy.errors import ClockError, MissingVectorError, RawFileError, SignalError, SwappedPhaseError
from slimcopy.rawfile import read_raw, transient_plot

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NGSPICE_FILES = ("sine.raw", "sine_branch.raw", "sine_ascii.raw", "sine_multi.raw")

KNOWN_COPY = {"error_na": 17.0, "offset_na": 5.0}
KNOWN_SINE = {"error_na": 20.0, "gain_error_pct": 0.1, "offset_na": 3.0}
KNOWN_BUS = {"vbr_v": 1.1, "bus_deviation_v": 0.3}
KNOWN = {
    "copy": (make_raw.copy_record, KNOWN_COPY),
    "sine": (make_raw.sine_record, KNOWN_SINE),
    "direct": (lambda sign=1: make_raw.bus_record(make_raw.sine_record(sign)), KNOWN_SINE | KNOWN_BUS),
}
TOLERANCE_NA = 0.05
TOLERANCE_V = 1e-3
TOLERANCES = {
    "error_na": TOLERANCE_NA,
    "offset_na": TOLERANCE_NA,
    "gain_error_pct": 0.001,
    "vbr_v": TOLERANCE_V,
    "bus_deviation_v": TOLERANCE_V,
}
FIGURE_LINE = re.compile(r"^([a-z_]+) = (-?\d+(\.\d+)?(e[+-]\d+)?|-?inf|nan)$")


def meets(figures, known):
    return all(abs(figures[name] - value) <= TOLERANCES[name] for name, value in known.items())


def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "slimcopy.extract", *map(str, arguments)],
        capture_output=True,
        text=True,
        timeout=60,
        env=environment,
    )


def write_case(folder, name, record, **options):
    return make_raw.write_raw(folder / name, record, **options)


# NGSPICE OUTPUT

@pytest.fixture(scope="session")
def ngspice_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    deck = shutil.copy(CASES / "sample_delay_sine.cir", folder)
    result = subprocess.run(
        ["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stdout + result.stderr
    for name in NGSPICE_FILES:
        assert (folder / name).is_file(), f"ngspice did not write {name}"
    return folder


def test_ngspice_writes_wrapped_names(ngspice_raw):
    plot = read_raw(ngspice_raw / "sine.raw")[0]
    assert plot.names == ["time", "v(phi1)", "v(phi2)", "i(viin)", "i(viout)"]


def test_ngspice_keep_branch_names(ngspice_raw):
    plot = read_raw(ngspice_raw / "sine_branch.raw")[0]
    assert plot.names == ["time", "v(phi1)", "v(phi2)", "viin#branch", "viout#branch"]
    assert np.array_equal(plot.vector("i(viin)"), plot.vector("viin#branch"))


def test_bare_node_names(tmp_path):
    path = write_case(tmp_path, "legacy.raw", make_raw.copy_record(), legacy_names=True)
    plot = read_raw(path)[0]
    assert plot.names[1] == "phi1"
    assert np.array_equal(plot.vector("v(phi1)"), plot.vector("phi1"))
    assert meets(extract.extract("copy", path), KNOWN_COPY)


@pytest.mark.parametrize("name", NGSPICE_FILES)
def test_sine_gain_error(ngspice_raw, name):
    figures = extract.extract("sine", ngspice_raw / name)
    assert 0.09 <= figures["gain_error_pct"] <= 0.11
    assert abs(figures["offset_na"]) < 0.1

    # Only the gain error remains, 0.1 % of a 20 uA peak
    assert 19.9 <= figures["error_na"] <= 20.1


def test_binary_and_ascii_agree(ngspice_raw):
    binary = read_raw(ngspice_raw / "sine.raw")[0]
    ascii = read_raw(ngspice_raw / "sine_ascii.raw")[0]
    assert binary.data.shape == ascii.data.shape
    assert np.allclose(binary.data, ascii.data, rtol=1e-12, atol=1e-30)


def test_last_transient_is_taken(ngspice_raw):
    plots = read_raw(ngspice_raw / "sine_multi.raw")
    assert [plot.name for plot in plots] == [
        "Transient Analysis",
        "Operating Point",
        "Transient Analysis",
        "AC Analysis",
    ]
    assert plots[3].is_complex and plots[3].data.dtype == complex
    assert transient_plot(plots) is plots[2]
    with pytest.raises(SignalError, match="windows"):
        extract.extract("sine", ngspice_raw / "sine_multi.raw", plot=0)


# KNOWN ANSWER

@pytest.mark.parametrize("bench", KNOWN)
def test_known_answer_is_met(tmp_path, bench):
    record, known = KNOWN[bench]
    path = write_case(tmp_path, "known.raw", record())
    assert meets(extract.extract(bench, path), known)


@pytest.mark.parametrize("bench", KNOWN)
def test_known_answer_catches_factor_of_two(tmp_path, bench):
    record, known = KNOWN[bench]
    figures = extract.extract(bench, write_case(tmp_path, "known.raw", record()))
    assert not meets({name: 2 * value for name, value in figures.items()}, known)
    assert not meets({name: value / 2 for name, value in figures.items()}, known)


@pytest.mark.parametrize("bench", KNOWN)
def test_known_answer_catches_rising_edge(tmp_path, bench):
    record, known = KNOWN[bench]
    samples = extract.held_samples(extract.load_plot(write_case(tmp_path, "known.raw", record())), edge="rise")
    try:
        figures = extract.FIGURES[bench](samples)
    except SignalError:
        return
    assert not meets(figures, known)


@pytest.mark.parametrize("bench", KNOWN)
def test_known_answer_catches_inverted_output(tmp_path, bench):
    record, known = KNOWN[bench]
    path = write_case(tmp_path, "inverted.raw", record(sign=-1))
    assert not meets(extract.extract(bench, path), known)


def test_sample_instants(tmp_path):
    path = write_case(tmp_path, "known.raw", make_raw.copy_record())
    plot = extract.load_plot(path)
    periods = np.arange(36) * 500.0
    assert np.allclose(extract.held_samples(plot).instants * 1e9, 247.5 + periods)
    assert np.allclose(extract.held_samples(plot, offset=10e-9).instants * 1e9, 240.5 + periods)


def test_offset_known_answer(tmp_path):
    held_out = np.full(36, 8e-9)
    held_out[:4] = 300e-9
    path = write_case(tmp_path, "offset.raw", make_raw.stage_record(np.zeros(36), held_out))
    assert extract.extract("offset", path)["offset_na"] == pytest.approx(8.0, abs=TOLERANCE_NA)


# WORST VALUE

@pytest.mark.parametrize("values", [(3e-9, -7e-9, 5e-9), (-17e-9, 17e-9), (12e-9, -17e-9)])
def test_worst_ignores_order(values):
    assert extract.worst(np.array(values)) == extract.worst(np.array(values[::-1]))
    assert extract.worst(np.array(values)) == max(abs(value) for value in values)


@pytest.mark.parametrize("deviations", [(12e-9, -17e-9), (-17e-9, 17e-9)])
def test_worst_deviation_in_both_orders(tmp_path, deviations):
    results = []
    for order, (first, second) in enumerate((deviations, deviations[::-1])):
        record = make_raw.copy_record(deviations={10: first, 20: second})
        results.append(extract.extract("copy", write_case(tmp_path, f"order{order}.raw", record)))
    assert results[0]["error_na"] == pytest.approx(17.0, abs=TOLERANCE_NA)
    assert extract.format_figures(results[0]) == extract.format_figures(results[1])


# BUS EXCURSION

def bus_deviation(tmp_path, bumps, name="bus.raw", **options):
    record = make_raw.bus_record(make_raw.sine_record(), bumps, **options)
    return extract.extract("direct", write_case(tmp_path, name, record))


@pytest.mark.parametrize(
    "bumps",
    [
        (("v(src)", 10, 1, 0.3), ("v(iout)", 12, 2, 0.2)),
        (("v(src)", 10, 1, 0.2), ("v(iout)", 12, 2, 0.3)),
        (("v(iout)", 12, 2, 0.2), ("v(src)", 10, 1, -0.3)),
        (("v(xdut.bus2)", 20, 2, -0.3), ("v(iin)", 8, 1, 0.2)),
    ],
)
def test_bus_worst_in_any_order(tmp_path, bumps):
    assert bus_deviation(tmp_path, bumps)["bus_deviation_v"] == pytest.approx(0.3, abs=TOLERANCE_V)


@pytest.mark.parametrize("phase", [1, 2])
def test_bus_read_at_both_phase_ends(tmp_path, phase):
    figures = bus_deviation(tmp_path, (("v(xdut.bus2)", 6, phase, 0.7),))
    assert figures["bus_deviation_v"] == pytest.approx(0.7, abs=TOLERANCE_V)


def test_bus_start_up_is_left_out(tmp_path):
    # Windows up to the zero-input window are start-up, where the buses may be anywhere
    bumps = (("v(iout)", 1, 1, 2.0), ("v(src)", extract.ZERO_WINDOW - 1, 2, 1.5))
    assert bus_deviation(tmp_path, bumps)["bus_deviation_v"] == pytest.approx(0.0, abs=TOLERANCE_V)


def test_bus_reference_is_the_zero_input_window(tmp_path):
    figures = bus_deviation(tmp_path, (("v(iin)", extract.ZERO_WINDOW, 1, 0.1),))
    assert figures["vbr_v"] == pytest.approx(1.2, abs=TOLERANCE_V)
    assert figures["bus_deviation_v"] == pytest.approx(0.1, abs=TOLERANCE_V)


def test_direct_scores_a_dead_output(tmp_path):
    # A stage that holds nothing gets a figure, not a refusal, because the input is full scale
    record = make_raw.stage_record(make_raw.sine_inputs(), np.zeros(36))
    figures = extract.extract("direct", write_case(tmp_path, "dead.raw", make_raw.bus_record(record, ())))
    assert figures["error_na"] > 19000
    assert figures["bus_deviation_v"] == pytest.approx(0.0, abs=TOLERANCE_V)


def test_direct_cli_prints_bus_figures(tmp_path):
    result = run_cli("direct", write_case(tmp_path, "direct.raw", KNOWN["direct"][0]()))
    assert result.returncode == 0, result.stderr
    figures = dict(FIGURE_LINE.match(line).group(1, 2) for line in result.stdout.splitlines())
    assert float(figures["bus_deviation_v"]) == pytest.approx(0.3, abs=TOLERANCE_V)
    assert set(figures) == set(KNOWN_SINE) | set(KNOWN_BUS)


@pytest.mark.parametrize("node", make_raw.BUS_NODES)
def test_direct_missing_bus_node(tmp_path, node):
    path = write_case(tmp_path, "no_node.raw", KNOWN["direct"][0](), drop=(node,))
    with pytest.raises(MissingVectorError):
        extract.extract("direct", path)
    result = run_cli("direct", path)
    assert result.returncode == 2 and result.stdout == ""


def test_direct_non_finite_bus_node(tmp_path):
    record = KNOWN["direct"][0]()
    record["nodes"]["v(src)"][5000] = np.nan
    with pytest.raises(SignalError, match="v\\(src\\)"):
        extract.extract("direct", write_case(tmp_path, "nan.raw", record))


def test_bus_needs_a_window_after_zero_input(tmp_path):
    inputs = make_raw.sine_inputs(extract.ZERO_WINDOW + 1)
    record = make_raw.bus_record(make_raw.stage_record(inputs, inputs), ())
    plot = extract.load_plot(write_case(tmp_path, "short.raw", record))
    with pytest.raises(SignalError, match="windows"):
        extract.bus_figures(plot)


# BAD INPUT

def test_swapped_phase(tmp_path):
    path = write_case(tmp_path, "swapped.raw", make_raw.copy_record(swapped=True))
    with pytest.raises(SwappedPhaseError, match="clock phases swapped"):
        extract.extract("copy", path)


def test_truncated_ngspice_file(ngspice_raw, tmp_path):
    content = (ngspice_raw / "sine.raw").read_bytes()
    path = tmp_path / "truncated.raw"
    path.write_bytes(content[:-100])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_truncated_ascii_file(ngspice_raw, tmp_path):
    content = (ngspice_raw / "sine_ascii.raw").read_bytes()
    path = tmp_path / "truncated.raw"
    path.write_bytes(content[: len(content) // 2])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        extract.extract("copy", tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize(
    "old, new",
    [
        (b"No. Points: ", b"No. Points: many "),
        (b"Plotname: Transient Analysis\n", b"\x00\xff\x13garbage\n"),
        (b"\t3\ti(viin)\tcurrent\n", b"\ti(viin)\tcurrent\n"),
        (b"No. Variables: 5", b"No. Variables: 6"),
        (b"Binary:\n", b"Bin\n"),
    ],
)
def test_garbled_header(tmp_path, old, new):
    content = make_raw.raw_bytes(make_raw.copy_record())
    assert old in content
    path = tmp_path / "garbled.raw"
    path.write_bytes(content.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_missing_vector(tmp_path):
    path = write_case(tmp_path, "no_output.raw", make_raw.copy_record(), drop=("i(viout)",))
    with pytest.raises(MissingVectorError, match="i\\(viout\\)"):
        extract.extract("copy", path)


def test_overlapping_clocks(tmp_path):
    record = make_raw.stage_record(make_raw.sine_inputs(), make_raw.sine_inputs(), gap=-2e-9)
    with pytest.raises(ClockError, match="overlap"):
        extract.extract("sine", write_case(tmp_path, "overlap.raw", record))


def start_high(record, until=2e-9):
    # Both phases high from t = 0, as the benches start every memory as a diode
    start = record["time"] < until
    record["phi1"] = np.where(start, make_raw.VDD, record["phi1"])
    record["phi2"] = np.where(start, make_raw.VDD, record["phi2"])
    return record


def test_start_interval_is_no_overlap(tmp_path):
    figures = extract.extract("sine", write_case(tmp_path, "start.raw", start_high(make_raw.sine_record())))
    assert meets(figures, KNOWN["sine"][1])


def test_overlap_after_start_interval(tmp_path):
    record = make_raw.stage_record(make_raw.sine_inputs(), make_raw.sine_inputs(), gap=-2e-9)
    with pytest.raises(ClockError, match="overlap"):
        extract.extract("sine", write_case(tmp_path, "start_overlap.raw", start_high(record)))


@pytest.mark.parametrize("level", [0.0, make_raw.VDD])
def test_no_clock_edges(tmp_path, level):
    record = make_raw.copy_record()
    record["phi1"] = np.full_like(record["phi1"], level)
    record["phi2"] = np.zeros_like(record["phi2"])
    with pytest.raises(ClockError, match="no clock edges"):
        extract.extract("copy", write_case(tmp_path, "flat.raw", record))


def test_too_few_windows(tmp_path):
    record = make_raw.stage_record(make_raw.sine_inputs(6), make_raw.sine_inputs(6))
    with pytest.raises(SignalError, match="only 6 phi1 windows"):
        extract.extract("sine", write_case(tmp_path, "short.raw", record))


def test_sine_needs_full_scale_input(tmp_path):
    held_in = make_raw.sine_inputs() * 0.01
    record = make_raw.stage_record(held_in, np.concatenate(([0.0], held_in[:-1])))
    with pytest.raises(SignalError, match="full-scale"):
        extract.extract("sine", write_case(tmp_path, "small.raw", record))


def test_non_finite_values(tmp_path):
    record = make_raw.copy_record()
    record["in"][1000] = np.nan
    with pytest.raises(SignalError, match="non-finite"):
        extract.extract("copy", write_case(tmp_path, "nan.raw", record))


def test_copy_needs_zero_input(tmp_path):
    held_in = make_raw.sine_inputs() + 1e-6
    record = make_raw.stage_record(held_in, np.concatenate(([0.0], held_in[:-1])))
    with pytest.raises(SignalError, match="zero-input"):
        extract.extract("copy", write_case(tmp_path, "biased.raw", record))


# COMMAND LINE

@pytest.mark.parametrize(
    "bench, names",
    [
        ("sine", ["error_na", "gain_error_pct", "offset_na"]),
        ("copy", ["error_na", "offset_na"]),
        ("offset", ["offset_na"]),
    ],
)
def test_cli_prints_each_figure_once(tmp_path, bench, names):
    path = write_case(tmp_path, "known.raw", make_raw.copy_record())
    result = run_cli(bench, path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(FIGURE_LINE.match(line) for line in lines), lines
    assert [line.split(" = ")[0] for line in lines] == names


def test_cli_known_answer(tmp_path):
    path = write_case(tmp_path, "known.raw", make_raw.copy_record())
    result = run_cli("copy", path, "--skip", "4", "--offset-ns", "3")
    assert result.stdout == "error_na = 17\noffset_na = 5\n"


@pytest.mark.parametrize(
    "case, message",
    [
        ("swapped", "clock phases swapped"),
        ("truncated", "truncated"),
        ("missing", "no such file"),
    ],
)
def test_cli_rejects_bad_input(tmp_path, case, message):
    path = tmp_path / f"{case}.raw"
    if case == "swapped":
        make_raw.write_raw(path, make_raw.copy_record(swapped=True))
    elif case == "truncated":
        path.write_bytes(make_raw.raw_bytes(make_raw.copy_record())[:-8])
    result = run_cli("copy", path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_cli_rejects_unknown_bench(tmp_path):
    path = write_case(tmp_path, "known.raw", make_raw.copy_record())
    result = run_cli("ramp", path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "invalid choice" in result.stderr
