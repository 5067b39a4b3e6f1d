v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -320 100 -280 {lab=a}
N 100 -220 100 -180 {lab=n1}
N 40 -250 80 -250 {lab=vss}
N 100 -120 100 -80 {lab=n2}
N 40 -150 80 -150 {lab=vss}
N 100 -20 100 20 {lab=n3}
N 40 -50 80 -50 {lab=vss}
N 100 80 100 120 {lab=n4}
N 40 50 80 50 {lab=vss}
N 100 180 100 220 {lab=n5}
N 40 150 80 150 {lab=vss}
N 100 280 100 320 {lab=b}
N 40 250 80 250 {lab=vss}
N 40 -250 40 -150 {lab=vss}
N 40 -150 40 -50 {lab=vss}
N 40 -50 40 50 {lab=vss}
N 40 50 40 150 {lab=vss}
N 40 150 40 250 {lab=vss}
N 0 0 40 0 {lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 100 -250 0 0 {name=R1
L=0.6
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 100 -150 0 0 {name=R2
L=0.6
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 100 -50 0 0 {name=R3
L=0.6
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 100 50 0 0 {name=R4
L=0.6
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 100 150 0 0 {name=R5
L=0.6
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 100 250 0 0 {name=R6
L=0.6
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {iopin.sym} 100 -320 3 0 {name=p1 lab=a}
C {iopin.sym} 100 320 1 0 {name=p2 lab=b}
C {iopin.sym} 0 0 2 0 {name=p3 lab=vss}
