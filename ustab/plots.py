"""Datasheet curves from the charge equations, the model bench and the recorded runs.

python3 -m ustab.plots [--runs FOLDER] [--out doc/plots]

FOLDER holds the run folders of signoff/ustab.toml (build/signoff/ustab/spec by default), as a whole
`signoff run` or `make test` leaves them.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from ustab import measure, post, solver

THRESHOLD_MV = 30.0
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ustab.limits.toml"


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 110})
    return plt


def section_response():
    """The drawn core's pole response and its gain in dB from 1 to 90 kHz, from the charge equations."""
    alphas = post.realised_alphas()
    frequency = np.geomspace(1e3, 90e3, 2000)
    return solver.response(alphas), frequency, 20 * np.log10(np.abs(solver.frequency_response(alphas, frequency)))


def frequency_response(path):
    plt = _pyplot()
    response, frequency, gain_db = section_response()
    half = float(np.interp(response.f0_hz / 2, frequency, gain_db))

    figure, axis = plt.subplots(figsize=(4.2, 2.6))
    axis.semilogx(frequency / 1e3, gain_db, color="tab:blue")
    axis.plot([response.f0_hz / 2e3], [half], "o", color="tab:red")
    axis.annotate(f"f0/2: {half:.1f} dB", (response.f0_hz / 2e3, half), textcoords="offset points",
                  xytext=(-70, 4))
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("out / vin (dB)")
    axis.set_ylim(-60, 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(f"charge equations, drawn core: Q {response.q:.1f}, peak {response.peak_gain_db:+.2f} dB")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return {"atten_db": -half + response.peak_gain_db}


def cascade_response(path):
    """ustab4: two sections of the drawn core in cascade, the square of one section's response."""
    plt = _pyplot()
    response, frequency, section_db = section_response()
    alphas = post.realised_alphas()
    cascade_db = 2 * section_db
    half = float(np.interp(response.f0_hz / 2, frequency, cascade_db))
    near = np.linspace(0.98, 1.02, 4001) * response.f0_hz
    near_db = 40 * np.log10(np.abs(solver.frequency_response(alphas, near)))
    inside = near[near_db >= near_db.max() - 3]
    bandwidth = float(inside[-1] - inside[0])

    figure, axis = plt.subplots(figsize=(4.2, 2.6))
    axis.semilogx(frequency / 1e3, section_db, linewidth=0.6, color="gray", label="one section")
    axis.semilogx(frequency / 1e3, cascade_db, color="tab:blue", label="ustab4, two sections")
    axis.plot([response.f0_hz / 2e3], [half], "o", color="tab:red")
    axis.annotate(f"f0/2: {half:.1f} dB", (response.f0_hz / 2e3, half), textcoords="offset points",
                  xytext=(-70, 4))
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("out / vin (dB)")
    axis.set_ylim(-110, 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower right", fontsize=6)
    axis.set_title(f"charge equations, two drawn cores: -3 dB width {bandwidth:.0f} Hz")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return {"atten_db": -half + 2 * response.peak_gain_db, "bandwidth_hz": bandwidth}


def ringdown(folder, path, vdd=1.2):
    plt = _pyplot()
    waves = post.renamed(measure.load_waveforms(Path(folder) / "ringdown.txt"))
    _, _, samples, result = post.kicked_ring(waves, vdd)
    cycles = np.arange(post.FIT_CYCLES)
    envelope = result.amplitudes["out"] * result.r ** cycles * 1e3
    fitted = np.real(result.phasors["out"] * (result.r * np.exp(1j * result.theta)) ** cycles) * 1e3

    figure, axis = plt.subplots(figsize=(4.2, 2.6))
    axis.plot(cycles, (samples["out"] - result.offsets["out"]) * 1e3, ".", markersize=2, color="tab:blue",
              label="out, end of ph1")
    axis.plot(cycles, fitted, linewidth=0.6, color="tab:orange", label="fit")
    axis.plot(cycles, envelope, "--", linewidth=0.6, color="gray")
    axis.plot(cycles, -envelope, "--", linewidth=0.6, color="gray")
    axis.set_xlabel("clock cycles after the kick")
    axis.set_ylabel("out - offset (mV)")
    axis.set_title(f"ring-down, extracted core: Q {result.q:.2f}, f0 {result.f0_hz / 1e3:.3f} kHz")
    axis.legend(loc="upper right", fontsize=6, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return {"q": result.q, "f0_hz": result.f0_hz}


def buildup(folder, path, vdd=1.2):
    plt = _pyplot()
    build = post.buildup(post.renamed(measure.load_waveforms(Path(folder) / "chain.txt")), vdd)
    out = build.out - vdd / 2
    cycles = np.arange(1, out.size + 1)
    first = build.first_hit

    figure, axis = plt.subplots(figsize=(4.2, 2.6))
    axis.plot(cycles, out * 1e3, linewidth=0.7, color="tab:blue", label="out, extracted core")
    axis.plot(cycles, build.ideal_out * 1e3, linewidth=0.5, color="tab:orange", label="charge equations")
    axis.axhline(THRESHOLD_MV, color="tab:red", linewidth=0.6, label="vth - vcm")
    if first is not None:
        axis.axvline(first, color="gray", linestyle="--", linewidth=0.6)
        axis.annotate(f"first hit, cycle {first}", (first, -THRESHOLD_MV), textcoords="offset points",
                      xytext=(-80, 0))
    axis.set_xlabel("clock cycles after the tone starts")
    axis.set_ylabel("out - vcm (mV)")
    axis.set_title("100 mV tone at f0, tt")
    axis.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return {"first_hit_cycles": first}


def cascade_buildup(folder, path):
    """ustab4's build-up under the chain's 100 mV tone on the model: mid and out at the end of each ph1,
    from the records of bench model4's tone run (channel 0) at one corner."""
    plt = _pyplot()
    from ustab import model, model4
    records_path = Path(folder) / "tones_records.txt"
    if not records_path.is_file():
        raise FileNotFoundError(f"no record file {records_path}")
    channels = len({line.split()[0] for line in records_path.read_text().splitlines() if line.strip()})
    record = model.load_records(records_path, channels, model4.CASCADE.signals)[0]
    falls = model.edges(record, False)
    after = falls["time_ns"] > model.TONE_START_NS
    cycles = np.arange(1, np.count_nonzero(after) + 1)
    first = model.chain_figures(record, model.RELEASE_NS, model.TONE_START_NS).get("first_hit_cycles")

    figure, axis = plt.subplots(figsize=(4.2, 2.6))
    axis.plot(cycles, falls["mid"][after] * 1e3, linewidth=0.4, color="gray", label="mid")
    axis.plot(cycles, falls["out"][after] * 1e3, linewidth=0.5, color="tab:blue", label="out")
    axis.axhline(THRESHOLD_MV, color="tab:red", linewidth=0.6, label="vth - vcm")
    if first is not None:
        axis.axvline(first, color="black", linestyle="--", linewidth=0.6)
        axis.annotate(f"first hit, cycle {first}", (first, -THRESHOLD_MV), textcoords="offset points",
                      xytext=(4, -12))
    axis.set_xlabel("clock cycles after the tone starts")
    axis.set_ylabel("from vcm (mV)")
    axis.set_title("ustab4, 100 mV tone at f0, model at tt")
    axis.legend(loc="lower right", fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return {"first_hit_cycles": first}


def q_limits(limits=LIMITS):
    """min and max of the q_mismatch row of the specification's limits."""
    with open(limits, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == "q_mismatch"]
    if len(rows) != 1 or not all(isinstance(rows[0].get(key), (int, float)) for key in ("min", "max")):
        raise ValueError(f"{limits} needs one q_mismatch row with a min and a max, found {len(rows)} rows")
    return float(rows[0]["min"]), float(rows[0]["max"])


def q_mismatch(folder, path, limits=LIMITS):
    """Histogram of model.q over the mismatch samples, read from each sample's command log."""
    plt = _pyplot()
    low, high = q_limits(limits)
    samples = sorted(Path(folder).glob("tt_sample_*"))
    if not samples:
        raise ValueError(f"{folder} holds no mismatch sample of the model bench")
    q = []
    for sample in samples:
        log = sample / "command.log"
        if not log.is_file():
            raise FileNotFoundError(f"{sample} holds no command.log")
        values = re.findall(r"^q\s*=\s*(\S+)\s*$", log.read_text(), re.M)
        if len(values) != 1:
            raise ValueError(f"{log} prints q {len(values)} times, expected once")
        q.append(float(values[0]))
    figure, axis = plt.subplots(figsize=(4.2, 2.6))
    axis.hist(q, bins=12, color="tab:blue")
    axis.axvline(low, color="tab:red", linewidth=0.6)
    axis.axvline(high, color="tab:red", linewidth=0.6)
    axis.set_xlabel("Q")
    axis.set_ylabel("samples")
    axis.set_title(f"model Q over {len(q)} mismatch samples, tt")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return {"samples": len(q), "q_min": min(q), "q_max": max(q)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ustab.plots", description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/signoff/ustab/spec")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    runs = Path(args.runs)
    try:
        print("frequency response", frequency_response(out / "frequency-response.png"))
        print("ustab4 frequency response", cascade_response(out / "ustab4-frequency-response.png"))
        print("ring-down", ringdown(runs / "ringdown" / "tt", out / "ringdown.png"))
        print("build-up", buildup(runs / "chain" / "tt", out / "buildup.png"))
        print("Q over mismatch", q_mismatch(runs / "model", out / "q-mismatch.png"))
        print("ustab4 build-up", cascade_buildup(runs / "model4" / "tt", out / "ustab4-buildup.png"))
    except (OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
