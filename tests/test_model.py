import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import adcmeasure as m  # noqa: E402
import model_breakdown as breakdown  # noqa: E402
import model_common as mc  # noqa: E402
import model_extract as extract  # noqa: E402
import model_sweep as sweep  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
# the plan's DAC: bit 9 moves a plate by 32/65 VREF for 256 LSB
PLAN_LSB = 1.0 / 520.0


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed for the model tests")
    return mc.compile_model(tmp_path_factory.mktemp("model") / "meredecap_model.vvp")


def quiet_plan(**changes):
    values = mc.plan_parameters(5.0, 9.25e-12)
    values.update(noise_on=0.0, ro_ohm=1.0)
    values.update(changes)
    return values


def convert(tmp_path, image, values, difference, nd=12):
    positive, negative = 0.5 + difference / 2, 0.5 - difference / 2
    codes, cut = mc.run_model(tmp_path, "case", values, positive, negative, nc=4, nd=nd,
                              slope=np.zeros(np.size(difference)), image=image)
    assert cut == 0
    return codes


# model

def test_ideal_dac_is_an_ideal_quantizer(tmp_path, image):
    difference = np.linspace(-0.95, 0.95, 97) + 0.3 * PLAN_LSB
    codes = convert(tmp_path, image, quiet_plan(), difference)
    ideal = m.ideal_codes(difference, PLAN_LSB)
    assert np.all(np.abs(codes - ideal) <= 0)


def test_halved_msb_step_is_caught(tmp_path, image):
    difference = np.linspace(-0.95, 0.95, 97) + 0.3 * PLAN_LSB
    codes = convert(tmp_path, image, quiet_plan(ratio_p9=16 / 65), difference)
    assert np.max(np.abs(codes - m.ideal_codes(difference, PLAN_LSB))) > 50


def test_droop_costs_what_the_plan_estimates(tmp_path, image):
    # plan table, tt at 5.0 ns: relaxed 57.2 dB and Nd 0 51.0 dB at every code
    values = mc.plan_parameters(5.0, 9.25e-12)
    relaxed, _, _ = mc.sndr_record(tmp_path, "relaxed", dict(values, noise_on=0.0), nc=4, nd=12,
                                   samples=1024, cycles=101, image=image)
    no_wait, _, _ = mc.sndr_record(tmp_path, "no_wait", dict(values, noise_on=0.0), nc=4, nd=0,
                                   samples=1024, cycles=101, image=image)
    assert 56.0 < relaxed < 59.5
    assert 49.0 < no_wait < 52.5


def test_stiff_reference_removes_the_droop(tmp_path, image):
    difference = np.linspace(-0.9, 0.9, 61) + 0.3 * PLAN_LSB
    stiff = convert(tmp_path, image, quiet_plan(), difference, nd=0)
    weak = convert(tmp_path, image, quiet_plan(ro_ohm=20000.0), difference, nd=0)
    assert np.max(np.abs(weak - stiff)) >= 4
    assert np.max(np.abs(stiff - m.ideal_codes(difference, PLAN_LSB))) <= 0


def test_missing_parameter_fails(tmp_path, image):
    values = quiet_plan()
    del values["cycle_ns"]
    with pytest.raises(m.MeasureError):
        convert(tmp_path, image, values, np.zeros(4))


def test_garbled_parameter_file_fails(tmp_path, image):
    (tmp_path / "bad.params").write_text("cycle_ns five\n")
    mc.write_inputs(tmp_path / "in.txt", [0.5], [0.5], [0.0])
    status = subprocess.run(
        ["vvp", "-n", str(image), f"+params={tmp_path / 'bad.params'}", f"+inputs={tmp_path / 'in.txt'}",
         f"+codes={tmp_path / 'out.txt'}", "+nc=4", "+nd=12"], capture_output=True, text=True)
    assert status.returncode != 0 or "FATAL" in status.stdout


def test_non_finite_parameter_is_refused(tmp_path):
    with pytest.raises(m.MeasureError):
        mc.write_parameters(tmp_path / "x.params", {"cycle_ns": float("nan")})


# extraction

def test_bottom_wiring_known_answer():
    values = extract.bottom_wiring(CASES / "model_cdac_wiring.spice")
    assert values["bottom_p9_f"] == pytest.approx(100e-15)
    assert values["coupling_p7_p9_f"] == pytest.approx(75e-15)
    assert values["bottom_n0_f"] == pytest.approx(2e-15)
    assert values["coupling_p0_n9_f"] == pytest.approx(3e-15)
    assert values["coupling_p9_n0_f"] == 0.0
    assert values["coupling_p9_n9_f"] == 0.0


def test_netlist_without_dac_fails():
    with pytest.raises(m.MeasureError):
        extract.bottom_wiring(CASES / "model_no_dac.spice")


def test_changed_bench_text_fails():
    with pytest.raises(m.MeasureError):
        extract.replace_once("foreach cm -0.06 0.55\n", "foreach cm 0.3", "x")


# sweeps and breakdown

def test_worst_corner_either_order():
    first = ("ff_cold", "a.params", 55.1)
    second = ("tt", "b.params", 56.3)
    assert sweep.worst_corner([first, second])[0] == "ff_cold"
    assert sweep.worst_corner([second, first])[0] == "ff_cold"
    with pytest.raises(m.MeasureError):
        sweep.worst_corner([])


def test_garbled_parameter_listing_fails(tmp_path):
    (tmp_path / "x.params").write_text("cycle_ns 5.0 extra\n")
    with pytest.raises(m.MeasureError):
        sweep.read_parameters(tmp_path / "x.params")


def test_bit_weight_fit_finds_a_heavy_bit():
    codes = np.arange(1024)
    bits = (codes[:, None] >> np.arange(9, -1, -1)) & 1
    weights = 2.0 ** np.arange(9, -1, -1)
    weights[4] += 2.0
    errors, residual = breakdown.bit_weights(codes, bits @ weights)
    assert errors[4] == pytest.approx(2.0, abs=0.05)
    assert abs(errors[0]) < 0.2
    assert residual < 0.05


def test_sine_residual_of_a_pure_tone_is_zero():
    n = np.arange(64)
    assert np.max(np.abs(breakdown.sine_residual(300 * np.sin(2 * np.pi * 7 * n / 64 + 0.4) + 512))) < 1e-9


def test_logic_delay_comes_from_the_cosim_line(tmp_path):
    include = tmp_path / "logic.inc"
    include.write_text('.model sar_logic_rtl d_cosim simulation="ivlng" sim_args=["x.vvp"] delay=0.40n\n')
    assert extract.cosim_logic_delay_ns(include) == pytest.approx(0.40)
    include.write_text('.model sar_logic_rtl d_cosim simulation="ivlng" sim_args=["x.vvp"] delay=250p\n')
    assert extract.cosim_logic_delay_ns(include) == pytest.approx(0.25)
    # the bench's own file reads as it is written there
    assert 0.1 < extract.cosim_logic_delay_ns() < 1.0


def test_logic_delay_missing_or_doubled_fails(tmp_path):
    include = tmp_path / "logic.inc"
    include.write_text('.model sar_logic_rtl d_cosim simulation="ivlng" sim_args=["x.vvp"]\n')
    with pytest.raises(m.MeasureError):
        extract.cosim_logic_delay_ns(include)
    line = '.model a d_cosim simulation="ivlng" delay=0.4n\n'
    include.write_text(line + line)
    with pytest.raises(m.MeasureError):
        extract.cosim_logic_delay_ns(include)
    with pytest.raises(m.MeasureError):
        extract.cosim_logic_delay_ns(tmp_path / "absent.inc")


# sampler

def test_sampler_terms_move_the_codes_by_their_size_and_sign(tmp_path, image):
    difference = np.array([0.0, 0.2, 0.4, -0.4]) + 0.3 * PLAN_LSB
    slope = np.array([0.01, 0.01, -0.01, 0.0])
    values = quiet_plan(sampler_t0_ns=1.0)
    positive, negative = 0.5 + difference / 2, 0.5 - difference / 2
    codes, _ = mc.run_model(tmp_path, "lag", values, positive, negative, nc=4, nd=12, slope=slope, image=image)
    ideal = m.ideal_codes(difference + slope * 1.0, PLAN_LSB)
    assert np.all(np.abs(codes - ideal) <= 1)
    assert codes[0] - m.ideal_codes(difference, PLAN_LSB)[0] >= 4

    values = quiet_plan(sampler_memory=-0.05)
    codes, _ = mc.run_model(tmp_path, "memory", values, positive, negative, nc=4, nd=12,
                            slope=np.zeros(4), image=image)
    earlier = np.append(0.0, difference[:-1])
    assert np.all(np.abs(codes - m.ideal_codes(difference - 0.05 * earlier, PLAN_LSB)) <= 1)
    assert codes[3] - m.ideal_codes(difference, PLAN_LSB)[3] <= -9


def test_sampler_fit_known_answer():
    rng = np.random.default_rng(3)
    level = rng.uniform(-0.9, 0.9, 40)
    slope = rng.uniform(-0.003, 0.003, 40)
    previous = rng.uniform(-0.9, 0.9, 40)
    terms = {"sampler_a2": 2e-3, "sampler_a3": -5e-3, "sampler_t0_ns": -0.7, "sampler_t1_ns": 0.1,
             "sampler_t2_ns": -0.2, "sampler_memory": 1e-3}
    effective = (level + terms["sampler_a2"] * level ** 2 + terms["sampler_a3"] * level ** 3
                 + slope * (terms["sampler_t0_ns"] + terms["sampler_t1_ns"] * level
                            + terms["sampler_t2_ns"] * level ** 2) + terms["sampler_memory"] * previous)
    held = 0.01 + 0.84 * effective
    found, gain, residual = extract.fit_sampler(level, slope, previous, held)
    assert gain == pytest.approx(0.84, rel=1e-6)
    assert residual < 1e-9
    for name, value in terms.items():
        assert found[name] == pytest.approx(value, rel=1e-4)


def test_sampler_fit_refuses_too_few_samples_and_a_wrong_gain():
    level = np.linspace(-0.9, 0.9, 10)
    with pytest.raises(m.MeasureError):
        extract.fit_sampler(level, level * 0, level, level)
    level = np.linspace(-0.9, 0.9, 40)
    slope = np.cos(np.arange(40))
    with pytest.raises(m.MeasureError):
        extract.fit_sampler(level, slope * 1e-3, np.roll(level, 1), -0.84 * level)


# loop cycle against common mode and input size

def test_faster_cycle_at_low_common_mode_ends_the_conversions_in_time(tmp_path, image):
    difference = np.linspace(-0.8, 0.8, 9) + 0.3 * PLAN_LSB
    positive, negative = 0.5 + difference / 2, 0.5 - difference / 2
    slope = np.zeros(difference.size)
    slow = quiet_plan(cycle_ns=8.0, cycle_mid_ns=8.0, cycle_low_ns=8.0)
    _, cut_slow = mc.run_model(tmp_path, "slow", slow, positive, negative, nc=4, nd=12, slope=slope, image=image)
    fast = quiet_plan(cycle_ns=8.0, cycle_mid_ns=6.0, cycle_low_ns=5.0)
    codes, cut_fast = mc.run_model(tmp_path, "fast", fast, positive, negative, nc=4, nd=12, slope=slope,
                                   image=image)
    assert cut_slow == difference.size
    assert cut_fast == 0
    assert np.all(codes == m.ideal_codes(difference, PLAN_LSB))


def test_larger_input_decides_sooner(tmp_path, image):
    # 0.6 ns a neper against a 7.8 ns cycle: only a quick decision on large
    # residues brings 23 cycles inside the 170 ns after the sampling edge
    difference = np.array([0.5, -0.5]) + 0.3 * PLAN_LSB
    positive, negative = 0.5 + difference / 2, 0.5 - difference / 2
    slope = np.zeros(2)
    values = quiet_plan(cycle_ns=7.8, cycle_mid_ns=7.8, cycle_low_ns=7.8)
    _, cut_constant = mc.run_model(tmp_path, "constant", values, positive, negative, nc=4, nd=12,
                                   slope=slope, image=image)
    _, cut_quick = mc.run_model(tmp_path, "quick", dict(values, cycle_ln_ns=-0.6), positive, negative,
                                nc=4, nd=12, slope=slope, image=image)
    assert cut_constant == 2
    assert cut_quick == 0
