"""Load LEF blocks into OpenROAD beside the kit's tech LEF and read back what it made.

``load(lefs)`` runs ``openroad -no_init -no_splash -exit`` on a script that reads the kit's tech
LEF, then each LEF, then prints every master with its class, size and pins. Returns the run's
output, the warning and error lines in it (any ``[WARNING``, ``[ERROR``, ``Error`` or
``Warning``), and the masters read back. A missing openroad is an error, never a pass.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from lodeslice.views import kitlayers


class OpenroadError(RuntimeError):
    pass


SCRIPT = r"""
read_lef {tech}
{reads}
foreach lib [[ord::get_db] getLibs] {{
  foreach m [$lib getMasters] {{
    puts "LODE_MASTER [$m getName] [$m getType] [$m getWidth] [$m getHeight]"
    foreach t [$m getMTerms] {{
      puts "LODE_PIN [$m getName] [$t getName] [$t getIoType] [$t getSigType] [llength [$t getMPins]]"
    }}
  }}
}}
puts "LODE_DONE"
"""

BAD = re.compile(r"\[WARNING|\[ERROR|\bError\b|\bWarning\b|\berror\b|\bwarning\b")


def load(lefs: list[Path], count_max: int = 100000) -> dict:
    exe = shutil.which("openroad")
    if not exe:
        raise OpenroadError("openroad is not on PATH: the LEF load check cannot run")
    for p in lefs:
        if not Path(p).is_file():
            raise OpenroadError(f"missing LEF: {p}")
    tech = kitlayers.tech_lef()
    with tempfile.TemporaryDirectory(prefix="lode_or_") as d:
        tcl = Path(d) / "load.tcl"
        tcl.write_text(SCRIPT.format(tech=tech, reads="\n".join(f"read_lef {Path(p).resolve()}" for p in lefs)))
        r = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(tcl)], cwd=d,
                           capture_output=True, text=True)
    out = r.stdout + r.stderr
    masters: dict[str, dict] = {}
    for line in out.splitlines():
        f = line.split()
        if f[:1] == ["LODE_MASTER"] and len(f) == 5:
            masters[f[1]] = {"type": f[2], "width": int(f[3]), "height": int(f[4]), "pins": {}}
        elif f[:1] == ["LODE_PIN"] and len(f) == 6:
            masters[f[1]]["pins"][f[2]] = {"io": f[3], "sig": f[4], "mpins": int(f[5])}
    bad = [ln for ln in out.splitlines() if BAD.search(ln)]
    if "LODE_DONE" not in out:
        bad.append(f"openroad did not finish the load script (exit {r.returncode})")
    return {"returncode": r.returncode, "output": out, "problems": bad, "masters": masters}
