import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

# the subcircuit parameter that sets a cell's number of unit slices
SLICES = "S"

CELL_DIRECTIVES = {".param", ".model"}


class SliceError(Exception):
    pass


# reading netlist lines

def logical_lines(lines):
    """Lines with their '+' continuations joined, comments and blank lines as they are."""
    out = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            if not out or not out[-1].strip() or out[-1].lstrip().startswith("*"):
                raise SliceError(f"line {number}: continuation with no line to continue")
            out[-1] = f"{out[-1]} {line[1:].strip()}"
        else:
            out.append(line.rstrip())
    return out


def tokens(line):
    """Whitespace-separated words, keeping {...} and '...' expressions whole and joining
    'name = value' into one word."""
    words, word, closing = [], "", []
    for char in line:
        if closing:
            word += char
            if char == closing[-1]:
                closing.pop()
            elif char == "{" and closing[-1] == "}":
                closing.append("}")
        elif char in "{'\"":
            word += char
            closing.append("}" if char == "{" else char)
        elif char == "}":
            raise SliceError(f"unbalanced brace in: {line.strip()}")
        elif char.isspace():
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if closing:
        raise SliceError(f"unbalanced {closing[0]!r} in: {line.strip()}")
    if word:
        words.append(word)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    for word in joined:
        if word.startswith("=") or word.endswith("=") or word.count("=") > 1 and "{" not in word:
            raise SliceError(f"parameter without a name or a value in: {line.strip()}")
    return joined


class Element:
    """One element line: its name, its positional words (nodes, then a model or value)
    and its parameters in order."""

    def __init__(self, line):
        words = tokens(line)
        self.name = words[0]
        if not self.name[0].isalpha():
            raise SliceError(f"not an element line: {line.strip()}")
        self.positional, self.params = [], {}
        for word in words[1:]:
            if "=" in word and not word.startswith(("{", "'", '"')):
                key, value = word.split("=", 1)
                if key.lower() in (name.lower() for name in self.params):
                    raise SliceError(f"{key} given twice in: {line.strip()}")
                self.params[key] = value
            elif self.params:
                raise SliceError(f"{word} follows the parameters in: {line.strip()}")
            else:
                self.positional.append(word)
        if len(self.positional) < 2:
            raise SliceError(f"element with too few nodes: {line.strip()}")

    @property
    def model(self):
        return self.positional[-1]

    def param(self, name):
        for key, value in self.params.items():
            if key.lower() == name.lower():
                return key, value
        return None, None

    def text(self, name=None, params=None):
        params = self.params if params is None else params
        words = [name or self.name, *self.positional, *(f"{k}={v}" for k, v in params.items())]
        return " ".join(words)


def integer(text, what):
    value = text.strip("{}' ")
    try:
        number = float(value)
    except ValueError:
        raise SliceError(f"{what} must be a number, not {text}") from None
    if number != int(number) or number < 1:
        raise SliceError(f"{what} must be a whole number of at least 1, not {text}")
    return int(number)


def mentions_slices(expression):
    return re.search(rf"(?<![\w.]){SLICES}(?![\w(])", expression) is not None


def per_slice(expression):
    """The multiplier of one slice for an m that scales with the slice count: {S}, {N*S}
    or {S*N}. None for an m that does not mention S."""
    if not mentions_slices(expression):
        return None
    body = expression.strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]
    body = body.replace(" ", "")
    if body == SLICES:
        return 1
    match = re.fullmatch(rf"(\d+)\*{SLICES}|{SLICES}\*(\d+)", body)
    if not match:
        raise SliceError(f"m={expression} is no whole multiple of {SLICES}")
    return int(match.group(1) or match.group(2))


# subcircuits

def subckt_blocks(lines):
    """{name: (header line, body lines)} of every .subckt in the lines, in order."""
    blocks, current = {}, None
    for line in logical_lines(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise SliceError(f"{words[1]} begins inside {current}")
            if len(words) < 2:
                raise SliceError(f"subcircuit with no name: {line}")
            current = words[1]
            if current in blocks:
                raise SliceError(f"{current} is defined twice")
            blocks[current] = (line, [])
        elif keyword == ".ends":
            if current is None:
                raise SliceError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            blocks[current][1].append(line)
    if current is not None:
        raise SliceError(f"{current} has no .ends")
    return blocks


def variant(cell, count):
    return f"{cell}_s{count}"


def sliced_cells(text):
    """{cell: default slice count} of the subcircuits in the text that have devices whose
    m scales with the slice count."""
    found = {}
    for name, (header, body) in subckt_blocks(text.splitlines()).items():
        for line in body:
            if not line.strip() or line.lstrip().startswith("*") or line.startswith("."):
                continue
            _, value = Element(line).param("m")
            if value is not None and per_slice(value) is not None:
                found[name] = header_default(header)
                break
    return found


def header_default(header):
    for word in tokens(header)[2:]:
        key, _, value = word.partition("=")
        if key == SLICES and value:
            return integer(value, f"the default {SLICES}")
    return None


def expand_cell(text, cell, count):
    """The lines of `cell` with `count` slices: every device whose m scales with the slice
    count becomes `count` instances on the same nodes, each with one slice's m, so each
    slice draws its own mismatch. Other lines stay as they are, with S set to `count`."""
    blocks = subckt_blocks(text.splitlines())
    if cell not in blocks:
        raise SliceError(f"no subcircuit {cell} to expand")
    header, body = blocks[cell]
    words = tokens(header)
    if SLICES not in (word.partition("=")[0] for word in words[2:]):
        raise SliceError(f"{cell} has no parameter {SLICES}")
    words = [f"{SLICES}={count}" if word.partition("=")[0] == SLICES else word
             for word in words]
    out = [" ".join([words[0], variant(cell, count), *words[2:]])]

    expanded = 0
    for line in body:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            out.append(line)
            continue
        if stripped.startswith("."):
            if stripped.split()[0].lower() not in CELL_DIRECTIVES:
                raise SliceError(f"{cell}: cannot expand a cell with {stripped.split()[0]}")
            out.append(line)
            continue
        element = Element(line)
        key, value = element.param("m")
        unit = per_slice(value) if value is not None else None
        if unit is None:
            out.append(element.text())
            continue
        params = dict(element.params)
        del params[key]
        if unit != 1:
            params["m"] = str(unit)
        out += [element.text(f"{element.name}_{index}", params) for index in range(count)]
        expanded += 1
    if not expanded:
        raise SliceError(f"{cell} has no device whose m scales with {SLICES}")
    return out + [".ends"]


# instances of sliced cells

def slice_count(element, default):
    _, value = element.param(SLICES)
    if value is None:
        if default is None:
            raise SliceError(f"{element.name} gives no {SLICES} and {element.model} has no default")
        return default
    return integer(value, f"{SLICES} of {element.name}")


def rename_instances(lines, cells):
    """The lines with every instance of a sliced cell (cells: {name: default S}) pointed at
    the variant of its own slice count, and the (cell, count) pairs used."""
    out, used, control = [], set(), False
    for line in logical_lines(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        if control or not keyword.startswith("x"):
            out.append(line)
            continue
        element = Element(line)
        if element.model not in cells:
            out.append(line)
            continue
        count = slice_count(element, cells[element.model])
        used.add((element.model, count))
        element.positional[-1] = variant(element.model, count)
        out.append(element.text())
    return out, used


# the extracted row

def row_cells(schematic_lines, defaults=None):
    """From the row's schematic: every instance with its slice count, and which nets
    belong to one instance alone."""
    defaults = defaults or {}
    blocks = subckt_blocks(schematic_lines)
    if len(blocks) != 1:
        raise SliceError(f"the row's schematic must hold one subcircuit, not {len(blocks)}")
    _, body = next(iter(blocks.values()))
    counts, users = {}, {}
    for line in body:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        element = Element(line)
        if not element.name.lower().startswith("x"):
            raise SliceError(f"the row's schematic holds a device, not a cell: {line.strip()}")
        counts[element.name.lower()] = slice_count(element, defaults.get(element.model))
        for node in element.positional[:-1]:
            users.setdefault(node, set()).add(element.name.lower())
    owners = {node: next(iter(names)) for node, names in users.items() if len(names) == 1}
    shared = {node: names for node, names in users.items() if len(names) > 1}
    return counts, owners, shared


def owner_of(node, counts, owners, shared):
    if node in owners:
        return owners[node]
    if node in shared:
        return None
    # Magic names a cell's inner net instance_net, so the longest instance prefix wins
    matches = [name for name in counts if node.lower().startswith(f"{name}_")]
    if not matches:
        raise SliceError(f"net {node} belongs to no cell of the row's schematic")
    return max(matches, key=len)


def split_row(extracted_lines, schematic_lines, defaults=None):
    """The merged extraction of a row of sliced cells with each merged device split into one
    instance for every slice of its cell. The merge joins a cell's fingers and slices that
    share all nodes and sizes, so each such device's m must divide by the cell's slice count."""
    counts, owners, shared = row_cells(schematic_lines, defaults)
    # the extraction names a net after the schematic unless the match cannot tell two
    # instances' nets apart; such nets keep Magic's net_X_Y name, and may stand only where
    # every instance left without named nets of its own has a single slice
    lines = logical_lines(extracted_lines)
    named = {token for line in lines for token in line.split()}
    unnamed = {name for name in counts
               if name not in owners.values() and not any(t.startswith(f"{name}_") for t in named)}
    out, inside = [], False
    for line in lines:
        stripped = line.strip()
        keyword = stripped.split()[0].lower() if stripped else ""
        if not stripped or stripped.startswith("*"):
            out.append(line)
            continue
        if keyword == ".subckt":
            inside = True
            out.append(line)
            continue
        if keyword == ".ends":
            inside = False
            out.append(line)
            continue
        if not inside:
            raise SliceError(f"line outside the row's subcircuit: {stripped}")
        kind = keyword[0]
        if kind == "c":
            if len(stripped.split()) != 4:
                raise SliceError(f"capacitor line not understood: {stripped}")
            out.append(line)
            continue
        if kind != "x":
            raise SliceError(f"line not understood: {stripped}")
        element = Element(line)
        nodes = element.positional[:-1]
        anonymous = [node for node in nodes if re.fullmatch(r"net_[\d_]+", node)]
        if anonymous:
            if not unnamed or any(counts[name] != 1 for name in unnamed):
                raise SliceError(f"net {anonymous[0]} has no name from the schematic, and the "
                                 f"instances it may belong to have more than one slice: {stripped}")
            out.append(line)
            continue
        cells = {owner_of(node, counts, owners, shared) for node in nodes}
        cells.discard(None)
        if not cells:
            # a device on shared nets alone, such as the first stage that bi1's two drivers
            # share: it belongs to every instance that holds all of its nets, a slice each
            cells = set.intersection(*(shared[node] for node in nodes if node in shared))
            if not cells or len(cells) == len(counts):
                raise SliceError(f"{element.name} joins no cell, so it has no slice: {stripped}")
        elif len(cells) != 1:
            where = " and ".join(sorted(cells))
            raise SliceError(f"{element.name} joins {where}, so it has no slice: {stripped}")
        count = sum(counts[cell] for cell in cells)
        cell = " and ".join(sorted(cells))
        key, value = element.param("m")
        total = integer(value, f"m of {element.name}") if value is not None else 1
        if total % count:
            raise SliceError(f"{element.name} of {cell} has m={total}, which does not divide "
                             f"into its {count} slices")
        params = {k: v for k, v in element.params.items() if k != key}
        if total // count != 1:
            params["m"] = str(total // count)
        out += [element.text(f"{element.name}_{index}", params) for index in range(count)]
    return out


# whole-circuit decks

def inline(path, supplied, seen=(), fallback=None):
    """The lines of a deck file with its includes inlined, except files that define only
    cells that the configuration supplies. An include that is not beside its file is
    looked for in the fallback folder (a run folder that the bench writes into)."""
    path = Path(path)
    if path in seen:
        raise SliceError(f"{path} includes itself")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SliceError(f"{path}: {error.strerror}") from None
    out = []
    for line in lines:
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            out.append(line)
            continue
        name = match.group(1).strip("'\"")
        target = path.parent / name
        if not target.is_file() and fallback is not None:
            target = Path(fallback) / name
        try:
            text = target.read_text()
        except OSError:
            raise SliceError(f"{path}: {line.strip()}: no such file") from None
        defined = set(subckt_blocks(text.splitlines()))
        if defined and defined <= supplied:
            continue
        out += inline(target, supplied, (*seen, path), fallback)
    return out


def deck(path, supplied, cells):
    """A bench deck, flattened, with the sliced cells' instances on their variants."""
    lines = inline(path, supplied)
    body, used = rename_instances(lines[1:], cells)
    return [lines[0], *body], used


# configuration

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise SliceError(f"cannot write {value!r} to TOML")


def toml_text(config, comment):
    lines = [f"# {line}" for line in comment]
    tables = []
    for key, value in config.items():
        if isinstance(value, dict):
            tables.append((f"[{key}]", [value]))
        elif isinstance(value, list) and value and all(isinstance(v, dict) for v in value):
            tables.append((f"[[{key}]]", value))
        else:
            lines.append(f"{key} = {toml_value(value)}")
    for heading, entries in tables:
        for entry in entries:
            lines += ["", heading, *(f"{k} = {toml_value(v)}" for k, v in entry.items())]
    return "\n".join(lines) + "\n"


def cell_files(config, root):
    """{cell: schematic file} of the configuration's leaf cells."""
    library = config.get("library", {})
    pattern = library.get("schematic")
    files = {}
    for name in library.get("cells", []):
        if pattern is None:
            raise SliceError(f"library cell {name} has no schematic")
        files[name] = root / pattern.format(cell=name)
    for entry in config.get("cell", []):
        if entry.get("schematic"):
            files[entry["name"]] = root / entry["schematic"]
    return files


def build(config_path, out, root=Path(".")):
    """Write the slice-by-slice netlist of record under `out`: its configuration, the
    sliced cells' variants, the benches' flattened decks and the split extractions."""
    config_path, out, root = Path(config_path), Path(out), Path(root)
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    files = cell_files(config, root)
    supplied = set(files)

    texts = {}
    for name, path in files.items():
        try:
            texts[name] = path.read_text()
        except OSError as error:
            raise SliceError(f"{path}: {error.strerror}") from None
    cells = {}
    for name in config.get("library", {}).get("cells", []):
        found = sliced_cells(texts[name])
        if name in found:
            cells[name] = found[name]
    if not cells:
        raise SliceError(f"{config_path}: no library cell has devices with m scaled by {SLICES}")

    folder = Path(os.path.relpath(out, root))
    (out / "benches").mkdir(parents=True, exist_ok=True)
    (out / "cells").mkdir(parents=True, exist_ok=True)

    benches, used = [], set()
    for bench in config.get("bench", []):
        if "deck" not in bench:
            continue
        lines, found = deck(root / bench["deck"], supplied, cells)
        used |= found
        target = folder / "benches" / Path(bench["deck"]).name
        (root / target).write_text("\n".join(lines) + "\n")
        benches.append({**bench, "deck": str(target)})
    if not benches:
        raise SliceError(f"{config_path}: no bench deck to expand")

    # cells built of sliced cells: a drawn one gets its extraction split, a schematic one
    # points at the variants
    entries = {entry["name"]: dict(entry) for entry in config.get("cell", [])}
    for name, text in texts.items():
        if name in cells:
            continue
        renamed, found = rename_instances(text.splitlines(), cells)
        if not found:
            continue
        entry = entries.setdefault(name, {"name": name})
        target = folder / "cells" / f"{name}.spice"
        if entry.get("extracted"):
            lines = split_row((root / entry["extracted"]).read_text().splitlines(),
                              text.splitlines(), cells)
            (root / target).write_text(
                f"* {entry['extracted']} split slice by slice by dubscpa/slices.py\n"
                + "\n".join(lines) + "\n")
            entry["extracted"] = str(target)
        else:
            (root / target).write_text("\n".join(renamed) + "\n")
            entry["schematic"] = str(target)
            used |= found
    entries = list(entries.values())
    for cell, count in sorted(used):
        target = folder / "cells" / f"{variant(cell, count)}.spice"
        (root / target).write_text("\n".join(expand_cell(texts[cell], cell, count)) + "\n")
        entries.append({"name": variant(cell, count), "schematic": str(target)})

    # command benches that simulate sliced cells (the model) take the variants in their place
    variants = [variant(cell, count) for cell, count in sorted(used)]
    for bench in config.get("bench", []):
        listed = bench.get("cell")
        if "command" not in bench or not isinstance(listed, list):
            continue
        if not any(name in cells for name in listed):
            continue
        benches.append({**bench, "cell": [name for name in listed if name not in cells] + variants})

    sliced = {key: value for key, value in config.items()
              if key not in ("cell", "bench", "fault", "name")}
    sliced["name"] = f"{config.get('name', config_path.stem)}-slices"
    sliced["cell"] = entries
    sliced["bench"] = benches
    path = out / config_path.name
    comment = [f"{config_path} with every slice of {', '.join(sorted(cells))} drawn on its own,",
               "written by dubscpa/slices.py. Faults, and command benches of no sliced cell,",
               "stay in the original."]
    path.write_text(toml_text(sliced, comment))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="write a configuration whose netlists draw every slice's mismatch on its own")
    parser.add_argument("config")
    parser.add_argument("out")
    options = parser.parse_args(argv)
    try:
        path = build(options.config, options.out)
    except (OSError, SliceError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"slices: {error}")
    print(f"slices: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
