from pathlib import Path

PIN = {
 'nfet': {'g':(-20,0),'b':(20,0),'d':(20,-30),'s':(20,30)},
 'pfet': {'g':(-20,0),'b':(20,0),'s':(20,-30),'d':(20,30)},
 'res': {'p':(0,-30),'m':(0,30),'b':(-20,0)},
 'mim': {'p':(0,-30),'m':(0,30)},
 'capa': {'p':(0,-30),'m':(0,30)},
}
def fmt(x):
    s=f"{x:.4f}".rstrip('0').rstrip('.')
    return s
def mos(kind, model, name, W, L, d, g, s, b, text):
    a=0.29*W; p=2*(W+0.29)
    attrs=f"name={name} L={fmt(L)} W={fmt(W)} nf=1 mult=1 ad={fmt(a)} as={fmt(a)} pd={fmt(p)} ps={fmt(p)} nrd=0 nrs=0 sa=0 sb=0 sd=0 model={model} spiceprefix=X"
    return (f"sky130_fd_pr/{model}.sym", kind, attrs, {'d':d,'g':g,'s':s,'b':b}, text)
def res(name, L, p, m, b, text):
    return ("sky130_fd_pr/res_high_po_0p35.sym",'res',f"name={name} L={fmt(L)} model=res_high_po_0p35 spiceprefix=X mult=1",{'p':p,'m':m,'b':b},text)
def mim(name, W, L, p, m, text):
    return ("sky130_fd_pr/cap_mim_m3_1.sym",'mim',f"name={name} model=cap_mim_m3_1 W={fmt(W)} L={fmt(L)} MF=1 spiceprefix=X",{'p':p,'m':m},text)
def capa(name, value, p, m, text):
    return ("capa.sym",'capa',f"name={name} m=1 value={value} lvs_ignore=open",{'p':p,'m':m},text)
def write(script, devices, ports, per_row=7):
    script=Path(script)
    path=script.with_suffix('.sch')
    out=["v {xschem version=3.4.5 file_version=1.2}","G {}","K {}","V {}","S {}","E {}"]
    out.append(f"T {{Typed out by xschem/{script.name}, edit that script}} -600 -200 0 0 0.3 0.3 {{}}")
    n=1
    for i,(sym,kind,attrs,pins,text) in enumerate(devices):
        x=(i%per_row)*400; y=(i//per_row)*300
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
        for pin,(dx,dy) in PIN[kind].items():
            out.append(f"C {{lab_pin.sym}} {x+dx} {y+dy} 0 0 {{name=l{n} lab={pins[pin]}}}"); n+=1
        if text:
            out.append(f"T {{{text}}} {x+40} {y-60} 0 0 0.2 0.2 {{}}")
    for k,p in enumerate(ports):
        out.append(f"C {{iopin.sym}} -600 {-100+20*k} 0 0 {{name=p{k+1} lab={p}}}")
    open(path,'w').write("\n".join(out)+"\n")
