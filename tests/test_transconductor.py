import pytest

from conftest import ROOT
from hiblip_flow.sim import header, run, with_header

UNITS = 4
NFET = "msky130_fd_pr__nfet_01v8"


def pair_vectors(side, parameter):
    return [f"@m.xdut.xgm.xm{side}_{unit}.{NFET}[{parameter}]" for unit in range(UNITS)]


def operating_point_deck():
    """The gm bench's circuit at VZ = VCM, printing gm, gmbs and id of every unit of the pair."""
    deck = (ROOT / "benches/gm.sp").read_text()
    circuit = deck[:deck.index(".control")]
    lines = ["optran 1 1 1 0 0 0", "op"]
    for side in (5, 6):
        for parameter in ("gm", "gmbs", "id"):
            vectors = " + ".join(pair_vectors(side, parameter))
            lines += [f"let m{side}_{parameter} = {vectors}", f'echo "m{side}_{parameter} = $&m{side}_{parameter}"']
    return circuit + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def test_gm_of_the_bench_against_the_pair_at_its_operating_point(netlists, tmp_path):
    head = header(netlists=[netlists / "zc_cdta.spice"])
    bench = run(with_header((ROOT / "benches/gm.sp").read_text(), head), tmp_path / "bench", ["gm_xp_us", "gm_xn_us"])
    names = [f"m{side}_{parameter}" for side in (5, 6) for parameter in ("gm", "gmbs", "id")]
    point = {name: values[0] for name, values in run(with_header(operating_point_deck(), head), tmp_path / "op",
                                                      names).items()}

    # With an ideal tail the source node moves by gm5 vz / (gs5 + gs6), gs = gm + gmbs, so the
    # difference of the drain currents is gm5 2 gs6 / (gs5 + gs6) vz. The mirrors copy it 1:1.
    gs5, gs6 = point["m5_gm"] + point["m5_gmbs"], point["m6_gm"] + point["m6_gmbs"]
    hand = point["m5_gm"] * 2 * gs6 / (gs5 + gs6)
    # the tail copies IB = 0.5 uA at 5:4, so each side carries 0.3125 uA
    assert point["m5_id"] == pytest.approx(0.3125e-6, rel=0.1)
    assert bench["gm_xp_us"][0] * 1e-6 == pytest.approx(hand, rel=0.03)
    assert bench["gm_xn_us"][0] * 1e-6 == pytest.approx(hand, rel=0.03)

    # weak inversion, gm / id = 1 / (n kT / q) with n between 1.2 and 1.6 at 27 C
    thermal = 0.025852
    slope = point["m5_id"] / (point["m5_gm"] * thermal)
    assert 1.2 < slope < 1.6
