v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -60 20 -30 {lab=d}
C {sky130_fd_pr/nfet_01v8_nokit.sym} 0 0 0 0 {name=M1 L=0.35 W=1 nf=1 mult=1 model=nfet_01v8_nokit spiceprefix=X}
C {iopin.sym} 20 -60 3 0 {name=p1 lab=d}
