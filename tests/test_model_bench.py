# -----------------------------------------------------------------------------
# test_model_bench.py : block figures read by the model bench
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tresq import model_bench as mb

BOLTZMANN = 1.380649e-23
FREQUENCY = np.logspace(3, 9, 301)


def log_text(values, extra=""):
    return extra + "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def two_pole(frequency, gain=100.0, gbw=60e6, pole2=50e6):
    s = 2j * math.pi * np.asarray(frequency)
    return gain / ((1 + s * gain / (2 * math.pi * gbw)) * (1 + s / (2 * math.pi * pole2)))


# ---- clock edges ---------------------------------------------------------------

CLOCK = {"period_ns": 100.0, "p1_width_ns": 46.7, "p2_width_ns": 46.6, "p1d_delay_ns": 1.3,
         "p2d_delay_ns": 1.2, "p1d_rise_delay_ns": 1.1, "p2d_rise_delay_ns": 1.0,
         "gap12_ns": 2.0, "gap21_ns": 2.2, "clk_to_p1_ns": 3.9}


def test_clock_edges_chain_from_p1():
    period, edges = mb.clock_edges(log_text(CLOCK))
    assert period == pytest.approx(100e-9)
    assert edges["p1"] == pytest.approx((0.0, 46.7e-9))
    assert edges["p1d"] == pytest.approx((1.1e-9, 48.0e-9))
    assert edges["p2"] == pytest.approx((50.0e-9, 96.6e-9))
    assert edges["p2d"] == pytest.approx((51.0e-9, 97.8e-9))


def test_clock_edges_that_miss_the_period_fail():
    with pytest.raises(mb.MeasureError, match="miss the period"):
        mb.clock_edges(log_text(dict(CLOCK, gap21_ns=2.0)))


def test_clock_edges_need_every_figure():
    with pytest.raises(mb.MeasureError, match="gap12_ns"):
        mb.clock_edges(log_text({k: v for k, v in CLOCK.items() if k != "gap12_ns"}))
    with pytest.raises(mb.MeasureError, match="not a number"):
        mb.clock_edges(log_text(CLOCK).replace("gap12_ns = 2.0000000000e+00", "gap12_ns = 2.0.0"))


def test_read_instants_move_with_p1():
    instants = mb.read_instants(log_text(CLOCK), 100e-9)
    assert instants["v1"] == pytest.approx(95e-9 - 4.4e-9)
    assert instants["v2"] == pytest.approx(45e-9 - 4.4e-9)
    with pytest.raises(mb.MeasureError, match="outside"):
        mb.read_instants(log_text(dict(CLOCK, clk_to_p1_ns=60.0)), 100e-9)


# ---- switches ---------------------------------------------------------------------

def test_on_resistance_takes_each_kind_at_its_level():
    text = log_text({"ron_sw_0p00": 15.0, "ron_sw_0p45": 22.0, "ron_swb_0p90": 129.0,
                     "ron_swb_0p93": 131.0})
    assert mb.on_resistance(text) == {"sw": 22.0, "swb": 131.0}
    with pytest.raises(mb.MeasureError, match="ron_swb_0p93"):
        mb.on_resistance(log_text({"ron_sw_0p45": 22.0}))
    with pytest.raises(mb.MeasureError, match="not finite"):
        mb.on_resistance(log_text({"ron_sw_0p45": float("nan"), "ron_swb_0p93": 131.0}))


# ---- DC curve ---------------------------------------------------------------------

def write_curve(path, gain=100.0, offset=-0.012, bend=0.02, servo_error=0.0, points=61):
    target = np.linspace(-0.3, 0.3, points)
    swing = target + servo_error
    inputs = offset - swing / gain - bend * swing ** 2 / gain
    with open(path, "w") as handle:
        for t, x, v in zip(target, swing, inputs):
            handle.write(f" {t:.10e} {x:.10e} {t:.10e} {v:.10e} \n")


def test_dc_curve_known_answer(tmp_path):
    path = tmp_path / "amp_curve.txt"
    write_curve(path)
    curve = mb.dc_curve(path, log_text({"gain": 100.0, "offset_mv": -12.0}))
    assert curve["gain"] == 100.0
    assert curve["offset"] == pytest.approx(-0.012)
    out, inn = np.array(curve["curve_out"]), np.array(curve["curve_in"])
    assert inn[np.argmin(np.abs(out))] == pytest.approx(0.0, abs=1e-12)
    assert inn[-1] == pytest.approx(-0.3 / 100 - 0.02 * 0.09 / 100, rel=1e-6)
    assert inn[0] == pytest.approx(0.3 / 100 - 0.02 * 0.09 / 100, rel=1e-6)
    assert mb.swing_gain(curve["curve_out"], curve["curve_in"], -1) == pytest.approx(0.3 / 0.002982, rel=1e-4)
    assert mb.swing_gain(curve["curve_out"], curve["curve_in"], 1) == pytest.approx(0.3 / 0.003018, rel=1e-4)


def test_dc_curve_refuses_a_lost_servo_or_a_rising_input(tmp_path):
    path = tmp_path / "amp_curve.txt"
    write_curve(path, servo_error=2e-3)
    with pytest.raises(mb.MeasureError, match="servo lost"):
        mb.dc_curve(path, log_text({"gain": 100.0, "offset_mv": -12.0}))
    write_curve(path, gain=-100.0)
    with pytest.raises(mb.MeasureError, match="does not fall"):
        mb.dc_curve(path, log_text({"gain": 100.0, "offset_mv": -12.0}))


def test_dc_curve_refuses_an_offset_that_disagrees(tmp_path):
    path = tmp_path / "amp_curve.txt"
    write_curve(path)
    with pytest.raises(mb.MeasureError, match="crosses vcm"):
        mb.dc_curve(path, log_text({"gain": 100.0, "offset_mv": 12.0}))


def test_dc_curve_missing_short_or_garbled(tmp_path):
    path = tmp_path / "amp_curve.txt"
    with pytest.raises(mb.MeasureError, match="no record"):
        mb.dc_curve(path, log_text({"gain": 100.0, "offset_mv": -12.0}))
    write_curve(path, points=31)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[5:-5]) + "\n")
    with pytest.raises(mb.MeasureError, match="reaches"):
        mb.dc_curve(path, log_text({"gain": 100.0, "offset_mv": -12.0}))
    write_curve(path)
    path.write_text(path.read_text().replace("e-03 \n", "e-03 x\n", 1))
    with pytest.raises(mb.MeasureError, match="garbled"):
        mb.dc_curve(path, log_text({"gain": 100.0, "offset_mv": -12.0}))
    write_curve(path)
    with pytest.raises(mb.MeasureError, match="offset_mv"):
        mb.dc_curve(path, log_text({"gain": 100.0}))


# ---- AC response --------------------------------------------------------------------

@pytest.mark.parametrize("gbw, pole2", [(60e6, 50e6), (65e6, 330e6), (40e6, 30e6)])
def test_two_pole_known_answer(gbw, pole2):
    result = mb.two_pole(FREQUENCY, two_pole(FREQUENCY, gbw=gbw, pole2=pole2))
    assert result["gain"] == pytest.approx(100.0, rel=1e-3)
    assert result["gbw"] == pytest.approx(gbw, rel=5e-3)
    assert result["pole2"] == pytest.approx(pole2, rel=5e-3)


def test_two_pole_refuses_bad_responses():
    with pytest.raises(mb.MeasureError, match="start flat"):
        mb.two_pole(FREQUENCY, -two_pole(FREQUENCY))
    with pytest.raises(mb.MeasureError, match="never falls"):
        mb.two_pole(FREQUENCY[:150], two_pole(FREQUENCY[:150]))
    with pytest.raises(mb.MeasureError, match="no rising"):
        mb.two_pole(FREQUENCY[::-1], two_pole(FREQUENCY[::-1]))
    # a third pole near unity gain leaves more phase than two real poles can give
    s = 2j * math.pi * FREQUENCY
    third = two_pole(FREQUENCY, pole2=200e6) / (1 + s / (2 * math.pi * 60e6)) ** 2
    with pytest.raises(mb.MeasureError, match="no two real poles"):
        mb.two_pole(FREQUENCY, third)


AC_CASES = {"n1": (66e6, 330e6), "n2": (60e6, 47e6), "k1": (61e6, 54e6), "k2": (58e6, 52e6)}


def write_ac(folder, cases=AC_CASES, gain=100.0):
    columns = []
    for name in mb.CONFIGURATIONS:
        response = two_pole(FREQUENCY, gain=gain, gbw=cases[name][0], pole2=cases[name][1])
        columns += [FREQUENCY, response.real, response.imag]
    np.savetxt(folder / "amp_ac.txt", np.column_stack(columns), fmt="%.10e")


AC_LOG = {"hold_n1_mv": 0.01, "hold_n2_mv": 0.01, "hold_k1_mv": 0.01, "hold_k2_mv": -0.01,
          "input_cap_ff": 409.0}


def test_ac_figures_map_each_configuration(tmp_path):
    write_ac(tmp_path)
    fits, input_cap = mb.ac_figures(tmp_path, log_text(AC_LOG), 100.0)
    assert input_cap == pytest.approx(409e-15)
    for name, (gbw, pole2) in AC_CASES.items():
        assert fits[name]["gbw"] == pytest.approx(gbw, rel=5e-3)
        assert fits[name]["pole2"] == pytest.approx(pole2, rel=5e-3)
    nagaraj = mb.phase_fits(fits, "nagaraj")
    ki = mb.phase_fits(fits, "ki")
    assert [p["pole2"] for p in nagaraj] == pytest.approx([330e6, 47e6], rel=5e-3)
    assert [p["pole2"] for p in ki] == pytest.approx([54e6, 52e6], rel=5e-3)


def test_ac_figures_refuse_a_lost_servo_or_another_gain(tmp_path):
    write_ac(tmp_path)
    with pytest.raises(mb.MeasureError, match="servo holds"):
        mb.ac_figures(tmp_path, log_text(dict(AC_LOG, hold_k2_mv=3.0)), 100.0)
    with pytest.raises(mb.MeasureError, match="DC curve"):
        mb.ac_figures(tmp_path, log_text(AC_LOG), 50.0)
    with pytest.raises(mb.MeasureError, match="input_cap_ff"):
        mb.ac_figures(tmp_path, log_text({k: v for k, v in AC_LOG.items() if k != "input_cap_ff"}), 100.0)


def test_ac_records_missing_or_garbled(tmp_path):
    with pytest.raises(mb.MeasureError, match="no record"):
        mb.ac_figures(tmp_path, log_text(AC_LOG), 100.0)
    write_ac(tmp_path)
    path = tmp_path / "amp_ac.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(mb.MeasureError, match="garbled"):
        mb.ac_figures(tmp_path, log_text(AC_LOG), 100.0)


# ---- sampled noise ----------------------------------------------------------------------

NOISE_FREQUENCY = np.logspace(3, 12, 181)


def rc_density(resistance, capacitance, kelvin=300.15, share=1.0):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return np.sqrt(share * 4 * BOLTZMANN * kelvin * resistance / (1 + (NOISE_FREQUENCY / corner) ** 2))


def test_integrate_density_gives_kt_over_c():
    variance = mb.integrate_density(NOISE_FREQUENCY, rc_density(130.0, 2.2e-12))
    assert variance == pytest.approx(BOLTZMANN * 300.15 / 2.2e-12, rel=2e-3)
    with pytest.raises(mb.MeasureError, match="not positive"):
        mb.integrate_density(NOISE_FREQUENCY, np.zeros_like(NOISE_FREQUENCY))
    with pytest.raises(mb.MeasureError, match="no rising"):
        mb.integrate_density(NOISE_FREQUENCY[::-1], rc_density(130.0, 2.2e-12)[::-1])


COUNTS = {"CA": 169, "CB": 516, "CC": 151, "CD": 511, "CE": 104, "CJ": 32,
          "Cs1": 31, "Ch1": 31, "Cs2": 31, "Ch2": 168}
UNIT = 71.52e-15


def write_noise(folder, shares, temperature=27.0, solver="SPARSE 1.3", spice_scale=1.0):
    values = {"unit_ff": UNIT * 1e15}
    for capacitor, label in mb.CAPACITORS.items():
        for kind in ("sw", "swb"):
            density = rc_density(22.0 if kind == "sw" else 131.0, COUNTS[capacitor] * UNIT,
                                 temperature + 273.15, shares.get((kind, capacitor), 0.8))
            np.savetxt(folder / f"ktc_{kind}_{label}.txt", np.column_stack([NOISE_FREQUENCY, density]),
                       fmt="%.10e")
            total = math.sqrt(mb.integrate_density(NOISE_FREQUENCY, density)) * spice_scale
            values[f"spice_{kind}_{label}_uv"] = total * 1e6
    return log_text(values, f"Using {solver} as Direct Linear Solver\n")


def test_sampled_noise_known_ratios(tmp_path):
    shares = {("sw", "CA"): 0.7, ("swb", "CA"): 0.9, ("swb", "Cs1"): 1.1}
    text = write_noise(tmp_path, shares, temperature=85.0)
    unit, variances, ratios = mb.sampled_noise(tmp_path, text, COUNTS, 85.0)
    assert unit == pytest.approx(UNIT)
    assert ratios[("sw", "CA")] == pytest.approx(0.7, rel=3e-3)
    assert ratios[("swb", "CA")] == pytest.approx(0.9, rel=3e-3)
    assert ratios[("swb", "Cs1")] == pytest.approx(1.1, rel=3e-3)
    assert ratios[("swb", "CB")] == pytest.approx(0.8, rel=3e-3)
    expected = 1.1 * BOLTZMANN * 358.15 / (31 * UNIT)
    assert variances[("swb", "Cs1")] == pytest.approx(expected, rel=3e-3)


def test_sampled_noise_counts_the_fringe_in_the_unit(tmp_path):
    text = write_noise(tmp_path, {}, temperature=27.0)
    fringe = 0.05 * UNIT
    unit, _, ratios = mb.sampled_noise(tmp_path, text, COUNTS, 27.0, fringe)
    assert unit == pytest.approx(1.05 * UNIT)
    assert ratios[("swb", "CB")] == pytest.approx(0.8 * 1.05, rel=3e-3)


def test_sampled_noise_refuses_klu_an_open_switch_or_a_bad_total(tmp_path):
    with pytest.raises(mb.MeasureError, match="SPARSE"):
        mb.sampled_noise(tmp_path, write_noise(tmp_path, {}, solver="KLU"), COUNTS, 27.0)
    text = write_noise(tmp_path, {("swb", "CE"): 0.02})
    with pytest.raises(mb.MeasureError, match="not closed"):
        mb.sampled_noise(tmp_path, text, COUNTS, 27.0)
    text = write_noise(tmp_path, {}, spice_scale=1.1)
    with pytest.raises(mb.MeasureError, match="ngspice gives"):
        mb.sampled_noise(tmp_path, text, COUNTS, 27.0)


def test_sampled_noise_missing_record(tmp_path):
    text = write_noise(tmp_path, {})
    (tmp_path / "ktc_swb_cj.txt").unlink()
    with pytest.raises(mb.MeasureError, match="ktc_swb_cj.txt: no record"):
        mb.sampled_noise(tmp_path, text, COUNTS, 27.0)


# ---- netlist figures ----------------------------------------------------------------------

def test_plate_loads_of_the_project_arrays():
    top, bottom = mb.plate_loads(mb.os.path.join(mb.bench.ROOT, "spice", "arrays.spice"))
    assert top == pytest.approx(1.0e-15, rel=1e-3)
    assert bottom == pytest.approx(2.967e-15, rel=1e-3)


def test_plate_loads_must_agree(tmp_path):
    unit = "XU{} top bottom sky130_fd_pr__cap_mim_m3_1 W=5.83 L=5.83 MF=1 m=1\n"
    text = (".subckt array_a top bottom vss\n" + unit.format(1) + unit.format(2)
            + "Ctop top vss 2.00f\nCbottom bottom vss 6.00f\n.ends array_a\n"
            + ".subckt array_b top bottom vss\n" + unit.format(1)
            + "Ctop top vss 1.00f\nCbottom bottom vss 4.00f\n.ends array_b\n")
    path = tmp_path / "arrays.spice"
    path.write_text(text)
    with pytest.raises(mb.MeasureError, match="different plate loads"):
        mb.plate_loads(path)
    with pytest.raises(mb.MeasureError, match="no unit arrays"):
        mb.plate_loads(tmp_path / "none.spice")


def test_plate_fringe_of_the_project_arrays():
    fringe = mb.plate_fringe(mb.os.path.join(mb.bench.ROOT, "spice", "arrays.spice"))
    assert fringe == pytest.approx(4.0e-15, rel=1e-3)


def test_plate_fringe_must_agree_and_exist(tmp_path):
    unit = "XU{} top bottom sky130_fd_pr__cap_mim_m3_1 W=5.83 L=5.83 MF=1 m=1\n"
    two = ".subckt array_a top bottom vss\n" + unit.format(1) + unit.format(2) + "Cfringe top bottom 8.00f\n.ends\n"
    one = ".subckt array_b top bottom vss\n" + unit.format(1) + "Cfringe top bottom {}f\n.ends\n"
    path = tmp_path / "arrays.spice"
    path.write_text(two + one.format("4.00"))
    assert mb.plate_fringe(path) == pytest.approx(4.0e-15)
    path.write_text(one.format("4.00") + two.replace("8.00f", "4.00f"))
    with pytest.raises(mb.MeasureError, match="different fringes"):
        mb.plate_fringe(path)
    path.write_text(two + ".subckt array_b top bottom vss\n" + unit.format(1) + ".ends\n")
    with pytest.raises(mb.MeasureError, match="no fringe"):
        mb.plate_fringe(path)
    with pytest.raises(mb.MeasureError, match="no unit arrays"):
        mb.plate_fringe(tmp_path / "none.spice")


def test_deck_counts_put_ce_at_the_code():
    counts = dict(COUNTS, CE_fixed=88)
    values = mb.deck_counts(counts)
    assert values["n_ce"] == 104
    assert values["n_ca"] == 169 and values["n_cs2"] == 31 and values["n_ch2"] == 168
    assert mb.deck_counts(counts, code=3)["n_ce"] == 91


# ---- logs and options --------------------------------------------------------------------

def test_analysis_seconds():
    assert mb.analysis_seconds("Total analysis time (seconds) = 51.9\n", "amp_curve") == 51.9
    with pytest.raises(mb.MeasureError, match="no total analysis time"):
        mb.analysis_seconds("Total elapsed time (seconds) = 52\n", "amp_curve")
    with pytest.raises(mb.MeasureError, match="not a number"):
        mb.analysis_seconds("Total analysis time (seconds) = 5x\n", "amp_curve")


def test_with_rusage():
    deck = "title\n.control\nop\n.endc\n.end\n"
    assert mb.with_rusage(deck, "a.sp") == "title\n.control\nop\nrusage\n.endc\n.end\n"
    assert mb.with_rusage("title\n.control\nrusage\n.endc\n", "a.sp").count("rusage") == 1
    with pytest.raises(mb.MeasureError, match="no single .endc"):
        mb.with_rusage("title\nR1 a 0 1\n.end\n", "a.sp")


def test_ring_cycles(monkeypatch):
    monkeypatch.delenv(mb.CYCLES_VARIABLE, raising=False)
    assert mb.ring_cycles() == 30
    monkeypatch.setenv(mb.CYCLES_VARIABLE, "20")
    assert mb.ring_cycles() == 20
    for text in ("abc", "0", "201"):
        monkeypatch.setenv(mb.CYCLES_VARIABLE, text)
        with pytest.raises(mb.MeasureError):
            mb.ring_cycles()


# ---- whole bench with a stand-in model ------------------------------------------------------

class StandInModel:
    """Records what the bench builds and answers with fixed figures."""

    def __init__(self):
        self.built = []
        self.noise_given = None

    def unit_counts(self, *paths):
        return dict(COUNTS, CE_fixed=88, trim_units=31)

    def AmplifierParameters(self, **fields):
        return fields

    def ClockParameters(self, **fields):
        return fields

    def Parameters(self, **fields):
        return fields

    def Model(self, parameters):
        self.built.append(parameters)
        stand_in = self

        class Built:
            def pole(self):
                return 505e3, 4.8

            def thd(self, amplitude_vpp, frequency):
                assert amplitude_vpp == 0.4 and frequency == 505e3
                return {"v1_dbc": -61.0, "v2_dbc": -55.5, "worst_dbc": -55.5}

            def noise(self, variances):
                stand_in.noise_given = variances
                return {"total": 120e-6}

        return Built()


def test_model_bench_fills_the_model(tmp_path, monkeypatch, capsys):
    import sys
    import types

    import tresq
    stand_in = StandInModel()
    module = types.ModuleType("tresq.model")
    for name in ("unit_counts", "AmplifierParameters", "ClockParameters", "Parameters", "Model"):
        setattr(module, name, getattr(stand_in, name))
    monkeypatch.setitem(sys.modules, "tresq.model", module)
    monkeypatch.setattr(tresq, "model", module, raising=False)
    for name, value in (("SIGNOFF_TEMP", "27"), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_NETLIST", "ki_core.spice"),
                        ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(mb.CYCLES_VARIABLE, raising=False)

    ron = {"ron_sw_0p45": 22.0, "ron_swb_0p93": 131.0}
    curve = tmp_path / "amp_curve"
    curve.mkdir()
    write_curve(curve / "amp_curve.txt")
    ac = tmp_path / "amp_ac"
    ac.mkdir()
    write_ac(ac)
    noise = tmp_path / "ktc"
    noise.mkdir()
    records = {
        "clkgen": (tmp_path, log_text(CLOCK), 1.0),
        "sw_ron": (tmp_path, log_text(ron), 2.0),
        "amp_curve": (curve, log_text({"gain": 100.0, "offset_mv": -12.0}), 3.0),
        "amp_ac": (ac, log_text(AC_LOG), 4.0),
        "ktc": (noise, write_noise(noise, {("sw", "CJ"): 0.7, ("swb", "CJ"): 0.9}), 5.0),
        "ringdown": (tmp_path, "", 600.0),
    }
    parameters_given = {}

    def run_block(name, template, parameters=None, stop=None):
        parameters_given[name] = (parameters, stop)
        return records[name]

    monkeypatch.setattr(mb, "run_block", run_block)
    monkeypatch.setattr(mb, "write_parameters", lambda parameters, folder: parameters_given.update(written=parameters))
    monkeypatch.setattr(mb.bench, "analyse_ringdown",
                        lambda folder, text, selected, count: (types.SimpleNamespace(fp=500e3, q=5.1), 1.0, 1.0))
    mb.model_bench()
    printed = capsys.readouterr().out

    assert "fp_error_pct = 1.0000\n" in printed
    assert "thd_dbc = -55.50\n" in printed
    assert "model_fp_khz = 505.0000\n" in printed and "transistor_fp_khz = 500.0000\n" in printed
    assert "cpu_total_s = 615.00\n" in printed

    parameters = stand_in.built[0]
    nagaraj, ki = parameters["amplifiers"]
    assert nagaraj["pole2_hz"] == pytest.approx((330e6, 47e6), rel=5e-3)
    assert ki["pole2_hz"] == pytest.approx((54e6, 52e6), rel=5e-3)
    assert ki["gbw_hz"] == pytest.approx((61e6, 58e6), rel=5e-3)
    assert nagaraj["offset"] == pytest.approx(-0.012) and nagaraj["gain"] == 100.0
    assert parameters["ron"] == {"sw": 22.0, "swb": 131.0}
    assert parameters["clock"]["edges"]["p2"] == pytest.approx((50.0e-9, 96.6e-9))
    assert parameters["read_at"]["v1"] == pytest.approx(90.6e-9)
    assert parameters["units"]["CE_fixed"] == 88 and parameters["code"] == 16
    assert parameters["plate_load"] == pytest.approx(1.0e-15, rel=1e-3)
    assert parameters["bottom_load"] == pytest.approx(1.967e-15, rel=1e-3)

    kelvin = 300.15
    assert stand_in.noise_given["CJ"] == pytest.approx(0.9 * BOLTZMANN * kelvin / (32 * UNIT), rel=3e-3)
    assert set(stand_in.noise_given) == set(mb.CAPACITORS)
    assert parameters_given["amp_ac"][0]["n_ce"] == 104
    assert parameters_given["ringdown"] == ({"code": 16, "select": 1, "samples": 30}, None)


def test_parameters_are_written_and_read_back(tmp_path):
    import json

    from tresq import model
    parameters = model.nominal()
    path = mb.write_parameters(parameters, str(tmp_path))
    data = json.loads(open(path).read())
    assert data["units"]["CB"] == parameters.units["CB"]
    assert data["amplifiers"][1]["gbw_hz"] == list(parameters.amplifiers[1].gbw_hz)
    assert data["clock"]["edges"]["p2d"] == list(parameters.clock.edges["p2d"])
