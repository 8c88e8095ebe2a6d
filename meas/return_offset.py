"""The return loop's offset on the schematic leaves, where the kit draws one mismatch sample a device."""

from . import carrier, ngspice
from .errors import command
from .post import run_folder, show


def deck():
    return "\n".join([carrier.head(), ".param if_emf=0 lo_emf=0", ".control", "set num_threads=1", "op",
                      "let offset = v(xdut.xbias.d1cm) - v(xdut.xbias.d1r)", "echo offset = $&offset",
                      ".endc", ".end", ""])


def main():
    log = ngspice.run(run_folder(), "return_offset", deck())
    show("d1_offset_mv", 1e3 * carrier.value(log, "offset"))


if __name__ == "__main__":
    command("return_offset", main)
