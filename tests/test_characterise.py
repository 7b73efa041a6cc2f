"""Link model built from block runs"""

import math

import numpy as np
import pytest

from lane import blocks, characterise, ngspice, run
from model import link

GAIN = 2.7
TRANSFER = (np.linspace(-0.5, 0.5, 101), 0.4 * np.tanh(GAIN * np.linspace(-0.5, 0.5, 101) / 0.4))


def bench_delay(preamp):
    """The preamp bench's pad to latch delay that a model preamp gives: its later crossing of a 200 mV step
    with 50 ps edges."""
    t = np.arange(0, 2e-9, 0.25e-12)
    ramp = np.clip((t - 0.5e-9) / 50e-12, 0, 1)
    late = []
    for difference in (-0.1 + 0.2 * ramp, 0.1 - 0.2 * ramp):
        rising = difference[-1] > 0
        output = preamp.respond(t, difference)
        late.append(run.edges(t, output, 0.0, rising)[0] - run.edges(t, difference, 0.0, rising)[0])
    return max(late)


# preamp

@pytest.mark.parametrize("delay_s", [5e-12, 30e-12])
def test_preamp_model_recovers_pole_and_delay(delay_s):
    tau_s = 60e-12
    known = link.Preamp(TRANSFER, tau_s, delay_s)
    figures = {"gain": GAIN, "bw_ghz": 1 / (2 * math.pi * tau_s) / 1e9, "pad_to_latch_ps": bench_delay(known) * 1e12}
    model = characterise.preamp_model(TRANSFER, figures)
    print(f"preamp: bench delay {figures['pad_to_latch_ps']:.1f} ps, model pole {model.tau_s * 1e12:.1f} ps "
          f"and delay {model.delay_s * 1e12:.2f} ps")
    assert model.tau_s == pytest.approx(tau_s)
    assert model.delay_s == pytest.approx(delay_s, abs=0.5e-12)


def test_preamp_model_refuses_a_transfer_that_never_crosses():
    flat = (TRANSFER[0], np.full(TRANSFER[0].size, 0.1))
    with pytest.raises(ValueError, match="cross"):
        characterise.preamp_model(flat, {"gain": GAIN, "bw_ghz": 2.5, "pad_to_latch_ps": 50.0})


def test_preamp_bench_needs_every_figure(monkeypatch):
    log = "gain = 2.7\nbw_ghz = 2.5\nsupply_ua = 216\n"
    monkeypatch.setattr(ngspice, "run", lambda *arguments, **options: log)
    with pytest.raises(ngspice.SimulationFailed, match="pad_to_latch_ps"):
        blocks.preamp_bench(None)
    log += "pad_to_latch_ps = 50.0\n"
    assert blocks.preamp_bench(None)["pad_to_latch_ps"] == 50.0


# slicer

def slicer_runs(preamp, slicer):
    """The crossing lead and narrowest pulse that a model slicer decides, as the slicer runs find them."""
    lead = characterise.bisect(
        lambda lead: characterise.model_decision(preamp, characterise.slicer_step(lead), slicer.aperture_s,
                                                 slicer.instant_s) > 0, -200e-12, 300e-12)
    width = characterise.bisect(
        lambda width: characterise.model_decision(preamp, characterise.slicer_pulse(lead, width), slicer.aperture_s,
                                                  slicer.instant_s) > 0, 5e-12, 400e-12)
    return {"crossing_lead_s": lead, "narrowest_pulse_s": width}


@pytest.mark.parametrize("instant_s, aperture_s", [(-35e-12, 140e-12), (10e-12, 60e-12)])
def test_slicer_model_recovers_instant_and_aperture(instant_s, aperture_s):
    preamp = link.Preamp(TRANSFER, 60e-12, 5e-12)
    timing = slicer_runs(preamp, characterise.readpath.Slicer(0.0, aperture_s, instant_s))
    found = characterise.slicer_model(preamp, timing)
    print(f"slicer: lead {timing['crossing_lead_s'] * 1e12:.1f} ps, pulse {timing['narrowest_pulse_s'] * 1e12:.1f} ps "
          f"give instant {found.instant_s * 1e12:.1f} ps and aperture {found.aperture_s * 1e12:.1f} ps")
    assert found.instant_s == pytest.approx(instant_s, abs=1e-12)
    assert found.aperture_s == pytest.approx(aperture_s, abs=2e-12)


def test_slicer_model_without_aperture():
    # a pulse the pole alone already averages away needs no aperture
    preamp = link.Preamp(TRANSFER, 60e-12, 5e-12)
    found = characterise.slicer_model(preamp, {"crossing_lead_s": 80e-12, "narrowest_pulse_s": 20e-12})
    assert found.aperture_s == 0.0


def test_decision_boundary_both_orders_and_garbled():
    settings = np.array([10.0, 20.0, 30.0, 40.0])
    assert blocks.decision_boundary(settings, np.array([-1.0, -1.0, 1.0, 1.0])) == 25.0
    assert blocks.decision_boundary(settings, np.array([-1.0, 1.0, 1.0, 1.0])) == 15.0
    for held in ([1.0, -1.0, -1.0, -1.0], [-1.0, 1.0, -1.0, 1.0], [-1.0] * 4, [1.0] * 4):
        with pytest.raises(ngspice.SimulationFailed, match="do not change once"):
            blocks.decision_boundary(settings, np.array(held))


def test_decision_boundary_at_a_copy_still_resolving():
    settings = np.array([10.0, 20.0, 30.0, 40.0])
    assert blocks.decision_boundary(settings, np.array([-1.0, 0.05, 1.0, 1.0])) == 20.0
    assert blocks.decision_boundary(settings, np.array([-1.0, -1.0, -0.03, 1.0])) == 30.0
    for held in ([0.05, -1.0, 1.0, 1.0], [-1.0, 1.0, 0.05, 1.0], [-1.0, 0.05, -1.0, 1.0], [-1.0, 0.05, 0.02, 1.0],
                 [-1.0, -1.0, 1.0, 0.05]):
        with pytest.raises(ngspice.SimulationFailed, match="do not change once"):
            blocks.decision_boundary(settings, np.array(held))


def test_bisect_refuses_a_range_without_a_change():
    with pytest.raises(ValueError, match="search range"):
        characterise.bisect(lambda value: value > 5, 6, 10)
    assert characterise.bisect(lambda value: value > 5, 0, 10) == pytest.approx(5)


# DRAM end

def test_dram_edge_from_its_subcircuit():
    assert characterise.dram_edge_tau_s() == pytest.approx(23.5e-12)
    assert characterise.DRAM_DATA_EDGE_S == 20e-12


# block decks read back

def corner(folder):
    return ngspice.Corner("tt", 1.2, 1.2, 27.0, folder / "header.spice", folder / "cells.spice", folder)


def test_pad_levels_read_three_states(monkeypatch, tmp_path):
    decks_seen = []

    def run(corner, name, text, *arguments, **options):
        decks_seen.append(text)
        return "v(pad0) = 0.48\nv(pad1) = 0.87\nv(pad2) = 1.2\n"

    monkeypatch.setattr(ngspice, "run", run)
    assert blocks.pad_levels(corner(tmp_path), blocks.decks.Codes(1.2, 37, 34, 1)) == (0.48, 0.87, 1.2)

    # check the DRAM's mid state drives data high and upper low
    deck = decks_seen[0].splitlines()
    assert "vdata1 data1 0 {vddq*1}" in deck and "vupper1 upper1 0 {vddq*0}" in deck
    assert "vdata0 data0 0 {vddq*0}" in deck and "vupper2 upper2 0 {vddq*1}" in deck


@pytest.mark.parametrize("log, named", [
    ("v(pad0) = 4.8e-01\nv(pad2) = 1.2\n", "v\\(pad1\\)"),
    ("v(pad0) = 0.48\nv(pad1) = 0.87\n", "v\\(pad2\\)"),
    ("v(pad0) = 1.2\nv(pad1) = 0.87\nv(pad2) = 0.48\n", "do not rise"),
    ("v(pad0) = 0.48\nv(pad1) = 1.21\nv(pad2) = 1.2\n", "do not rise"),
    ("v(pad0) = 0.48\nv(pad1) = 0.4\nv(pad2) = 1.2\n", "do not rise"),
    ("v(pad0) = 0.48\nv(pad1) = nan\nv(pad2) = 1.2\n", "v\\(pad1\\)"),
])
def test_pad_levels_refuse_a_missing_or_misplaced_level(monkeypatch, tmp_path, log, named):
    monkeypatch.setattr(ngspice, "run", lambda *arguments, **options: log)
    with pytest.raises(ngspice.SimulationFailed, match=named):
        blocks.pad_levels(corner(tmp_path), blocks.decks.Codes(1.2, 37, 34, 1))


def test_slicer_decisions_refuse_outputs_not_held(monkeypatch, tmp_path):
    pads = [[(0.0, -0.1), (1e-9, 0.1)]] * 3
    for log, named in (("edge = 4.2e-10\nheld0 = 0.9\nheld1 = 0.05\nheld2 = -0.02\n", "not held"),
                       ("edge = 4.2e-10\nheld0 = 0.9\nheld1 = 0.9\n", "held2")):
        monkeypatch.setattr(ngspice, "run", lambda *arguments, **options: log)
        with pytest.raises(ngspice.SimulationFailed, match=named):
            blocks.slicer_decisions(corner(tmp_path), "slicer_step", pads)

    # one copy still resolving is kept for the boundary
    monkeypatch.setattr(ngspice, "run",
                        lambda *arguments, **options: "edge = 4.2e-10\nheld0 = -0.9\nheld1 = 0.05\nheld2 = 0.9\n")
    edge, held = blocks.slicer_decisions(corner(tmp_path), "slicer_step", pads)
    assert edge == 4.2e-10 and held.tolist() == [-0.9, 0.05, 0.9]
    assert blocks.decisions_text(held) == "[0, ?, 1]"


def slow_front_end(lead_s, width_s):
    """Slicer decisions of a front end that decides steps crossing more than lead_s and pulses wider than
    width_s before the closing edge."""
    def decide(corner, name, pads):
        edge = blocks.SLICER_EDGE_GUESS_S
        if name == "slicer_step":
            leads = [edge - (pad[1][0] + blocks.SLICER_RAMP_S / 2) for pad in pads]
            held = [0.9 if lead > lead_s else -0.9 for lead in leads]
        else:
            widths = [pad[4][0] - pad[1][0] - 20e-12 for pad in pads]
            held = [0.9 if width > width_s else -0.9 for width in widths]
        return edge, np.array(held)
    return decide


@pytest.mark.parametrize("lead_s, width_s", [(91e-12, 90e-12), (261e-12, 310e-12), (300e-12, 430e-12)])
def test_slicer_timing_reaches_slow_front_ends(monkeypatch, lead_s, width_s):
    monkeypatch.setattr(blocks, "slicer_decisions", slow_front_end(lead_s, width_s))
    timing = blocks.slicer_timing(None, lead_s + 15e-12)
    print(f"lead {timing['crossing_lead_s'] * 1e12:.1f} ps, narrowest pulse {timing['narrowest_pulse_s'] * 1e12:.1f} ps")
    assert abs(timing["crossing_lead_s"] - lead_s) < 1e-12
    assert abs(timing["narrowest_pulse_s"] - width_s) < 1e-12


def test_slicer_timing_fails_where_no_pulse_of_a_ui_decides(monkeypatch):
    monkeypatch.setattr(blocks, "slicer_decisions", slow_front_end(200e-12, 600e-12))
    with pytest.raises(ngspice.SimulationFailed, match="do not change once"):
        blocks.slicer_timing(None, 210e-12)


def write_port_tables(folder, value, low_name="channel_low_{}.txt", ac_name="channel_ac_{}.txt"):
    """The tables of each run driven at one port, with v(p_{port}) = value(driven, port)."""
    ports = blocks.channel.PORTS
    header = "frequency " + " ".join(f"v(p_{port}) v(p_{port})" for port in ports)
    for driven, name in enumerate(ports):
        for file, frequencies in ((low_name, np.logspace(6, np.log10(blocks.CHANNEL_SPACING_HZ), 18)),
                                  (ac_name, blocks.CHANNEL_SPACING_HZ * np.arange(501))):
            rows = [" ".join([f"{frequency:.6g}"] + [f"{value(driven, port).real:.6g} {value(driven, port).imag:.6g}"
                                                     for port in range(6)]) for frequency in frequencies]
            (folder / file.format(name)).write_text(header + "\n" + "\n".join(rows) + "\n")


def test_channel_network_refuses_missing_output(monkeypatch, tmp_path):
    print("channel: no tables written", flush=True)
    monkeypatch.setattr(ngspice, "run", lambda *arguments, **options: "")
    codes = blocks.decks.Codes(1.2, 37, 34, 1)
    with pytest.raises(ngspice.SimulationFailed, match="channel_low_pad.txt: no output"):
        blocks.channel_network(corner(tmp_path), codes)


def test_channel_network_refuses_a_missing_port(monkeypatch, tmp_path):
    print("channel: the run driven at b_far wrote nothing", flush=True)

    def fake_run(*arguments, **options):
        write_port_tables(tmp_path, lambda driven, port: 0.1 + 0j)
        (tmp_path / "channel_ac_b_far.txt").unlink()
        return ""

    monkeypatch.setattr(ngspice, "run", fake_run)
    with pytest.raises(ngspice.SimulationFailed, match="channel_ac_b_far.txt: no output"):
        blocks.channel_network(corner(tmp_path), blocks.decks.Codes(1.2, 37, 34, 1))


def test_channel_network_drives_one_port_a_run(monkeypatch, tmp_path):
    print("channel: each port's run read as its own column of S", flush=True)
    decks = []

    # v(p_{port}) = 0.01 (6 driven + port) + 0.001j, so S[port, driven] = 2 v - [port == driven]
    def fake_run(corner, name, body, parents=()):
        decks.append(body)
        write_port_tables(tmp_path, lambda driven, port: 0.01 * (6 * driven + port) + 0.001j)
        return ""

    monkeypatch.setattr(ngspice, "run", fake_run)
    network = blocks.channel_network(corner(tmp_path), blocks.decks.Codes(1.2, 37, 34, 1))
    assert network.f[0] == 0 and network.f[1] == pytest.approx(1e6) and np.all(np.diff(network.f) > 0)
    assert network.f.size == 1 + 17 + 500
    assert network.s[5, 1, 1] == pytest.approx(2 * (0.01 * (6 * 1 + 1) + 0.001j) - 1)
    assert network.s[5, 4, 1] == pytest.approx(2 * (0.01 * (6 * 1 + 4) + 0.001j))
    assert network.s[5, 1, 4] == pytest.approx(2 * (0.01 * (6 * 4 + 1) + 0.001j))

    # every port starts undriven, and each run drives exactly the port its tables are named after
    body = decks[0].splitlines()
    assert all(line.endswith(" ac 0") for line in body if line.startswith("vport_"))
    driven = set()
    for line in body:
        if line.startswith("alter @vport_"):
            port, level = line[len("alter @vport_"):].split("[acmag] = ")
            driven = driven | {port} if level == "1" else driven - {port}
        if line.startswith("wrdata channel_"):
            assert driven == {line.split()[1].split(".")[0].split("_", 2)[2]}


def test_channel_network_refuses_mismatched_sweeps(monkeypatch, tmp_path):
    print("channel: one run swept other frequencies", flush=True)

    def fake_run(*arguments, **options):
        write_port_tables(tmp_path, lambda driven, port: 0.1 + 0j)
        path = tmp_path / "channel_ac_dram.txt"
        lines = path.read_text().splitlines()
        lines[3] = lines[3].replace("1e+08", "1.1e+08", 1)
        path.write_text("\n".join(lines) + "\n")
        return ""

    monkeypatch.setattr(ngspice, "run", fake_run)
    with pytest.raises(ngspice.SimulationFailed, match="different frequencies"):
        blocks.channel_network(corner(tmp_path), blocks.decks.Codes(1.2, 37, 34, 1))


def test_preamp_transfers_on_one_grid(monkeypatch):
    # each threshold's sweep on its own grid, read back on the nominal one
    def transfer(corner, reference_v):
        difference = np.linspace(-0.5, 0.5, 51) + 0.001
        return difference, reference_v * difference

    monkeypatch.setattr(blocks, "preamp_transfer", transfer)
    dac_v = 0.4 + 0.006 * np.arange(128)
    grid = np.linspace(-0.4, 0.4, 9)
    references, outputs = characterise.preamp_transfers(None, dac_v, grid)
    assert references.tolist() == pytest.approx(dac_v[list(characterise.TRANSFER_CODES)].tolist())
    assert np.asarray(outputs)[2].tolist() == pytest.approx((references[2] * grid).tolist())


def test_slicer_copy_is_the_slicer_bench_fixture():
    deck = blocks.SLICER_BENCH.read_text().splitlines()
    copy = blocks.slicer_copy()
    for name in ("xpre ", "xbuf ", "xslc ", "xconv ", "cflop ", "xslc1 ", "xslc2 ", "xslc3 ", "xflop_np ", "rpad "):
        assert [line for line in copy if line.startswith(name)] == [line for line in deck if line.startswith(name)]
    assert not any(line.lower().startswith(("vdck", "vpad")) for line in copy)


def test_slicer_copy_refuses_a_deck_without_its_fixture(monkeypatch, tmp_path):
    deck = tmp_path / "slicer.sp"
    deck.write_text("Slicer\nxslc pre_p pre_n rck rckb outp outn vdd 0 slicer\n")
    monkeypatch.setattr(blocks, "SLICER_BENCH", deck)
    with pytest.raises(ValueError, match="fixture"):
        blocks.slicer_copy()


# preamp pole fit on the read levels' step

def step_case(tau_s, delay_s):
    transfer = (np.linspace(-0.5, 0.5, 101), 2.0 * np.tanh(3.0 * np.linspace(-0.5, 0.5, 101)) / 3.0)
    t = np.arange(0.0, 7e-9, 0.5e-12)
    pad = 0.5 + 0.7 * (np.clip((t - 1e-9) / 50e-12, 0, 1) - np.clip((t - 4e-9) / 50e-12, 0, 1))
    output = link.Preamp(transfer, tau_s, delay_s).respond(t, pad - 0.85)
    return transfer, t, pad, output


@pytest.mark.parametrize("tau_s, delay_s", [(40e-12, 10e-12), (120e-12, -20e-12)])
def test_pole_fit_recovers_a_known_pole_and_delay(tau_s, delay_s):
    transfer, t, pad, output = step_case(tau_s, delay_s)
    found_tau, found_delay, error_v = characterise.fit_pole(transfer, t, pad, output, 0.85)
    print(f"pole fit: {found_tau * 1e12:.2f} ps and {found_delay * 1e12:.2f} ps against {tau_s * 1e12:.0f} and "
          f"{delay_s * 1e12:.0f} ps, rms error {error_v * 1e3:.3f} mV")
    assert found_tau == pytest.approx(tau_s, abs=0.5e-12)
    assert found_delay == pytest.approx(delay_s, abs=0.5e-12)
    assert error_v < 1e-3


def test_pole_fit_fails_on_a_garbled_output():
    transfer, t, pad, output = step_case(60e-12, 0.0)
    output[100:200] = np.nan
    with pytest.raises(ValueError):
        characterise.fit_pole(transfer, t, pad, output, 0.85)
