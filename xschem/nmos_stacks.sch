v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -60 20 -30 {lab=d}
N -60 0 -20 0 {lab=g}
N 20 30 20 60 {lab=s}
N 20 0 60 0 {lab=b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.35
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {iopin.sym} 20 -60 3 0 {name=p1 lab=d}
C {iopin.sym} -60 0 2 0 {name=p2 lab=g}
C {iopin.sym} 20 60 1 0 {name=p3 lab=s}
C {iopin.sym} 60 0 0 0 {name=p4 lab=b}
