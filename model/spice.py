"""Running ngspice on the model's own decks and reading back what they wrote."""
import math
import os
import re
import subprocess

import numpy

# Every deck echoes this as its last action, so a run that stopped early is caught even when
# ngspice itself exits with 0.
DONE_MARK = "model deck done"

# around the node voltages that a deck prints for nodesets
NODES_BEGIN = "nodes begin"
NODES_END = "nodes end"

# ngspice keeps going after most of these and still returns 0.
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix.*analysis|"
                        r"analysis .*(failed|aborted)|simulation\(s\) aborted|no such vector|doAnalyses: ", re.I)


class ModelError(Exception):
    pass


def run_deck(folder, name, text):
    """Write NAME.sp into FOLDER, run it and return what it printed on stdout.

    stderr goes to a file of its own: sharing one file, ngspice's warnings land in the middle
    of the values that a deck echoes."""
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    errors = os.path.join(folder, name + ".err")
    with open(deck, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out, open(errors, "w") as err:
        finished = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=err,
                                  env=environment)
    with open(log, errors="replace") as handle:
        output = handle.read()
    with open(errors, errors="replace") as handle:
        check_log(handle.read(), errors, ended=False)
    check_log(output, log)
    if finished.returncode != 0:
        raise ModelError(f"{log}: ngspice exited with {finished.returncode}")
    return output


def check_log(output, path, ended=True):
    for line in output.splitlines():
        if LOG_ERRORS.search(line):
            raise ModelError(f"{path}: {line.strip()}")
    if ended and DONE_MARK not in output:
        raise ModelError(f"{path}: the deck stopped before its end")


def read_table(path, columns, minimum_rows=2):
    """Rows of a wrdata file as a float array, every value finite and COLUMNS to a row."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != columns:
            raise ModelError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number}: not finite (NaN or infinity from the simulator)")
        rows.append(values)
    if len(rows) < minimum_rows:
        raise ModelError(f"{path}: {len(rows)} rows, at least {minimum_rows} expected")
    return numpy.array(rows)


def read_complex(path, vectors):
    """Frequency and one complex column per vector from a wrdata file of an AC or noise run."""
    table = read_table(path, 3 * vectors)
    frequency = table[:, 0]
    for index in range(1, vectors):
        if not numpy.array_equal(table[:, 3 * index], frequency):
            raise ModelError(f"{path}: frequency columns disagree")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise ModelError(f"{path}: frequencies do not rise")
    return frequency, [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(vectors)]


def read_real(path, vectors):
    """Scale and one real column per vector from a wrdata file (transient or noise)."""
    table = read_table(path, 2 * vectors)
    scale = table[:, 0]
    for index in range(1, vectors):
        if not numpy.array_equal(table[:, 2 * index], scale):
            raise ModelError(f"{path}: scale columns disagree")
    return scale, [table[:, 2 * index + 1] for index in range(vectors)]


def read_values(output, tag, names, path):
    """NAME = value pairs that a deck echoed on lines starting with TAG."""
    values = {}
    for line in output.splitlines():
        if not line.startswith(tag + " "):
            continue
        for name, text in re.findall(r"(\w+)=(\S+)", line):
            try:
                values[name] = float(text)
            except ValueError:
                raise ModelError(f"{path}: {tag} {name} is not a number: {text}")
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path}: {tag} has no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise ModelError(f"{path}: {tag} {', '.join(bad)} not finite")
    return values


def read_nodes(output, tag, prefix, path):
    """Node voltages that a deck printed between TAG's node marks, for the nodes under PREFIX.

    Branch currents and device-internal names (with a #) are left out."""
    lines = output.splitlines()
    try:
        begin = lines.index(f"{tag} {NODES_BEGIN}")
        end = lines.index(f"{tag} {NODES_END}", begin)
    except ValueError:
        raise ModelError(f"{path}: {tag} printed no node voltages")
    nodes = {}
    for line in lines[begin + 1:end]:
        name, equals, text = line.partition(" = ")
        name = name.strip()
        if not equals or not name.startswith(prefix) or "#" in name:
            continue
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path}: {tag} node {name} is not a number: {text.strip()}")
        if not math.isfinite(value):
            raise ModelError(f"{path}: {tag} node {name} is not finite")
        nodes[name] = value
    if not nodes:
        raise ModelError(f"{path}: {tag} printed no node under {prefix}")
    return nodes
