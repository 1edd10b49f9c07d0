import re
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TERM = re.compile(r"\bsw_\w+")


class ModelError(ValueError):
    pass


def variant_name(model, process):
    return f"{model}__{process}"


def section_includes(library, process):
    """The files that one section of the combined library includes, in order."""
    library = Path(library)
    text = library.read_text(errors="replace")
    match = re.search(rf"^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ModelError(f"{library.name}: no section {process}")
    return [(library.parent / name).resolve() for name in re.findall(r'^\.include\s+"?([^"\s]+)"?', match.group(1), re.MULTILINE)]


def one_include(includes, pattern, process):
    found = [path for path in includes if re.search(pattern, path.name)]
    if len(found) != 1:
        raise ModelError(f"section {process} includes {len(found)} files named like {pattern}")
    return found[0]


def subcircuit(text, model):
    """The lines of .subckt MODEL to its .ends."""
    match = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\s*\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        return None
    return match.group(0)


def parameter_file(path):
    """{name: right-hand side} of the `.param NAME = VALUE` lines of a corner's parameter file."""
    found = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(.+?)\s*$", Path(path).read_text(errors="replace"), re.MULTILINE):
        found[name] = value
    return found


def global_functions(path):
    """{name: expression} of the continuation lines of the global .param blocks."""
    found = {}
    for name, value in re.findall(r"^\+\s*(sw_\w+)\s*=\s*(\{[^}]*\}|[^\s;]+)", Path(path).read_text(errors="replace"), re.MULTILINE):
        found[name] = value
    return found


def live_lines(text):
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def corner_terms(body, parameters, functions):
    """The terms the model reads that a corner sets, directly or through a global function, with the
    functions between them, in the order their definitions need."""
    order = []

    def depends(name, seen=()):
        if name in parameters:
            return True
        if name in functions and name not in seen:
            return any(depends(inner, seen + (name,)) for inner in TERM.findall(functions[name]))
        return False

    def visit(name):
        if name in order or not depends(name):
            return
        if name in functions:
            for inner in TERM.findall(functions[name]):
                visit(inner)
        order.append(name)

    for name in sorted(set(TERM.findall(live_lines(body)))):
        visit(name)
    return order


def rename(text, names, process):
    if not names:
        return text
    pattern = re.compile(r"\b(" + "|".join(re.escape(name) for name in sorted(names, key=len, reverse=True)) + r")\b")
    return pattern.sub(lambda match: variant_name(match.group(1), process), text)


def continuous_variant(includes, model, process):
    """({renamed term: value}, subcircuit) of a continuous model, or None where the continuous models lack it."""
    fets = one_include(includes, r"^models_fet\.spice$", process)
    body = subcircuit(fets.read_text(errors="replace"), model)
    if body is None:
        return None
    parameters = parameter_file(one_include(includes, rf"^parameters_fet_{process}\.spice$", process))
    functions = global_functions(one_include(includes, r"^models_global\.spice$", process))
    terms = corner_terms(body, parameters, functions)
    values = {}
    for name in terms:
        values[variant_name(name, process)] = parameters[name] if name in parameters else rename(functions[name], terms, process)
    body = "\n".join(line if line.lstrip().startswith("*") else rename(line, terms, process) for line in body.splitlines())
    return values, rename_subcircuit(body, model, process)


def legacy_variant(includes, model, process):
    corner = one_include(includes, rf"^{process}\.spice$", process)
    names = re.findall(r'^\.include\s+"?([^"\s]+)"?', corner.read_text(errors="replace"), re.MULTILINE)
    files = [(corner.parent / name).resolve() for name in names if Path(name).name == f"{model}__{process}.pm3.spice"]
    if len(files) != 1:
        return None
    body = subcircuit(files[0].read_text(errors="replace"), model)
    if body is None:
        raise ModelError(f"{files[0].name}: no .subckt {model}")
    return {}, rename_subcircuit(body, model, process)


def rename_subcircuit(body, model, process):
    """The subcircuit under the variant's name; its models stay local to it."""
    lines = body.splitlines()
    lines[0] = re.sub(rf"^(\.subckt\s+){re.escape(model)}\b", rf"\g<1>{variant_name(model, process)}", lines[0], flags=re.IGNORECASE)
    lines[-1] = re.sub(rf"^(\s*\.ends)\b.*$", rf"\g<1> {variant_name(model, process)}", lines[-1], flags=re.IGNORECASE)
    return "\n".join(lines)


def variant_text(library, models, process):
    """Renamed copies of the kit's MODELS whose corner terms take the values of PROCESS, for a deck of another corner;
    the terms that several models read are set once."""
    if process not in PROCESSES:
        raise ModelError(f"no process corner {process}; known: {', '.join(PROCESSES)}")
    includes = section_includes(library, process)
    values = {}
    bodies = []
    for model in models:
        found = continuous_variant(includes, model, process) or legacy_variant(includes, model, process)
        if found is None:
            raise ModelError(f"no device model {model} in the {process} files of {Path(library).name}")
        for name, value in found[0].items():
            if values.setdefault(name, value) != value:
                raise ModelError(f"{name} takes two values in the {process} files")
        bodies.append(found[1])
    lines = [f".param {name} = {value}" for name, value in values.items()]
    return "\n".join([f"* {', '.join(models)} with the {process} corner terms"] + lines + bodies) + "\n"
