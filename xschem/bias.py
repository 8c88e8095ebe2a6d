"""Writes xschem/bias.sch from the device table below: python3 xschem/bias.py xschem/bias.sch"""
import sys

PORTS = ["vdd", "vss", "ifp", "ifn", "pb_fb", "pb_inj", "nb_ls", "nb_dac",
         "vlo_p", "vlo_n", "vcm_if", "cal_en", "cal_dir"]

P = dict(
    rb_l="78u", bm_l="1u", bm_scale=1.0,        # beta multiplier resistor length, 3 bends
    rdac_l="42.3u", rdacp_l="13.5u",   # dac reference resistor lengths, rsil (1 bend) and rppd
    fb_sink_w="6u", fb_sink_ng=3,
    inj_sink_w="10u", inj_sink_ng=5,
    ls_src_w="36u", ls_src_ng=9,
    cal_sink_w="5u", cal_sink_ng=2,
    cal_src_w="11.6u", cal_src_ng=2,
    ota_tail_w="16u", ota_tail_ng=8,
    amp_tail_w="4u", amp_tail_ng=1,
    cd1r="10u", cvcm="50u", cout="50u",
    rleak_l="96u", rleak_b=7, ota_p_w="128u", ota_p_ng=32,
    dq_tail_w="1u", dq_tail_ng=1, cdq="60u",
    rq_l="160u",                      # quad share resistor
    ct="20u",                         # side of the dac mirror loop's Miller capacitor
)
if len(sys.argv) > 2:
    for item in sys.argv[2:]:
        key, value = item.split("=")
        P[key] = type(P[key])(value) if not isinstance(P[key], str) else value

groups = []


def group(title):
    groups.append((title, []))


def nmos(name, w, l, ng, d, g, s, b, note):
    groups[-1][1].append(("nmos", name, dict(w=w, l=l, ng=ng), dict(D=d, G=g, S=s, B=b), note))


def pmos(name, w, l, ng, d, g, s, b, note):
    groups[-1][1].append(("pmos", name, dict(w=w, l=l, ng=ng), dict(D=d, G=g, S=s, B=b), note))


def res(model, name, w, l, plus, minus, body, note, bends=0):
    groups[-1][1].append((model, name, dict(w=w, l=l, b=bends, body=body), dict(P=plus, M=minus), note))


def cmim(name, w, l, top, bottom, note):
    groups[-1][1].append(("cmim", name, dict(w=w, l=l), dict(P=top, M=bottom), note))


def amplifier(prefix, tail, pair, gate_a, gate_b, diode, out, notes):
    """A PMOS-input amplifier of five devices: tail PREFIX5 from pbias, pair PREFIX1 (gate_a, on the
    mirror's diode side) and PREFIX2 (gate_b, on the output side), and an NMOS mirror load PREFIX3/4
    at 2u/2u. tail and pair are (w, ng) at L = 1u; notes gives the five size reasons in that order."""
    node = f"{prefix[1].lower()}tail"
    pmos(f"{prefix}5", tail[0], "1u", tail[1], node, "pbias", "vdd", "vdd", notes[0])
    pmos(f"{prefix}1", pair[0], "1u", pair[1], diode, gate_a, node, node, notes[1])
    pmos(f"{prefix}2", pair[0], "1u", pair[1], out, gate_b, node, node, notes[2])
    nmos(f"{prefix}3", "2u", "2u", 1, diode, diode, "vss", "vss", notes[3])
    nmos(f"{prefix}4", "2u", "2u", 1, out, diode, "vss", "vss", notes[4])


# beta multiplier
group("constant-gm reference")
nmos("MB1", f"{8*P['bm_scale']:.3g}u", P["bm_l"], 4, "nbias", "nbias", "vss", "vss", "1x, sets Vov for I = V(rb)/R")
nmos("MB2", f"{32*P['bm_scale']:.3g}u", P["bm_l"], 16, "pbias", "nbias", "rb", "vss", "4x of MB1")
res("rsil", "RB", "1u", P["rb_l"], "rb", "vss", "vss", "sets about 48 uA, tune by l", bends=3)
pmos("MP1", "16u", "1u", 8, "pbias", "pbias", "vdd", "vdd", "1:1 mirror, long L for PSRR")
pmos("MP2", "16u", "1u", 8, "nbias", "pbias", "vdd", "vdd", "1:1 with MP1")

group("start-up")
pmos("MS2", "0.5u", "10u", 1, "su", "vss", "vdd", "vdd", "weak pull-up, under 1 uA")
nmos("MS3", "2u", "1u", 1, "su", "nbias", "vss", "vss", "holds su low once running")
nmos("MS1", "1u", "0.5u", 1, "pbias", "su", "vss", "vss", "kicks pbias low at power-up")

group("core mirror references")
nmos("MNF", f"{float(P['fb_sink_w'][:-1])*P['bm_scale']:.3g}u", P["bm_l"], P["fb_sink_ng"], "pb_fb", "nbias", "vss", "vss", "36 uA base into the pb_fb diode; MX2 adds the drain control's share")
pmos("MPF", "5u", "0.3u", 1, "pb_fb", "pb_fb", "vdd", "vdd", "1:48 of M11, one finger")
nmos("MNI", f"{float(P['inj_sink_w'][:-1])*P['bm_scale']:.3g}u", P["bm_l"], P["inj_sink_ng"], "pb_inj", "nbias", "vss", "vss", "62.5 uA into the pb_inj diode")
pmos("MPI", "5u", "0.3u", 1, "pb_inj", "pb_inj", "vdd", "vdd", "1:24 of M7, one finger")
pmos("MPL", P["ls_src_w"], "1u", P["ls_src_ng"], "nb_ls", "pbias", "vdd", "vdd", "108 uA base into the nb_ls diode; MXL adds the drain control's share")
nmos("MNL", "4u", "0.3u", 1, "nb_ls", "nb_ls", "vss", "vss", "1:6 of M13, one finger")

group("dac unit current")
for index in range(8):
    top = ["vdd", "div1", "div2", "div3", "div4", "div5", "div6", "vdac"][index]
    bottom = ["div1", "div2", "div3", "div4", "div5", "div6", "vdac", "vss"][index]
    res("rppd", f"RD{index + 1}", "0.5u", "20u", top, bottom, "vss", "vdd/8 divider, 8 equal units of about 10 kohm: about 14 uA from vdd" if index == 0 else "divider unit, matches RD1")
amplifier("MA", (P["amp_tail_w"], P["amp_tail_ng"]), ("2u", 1), "vdac", "vrdac", "aout_b", "ngdac", (
    "amplifier tail, about 10 uA", "input pair, L of 1u for matching at 5 uA a side", "matched to MA1",
    "mirror load, L of 2u for matching and output resistance", "matched to MA3"))
cmim("CA", "10u", "10u", "ngdac", "vss", "dominant pole of the dac loop")
nmos("MNR", "40u", "1u", 8, "pdac", "ngdac", "vrdac", "vss", "forces vdd/8 across RDAC and RDACP")
res("rsil", "RDAC", "1u", P["rdac_l"], "vrdac", "vrdm", "vss", "a quarter of the dac reference, 600 ohm; I = vdd/8/R = 61 uA sets the 0.69 mV step", bends=1)
res("rppd", "RDACP", "2u", P["rdacp_l"], "vrdm", "vss", "vss", "three quarters, 1.8 kohm: cuts the temperature coefficient to a quarter of rsil's, so the step tracks the pin transconductance")
pmos("MPD", "32u", "1u", 8, "pdac", "pdac", "vdd", "vdd", "diode of the dac mirror")
pmos("MPM", "32u", "1u", 8, "ydac", "pdac", "vdd", "vdd", "1:1 copy into MND")
nmos("MSR", "1.4u", "0.13u", 1, "ydac", "vdd", "xdac", "vss", "copy of the four-unit steering switch, on: MND's drain sits as far below ydac as a unit's below d1")
nmos("MND", "16u", "1u", 4, "xdac", "nb_dac", "vss", "vss", "four dac units, 4 x 15 uA; its gate is set by MT1 to MT5, not by a diode")
amplifier("MT", (P["amp_tail_w"], P["amp_tail_ng"]), ("8u", 2), "ydac", "div6", "tout_b", "nb_dac", (
    "amplifier tail, about 10 uA, as the dac loop", "input pair as MQ1, weak inversion at a 0.3 V input; senses ydac",
    "matched to MT1; holds ydac at vdd/4, the d1 level, so the units and MND see one drain voltage",
    "mirror load, as MA3", "matched to MT3"))
cmim("CT", P["ct"], P["ct"], "ydac", "nb_dac", "Miller capacitor across MND, about 0.6 pF: the loop crosses 0 dB at 65 to 82 MHz with 76 to 82 deg of margin over the corners")

group("quad share")
amplifier("MU", (P["amp_tail_w"], P["amp_tail_ng"]), ("2u", 1), "vdac", "vrq", "uout_b", "ngq", (
    "amplifier tail, about 10 uA, as the dac loop", "input pair at vdd/8, as the dac loop", "matched to MU1",
    "mirror load, as MA3", "matched to MU3"))
cmim("CU", "10u", "10u", "ngq", "vss", "dominant pole of the loop, as CA")
nmos("MNQ", "40u", "1u", 8, "pq", "ngq", "vrq", "vss", "forces vdd/8 across RQ")
res("rsil", "RQ", "1u", P["rq_l"], "vrq", "vss", "vss", "rsil alone, 1.1 kohm: 125 uA that follows vdd/R like the signal current, so the quad keeps its share of it at every corner")
pmos("MPQ", "44.8u", "0.3u", 8, "pq", "pq", "vdd", "vdd", "diode of the quad share, the density of MPS")

group("1:8 replica of one mixer half")
nmos("M1R", "20u", "0.13u", 4, "d1r", "vcm_if", "vss", "vss", "1:8 of M1")
pmos("M7R", "15u", "0.3u", 3, "d1r", "pb_inj", "vdd", "vdd", "1:8 of M7")
nmos("MDR", "8u", "1u", 2, "d1r", "nb_dac", "vss", "vss", "two dac units, 31/16 of the mid code")
nmos("M3R", "10u", "0.13u", 2, "vlo_r", "vlo_r", "d1r", "vss", "1:4 of one switch, diode")
pmos("MPS", "89.6u", "0.3u", 16, "vlo_r", "pq", "vdd", "vdd", "250 uA, twice MPQ: sets the quad at 8 x 250 uA through the replica; wide, so it stays saturated with 0.15 V across it at ss_cold")
pmos("M9R", "50u", "0.13u", 10, "vss", "d1r", "fsr", "fsr", "1:8 of M9")
pmos("M11R", "30u", "0.3u", 6, "fsr", "pb_fb", "vdd", "vdd", "1:8 of M11")
for index in range(8):
    top = "fsr" if index == 0 else f"rf{index}"
    bottom = "vcm_if" if index == 7 else f"rf{index + 1}"
    res("rsil", f"RFR{index + 1}", "2u", "30u", top, bottom, "vss", "8 x RF in series" if index == 0 else "RF copy")
nmos("M13R", "3u", "0.3u", 1, "vcm_if", "nb_ls", "vss", "vss", "1:8 of M13")
cmim("CR", P["cd1r"], P["cd1r"], "d1r", "vss", "dominant pole of the replica loop")
if P["cvcm"] != "0":
    cmim("CV", P["cvcm"], P["cvcm"], "vcm_if", "vss", "holds vcm_if quiet")

group("M1 drain control")
amplifier("MQ", (P["dq_tail_w"], P["dq_tail_ng"]), ("8u", 2), "div6", "d1r", "qa", "vx", (
    "tail, about 3 uA: low gm keeps the loop slow",
    "8u/1u in weak inversion, low |Vgs| at a 0.3 V input; target vdd/4 from the dac divider",
    "matched to MQ1; senses the replica M1 drain", "mirror load, L of 2u for matching and output resistance",
    "matched to MQ3"))
cmim("CQ", P["cdq"], P["cdq"], "vx", "vss", "about 5 pF dominant pole: settles in 0.3 us with no overshoot, below the servo")
nmos("MX1", "32u", "1u", 8, "xd", "vx", "vss", "vss", "extra level-shift current, about 150 uA at tt; x6 in M13 through the nb_ls diode")
pmos("MXD", "32u", "1u", 8, "xd", "xd", "vdd", "vdd", "diode of the extra-current mirror")
pmos("MXL", "32u", "1u", 8, "nb_ls", "xd", "vdd", "vdd", "1:1 into the nb_ls diode")
nmos("MX2", "4u", "1u", 1, "pb_fb", "vx", "vss", "vss", "1:8 of MX1 out of the pb_fb diode: x48 in M11 equals the x6 in M13, so M9 keeps its current")

group("common-mode servo")
res("rppd", "RSP", "0.5u", "38u", "ifp", "ifcm", "vss", "20 kohm sense: a load 400 times the 50 ohm source")
res("rppd", "RSN", "0.5u", "38u", "ifn", "ifcm", "vss", "matches RSP")
nmos("MO5", f"{float(P['ota_tail_w'][:-1])*P['bm_scale']:.3g}u", P["bm_l"], P["ota_tail_ng"], "otail", "nbias", "vss", "vss", "tail, about 94 uA for servo loop gain")
nmos("MO1", "40u", "0.5u", 8, "oa", "ifcm", "otail", "vss", "weak inversion, low Vgs for headroom")
nmos("MO2", "40u", "0.5u", 8, "ob", "vcm_if", "otail", "vss", "matched to MO1")
pmos("MO3", P["ota_p_w"], "2u", P["ota_p_ng"], "oa", "oa", "vdd", "vdd", "load diode")
pmos("MO4", P["ota_p_w"], "2u", P["ota_p_ng"], "ob", "ob", "vdd", "vdd", "load diode")
pmos("MO6", P["ota_p_w"], "2u", P["ota_p_ng"], "vlo_cm", "ob", "vdd", "vdd", "1:1 source to the output")
pmos("MO7", P["ota_p_w"], "2u", P["ota_p_ng"], "oc2", "oa", "vdd", "vdd", "1:1 to the output sink")
nmos("MO8", "16u", "2u", 8, "oc1", "oc1", "vss", "vss", "sink mirror diode, L of 2u for output resistance")
nmos("MO8C", "16u", "2u", 8, "oc2", "oc2", "oc1", "vss", "cascode diode")
nmos("MO9", "16u", "2u", 8, "oc3", "oc1", "vss", "vss", "1:1 sink to the output")
nmos("MO9C", "16u", "2u", 8, "vlo_cm", "oc2", "oc3", "vss", "cascode, raises the output resistance")
cmim("CO", P["cout"], P["cout"], "vlo_cm", "vss", "dominant pole, sets 2 MHz")
res("rppd", "RLK", "0.5u", P["rleak_l"], "vlo_cm", "vlo_r", "vss", "centres vlo_cm on vlo_r", bends=P["rleak_b"])
res("rppd", "RCP", "0.5u", "28u", "vlo_cm", "vlo_p", "vss", "R_cal, 15k")
res("rppd", "RCN", "0.5u", "28u", "vlo_cm", "vlo_n", "vss", "R_cal, 15k")

group("calibration")
pmos("MIP", "1u", "0.13u", 1, "cal_dir_b", "cal_dir", "vdd", "vdd", "small inverter: drives one 4u gate, static")
nmos("MIN", "0.5u", "0.13u", 1, "cal_dir_b", "cal_dir", "vss", "vss", "half the PMOS width for the mobility ratio")
pmos("MJP", "1u", "0.13u", 1, "cal_en_b", "cal_en", "vdd", "vdd", "small inverter: drives one 4u gate, static")
nmos("MJN", "0.5u", "0.13u", 1, "cal_en_b", "cal_en", "vss", "vss", "half the PMOS width for the mobility ratio")
nmos("MK", f"{float(P['cal_sink_w'][:-1])*P['bm_scale']:.3g}u", P["bm_l"], P["cal_sink_ng"], "ck1", "nbias", "vss", "vss", "30 uA, 0.45 V across R_cal")
nmos("MKE", "2u", "0.13u", 1, "ck2", "cal_en", "ck1", "vss", "enable switch, short L leaks least here")
nmos("MKN", "4u", "0.13u", 1, "vlo_n", "cal_dir", "ck2", "vss", "steers to vlo_n")
nmos("MKP", "4u", "0.13u", 1, "vlo_p", "cal_dir_b", "ck2", "vss", "steers to vlo_p")
pmos("MC", P["cal_src_w"], "1u", P["cal_src_ng"], "cc1", "pbias", "vdd", "vdd", "returns the sink current to vlo_cm")
pmos("MCE", "4u", "0.13u", 1, "vlo_cm", "cal_en_b", "cc1", "vdd", "enable switch")


def fmt_params(kind, name, params):
    if kind in ("nmos", "pmos"):
        model = f"sg13_lv_{kind}"
        return f"name={name} l={params['l']} w={params['w']} ng={params['ng']} m=1 model={model} spiceprefix=X"
    if kind in ("rsil", "rppd"):
        return (f"name={name} w={params['w']} l={params['l']} model={kind} body={params['body']} "
                f"spiceprefix=X b={params['b']} m=1")
    if kind == "cmim":
        return f"name={name} model=cap_cmim w={params['w']} l={params['l']} m=1 spiceprefix=X"
    raise ValueError(kind)


SYMBOL = dict(nmos="sg13g2_pr/sg13_lv_nmos.sym", pmos="sg13g2_pr/sg13_lv_pmos.sym",
              rsil="sg13g2_pr/rsil.sym", rppd="sg13g2_pr/rppd.sym", cmim="sg13g2_pr/cap_cmim.sym")
PIN_XY = dict(
    nmos=dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
    pmos=dict(S=(20, -30), G=(-20, 0), D=(20, 30), B=(20, 0)),
    rsil=dict(P=(0, -30), M=(0, 30)), rppd=dict(P=(0, -30), M=(0, 30)),
    cmim=dict(P=(0, -30), M=(0, 30)),
)

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {Written by xschem/bias.py; edit the script, not this file} -400 -700 0 0 0.3 0.3 {}"]
for index, port in enumerate(PORTS):
    lines.append(f"C {{iopin.sym}} -400 {-600 + 20 * index} 0 0 {{name=p{index + 1} lab={port}}}")

label_count = 0
per_row = 8
y_group = 0
for title, devices in groups:
    lines.append(f"T {{{title}}} 0 {y_group - 110} 0 0 0.4 0.4 {{}}")
    for index, (kind, name, params, nets, note) in enumerate(devices):
        x = 300 * (index % per_row)
        y = y_group + 260 * (index // per_row)
        lines.append(f"C {{{SYMBOL[kind]}}} {x} {y} 0 0 {{{fmt_params(kind, name, params)}}}")
        for pin, (dx, dy) in PIN_XY[kind].items():
            label_count += 1
            flip = 0 if pin == "G" else 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label_count} lab={nets[pin]}}}")
        lines.append(f"T {{{note}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}")
    rows = (len(devices) + per_row - 1) // per_row
    y_group += 260 * rows + 200

out = sys.argv[1] if len(sys.argv) > 1 else "bias.sch"
with open(out, "w") as handle:
    handle.write("\n".join(lines) + "\n")
