# ============================================================================
# test_views_apart.py           Built views stay apart from committed ones
# ============================================================================

import pathlib
import re
import shlex

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
COMMITTED = ("lef", "lib", "verilog")
RELEASE = "release-views"

RULE = re.compile(r"^([^\s:#=][^:=]*?)\s*::?(?![=])(.*)$")
COPIERS = {"cp", "mv", "install", "ln", "rsync"}
WRITERS = {"mkdir", "touch", "rm", "tee"}
PUNCTUATION = set("();<>|&")
REDIRECTS = (">", ">>", ">|", "&>", ">&", "&>>")
KEYWORDS = {"if", "then", "else", "elif", "do", "while", "until", "!", "{", "}"}


def recipes(makefile):
    """Target name to recipe text, continuation lines joined."""
    text = makefile.read_text()
    text = re.sub(r"\\\n\s*", " ", text)
    rules = {}
    target = None
    for line in text.splitlines():
        if line.startswith("\t"):
            if target is None:
                raise ValueError(f"{makefile}: recipe line outside a rule: {line.strip()}")
            rules[target].append(line[1:].lstrip("@-+ "))
            continue
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = RULE.match(line)
        if match and not re.match(r"^\S+\s*[?+:!]?=", line):
            target = match.group(1).strip()
            rules.setdefault(target, [])
        else:
            target = None
    return {name: "\n".join(lines) for name, lines in rules.items()}


def committed(path):
    path = path.strip("'\"")
    while path.startswith("./"):
        path = path[2:]
    return any(path == folder or path.startswith(folder + "/") for folder in COMMITTED)


def commands(recipe):
    """Simple commands of a recipe, one shell line at a time."""
    for line in recipe.splitlines():
        lexer = shlex.shlex(line.replace("$$", "$"), posix=True, punctuation_chars=True)
        lexer.whitespace_split = True
        lexer.commenters = ""
        command = []
        for token in lexer:
            if set(token) <= PUNCTUATION and token not in REDIRECTS + ("<",):
                if command:
                    yield command
                command = []
            else:
                command.append(token)
        if command:
            yield command


def destinations(command):
    """Paths that one command writes or removes."""
    paths = []
    words = []
    redirect = False
    for token in command:
        if redirect:
            paths.append(token)
            redirect = False
        elif token in REDIRECTS:
            redirect = True
        else:
            words.append(token)
    while words and (words[0] in KEYWORDS or "=" in words[0]):
        words = words[1:]
    if not words:
        return paths
    program = pathlib.PurePath(words[0]).name
    arguments = [word for word in words[1:] if not word.startswith("-")]
    if program in COPIERS and arguments:
        paths.append(arguments[-1])
    elif program in WRITERS:
        paths.extend(arguments)
    return paths


def offenders(makefile):
    rules = recipes(makefile)
    if RELEASE not in rules:
        raise ValueError(f"{makefile}: no {RELEASE} target")
    found = []
    for target, recipe in rules.items():
        if target == RELEASE:
            continue
        for command in commands(recipe):
            for path in destinations(command):
                if committed(path):
                    found.append((target, " ".join(command)))
    return found


# ----------------------------------------------------------------------------
# The project's Makefile
# ----------------------------------------------------------------------------

def test_only_release_writes_committed_views():
    assert offenders(ROOT / "Makefile") == []


def test_release_views_writes_lef():
    recipe = recipes(ROOT / "Makefile")[RELEASE]
    written = [path for command in commands(recipe) for path in destinations(command)]
    assert any(committed(path) for path in written), recipe


# ----------------------------------------------------------------------------
# Planted Makefiles
# ----------------------------------------------------------------------------

def planted(tmp_path, extra):
    text = (ROOT / "Makefile").read_text()
    assert "\ncells:\n" in text, "the Makefile has no cells target to plant into"
    makefile = tmp_path / "Makefile"
    makefile.write_text(text.replace("\ncells:\n", "\ncells:\n" + extra, 1))
    return makefile


@pytest.mark.parametrize("line", [
    "\tcp build/lef/*.lef lef/\n",
    "\tcp -f build/lib/exor_loom__tt_025C_1v80.lib ./lib\n",
    "\ttclsh char/specify.tcl > verilog/ex_mux2t_1.v\n",
    "\t@mkdir -p build/log && rm -f lef/ex_xorxnr2_1.lef\n",
    "\tsignoff extract signoff/exor-loom.toml | tee lib/extract.log\n",
])
def test_planted_write_is_caught(tmp_path, line):
    found = offenders(planted(tmp_path, line))
    assert [target for target, _ in found] == ["cells"], found


@pytest.mark.parametrize("line", [
    "\tcp lef/ex_double.lef build/lef/\n",
    "\tcat lib/exor_loom__tt_025C_1v80.lib > build/lib/copy.lib\n",
    "\tmkdir -p build/verilog\n",
])
def test_build_write_passes(tmp_path, line):
    assert offenders(planted(tmp_path, line)) == []


def test_missing_makefile_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        offenders(tmp_path / "Makefile")


def test_makefile_without_release_fails(tmp_path):
    makefile = tmp_path / "Makefile"
    makefile.write_text("cells:\n\ttrue\n")
    with pytest.raises(ValueError):
        offenders(makefile)


def test_garbled_makefile_fails(tmp_path):
    makefile = tmp_path / "Makefile"
    makefile.write_text("\tcp build/lef/x.lef lef/\nrelease-views:\n\ttrue\n")
    with pytest.raises(ValueError):
        offenders(makefile)
