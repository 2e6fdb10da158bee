"""THD of an NMOS follower pair driving 0.5 pF a side, static or sampled at 200 kHz: python3 switched_load_thd.py CORNER[,CORNER]."""

import shutil
import tempfile
import subprocess, os, numpy as np, sys
env = dict(os.environ, PDK="ihp-sg13g2")
FOLDER = tempfile.mkdtemp()
shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), FOLDER)
corners = {"tt":("tt",1.20,27),"ss_hot":("ss",1.08,125),"sf_cold":("sf",1.08,-40),"ss_cold":("ss",1.08,-40),"ff_hot":("ff",1.08,125),"ff_cold":("ff",1.32,-40)}
def run(corner, f, load, amp=0.05, ibias="2u", W="10u"):
    mos,vdd,T = corners[corner]
    per=1/f; tstop=10*per; tstart=2*per
    if load=="static":
        ld="Cp op 0 0.5p\nCn on 0 0.5p\n"
    elif load=="switched":
        # track 0..2.4us, reset to 0.70 V 2.5..4.9us, every 5 us
        ld="""vphi1 phi1 0 pulse(0 1 0 10n 10n 2.38u 5u)
vphi2 phi2 0 pulse(0 1 2.5u 10n 10n 2.38u 5u)
vrst rst 0 0.70
S1p op sp phi1 0 swm
S1n on sn phi1 0 swm
S2p sp rst phi2 0 swm
S2n sn rst phi2 0 swm
Csp sp 0 0.5p
Csn sn 0 0.5p
.model swm sw vt=0.5 vh=0.05 ron=1k roff=1e13
"""
    else: ld=""
    deck=f"""follower thd
.lib cornerMOSlv.lib mos_{mos}
.temp {T}
.option tnom=27 reltol=1e-5 abstol=1e-14 vntol=1e-8
vdd vdd 0 {vdd}
vip ip 0 sin(0.70 {amp} {f})
vin in 0 sin(0.70 {-amp} {f})
ib vdd nb {ibias}
XMb nb nb 0 0 sg13_lv_nmos w=4u l=4u
XFp vdd ip op 0 sg13_lv_nmos w={W} l=1u
XSp op nb 0 0 sg13_lv_nmos w=4u l=4u
XFn vdd in on 0 sg13_lv_nmos w={W} l=1u
XSn on nb 0 0 sg13_lv_nmos w=4u l=4u
{ld}
.control
tran 5n {tstop} 0 5n
linearize v(op) v(on) {"v(sp) v(sn)" if load=="switched" else ""}
wrdata out.txt v(op) v(on) {"v(sp) v(sn)" if load=="switched" else ""}
.endc
.end
"""
    open(os.path.join(FOLDER, "d.cir"), "w").write(deck)
    subprocess.run(["ngspice","-b","d.cir"],capture_output=True,text=True,env=env,cwd=FOLDER,check=True)
    d=np.loadtxt(os.path.join(FOLDER, "out.txt"))
    t=d[:,0]; vo=d[:,1]; von=d[:,3]
    m=(t>=tstart-1e-12)&(t<tstart+8*per-1e-12)
    x=(vo-von)[m]; N=len(x)
    X=np.abs(np.fft.rfft(x))/N*2
    k=8  # 8 periods
    fund=X[k]
    def thd(hmax): return 100*np.sqrt(sum(X[k*h]**2 for h in range(2,hmax+1) if k*h<len(X)))/fund
    res=dict(cm=np.mean(((vo+von)/2)[m]), gain=fund/(2*amp), thd9=thd(9), thd25=thd(25), h3=100*X[3*k]/fund)
    if load=="switched":
        sp=d[:,5]; sn=d[:,7]
        # sampled values at end of track phase (t = n*5us + 2.38us)
        ts=np.arange(np.ceil(tstart/5e-6)*5e-6+2.38e-6, tstart+8*per, 5e-6)
        vs=np.interp(ts,t,sp)-np.interp(ts,t,sn)
        # fit a sine at f to the sampled values
        A=np.column_stack([np.sin(2*np.pi*f*ts),np.cos(2*np.pi*f*ts),np.ones_like(ts)])
        c,*_=np.linalg.lstsq(A,vs,rcond=None)
        resid=vs-A@c
        res["samp_gain"]=np.hypot(c[0],c[1])/(2*amp)
        res["samp_resid_pct"]=100*np.sqrt(np.mean(resid**2))/ (np.hypot(c[0],c[1])/np.sqrt(2))
        res["samp_cm"]=np.mean(np.interp(ts,t,(sp+sn)/2))
    return res
for corner in sys.argv[1].split(","):
  for f in (10e3,30e3):
    for load in ("static","switched"):
        r=run(corner,f,load)
        print(corner, int(f/1e3),"kHz", load, {k:round(v,4) for k,v in r.items()}, flush=True)
