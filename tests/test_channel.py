import subprocess

import numpy as np
import pytest

from medrx import channel

UI = 62.5e-12
EDGE = 15e-12
STEP = 0.5e-12
POINTS = 2 ** 14

DECK = """channel pulse against the fft of s21
.include channel.sp
vp sp 0 pwl(0 0 {edge} 1 {ui} 1 {tail} 0)
vn sn 0 pwl(0 0 {edge} -1 {ui} -1 {tail} 0)
rsp sp ip 50
rsn sn in 50
cip ip 0 200f
cin in 0 200f
xchannel ip in op on channel
cop op 0 200f
con on 0 200f
rop op 0 50
ron on 0 50
.control
set num_threads=1
tran 1p 3n 0 1p
wrdata pulse.txt v(op)-v(on)
.endc
.end
"""


def source_pulse(t):
    return np.interp(t, [0, EDGE, UI, UI + EDGE], [0, 1, 1, 0])


def fft_pulse(network_at):
    """Differential far-end pulse for +/-1 V open-circuit sources of 50 ohm, V = S21 e."""
    t = np.arange(POINTS) * STEP
    f = np.fft.rfftfreq(POINTS, STEP)
    f[0] = 1e3
    s21 = network_at(f).s[:, 1, 0]
    return t, np.fft.irfft(np.fft.rfft(source_pulse(t)) * s21, POINTS)


def test_loss_at_8ghz():
    loss = channel.insertion_loss_db([8e9])[0]
    assert abs(loss - 14.0) <= 0.3


def test_loss_grows_with_frequency_and_caps():
    f = [1e9, 4e9, 8e9, 16e9]
    loss = channel.insertion_loss_db(f)
    bare = channel.insertion_loss_db(f, end_caps=False)
    assert np.all(np.diff(loss) > 0)
    assert np.all(loss > bare)
    assert 0.2 < loss[2] - bare[2] < 1.0


def test_length_is_the_fit():
    assert channel.fit_length() == pytest.approx(channel.LENGTH, abs=1e-4)


def test_ladder_matches_model_to_30ghz():
    f = np.linspace(10e6, 30e9, 600)
    model = channel.odd_mode_network(f).s[:, 1, 0]
    ladder = channel.ladder_network(f).s[:, 1, 0]
    assert np.max(np.abs(ladder - model)) < 0.01


def test_netlist_ports_and_no_end_caps():
    text = channel.spice_netlist()
    assert ".subckt channel inp inn outp outn" in text.splitlines()
    assert text.rstrip().endswith(".ends channel")
    assert "200f" not in text


def test_spice_pulse_matches_fft(tmp_path):
    channel.spice_netlist(tmp_path / "channel.sp")
    (tmp_path / "pulse.sp").write_text(DECK.format(edge=EDGE, ui=UI, tail=UI + EDGE))
    run = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    data = np.loadtxt(tmp_path / "pulse.txt")
    t_spice, v_spice = data[:, 0], data[:, 1]

    t, v = fft_pulse(channel.odd_mode_network)
    peak = np.argmax(v)
    cursors = t[peak] + np.arange(-1, 6) * UI
    assert t[peak] + 6 * UI < t_spice[-1]
    assert v[peak] > 0.3

    expected = np.interp(cursors, t, v)
    simulated = np.interp(cursors, t_spice, v_spice)
    assert np.all(np.abs(simulated - expected) <= 0.02 * v[peak])
