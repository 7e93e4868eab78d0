import re

BRACE = re.compile(r"[{}]")


class LibertyError(Exception):
    pass


def without_comments(text):
    return re.sub(r"/\*.*?\*/", " ", text, flags=re.S)


def liberty_groups(text, head):
    bodies = []
    for match in re.finditer(rf"(?<!\w)(?:{head})\s*\{{", text):
        depth = 1
        for brace in BRACE.finditer(text, match.end()):
            depth += 1 if brace.group() == "{" else -1
            if depth == 0:
                bodies.append(text[match.end():brace.start()])
                break
        else:
            raise LibertyError(f"group {match.group(0)!r} is not closed")
    return bodies


def liberty_group(text, head):
    bodies = liberty_groups(text, head)
    if len(bodies) != 1:
        raise LibertyError(f"group {head!r} found {len(bodies)} times")
    return bodies[0]


def top_level(body):
    kept, depth, start = [], 0, 0
    for brace in BRACE.finditer(body):
        if depth == 0:
            kept.append(body[start:brace.start()])
        depth += 1 if brace.group() == "{" else -1
        start = brace.end()
    if depth == 0:
        kept.append(body[start:])
    return "".join(kept)


def attribute(body, name):
    found = re.findall(rf"(?<!\w){name}\s*:\s*([^;]+);", top_level(body))
    if len(found) != 1:
        raise LibertyError(f"{name} found {len(found)} times")
    return found[0].strip().strip('"')


def numbers(text, where):
    try:
        return [float(field) for field in text.split(",")]
    except ValueError:
        raise LibertyError(f"{where}: not a list of numbers: {text!r}") from None


def index(body, name):
    found = re.findall(rf"(?<!\w){name}\s*\(\s*\"([^\"]*)\"\s*\)\s*;", top_level(body))
    if len(found) > 1:
        raise LibertyError(f"{name} found {len(found)} times")
    return numbers(found[0], name) if found else None


def table(body):
    found = re.findall(r"(?<!\w)values\s*\((.*?)\)\s*;", body, re.S)
    if len(found) != 1:
        raise LibertyError(f"values found {len(found)} times")
    rows = re.findall(r"\"([^\"]*)\"", found[0])
    if not rows or re.sub(r"\"[^\"]*\"|[\s,\\]", "", found[0]):
        raise LibertyError(f"unreadable values: {found[0]!r}")
    return [numbers(row, "values") for row in rows]


def lookup_table(library, parent, group):
    """The one two-axis table group of parent: its template's variables, its indexes and its rows."""
    heads = re.findall(rf"(?<!\w){group}\s*\(\s*(\w+)\s*\)", top_level(parent))
    if len(heads) != 1:
        raise LibertyError(f"{group} found {len(heads)} times")
    body = liberty_group(parent, rf"{group}\s*\(\s*{heads[0]}\s*\)")
    template = liberty_group(library, rf"lu_table_template\s*\(\s*{heads[0]}\s*\)")
    variables = attribute(template, "variable_1"), attribute(template, "variable_2")
    first = index(body, "index_1") or index(template, "index_1")
    second = index(body, "index_2") or index(template, "index_2")
    rows = table(body)
    if not first or not second or len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"{group} ({heads[0]}) does not fit its indexes")
    return variables, first, second, rows


def library_group(text):
    """The library group, refused unless its times are in ns and its loads in pF."""
    library = liberty_group(text, r"library\s*\([^)]*\)")
    if attribute(library, "time_unit") != "1ns":
        raise LibertyError("the Liberty's time unit is not 1ns")
    if not re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)\s*;", top_level(library)):
        raise LibertyError("the Liberty's capacitance unit is not 1 pF")
    return library
