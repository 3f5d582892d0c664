#!/usr/bin/env python3
"""Datasheet plots: the drains at the top entry, output power, efficiency and phase against entry, the wake
at the top entry, and the envelope model's AM-AM, AM-PM, constellation and spectrum."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import wake as wake_bench  # noqa: E402


def drains(source, target, periods=3):
    waves = measure.read_wrdata(source)
    time = measure.column(waves, "time")
    keep = time >= time[-1] - periods / measure.F0
    shown = (time[keep] - time[keep][0]) * 1e9
    figure, axes = plt.subplots(figsize=(5, 2.8), dpi=100)
    axes.plot(shown, measure.column(waves, "v(drn_p)")[keep], label="DRN_P")
    axes.plot(shown, measure.column(waves, "v(drn_n)")[keep], label="DRN_N")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("drain voltage (V)")
    axes.set_title("Drains at the top entry, tt (extracted core, top bench)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def entries(source, target):
    rows = [line.split() for line in pathlib.Path(source).read_text().splitlines()[1:] if line.strip()]
    if len(rows) != 64 or any(len(row) != 5 for row in rows):
        raise measure.MeasureError(f"{source} does not hold 64 entries of 5 columns")
    table = np.array(rows, dtype=float)
    figure, (power, efficiency) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    power.plot(table[:, 0], table[:, 1], "o-", markersize=2.5, color="tab:blue")
    power.set_ylabel("output power (dBm)", color="tab:blue")
    phase = power.twinx()
    phase.plot(table[:, 0], table[:, 3], "s-", markersize=2, color="tab:red")
    phase.set_ylabel("output phase (deg)", color="tab:red")
    power.set_title("All entries at tt (extracted core, make typ)", fontsize=9)
    power.grid(alpha=0.3)
    efficiency.plot(table[:, 0], table[:, 2], "o-", markersize=2.5, color="tab:green")
    efficiency.set_xlabel("table entry")
    efficiency.set_ylabel("drain efficiency (%)")
    efficiency.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def wake(source, target, before=5e-9):
    waves = measure.read_wrdata(source)
    time = measure.column(waves, "time")
    output, drive = measure.output_and_drive(waves)
    enable = measure.column(waves, "v(en)")
    rises = wake_bench.rises(time, enable, np.max(enable) / 2)
    if len(rises) != 1:
        raise measure.MeasureError(f"{source}: expected one rise of EN, found {len(rises)}")
    start = rises[0]
    lock = measure.wake_time(time, output, drive, start)

    # Output per drive period from EN, against the drive
    period = 1 / measure.F0
    starts = start + period * np.arange(int((time[-1] - start) / period))
    outputs = [measure.phasor(time, output, begin, begin + period) for begin in starts]
    drives = [measure.phasor(time, drive, begin, begin + period) for begin in starts]
    shown = (starts + period / 2 - start) * 1e9
    levels = np.array([measure.power_dbm(value) for value in outputs])
    angles = np.array([measure.relative_phase(value, reference) for value, reference in zip(outputs, drives)])
    figure, (power, bias) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    power.plot(shown, levels, "o-", markersize=2, color="tab:blue")
    power.set_ylabel("output power (dBm)", color="tab:blue")
    power.set_ylim(levels[-1] - 40, levels[-1] + 5)

    # The phase means nothing while the output is still near zero
    phase = power.twinx()
    phase.plot(shown[levels > levels[-1] - 20], angles[levels > levels[-1] - 20], ".", markersize=2, color="tab:red")
    phase.set_ylabel("output phase (deg)", color="tab:red")
    for axes in (power, bias):
        axes.axvline(lock * 1e9, color="black", linestyle="--", linewidth=0.8)
        axes.grid(alpha=0.3)
    power.set_title(f"EN rising at the top entry, tt (extracted core, wake testbench)\nwithin 1 dB and 5 deg after {lock * 1e9:.1f} ns",
                    fontsize=9)

    keep = time >= start - before
    for name, label in (("v(xpa.xanalog.vcasc)", "VCASC"), ("v(xpa.xanalog.vtail)", "VTAIL"), ("v(xpa.xanalog.voscg)", "VOSCG")):
        bias.plot((time[keep] - start) * 1e9, measure.column(waves, name)[keep], label=label)
    bias.set_xlabel("time from EN rising (ns)")
    bias.set_xlim(-before * 1e9, min(shown[-1], 3 * lock * 1e9 + 20))
    bias.set_ylabel("bias (V)")
    bias.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def evm(folder, targets):
    """AM-AM and AM-PM before and after predistortion, the constellation and the spectrum, from a model run."""
    import model

    folder = pathlib.Path(folder)
    for needed in ("sweep.npy", "qam_linear/symbols.npy", "qam_predistorted/symbols.npy"):
        if not (folder / needed).exists():
            raise measure.MeasureError(f"{folder / needed} is missing: run make evm")
    values = np.load(folder / "sweep.npy")
    wanted = np.linspace(0.0, 1.0, 400)
    figure, (gain, turn) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    for mapping, label in ((model.linear_requests, "before"), (model.predistorted_requests, "after")):
        chosen, phases = mapping(wanted.astype(complex), values)
        output = values[chosen] * np.exp(1j * phases)
        gain.plot(wanted, np.abs(output) / abs(values[-1]), label=f"{label} predistortion")
        turn.plot(wanted, np.degrees(np.angle(output / values[-1])), label=f"{label} predistortion")
    gain.plot([0, 1], [0, 1], ":", color="grey")
    gain.set_ylabel("output / top")
    gain.set_title("AM-AM and AM-PM at tt (envelope model, make evm)", fontsize=9)
    turn.set_xlabel("requested amplitude / top")
    turn.set_ylabel("phase against top (deg)")
    for axes in (gain, turn):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(targets["amam"])

    figure, panels = plt.subplots(1, 2, figsize=(6.4, 3.3), dpi=100)
    ideal = np.array([complex(i, q) for i in range(-7, 8, 2) for q in range(-7, 8, 2)])
    for axes, name, label in zip(panels, ("qam_linear", "qam_predistorted"), ("before", "after")):
        reference, received = np.load(folder / name / "symbols.npy")
        axes.plot(received.real, received.imag, ".", markersize=2, color="tab:blue")
        axes.plot(ideal.real, ideal.imag, "+", markersize=5, color="tab:red")
        found = 100 * np.sqrt(np.mean(np.abs(received - reference) ** 2) / np.mean(np.abs(reference) ** 2))
        axes.set_title(f"{label} predistortion: EVM {found:.2f} %", fontsize=9)
        axes.set_aspect("equal")
        axes.grid(alpha=0.3)
    figure.suptitle("64-QAM, 512 symbols at 5 MSym/s, tt (envelope model)", fontsize=9)
    figure.tight_layout()
    figure.savefig(targets["constellation"])

    figure, axes = plt.subplots(figsize=(5, 2.8), dpi=100)
    step = 1e-9
    for name, label in (("qam_linear", "before"), ("qam_predistorted", "after")):
        waves = model.read_env(folder / name / "env.dat")
        time = measure.column(waves, "time")
        grid = np.arange(time[0] + 100e-9, time[-1], step)
        signal = np.interp(grid, time, measure.column(waves, "v(i_out)")) + 1j * np.interp(grid, time, measure.column(waves, "v(q_out)"))
        size = 4096
        window = np.hanning(size)
        segments = [signal[start:start + size] * window for start in range(0, len(signal) - size, size // 2)]
        if not segments:
            raise measure.MeasureError(f"{name}: the run is too short for a spectrum")
        power = np.mean([np.abs(np.fft.fftshift(np.fft.fft(segment))) ** 2 for segment in segments], axis=0)
        frequency = np.fft.fftshift(np.fft.fftfreq(size, step))
        keep = np.abs(frequency) <= 25e6
        axes.plot(frequency[keep] / 1e6, 10 * np.log10(power[keep] / power.max()), label=f"{label} predistortion", linewidth=0.8)
    axes.set_xlabel("offset from the carrier (MHz)")
    axes.set_ylabel("power density (dB)")
    axes.set_ylim(-70, 3)
    axes.set_title("Output spectrum, 64-QAM at 5 MSym/s, tt (envelope model)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(targets["spectrum"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", help="drains, entries, wake or evm (default: drains entries)")
    parser.add_argument("--drains", default="build/signoff/beckonlock.sim.top/spec/top/tt/drains.dat")
    parser.add_argument("--typ", default="runs/typ_tt.txt")
    parser.add_argument("--wake", default="build/signoff/beckonlock.sim.wake/spec/wake/tt/top/wake.dat")
    parser.add_argument("--model", default="build/signoff/beckonlock.sim.model/spec/model/tt/env")
    args = parser.parse_args()
    args.plots = args.plots or ["drains", "entries"]
    if unknown := set(args.plots) - {"drains", "entries", "wake", "evm"}:
        parser.error(f"no plot named {', '.join(sorted(unknown))}")
    if "drains" in args.plots:
        drains(args.drains, "doc/drains_top.png")
    if "entries" in args.plots:
        entries(args.typ, "doc/typ_entries.png")
    if "wake" in args.plots:
        wake(args.wake, "doc/wake.png")
    if "evm" in args.plots:
        evm(args.model, {"amam": "doc/evm_amam_ampm.png", "constellation": "doc/evm_constellation.png",
                         "spectrum": "doc/evm_spectrum.png"})


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"plots: {error}")
