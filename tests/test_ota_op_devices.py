import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODELS = {"sg13_lv_pmos": "nsg13_lv_pmos", "sg13_lv_nmos": "nsg13_lv_nmos"}


def instances(cell):
    for line in (ROOT / "circuit" / f"{cell}.sp").read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and fields[5] in MODELS:
            yield fields


def circuit_devices(cell, path):
    return {(f"{path}.{fields[0].lower()}", MODELS[fields[5]]) for fields in instances(cell)}


def listed_devices():
    text = re.sub(r"\n\+", " ", (ROOT / "benches" / "ota_op.sp").read_text())
    found = set()
    for model, devices in re.findall(r"set model = (\S+)\s+set devices = \(([^)]*)\)", text):
        found |= {(device, model) for device in devices.split()}
    return found


def test_every_ota_and_bias_device_is_listed():
    expected = circuit_devices("ota", "xamp.xota") | circuit_devices("bias", "xbias")
    assert len(expected) > 20
    assert listed_devices() == expected


def test_cmfb_holds_switches_only():
    gates = {fields[2] for fields in instances("cmfb")}
    assert gates and gates <= {"rs", "rsb"}
