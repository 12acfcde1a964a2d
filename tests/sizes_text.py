# ============================================================================
# sizes_text.py
# Text changes of sizes files for the netlist tests
# ============================================================================

"""Changes of a sizes file's text, each a function from text to text, so a
test names the fault it plants in a copy of the file."""

import re


def in_table(table, pattern, line):
    """Change the first line matching pattern in [table] to line; None drops it."""
    def change(text):
        start = text.index(f"[{table}]")
        rest, count = re.subn(rf"(?m)^{pattern}.*\n", "" if line is None else line + "\n",
                              text[start:], count=1)
        assert count == 1, (table, pattern)
        return text[:start] + rest
    return change


def without_table(table):
    """Drop [table] and its keys."""
    def change(text):
        text, count = re.subn(rf"(?ms)^\[{table}\][^\n]*\n.*?(?=^\[|\Z)", "", text)
        assert count == 1, table
        return text
    return change


def with_table(table, body):
    """Set [table] to body: the file's own [table], if it has one, goes."""
    def change(text):
        text = re.sub(rf"(?ms)^\[{re.escape(table)}\][^\n]*\n.*?(?=^\[|\Z)", "", text)
        return text + f"\n[{table}]\n{body}\n"
    return change


def renamed(old, new):
    """Rename the table header [old] to [new]."""
    def change(text):
        assert text.count(f"[{old}]") == 1, old
        return text.replace(f"[{old}]", f"[{new}]")
    return change


def appended(table):
    """Add table, as text, at the end."""
    return lambda text: text + f"\n{table}\n"
