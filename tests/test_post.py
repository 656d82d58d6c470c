# =============================================================================
# test_post.py            Bench figures from records with known answers
# =============================================================================

import math

import numpy as np
import pytest

from blovey import post
from rawfiles import write

STEP = 1e-12


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, number = line.partition(" = ")
        values.setdefault(name, []).append(float(number))
    return values


# -----------------------------------------------------------------------------
# Conversion
# -----------------------------------------------------------------------------

def conversion_record(folder, if_amplitude=0.05, current=-5e-3, drift_p=0.0, drift_n=0.0, sign=1, if_offset=0.0):
    time = post.WINDOW_START - post.WINDOW_LEAD + np.arange(0, 80001) * STEP
    rf = 0.01 * np.sin(2 * math.pi * post.RF_HZ * time)
    output = sign * if_amplitude * np.sin(2 * math.pi * (post.IF_HZ + if_offset) * time + 0.4) \
        + 0.001 * np.sin(2 * math.pi * post.LO_HZ * time)
    ramp = (time - post.WINDOW_START) / 40e-9
    write(folder / "conversion.raw", "Transient Analysis (linearized)", {
        "time": time, "v(rfp)": 0.5 * rf, "v(rfn)": -0.5 * rf,
        "v(ifp)": 0.6 + output / 2, "v(ifn)": 0.6 - output / 2,
        "i(vdd)": np.full_like(time, current),
        "v(xdut.lo_p)": 0.8 + drift_p * ramp + 0.5 * np.sin(2 * math.pi * post.LO_HZ * time),
        "v(xdut.lo_n)": 0.8 + drift_n * ramp - 0.5 * np.sin(2 * math.pi * post.LO_HZ * time),
        "v(xdut.cm)": np.full_like(time, 0.5), "v(xdut.xcore.xload.tail)": np.full_like(time, 0.9),
        "v(xdut.xcore.xload.centre)": np.full_like(time, 0.75)})


def test_conversion_known_gain(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    conversion_record(tmp_path)
    assert post.main(["conversion", "--dir", str(tmp_path)]) == 0
    values = figures(capsys)
    assert values["cg_db"][0] == pytest.approx(20 * math.log10(5), abs=1e-3)
    assert values["power_mw"][0] == pytest.approx(6.0, rel=1e-6)
    assert values["lo_leak_mv"][0] == pytest.approx(1.0, rel=1e-3)
    assert values["out_cm_v"][0] == pytest.approx(0.6, abs=1e-6)
    assert values["cmfb_tail_headroom_v"][0] == pytest.approx(0.3, abs=1e-9)
    assert values["centre_headroom_v"][0] == pytest.approx(0.45, abs=1e-9)
    assert values["gate_peak_v"][0] == pytest.approx(1.3, abs=1e-4)


def test_conversion_refuses_an_if_tone_off_its_frequency(tmp_path, monkeypatch):
    # an LO 1 ppm fast puts the IF tone 5.5 kHz low
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    conversion_record(tmp_path, if_offset=-5.5e3)
    assert post.main(["conversion", "--dir", str(tmp_path)]) == 1


def test_conversion_gain_ignores_output_sign(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    conversion_record(tmp_path, sign=-1)
    post.main(["conversion", "--dir", str(tmp_path)])
    assert figures(capsys)["cg_db"][0] == pytest.approx(20 * math.log10(5), abs=1e-3)


def test_conversion_swapped_supply_sign_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    conversion_record(tmp_path, current=5e-3)
    assert post.main(["conversion", "--dir", str(tmp_path)]) == 1


def test_gate_drift_worst_in_both_orders(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    results = []
    for drift_p, drift_n in ((0.02, 0.005), (0.005, 0.02)):
        conversion_record(tmp_path, drift_p=drift_p, drift_n=drift_n)
        post.main(["conversion", "--dir", str(tmp_path)])
        results.append(figures(capsys)["gate_drift_mv"][0])
    assert results[0] == pytest.approx(results[1], rel=1e-6)
    assert results[0] == pytest.approx(0.02 * 0.9 * 1e3, rel=1e-3)


def test_conversion_without_vdd_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    conversion_record(tmp_path)
    assert post.main(["conversion", "--dir", str(tmp_path)]) == 1


def test_missing_record_fails(tmp_path):
    assert post.main(["offset", "--dir", str(tmp_path)]) == 1


def test_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    conversion_record(tmp_path)
    path = tmp_path / "conversion.raw"
    path.write_bytes(path.read_bytes()[:5000])
    assert post.main(["conversion", "--dir", str(tmp_path)]) == 1


# -----------------------------------------------------------------------------
# AC and stability
# -----------------------------------------------------------------------------

FREQUENCY = np.logspace(6, 10, 161)


def test_ac_known_pole_and_impedance(tmp_path, capsys):
    transimpedance = 2500 / (1 + 1j * FREQUENCY / 200e6)
    current = np.full_like(FREQUENCY, 0.5, dtype=complex)
    write(tmp_path / "ac.raw", "AC Analysis", {
        "frequency": FREQUENCY, "v(ifp)": transimpedance / 2, "v(ifn)": -transimpedance / 2,
        "v(cxp)": 0.5 * 20 * (1 + 1j * FREQUENCY / 100e6), "v(cxn)": -0.5 * 30 * np.ones_like(FREQUENCY),
        "i(vxp)": current, "i(vxn)": -current}, complex_values=True)
    assert post.main(["ac", "--dir", str(tmp_path)]) == 0
    values = figures(capsys)
    assert values["if_bw_mhz"][0] == pytest.approx(200, rel=1e-2)
    assert values["zt_kohm"][0] == pytest.approx(2.5 / abs(1 + 0.125j), rel=1e-3)
    assert values["zx_ohm"] == [pytest.approx(20 * abs(1 + 0.25j), rel=1e-3), pytest.approx(30, rel=1e-3)]


def write_loop(folder, loop, driver, probe, gain):
    # driver of gain A behind 100 ohm into a 10 kohm sense input
    load, drive = 1e-4, (1 + gain) / 100
    write(folder / f"stability_{loop}_v.raw", "AC Analysis",
          {"frequency": FREQUENCY, driver: -(gain / 100 + load) / (drive + load)}, complex_values=True)
    write(folder / f"stability_{loop}_i.raw", "AC Analysis",
          {"frequency": FREQUENCY, probe: -load / (drive + load)}, complex_values=True)


def two_pole(second):
    return 100 / ((1 + 1j * FREQUENCY / 1e6) * (1 + 1j * FREQUENCY / second))


def test_stability_margins_in_order(tmp_path, capsys):
    write_loop(tmp_path, "ccii_p", "v(cxp)", "i(vprp)", two_pole(200e6))
    write_loop(tmp_path, "ccii_n", "v(cxn)", "i(vprn)", two_pole(60e6))
    write_loop(tmp_path, "cmfb_diff", "v(cmd)", "i(vpcm)", two_pole(400e6))
    write_loop(tmp_path, "cmfb_ground", "v(cmd)", "i(vpcm)", two_pole(30e6))
    assert post.main(["stability", "--dir", str(tmp_path)]) == 0
    values = figures(capsys)
    ccii, cmfb = values["pm_ccii_deg"], values["pm_cmfb_deg"]
    assert ccii[0] > 60 and 25 < ccii[1] < 45
    assert cmfb[0] > ccii[0] and cmfb[1] < ccii[1]


def test_stability_missing_run_fails(tmp_path):
    write_loop(tmp_path, "ccii_p", "v(cxp)", "i(vprp)", two_pole(200e6))
    assert post.main(["stability", "--dir", str(tmp_path)]) == 1


# -----------------------------------------------------------------------------
# Startup
# -----------------------------------------------------------------------------

def startup_record(folder, tau_p, tau_n, shift=0.06, gate_tau=0.0, drop=None, wake_tau=None):
    """Supply ramp, LO start, power-down and wake-up; each node wakes with its wake_tau (5 ns else)."""
    time = np.arange(0, round(post.RUN_END / 1e-12) + 1) * 1e-12
    after = np.maximum(time - post.LO_START, 0)
    ripple = 0.02 * np.sin(2 * math.pi * post.LO_HZ * time) * (time > post.LO_START)
    ramp = np.minimum(time / post.RAMP_END, 1)
    idle = np.exp(-np.maximum(time - post.RAMP_END, 0) / 10e-9)
    x_p = 0.25 * ramp + 0.05 * idle * (time > post.RAMP_END) + shift * (1 - np.exp(-after / tau_p)) + ripple
    x_n = 0.25 * ramp + 0.05 * idle * (time > post.RAMP_END) + shift * (1 - np.exp(-after / tau_n)) + ripple
    vectors = {
        "v(ifp)": 0.6 * ramp, "v(ifn)": 0.6 * ramp, "v(xdut.x_p)": x_p, "v(xdut.x_n)": x_n,
        "v(xdut.lo_p)": 0.8 * ramp, "v(xdut.lo_n)": 0.8 * ramp + 0.3 * (time > post.LO_START),
        "i(vdd)": -1e-3 * ramp, "v(xdut.xcore.xcp.pg)": 0.7 * ramp,
        "v(xdut.xcore.xcn.pg)": 0.7 * ramp - 0.05 * np.exp(-np.maximum(time - post.RAMP_END, 0) / gate_tau)
        * (time > post.RAMP_END) if gate_tau else 0.7 * ramp,
        "v(xdut.xcore.y)": 0.25 * ramp, "v(xdut.xcore.nbias)": 0.5 * ramp, "v(xdut.pbias)": 0.7 * ramp,
        "v(xdut.xlo.gate_bias)": 0.6 * ramp}

    # en low: every node at 0 and 0.5 uA from the supply; en high: back to the running value
    down = (time >= post.PD_START) & (time < post.WAKE)
    woken = time >= post.WAKE
    since = np.maximum(time - post.WAKE, 0)
    for name, values in vectors.items():
        if name == "i(vdd)":
            values[down] = -0.5e-6
            continue
        final = values[-1] - ripple[-1] if name in ("v(xdut.x_p)", "v(xdut.x_n)") else values[-1]
        tau = (wake_tau or {}).get(name, 5e-9)
        values[down] = 0.0
        values[woken] = final * (1 - np.exp(-since[woken] / tau)) + \
            (ripple[woken] if name in ("v(xdut.x_p)", "v(xdut.x_n)") else 0.0)
    vectors["v(xdut.lo_n)"][woken] = 1.2
    vectors = {"time": time, **vectors}
    vectors.pop(drop, None)
    write(folder / "startup.raw", "Transient Analysis", vectors)


def test_startup_worst_node_in_both_orders(tmp_path, capsys):
    results = []
    for tau_p, tau_n in ((20e-9, 5e-9), (5e-9, 20e-9)):
        startup_record(tmp_path, tau_p, tau_n)
        assert post.main(["startup", "--dir", str(tmp_path)]) == 0
        results.append(figures(capsys))
    expected = 20 * math.log(0.06 / 0.010)
    for values in results:
        assert values["lo_settle_ns"][0] == pytest.approx(expected, abs=0.5)
        assert values["idle_settle_ns"][0] == pytest.approx(10 * math.log(0.05 / 0.010), abs=0.5)
        assert values["gate_peak_v"][0] == pytest.approx(1.1, abs=1e-6)
        assert values["idle_ma"][0] == pytest.approx(1.0, rel=1e-6)
        assert values["end_drift_mv"][0] < 0.01


def test_startup_slow_floating_gate_is_seen(tmp_path, capsys):
    startup_record(tmp_path, 5e-9, 5e-9, gate_tau=40e-9)
    assert post.main(["startup", "--dir", str(tmp_path)]) == 0
    values = figures(capsys)
    assert values["idle_settle_ns"][0] == pytest.approx(40 * math.log(0.05 / 0.010), abs=0.5)
    assert values["settle_ns"][0] == pytest.approx(values["idle_settle_ns"][0], abs=1e-9)


def test_startup_without_floating_gate_fails(tmp_path):
    startup_record(tmp_path, 5e-9, 5e-9, drop="v(xdut.xcore.xcn.pg)")
    assert post.main(["startup", "--dir", str(tmp_path)]) == 1


def test_startup_slow_drift_is_seen(tmp_path, capsys):
    startup_record(tmp_path, 200e-9, 5e-9)
    assert post.main(["startup", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["end_drift_mv"][0] > 0.5


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def noise_record(folder, densities):
    vectors = {"frequency": np.array([25e6])}
    vectors.update({f"onoise_{name}": np.array([value]) for name, value in densities.items()})
    vectors["onoise_spectrum"] = np.array([1.0])
    write(folder / "noise.raw", "Noise Spectral Density Curves", vectors)


def test_noise_weights_load_and_z_copies(tmp_path, capsys):
    noise_record(tmp_path, {"rsrcp": 1.0, "rsrcn": 1.0, "n.xdut.xcp.xm2.nsg13_lv_pmos": 1.0,
                            "n.xdut.xcp.xm8.nsg13_lv_nmos": 1.0, "n.xdut.xload.xr1.nr1": 1.0})
    assert post.main(["noise", "--dir", str(tmp_path)]) == 0
    expected = 10 * math.log10((3 + 2 * (math.pi / 2) ** 2) / 2)
    assert figures(capsys)["nf_dsb_db"][0] == pytest.approx(expected, abs=1e-4)


def test_noise_without_source_fails(tmp_path):
    noise_record(tmp_path, {"n.xdut.xload.xr1.nr1": 1.0})
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1


def test_startup_wake_up_is_the_slowest_node(tmp_path, capsys):
    slow = {"v(xdut.xcore.xcn.pg)": 30e-9}
    startup_record(tmp_path, 5e-9, 5e-9, wake_tau=slow)
    assert post.main(["startup", "--dir", str(tmp_path)]) == 0
    values = figures(capsys)
    assert values["wake_ns"][0] == pytest.approx(30 * math.log(0.7 / 0.010), abs=0.5)
    assert values["pd_ua"][0] == pytest.approx(0.5, rel=1e-6)
    assert values["gate_peak_v"][0] == pytest.approx(1.1, abs=1e-6)
    assert values["gate_peak_pd_v"][0] == pytest.approx(1.2, abs=1e-6)


def test_startup_slow_wake_up_drift_is_seen(tmp_path, capsys):
    startup_record(tmp_path, 5e-9, 5e-9, wake_tau={"v(xdut.x_p)": 400e-9})
    assert post.main(["startup", "--dir", str(tmp_path)]) == 0
    values = figures(capsys)
    assert values["wake_end_drift_mv"][0] > 0.5
    assert values["end_drift_mv"][0] < 0.01
