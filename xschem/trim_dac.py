# Writes trim_dac.sch as plain xschem text: python3 xschem/trim_dac.py > xschem/trim_dac.sch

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


ports = ["t4", "t3", "t2", "t1", "t0", "d1p", "d1n", "pb_dac", "pc_dac", "vdd", "vss"]
for index, port in enumerate(ports):
    lines.append(f"C {{iopin.sym}} -400 {-600 + 20 * index} 0 0 {{name=p{index + 1} lab={port}}}")

for bit in range(5):
    units = 2 ** bit
    plural = "s" if units > 1 else ""
    x = 900 * (4 - bit)
    code = f"t{bit}"
    complement = f"t{bit}_b"
    source = f"unit{bit}"
    tail = f"tail{bit}"
    text(x - 60, -560, f"bit {bit}, {units} unit{plural}")

    # complement of the code bit
    pmos(f"MIP{bit}", x, -420, "1u", "0.13u", 1, "vdd", code, complement, "vdd",
         "complement of the code bit, light load")
    nmos(f"MIN{bit}", x, -300, "0.5u", "0.13u", 1, complement, code, "vss", "vss",
         "small inverter, static load")

    # unit sources by fingers
    pmos(f"MU{bit}", x, -120, f"{16 * units}u", "1u", 4 * units, "vdd", "pb_dac", source, "vdd",
         f"{units} unit{plural} of 16u/1u, 0.7 % current sigma a unit; mirrors the four-unit reference MPD")

    # cascode
    pmos(f"MC{bit}", x, 60, f"{8 * units}u", "0.5u", 2 * units, source, "pc_dac", tail, "vdd",
         "8u/0.5u a unit, wide for a small Vdsat; holds the unit's drain where MPDC holds MPD's, whatever d1 does")

    # steering pair; a high bit sources into d1n, so the quad's differential current rises with the code
    switch_width = 1.5 * units
    switch_fingers = max(1, units // 4)
    pmos(f"MSP{bit}", x - 100, 240, f"{switch_width:g}u", "0.13u", switch_fingers, tail, code, "d1p", "vdd",
         "1.5u a unit, on with its gate at vss: its source sits 0.6 to 0.72 V up, enough to keep it saturated "
         "at the d1 level and low enough to leave the cascode room at ss_cold")
    pmos(f"MSN{bit}", x + 350, 240, f"{switch_width:g}u", "0.13u", switch_fingers, tail, complement, "d1n", "vdd",
         f"matches MSP{bit}")

# wire loads
lines.append(f"C {{{CPARA}}} 4600 -120 0 0 {{name=C1 model=cparasitic C=5f spiceprefix=X}}")
label(4600, -150, "d1p")
label(4600, -90, "vss")
lines.append(f"C {{{CPARA}}} 4900 -120 0 0 {{name=C2 model=cparasitic C=5f spiceprefix=X}}")
label(4900, -150, "d1n")
label(4900, -90, "vss")
text(4560, -40, "DAC wiring to d1p/d1n, about 40 um of metal 2")

print("\n".join(lines))
