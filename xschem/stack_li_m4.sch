v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -220 100 -180 {lab=a}
N 100 -120 100 -80 {lab=b}
N 300 -220 300 -180 {lab=ra}
N 300 -120 300 -80 {lab=rb}
N 40 -150 80 -150 {lab=vss}
N 240 -150 280 -150 {lab=vss}
N 40 -150 40 0 {lab=vss}
N 240 -150 240 0 {lab=vss}
N 40 0 240 0 {lab=vss}
N 0 0 40 0 {lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 100 -150 0 0 {name=R1
L=0.6
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 300 -150 0 0 {name=R2
L=0.6
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {iopin.sym} 100 -220 3 0 {name=p1 lab=a}
C {iopin.sym} 100 -80 1 0 {name=p2 lab=b}
C {iopin.sym} 300 -220 3 0 {name=p3 lab=ra}
C {iopin.sym} 300 -80 1 0 {name=p4 lab=rb}
C {iopin.sym} 0 0 2 0 {name=p5 lab=vss}
