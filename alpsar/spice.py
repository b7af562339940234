import re
import subprocess
import time
from pathlib import Path


def subckt_blocks(library):
    """{name in lower case: text} of every .subckt in a SPICE library."""
    blocks, name, lines = {}, None, []
    for line in library.splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1:
            name, lines = words[1], []
        if name is not None:
            lines.append(line)
        if words[:1] == [".ends"] and name is not None:
            blocks[name] = "\n".join(lines)
            name = None
    return blocks


def link_cosim_images(text, folder):
    """The text with every d_cosim image reached through a lower-case link in folder.

    ngspice lowers the case of a sim_args path, so Icarus finds nothing under a
    root that has capitals.
    """
    def link(match):
        image = Path(match[2])
        place = Path(folder) / f"cosim_{image.name.lower()}"
        place.unlink(missing_ok=True)
        place.symlink_to(image)
        return f"{match[1]}./{place.name}"

    return re.sub(r'(sim_args\s*=\s*\[\s*")([^"]+)', link, text)


def run_ngspice(deck, log_name, errors):
    """Run a deck in batch in its own folder, and return its log text and the seconds it took.

    A non-zero exit or a log line that errors matches ends the bench, naming the log.
    """
    folder, log = Path(deck).parent, Path(deck).parent / log_name
    started = time.monotonic()
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = errors.search(text)
    if done.returncode != 0 or found:
        raise SystemExit(f"ngspice failed ({found[0] if found else f'exit {done.returncode}'}), see {log}")
    return text, time.monotonic() - started


def expand_deck(root, path, folder):
    """A deck of the project with $ROOT filled in and its project includes inlined, title dropped.

    A command bench writes its own title and includes signoff's header and
    netlist ahead of this text. Every d_cosim image is linked into folder.
    """
    lines = []
    for line in (Path(root) / path).read_text().replace("$ROOT", str(root)).splitlines()[1:]:
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2 and words[1].startswith(str(root)):
            lines += [f"* {words[1]}", Path(words[1]).read_text().replace("$ROOT", str(root))]
        else:
            lines.append(line)
    return link_cosim_images("\n".join(lines) + "\n", folder)
