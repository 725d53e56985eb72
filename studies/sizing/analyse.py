# Gain, IIP3 and bias of one sizing probe run from its wrdata file (numpy)
import sys, numpy as np
f_lo=1.845e9; f_if=5e6; f_rf=f_lo+f_if; rs=50
def amp(t, x, f):
    n=len(t)-1; dt=(t[-1]-t[0])/n
    k=np.arange(n); return abs(2/n*np.sum(x[:n]*np.exp(-2j*np.pi*f*k*dt)))
def one(path):
    d=np.loadtxt(path, skiprows=1); t=d[:,0]
    vif=amp(t,d[:,1],f_if); im3=amp(t,d[:,1],2*f_if); im3l=amp(t,d[:,1],0.5*f_if)
    vpin=amp(t,d[:,2],f_rf); vemf=amp(t,d[:,3],f_rf)
    p=10*np.log10(vemf**2/(8*2*rs)/1e-3)
    g=20*np.log10(vif/vpin); ip3=p+10*np.log10(vif/im3); ip3l=p+10*np.log10(vif/im3l)
    n=len(t)-1
    iq=np.mean(d[:n,4])/2*1e6; idd=-np.mean(d[:n,5])*1e3; sa=np.mean(d[:n,6]); cm=np.mean(d[:n,8])/2
    return dict(p=p,g=g,ip3=ip3,ip3l=ip3l,iq=iq,idd=idd,sa=sa,cm=cm,pinr=vpin/vemf)
for f in sys.argv[1:]:
    r=one(f); print(f, " ".join(f"{k}={v:.3f}" for k,v in r.items()))
