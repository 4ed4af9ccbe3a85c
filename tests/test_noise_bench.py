import math
from pathlib import Path

import pytest

from benches import noise

CASES = Path(__file__).resolve().parent / "cases"
T = 2e-3


def cells(text=None):
    return noise.parse_cells(text if text is not None else (CASES / "noise_cells.spice").read_text())


def with_well(follower=True):
    """The case cells with M2's well on W, held by a follower from VG and its bias when asked."""
    text = (CASES / "noise_cells.spice").read_text()
    text = text.replace("X9 S VG INT S", "X9 S VG INT W").replace("X10 INT VG S S", "X10 INT VG S W")
    if follower:
        text = text.replace(".ends packet_generator",
                            "X30 VSS VG W VDD sg13_hv_pmos w=4u l=2u\nX31 W VBW VDD VDD sg13_hv_pmos w=1u l=2u\n.ends packet_generator")
    return cells(text)


# FRAME INTEGRAL

def test_white_noise_gives_its_density_over_twice_the_frame():
    # Consecutive frame means of white noise are independent: half the variance of
    # their difference is the variance of one mean, B / (2T).
    assert noise.frame_variance(lambda f: 1e-12, T) == pytest.approx(1e-12 / (2 * T), rel=1e-4)


def test_one_over_f_gives_two_ln_two_times_its_density_at_one_hertz():
    # With x = pi f T the integral is A times that of 2 sin^4(x) / x^3, which is 2 ln 2, for any T.
    for period in (T, 20e-3):
        assert noise.frame_variance(lambda f: 1e-12 / f, period) == pytest.approx(2 * math.log(2) * 1e-12, rel=1e-4)


def test_sampled_spectra_integrate_as_their_functions():
    freqs = [0.1 * 10 ** (k / 10) for k in range(81)]
    white = noise.interpolated(freqs, [1e-12] * len(freqs))
    flicker = noise.interpolated(freqs, [1e-12 / f for f in freqs])
    assert noise.frame_variance(white, T) == pytest.approx(1e-12 / (2 * T), rel=1e-3)
    assert noise.frame_variance(flicker, T) == pytest.approx(2 * math.log(2) * 1e-12, rel=1e-3)


def test_first_build_m2_gives_the_planned_frame_share():
    # 4.3 uV/rtHz at 10 Hz, exponent 1.15, N = 16,000, C0 = 10 fF: the plan quotes 2.2 fC,
    # its review worked 2.10 fC with this exponent.
    flicker = noise.Flicker((4.3e-6) ** 2 * 10 ** 1.15, 1.15, 0.0, 0.0)
    share = noise.share_fc(noise.frame_variance(flicker, T), 16000 * 10e-15)
    assert share == pytest.approx(2.10, abs=0.02)


def test_shot_noise_current_gives_q_i_t():
    # 2qI of 40 nA as a current into INT: the frame charge varies by sqrt(qIT), 3.58 fC.
    q = 1.602176634e-19
    share = noise.share_fc(noise.frame_variance(lambda f: 2 * q * 40e-9, T), T)
    assert share == pytest.approx(math.sqrt(q * 40e-9 * T) * 1e15, rel=1e-3)
    assert share == pytest.approx(3.58, abs=0.01)


def test_ktc_of_the_plan():
    assert noise.ktc_fc(10e-15, 70) == pytest.approx(1.2313, abs=1e-3)
    with pytest.raises(ValueError):
        noise.ktc_fc(0.0, 70)


def test_rss():
    assert noise.rss([3.0, 4.0]) == pytest.approx(5.0)
    assert noise.rss([4.0, 3.0, 0.0]) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        noise.rss([1.0, -0.5])


# FIT

def frequencies():
    return [0.1 * 10 ** (k / 10) for k in range(81)]


def test_fit_recovers_flicker_and_floor():
    freqs = frequencies()
    psd = [2.1e-10 * f ** -1.15 + 6.2e-14 for f in freqs]
    fit = noise.fit_flicker(freqs, psd)
    assert fit.alpha == pytest.approx(1.15, abs=1e-3)
    assert fit.amplitude == pytest.approx(2.1e-10, rel=1e-2)
    assert fit.floor == pytest.approx(6.2e-14, rel=2e-2)
    assert fit(10) == pytest.approx(2.1e-10 * 10 ** -1.15, rel=1e-2)


def test_fit_of_pure_flicker_has_no_floor():
    freqs = frequencies()
    fit = noise.fit_flicker(freqs, [3e-11 * f ** -0.9 for f in freqs])
    assert fit.alpha == pytest.approx(0.9, abs=1e-3)
    assert fit.floor == pytest.approx(0.0, abs=1e-16)


def test_fit_refuses_a_spectrum_of_another_shape():
    freqs = frequencies()
    lorentzian = [1e-12 / (1 + (f / 3.0) ** 2) for f in freqs]
    with pytest.raises(ValueError):
        noise.fit_flicker(freqs, lorentzian)
    with pytest.raises(ValueError):
        noise.fit_flicker(freqs, [0.0] * len(freqs))
    with pytest.raises(ValueError):
        noise.fit_flicker(freqs[40:], [1e-12] * 41)


# SPECTRUM FILES

def rawfile(path, freqs, vectors, points=None, scramble=False):
    names = ["frequency", *vectors]
    lines = ["Title: * noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(freqs)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(freqs):
        lines.append(f" {point + 1 if scramble and point == 1 else point}\t{frequency:.16e}")
        lines += [f"\t{values[point]:.16e}" for values in vectors.values()]
    path.write_text("\n".join(lines) + "\n")
    return path


def device_spectra():
    freqs = [1.0, 10.0, 100.0]
    m2 = [3e-6, 1e-6, 4e-7]
    p0 = [4e-6, 1.5e-6, 3e-7]
    total = [math.hypot(a, b) for a, b in zip(m2, p0)]
    return freqs, {
        "inoise_spectrum": total,
        "onoise_n.xpacket.x9.nsg13_hv_pmos": m2,
        "onoise_n.xpacket.x9.nsg13_hv_pmos_flicker": m2,
        "onoise_n.xdac.x1.nr1": p0,
        "onoise_n.xdac.x1.nr1_body 1/f noise": p0,
        "onoise_spectrum": total,
    }


def test_rawfile_reads_back(tmp_path):
    freqs, vectors = device_spectra()
    read_freqs, spectra = noise.read_spectra(rawfile(tmp_path / "s.raw", freqs, vectors))
    assert read_freqs == freqs
    assert spectra["onoise_n.xdac.x1.nr1_body 1/f noise"] == vectors["onoise_n.xdac.x1.nr1"]
    totals = noise.device_totals(spectra)
    assert sorted(totals) == ["xdac.x1.nr1", "xpacket.x9.nsg13_hv_pmos"]
    psd, chosen = noise.group_psd(totals, {"xpacket.x9"})
    assert chosen == ["xpacket.x9.nsg13_hv_pmos"]
    assert psd == pytest.approx([v * v for v in vectors["onoise_n.xpacket.x9.nsg13_hv_pmos"]])


def test_missing_or_garbled_rawfile_fails(tmp_path):
    freqs, vectors = device_spectra()
    with pytest.raises(ValueError):
        noise.read_spectra(tmp_path / "absent.raw")
    with pytest.raises(ValueError):
        noise.read_spectra(rawfile(tmp_path / "short.raw", freqs, vectors, points=4))
    with pytest.raises(ValueError):
        noise.read_spectra(rawfile(tmp_path / "order.raw", freqs, vectors, scramble=True))
    bad = dict(vectors, onoise_spectrum=[1e-6, float("nan"), 1e-7])
    with pytest.raises(ValueError):
        noise.read_spectra(rawfile(tmp_path / "nan.raw", freqs, bad))
    (tmp_path / "text.raw").write_text("Error: no such vector\n")
    with pytest.raises(ValueError):
        noise.read_spectra(tmp_path / "text.raw")
    truncated = rawfile(tmp_path / "cut.raw", freqs, vectors).read_text()
    (tmp_path / "cut.raw").write_text(truncated[:-40])
    with pytest.raises(ValueError):
        noise.read_spectra(tmp_path / "cut.raw")


def test_devices_that_do_not_add_up_fail(tmp_path):
    freqs, vectors = device_spectra()
    vectors["onoise_spectrum"] = [2 * value for value in vectors["onoise_spectrum"]]
    _, spectra = noise.read_spectra(rawfile(tmp_path / "s.raw", freqs, vectors))
    with pytest.raises(ValueError):
        noise.device_totals(spectra)


def test_group_without_vectors_fails():
    with pytest.raises(ValueError):
        noise.group_psd({"xdac.x1.nr1": [1e-7]}, {"xpacket.x9"})


# DEVICES BY THEIR NETS

def test_m2_is_found_in_both_parts_with_its_source():
    found, source = noise.transfer_devices(cells()["packet_generator"])
    assert sorted(device.name for device in found) == ["x10", "x9"]
    assert source == "s"


def test_p0_and_its_string_are_found_apart_from_the_divider():
    diodes, node, string = noise.replica_devices(cells()["trim_dac"])
    assert sorted(device.name for device in diodes) == ["x1", "x2"]
    assert node == "np"
    assert sorted(device.name for device in string) == ["x13", "x5", "x6"]


def test_m1_is_the_nmos_between_in_and_int():
    found = noise.input_devices(cells()["direct_injection"])
    assert [device.name for device in found] == ["x20"]


def test_missing_devices_fail():
    found = cells()
    packet = found["packet_generator"]
    packet.devices = [device for device in packet.devices if device.gate != "vg"]
    with pytest.raises(ValueError):
        noise.transfer_devices(packet)
    dac = found["trim_dac"]
    dac.devices = [device for device in dac.devices if device.name != "x13"]
    with pytest.raises(ValueError):
        noise.replica_devices(dac)
    with pytest.raises(ValueError):
        noise.input_devices(noise.Cell("direct_injection", ["in", "int"], []))


def test_no_well_node_without_w():
    found = cells()
    transfer, _ = noise.transfer_devices(found["packet_generator"])
    assert noise.well_node(found["packet_generator"], found["trim_dac"], transfer) is None


def test_follower_on_w_is_found():
    found = with_well()
    transfer, _ = noise.transfer_devices(found["packet_generator"])
    well = noise.well_node(found["packet_generator"], found["trim_dac"], transfer)
    assert well == "w"
    followers = noise.follower_devices([found["packet_generator"], found["trim_dac"]], well, transfer)
    assert sorted(device.name for device in followers["packet_generator"]) == ["x30", "x31"]


def test_w_without_a_follower_fails():
    found = with_well(follower=False)
    transfer, _ = noise.transfer_devices(found["packet_generator"])
    well = noise.well_node(found["packet_generator"], found["trim_dac"], transfer)
    with pytest.raises(ValueError, match="follower"):
        noise.follower_devices([found["packet_generator"], found["trim_dac"]], well, transfer)


def test_instances_meet_nets_by_port_name():
    packet = cells()["packet_generator"]
    assert noise.instance("xpacket", packet, {"int": "int_packet"}) == \
        "xpacket vdd 0 clk dec vg vlow int_packet packet_generator"
    assert noise.inner("xpacket", packet, "s") == "xpacket.s"
    assert noise.inner("xpacket", packet, "vg") == "vg"
