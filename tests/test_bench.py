import pytest

from conftest import ROOT
from hiblip import mirror, ptap_ring
from hiblip.pair import diff_pair
from hiblip_flow.benches import cascode_block, decks, mirror_block, pair_block, pair_reference, reference
from hiblip_flow.sim import SimulationError, header, parse, run, with_header


def test_committed_decks_are_current(built):
    _, cells = built
    for name, text in decks(cells).items():
        assert (ROOT / "benches" / name).read_text() == text, name


def test_reference_is_the_largest_matched_nmos_in_either_order():
    small = mirror("nfet_01v8", [1, 1], 1, 0.5, 2)
    large = mirror("nfet_01v8", [1, 1], 1, 4, 2)
    ratioed = mirror("nfet_01v8", [1, 4], 2, 4, 4)
    pmos = mirror("pfet_01v8", [1, 1], 4, 4, 4)
    assert reference([small, large, ratioed, pmos]) is large
    assert reference([pmos, ratioed, large, small]) is large
    with pytest.raises(SystemExit):
        reference([ratioed, pmos, ptap_ring(2, 2)])


def test_each_output_prints_both_figures():
    cell = mirror("pfet_01v8", [1, 2, 4], 1, 0.5, 2)
    _, control = mirror_block(0, cell)
    text = "\n".join(control)
    assert text.count('"ratio_err_pct =') == 2 and text.count('"dev_pct_m0_') == 2
    assert "/ 2\n" in text + "\n" or "/ 2 " in text
    assert "/ 4" in text


def test_parse_rejects_missing_and_garbled_figures():
    assert parse("ratio_err_pct = 0.5\nratio_err_pct = 1e-3\n", ["ratio_err_pct"]) == {"ratio_err_pct": [0.5, 1e-3]}
    with pytest.raises(SimulationError):
        parse("other = 1\n", ["ratio_err_pct"])
    with pytest.raises(SimulationError):
        parse("ratio_err_pct = 0.5x\n", ["ratio_err_pct"])
    with pytest.raises(SimulationError):
        parse("ratio_err_pct = nan\n", ["ratio_err_pct"])


def simulate(cells, outdir, folder, offset, names):
    netlists = [outdir / "spice" / f"{cell.name}.spice" for cell in cells]
    from hiblip_flow.benches import mirror_deck

    deck = with_header(mirror_deck(cells, offset=offset), header(netlists=netlists))
    return run(deck, folder, names)


# An independent deck for the second simulation: the output drain is set by a plain
# voltage source to the diode voltage found in a first operating point, plus the offset.
CHECK = """mirror check with the output drain on a voltage source
{header}
VDD vdd 0 {{vdd}}
X1 d0 d1 d0 0 {name}
I1 vdd d0 1u
VOUT d1 0 0.9
.control
op
let start = v(d0) + {offset}
let stop = start + 0.01
dc VOUT $&start $&stop 0.01
let iout = -i(VOUT)[0]
let gds = (-i(VOUT)[1] - iout) / 0.01
echo "check_ratio = $&iout"
echo "check_gds = $&gds"
.endc
.end
"""


def test_printed_error_against_a_second_simulation(built, tmp_path):
    outdir, cells = built
    cell = next(cell for cell in cells if cell.name == "mirror_n_w2_l0p5_f2_r1_1_abab")
    names = ["ratio_err_pct", "dev_pct_m0_d1"]
    flat = simulate([cell], outdir, tmp_path / "flat", 0.0, names + ["ratio_dev_pct"])
    raised = simulate([cell], outdir, tmp_path / "raised", 0.3, names + ["ratio_dev_pct"])

    netlist = outdir / "spice" / f"{cell.name}.spice"
    check = {}
    for offset in (0.0, 0.3):
        deck = CHECK.format(header=header(netlists=[netlist]), name=cell.name, offset=offset)
        check[offset] = run(deck, tmp_path / f"check_{offset}", ["check_ratio", "check_gds"])

    # equal drains: the bench and the plain source agree, and the error is tiny
    expected_flat = 100 * (check[0.0]["check_ratio"][0] / 1e-6 - 1)
    assert flat["dev_pct_m0_d1"][0] == pytest.approx(expected_flat, abs=1e-3)
    assert flat["ratio_err_pct"][0] < 0.01

    # a drain 0.3 V higher draws more current, by about gds x 0.3 V; a swapped input
    # and output would read the change with the opposite sign
    dev = raised["dev_pct_m0_d1"][0]
    assert dev == pytest.approx(100 * (check[0.3]["check_ratio"][0] / 1e-6 - 1), rel=1e-3)
    by_hand = 100 * check[0.0]["check_gds"][0] * 0.3 / 1e-6
    assert dev > 0
    assert dev == pytest.approx(by_hand, rel=0.3)
    assert raised["ratio_err_pct"][0] == pytest.approx(abs(dev))


def test_pair_reference_prefers_the_largest_nmos_in_either_order():
    small = diff_pair("nfet_01v8", 1, 0.5, 4)
    large = diff_pair("nfet_01v8", 2, 1, 4)
    pmos = diff_pair("pfet_01v8", 4, 4, 4)
    assert pair_reference([small, large, pmos]) is large
    assert pair_reference([pmos, large, small]) is large
    with pytest.raises(SystemExit):
        pair_reference([])


def small_deck(title, head, lines, control):
    return "\n".join([title, head, "VDD vdd 0 {vdd}", "Vvid vid 0 0"] + lines + [".control"] + control
                      + [".endc", ".end"]) + "\n"


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_pair_bench_reads_a_planted_offset(built, tmp_path, device):
    outdir, cells = built
    cell = next(cell for cell in cells if cell.rows.get("generator") == "diff_pair" and cell.rows["device"] == device)
    lines, control = pair_block(0, cell)
    # 2 mV more on GA must read as an offset of -2 mV, the input that balances it
    lines = [line.replace("Ep0_ga p0_ga p0_cm", "Ep0_ga p0_ga p0_x") for line in lines] + ["Vp0_x p0_x p0_cm 2m"]
    head = header(netlists=[outdir / "spice" / f"{cell.name}.spice"])
    control = ["dc Vvid -1m 1m 1m"] + control + ['let p0_gm = p0_slope / p0_mean[1]', 'echo "gm_over_id = $&p0_gm"']
    figures = run(small_deck("pair with a planted offset", head, lines, control), tmp_path / device,
                  ["offset_mv_p0", "imbalance_pct", "gm_over_id"])
    assert figures["offset_mv_p0"][0] == pytest.approx(-2.0, abs=0.05)
    by_hand = 100 * abs(figures["gm_over_id"][0]) * 2e-3
    assert figures["imbalance_pct"][0] == pytest.approx(by_hand, rel=0.05)


# An ideal source draws a known current from one drain into the tail node, so the sense
# sources read 1 uA + I/2 and 1 uA - I/2 on identical devices, whatever the bench computes.
PLANTED = 10e-9


@pytest.mark.parametrize("side", ["a", "b"])
@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_pair_imbalance_of_a_planted_current(built, tmp_path, device, side):
    outdir, cells = built
    cell = next(cell for cell in cells if cell.rows.get("generator") == "diff_pair" and cell.rows["device"] == device)
    lines, control = pair_block(0, cell)
    drain, source = f"p0_d{side}", "p0_s"
    if device == "pfet_01v8":
        drain, source = source, drain
    lines.append(f"Ip0_planted {drain} {source} {PLANTED:g}")
    head = header(netlists=[outdir / "spice" / f"{cell.name}.spice"])
    figures = run(small_deck("pair with a planted current", head, lines, ["dc Vvid -1m 1m 1m"] + control),
                  tmp_path / f"{device}_{side}", ["imbalance_pct"])

    # the same netlist at its operating point, with the sense currents printed as they are
    reads = ["op", 'let a_ua = 1e6 * i(Vp0_a)', 'let b_ua = 1e6 * i(Vp0_b)', 'echo "a_ua = $&a_ua"',
             'echo "b_ua = $&b_ua"']
    currents = run(small_deck("pair currents at the operating point", head, lines, reads),
                   tmp_path / f"{device}_{side}_op", ["a_ua", "b_ua"])
    high, low = (currents["a_ua"][0], currents["b_ua"][0])[::1 if side == "a" else -1]
    assert high == pytest.approx(1 + 1e6 * PLANTED / 2, abs=1e-4)
    assert low == pytest.approx(1 - 1e6 * PLANTED / 2, abs=1e-4)

    assert figures["imbalance_pct"][0] == pytest.approx(100 * PLANTED / 1e-6, abs=1e-4)


def test_cascode_rout_against_gm_and_gds(built, tmp_path):
    outdir, cells = built
    cell = next(cell for cell in cells if cell.rows.get("generator") == "cascode")
    model = "msky130_fd_pr__nfet_01v8" if cell.rows["device"] == "nfet_01v8" else "msky130_fd_pr__pfet_01v8"
    fingers = {"l": [], "u": []}
    for line in cell.spice.splitlines():
        if line.startswith(("XL_", "XU_")):
            fingers[line[1].lower()].append(line.split()[0].lower())

    def total(part, parameter):
        return " + ".join(f"@m.xc0.{name}.{model}[{parameter}]" for name in fingers[part])

    control = ["op",
               f"let gm_upper = {total('u', 'gm')} + {total('u', 'gmbs')}",
               f"let gds_upper = {total('u', 'gds')}",
               f"let gds_lower = {total('l', 'gds')}",
               "let by_hand = (gm_upper / gds_upper / gds_lower + 1 / gds_upper + 1 / gds_lower) / 1e6",
               'echo "by_hand_mohm = $&by_hand"',
               "ac lin 1 1 1",
               "let rout = 1e-6 / abs(i(Vc0_sense))",
               'echo "rout_mohm = $&rout"']
    head = header(netlists=[outdir / "spice" / f"{cell.name}.spice"])
    figures = run(small_deck("cascode against gm ro ro", head, cascode_block(0, cell), control), tmp_path,
                  ["rout_mohm", "by_hand_mohm"])
    assert figures["rout_mohm"][0] > 100
    assert figures["rout_mohm"][0] == pytest.approx(figures["by_hand_mohm"][0], rel=0.25)


# single devices and copies in the mirror bench

def generated(cells, generator, name=None):
    return next(cell for cell in cells if cell.rows.get("generator") == generator and name in (None, cell.name))


def test_matched_blocks_print_one_error_for_each_device_and_copy(built):
    from hiblip_flow.benches import matched_blocks

    _, cells = built
    text = "\n".join(line for _, control in matched_blocks(cells) for line in control)
    devices = len([cell for cell in cells if cell.rows.get("generator") == "device"])
    copies = sum(len(cell.rows["fingers"]) - 1 for cell in cells if cell.rows.get("generator") == "copies")
    assert text.count('"ratio_err_pct =') == devices + copies
    assert text.count('"nf_dev_pct_u') == devices
    assert "m=" not in "\n".join(cell.spice for cell in cells).lower()


def test_series_device_is_judged_against_a_chain_of_kit_devices(built):
    from hiblip_flow.benches import device_block

    _, cells = built
    cell = generated(cells, "device", "device_n_w0p5_l4_f1_s8")
    lines, _ = device_block(0, cell)
    for form, size in (("ref", "m=1"), ("nf", "nf=1")):
        parts = [line.split() for line in lines if line.startswith(f"Xu0_{form}")]
        assert len(parts) == 8 and all(part[6:] == ["W=0.5", "L=4", size] for part in parts)
        assert parts[-1][3] == "0" and all(first[3] == second[1] for first, second in zip(parts, parts[1:]))
        assert {part[2] for part in parts} == {"u0_g"}


# Currents of 0.99 % and 1.01 % of one device's own current, drawn from its drain by an
# ideal source, must read on either side of the 1 % row, and with the opposite sign when
# the other copy carries them.
@pytest.mark.parametrize("planted", [0.99, 1.01])
@pytest.mark.parametrize("copy", [0, 1])
def test_copies_bench_reads_a_planted_current(built, tmp_path, planted, copy):
    from hiblip_flow.benches import copies_block

    outdir, cells = built
    cell = generated(cells, "copies", "copies_n_w0p5_l0p5_f11_2")
    lines, control = copies_block(0, cell)
    extra = planted / 100 * cell.rows["fingers"][copy] * 1e-6
    lines.append(f"Ik0_planted k0_d{copy} 0 {extra:g}")
    head = header(netlists=[outdir / "spice" / f"{cell.name}.spice"])
    figures = run(small_deck("copies with a planted current", head, lines, ["op"] + control),
                  tmp_path / f"{planted}_{copy}", ["ratio_err_pct", "dev_pct_k0_d1"])
    dev = figures["dev_pct_k0_d1"][0]
    expected = planted if copy == 1 else 100 * (1 / (1 + planted / 100) - 1)
    assert dev == pytest.approx(expected, abs=1e-4)
    assert figures["ratio_err_pct"][0] == pytest.approx(abs(dev))
    assert (figures["ratio_err_pct"][0] > 1) == (copy == 1 and planted > 1)


@pytest.mark.parametrize("planted", [0.99, 1.01])
@pytest.mark.parametrize("name", ["device_p_w10_l0p5_f16_body_s", "device_n_w2_l1_f7", "device_p_w0p42_l0p5_f1_s13",
                                  "device_p_w0p5_l4_f2_s2_body_s"])
def test_device_bench_reads_a_planted_current(built, tmp_path, planted, name):
    from hiblip_flow.benches import device_block

    outdir, cells = built
    cell = generated(cells, "device", name)
    lines, control = device_block(0, cell)
    extra = planted / 100 * cell.rows["fingers"] * 1e-6
    nmos = cell.rows["device"] == "nfet_01v8"
    lines.append(f"Iu0_planted u0_d 0 {extra:g}" if nmos else f"Iu0_planted vdd u0_d {extra:g}")
    head = header(netlists=[outdir / "spice" / f"{cell.name}.spice"])
    figures = run(small_deck("device with a planted current", head, lines, ["op"] + control),
                  tmp_path / f"{name}_{planted}", ["ratio_err_pct", "dev_pct_u0", "nf_dev_pct_u0"])
    assert figures["dev_pct_u0"][0] == pytest.approx(planted, abs=1e-4)
    assert figures["ratio_err_pct"][0] == pytest.approx(planted, abs=1e-4)
    # at tt the kit's nf form and the separate fingers agree
    assert figures["nf_dev_pct_u0"][0] == pytest.approx(planted, abs=1e-3)
