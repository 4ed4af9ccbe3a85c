from benches import packet_rate


# TRIM DAC AT A FIXED CODE

def trim_levels(text):
    """{bit: level} of the trim sources in a deck."""
    levels = {}
    for line in text.splitlines():
        if line.startswith("vtrim"):
            name, _, _, level = line.split()
            levels[int(name[len("vtrim"):])] = level
    return levels


def test_code_16_drives_the_top_bit_alone():
    assert trim_levels("\n".join(packet_rate.circuit(16))) == {4: "{vdd}", 3: "0", 2: "0", 1: "0", 0: "0"}


def test_code_1_drives_the_bottom_bit_alone():
    assert trim_levels("\n".join(packet_rate.circuit(1))) == {4: "0", 3: "0", 2: "0", 1: "0", 0: "{vdd}"}


def test_trim_inputs_are_driven_through_1_kohm():
    lines = packet_rate.circuit()
    for bit in range(5):
        assert f"rtrim{bit} trim{bit}_source trim{bit} 1k" in lines


def test_int_follows_the_dacs_vref_through_the_ammeter():
    lines = packet_rate.circuit()
    assert "eint int 0 vref 0 1" in lines
    assert "vpacket int_packet int 0" in lines
    assert not any(line.startswith("vint ") for line in lines)
    assert any(line.startswith("xdac vdd 0 iref trim4 trim3 trim2 trim1 trim0 vg vb vref vclamp vbn vlow vbp trim_dac")
               for line in lines)


def test_deck_reads_int_level_and_no_stand_in():
    text = packet_rate.deck([2, 2, 10, 10, 10])
    assert "meas tran int_v find v(int) at=1n" in text
    assert "rabove" not in text and "xreplica" not in text
