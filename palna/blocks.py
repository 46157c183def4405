# ----------------------------------------------------------------------------
# blocks.py : block bench figures the optimiser and model read
# ----------------------------------------------------------------------------
import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from palna import noise, spice

FREQUENCIES = np.array([2.40e9, 2.44e9, 2.4835e9])
LNA_DEVICES = ("vgs1", "vgd1", "vgs2", "vgd2")


class BlockDataError(RuntimeError):
    pass


@dataclass
class Blocks:
    corner: str
    temperature: float
    vdd: float
    lna_s: list                     # S of IN to OUT at FREQUENCIES, [[re, im] ...]
    lna_fmin: float
    lna_rn: float
    lna_yopt: list                  # [re, im]
    lna_current_ma: float
    lna_zoff: list                  # small signal, [re, im]
    lna_zoff_large: list            # at the bench's drive, [re, im]
    lna_vin_pk: float               # carrier amplitude at IN at that drive
    lna_stress: dict                # device term: [mid, half swing] at that drive
    pa_s: list                      # S of RFIN to DRN at FREQUENCIES
    pa_cd: float                    # on-state drain capacitance, F
    pa_gd: float                    # on-state drain conductance, S
    pa_coff: float                  # off-state drain capacitance, F
    pa_goff: float                  # off-state drain conductance, S
    pa_knee: float                  # V, at ss_cold
    pa_current_ma: float
    sources: dict = field(default_factory=dict)

    # complex views
    def s_matrix(self, name):
        values = np.array(getattr(self, name), dtype=float)
        return values[..., 0] + 1j * values[..., 1]

    def complex(self, name):
        re, im = getattr(self, name)
        return complex(re, im)

    def save(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        try:
            return cls(**json.loads(Path(path).read_text()))
        except (OSError, ValueError, TypeError) as error:
            raise BlockDataError(f"{path}: {error}") from None


# ----------------------------------------------------------------------------
# Reading bench figures
# ----------------------------------------------------------------------------
def need(figures, name, bench):
    if name not in figures:
        raise BlockDataError(f"bench {bench} printed no figure {name}")
    value = figures[name]
    if not np.isfinite(value):
        raise BlockDataError(f"bench {bench} printed {name} = {value}")
    return value


def s_parameters(figures, bench):
    matrices = []
    for index in (1, 2, 3):
        matrix = [[[need(figures, f"s{i}{j}_{part}_{index}", bench) for part in ("re", "im")]
                   for j in (1, 2)] for i in (1, 2)]
        matrices.append(matrix)
    return matrices


def lna_noise(figures, bench, prefix="f_"):
    """Lane fit of the noise factors printed as PREFIX1, PREFIX2 ... against
    the source points zs_re_1, zs_im_1 ..."""
    sources, factors = [], []
    index = 1
    while f"{prefix}{index}" in figures:
        sources.append(complex(need(figures, f"zs_re_{index}", bench), need(figures, f"zs_im_{index}", bench)))
        factors.append(need(figures, f"{prefix}{index}", bench))
        index += 1
    return noise.lane_fit(sources, factors)


def lna_stress(lna_off):
    """Each off-LNA device voltage as [mid, half swing] at the lna_off drive."""
    stress = {}
    for device in LNA_DEVICES:
        high = need(lna_off, f"{device}_max", "lna_off")
        low = need(lna_off, f"{device}_min", "lna_off")
        stress[device] = [(high + low) / 2, (high - low) / 2]
    return stress


def from_figures(corner, lna_on, lna_off, pa_on, pa_off, pa_dc):
    fmin, rn, yopt = lna_noise(lna_on, "lna_on")
    stress = lna_stress(lna_off)
    return Blocks(
        corner=corner.name, temperature=corner.temp, vdd=corner.vdd,
        lna_s=s_parameters(lna_on, "lna_on"),
        lna_fmin=fmin, lna_rn=rn, lna_yopt=[yopt.real, yopt.imag],
        lna_current_ma=need(lna_on, "idd_ma", "lna_on"),
        lna_zoff=[need(lna_off, "zoff_re", "lna_off"), need(lna_off, "zoff_im", "lna_off")],
        lna_zoff_large=[need(lna_off, "zls_re", "lna_off"), need(lna_off, "zls_im", "lna_off")],
        lna_vin_pk=need(lna_off, "vin_pk", "lna_off"),
        lna_stress=stress,
        pa_s=s_parameters(pa_on, "pa_on"),
        pa_cd=need(pa_on, "cd_ff", "pa_on") * 1e-15,
        pa_gd=need(pa_on, "gd_us", "pa_on") * 1e-6,
        pa_coff=need(pa_off, "coff_ff", "pa_off") * 1e-15,
        pa_goff=need(pa_off, "goff_us", "pa_off") * 1e-6,
        pa_knee=need(pa_dc, "knee_v", "pa_dc"),
        pa_current_ma=need(pa_on, "iq_ma", "pa_on"),
    )


# ----------------------------------------------------------------------------
# Running the benches
# ----------------------------------------------------------------------------
CORNER_BENCHES = ("lna_on", "lna_off", "pa_on", "pa_off")
KNEE_BENCH = "pa_dc"


def run_corners(corner_names, folder, knee_corner="ss_cold", workers=None):
    """Block benches at every corner, each in its own run folder and ngspice
    process; the PA knee only once, at knee_corner."""
    folder = Path(folder)
    benches = spice.ROOT / "benches"
    jobs = [(name, spice.CORNERS[corner]) for corner in corner_names for name in CORNER_BENCHES]
    jobs.append((KNEE_BENCH, spice.CORNERS[knee_corner]))
    workers = workers or min(len(jobs), spice.cores())
    with ThreadPoolExecutor(workers) as pool:
        futures = {job: pool.submit(spice.run_deck, benches / f"{job[0]}.sp", job[1],
                                    folder / f"{job[0]}.{job[1].name}") for job in jobs}
        figures = {(name, corner.name): future.result() for (name, corner), future in futures.items()}
    found = []
    for corner_name in corner_names:
        blocks = from_figures(spice.CORNERS[corner_name],
                              *(figures[name, corner_name] for name in CORNER_BENCHES),
                              figures[KNEE_BENCH, knee_corner])
        blocks.sources = {name: f"benches/{name}.sp" for name in (*CORNER_BENCHES, KNEE_BENCH)}
        found.append(blocks)
    return found

