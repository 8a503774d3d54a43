import re

import pytest

from kanfilt import extracted, kit

FINGERS = 14
DEVICES = {
    "pfet": ("sky130_fd_pr__pfet_01v8_lvt", 0.35, -0.7),
    "nfet": ("sky130_fd_pr__nfet_01v8_lvt", 3.6, 0.7),
}


def drawn(model, length):
    # fingers as Magic extracts them, every other one with drain and source swapped
    lines = [".subckt cell drain gate source bulk"]
    for index in range(FINGERS):
        ends = "drain gate source" if index % 2 == 0 else "source gate drain"
        lines.append(f"X{index} {ends} bulk {model} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l={length}")
    return "\n".join(lines + [".ends", ""])


def deck(corner, model, length, bias):
    _, devices, _ = extracted.read(drawn(model, length))
    merged = extracted.merge(devices)
    assert len(merged) == 1
    line = extracted.device_line(merged[0], 0)
    text = f"fingers against separate devices\n{kit.header(corner)}"
    text += f"vgate gate 0 {bias}\nvdrain drain 0 {bias}\n"
    # separate devices, the project's merged line, and one wide device
    for index in range(FINGERS):
        text += f"vseparate{index} drain separate{index} 0\n"
        text += (f"xseparate{index} separate{index} gate 0 0 {model} w=1 l={length} nf=1 m=1 mult=1 "
                 "ad=0.29 as=0.29 pd=2.58 ps=2.58\n")
    text += "vfinger drain finger 0\n" + re.sub(r"^X0 drain gate source bulk", "xfinger finger gate 0 0", line) + "\n"
    text += "vwide drain wide 0\n"
    text += (f"xwide wide gate 0 0 {model} w={FINGERS} l={length} nf={FINGERS} m=1 mult=1 "
             f"ad={0.29 * FINGERS} as={0.29 * FINGERS} pd={2.58 * FINGERS} ps={2.58 * FINGERS}\n")
    separate = " + ".join(f"i(vseparate{index})" for index in range(FINGERS))
    text += f""".control
op
let separate = {separate}
let finger = i(vfinger)
let wide = i(vwide)
print separate finger wide
echo "$&separate $&finger $&wide" > currents.txt
.endc
.end
"""
    return text


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
@pytest.mark.parametrize("device", ["pfet", "nfet"])
def test_merged_fingers_carry_the_separate_devices_current(tmp_path, corner, device):
    model, length, bias = DEVICES[device]
    kit.run(deck(corner, model, length, bias), tmp_path, done="currents.txt")
    separate, finger, wide = (abs(float(value)) for value in (tmp_path / "currents.txt").read_text().split())
    assert separate > 1e-6
    assert finger == pytest.approx(separate, rel=1e-3)
    if device == "pfet":
        # one wide device takes the shift of its whole width, about 15 mV less than a drawn finger
        assert abs(wide / separate - 1) > 1e-2


def test_merged_line_is_one_finger_counted():
    _, devices, _ = extracted.read(drawn("sky130_fd_pr__pfet_01v8_lvt", 0.35))
    line = extracted.device_line(extracted.merge(devices)[0], 0)
    assert f" w=1 l=0.35 nf=1 m={FINGERS} mult={FINGERS} " in line
    assert "ad=0.29 as=0.29 pd=2.58 ps=2.58" in line
