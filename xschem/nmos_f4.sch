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
ad=0.14
as=0.7375
pd=1.28
ps=2.975
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
L=0.35
W=1
nf=1
mult=4
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {iopin.sym} 20 -60 3 0 {name=p1 lab=d}
C {iopin.sym} -60 0 2 0 {name=p2 lab=g}
C {iopin.sym} 20 60 1 0 {name=p3 lab=s}
C {iopin.sym} 60 0 0 0 {name=p4 lab=b}
T {ad, as, pd and ps are written by python -m veralo.junctions from the drawn layout} -160 -160 0 0 0.2 0.2 {}
