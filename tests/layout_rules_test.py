# ==============================================================================
# layout_rules_test.py  --  layout/rules.py on planted layouts
# ==============================================================================
import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
SCRATCH = os.path.join(ROOT, "build", "tests", "layout_rules")

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, top="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, x, y):
        self.box(ACTIV, x, y, x + 1, y + 1)
        self.box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
        self.box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)
        self.box(METAL1, x + 0.3, y + 0.3, x + 0.7, y + 0.7)

    def save(self, name):
        os.makedirs(SCRATCH, exist_ok=True)
        path = os.path.join(SCRATCH, name + ".gds")
        self.layout.write(path)
        return path


# Each near miss sits exactly on a limit, so only a strict reading passes it
def clean_layout():
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, 2, 0, 21, 1)
    drawing.box(NWELL, 30, 0, 60, 10)
    drawing.box(ACTIV, 32, 2, 58, 3)

    drawing.box(METAL1, 0, 10, 5, 10.3)
    drawing.box(METAL1, 0, 10.5, 5, 10.7)
    drawing.box(METAL1, 10, 10, 15, 10.5)
    drawing.box(METAL1, 11, 10.7, 12, 10.9)
    drawing.box(METAL1, 20, 10, 25, 10.5)
    drawing.box(METAL1, 20, 10.72, 25, 10.92)
    drawing.box(METAL1, 30, 10, 35, 10.5)
    drawing.box(METAL1, 34.5, 10.7, 39.5, 10.9)

    drawing.box(METAL2, 0, 20, 20, 30.5)
    drawing.box(METAL2, 0, 30.8, 10, 31.0)
    drawing.box(METAL2, 30, 20, 42, 30)
    drawing.box(METAL2, 30, 30.3, 42, 30.5)

    drawing.box(TOPMETAL2, 0, 40, 50, 46)
    drawing.box(TOPMETAL2, 0, 48, 50, 50)
    return drawing.save("clean")


def dirty_layout():
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, 2, 0, 21.01, 1)

    drawing.box(METAL1, 0, 10, 5, 10.31)
    drawing.box(METAL1, 0, 10.51, 1.005, 10.71)

    drawing.box(METAL2, 0, 20, 20, 30.5)
    drawing.box(METAL2, 0, 30.8, 10.005, 31.0)

    drawing.box(TOPMETAL2, 0, 40, 60, 46)
    drawing.box(TOPMETAL2, 0, 48, 50.005, 50)
    return drawing.save("dirty")


def tieless_layout():
    drawing = Drawing()
    drawing.box(ACTIV, 0, 0, 2, 1)
    drawing.box(PSD, 10, 10, 11, 11)
    drawing.box(CONT, 0.5, 0.4, 0.66, 0.56)
    drawing.box(METAL1, 0.4, 0.3, 0.76, 0.66)
    return drawing.save("tieless")


def bare_layout():
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 5, 1)
    return drawing.save("bare")


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def run(gds, top="top"):
    result = subprocess.run([sys.executable, SCRIPT, gds, top],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def violations(output):
    return sorted(re.findall(r"^VIOLATION (\S+)", output, re.M))


def case_clean():
    code, output = run(clean_layout())
    assert code == 0, f"exit {code}\n{output}"
    assert "top: 0 violations" in output, output


def case_dirty():
    code, output = run(dirty_layout())
    assert code == 1, f"exit {code}\n{output}"
    found = violations(output)
    assert found == ["LU.b", "M1.e", "M2.f", "TM2.bR"], f"{found}\n{output}"
    assert "top: 4 violations" in output, output


def case_no_tie():
    code, output = run(tieless_layout())
    assert code == 1, f"exit {code}\n{output}"
    assert violations(output) == ["LU.b"], output


def case_missing_file():
    code, output = run(os.path.join(SCRATCH, "absent.gds"))
    assert code == 2, f"exit {code}\n{output}"
    assert "no file" in output, output


def case_unreadable_file():
    os.makedirs(SCRATCH, exist_ok=True)
    path = os.path.join(SCRATCH, "garbage.gds")
    with open(path, "w") as handle:
        handle.write("not a layout\n")
    code, output = run(path)
    assert code == 2, f"exit {code}\n{output}"
    assert "cannot read" in output, output


def case_missing_cell():
    code, output = run(clean_layout(), "nocell")
    assert code == 2, f"exit {code}\n{output}"
    assert "no cell nocell" in output, output


def case_missing_layer():
    code, output = run(bare_layout())
    assert code == 2, f"exit {code}\n{output}"
    assert "has no Activ" in output, output


def main():
    passed = failed = 0
    for name, case in sorted(globals().items()):
        if not name.startswith("case_"):
            continue
        try:
            case()
        except AssertionError as error:
            failed += 1
            text = str(error).replace("\n", " | ")
            print(f"FAIL  {name[5:]}: {text}")
            continue
        passed += 1
        print(f"ok    {name[5:]}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
