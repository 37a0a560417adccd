import re


def section_body(library, section):
    """Text of one .LIB section of a kit corner library."""
    if not library.is_file():
        raise FileNotFoundError(f"kit corner library {library} does not exist")
    found = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL\s+{section}\s*$", library.read_text(),
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise ValueError(f"{library} has no section {section}")
    return found.group(1)


def section_files(library, section):
    """Files that one .LIB section of a kit corner library includes, in order; each must exist."""
    names = re.findall(r"^\s*\.include\s+(\S+)\s*$", section_body(library, section), re.MULTILINE | re.IGNORECASE)
    if not names:
        raise ValueError(f"section {section} of {library} includes no file")
    paths = [library.parent / name.strip("'\"") for name in names]
    for path in paths:
        if not path.is_file():
            raise FileNotFoundError(f"{path}, included by section {section} of {library}, does not exist")
    return paths
