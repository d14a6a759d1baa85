"""reStructuredText pieces shared by the generated documents."""

import re
import textwrap


def paragraph(*sentences):
    # Inline literals are kept on one line, so spaces in them are hidden from the wrapping
    text = " ".join(sentence for sentence in sentences if sentence)
    text = re.sub(r"``[^`]*``", lambda literal: literal.group().replace(" ", "\0"), text)
    text = textwrap.fill(text, 100, break_long_words=False, break_on_hyphens=False)
    return [text.replace("\0", " "), ""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        for position, item in enumerate(row):
            bullet = "* -" if position == 0 else "  -"
            lines.append(f"   {bullet} {item}".rstrip())
    return lines + [""]
