"""Figures of the whole-circuit bench: one chip stressed on each domain, one powered up."""

from mirail.measure import peak, read_waveform, value_at_peak, window_max

STOP = 120e-6
RAMP = 100e-6
STRESS_RECORD = 2e-6

# each domain: its stressed pad, the stress source, its clamp in the stressed copy, then its
# ramped pad and its clamp in the ramped copy
DOMAINS = {
    "vdda": ("v(s_vdda)", "i(vhbm)", "i(v.xs.vclamp)", "v(r_vdda)", "i(v.xr.vclamp)"),
    "vddd": ("v(d_vddd)", "i(vhbmd)", "i(v.xd.vclamp12)", "v(r_vddd)", "i(v.xr.vclamp12)"),
}

# each clamp must take this share of its stress current at the peak
SHARE = 0.9
RAMP_LIMIT = 20e-6


def domain_result(time, wave, signals):
    pad, source, clamp, ramp_pad, ramp_clamp = signals
    stress = -wave[source]
    at_peak = value_at_peak(time, stress, wave[clamp], 0, STRESS_RECORD)
    on_ramp = window_max(time, wave[ramp_clamp], 0, STOP)
    conducts = at_peak >= SHARE * peak(time, stress, 0, STRESS_RECORD)[1]
    stays_off = on_ramp <= RAMP_LIMIT
    return conducts and stays_off, {
        "iclamp_at_stress_peak_a": at_peak,
        "stress_peak_v": peak(time, wave[pad], 0, STRESS_RECORD)[1],
        "ramp_iclamp_max_ua": on_ramp * 1e6,
        "ramp_end_v": window_max(time, wave[ramp_pad], RAMP, STOP),
    }


def measure(folder):
    wave = read_waveform(folder / "scheme.dat", [name for signals in DOMAINS.values() for name in signals], stop=STOP)
    figures = {}
    works = True
    for domain, signals in DOMAINS.items():
        domain_works, values = domain_result(wave["time"], wave, signals)
        works = works and domain_works
        figures[f"{domain}_works"] = float(domain_works)
        figures |= {f"{domain}_{name}": value for name, value in values.items()}
    return {"works": float(works)} | figures
