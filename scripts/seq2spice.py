#!/usr/bin/env python3
import argparse
import os
import re
import sys

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
RAILS = ("vdd", "vss")


class MapError(Exception):
    pass


def kit_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MapError("PDK_ROOT is not set; give --cells and --liberty")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd")


def read_subckts(path):
    """Port lists of every .subckt in the kit's SPICE file, by cell name."""
    ports = {}
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()[1:]
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            words = [w for w in words if "=" not in w]  # drop parameters
            ports[words[0]] = words[1:]
        i += 1
    if not ports:
        raise MapError(f"no .subckt found in {path}")
    return ports


def block_end(text, start):
    """Index just past the brace block that opens at or after start."""
    i = text.index("{", start)
    depth = 0
    while i < len(text):
        c = text[i]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    raise MapError("unbalanced braces in the Liberty file")


def read_directions(text, cell):
    """{pin: direction} of one Liberty cell (signal pins, not pg_pin)."""
    m = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
    if not m:
        raise MapError(f"cell {cell} is not in the Liberty file")
    body = text[m.end() - 1:block_end(text, m.end() - 1)]
    dirs = {}
    for p in re.finditer(r'(?<![\w_])pin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
        pin_body = body[p.end() - 1:block_end(body, p.end() - 1)]
        d = re.search(r"\bdirection\s*:\s*\"?(\w+)\"?", pin_body)
        if d:
            dirs[p.group(1)] = d.group(1)
    if not dirs:
        raise MapError(f"no pins read for cell {cell} in the Liberty file")
    return dirs


# ---- gate-level Verilog -------------------------------------------------

TOKEN = re.compile(r"""
    (?P<esc>\\\S+)                     # escaped identifier, ends at blank
  | (?P<const>\d*'[bB][01xXzZ]+)       # sized binary constant
  | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<num>\d+)
  | (?P<sym>[()\[\]{},.;=:])
""", re.X)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    pos, out = 0, []
    while pos < len(text):
        if text[pos].isspace():
            pos += 1
            continue
        m = TOKEN.match(text, pos)
        if not m:
            raise MapError(f"cannot read the netlist near: {text[pos:pos + 40]!r}")
        kind = m.lastgroup
        val = m.group(kind)
        if kind == "esc":
            val = val[1:]
            kind = "id"
        out.append((kind, val))
        pos = m.end()
    return out


class Netlist:
    def __init__(self):
        self.name = None
        self.ports = []        # in header order
        self.dirs = {}         # port -> input/output
        self.widths = {}       # declared name -> width
        self.assigns = []      # (lhs, rhs) net references
        self.cells = []        # (type, inst, {pin: net})


def parse_verilog(path):
    with open(path) as f:
        toks = tokenize(f.read())
    nl = Netlist()
    i = 0

    def expect(val):
        nonlocal i
        if i >= len(toks) or toks[i][1] != val:
            got = toks[i][1] if i < len(toks) else "end of file"
            raise MapError(f"expected {val!r}, got {got!r}")
        i += 1

    def net_ref():
        """One-bit net reference: name, name[k] or a constant."""
        nonlocal i
        kind, val = toks[i]
        if kind == "const":
            i += 1
            bits = val.split("'")[1][1:]
            if len(bits) != 1 or bits not in "01":
                raise MapError(f"constant {val} is not a single 0 or 1")
            return "1'b" + bits
        if kind != "id":
            raise MapError(f"a net was expected, got {val!r}")
        i += 1
        if i < len(toks) and toks[i][1] == "[":
            k = toks[i + 1][1]
            if toks[i + 2][1] != "]":
                raise MapError(f"part select of {val} is not supported")
            i += 3
            return f"{val}[{k}]"
        return val

    if ("id", "module") not in toks:
        raise MapError("no module in the netlist")
    i = toks.index(("id", "module")) + 1
    nl.name = toks[i][1]
    i += 1
    expect("(")
    while toks[i][1] != ")":
        if toks[i][1] != ",":
            nl.ports.append(toks[i][1])
        i += 1
    i += 1
    expect(";")
    while i < len(toks):
        kind, val = toks[i]
        if val == "endmodule":
            break
        if val in ("input", "output", "inout", "wire", "reg"):
            i += 1
            width = 1
            if toks[i][1] == "[":
                hi, lo = int(toks[i + 1][1]), int(toks[i + 3][1])
                width = abs(hi - lo) + 1
                i += 5
            while toks[i][1] != ";":
                if toks[i][1] != ",":
                    name = toks[i][1]
                    if val in ("input", "output", "inout"):
                        nl.dirs[name] = val
                    nl.widths[name] = max(width, nl.widths.get(name, 1))
                i += 1
            i += 1
        elif val == "assign":
            i += 1
            lhs = net_ref()
            expect("=")
            rhs = net_ref()
            expect(";")
            nl.assigns.append((lhs, rhs))
        elif kind == "id":
            ctype, inst = val, toks[i + 1][1]
            i += 2
            expect("(")
            conns = {}
            while toks[i][1] != ")":
                if toks[i][1] == ",":
                    i += 1
                    continue
                expect(".")
                pin = toks[i][1]
                i += 1
                expect("(")
                if toks[i][1] == ")":
                    net = None  # explicitly open
                elif toks[i][1] == "{":
                    raise MapError(f"{inst}.{pin}: concatenation is not supported")
                else:
                    net = net_ref()
                expect(")")
                if pin in conns:
                    raise MapError(f"{inst}: pin {pin} connected twice")
                if net is not None:
                    conns[pin] = net
            i += 1
            expect(";")
            nl.cells.append((ctype, inst, conns))
        else:
            raise MapError(f"unexpected {val!r} in the netlist")
    for p in nl.ports:
        if p not in nl.dirs:
            raise MapError(f"port {p} has no direction")
        if nl.widths.get(p, 1) != 1:
            raise MapError(f"port {p} is a bus; run splitnets -ports")
    return nl


# ---- SPICE --------------------------------------------------------------

def spice_name(ref):
    name = re.sub(r"[^A-Za-z0-9_]", "_", ref.replace("]", ""))
    return name


def build(nl, subckts, liberty_text):
    # Union of nets joined by assign; constants are the rails.
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    def join(a, b):
        parent[find(a)] = find(b)

    const = {"1'b1": "vdd", "1'b0": "vss"}
    for lhs, rhs in nl.assigns:
        join(lhs, rhs)

    def check_bit(ref):
        if ref in const:
            return
        base = ref.split("[")[0]
        if "[" not in ref and nl.widths.get(base, 1) != 1:
            raise MapError(f"bus {ref} used as one net")

    groups = {}
    for lhs, rhs in nl.assigns:
        check_bit(lhs)
        check_bit(rhs)
    for ref in list(parent):
        groups.setdefault(find(ref), set()).add(ref)

    # Name of each group: a port, else a rail, else its first member.
    rename = {}
    for members in groups.values():
        ports = sorted(m for m in members if m in nl.dirs)
        rails = sorted({const[m] for m in members if m in const})
        if len(ports) + len(rails) > 1:
            raise MapError("shorted by assign: " + ", ".join(ports + rails)
                           + "; a buffer or tie cell is needed")
        name = ports[0] if ports else rails[0] if rails else \
            spice_name(sorted(members)[0])
        for m in members:
            rename[m] = name

    used_names = {}

    def net(ref):
        if ref in rename:
            return rename[ref]
        if ref in const:
            return const[ref]
        check_bit(ref)
        name = spice_name(ref)
        if name in RAILS and ref not in const:
            raise MapError(f"net {ref} would clash with the supply {name}")
        other = used_names.setdefault(name, ref)
        if other != ref:
            raise MapError(f"nets {other} and {ref} both become {name}")
        return name

    dir_cache = {}
    drivers = {}   # spice net -> list of drivers
    loads = set()
    for p, d in nl.dirs.items():
        if d == "input":
            drivers.setdefault(net(p), []).append(f"port {p}")
    for r in RAILS:
        drivers.setdefault(r, []).append("supply")

    lines = []
    for ctype, inst, conns in nl.cells:
        if ctype not in subckts:
            raise MapError(f"{inst}: cell {ctype} has no SPICE subcircuit in the kit")
        if ctype not in dir_cache:
            dir_cache[ctype] = read_directions(liberty_text, ctype)
        dirs = dir_cache[ctype]
        sub_ports = subckts[ctype]
        for pin in conns:
            if pin not in sub_ports:
                raise MapError(f"{inst}: pin {pin} is not a port of {ctype}")
            if pin in SUPPLY:
                raise MapError(f"{inst}: supply pin {pin} connected in the netlist")
        nodes = []
        for port in sub_ports:
            if port in SUPPLY:
                nodes.append(SUPPLY[port])
                continue
            if port not in dirs:
                raise MapError(f"{inst}: port {port} of {ctype} is neither a "
                               "supply nor a Liberty pin")
            if port in conns:
                n = net(conns[port])
            elif dirs[port] == "output":
                n = spice_name(f"nc_{inst}_{port}")
            else:
                raise MapError(f"{inst}: input {port} of {ctype} is open")
            if dirs[port] == "output":
                drivers.setdefault(n, []).append(f"{inst}.{port}")
            else:
                loads.add(n)
            nodes.append(n)
        lines.append(f"X{spice_name(inst)} {' '.join(nodes)} {ctype}")

    for n in sorted(loads):
        if n not in drivers:
            raise MapError(f"net {n} has no driver")
    for n, d in sorted(drivers.items()):
        if len(d) > 1 and n not in RAILS:
            raise MapError(f"net {n} has {len(d)} drivers: {', '.join(d)}")
    for p, d in nl.dirs.items():
        if d == "output" and net(p) not in drivers:
            raise MapError(f"output {p} has no driver")
        if d == "output" and net(p) in RAILS:
            raise MapError(f"output {p} is tied to a rail; use a tie cell")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description="Yosys gate netlist of aegna_seq to a SPICE subcircuit of kit cells")
    ap.add_argument("verilog", help="gate netlist written by Yosys")
    ap.add_argument("spice", help="SPICE subcircuit to write")
    ap.add_argument("--cells", help="kit cell SPICE (default from $PDK_ROOT)")
    ap.add_argument("--liberty", help="kit Liberty for pin directions "
                    "(default tt_025C_1v80 from $PDK_ROOT)")
    a = ap.parse_args(argv)
    try:
        cells = a.cells or os.path.join(kit_dir(), "spice", "sky130_fd_sc_hd.spice")
        lib = a.liberty or os.path.join(kit_dir(), "lib",
                                        "sky130_fd_sc_hd__tt_025C_1v80.lib")
        subckts = read_subckts(cells)
        with open(lib) as f:
            liberty_text = f.read()
        nl = parse_verilog(a.verilog)
        if not nl.cells:
            raise MapError("the netlist has no cells")
        body = build(nl, subckts, liberty_text)
    except (MapError, OSError, ValueError, IndexError) as e:
        print(f"seq2spice: error: {e}", file=sys.stderr)
        return 1
    out = [
        f"* Generated by scripts/seq2spice.py from {a.verilog}; do not edit.",
        f"* {len(body)} sky130_fd_sc_hd cells; ports placed by name from {os.path.basename(cells)}.",
        f".subckt {nl.name} {' '.join(nl.ports)} vdd vss",
        *body,
        f".ends {nl.name}",
        "",
    ]
    os.makedirs(os.path.dirname(os.path.abspath(a.spice)), exist_ok=True)
    with open(a.spice, "w") as f:
        f.write("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
