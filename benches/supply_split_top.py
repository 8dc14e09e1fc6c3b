# Types out benches/supply_split_top.sp: the macro's top level with a 0 V sense source per block pin
import argparse
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

# block pins that get a sense source, by cell
SENSED = {
    "vco_core": ["VDDA", "CT"],
    "tail_dac": ["VSS"],
    "peak_detector": ["VDDA", "VDDD"],
    "strongarm": ["VDDA", "VDDD"],
    "out_buffer": ["VSS"],
    "bias": ["VDDA"],
    "band_bank": ["VDDA", "VDDD"],
}
SUPPLIES = ("VDDA", "VDDD")


class SplitError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise SplitError("a continuation line opens the file")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def find_subckt(lines, name):
    """Ports and body lines of subcircuit NAME."""
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            for end in range(start + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return words[2:], lines[start + 1:end]
            raise SplitError(f"subcircuit {name} has no .ends")
    raise SplitError(f"no subcircuit {name}")


def split_instance(line):
    """Name, nodes, cell and the rest of an X line, with its comment kept aside."""
    code, _, comment = line.partition(";")
    words = code.split()
    params = [word for word in words if "=" in word]
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise SplitError(f"cannot read the instance line '{line}'")
    return plain[0], plain[1:-1], plain[-1], params, comment.strip()


def split_top(top_text, ports_by_cell, sensed=SENSED, top="ccnf_vco", name="ccnf_vco_split"):
    ports, body = find_subckt(logical_lines(top_text), top)
    out = [f".subckt {name} " + " ".join(ports)]
    sources = []
    for line in body:
        words = line.partition(";")[0].split()
        if not words or words[0][0] in "*.":
            out.append(line)
            continue
        if words[0][0] not in "xX":
            if any(word.upper() in SUPPLIES for word in words[1:]):
                raise SplitError(f"device {words[0]} of the top level sits on a supply")
            out.append(line)
            continue
        instance, nodes, cell, params, comment = split_instance(line)
        pins = ports_by_cell.get(cell.lower())
        wanted = sensed.get(cell.lower(), [])
        if pins is None:
            on_supply = [node for node in nodes if node.upper() in SUPPLIES]
            if on_supply:
                raise SplitError(f"{instance} ({cell}) sits on {on_supply[0]} and is no block of circuit/")
            out.append(line)
            continue
        if len(pins) != len(nodes):
            raise SplitError(f"{instance} has {len(nodes)} nodes, {cell} has {len(pins)} pins")
        upper = [pin.upper() for pin in pins]
        for pin, node in zip(upper, nodes):
            if node.upper() in SUPPLIES and pin not in wanted:
                raise SplitError(f"{instance} pin {pin} on {node} has no sense source")
        for pin in wanted:
            if pin not in upper:
                raise SplitError(f"{cell} has no pin {pin}")
            index = upper.index(pin)
            net = nodes[index]
            nodes[index] = f"{net}_{instance}"
            sources.append(f"V{instance}_{pin} {net} {net}_{instance} 0")
        text = " ".join([instance] + nodes + [cell] + params)
        out.append(text + (f"    ; {comment}" if comment else ""))
    if not sources:
        raise SplitError(f"no block of {top} got a sense source")
    out.append("")
    out.append("* sense sources, positive into the block")
    out.extend(sources)
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def read_ports(circuit_dir, cells):
    ports = {}
    for cell in cells:
        path = os.path.join(circuit_dir, f"{cell}.sp")
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise SplitError(f"{path}: {error.strerror}")
        ports[cell] = find_subckt(logical_lines(text), cell)[0]
    return ports


def used_cells(top_text, top="ccnf_vco"):
    _, body = find_subckt(logical_lines(top_text), top)
    cells = []
    for line in body:
        if line.strip().lower().startswith("x"):
            cells.append(split_instance(line)[2])
    return cells


def read_top(circuit_dir):
    path = os.path.join(circuit_dir, "ccnf_vco.sp")
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise SplitError(f"{path}: {error.strerror}")


def generate(circuit_dir):
    top_text = read_top(circuit_dir)
    cells = [cell for cell in used_cells(top_text)
             if os.path.exists(os.path.join(circuit_dir, f"{cell}.sp"))]
    ports = {cell.lower(): pins for cell, pins in read_ports(circuit_dir, cells).items()}
    header = ("* ccnf_vco_split: circuit/ccnf_vco.sp with a 0 V sense source in the supply and return pins of each block\n"
              "* Generated by benches/supply_split_top.py from circuit/ccnf_vco.sp. Rerun it, do not edit.\n\n")
    return header + split_top(top_text, ports)


def run_generator(name, output, make):
    """Command line of a generator of a copy of the top level: MAKE(circuit folder) gives its text."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--circuit", default=os.path.join(ROOT, "circuit"))
    parser.add_argument("--output", default=os.path.join(ROOT, "benches", output))
    args = parser.parse_args()
    try:
        text = make(args.circuit)
    except SplitError as error:
        sys.exit(f"{name}: {error}")
    with open(args.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    run_generator("supply_split_top", "supply_split_top.sp", generate)
