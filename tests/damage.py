"""Damaged data files for fault tests"""


def delete_file(path):
    path.unlink()


def edit_line(number, edit):
    def apply(path):
        lines = path.read_text().splitlines()
        lines[number] = edit(lines[number])
        path.write_text("\n".join(lines) + "\n")
    return apply


def replace_field(index, text):
    def edit(line):
        fields = line.split()
        fields[index] = text
        return " " + " ".join(fields)
    return edit
