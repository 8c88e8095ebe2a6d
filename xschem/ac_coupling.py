# Writes ac_coupling.sch as plain xschem text: python3 xschem/ac_coupling.py > xschem/ac_coupling.sch
import sys

lo_side = float(sys.argv[1]) if len(sys.argv) > 1 else 30.0       # um, square MIM
rf_side = float(sys.argv[2]) if len(sys.argv) > 2 else 45.0       # um, square MIM
bias_length = float(sys.argv[3]) if len(sys.argv) > 3 else 3.6    # um, rppd at w=0.5u
gate_wire = sys.argv[4] if len(sys.argv) > 4 else "10f"
rf_wire = sys.argv[5] if len(sys.argv) > 5 else "30f"

CMIM = "sg13g2_pr/cap_cmim.sym"
RPPD = "sg13g2_pr/rppd.sym"
CPARA = "sg13g2_pr/cap_cpara.sym"

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {Written by xschem/ac_coupling.py; edit the script, not this file} -400 -700 0 0 0.3 0.3 {}"]
label_count = 0


def label(x, y, net):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label_count} lab={net}}}")


def text(x, y, words):
    lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")


def two_pin(symbol, attributes, x, y, top, bottom, note):
    lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    if note:
        text(x + 40, y - 10, note)


ports = ["lop", "lon", "lgp", "lgn", "outp", "outn", "rfp", "rfn", "vlo_p", "vlo_n", "vss"]
for index, port in enumerate(ports):
    lines.append(f"C {{iopin.sym}} -400 {-600 + 20 * index} 0 0 {{name=p{index + 1} lab={port}}}")

lo_cap = 1.5 * lo_side * lo_side / 1000
rf_cap = 1.5 * rf_side * rf_side / 1000
bias = 70e-6 / 0.5e-6 + 260 * bias_length / 0.5

# LO coupling, top plate on the gate node
text(-60, -560, "LO coupling")
for column, (gate, source) in enumerate((("lgp", "lop"), ("lgn", "lon"))):
    two_pin(CMIM, f"name=C{column + 1} model=cap_cmim w={lo_side:g}e-6 l={lo_side:g}e-6 m=1 spiceprefix=X",
            600 * column, -420, gate, source,
            f"{lo_cap:.2f} pF, 0.73 dB gate-swing loss at 5.5 GHz" if column == 0 else f"matches C1")

# gate bias
text(-60, -260, "Gate bias")
for column, (bias_net, gate) in enumerate((("vlo_p", "lgp"), ("vlo_n", "lgn"))):
    two_pin(RPPD, f"name=R{column + 1} w=0.5e-6 l={bias_length:g}e-6 model=rppd body=vss spiceprefix=X b=0 m=1",
            600 * column, -120, bias_net, gate,
            f"{bias / 1000:.0f} kohm into the bypass, gate mean settles in about 3 ns" if column == 0 else "matches R1")

# LO bias bypass, so the gate mean settles through the small gate resistor alone
for column, bias_net in enumerate(("vlo_p", "vlo_n")):
    two_pin(CMIM, f"name=C{column + 9} model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X",
            300 + 600 * column, -120, bias_net, "vss",
            "1.94 pF bypass of the LO bias" if column == 0 else "matches C9")

# RF output coupling, bottom plate on the 50 ohm side
text(-60, 40, "RF output coupling")
for column, (output, pad) in enumerate((("outp", "rfp"), ("outn", "rfn"))):
    two_pin(CMIM, f"name=C{column + 3} model=cap_cmim w={rf_side:g}e-6 l={rf_side:g}e-6 m=1 spiceprefix=X",
            600 * column, 180, output, pad,
            f"{rf_cap:.2f} pF, 0.16 dB series loss at 6 GHz" if column == 0 else "matches C3")

# wire loads
text(1260, -560, "Wire loads")
two_pin(CPARA, f"name=C5 model=cparasitic C={gate_wire} spiceprefix=X", 1300, -420, "lgp", "vss", "")
two_pin(CPARA, f"name=C6 model=cparasitic C={gate_wire} spiceprefix=X", 1500, -420, "lgn", "vss", "")
text(1260, -360, "MIM top plate and routing to two switch gates")
two_pin(CPARA, f"name=C7 model=cparasitic C={rf_wire} spiceprefix=X", 1300, 180, "rfp", "vss", "")
two_pin(CPARA, f"name=C8 model=cparasitic C={rf_wire} spiceprefix=X", 1500, 180, "rfn", "vss", "")
text(1260, 240, "MIM bottom plate and wide route to the pad")

print("\n".join(lines))
