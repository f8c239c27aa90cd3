import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jarmix.im2_target import STEPS, Point, Seed, fit, linearise, read_seed, worst_iip2
from jarmix.spectrum import RecordError
from jarmix.twotone import Parts

ROOT = Path(__file__).resolve().parent.parent


def random_seed(rng, name, cross=0.0):
    def c():
        return complex(*rng.normal(size=2))
    return Seed(name=name, fundamental=0.2 * (1 + 0.1 * rng.random()),
                im2=1e-5 * c(), lo2=1e-5 * c(),
                im2_lf=1e-3 * c(), lo2_lf=cross * 1e-3 * c(),
                im2_hf=cross * 1e-3 * c(), lo2_hf=1e-3 * c())


def worst_level(seeds, d_lf, d_hf):
    return max((abs(a) + abs(b)) / s.fundamental for s in seeds for a, b in [s.bins(d_lf, d_hf)])


def test_common_null_is_found():
    rng = np.random.default_rng(1)
    g, h = complex(0.03, -0.01), complex(-0.02, 0.04)
    seeds = []
    for index in range(8):
        seed = random_seed(rng, f"s{index}")
        seed.im2, seed.lo2 = -g * seed.im2_lf, -h * seed.lo2_hf
        seeds.append(seed)
    d_lf, d_hf = fit(seeds)
    assert d_lf == pytest.approx(g, abs=1e-6)
    assert d_hf == pytest.approx(h, abs=1e-6)
    assert worst_iip2(seeds, d_lf, d_hf) > worst_iip2(seeds) + 40


@pytest.mark.parametrize("cross", [0.0, 0.3])
def test_fit_is_the_minimum_of_the_worst_seed(cross):
    rng = np.random.default_rng(7)
    seeds = [random_seed(rng, f"s{index}", cross) for index in range(5)]
    d_lf, d_hf = fit(seeds)
    best = worst_level(seeds, d_lf, d_hf)
    # no move around the fit, of any direction, lowers the worst seed's level
    for _ in range(400):
        step = rng.normal(size=4) * np.array([STEPS["lf"], STEPS["lf"], STEPS["hf"], STEPS["hf"]]) * 1e-2
        moved = worst_level(seeds, d_lf + complex(step[0], step[1]), d_hf + complex(step[2], step[3]))
        assert moved >= best * (1 - 1e-6)
    assert best < worst_level(seeds, 0j, 0j)


def parts_at(seed, d_lf, d_hf):
    im2, lo2 = seed.bins(d_lf, d_hf)
    return Parts(im2=im2, lo2=lo2, im3=1e-6, lo3=1e-6, fundamental=seed.fundamental)


def test_linearise_recovers_the_responses():
    rng = np.random.default_rng(3)
    truth = random_seed(rng, "s1", cross=0.2)
    runs = {"point": parts_at(truth, 0, 0),
            "lf": parts_at(truth, STEPS["lf"], 0),
            "hf": parts_at(truth, 0, STEPS["hf"])}
    model = linearise("s1", runs)
    for name in ("im2", "lo2", "im2_lf", "lo2_lf", "im2_hf", "lo2_hf"):
        assert getattr(model, name) == pytest.approx(getattr(truth, name), rel=1e-9, abs=1e-15)
    assert model.iip2_dbm() == pytest.approx(runs["point"].iip2_dbm(), abs=1e-9)


def test_a_missing_case_is_an_error(tmp_path):
    with pytest.raises(RecordError):
        read_seed(tmp_path)


def test_point_file_round_trip(tmp_path):
    point = Point(complex(0.031, -0.0042), complex(-0.05, 0.017))
    path = tmp_path / "point.sp"
    path.write_text(f"* comment\n.param vdd=1.2\n.param ph2=0 arf=25.1m\n{point.param_line()}\n")
    read = Point.read(path)
    assert read.lf == pytest.approx(point.lf) and read.hf == pytest.approx(point.hf)
    path.write_text(".param p_lf_re=0 p_lf_im=0\n")
    with pytest.raises(RecordError):
        Point.read(path)
    path.write_text(".param p_lf_re=0 p_lf_im=0 p_hf_re=1m p_hf_im=0\n")
    with pytest.raises(RecordError):
        Point.read(path)


IDEAL_DECK = """ideal IM2 paths, checked against the gains they are set to
.include {ideal}
.param a=12.5m
bsp SPX 0 v = 0.2 + {{a}} * sin(2 * pi * 2.41e9 * time) + {{a}} * sin(2 * pi * 2.43e9 * time)
bsn SNX 0 v = 0.2 - {{a}} * sin(2 * pi * 2.41e9 * time) - {{a}} * sin(2 * pi * 2.43e9 * time)
vdp DP 0 0.35
vdn DN 0 0.35
xi SPX SNX DP DN im2_ideal lf_re=0.02 lf_im=0.01 hf_re=-0.03 hf_im=0.04
.control
set wr_singlescale
set wr_vecnames
tran 2p 150n 0 5p
linearize
let idp = i(vdp)
let idn = i(vdn)
wrdata ideal.txt idp idn
.endc
.end
"""


def test_ideal_paths_inject_the_set_gains(tmp_path):
    # The square of a sin(w1 t) + a sin(w2 t) has a^2 at 20 MHz and -a^2/2 at 4.82 GHz.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the ideal paths"
    (tmp_path / "ideal.sp").write_text(IDEAL_DECK.format(ideal=ROOT / "bench/im2_ideal.sp"))
    subprocess.run([ngspice, "-b", "ideal.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=300)
    data = np.loadtxt(tmp_path / "ideal.txt", skiprows=1)
    time = data[:, 0]
    window = time >= time[-1] - 100e-9
    time = time[window][:-1]
    a = 12.5e-3
    for column in (1, 2):
        current = data[window, column][:-1]

        def bin_of(frequency):
            return 2 * np.mean(current * np.exp(-2j * math.pi * frequency * time))
        assert bin_of(20e6) / a**2 == pytest.approx(complex(0.02, 0.01), abs=2e-4)
        assert bin_of(4.82e9) / (-a**2 / 2) == pytest.approx(complex(-0.03, 0.04), abs=2e-4)


# POST SCRIPT

def write_cases(folder, cases):
    import sys
    sys.path.insert(0, str(ROOT / "tests"))
    from cases.make_cases import twotone_pair
    from jarmix.spectrum import write_record
    for case in cases:
        for name, record in zip(("p0", "p180"), twotone_pair(step=50e-12, stop=100e-9)):
            record["dp"] = 0.45 + 0.04 * np.cos(2 * math.pi * 4.8e9 * record["time"])
            write_record(folder / f"target_{case}_{name}.txt", record)


def run_post(folder):
    import os
    import sys
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "bench" / "im2_target_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_every_case(tmp_path):
    write_cases(tmp_path, ("zero", "point", "lf", "hf"))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert len(values) == 24
    assert values["hf_dp_ripple_mv"] == pytest.approx(40.0, rel=1e-3)


def test_post_fails_on_a_missing_case(tmp_path):
    write_cases(tmp_path, ("zero", "point", "lf"))
    done = run_post(tmp_path)
    assert done.returncode != 0 and not done.stdout and "target_hf_p0.txt" in done.stderr
