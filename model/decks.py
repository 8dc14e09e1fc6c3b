"""The model's own ngspice decks."""
from model.spice import DONE_MARK, NODES_BEGIN, NODES_END, ModelError

# references as every bench of the macro drives them
VREF = 0.85
VTGT = 1.15
IREF = "20u"

# AC runs cover every corner's band with 20 MHz between points
AC_START = 4.5e9
AC_STOP = 6.5e9
AC_POINTS = 101

# emitter noise for the flicker corner
LF_START = 1e3
LF_STOP = 1e7
LF_PER_DECADE = 10

# transient code windows, the first one longer for the start from the kick
FIRST_WINDOW = 40e-9
WINDOW = 30e-9
READ = 10e-9
EDGE = 100e-12

LOOP_CLOSED = "XCORE TP TN CT EP EN LSP LSP LSN LSN PB VDDA VSS vco_core"
LOOP_OPEN = "XCORE TP TN CT EP EN LSP LFP LSN LFN PB VDDA VSS vco_core"


def number(value):
    return f"{float(value):.10g}"


def loop_break_top(text, opened):
    """ccnf_vco rewritten with its CCNF loops run through the break of ccnf_noise, closed
    (1 pH, 1 fF) or opened (1 kH carries the DC, 1 F grounds F above a few mHz).

    The break elements are plain L and C after every instance, so the kit draws the same
    mismatch for every device as in the macro itself."""
    if text.count(LOOP_CLOSED) != 1 or text.count(".subckt ccnf_vco ") != 1 \
            or text.count(".ends ccnf_vco") != 1:
        raise ModelError("circuit/ccnf_vco.sp: the core instance or the subcircuit lines are not "
                         "as the loop-break rewrite expects")
    name = "ccnf_vco_open" if opened else "ccnf_vco_closed"
    inductance, capacitance = ("1e3", "1") if opened else ("1e-12", "1e-15")
    text = text.replace(LOOP_CLOSED, LOOP_OPEN)
    text = text.replace(".subckt ccnf_vco ", f".subckt {name} ")
    breaks = (f"* loop break\nLOPP LSP LFP {inductance}\nLOPN LSN LFN {inductance}\n"
              f"COPP LFP VSS {capacitance}\nCOPN LFN VSS {capacitance}\n")
    return name, text.replace(".ends ccnf_vco", breaks + f".ends {name}")


def code_bits(code):
    if not 0 <= code <= 63:
        raise ModelError(f"code {code} outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(6)]


def band_bits(band):
    if not 0 <= band <= 7:
        raise ModelError(f"band {band} outside 0 to 7")
    return [(band >> bit) & 1 for bit in range(3)]


def macro_lines(setup, top, subckt, vtune, code_sources, band=None):
    """Supplies, references and loads around one instance of the macro, as the benches have them."""
    band = setup.band if band is None else band
    return [
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {top}",
        "",
        "* supplies and references",
        "VDDA vdda 0 {vdd}",
        "VDDD vddd 0 {vddd}",
        f"IREF vdda iref {IREF}",
        f"VREFS vref_src 0 {VREF}",
        "RREF vref_src vref 1k",
        "CREF vref 0 2p",
        f"VTGTS vtgt_src 0 {VTGT}",
        "RTGT vtgt_src vtgt 1k",
        "CTGT vtgt 0 2p",
        f"VTUNES vtune_src 0 {number(vtune)}",
        "RTUNE vtune_src vtune 1k",
        "",
        "* code bits through the logic's 1 k",
        *code_sources,
        *[f"RC{bit} c{bit}s c{bit} 1k" for bit in range(6)],
        "RSTB 0 stb 1k",
        "RDETEN vddd deten 1k",
        "",
        "* band bits through the controller's 1 k",
        *[f"VB{bit} b{bit}s 0 dc {number(setup.vddd * level)}" for bit, level in enumerate(band_bits(band))],
        *[f"RB{bit} b{bit}s band{bit} 1k" for bit in range(3)],
        "",
        f"XVCO vdda vddd 0 vtune iref vref vtgt c5 c4 c3 c2 c1 c0 stb deten band2 band1 band0 cmp outp outn {subckt}",
        "",
        "* comparator output load, 50 ohm pull-ups with pad capacitance",
        "CCMP cmp 0 10f",
        "ROP vdda outp 50",
        "RON vdda outn 50",
        "COP outp 0 300f",
        "CON outn 0 300f",
    ]


def transient_deck(setup, codes, band=None, output="tran.txt"):
    """Kicked macro at mid VTUNE, the code stepped down through CODES, one window each. STROBE
    stays low, so the macro runs with its comparator held in reset as its gate load."""
    ends = [FIRST_WINDOW + WINDOW * index for index in range(len(codes))]
    sources = []
    for bit in range(6):
        levels = [code_bits(code)[bit] for code in codes]
        points = [(0.0, levels[0])]
        for index in range(1, len(codes)):
            if levels[index] != levels[index - 1]:
                points += [(ends[index - 1], levels[index - 1]), (ends[index - 1] + EDGE, levels[index])]
        wave = " ".join(f"{time:.6g} {number(setup.vddd * level)}" for time, level in points)
        sources.append(f"VC{bit} c{bit}s 0 pwl({wave})")
    lines = ["* model: macro swing and frequency against code, kicked from its operating point",
             *macro_lines(setup, setup.held, "ccnf_vco_held", setup.vdd / 2, sources, band),
             "",
             "* kick: 0.3 ns of 1 mA across the tank",
             "IKICK xvco.tn xvco.tp pulse(0 1m 1n 100p 100p 300p 1)",
             "",
             ".control",
             "set noaskquit",
             "save v(xvco.tp) v(xvco.tn)",
             f"tran 5p {ends[-1]:.6g} 0 5p",
             f"wrdata {output} v(xvco.tp) v(xvco.tn)",
             f'echo "{DONE_MARK}"',
             "quit 0",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n", ends


def two_port_lines(tag, sweep, values, echo, ports):
    """The two-port of a point with its .op values: an .ac with a unit current into TP/TN and
    then into EP/EN, or with PORTS one S-parameter run, which solves the operating point once."""
    if ports:
        return [f"sp {sweep}",
                f"wrdata {tag}_y.txt Y_1_1 Y_1_2 Y_2_1 Y_2_2",
                "setplot previous",
                *values,
                echo]
    return ["alter iz acmag = 1",
            f"ac {sweep}",
            f"wrdata {tag}_c.txt v(xvco.tp) v(xvco.tn) v(xvco.ep) v(xvco.en)",
            "setplot previous",
            *values,
            echo,
            "alter iz acmag = 0",
            "alter ie acmag = 1",
            f"ac {sweep}",
            f"wrdata {tag}_e.txt v(xvco.tp) v(xvco.tn) v(xvco.ep) v(xvco.en)",
            "alter ie acmag = 0"]


def noise_lines(tag, point, sweep):
    lines = []
    if point.get("rf_noise"):
        lines += [f"noise v(xvco.tp, xvco.tn) vnoise {sweep}",
                  "setplot previous",
                  f"wrdata {tag}_rf.txt onoise_spectrum"]
    if point.get("lf_noise"):
        low = f"dec {LF_PER_DECADE} {LF_START:.6g} {LF_STOP:.6g}"
        lines += [f"noise v(xvco.ep) vnoise {low}",
                  "setplot previous",
                  f"wrdata {tag}_lfp.txt onoise_spectrum",
                  f"noise v(xvco.en) vnoise {low}",
                  "setplot previous",
                  f"wrdata {tag}_lfn.txt onoise_spectrum"]
    return lines


def small_signal_deck(setup, top, subckt, prefix, points, nodesets=None, ports=False):
    """The macro at its operating point, for each point its .op values, and unless the point
    asks for the .op alone (ac False) its two-port, and the noise that the point asks for.

    POINTS are dicts with index, code, vtune, optionally band, and the flags ac, rf_noise,
    lf_noise and nodes (an .op that prints every node voltage). A point with ac False and noise
    gets its noise alone. The files of a point are named PREFIX, its index and what they hold.
    NODESETS maps node names to the voltages of a solved point, which every operating point of
    the deck starts from. PORTS puts S-parameter ports on TP/TN and EP/EN for the two-ports;
    they would load every other analysis, so such a deck holds two-ports alone."""
    first = points[0]
    sources = [f"VC{bit} c{bit}s 0 dc {number(setup.vddd * level)}" for bit, level in enumerate(code_bits(first["code"]))]
    lines = ["* model: the macro's small-signal admittance and noise at its operating point",
             *macro_lines(setup, top, subckt, first["vtune"], sources, first.get("band")),
             "",
             "* AC probes, zero at DC, and the noise input reference, which drives nothing",
             "IZ xvco.tp xvco.tn dc 0 ac 0",
             "IE xvco.ep xvco.en dc 0 ac 0",
             "VNOISE nref 0 dc 0 ac 1",
             "RNOISE nref 0 1k",
             ""]
    if ports:
        if any(point.get("rf_noise") or point.get("lf_noise") or point.get("nodes") or not point.get("ac", True)
               for point in points):
            raise ModelError("a deck with S-parameter ports holds two-ports alone")
        # At 0 V the ports carry no DC current while the two sides are alike, as they are
        # without mismatch, so the operating point is that of the decks without them.
        lines += ["* S-parameter ports, TP/TN the first and EP/EN the second",
                  "VP1 xvco.tp xvco.tn dc 0 ac 1 portnum 1 z0 100",
                  "VP2 xvco.ep xvco.en dc 0 ac 0 portnum 2 z0 100",
                  ""]
    if nodesets:
        # From the node voltages of a solved point, Newton's first pass converges in a few tens
        # of iterations at any code, band or VTUNE, where gmin stepping takes several hundred.
        lines += [".options itl1=1000 keepopinfo",
                  *[f".nodeset v({name})={number(value)}" for name, value in sorted(nodesets.items())]]
    else:
        # Every .ac and .noise solves its own operating point. The plain Newton run from
        # the junction guesses never converges on the macro, and at tt the last step of
        # gmin stepping can take several hundred iterations, so we start with gmin stepping
        # and give that step 1000. The .ac keeps its operating point as a plot for the values.
        lines += [".options noopiter itl1=1000 keepopinfo"]
    lines += ["",
              ".control",
              "set noaskquit"]
    sweep = f"lin {AC_POINTS} {AC_START:.6g} {AC_STOP:.6g}"
    values = ["let op_ep = v(xvco.ep)",
              "let op_en = v(xvco.en)",
              "let op_icp = -i(l.xvco.xl.l1)",
              "let op_icn = i(l.xvco.xl.l2)",
              "let op_vcm = v(xvco.vcm)",
              "let op_idd = -i(vdda)"]
    for point in points:
        tag = f"{prefix}{point['index']}"
        echo = f'echo "{tag} ep=$&op_ep en=$&op_en icp=$&op_icp icn=$&op_icn vcm=$&op_vcm idd=$&op_idd"'
        band = f", band {point['band']}" if "band" in point else ""
        lines += ["", f"* point {point['index']}: code {point['code']}{band}, VTUNE {point['vtune']:.4f} V",
                  f"alter vtunes dc = {number(point['vtune'])}"]
        lines += [f"alter vc{bit} dc = {number(setup.vddd * level)}" for bit, level in enumerate(code_bits(point["code"]))]
        if "band" in point:
            lines += [f"alter vb{bit} dc = {number(setup.vddd * level)}" for bit, level in enumerate(band_bits(point["band"]))]
        if point.get("nodes"):
            lines += ["op", *values, echo, f'echo "{tag} {NODES_BEGIN}"', "print all", f'echo "{tag} {NODES_END}"']
        elif point.get("ac", True):
            lines += two_port_lines(tag, sweep, values, echo, ports)
        elif not (point.get("rf_noise") or point.get("lf_noise")):
            lines += ["op", *values, echo]
        lines += noise_lines(tag, point, sweep)
        # Drop the point's plots. Each holds every vector of the macro, and with them kept the
        # 91 two-ports of a run of the bands took 67 s of CPU instead of 19 s.
        lines.append("destroy all")
    lines += ["", f'echo "{DONE_MARK}"', "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def varactor_deck(setup, gate_biases):
    """The varactor block alone with its well on VSS, its gate bias pin stepped through
    GATE_BIASES, and a differential unit current into its tank pins."""
    lines = ["* model: varactor admittance with the well at VSS, gate bias stepped",
             f".include {setup.header}",
             f".include {setup.netlist}",
             "",
             "VTUNES vtune_src 0 0",
             "RTUNE vtune_src vtune 1k",
             f"VCMS vcm_src 0 {number(gate_biases[0])}",
             "RCM vcm_src vcm 1k",
             "CCM vcm 0 2p",
             "",
             "* the tank pins sit at the collectors' level through 100 Mohm, 10 nS against mS",
             "VTANK tank 0 {vdd - 0.06}",
             "RTP tank tp 100meg",
             "RTN tank tn 100meg",
             "XVAR tp tn vtune vcm 0 varactor",
             "IZ tp tn dc 0 ac 1",
             "",
             ".control",
             "set noaskquit"]
    for index, bias in enumerate(gate_biases):
        lines += [f"alter vcms dc = {number(bias)}",
                  f"ac lin {AC_POINTS} {AC_START:.6g} {AC_STOP:.6g}",
                  f"wrdata var{index}.txt v(tp) v(tn)"]
    lines += [f'echo "{DONE_MARK}"', "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# detector run: settle, first strobe, swing up and down again, second strobe after the top
DETECTOR_SETTLE = 40e-9
DETECTOR_SLOPE = 100e-9
DETECTOR_LOW = 0.85
DETECTOR_HIGH = 1.2
DETECTOR_STROBE = 20e-9

# The trip reading averages over two periods either side of each step of the ramp, and
# nothing reads the run beyond that.
DETECTOR_TAIL = 1e-9


def detector_times():
    """Start of the first strobe, top of the ramp, start of the second strobe, end of the ramp."""
    first_strobe = DETECTOR_SETTLE - 25e-9
    top = DETECTOR_SETTLE + DETECTOR_SLOPE
    return first_strobe, top, top + 10e-9, top + DETECTOR_SLOPE


def detector_deck(setup, target, frequency):
    """Peak detector and comparator driven with a differential sine through 200 ohm, its
    amplitude ramped from LOW to HIGH times TARGET and back, strobed before the ramp and after
    its top."""
    first_strobe, top, second_strobe, stop = detector_times()
    low = target * DETECTOR_LOW
    slope = (DETECTOR_HIGH - DETECTOR_LOW) * target / DETECTOR_SLOPE
    rise = f"min(max(time - {number(DETECTOR_SETTLE)}, 0), {number(DETECTOR_SLOPE)})"
    fall = f"max(time - {number(top)}, 0)"
    amplitude = f"({number(low)} + {number(slope)}*({rise} - {fall}))"
    sine = f"sin({number(2 * 3.141592653589793 * frequency)}*time)"
    period = second_strobe - first_strobe
    lines = ["* model: detector and comparator trip against a ramped tank swing",
             f".include {setup.header}",
             f".include {setup.netlist}",
             "",
             "* supplies, the logic cells on their own",
             "VDDA vdda 0 {vdd}",
             "VDDD vddd 0 {vddd}",
             "VLOG vlog 0 {vddd}",
             "VBIAS vbias 0 {vdd}",
             f"VREFS vref_src 0 {VREF}",
             "RREF vref_src vref 1k",
             f"VTGTS vtgt_src 0 {VTGT}",
             "RTGT vtgt_src vtgt 1k",
             "",
             "* NB from a 10 uA unit diode",
             "IBN vbias nb 10u",
             "XMNB nb nb 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u",
             "",
             "* tank swing on the collectors' level through the tank's 200 ohm",
             f"BTP tp_src 0 V = {{vdd - 0.06}} + {amplitude}*{sine}",
             f"BTN tn_src 0 V = {{vdd - 0.06}} - {amplitude}*{sine}",
             "RTP tp_src tp 200",
             "RTN tn_src tn 200",
             "",
             "* two strobes from a kit buffer, as the search logic drives them",
             f"VSTB strobe_src 0 PULSE(0 {{vddd}} {number(first_strobe)} 150p 150p {number(DETECTOR_STROBE)} {number(period)} 2)",
             "RSTB strobe_src strobe_in 1k",
             "XSTB strobe strobe_in vlog 0 sg13g2_buf_2",
             "",
             "VEN deten 0 {vddd}",
             "XDET tp tn vref vtgt detp detm nb deten vdda vddd 0 peak_detector",
             "XCMP detp detm strobe deten cmp vdda vddd 0 strongarm",
             "",
             "* wire loads and the CMP receiver",
             "XWTP tp 0 cparasitic c=5f",
             "XWTN tn 0 cparasitic c=5f",
             "XWDP detp 0 cparasitic c=10f",
             "XWDM detm 0 cparasitic c=10f",
             "XWSTB strobe 0 cparasitic c=5f",
             "XWCMP cmp 0 cparasitic c=5f",
             "XRX cmp_rx cmp vlog 0 sg13g2_buf_1",
             "",
             ".options method=trap",
             ".control",
             "set noaskquit",
             "save v(tp) v(tn) v(detp) v(detm) v(cmp)",
             f"tran 10p {number(stop + DETECTOR_TAIL)} 0 10p",
             "wrdata detector.txt v(tp) v(tn) v(detp) v(detm) v(cmp)",
             f'echo "{DONE_MARK}"',
             "quit 0",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"
