import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
README = (ROOT / "README.md").read_text()

# shell words, and programs of Debian's essential packages (flock is util-linux), that start a recipe line
SHELL = {"echo", "touch", "mkdir", "test", "rm", "for", "{", "cat", "tee", "tail", "grep", "cd", "exit", ":", "flock"}


def makefile_tools(text):
    """Each program that a recipe line starts with, and the targets whose recipes call it."""
    tools = {}
    target = None
    for line in re.sub(r"\\\n\s*", " ", text).splitlines():
        rule = re.match(r"^([a-z][\w-]*):", line)
        if rule:
            target = rule.group(1)
            continue
        if not line.startswith("\t"):
            continue
        words = line.strip().lstrip("@").split()
        while words and re.fullmatch(r"[A-Z_]+=\S*", words[0]):
            words.pop(0)
        if not words or words[0].startswith(("$(", "#")) or words[0] in SHELL:
            continue
        tools.setdefault(words[0], set()).add(target)
    return tools


def tools_table(text):
    """First cell to use, for every row of the README's Tools table."""
    section = text.split("## Tools", 1)[1].strip().split("\n\n", 1)[0]
    rows = [line.strip("|").split("|") for line in section.splitlines() if line.startswith("|")]
    return {cells[0].strip(): cells[1].strip() for cells in rows[2:]}


def test_makefile_tools_are_found():
    tools = makefile_tools((ROOT / "Makefile").read_text())
    assert sorted(tools) == ["magic", "openvaf", "signoff"]
    assert tools["magic"] == {"lef"}
    assert tools["openvaf"] == {"osdi"}
    assert {"signoff", "example"} <= tools["signoff"]


def test_makefile_tools_skip_shell_words_and_variables():
    text = ("lef:\n\t@# a note\n\t@mkdir -p out\n\tGDS=a.gds CELL=a \\\n\t\tmagic -dnull x.tcl\n\t$(PY) -m x\n"
            "all:\n\techo done\n")
    assert makefile_tools(text) == {"magic": {"lef"}}


def test_every_tool_that_the_makefile_calls_has_a_row_naming_its_target():
    table = tools_table(README)
    for tool, targets in makefile_tools((ROOT / "Makefile").read_text()).items():
        rows = [use for name, use in table.items() if tool in name.strip("`").lower().split(", ")]
        assert len(rows) == 1, f"{tool} has {len(rows)} rows in the README's Tools table"
        assert any(f"`make {target}`" in rows[0] for target in targets), f"{tool}'s row names none of {targets}"


def test_sign_off_paragraph_says_where_progress_shows():
    verdict = README.index("Only a run whose last line reads SIGNOFF PASS")
    paragraph = README[verdict:].split("\n\n")[1]
    assert paragraph.startswith("signoff prints a line when it starts and then a line for each check group")
    for name in ("build/signoff/mixer/", "spec/BENCH/CORNER/", "run.log", "post.log", "report.json"):
        assert name in paragraph
