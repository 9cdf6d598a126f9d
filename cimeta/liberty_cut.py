import re
from pathlib import Path

# Each match passes over text and strings without a brace, and ends at a brace, at a string or comment that may hold
# one, or at a quote or comment opening that is never closed. A string ends at its line unless a backslash carries it
# on. The quantifiers are possessive because ordinary ones backtrack without end after a file's last brace.
TOKEN = re.compile(r"""
    (?: [^"{}/]++ | "[^"{}\\\n]*+" | /(?!\*) )*+
    ( [{}] | "(?:[^"\\\n]|\\.)*+" | /\*.*?\*/ | " | /\* )
""", re.S | re.X)
HEAD = re.compile(r"(\w+)\s*\(([^()]*)\)\s*$")


def line_of(text, position):
    return text.count("\n", 0, position) + 1


def head(text, brace, floor, path):
    """The keyword, first name and starting position of the group whose body opens at brace, searched from floor."""
    match = HEAD.search(text, floor, brace)
    if match is None:
        raise ValueError(f"{path}:{line_of(text, brace)}: a brace opens a group with no name (NAME) ahead of it")
    name = match.group(2).split(",")[0].strip().strip('"')
    return match.group(1), name, match.start()


def whole_lines(text, start, end):
    """The span widened to whole lines where only blanks lie beside it."""
    line_start = text.rfind("\n", 0, start) + 1
    if not text[line_start:start].strip():
        start = line_start
    line_end = text.find("\n", end)
    line_end = len(text) if line_end < 0 else line_end + 1
    if not text[end:line_end].strip():
        end = line_end
    return start, end


def groups(text, path):
    """The library group as (start, end) and each cell group in it as (name, start, end), ends past the closing brace."""
    library = None
    cells = []
    opened = []     # brace positions, outermost first
    heads = []      # (keyword, name, start) of the library and the group open in it
    floor = 0       # where the next group in the library may begin
    for token in TOKEN.finditer(text):
        mark, position = token.group(1), token.start(1)
        if mark == "{":
            if len(opened) < 2:
                if not opened and library is not None:
                    raise ValueError(f"{path}:{line_of(text, position)}: a second top-level group after the library")
                heads.append(head(text, position, floor, path))
            opened.append(position)
            if len(opened) == 1:
                floor = position + 1
        elif mark == "}":
            if not opened:
                raise ValueError(f"{path}:{line_of(text, position)}: a closing brace with no group open")
            opened.pop()
            if len(opened) < 2:
                keyword, name, start = heads.pop()
                if opened and keyword == "cell":
                    cells.append((name, start, position + 1))
                elif not opened:
                    if keyword != "library":
                        raise ValueError(f"{path}:{line_of(text, start)}: a top-level {keyword} group where only a "
                                         "library belongs")
                    library = (start, position + 1)
                floor = position + 1
        elif mark == '"':
            raise ValueError(f"{path}:{line_of(text, position)}: a string that is never closed")
        elif mark == "/*":
            raise ValueError(f"{path}:{line_of(text, position)}: a comment that is never closed")
    if opened:
        keyword, name, _ = head(text, opened[-1], opened[-2] + 1 if len(opened) > 1 else 0, path)
        raise ValueError(f"{path}:{line_of(text, opened[-1])}: group {keyword} ({name}) is never closed")
    if library is None:
        raise ValueError(f"{path}: no library group")
    return library, cells


def cut_cells(source, names, destination):
    """Copy the library in source to destination with only the named cells kept, each as the source writes it.
    Returns the names of every cell in source, in its order."""
    source = Path(source)
    if not source.is_file():
        raise FileNotFoundError(f"{source}: no such Liberty file")
    text = source.read_text()
    (library_start, library_end), cells = groups(text, source)

    found = [name for name, _, _ in cells]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{source}: no cell {', '.join(missing)} in library")

    kept = []
    position = library_start
    for name, start, end in cells:
        if name not in names:
            start, end = whole_lines(text, start, end)
            kept.append(text[position:start])
            position = end
    kept.append(text[position:library_end])
    Path(destination).write_text("".join(kept) + "\n")
    return found
