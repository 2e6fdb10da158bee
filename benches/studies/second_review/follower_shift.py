"""Output level of an NMOS and a PMOS source follower with its gate at vcm, at the six CI corners."""

import os
import re
import subprocess
import tempfile

CORNERS = [("tt", "tt", 1.20, 27), ("ss_hot", "ss", 1.08, 125), ("ff_cold", "ff", 1.32, -40),
           ("ss_cold", "ss", 1.08, -40), ("ff_hot", "ff", 1.08, 125), ("sf_cold", "sf", 1.08, -40)]
SIZES = [("4u", "1u", "2u"), ("10u", "1u", "2u"), ("4u", "1u", "0.5u")]

DECK = """follower levels at {name}
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
.option tnom=27
vdd vdd 0 {vdd}
vg g 0 0.70
* NMOS follower with its bulk at vss, ideal sink
XMn vdd g sn 0 sg13_lv_nmos w={w} l={l}
in sn 0 {current}
* PMOS follower in its own well, ideal source from vdd
XMp 0 g sp sp sg13_lv_pmos w={w} l={l}
ip vdd sp {current}
.control
op
print v(sn) v(sp)
.endc
.end
"""


def main():
    environment = dict(os.environ, PDK="ihp-sg13g2")
    spiceinit = os.path.join(environment["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    with tempfile.TemporaryDirectory() as folder:
        with open(spiceinit) as source, open(os.path.join(folder, ".spiceinit"), "w") as target:
            target.write(source.read())
        for w, l, current in SIZES:
            for name, process, vdd, temp in CORNERS:
                with open(os.path.join(folder, "follower.cir"), "w") as handle:
                    handle.write(DECK.format(name=name, process=process, temp=temp, vdd=vdd, w=w, l=l, current=current))
                log = subprocess.run(["ngspice", "-b", "follower.cir"], cwd=folder, env=environment,
                                     capture_output=True, text=True, check=True).stdout
                values = dict(re.findall(r"v\((\w+)\) = ([-\d.e+]+)", log))
                nmos_out, pmos_out = float(values["sn"]), float(values["sp"])
                print(f"W/L {w}/{l} at {current}: {name:8s} vdd {vdd:.2f} V  NMOS out {nmos_out:.3f} V  "
                      f"PMOS out {pmos_out:.3f} V (vdd minus out {vdd - pmos_out:.3f} V)")


if __name__ == "__main__":
    main()
