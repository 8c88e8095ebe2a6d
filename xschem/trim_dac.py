# Writes trim_dac.sch as plain xschem text: python3 xschem/trim_dac.py > xschem/trim_dac.sch
import sys

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
CPARA = "sg13g2_pr/cap_cpara.sym"

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {Written by xschem/trim_dac.py; edit the script, not this file} -400 -700 0 0 0.3 0.3 {}"]
label_count = 0


def label(x, y, net, right=False):
    global label_count
    label_count += 1
    flip = 1 if right else 0
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count} lab={net}}}")


def text(x, y, words):
    lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")


def nmos(name, x, y, w, l, ng, d, g, s, b, note):
    lines.append(f"C {{{NMOS}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_nmos spiceprefix=X}}")
    label(x + 20, y - 30, d, True)
    label(x - 20, y, g)
    label(x + 20, y + 30, s, True)
    label(x + 20, y, b, True)
    text(x + 70, y - 10, note)


def pmos(name, x, y, w, l, ng, s, g, d, b, note):
    lines.append(f"C {{{PMOS}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_pmos spiceprefix=X}}")
    label(x + 20, y - 30, s, True)
    label(x - 20, y, g)
    label(x + 20, y + 30, d, True)
    label(x + 20, y, b, True)
    text(x + 70, y - 10, note)


ports = ["t4", "t3", "t2", "t1", "t0", "d1p", "d1n", "nb_dac", "vdd", "vss"]
for index, port in enumerate(ports):
    lines.append(f"C {{iopin.sym}} -400 {-600 + 20 * index} 0 0 {{name=p{index + 1} lab={port}}}")

switch_unit = float(sys.argv[1]) if len(sys.argv) > 1 else 0.35

for bit in range(5):
    units = 2 ** bit
    x = 900 * (4 - bit)
    code = f"t{bit}"
    complement = f"t{bit}_b"
    tail = f"tail{bit}"
    text(x - 60, -560, f"bit {bit}, {units} unit{'s' if units > 1 else ''}")

    # complement of the code bit
    pmos(f"MIP{bit}", x, -420, "1u", "0.13u", 1, "vdd", code, complement, "vdd",
         "complement of the code bit, light load")
    nmos(f"MIN{bit}", x, -300, "0.5u", "0.13u", 1, complement, code, "vss", "vss",
         "small inverter, static load")

    # steering pair
    switch_width = switch_unit * units
    switch_fingers = max(1, units // 4)
    width_text = f"{switch_width:g}u"
    nmos(f"MSP{bit}", x - 100, -120, width_text, "0.13u", switch_fingers, "d1p", code, tail, "vss",
         f"{switch_unit:g}u per unit, about 50 mV drop")
    nmos(f"MSN{bit}", x + 350, -120, width_text, "0.13u", switch_fingers, "d1n", complement, tail, "vss",
         f"matches MSP{bit}")

    # unit current sources by fingers
    nmos(f"MU{bit}", x, 60, f"{4 * units}u", "1u", units, tail, "nb_dac", "vss", "vss",
         f"{units} unit{'s' if units > 1 else ''} of 4u/1u, mirrors the 4-unit bias diode")

# wire loads
lines.append(f"C {{{CPARA}}} 4600 -120 0 0 {{name=C1 model=cparasitic C=5f spiceprefix=X}}")
label(4600, -150, "d1p")
label(4600, -90, "vss")
lines.append(f"C {{{CPARA}}} 4900 -120 0 0 {{name=C2 model=cparasitic C=5f spiceprefix=X}}")
label(4900, -150, "d1n")
label(4900, -90, "vss")
text(4560, -40, "DAC wiring to d1p/d1n, about 40 um of metal 2")

print("\n".join(lines))
