"""Known-answer tests of the error and noise model, and of the readers that feed it."""

from pathlib import Path

import numpy as np
import pytest

from shelf_ladder import measure, model, model_bench, rawfile, topology

CASES = Path(__file__).parent / "cases"
W0 = 2 * np.pi * 4e6
G = 200e-6


def ideal_filter(otras=None, kappa=3.2):
    """The core's network with ideal pairs of conductance G and the Butterworth's integrating capacitors."""
    core = topology.schematic_core()
    taus = {"c1_y": 1 / (2 * W0), "l2_x": 1 / W0, "c3_y": 1 / (2 * W0)}
    capacitors = {}
    for name, tau in taus.items():
        site = core.otras[name]
        capacitors[tuple(sorted((site.out, site.minus)))] = tau * G
    otras = otras or {}
    return model.Filter({name: (site, otras.get(name, model.Otra())) for name, site in core.otras.items()},
                        [(site, model.Pair(G, kappa)) for site in core.pairs], capacitors)


def test_ideal_parts_give_the_butterworth():
    print("ideal OTRAs and pairs: 0, -3.010, -18.13, -28.63 dB at 0.01, 1, 2, 3 w0")
    gains = 20 * np.log10(np.abs(model.response(ideal_filter(), np.array([0.01, 1, 2, 3]) * 4e6)))
    assert gains == pytest.approx([0.0, -3.0103, -18.1291, -28.6332], abs=1e-3)
    assert model.corner_hz(ideal_filter()) == pytest.approx(4e6, rel=1e-6)


def test_common_current_alone_leaves_the_butterworth():
    print("kappa moves only the common current, which ideal OTRAs reject")
    for kappa in (1.0, 2.0, 5.0):
        assert model.corner_hz(ideal_filter(kappa=kappa)) == pytest.approx(4e6, rel=1e-6)


def test_single_pole_integrators_move_the_corner_by_one_plus_alpha():
    print("integrators whose OTRA is Z = 1 / (s Cp), Cp = alpha C: corner w0 / (1 + alpha)")
    alpha = 0.25
    taus = {"c1_y": 1 / (2 * W0), "l2_x": 1 / W0, "c3_y": 1 / (2 * W0)}
    otras = {name: model.Otra(cp=alpha * tau * G) for name, tau in taus.items()}
    assert model.corner_hz(ideal_filter(otras)) == pytest.approx(4e6 / (1 + alpha), rel=1e-6)


def test_finite_transresistance_of_a_summer_scales_its_gain():
    print("a summer with Rm0 = 10 / G passes b = (y - a2) / (1 + 1 / (G Rm0)) at DC")
    otras = {"c3_b1": model.Otra(rm0=10 / G)}
    circuit = ideal_filter(otras)
    network = model.Network(circuit, 2j * np.pi * 1.0)
    solution = network.solve(network.source_vector())
    y3 = solution[network.index["y3"]]
    b22 = solution[network.index["b22"]]
    b13 = solution[network.index["b13"]]
    assert b13 == pytest.approx((y3 - b22) / 1.1, rel=1e-6)


def feedback_resistor(conductances):
    """One ideal OTRA whose feedback is pairs of the given conductances from out to n, kappa 1."""
    otra = model.OtraSite("t", "p", "n", "out")
    pairs = [(model.PairSite(f"fb{index}", "out", "n", "p"), model.Pair(g, 1.0))
             for index, g in enumerate(conductances)]
    return model.Filter({"t": (otra, model.Otra())}, pairs, {}, output="out", temperature_c=27.0)


def test_resistor_noise_is_4ktr():
    print("a transresistance of R from a resistor R: 4 k T R at the output, and R / 2 for two in parallel")
    kt4 = 4 * model.K_BOLTZMANN * 300.15
    for conductances, resistance in (([1e-3], 1e3), ([1e-3, 1e-3], 500.0)):
        shares = model.output_noise(feedback_resistor(conductances), [1e6])
        total = sum(power[0] for power in shares.values())
        assert total == pytest.approx(kt4 * resistance, rel=1e-9)


def test_harmonic_of_a_square_law():
    print("c v^2 driven by A cos x gives c A^2 / 2 at the second harmonic")
    assert model.harmonic_currents((0.0, 2.0), 0.1, 0.0, 2) == pytest.approx(0.01)
    assert model.harmonic_currents((0.0, 0.0, 4.0), 0.1, 0.0, 3) == pytest.approx(0.001)
    assert model.harmonic_currents((0.0, 2.0), 0.1, 0.0, 3) == 0


def test_linear_pairs_give_no_distortion():
    assert model.thd_dbc(ideal_filter(), 0.15) == -np.inf


def test_measured_three_port_reproduces_its_equations():
    print("a three-port tabulated from an Otra gives that Otra's response")
    otra = model.Otra(rm0=5e7, cp=0.5e-12, pole_hz=80e6, mismatch=-0.004, mismatch_lead=1.5e-9,
                      rin=900.0, lin=0.5e-6, rout=2e4, rout_hf=400.0)
    frequency = np.geomspace(1e3, 1e9, 400)
    matrices, commons = [], []
    for f in frequency:
        y, ratio, inputs, zoo, zpo, zno, follow = otra.ports(2j * np.pi * f)
        z = np.zeros((3, 3), dtype=complex)
        z[:2, :2] = inputs
        z[2, 0], z[2, 1], z[2, 2] = 1 / y, -ratio / y, zoo
        matrices.append(z)
        commons.append(follow)
    measured = model.MeasuredOtra(frequency=tuple(frequency), matrix=tuple(matrices), common=tuple(commons))
    names = ("c1_y", "l2_x", "c1_b2")
    fitted = ideal_filter({name: otra for name in names})
    tabulated = ideal_filter({name: measured for name in names})
    points = np.array([1e5, 1e6, 4e6, 12e6])
    assert np.abs(model.response(tabulated, points)) == pytest.approx(np.abs(model.response(fitted, points)),
                                                                      rel=2e-3)


def test_transresistance_fit_recovers_its_parameters():
    frequency = np.geomspace(1e3, 1e9, 121)
    otra = model.Otra(rm0=2e7, cp=0.8e-12, pole_hz=60e6)
    transresistance = 1 / otra.admittance(2j * np.pi * frequency)
    rm0, cp, pole_hz, error = model_bench.fit_transresistance(frequency, transresistance)
    assert rm0 == pytest.approx(2e7, rel=1e-3)
    assert cp == pytest.approx(0.8e-12, rel=1e-2)
    assert pole_hz == pytest.approx(60e6, rel=2e-2)


def test_garbled_block_result_fails():
    print("a block run whose raw file is garbled or missing fails with its reason")

    class Run:
        folder = CASES

        def run(self, *args, **kwargs):
            return ""

        def raw(self, filename, plot=""):
            return rawfile.read_plot(CASES / filename, plot)

    # no gates.raw in the cases: the run wrote nothing
    with pytest.raises(rawfile.RawFileError):
        model_bench.gate_voltages(Run(), 18)

    class GarbledRun(Run):
        def raw(self, filename, plot=""):
            return rawfile.read_plot(CASES / "garbled_gates.raw", plot)

    with pytest.raises(rawfile.RawFileError):
        model_bench.gate_voltages(GarbledRun(), 18)


def test_noise_that_does_not_split_fails():
    frequency = np.array([1e4, 1e6])
    # more noise with the smaller load conductance: no voltage and current split fits it
    with pytest.raises(measure.MeasurementError):
        model_bench.noise_split(frequency, np.array([1e-12, 1e-12]), np.array([3e-12, 3e-12]), 2e-3, 1e-3)


def test_extracted_core_without_signal_capacitance_fails():
    text = ".subckt wave_core vin y3 ga gb vcm ib0 ib1 ib2 ib3 ib4 ib5 ib6 vdd vss\nCw0 y3 vss 1f\n.ends wave_core\n"
    with pytest.raises(topology.TopologyError, match="no capacitance"):
        topology.extracted_core(text)


def test_the_core_has_seven_otras_and_its_pairs():
    core = topology.schematic_core()
    assert sorted(core.otras) == ["c1_b2", "c1_y", "c3_b1", "c3_y", "l2_b1", "l2_b2", "l2_x"]
    assert len(core.pairs) == 26
    assert core.otras["l2_x"].out == "x2"
    assert core.otras["c1_y"].minus == "xc1_ny"
