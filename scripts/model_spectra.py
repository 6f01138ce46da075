"""Long record outside CI: 4096-sample spectra of the model at each corner.

    make spectra   (python3 scripts/model_spectra.py [RUN_FOLDER])

The model's parameters come from the model bench's nominal run of each corner in a
signoff folder (default build/signoff/baksif/spec/model, CORNER/params.json), with its
noise (from .noise) and the two phases' parameters of each integrator (Path.par).  A
full-scale +1 MHz complex tone (on an FFT bin) runs 4096 + 1024 samples through the
model's time-domain equations with the sampled noise drawn from a named seed; the last
4096 are read with a Hann window.  It prints, per corner: the tone's gain, the SNR in
0.4-1.6 MHz from the spectrum against the model's SNR from its transfer functions (the
two must agree within about 1 dB), the image at -1 MHz and the double-sampling spur at
fs/2 - f (6.5 MHz + 1 MHz aliased to -5.5 MHz), in dBc.  The model is linear: its spectra
carry no harmonics, so linearity against amplitude is the transistors' (rows thd and
fs_thd_slow_cold), not this record's.  Writes build/spectra/spectra.txt.
"""

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from baksif import model  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
N = 4096
N_SETTLE = 1024
SEQUENCE = "model long spectra"


def params_from(path):
    prm = model.params_from_record(json.loads(path.read_text()), source=str(path))
    if not any(prm.I.noise):
        raise SystemExit(f"model_spectra: {path} has no noise (a mismatch draw, not the "
                         "nominal run)")
    return prm


def spectrum_figures(prm, rng):
    fs = 1 / model.TS
    k_sig = int(round(1e6 / fs * N))
    f0 = k_sig * fs / N
    t = np.arange(N + N_SETTLE) * model.TS
    m = model.Model(prm)
    yi, yq = m.run(model.FS_PEAK * np.cos(2 * np.pi * f0 * t),
                   model.FS_PEAK * np.sin(2 * np.pi * f0 * t), rng=rng)
    z = (yi + 1j * yq)[N_SETTLE:]
    z = z - np.mean(z)                                   # the offset is not noise
    w = np.hanning(N)
    spec = np.abs(np.fft.fft(z * w)) ** 2 / np.sum(w ** 2) / N   # power per bin
    f = np.fft.fftfreq(N, 1 / fs)

    def power(fc, half=3):
        k = int(round(fc / fs * N)) % N
        return float(np.sum(spec[[(k + j) % N for j in range(-half, half + 1)]]))

    p_sig = power(f0)
    band = (f >= model.BAND[0]) & (f <= model.BAND[1])
    k0 = int(round(f0 / fs * N))
    near = np.zeros(N, dtype=bool)
    near[[(k0 + j) % N for j in range(-3, 4)]] = True
    p_noise = float(np.sum(spec[band & ~near])) * np.sum(band) / max(np.sum(band & ~near), 1)
    spur_f = f0 - fs / 2
    return {"gain_db": 10 * np.log10(p_sig) - 20 * np.log10(model.FS_PEAK),
            "snr_fft_db": 10 * np.log10(p_sig / p_noise), "snr_model_db": m.snr_db(),
            "image_dbc": 10 * np.log10(power(-f0) / p_sig),
            "spur_dbc": 10 * np.log10(max(power(spur_f), 1e-40) / p_sig)}


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/baksif/spec/model"
    rng = np.random.default_rng(list(SEQUENCE.encode()))
    lines = [f"# model long spectra, {N} samples (Hann), parameters from {folder}",
             "corner     gain_dB  snr_fft_dB  snr_model_dB  image_dBc  spur_fs/2-f_dBc"]
    for corner in CORNERS:
        path = folder / corner / "params.json"
        if not path.is_file():
            raise SystemExit(f"model_spectra: no {path} (run the model bench first)")
        r = spectrum_figures(params_from(path), rng)
        lines.append(f"{corner:<10} {r['gain_db']:7.2f} {r['snr_fft_db']:11.2f} "
                     f"{r['snr_model_db']:13.2f} {r['image_dbc']:10.2f} {r['spur_dbc']:16.2f}")
    out = ROOT / "build/spectra"
    out.mkdir(parents=True, exist_ok=True)
    (out / "spectra.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
