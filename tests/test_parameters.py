import pytest

from hiblip import ParameterError, mirror, nwell_ring, ptap_ring
from hiblip.build import main as build_main

NMOS = dict(device="nfet_01v8", ratio=[1, 1], w=1, l=0.5, fingers=2)


def raises(parameter, call, *args, **kwargs):
    with pytest.raises(ParameterError) as error:
        call(*args, **kwargs)
    assert error.value.parameter == parameter
    return str(error.value)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_width_at_and_below_minimum(device):
    assert mirror(**dict(NMOS, device=device, w=0.42)).name
    message = raises("w", mirror, **dict(NMOS, device=device, w=0.415))
    assert "0.42" in message


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_length_at_and_below_minimum(device):
    assert mirror(**dict(NMOS, device=device, l=0.15)).name
    message = raises("l", mirror, **dict(NMOS, device=device, l=0.145))
    assert "0.15" in message


def test_off_grid_size():
    raises("w", mirror, **dict(NMOS, w=1.0025))
    raises("l", mirror, **dict(NMOS, l=0.5001))


def test_fingers():
    assert mirror(**dict(NMOS, fingers=1, w=0.84)).name
    raises("fingers", mirror, **dict(NMOS, fingers=0))
    raises("fingers", mirror, **dict(NMOS, fingers=-1))
    raises("fingers", mirror, **dict(NMOS, fingers=1.5))
    raises("fingers", mirror, **dict(NMOS, fingers=True))


def test_odd_fingers_need_room_for_half_fingers():
    # one finger is drawn as two of W / 2, which must stay at the kit's minimum and on the grid
    assert mirror(**dict(NMOS, fingers=1, w=0.84)).rows["drawn_w_um"] == 0.42
    message = raises("w", mirror, **dict(NMOS, fingers=1, w=0.83))
    assert "0.84" in message
    raises("w", mirror, **dict(NMOS, fingers=1, w=0.845))


def test_ratio_list():
    raises("ratio", mirror, **dict(NMOS, ratio=[]))
    raises("ratio", mirror, **dict(NMOS, ratio=[1]))
    raises("ratio", mirror, **dict(NMOS, ratio=[1, 1.5]))
    raises("ratio", mirror, **dict(NMOS, ratio=[1, 0]))
    raises("ratio", mirror, **dict(NMOS, ratio=[1, "2"]))
    raises("ratio", mirror, **dict(NMOS, ratio="11"))
    assert mirror(**dict(NMOS, ratio=[1, 2, 4])).ports == ["D0", "D1", "D2", "G", "S"]


def test_pattern():
    raises("pattern", mirror, **dict(NMOS, pattern="ABCD"))
    raises("pattern", mirror, **dict(NMOS, pattern="abab"))
    # ABBA needs every device but one to hold an even number of gate pairs
    raises("pattern", mirror, **dict(NMOS, fingers=2, pattern="ABBA"))
    assert mirror(**dict(NMOS, fingers=4, pattern="ABBA")).name


def test_device_and_kit():
    message = raises("kit", mirror, **NMOS, kit="nokit")
    assert "nokit" in message
    raises("device", mirror, **dict(NMOS, device="nfet_nokit"))
    raises("kit", ptap_ring, 2, 2, around={"mirror": dict(NMOS, kit="nokit")})


def test_ring_width():
    assert ptap_ring(2, 2, ring=0.29).name
    raises("width", ptap_ring, 2, 2, ring=0.285)
    raises("width", nwell_ring, 2, 2, ring=0.2)


def test_ring_opening():
    assert ptap_ring(0.51, 0.51).name
    raises("width", ptap_ring, 0.505, 2)
    raises("height", nwell_ring, 2, 0.505)
    raises("width", ptap_ring, None, 2)


def test_ring_smaller_than_what_it_encloses():
    inner = mirror(**NMOS)
    box = inner.drawing.bbox()
    width = (box.width() + 1000) / 1000
    height = (box.height() + 1000) / 1000
    assert nwell_ring(width, height, around=inner).name
    message = raises("width", nwell_ring, width - 0.005, height, around=mirror(**NMOS))
    assert "smaller than the enclosed cell" in message
    raises("height", nwell_ring, width, height - 0.005, around=mirror(**NMOS))
    pmos = mirror(**dict(NMOS, device="pfet_01v8"))
    box = pmos.drawing.bbox()
    width, height = (box.width() + 1000) / 1000, (box.height() + 1000) / 1000
    assert ptap_ring(width, height, around=pmos).name
    raises("width", ptap_ring, width - 0.005, height, around=pmos)
    raises("height", ptap_ring, width, height - 0.005, around=pmos)
    raises("around", ptap_ring, width, height, around={"nokit_generator": {}})


def test_bad_sweep_writes_no_file(tmp_path):
    sweep = tmp_path / "sweep.toml"
    outdir = tmp_path / "out"
    sweep.write_text('[[mirror]]\ndevice = "nfet_01v8"\nratio = [1, 1]\nw = 1\nl = 0.5\nfingers = 2\n'
                     '[[mirror]]\ndevice = "nfet_01v8"\nratio = [1, 1]\nw = 1\nl = 0.1\nfingers = 2\n')
    with pytest.raises(ParameterError):
        build_main([str(sweep), str(outdir)])
    assert not outdir.exists()


def test_garbled_or_missing_sweep(tmp_path):
    sweep = tmp_path / "sweep.toml"
    sweep.write_text("[[mirror]\ndevice = \n")
    with pytest.raises(Exception):
        build_main([str(sweep), str(tmp_path / "out")])
    with pytest.raises(FileNotFoundError):
        build_main([str(tmp_path / "none.toml"), str(tmp_path / "out")])
    sweep.write_text("[[nokit_cell]]\nw = 1\n")
    with pytest.raises(SystemExit):
        build_main([str(sweep), str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()


def test_ring_type_must_suit_the_cell_inside():
    pmos = dict(NMOS, device="pfet_01v8")
    assert ptap_ring(around={"mirror": pmos}).name.endswith("_ptap")
    assert nwell_ring(around={"mirror": NMOS}).name.endswith("_nwell")
    assert "short RING" in raises("around", ptap_ring, around={"mirror": NMOS})
    assert "nwell.2a" in raises("around", nwell_ring, around={"mirror": pmos})
    raises("around", ptap_ring, around={"cascode": dict(device="nfet_01v8", w_lower=1, l_lower=1, fingers_lower=1,
                                                       w_upper=1, l_upper=1, fingers_upper=1)})


def test_odd_grid_lengths_stay_on_the_grid():
    # sizes of an odd number of 5 nm steps once put gate heads and ring cuts between grid points
    import klayout.db as kdb

    cells = [mirror(**dict(NMOS, l=0.325)), ptap_ring(around={"mirror": dict(NMOS, device="pfet_01v8")}, ring=0.865)]
    for cell in cells:
        for index in cell.layout.layer_indexes():
            for shape in cell.cell.shapes(index).each():
                if shape.is_text():
                    continue
                for point in shape.polygon.each_point_hull():
                    assert point.x % 5 == 0 and point.y % 5 == 0, (cell.name, point)
