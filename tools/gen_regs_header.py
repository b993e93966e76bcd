#!/usr/bin/env python3
"""gen_regs_header: the C header of harx_ctrl's register map from its SystemVerilog package.

    gen_regs_header.py PACKAGE.sv [-o HEADER.h]     (make regs-header: rtl/harx_regs_pkg.sv
                                                      into include/harx_regs.h)

The package (rtl/harx_regs_pkg.sv) holds every constant on one line of the form

    localparam int NAME = VALUE;          (an optional // comment may follow)

between `package NAME;` and `endpackage`. VALUE is a decimal number or a based literal
(`32'h0000_07ff`, `'h3f`, `4'b1010`, `8'd12`; underscores allowed). Each constant becomes

    #define HARX_NAME VALUEu

(hex for based hex literals, decimal otherwise), and each field with NAME_LSB and NAME_WIDTH,
or NAME_BIT, gets HARX_NAME_MASK, the field's mask in its register. A comment line inside the
package is carried over as a C comment; the package's own header (before `package`) is not.

The generator fails (exit 1, nothing written) on: a missing or unreadable file; no package, or
more than one; a line inside the package that mentions `localparam` and is not of the form
above (a missing value, an expression, a type other than int, two constants on a line); a
value that does not fit its size or 32 bits; a name defined twice; a derived mask name that
the package defines itself; a field whose LSB and WIDTH do not both exist or leave 32 bits; an
unknown argument. Its output is the same for the same input from any working directory (no
date; the source named by its path from the repository's root).
"""
import argparse
import os
import re
import sys

GENERATOR = "tools/gen_regs_header.py"

NAME_RE = r"[A-Za-z_][A-Za-z0-9_]*"
LINE_RE = re.compile(r"^\s*localparam\s+int\s+(" + NAME_RE + r")\s*=\s*([^;]*?)\s*;\s*(//.*)?$")
PKG_RE = re.compile(r"^\s*package\s+(" + NAME_RE + r")\s*;\s*(//.*)?$")
END_RE = re.compile(r"^\s*endpackage\b")
DEC_RE = re.compile(r"^[0-9][0-9_]*$")
BASED_RE = re.compile(r"^([0-9]+)?'([hHdDbBoO])([0-9a-fA-F_]+)$")
BASES = {"h": 16, "d": 10, "b": 2, "o": 8}


class GenError(Exception):
    """A package that the generator cannot turn into a header."""


def parse_value(text, where):
    """The value of a SystemVerilog number literal; returns (value, is_hex)."""
    t = text.strip()
    if DEC_RE.match(t):
        v = int(t.replace("_", ""), 10)
        size = 32
        is_hex = False
    else:
        m = BASED_RE.match(t)
        if not m:
            raise GenError(f"{where}: value '{text}' is not a number literal")
        size = int(m.group(1)) if m.group(1) else 32
        base = BASES[m.group(2).lower()]
        digits = m.group(3).replace("_", "")
        if not digits:
            raise GenError(f"{where}: value '{text}' has no digits")
        try:
            v = int(digits, base)
        except ValueError:
            raise GenError(f"{where}: value '{text}' has a digit outside base {base}") from None
        if size < 1 or size > 32:
            raise GenError(f"{where}: value '{text}' has a size outside 1 to 32 bits")
        is_hex = base == 16
    if v >= 1 << size:
        raise GenError(f"{where}: value '{text}' does not fit its {size} bits")
    return v, is_hex


def code(line):
    """A line without its // comment."""
    return line.split("//", 1)[0]


def parse_package(text, path):
    """(package name, [(kind, payload)] in file order): ('const', (name, value, is_hex)),
    ('comment', text) or ('blank', None) (a run of blank lines)."""
    items = []
    names = {}
    state = "before"
    pkg = None
    for n, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{n}"
        line = raw.rstrip()
        if state == "before":
            m = PKG_RE.match(line)
            if m:
                pkg = m.group(1)
                state = "in"
            elif "localparam" in code(line):
                raise GenError(f"{where}: a localparam outside the package")
            continue
        if state == "after":
            if PKG_RE.match(line):
                raise GenError(f"{where}: a second package")
            if "localparam" in code(line):
                raise GenError(f"{where}: a localparam outside the package")
            continue
        if END_RE.match(line):
            state = "after"
            continue
        s = line.strip()
        if s.startswith("//"):
            items.append(("comment", s[2:].strip()))
            continue
        if "localparam" in line:
            m = LINE_RE.match(line)
            if not m:
                raise GenError(f"{where}: not of the form 'localparam int NAME = VALUE;': {line.strip()}")
            name, vtext = m.group(1), m.group(2)
            if vtext == "":
                raise GenError(f"{where}: {name} has no value")
            value, is_hex = parse_value(vtext, where)
            if name in names:
                raise GenError(f"{where}: {name} is defined twice (first at line {names[name]})")
            names[name] = n
            items.append(("const", (name, value, is_hex)))
            continue
        if not s:
            if items and items[-1][0] != "blank":
                items.append(("blank", None))
        elif not s.startswith("/*"):
            # Any other statement in the package (a typedef, a function) has no C form here.
            raise GenError(f"{where}: a line the generator does not read: {s}")
    if state == "before":
        raise GenError(f"{path}: no 'package NAME;' line")
    if state == "in":
        raise GenError(f"{path}: no 'endpackage' after package {pkg}")
    if not names:
        raise GenError(f"{path}: package {pkg} holds no constant")
    return pkg, items


def masks(items):
    """{field: mask} for every NAME_LSB with NAME_WIDTH and every NAME_BIT."""
    values = {p[0]: p[1] for k, p in items if k == "const"}
    out = {}
    for name, v in values.items():
        if name.endswith("_BIT"):
            field = name[: -len("_BIT")]
            if v > 31:
                raise GenError(f"{name} = {v} is past bit 31")
            out[field] = 1 << v
        elif name.endswith("_LSB"):
            field = name[: -len("_LSB")]
            wname = field + "_WIDTH"
            if wname not in values:
                raise GenError(f"{name} has no {wname}")
            w = values[wname]
            if w < 1 or v + w > 32:
                raise GenError(f"{name} = {v} with {wname} = {w} leaves 32 bits")
            out[field] = ((1 << w) - 1) << v
    for field in out:
        if field + "_MASK" in values:
            raise GenError(f"{field}_MASK is defined in the package and derived from its field too")
    return out


def c_comment(text):
    return "/* " + text.replace("*/", "* /") + " */" if text else ""


def render(pkg, items, src):
    m = masks(items)
    guard = "HARX_REGS_H"
    out = [
        f"/* harx_regs.h: the register map of harx_ctrl, the constants of the SystemVerilog package",
        f" * {pkg}.",
        f" *",
        f" * GENERATED FILE, do not edit: written by {GENERATOR} (make regs-header)",
        f" * from {src}.",
        f" * Every HARX_NAME is the package's NAME; HARX_NAME_MASK is derived from a field's NAME_LSB",
        f" * and NAME_WIDTH, or NAME_BIT. The register map is documented in docs/registers.md.",
        f" * Macros only: the same header serves C and C++. */",
        f"#ifndef {guard}",
        f"#define {guard}",
        "",
    ]
    for kind, p in items:
        if kind == "comment":
            out.append(c_comment(p))
            continue
        if kind == "blank":
            out.append("")
            continue
        name, v, is_hex = p
        lit = f"0x{v:08x}u" if is_hex and v > 0xff else (f"0x{v:02x}u" if is_hex else f"{v}u")
        out.append(f"#define HARX_{name} {lit}")
        field = None
        if name.endswith("_BIT"):
            field = name[: -len("_BIT")]
        elif name.endswith("_WIDTH") and name[: -len("_WIDTH")] + "_LSB" in {
                q[0] for k, q in items if k == "const"}:
            field = name[: -len("_WIDTH")]
        if field is not None and field in m:
            out.append(f"#define HARX_{field}_MASK 0x{m[field]:08x}u")
    while out and out[-1] == "":
        out.pop()
    out += ["", f"#endif /* {guard} */", ""]
    return "\n".join(out)


def source_name(path):
    """The package's path from the repository's root when it lies inside it, else as given: the
    header names its source the same way from any working directory."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    full = os.path.abspath(path)
    if os.path.commonpath([root, full]) == root:
        return os.path.relpath(full, root).replace(os.sep, "/")
    return path


def main(argv):
    ap = argparse.ArgumentParser(description="harx_regs.h from harx_regs_pkg.sv")
    ap.add_argument("package")
    ap.add_argument("-o", "--output")
    args = ap.parse_args(argv)
    try:
        try:
            with open(args.package, encoding="utf-8") as f:
                text = f.read()
        except OSError as e:
            raise GenError(f"{args.package}: {e.strerror}") from None
        except UnicodeDecodeError:
            raise GenError(f"{args.package}: not UTF-8 text") from None
        src = source_name(args.package)
        pkg, items = parse_package(text, src)
        header = render(pkg, items, src)
    except GenError as e:
        print(f"gen_regs_header: {e}", file=sys.stderr)
        return 1
    if args.output:
        tmp = args.output + ".tmp"
        with open(tmp, "w", encoding="utf-8") as f:
            f.write(header)
        os.replace(tmp, args.output)
    else:
        sys.stdout.write(header)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
