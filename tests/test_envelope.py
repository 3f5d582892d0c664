import cmath
import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

import envelope

ROOT = pathlib.Path(__file__).resolve().parent.parent


def params(**changes):
    values = {name: 0.0 for name in envelope.parameter_names()}
    values.update({f"amp{bit}": 0.02 * 2 ** bit for bit in range(6)})
    values.update(vclamp=2.0, vknee=0.2, vmin=0.2, tau=1e-9, po1=0.1, po2=0.2, po3=0.4)
    values.update(changes)
    return values


# EQUATIONS

def test_far_below_the_clamp_a_bit_drives_the_detuned_tank():
    found = envelope.steady(1, 0, params(vclamp=1e3, amp0=0.1, detune=0.5, phase0=0.3))
    clamp = envelope.clamp(abs(found), params(vclamp=1e3))
    assert found == pytest.approx(clamp * 0.1 * cmath.exp(0.3j) / (1 - 0.5j), abs=1e-6)
    assert clamp == pytest.approx(1.0, abs=1e-4)


def test_the_swing_stays_under_the_clamp_however_large_the_drive():
    found = abs(envelope.steady(63, 3, params(amp5=50.0)))
    assert 0.9 * 2.0 < found < 2.0


def test_each_bit_adds_and_the_detuning_follows_the_units():
    values = params(vclamp=1e3, detune_unit=0.1)
    low, high = envelope.steady(1, 0, values), envelope.steady(5, 0, values)
    assert abs(high) == pytest.approx(5 * abs(low) * abs(1 - 0.1j) / abs(1 - 0.5j), rel=1e-3)
    assert math.degrees(cmath.phase(high / low)) == pytest.approx(math.degrees(math.atan(0.5) - math.atan(0.1)), abs=0.05)


def test_the_po_adds_in_the_envelope_phase_and_its_own_phase_turns_it():
    values = params()
    alone, locked = envelope.steady(32, 0, values), envelope.steady(32, 3, values)
    assert abs(locked) > abs(alone) * 1.2
    assert abs(cmath.phase(locked / alone)) < 0.01
    turned = envelope.steady(32, 3, params(po_phase3=0.5))
    assert cmath.phase(turned / alone) > 0.05


def test_a_detuned_po_that_outweighs_the_array_does_not_lock():
    with pytest.raises(envelope.EnvelopeError):
        envelope.steady(1, 3, params(detune=0.5))


def test_the_limiter_is_finite_at_zero_envelope():
    value = envelope.current(0j, 0, 3, params())
    assert value == 0 and not math.isnan(abs(value))


# FIT

def test_the_fit_finds_the_parameters_that_made_its_rows():
    truth = params(detune=0.315, detune_unit=-0.005, phase5=1.1, phase0=0.4, po_phase2=0.2, amp5=0.9, vknee=0.3)
    words = [(1 << bit, 0) for bit in range(6)] + [(63, 0), (48, 0), (40, 0), (49, 3), (53, 2), (40, 2), (42, 1), (40, 1)]
    rows = [(code, level, envelope.steady(code, level, truth)) for code, level in words]
    found, residuals = envelope.fit(rows, truth["tau"])
    assert np.abs(residuals).max() < 0.01
    for code, level in [(37, 0), (60, 3), (45, 2)]:
        assert abs(envelope.steady(code, level, found)) == pytest.approx(abs(envelope.steady(code, level, truth)), rel=0.01)


def test_the_fit_needs_every_single_bit():
    rows = [(1 << bit, 0, 0.1 * 2 ** bit) for bit in range(5)] + [(40, level, 1.0) for level in (1, 2, 3)]
    with pytest.raises(envelope.EnvelopeError, match="32"):
        envelope.fit(rows, 1e-9)


def test_the_fit_needs_every_tail_level():
    rows = [(1 << bit, 0, 0.1 * 2 ** bit) for bit in range(6)] + [(40, 1, 1.0), (40, 3, 1.0)]
    with pytest.raises(envelope.EnvelopeError, match="tail level"):
        envelope.fit(rows, 1e-9)


# VERILOG-A

@pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None,
                    reason="needs openvaf and ngspice")
def test_the_verilog_a_model_settles_where_the_equations_do(tmp_path):
    values = params(detune=0.3, detune_unit=-0.01, phase3=0.7, po_phase3=0.3, amp5=1.2)
    subprocess.run(["openvaf", str(ROOT / "model/pa_env.va"), "-o", str(tmp_path / "pa_env.osdi")], check=True,
                   capture_output=True)
    cards = "\n".join(f"+ {name}={value:.12g}" for name, value in values.items())
    for code, level in [(63, 3), (21, 0), (42, 1)]:
        word = level << 6 | code
        sources = "\n".join(f"v{bit} a{bit} 0 {1.8 if word >> bit & 1 else 0}" for bit in range(8))
        (tmp_path / "check.sp").write_text(f"""pa_env settled
.model env pa_env
{cards}
{sources}
vphase phase 0 0.25
ven en 0 1.8
n1 a7 a6 a5 a4 a3 a2 a1 a0 phase en i_out q_out env
.control
pre_osdi pa_env.osdi
set num_threads=1
op
print v(i_out) v(q_out)
.endc
.end
""")
        text = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
        found = complex(float(text.split("v(i_out) = ")[1].split()[0]), float(text.split("v(q_out) = ")[1].split()[0]))
        assert found == pytest.approx(envelope.steady(code, level, values, psi=0.25), abs=1e-5)


def test_a_step_the_fit_must_hold_must_be_among_its_rows():
    rows = [(1 << bit, 0, 0.1 * 2 ** bit) for bit in range(6)] + [(40, level, 1.0) for level in (1, 2, 3)]
    with pytest.raises(envelope.EnvelopeError, match="step"):
        envelope.fit(rows, 1e-9, [((42, 0), (40, 1))])
