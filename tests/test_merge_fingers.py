import pytest

from layout.merge_fingers import MergeError, merge

HEAD = ["* avemdac_amp, extracted by Magic", ".subckt avemdac_amp A B G S VSS"]
TAIL = [".ends"]


def finger(name, drain, gate, source, ad="0.5p", as_="0.3p"):
    return (f"{name} {drain} {gate} {source} VSS sg13_lv_nmos ad={ad} pd=2u as={as_} ps=1u "
            f"w=1.5u l=1u pre_layout=0")


def devices(lines):
    return [line for line in lines if line.startswith("XM")]


def test_fingers_on_the_same_nets_become_one_device():
    out = merge(HEAD + [finger("X0", "A", "G", "S"), finger("X1", "A", "G", "S")] + TAIL)
    (device,) = devices(out)
    assert " w=3u " in device and " ng=2 " in device
    assert " ad=1p " in device and " as=0.6p " in device


def test_source_and_drain_swapped_still_merge_with_their_areas():
    out = merge(HEAD + [finger("X0", "A", "G", "S", ad="0.5p", as_="0.3p"),
                        finger("X1", "S", "G", "A", ad="0.3p", as_="0.5p")] + TAIL)
    (device,) = devices(out)
    assert device.split()[1:4] == ["A", "G", "S"]
    assert " ad=1p " in device and " as=0.6p " in device


def test_other_gate_or_length_stays_apart():
    other_length = finger("X2", "A", "G", "S").replace("l=1u", "l=0.5u")
    out = merge(HEAD + [finger("X0", "A", "G", "S"), finger("X1", "A", "B", "S"), other_length] + TAIL)
    assert len(devices(out)) == 3


def test_shorted_dummy_is_dropped_and_capacitors_kept():
    out = merge(HEAD + [finger("X0", "A", "G", "S"), finger("X1", "VSS", "VSS", "VSS"),
                        "Cw0 A B 1.5e-16", "X9 A B cap_cmim l=4.4u w=4.4u"] + TAIL)
    assert len(devices(out)) == 1
    assert "Cw0 A B 1.5e-16" in out and "X9 A B cap_cmim l=4.4u w=4.4u" in out
    assert "1 shorted dummies dropped" in out[1]


def test_garbled_value_fails():
    with pytest.raises(MergeError):
        merge(HEAD + [finger("X0", "A", "G", "S").replace("w=1.5u", "w=wide")] + TAIL)


def test_missing_ends_fails():
    with pytest.raises(MergeError):
        merge(HEAD + [finger("X0", "A", "G", "S")])


def test_no_transistor_fails():
    with pytest.raises(MergeError):
        merge(HEAD + ["Cw0 A B 1e-16"] + TAIL)
