"""Read the request ("Request from the analog platform group") into data, so the
spec tables can be held to it. Its path is the tables' [request].path.

Nothing here retypes the request: rows, figures, units, senses, corner library
names, the Monte Carlo count and the test conditions are all parsed from the
text. The tests compare spec/channel.toml with what this module returns.

Row forms the parser understands (the request's own wording decides the sense):
  "<name>: <fig> <unit>, within <tol>%"   -> window, centre fig, relative tol
  "<name>: <fig> <unit> or less"          -> max
  "<name>: <fig> <unit> or more"          -> min
  "<name> trimmable from <a> to <b> <u>"  -> range (the figure is the span)
  "<name> of <fig> <unit>"                -> sense taken from the binding row
                                             about the same quantity
  anything else                           -> measured only (no figure)
"from <a> to <b> <u>" inside a name is a condition range (INL, drift), and
"(<q> <u> over ENC)" is the full-scale charge of the dynamic range.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


NUM = r"-?\d+(?:[.,]\d+)*"


def _num(s: str) -> float:
    # "20,000" is a thousands separator in the request, never a decimal comma
    return float(s.replace(",", ""))


@dataclass
class RequestRow:
    text: str                 # the row as the request words it
    kind: str                 # "binding" | "stretch"
    name: str                 # the part before the figure
    sense: str                # "min" | "max" | "window" | "range" | "measure"
    figure: float | list | None = None
    unit: str | None = None   # None when the request gives none
    tolerance: float | None = None   # relative, for windows
    condition_range: tuple | None = None   # e.g. (0.2, 20.0, "fC")
    full_scale: tuple | None = None        # e.g. (20.0, "fC") for "over ENC"


@dataclass
class Request:
    text: str
    rows: list = field(default_factory=list)
    corner_libs: list = field(default_factory=list)
    mc_runs_ci: int | None = None
    supply_V: float | None = None
    c_det_pF: float | None = None
    pulse_nA: float | None = None
    pulse_ns: float | None = None
    pulse_electrons: float | None = None
    peaking_us: float | None = None

    def binding(self):
        return [r for r in self.rows if r.kind == "binding"]

    def stretch(self):
        return [r for r in self.rows if r.kind == "stretch"]

    def by_text(self, text):
        for r in self.rows:
            if r.text == text:
                return r
        return None


def _list_after(text: str, header_re: str) -> list[str]:
    """The '- ' items of the list that follows a header line."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if re.match(header_re, line.strip()):
            items = []
            for nxt in lines[i + 1:]:
                s = nxt.strip()
                if s.startswith("- "):
                    items.append(s[2:].strip())
                elif items or s:
                    break
            return items
    raise ValueError(f"request has no list under {header_re!r}")


def _name_extras(row: RequestRow) -> None:
    m = re.search(rf"from ({NUM}) to ({NUM}) (\S+)", row.name)
    if m and row.sense != "range":
        row.condition_range = (_num(m.group(1)), _num(m.group(2)), m.group(3))
    m = re.search(rf"\(({NUM}) (\S+) over ENC\)", row.name)
    if m:
        row.full_scale = (_num(m.group(1)), m.group(2))


def parse_row(item: str, kind: str) -> RequestRow:
    if ":" in item:
        # the figure follows the last colon; a name may hold commas (power row)
        name, rest = item.rsplit(":", 1)
        rest = rest.strip()
        m = re.fullmatch(rf"({NUM})\s*(.*?),\s*within ({NUM})\s*%", rest)
        if m:
            row = RequestRow(item, kind, name.strip(), "window", _num(m.group(1)),
                           m.group(2).strip() or None, _num(m.group(3)) / 100)
        else:
            m = re.fullmatch(rf"({NUM})\s*(.*?)\s+or (less|more)", rest)
            if not m:
                raise ValueError(f"request row not understood: {item!r}")
            sense = "max" if m.group(3) == "less" else "min"
            row = RequestRow(item, kind, name.strip(), sense, _num(m.group(1)),
                           m.group(2).strip() or None)
    else:
        m = re.fullmatch(rf"(.*?)\s+trimmable from ({NUM}) to ({NUM}) (\S+)", item)
        m2 = re.fullmatch(rf"(.*?)\s+of ({NUM}) (\S+)", item)
        if m:
            row = RequestRow(item, kind, m.group(1), "range",
                           [_num(m.group(2)), _num(m.group(3))], m.group(4))
        elif m2:
            # sense resolved later from the binding row about the same quantity
            row = RequestRow(item, kind, m2.group(1), "", _num(m2.group(2)), m2.group(3))
        else:
            mu = re.search(r"\bin (\S+/\S+)$", item)   # "ENC slope in e-/pF"
            row = RequestRow(item, kind, item, "measure", None,
                           mu.group(1) if mu else None)
    _name_extras(row)
    return row


def parse(text: str) -> Request:
    b = Request(text=text)
    for item in _list_after(text, r"Binding rows\b.*:$"):
        b.rows.append(parse_row(item, "binding"))
    for item in _list_after(text, r"Stretch rows\b.*:$"):
        b.rows.append(parse_row(item, "stretch"))
    for r in b.rows:
        if r.kind == "binding" and r.sense == "measure":
            raise ValueError(f"binding row without a figure the parser reads: {r.text!r} (a binding row "
                             f"must be judged, never only measured)")
    for r in b.rows:
        if r.sense == "":
            word = r.name.split()[0]
            ref = [x for x in b.binding() if x.name.split()[0] == word
                   and x.sense in ("min", "max")]
            if len(ref) != 1:
                raise ValueError(f"no binding row gives the sense of {r.text!r}")
            r.sense = ref[0].sense
    # names of the corner libraries, in the order the request gives them
    seen = []
    for c in re.findall(r"\bcorner[A-Z][A-Za-z]*", text):
        if c not in seen:
            seen.append(c)
    b.corner_libs = seen
    m = re.search(r"Monte Carlo with (\d+) runs in CI", text)
    b.mc_runs_ci = int(m.group(1)) if m else None
    m = re.search(rf"Binding rows[^\n]*?at ({NUM}) V", text)
    b.supply_V = _num(m.group(1)) if m else None
    m = re.search(rf"({NUM}) pF detector", text)
    b.c_det_pF = _num(m.group(1)) if m else None
    m = re.search(rf"({NUM}) nA x ({NUM}) ns pulse of about ({NUM}) electrons", text)
    if m:
        b.pulse_nA, b.pulse_ns, b.pulse_electrons = (_num(g) for g in m.groups())
    m = re.search(rf"({NUM}) us peaking time", text)
    b.peaking_us = _num(m.group(1)) if m else None
    return b


def load(path: Path) -> Request:
    """The request at `path` (a spec table's request_path())."""
    return parse(Path(path).read_text(encoding="utf-8"))


# ------------------------------------------------------------------ sections
@dataclass
class Section:
    """A section of the request: a paragraph, cited by its title (the words before
    its first ':' or '.', cut at the first ',' and at eight words), with its list
    items (numbered or '- ') and its sentences."""
    title: str
    text: str
    items: list = field(default_factory=list)
    sentences: list = field(default_factory=list)


def _title(paragraph: str) -> str:
    head = re.split(r"[:.](?:\s|$)", paragraph.strip(), maxsplit=1)[0]
    head = head.split(",", 1)[0].strip()
    return " ".join(head.split()[:8])


def _sentences(text: str) -> list[str]:
    # a sentence ends at '.', ';'-free: ". " before a capital or the end
    flat = " ".join(text.split())
    return [s.strip() for s in re.split(r"(?<=\.)\s+(?=[A-Z])", flat) if s.strip()]


def sections(text: str) -> list[Section]:
    """The request's sections in order, one per paragraph (blank-line separated)."""
    out = []
    for para in re.split(r"\n\s*\n", text.strip()):
        lines = [ln.strip() for ln in para.strip().splitlines() if ln.strip()]
        items = [re.sub(r"^(?:\d+\.|-)\s+", "", ln) for ln in lines if re.match(r"^(?:\d+\.|-)\s+", ln)]
        out.append(Section(_title(para), para.strip(), items, _sentences(para)))
    titles = [s.title for s in out]
    if len(set(titles)) != len(titles):
        raise ValueError(f"two sections of the request share a title: {titles}")
    return out


def resolve(citation: str, secs: list[Section]) -> tuple:
    """(section, part text) of a citation "<title>", "<title>, item N" or
    "<title>, sentence N"; raises ValueError when the request has no such part."""
    m = re.fullmatch(r"(.*?)(?:, (item|sentence) (\d+))?", citation.strip())
    title, kind, n = m.group(1), m.group(2), m.group(3)
    sec = next((s for s in secs if s.title == title), None)
    if sec is None:
        raise ValueError(f"the request has no section {title!r} (sections: {[s.title for s in secs]})")
    if kind is None:
        return sec, sec.text
    parts = sec.items if kind == "item" else sec.sentences
    if not 1 <= int(n) <= len(parts):
        raise ValueError(f"{citation!r}: {sec.title!r} has {len(parts)} {kind}s")
    return sec, parts[int(n) - 1]
