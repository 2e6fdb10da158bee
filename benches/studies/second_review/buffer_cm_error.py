"""Output error of a 5-transistor NMOS-input unity-gain buffer at the six CI corners."""

import shutil
import tempfile
import subprocess, os, re
env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
FOLDER = tempfile.mkdtemp()
shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), FOLDER)
corners = [("tt","tt",1.20,27),("ss_hot","ss",1.08,125),("ff_cold","ff",1.32,-40),
           ("ss_cold","ss",1.08,-40),("ff_hot","ff",1.08,125),("sf_cold","sf",1.08,-40)]
for name,mos,vdd,T in corners:
  for vin in (0.65,0.70,0.75):
    deck=f"""5T OTA follower
.lib cornerMOSlv.lib mos_{mos}
.temp {T}
.option tnom=27
vdd vdd 0 {vdd}
vi ip 0 {vin}
ib vdd nb 2u
XMb nb nb 0 0 sg13_lv_nmos w=4u l=4u
XMt tail nb 0 0 sg13_lv_nmos w=4u l=4u
XM1 x ip tail 0 sg13_lv_nmos w=4u l=1u
XM2 out out tail 0 sg13_lv_nmos w=4u l=1u
XM3 x x vdd vdd sg13_lv_pmos w=4u l=2u
XM4 out x vdd vdd sg13_lv_pmos w=4u l=2u
Cl out 0 0.5p
.control
op
print v(out) v(tail) v(x)
.endc
.end
"""
    open(os.path.join(FOLDER, "d.cir"), "w").write(deck)
    out=subprocess.run(["ngspice","-b","d.cir"],capture_output=True,text=True,env=env,cwd=FOLDER,check=True).stdout
    v=dict(re.findall(r"(v\(\w+\)) = ([-\d.e+]+)",out)); o=float(v["v(out)"]); t=float(v["v(tail)"]); x=float(v["v(x)"])
    print(f"{name:8s} vin {vin:.2f}: out {o:.4f} err {1e3*(o-vin):+.1f} mV, tail Vds {t:.3f}, PMOS out Vsd {vdd-o:.3f}, mirror node {x:.3f}")
