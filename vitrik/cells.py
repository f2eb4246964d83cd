import math

GRID = 0.005


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 3)


def fingers(width, most):
    count = max(1, math.ceil(round(width / most, 6)))
    return count, snap_up(width / count) * count


def device(name, kind, width, length, d, g, s, b, most_finger=None):
    nf = 1
    if most_finger and width > most_finger:
        nf, width = fingers(width, most_finger)
    return {"name": name, "type": kind, "w": round(width, 3), "l": length, "nf": nf,
            "d": d, "g": g, "s": s, "b": b}


def inverter(prefix, kind, source, wn, wp, length, a, y, vss="vss"):
    n, p = ("nfet_01v8", "pfet_01v8") if kind == "thin" else ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
    return [
        device(f"MN{prefix}", n, wn, length, y, a, vss, vss),
        device(f"MP{prefix}", p, wp, length, y, a, source, source),
    ]


def transmission_gate(prefix, kind, wn, wp, length, a, y, gate, gate_bar, source, most_finger):
    n, p = ("nfet_01v8", "pfet_01v8") if kind == "thin" else ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
    return [
        device(f"MN{prefix}", n, wn, length, y, gate, a, "vss", most_finger),
        device(f"MP{prefix}", p, wp, length, y, gate_bar, a, source, most_finger),
    ]


def nand(prefix, wn, wp, length, a, b, y, source="vddl", third=None):
    inputs = [a, b] + ([third] if third else [])
    stack = [y] + [f"{y}_stack{index}" for index in range(1, len(inputs))] + ["vss"]
    devices = []
    for index, gate in enumerate(inputs):
        letter = "ABC"[index]
        devices.append(device(f"MN{prefix}{letter}", "nfet_01v8", wn * len(inputs) / 2, length,
                              stack[index], gate, stack[index + 1], "vss"))
        devices.append(device(f"MP{prefix}{letter}", "pfet_01v8", wp, length, y, gate, source, source))
    return devices


def chopper(name, switch):
    wn, wp, length, most = switch["wn"], switch["wp"], switch["l"], switch["finger"]
    pairs = [("1", "inp", "outp", "phi1", "phi1b"), ("2", "inn", "outn", "phi1", "phi1b"),
             ("3", "inp", "outn", "phi2", "phi2b"), ("4", "inn", "outp", "phi2", "phi2b")]
    devices = []
    for prefix, a, y, gate, gate_bar in pairs:
        devices += transmission_gate(prefix, "thick", wn, wp, length, a, y, gate, gate_bar, "vdd", most)
    return {"name": name,
            "ports": ["vdd", "vss", "inp", "inn", "outp", "outn", "phi1", "phi1b", "phi2", "phi2b"],
            "devices": devices}


def levelshift(shifter):
    length, logic = shifter["l"], shifter["logic_l"]
    wn, wp, most = shifter["wn"], shifter["wp"], shifter["finger"]
    devices = inverter("I", "thin", "vddl", 0.42, 0.84, logic, "in", "inb")
    devices += [
        device("MN1", "nfet_g5v0d10v5", wn, length, "a", "in", "vss", "vss", most),
        device("MN2", "nfet_g5v0d10v5", wn, length, "b", "inb", "vss", "vss", most),
        device("MP1", "pfet_g5v0d10v5", wp, length, "a", "b", "vdd", "vdd"),
        device("MP2", "pfet_g5v0d10v5", wp, length, "b", "a", "vdd", "vdd"),
    ]
    buffer = shifter["buffer"]
    devices += inverter("A", "thick", "vdd", buffer["wn1"], buffer["wp1"], length, "b", "outb")
    devices += inverter("B", "thick", "vdd", buffer["wn2"], buffer["wp2"], length, "outb", "out")
    return {"name": "levelshift", "ports": ["vdd", "vddl", "vss", "in", "out", "outb"],
            "devices": devices}


def delay_stage(prefix, delay, a, y):
    length, cap_w, cap_l = delay["l"], delay["cap_w"], delay["cap_l"]
    stage = inverter(prefix, "thin", "vddl", delay["wn"], delay["wp"], length, a, y)
    stage.append(device(f"MC{prefix}", "nfet_01v8", cap_w, cap_l, "vss", y, "vss", "vss"))
    return stage


def clkgen(logic, delay):
    length, wn, wp = logic["l"], logic["wn"], logic["wp"]
    devices = []

    # clock buffer
    devices += inverter("1", "thin", "vddl", wn, wp, length, "clk", "clock_bar")
    devices += inverter("2", "thin", "vddl", wn, wp, length, "clock_bar", "clock")

    # divide by two, edge-triggered six-gate flip-flop with its data from select2
    devices += nand("3", wn, wp, length, "store4", "store2", "store1")
    devices += nand("4", wn, wp, length, "store1", "clock", "store2")
    devices += nand("5", wn, wp, length, "store2", "clock", "store3", third="store4")
    devices += nand("6", wn, wp, length, "store3", "select2", "store4")
    devices += nand("7", wn, wp, length, "store2", "select2", "select1")
    devices += nand("8", wn, wp, length, "select1", "store3", "select2")

    # non-overlap latch
    devices += nand("1", wn, wp, length, "select1", "delayed2", "phase1_bar")
    devices += nand("2", wn, wp, length, "select2", "delayed1", "phase2_bar")
    devices += delay_stage("D1A", delay, "phase1_bar", "chain1")
    devices += delay_stage("D1B", delay, "chain1", "delayed1")
    devices += delay_stage("D2A", delay, "phase2_bar", "chain2")
    devices += delay_stage("D2B", delay, "chain2", "delayed2")

    # phase drivers
    devices += inverter("9", "thin", "vddl", 2 * wn, 2 * wp, length, "phase1_bar", "phase1")
    devices += inverter("10", "thin", "vddl", 2 * wn, 2 * wp, length, "phase2_bar", "phase2")
    return {"name": "clkgen", "ports": ["vddl", "vss", "clk", "phase1", "phase2"], "devices": devices}


TERMINALS = {"res_xhigh_po_1p41": ("p", "m", "b"), "cap_mim_m3_1": ("c0", "c1")}
MOS_TERMINALS = ("d", "g", "s", "b")


def terminals(item):
    return TERMINALS.get(item["type"], MOS_TERMINALS)


def spice_subckt(cell):
    lines = [f".subckt {cell['name']} {' '.join(cell['ports'])}"]
    for item in cell["devices"]:
        nets = " ".join(item[terminal] for terminal in terminals(item))
        # the fixed-width resistor takes its length alone
        sizes = f"l={item['l']}" if item["type"].startswith("res_") else f"w={item['w']} l={item['l']}"
        lines.append(f"X{item['name']} {nets} sky130_fd_pr__{item['type']} {sizes}")
    lines.append(f".ends {cell['name']}")
    return "\n".join(lines)


def resistor(name, unit, a, y, body="vss"):
    return {"name": name, "type": unit["type"], "w": unit["w"], "l": unit["l"], "nf": 1,
            "p": a, "m": y, "b": body}


def capacitor(name, plate, top, bottom):
    return {"name": name, "type": plate["type"], "w": plate["w"], "l": plate["l"], "nf": 1,
            "c0": top, "c1": bottom}


def units(prefix, count, kind, unit, d, g, s, b):
    return [device(f"{prefix}{index}", kind, unit["w"], unit["l"], d, g, s, b) for index in range(1, count + 1)]


def stack(prefix, count, kind, unit, top, g, bottom, b):
    nodes = [top] + [f"{prefix.lower()}_{index}" for index in range(1, count)] + [bottom]
    return [device(f"{prefix}{index + 1}", kind, unit["w"], unit["l"], nodes[index], g, nodes[index + 1], b)
            for index in range(count)]


# the widest finger of the preamplifier's devices, so the schematic carries the junctions of the drawn fingers
PREAMP_FINGER = 25.0


def preamp(sized):
    n, p = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
    sink, source = sized["sink_unit"], sized["source_unit"]
    cmfb, resistor_unit = sized["cmfb"], sized["resistor"]
    devices = []

    # reference: ibias into a stack of sink units, one unit then carries the stack count times ibias
    devices += stack("MREF", sized["reference_stack"], n, sink, "ibias", "ibias", "vss", "vss")
    devices += stack("MLEG", sized["reference_stack"], n, sink, "vbp", "ibias", "vss", "vss")
    devices += units("MDIODE", sized["diode_units"], p, source, "vbp", "vbp", "vdd", "vdd")

    # cascode bias: source units stronger than the gated replica stack, so the stack sets the current
    devices += units("MRSRC", sized["replica_source_units"], p, source, "vbc", "vbp", "vdd", "vdd")
    devices.append(device("MKREP", n, sized["cascode"]["w"], sized["cascode"]["l"], "vbc", "vbc", "yrep", "vss"))
    devices += stack("MBREP", sized["replica_stack"], n, sink, "yrep", "ibias", "vss", "vss")

    # both halves of the folded follower
    for half, gate, x, y, z, out in (("P", "inp", "xp", "yp", "zp", "outp"), ("N", "inn", "xn", "yn", "zn", "outn")):
        devices.append(device(f"M1{half}", p, sized["input"]["w"], sized["input"]["l"], y, gate, x, x, PREAMP_FINGER))
        devices.append(device(f"MB{half}", n, sink["w"], sink["l"], y, "ibias", "vss", "vss"))
        devices.append(device(f"MK{half}", n, sized["cascode"]["w"], sized["cascode"]["l"], z, "vbc", y, "vss"))
        devices.append(device(f"MP{half}", p, source["w"], source["l"], z, "vbp", "vdd", "vdd"))
        devices.append(device(f"M5{half}", p, sized["shunt"]["w"], sized["shunt"]["l"], x, z, "vdd", "vdd", PREAMP_FINGER))
        devices.append(device(f"M7{half}", p, sized["output"]["w"], sized["output"]["l"], out, z, "vdd", "vdd", PREAMP_FINGER))
        devices += stack(f"MCF{half}", sized["sink_fixed_stack"], n, sink, out, "ibias", "vss", "vss")
        devices += units(f"MCS{half}", cmfb["steer_units"], n, cmfb["load"], out, "cmfb", "vss", "vss")
        devices += [capacitor(f"CZ{half}{index}", sized["compensation"], z, "vdd")
                    for index in range(1, sized["compensation"].get("units", 1) + 1)]

    # degeneration and load from one unit segment
    devices += [resistor(f"RS{index}", resistor_unit, "xp", "xn") for index in range(1, sized["rs_parallel"] + 1)]
    for half, out, end in (("P", "outp", "cm"), ("N", "outn", "cm")):
        count = sized["rl_half_series"]
        nodes = [out] + [f"rl{half.lower()}_{index}" for index in range(1, count)] + [end]
        devices += [resistor(f"RL{half}{index + 1}", resistor_unit, nodes[index], nodes[index + 1]) for index in range(count)]

    # common-mode reference, two pmos diodes in wells tied to their sources
    divider = sized["divider"]
    devices.append(device("MDIV1", p, divider["w"], divider["l"], "vref", "vref", "vdd", "vdd"))
    devices.append(device("MDIV2", p, divider["w"], divider["l"], "vss", "vss", "vref", "vref"))

    # common-mode feedback pair, its output steers part of each output sink
    devices += units("MTAIL", cmfb["tail_units"], p, source, "tail", "vbp", "vdd", "vdd")
    devices.append(device("MSENSE", p, cmfb["pair"]["w"], cmfb["pair"]["l"], "dump", "cm", "tail", "tail"))
    devices.append(device("MREFIN", p, cmfb["pair"]["w"], cmfb["pair"]["l"], "cmfb", "vref", "tail", "tail"))
    devices += units("MDUMP", cmfb["load_units"], n, cmfb["load"], "dump", "dump", "vss", "vss")
    devices += units("MLOAD", cmfb["load_units"], n, cmfb["load"], "cmfb", "cmfb", "vss", "vss")
    return {"name": "preamp", "ports": ["vdd", "vss", "inp", "inn", "outp", "outn", "ibias"],
            "directions": {"inp": "in", "inn": "in", "outp": "out", "outn": "out", "ibias": "in"},
            "devices": devices}


def chopamp():
    """The top cell: the clock driver, both modulators and the preamplifier as instances of their cells."""
    instances = [
        ("xclkgen", "clkgen", {"vddl": "vddl", "vss": "vss", "clk": "clk", "phase1": "phase1", "phase2": "phase2"}),
        ("xshift1", "levelshift", {"vdd": "vdd", "vddl": "vddl", "vss": "vss", "in": "phase1", "out": "phi1",
                                   "outb": "phi1b"}),
        ("xshift2", "levelshift", {"vdd": "vdd", "vddl": "vddl", "vss": "vss", "in": "phase2", "out": "phi2",
                                   "outb": "phi2b"}),
        ("xchopper_in", "chopper_in", {"vdd": "vdd", "vss": "vss", "inp": "inp", "inn": "inn", "outp": "gate_p",
                                       "outn": "gate_n", "phi1": "phi1", "phi1b": "phi1b", "phi2": "phi2",
                                       "phi2b": "phi2b"}),
        ("xpreamp", "preamp", {"vdd": "vdd", "vss": "vss", "inp": "gate_p", "inn": "gate_n", "outp": "amplified_p",
                               "outn": "amplified_n", "ibias": "ibias"}),
        ("xchopper_out", "chopper_out", {"vdd": "vdd", "vss": "vss", "inp": "amplified_p", "inn": "amplified_n",
                                         "outp": "outp", "outn": "outn", "phi1": "phi1", "phi1b": "phi1b",
                                         "phi2": "phi2", "phi2b": "phi2b"}),
    ]
    return {"name": "chopamp", "ports": ["vdd", "vddl", "vss", "inp", "inn", "outp", "outn", "clk", "ibias"],
            "directions": {"inp": "in", "inn": "in", "outp": "out", "outn": "out", "clk": "in", "ibias": "in"},
            "instances": [{"name": name, "cell": cell, "nets": nets} for name, cell, nets in instances]}
